# Gemsaf

Gemsaf is a self-calibrating, current-tuned third-order Butterworth lowpass filter on IHP SG13G2 for
the anti-alias input of a microcontroller's ADC. One tuning current sets all three poles. After reset
the IP nulls its own offset, and a successive-approximation search picks the 6-bit code of that
current that puts the cutoff within 5% of 100 kHz, 500 kHz, 1 MHz or 5 MHz, as BAND[1:0] selects,
at the temperature of the start-up. Every figure below is taken on the code that this search finds.

The core is a differential NMOS source follower with an embedded active inductor: two cross-coupled
pairs and a grounded capacitor form a C-L-C ladder in one current-reused branch per side. The
followers sit in isolated p-wells tied to their own sources, so the three gate-source drops carry no
body effect and fit a 3.0 V supply at -40 C.

```
 INP,INN ──►┌──────────────┐ inp,inn ┌───────────────┐ outp,outn
            │ input_select │────────►│     core      │──────────────┬──► OUTP,OUTN
 taps ─────►│   (tgates)   │         │ M1 M2 M3 C1-3 │              │
   ▲        └──────▲───────┘         └───────▲───────┘              ▼
 divider           │ step, zero              │ nbias          comparator ◄─ trim[5:0]
   ▲ en            │                 tune_dac ◄── bias ◄── IREF      │
   │               │                   ▲ code half band_sel          ▼
   └──────── level_up ◄─────────── gemsaf_cal (SystemVerilog) ◄── level_down
                                     CLK RST_N BAND[1:0] → DONE CODE[5:0]
```

## Results

The filter core is the extracted layout (capacitance only, `make pex`); every other block is its
schematic with estimated wire loads between blocks. The figures come from one run of `.ci/run` on a
clean clone with an empty HOME (commit e5492d3, `signoff run signoff/gemsaf.toml`: SIGNOFF OPEN, 35
of 36 rows and 4 of 4 faults; the open row is the hold after a late IREF, below), in the 1 MHz band
unless the row names another. The corners are typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V, -40 C,
resistors and capacitors wcs) and fast (ff, 3.6 V, 85 C, bcs). The supply sequences below name
their own runs.

| Figure | Specification | Typical | Slow | Fast | Bench |
|---|---|---|---|---|---|
| Cutoff error after calibration | within ±5% | +0.63% | -1.36% | +0.19% | cal |
| Cutoff error at the start code (reported) | | +4.83% | +12.94% | +0.78% | cal |
| Code found | | 28 | 20 | 31 | cal |
| Clock cycles from reset release to DONE | at most 256 | 255 | 255 | 255 | cal |
| Input noise, 10 kHz to 1 MHz | at most 250 uVrms | 89.5 uVrms | 76.3 uVrms | 104.2 uVrms | noise |
| HD3, 300 mVpp differential at 200 kHz | at most -45 dBc | -59.3 dBc | -54.8 dBc | -63.1 dBc | hd3 |
| Attenuation at 5 MHz | at least 35 dB | 42.0 dB | 41.9 dB | 42.7 dB | cal |
| Passband peaking | at most 1 dB | 0.000 dB | 0.031 dB | 0.000 dB | cal |
| VDDA current, 5 MHz band, comparator off | at most 60 uA at typical | 20.9 uA | | | idd |
| Cutoff error after calibration, 5 MHz band | within ±5% | -0.45% | -0.71% | +0.47% | idd |
| Late ringing over peak, every band, codes 0 and 63 | at most 0.01 | 3.3e-6 | 1.1e-6 | 3.0e-5 | impulse |
| Tuning DAC loop phase margin | at least 45 deg | 59.6 deg | 61.7 deg | 57.2 deg | dac_loop |
| Overload recovery, 1 V for 2 us, codes 0 and 63 | at most 20 periods | 4.75 | 5.33 | 4.24 | overload |
| Reset hold needed, worst band (project row) | at most 3 us | 1.22 us | 2.13 us | 0.60 us | startup |
| Reset hold needed, 20 mismatch samples at slow (project row) | at most 3 us | | 2.06 to 2.23 us | | startup |
| Calibrated error with mismatch, 20 samples at typical | within ±6% | -1.99% to +0.16% | | | cal |
| Offset of core plus comparator before trim, 20 samples | within the trim's ±22 mV | -11.6 to +14.4 mV | | | offset_sample |
| Model against the extracted core | within ±3% | -1.13% | -1.26% | -0.89% | model |
| Calibrated error on the model, 20 mismatch samples | within ±6% | -0.06% to +2.15% | | | mismatch |
| Logic bench failures around the model, every band | 0 | 0 | | | logic |
| Outputs unknown after reset, Icarus, every band | 0 | 0 | | | reset |
| Logic routing violations, stock OpenROAD flow | 0 | 0 | | | flow |
| Logic setup / hold slack at 16 MHz, 5% derate | at least 0 ns | | 17.29 / 0.373 ns | 17.85 / 0.128 ns | flow |

The crossings kept as rows calibrate at ss, 3.0 V, 85 C (code 54, -0.55% in the 1 MHz band; +2.21%
in the 5 MHz band) and at ff, 3.6 V, -40 C (code 4, -0.66%; -3.12% at code 1 in the 5 MHz band).
The stretch row (±2%) is met at every corner. The mismatch samples are other chips than in the runs
before commit c6468d7, whose new level-shifter devices shift the draws of every block below them. The other crossings, run once outside CI before the
level shifters and the comparator's enable were changed, are in doc/design_review.rst. The model,
mismatch, logic, reset and flow rows are part of the same CI run; the model and mismatch rows take
their parameters from block simulations of the extracted core and the schematics of the other
blocks. The late-ringing figures sit at the level of the simulator's numerical noise and differ between
runs of the same circuits (from 4.9e-6 to 3.0e-5 at fast in the CI runs of 3dfa4fb, 61c40c6 and
91e1e4e). The datasheet, doc/datasheet.rst, gives every band at every corner.

## Using the IP

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA, VSS | supply | 3.0 to 3.6 V | analog supply and ground |
| VLOGIC | supply | 1.2 V ± 10% | logic supply |
| INP, INN | in | common mode 0.9 VDDA | filter input |
| OUTP, OUTN | out | 0.50 ± 0.03 pF per side, continuous; no sampling capacitor | filter output, common mode 0.73 to 1.91 V in the 1 MHz band |
| IREF | in | 1 uA into the pin, from a source whose compliance ends at VDDA; the holds below are shown with no capacitance on the pin | reference current |
| CLK, RST_N, BAND[1:0] | in | VLOGIC | 16 MHz clock, reset, band |
| DONE, CODE[5:0] | out | VLOGIC | calibration done and the code found |

Drive the inputs at a common mode of 0.9 VDDA. The output common mode sits three gate-source drops
below it: 1.32 V at typical, 0.73 V at slow and 1.91 V at fast in the 1 MHz band (cal, CI run), and
lower in the higher bands, whose tail current is larger (0.98 V at typical in the 5 MHz band, `make cal BAND=5MHZ`). Set the ADC's input range to suit.
The rated load of 0.50 ± 0.03 pF per side is part of
the last ladder capacitor, so the full load must be connected from reset release until DONE and
whenever you need the calibrated cutoff. The outputs drive that continuous load only. A sampling
ADC's capacitor becomes part of the ladder while it tracks, so connect the outputs to a buffered ADC
input or a driver whose input is the rated load, and keep any sampler in hold, disconnected from the
pins, until DONE. The output_load bench shows why: with a 4 pF sampler behind a transmission gate and
500 Ohm on each output, the 1 MHz band's cutoff falls to 442 kHz in track with 4.45 dB of peaking,
and a 200 kHz tone sampled at 2.5 MHz is off the unloaded output by up to 63.4 mV of its 147 mV
amplitude (typical, commit 6d270d5, extracted core).

At a 3.6 V supply the switches, level shifters and inverters on VDDA carry the full supply between
gate and channel, above the 3.3 V rating of hv gates, and at most 3.69 V at their switching edges
(`make exposure` on c6468d7, 3.69 V at ff, 85 C and 3.66 V at ss, -40 C);
doc/datasheet_exposure.rst lists every such device and the supply current of each block (`make
exposure`).

Hold RST_N low for at least 3 us after the last of VDDA, VLOGIC and IREF is valid, so that the
tuning DAC and the filter's common mode have settled before the offset trim starts. That hold is
shown with no capacitance on the IREF pin: every bench feeds IREF from an ideal current source.
Capacitance on the IREF pin delays the start-up as a late IREF does, because the 1 uA first charges
it to the pin's working voltage, about C x 1.8 V / 1 uA (the pin sits at 1.61, 1.82 and 1.41 V at
typical, slow and fast; bias_op on commit 7bc52f3, bias schematic). With 5 pF on the pin that is 7
to 9 us, longer than the late IREF of the table below, so the 3 us hold is too short and the
calibration runs while the bias still settles, which no run of this IP has shown to meet its 5%.
The logic starts the trim 20 clock cycles (1.25 us) after the release in the 1 MHz and 5 MHz bands,
76 cycles in the 500 kHz band and 524 in the 100 kHz band. The startup bench runs the whole circuit
from a 1 us supply ramp with the logic in reset and takes the time until the tail current and the output common mode
stay within 1% of their final values. Less the band's window, that is the hold the band needs, and
it is longest in the 1 MHz band at the slow corner: 2.15 us, and 2.06 to 2.23 us over 20 mismatch
samples there (rows startup_hold and startup_hold_mismatch, schematic blocks with the extracted
core, CI run of 91e1e4e). Every whole-circuit bench releases reset 3 us after its supply ramp.

The same 3 us hold covers a VDDA that comes back after an outage or a dip, and a VLOGIC that comes up
late. The sequence and sequence_late benches run these cases in the 1 MHz band with the logic in
reset and print the hold each needs after its last supply is valid (runs of commit e5670a7, core
extracted):

| Sequence | Typical | Slow | Fast | Row |
|---|---|---|---|---|
| VDDA, VLOGIC and IREF together on a 1 us ramp | 1.22 us | 2.13 us | 0.59 us | sequence_hold |
| All three together on a 100 us ramp | -0.96 us | -0.73 us | -1.11 us | sequence_hold_late |
| Power cycle, VDDA and IREF 20 us at 0 V | 0.42 us | 1.39 us | 0.30 us | sequence_hold |
| VDDA dip to 1.5 V for 10 us | 0.22 us | 0.97 us | 0.30 us | sequence_hold |
| VLOGIC valid 5 us after VDDA | 1.02 us | 1.24 us | 0.84 us | sequence_hold_late |
| IREF valid 5 or 20 us after VDDA | over 3.75 us | over 3.75 us | over 3.75 us | sequence_hold_iref (open) |
| VDDA current while VLOGIC is at 0 V (at most 60 uA) | 9.37 uA | 9.50 uA | 9.31 uA | vlogic_missing_current |
| Current from VLOGIC into VDDA held at 0 V (at most 1 uA) | 0.022 uA | 0.020 uA | 0.026 uA | vlogic_into_vdda |

Bring IREF up with VDDA: without tail current the output common mode drifts up, and a late IREF
needs more than 3 us of hold. That row stays open in `signoff/pending` until the on-chip reference
feeds the tail. With VLOGIC missing every level shifter rests low, so no switch, code bit or
comparator enable is on. BAND must not change between reset release and DONE.

The search sets the code at the temperature of the start-up, and the tuning current is constant, so
the calibrated cutoff then follows temperature: on the code found at 27 C the 1 MHz band's cutoff
lies +22.9% at -40 C and -14.6% at 85 C, about 0.3% per degree on average (drift bench, typical,
core extracted, commit c8ab429; doc/design_notes.rst, "Drift span over temperature"). Reset the IP to
calibrate again when the temperature has moved since the last calibration.

When DONE rises the comparator, which takes its bias from the reference line that the tuning DAC
copies, and the divider switch off, and the filter input returns to INP and INN. This moves the tail
bias, which then settles again; let it settle before you use the output. No bench of this IP times
that settling.

| BAND[1:0] | Band | Cycles to DONE |
|---|---|---|
| 00 | 100 kHz | 2532 |
| 01 | 500 kHz | 508 |
| 10 | 1 MHz | 255 |
| 11 | 5 MHz | 99 |

## Set-up

You need the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45 with its d_cosim code model, OpenVAF, KLayout with
its Python module (`PYTHON_EXE`), Magic, OpenROAD-flow-scripts under `FLOW_HOME`, Icarus Verilog,
Python 3 with numpy, scipy and pytest (and matplotlib for the datasheet plots), and the `signoff` command. `signoff` is the project's
sign-off: only its last line SIGNOFF PASS is signed off.

Run the main job, the whole circuit from power-up through calibration and an .ac sweep at the code
found:

    make cal CORNER=typical TEMP=27 BAND=1MHZ

CORNER is typical, slow or fast, BAND one of 100KHZ, 500KHZ, 1MHZ and 5MHZ, and TEMP a temperature
in C from -40 to 125, the range of the kit's models (the corner's own temperature when you leave it
out). make stops with exit 2 on any other value before it writes anything.

Run the tests:

    make test

`make noise` and `make hd3` take the same arguments. Each of the three shows the run as it goes:
power-up, reset release, the offset trim, each search trial with its code, DONE, and then the .ac,
.noise or tone run at the code found. It then prints which blocks ran extracted, the bench's own
figures (make cal gives the attenuation at five times the band's cutoff, atten_5mhz_db in the 1 MHz
band) and signoff's verdict on the rows that bind at that band, corner and temperature only, and it
fails only when the bench itself failed. Runs at typical took these times on commit 8bc554e, with
other runs sharing the machine's cores:

| Target | Band | Run time |
|---|---|---|
| `make cal` | 1 MHz | 3.7 minutes |
| `make cal` | 5 MHz | 2.9 minutes |
| `make noise` | 1 MHz | 3.8 minutes |
| `make hd3` | 1 MHz | 6.1 minutes |

`make f3db CSV=run/ac.csv` prints the cutoff of
one saved sweep (each `make cal` saves its calibrated sweep there). `make review` records the
design-review runs, `make blocks` runs every block bench at every corner, and `make cal-bands` runs
the calibration in every band at every corner (the 100 kHz band at 0 C and 70 C at the slow and fast corners, the ends of its specified range). `make drift CORNER=slow` runs the drift bench at one corner: no calibration, an .ac of every band at the ends of its temperature range on the code that a recorded calibration found, and each band's drift span (BAND=5MHZ runs one band). `.ci/run` installs what CI needs, builds the logic,
runs `signoff run` on every configuration in `signoff/` at once with the tests beside them, and prints `signoff/pending` and its wall and CPU time. `signoff sim signoff/gemsaf.toml output_load --corner typical` runs the output load bench, the outputs driving an unbuffered ADC sampler (500 Ohm, a transmission gate and 4 pF per side) in track and sampled at 2.5 times the cutoff; no row judges its figures. `make datasheet`
makes the datasheet's runs in every band at every corner, collects their figures into
run/datasheet/figures.json and draws its plots. The datasheet runs and `make exposure` start only on
a clean tree (no changed file and no untracked file outside run/ and build/) and record the commit
they run on, which the pages name; commit your changes first.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, and the estimated wire loads |
| rtl/ | the calibration logic and its d_cosim wrapper |
| benches/ | block benches (decks) and whole-circuit benches (Python commands) |
| scripts/ | the measurement library, the divider generator and the bench helpers |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, their inputs in tests/cases/ and planted faults in tests/faults/ |
| layout/ | the core's drawing script (klayout.db) and its extraction |
| model/ | the filter's Verilog-A model |
| flow/ | the logic's OpenROAD flow script, its configuration and SDC |
| doc/ | datasheet, design review, design notes, the model sweep record, the generated gate-exposure and block-current page, and the drawn core (core_layout.png, made by layout/core.py) |

## Layout

The filter core is drawn by `layout/core.py`, a klayout.db script that places the kit's PCells and
draws their wiring, with the P and N halves mirrored about one axis. `make layout` writes
build/gds/core.gds and doc/core_layout.png, `make drc` runs the kit's KLayout DRC deck, `make
lvs-core` the kit's KLayout LVS deck (in a copy that joins each isolbox's nBuLay to its NWell ring,
which the deck as shipped leaves on a net of its own), and `make pex` writes the capacitance-only
netlist build/pex/core.spice and prints the wiring capacitance of each net. `make pex-ac` compares
the core's cutoff before and after extraction. signoff/core.toml (kind analog) judges the drawn core
alone; every whole-circuit bench simulates the extracted core and prints which blocks are extracted.

![Drawn core](doc/core_layout.png)

## Model and logic

`make model` compiles model/gemsaf_filter.va with OpenVAF into build/model/. The model is the
ladder's state equations in Verilog-A, with weak-inversion followers: each follower carries its tail
current times exp(x/(n UT)), with n UT = I/gm taken from the core's measured gm. A current into its
tune port is the tail current, as the core's tail mirror takes it. The model bench takes the core's
gm against tail current, its node capacitances and output conductance, the comparator's trim table
and offset, and the delay from the logic's edge to the comparator's decision (level_up rise and
comparator delay) from block simulations at the same corner, runs the offset trim and the search on
the model, and compares the model's cutoff with the extracted core's at the code found. The mismatch
bench does the same for each mismatch sample, with that sample's offset and gm.

The logic bench runs the compiled RTL in d_cosim around the model in every band, from reset release
to DONE, and checks the trim sequence, the band timing, the cycle count and the code against the
model's own trials. `make reset-test` runs the Icarus reset test, and `make flow` the kit's stock
OpenROAD flow on the logic at 16 MHz with a 5% derate (it does not call the flow's `make lvs`, which
fails as installed).

`make model-sweep` runs the model in every band at every corner, and at typical a linearity sweep
and a 64-period spectrum on the calibrated model; scripts/model_sweep_record.py writes the results,
failures included, to doc/model_sweep.rst. It takes about 23 minutes and rewrites
doc/model_sweep.rst, a tracked file, so commit or restore that file after a run.

## Open items

`signoff/pending`, which CI prints, holds what signoff cannot check: its LVS reader does not know the
kit's isolbox, so the core's LVS stands as a 'tool:' row and `make lvs-core`, the kit's KLayout deck
with the isolbox ring joined to NWell, stands in for it.

It also holds one of the project's own rows, the hold after a late IREF (above), and lists the two
cells of the fourth-order variant, in_buffer and core4, which are not built yet.

`.ci/run` aims at 30 minutes on 8 cores. Its run on a clean clone of commit b237c45 passed in
1,447 s wall and 10,715 s of CPU, with cal, noise and hd3 sharing one calibration per corner; runs
of the same benches on slower hosts took 2,103 s and more (doc/design_notes.rst, "CI time within
its aim"). The calibration transients are most of the time. `.ci/run` prints each bench's CPU and
wall time after the sign-off.

circuits/ptat.sp, a reference current proportional to absolute temperature, is built and shown by
its own block benches (ptat_dc and ptat_start, doc/design_notes.rst, "PTAT core, first cut"), but
the top level does not use it yet: the tuning DAC still takes IREF, so the calibrated cutoff moves
with temperature after the search (Using the IP).
