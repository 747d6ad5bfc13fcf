Gemsaf datasheet
================

Gemsaf is a third-order Butterworth lowpass filter for the anti-alias input of a microcontroller's
ADC, on IHP SG13G2. The core is a differential NMOS source follower with an embedded active
inductor, a C-L-C ladder in one current-reused branch per side, so one tail current sets all three
poles. After reset the IP trims its own offset, and a successive-approximation search picks the
6-bit code of that current that puts the cutoff within 5% of 100 kHz, 500 kHz, 1 MHz or 5 MHz, as
BAND[1:0] selects, at the temperature of the start-up. Every figure below is taken on the code that
this search found in the same run.

.. figure:: core_layout.png
   :width: 60%

   The drawn filter core (made by layout/core.py).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 10 30 40

   * - Pin
     - Direction
     - Level
     - Function
   * - VDDA, VSS
     - supply
     - 3.0 to 3.6 V
     - analog supply and ground
   * - VLOGIC
     - supply
     - 1.2 V ± 10%
     - logic supply
   * - INP, INN
     - in
     - common mode 0.9 VDDA
     - filter input, characterised from 1 kOhm per pin
   * - OUTP, OUTN
     - out
     - 0.50 ± 0.03 pF per side; common mode in the table below
     - filter output
   * - IREF
     - in
     - 1 uA into the pin, from a source whose compliance ends at VDDA; the start-up holds are shown
       with no capacitance on the pin
     - reference current
   * - CLK
     - in
     - VLOGIC
     - 16 MHz clock
   * - RST_N
     - in
     - VLOGIC
     - reset, active low; a rising edge starts the calibration
   * - BAND[1:0]
     - in
     - VLOGIC
     - band
   * - DONE
     - out
     - VLOGIC
     - calibration done
   * - CODE[5:0]
     - out
     - VLOGIC
     - the code found

Drive INP and INN at a common mode of 0.9 VDDA. The output sits three gate-source drops below the
input, so its common mode moves with the corner and the band. The values below are printed by the
cal bench's .ac operating point (output_cm_v) at the code found, and the 1 MHz band's come from the
CI run named under Results. Set the ADC's input range to suit.

.. list-table:: Output common mode (V)
   :header-rows: 1

   * - Band
     - Typical
     - Slow
     - Fast
   * - 100 kHz
     - 1.60
     - 1.09 (0 C)
     - 2.18 (70 C)
   * - 500 kHz
     - 1.41
     - 0.81
     - 2.02
   * - 1 MHz
     - 1.32
     - 0.73
     - 1.91
   * - 5 MHz
     - 0.98
     - 0.43
     - 1.54

Output load and the ADC
-----------------------

The rated load of 0.50 ± 0.03 pF per side is part of the last ladder capacitor, so the full rated
load must stay connected from the release of RST_N until DONE rises, and whenever you need the
calibrated cutoff. The outputs drive that continuous load only. While a sampling ADC tracks, its
capacitor is part of the ladder too, so connect OUTP and OUTN to a buffered ADC input, or to a
driver whose input is the rated load, and keep any sampler in hold, disconnected from the pins,
until DONE rises.

The output_load bench shows what an unbuffered sampler does. It calibrates the whole circuit from
power-up in the 1 MHz band at typical (code 28), then connects a kit MIM capacitor of 4 pF to each
output through 500 Ohm of rppd and a kit transmission gate, with the rated 0.5 pF still on the pins,
and switches the gate from a track/hold clock through two kit inverters. The figures come from one
run on commit 6d270d5, with the core extracted and every other block on its schematic.

.. list-table:: An unbuffered 4 pF sampler on each output, 1 MHz band, typical
   :header-rows: 1

   * - Figure
     - Rated load only
     - Sampler in track
   * - Cutoff
     - 1.006 MHz
     - 442 kHz (-56%)
   * - Passband peaking
     - 0.00 dB
     - 4.45 dB
   * - Attenuation at 5 MHz
     - 42.0 dB
     - 55.0 dB
   * - 200 kHz tone sampled at 2.5 MHz, 50 samples: error against the unloaded output
     -
     - 63.4 mV peak, 44.3 mV rms, of a 147 mV amplitude

The held value equals the loaded pin voltage at each sampling edge, so the error comes from the
sampler slowing the filter, not from the sampler settling. No row judges these figures.

Start-up and calibration
------------------------

Bring up VDDA, VLOGIC and IREF, with CLK running, and hold RST_N low for at least 3 us after the
last of the three is valid, so that the tuning DAC and the filter's common mode have settled before
the offset trim starts. That hold is shown with no capacitance on the IREF pin: every bench feeds
IREF from an ideal current source. Bring IREF up with VDDA, not after it. A start-up path in the tuning DAC charges its reference drain until the DAC nears its
point and then switches itself off; the start-up figures are under Results. Feed IREF from a source whose compliance ends at VDDA. Set BAND[1:0] before the release,
and do not change it until DONE rises.

Capacitance on the IREF pin delays the start-up as a late IREF does. The 1 uA first charges it to
the pin's working voltage, which takes about C x 1.8 V / 1 uA: the pin sits at 1.61 V at typical,
1.82 V at slow and 1.41 V at fast (bias_op on commit 7bc52f3, bias schematic, 1 uA into the pin).
With 5 pF on the pin that is 7 to 9 us, longer than the late IREF in the sequence table below, so
the 3 us hold is too short and the calibration runs while the bias still settles, which no run of
this IP has shown to meet its 5%.

The startup bench runs the whole circuit from a 1 us supply ramp with the logic held in reset and
times how long after the ramp the core's tail current and the output common mode take to stay within
1% of their final values. The logic starts its offset trim 1.25 us after the release in the 1 MHz
and 5 MHz bands, 4.75 us in the 500 kHz band and 32.75 us in the 100 kHz band, so the hold that a
band needs is its start-up time less that window. The figures below come from the CI run of commit
91e1e4e (every corner at its own temperature, -40 C at slow in every band), with the core extracted
and every other block on its schematic. Over 20 mismatch samples at slow the 1 MHz band needs
2.06 to 2.23 us.

.. list-table:: Start-up time after the supplies, and the reset hold it needs (us)
   :header-rows: 1

   * - Band
     - Typical
     - Slow
     - Fast
   * - 100 kHz
     - 11.76, hold -20.99
     - 11.03, hold -21.72
     - 12.05, hold -20.70
   * - 500 kHz
     - 2.02, hold -2.73
     - 3.30, hold -1.45
     - 1.98, hold -2.77
   * - 1 MHz
     - 2.48, hold 1.23
     - 3.40, hold 2.15
     - 1.83, hold 0.58
   * - 5 MHz
     - 2.01, hold 0.76
     - 2.42, hold 1.17
     - 1.84, hold 0.59

The same hold covers the supply sequences below, run in the 1 MHz band with the logic in reset by the
sequence and sequence_late benches on commit e5670a7 (core extracted, every other block on its
schematic). Each figure is the hold needed after the last supply is valid again; a case that has
not settled 5 us after its supplies reads as over 3.75 us.

.. list-table:: Reset hold needed after supply sequences, 1 MHz band
   :header-rows: 1

   * - Sequence
     - Typical
     - Slow
     - Fast
   * - VDDA, VLOGIC and IREF together on a 1 us ramp
     - 1.22 us
     - 2.13 us
     - 0.59 us
   * - All three together on a 100 us ramp
     - -0.96 us
     - -0.73 us
     - -1.11 us
   * - Power cycle, VDDA and IREF at 0 V for 20 us
     - 0.42 us
     - 1.39 us
     - 0.30 us
   * - VDDA dip to 1.5 V for 10 us
     - 0.22 us
     - 0.97 us
     - 0.30 us
   * - VLOGIC valid 5 us after VDDA
     - 1.02 us
     - 1.24 us
     - 0.84 us
   * - IREF valid 5 or 20 us after VDDA (open item)
     - over 3.75 us
     - over 3.75 us
     - over 3.75 us

Without tail current the output common mode drifts up, so a late IREF needs more than 3 us; the
on-chip reference of a later step removes the case. With VLOGIC at 0 V every level shifter rests
low, no switch, code bit or comparator enable is on, and VDDA draws 9.37, 9.50 and 9.31 uA at
typical, slow and fast. With VDDA held at 0 V after a power cycle, 0.022, 0.020 and 0.026 uA flow
from VLOGIC into the VDDA pin.

On the release the IP switches its filter input from INP and INN to an internal tap divider, trims
the comparator's offset through the filter, and then runs six trials of the search from the MSB.
Each trial rests on one pair of taps, releases a differential step of 1.8% of VDDA (60 mV at
3.3 V) on a clock edge, and samples the comparator a fixed number of cycles later. After the sixth
trial a half-LSB cell is switched on, DONE rises, and the comparator and divider are switched off.
The filter input then returns to INP and INN, and CODE[5:0] and DONE hold until the next reset.
The signal on INP and INN is ignored until DONE. When DONE rises, switching off the comparator and
divider moves the tail bias, which then settles again; let it settle before you use the output. The
comparator takes its bias from the reference line that the tuning DAC copies. No bench of this IP
times that settling.

The search sets the code at the temperature of the start-up, and the tuning current is constant, so
the calibrated cutoff then follows temperature: on the code found at 27 C the 1 MHz band's cutoff
lies +22.9% at -40 C and -14.6% at 85 C, about 0.3% per degree on average (drift bench, typical,
core extracted, every other block on its schematic, commit c8ab429; doc/design_notes.rst, "Drift
span over temperature"). Reset the IP to calibrate again when the temperature has moved since the
last calibration.

.. list-table:: Band timing at 16 MHz, in clock cycles counted from the release of RST_N
   :header-rows: 1

   * - BAND[1:0]
     - Band
     - Step to sample
     - Rest before trials 1 to 6
     - Start window
     - Cycles to DONE
     - Time to DONE
   * - 00
     - 100 kHz
     - 50
     - 270, 380, 300, 240, 240, 240
     - 560
     - 2532
     - 158.3 us
   * - 01
     - 500 kHz
     - 10
     - 54, 76, 60, 48, 48, 48
     - 112
     - 508
     - 31.8 us
   * - 10
     - 1 MHz
     - 5
     - 27, 38, 30, 24, 24, 24
     - 56
     - 255
     - 15.9 us
   * - 11
     - 5 MHz
     - 1
     - 6, 8, 6, 5, 5, 5
     - 56
     - 99
     - 6.2 us

Every cal run below counted exactly these cycles to DONE. The figure shows one calibration from
power-up at typical in the 1 MHz band (run cal_typical_27C_1MHZ, described under Results). The
supplies ramp in the first microsecond and RST_N is released at 4.03 us. The comparator is high
during part of the offset trim, and the code settles at 28 after the six trials.

.. figure:: datasheet_calibration.png

   One calibration at typical in the 1 MHz band: STEP, the differential output, the comparator's
   output and the code against time.

Results
-------

Every figure comes from a whole-circuit simulation in ngspice with the filter core as its extracted
layout (capacitance only) and every other block (bias, tune_dac, divider, tgate, comparator,
level_up, level_down and the kit buffers) as its schematic with estimated wire loads. The logic runs
as RTL in d_cosim. Each run starts from a supply ramp, calibrates, and simulates again at the code
found. No figure in these tables comes from the model. The model's own calibration in every band is
in doc/model_sweep.rst.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Devices
     - VDDA
     - VLOGIC
     - Temperature
     - Resistors and capacitors
   * - typical
     - tt
     - 3.3 V
     - 1.2 V
     - 27 C
     - typical
   * - slow
     - ss
     - 3.0 V
     - 1.08 V
     - -40 C (0 C in the 100 kHz band)
     - wcs
   * - fast
     - ff
     - 3.6 V
     - 1.32 V
     - 85 C (70 C in the 100 kHz band)
     - bcs

The 100 kHz band is specified from 0 to 70 C, so its slow and fast runs take those ends. The 1 MHz
band's cal, noise and hd3 figures are copied from the CI run of README.md's results table
(``.ci/run``, which runs ``signoff run signoff/gemsaf.toml`` on a clean clone of commit 91e1e4e,
on 2026-12-24). The other figures come from runs made with ``python3 scripts/datasheet_runs.py run``
on a clean tree of the same commit, which each run recorded in run/datasheet/NAME.json, on
2026-12-24. Each such run is one command of the form::

    signoff sim -j 1 signoff/gemsaf.toml BENCH --corner CORNER --at band=B --at temp=T --samples 0 --out run/datasheet/NAME

and is named BENCH_CORNER_TEMP_BAND (for example ``cal_slow_0C_100KHZ``). ``python3
scripts/datasheet_runs.py collect`` gathers every printed figure into run/datasheet/figures.json.
A typical 1 MHz band run of the cal bench on the same tree (cal_typical_27C_1MHZ) gave the CI run's
figures again: code 28, +0.632%, output common mode 1.3152 V.

The cutoff is the -3 dB frequency of the .ac sweep at the code found, and its error is against the
band's nominal frequency. The attenuation is read from the same sweep at five times the band's
frequency, relative to the gain at 10 kHz (in the 1 MHz band this is the cal bench's figure at
5 MHz). The noise bench integrates the input-referred density of a .noise run from 10 kHz to
1 MHz in every band. The hd3 bench drives a 300 mVpp differential tone at a fifth of the band's
frequency (200 kHz in the 1 MHz band, where the specification's limit applies), from the
time the logic would start its offset trim, and fails when the fundamental of its first and last
measured periods differs by more than 0.5%. The idd bench
calibrates in the band it is given and averages the VDDA current over 1 to 3 us after DONE with the
comparator powered down.

.. list-table:: 100 kHz band
   :header-rows: 1
   :widths: 30 12 12 12 24

   * - Figure
     - Typical, 27 C
     - Slow, 0 C
     - Fast, 70 C
     - Run and view
   * - Calibrated cutoff
     - 96.75 kHz
     - 95.44 kHz
     - 98.34 kHz
     - cal, extracted core
   * - Cutoff error
     - -3.25%
     - -4.56%
     - -1.66%
     - cal, extracted core
   * - Code found
     - 25
     - 25
     - 28
     - cal, extracted core
   * - Cutoff error at the start code 32
     - +5.88%
     - +4.33%
     - +3.17%
     - cal, extracted core
   * - Attenuation at 500 kHz
     - 43.0 dB
     - 42.8 dB
     - 43.2 dB
     - cal, extracted core
   * - Input noise, 10 kHz to 100 kHz
     - 87.8 uVrms
     - 80.7 uVrms
     - 98.2 uVrms
     - noise, extracted core
   * - Input noise, 10 kHz to 1 MHz
     - 16.9 mVrms
     - 15.8 mVrms
     - 18.5 mVrms
     - noise, extracted core
   * - HD3, 300 mVpp at 20 kHz
     - -53.4 dBc
     - -50.9 dBc
     - -57.9 dBc
     - hd3, extracted core
   * - VDDA current, comparator off
     - 9.35 uA
     - 9.43 uA
     - 9.29 uA
     - idd, extracted core

The noise bench's band reaches ten times this band's cutoff, where the input-referred density rises
with the filter's loss; the first noise row integrates the density that the same runs wrote
(input_noise.txt) up to the band's cutoff. The noise, hd3 and idd runs calibrated on their own
and found the cal runs' codes (25, 25 and 28).

.. list-table:: 500 kHz band
   :header-rows: 1
   :widths: 30 12 12 12 24

   * - Figure
     - Typical, 27 C
     - Slow, -40 C
     - Fast, 85 C
     - Run and view
   * - Calibrated cutoff
     - 494.38 kHz
     - 487.50 kHz
     - 497.84 kHz
     - cal, extracted core
   * - Cutoff error
     - -1.12%
     - -2.50%
     - -0.43%
     - cal, extracted core
   * - Code found
     - 26
     - 17
     - 31
     - cal, extracted core
   * - Cutoff error at the start code 32
     - +6.04%
     - +18.00%
     - +0.19%
     - cal, extracted core
   * - Attenuation at 2.5 MHz
     - 42.4 dB
     - 42.2 dB
     - 42.9 dB
     - cal, extracted core
   * - Input noise, 10 kHz to 1 MHz
     - 301.4 uVrms
     - 255.0 uVrms
     - 350.8 uVrms
     - noise, extracted core
   * - Input noise, 10 kHz to 500 kHz
     - 89.7 uVrms
     - 75.8 uVrms
     - 103.5 uVrms
     - noise, extracted core
   * - HD3, 300 mVpp at 100 kHz
     - -56.1 dBc
     - -51.2 dBc
     - -60.7 dBc
     - hd3, extracted core
   * - VDDA current, comparator off
     - 10.77 uA
     - 10.70 uA
     - 10.83 uA
     - idd, extracted core

The noise bench's band reaches twice this band's cutoff, where the input-referred density rises
with the filter's loss. The second noise row integrates the density that the same runs wrote
(input_noise.txt) up to the band's cutoff. The noise, hd3 and idd runs calibrated on their own and
found the same codes as the cal runs.

.. list-table:: 1 MHz band (CI run)
   :header-rows: 1
   :widths: 30 12 12 12 24

   * - Figure
     - Typical, 27 C
     - Slow, -40 C
     - Fast, 85 C
     - Run and view
   * - Calibrated cutoff, from the error
     - 1.006 MHz
     - 0.986 MHz
     - 1.002 MHz
     - cal, extracted core
   * - Cutoff error
     - +0.63%
     - -1.36%
     - +0.19%
     - cal, extracted core
   * - Code found
     - 28
     - 20
     - 31
     - cal, extracted core
   * - Cutoff error at the start code 32
     - +4.83%
     - +12.94%
     - +0.78%
     - cal, extracted core
   * - Attenuation at 5 MHz
     - 42.0 dB
     - 41.9 dB
     - 42.7 dB
     - cal, extracted core
   * - Passband peaking
     - 0.000 dB
     - 0.031 dB
     - 0.000 dB
     - cal, extracted core
   * - Input noise, 10 kHz to 1 MHz
     - 89.5 uVrms
     - 76.3 uVrms
     - 104.2 uVrms
     - noise, extracted core
   * - HD3, 300 mVpp at 200 kHz
     - -59.3 dBc
     - -54.8 dBc
     - -63.1 dBc
     - hd3, extracted core
   * - VDDA current, comparator off
     - 12.97 uA
     - 12.66 uA
     - 13.08 uA
     - idd, extracted core (datasheet run)

The specification's limits apply in this band: the cutoff error within ±5%, at most 250 uVrms of
input noise, HD3 at most -45 dBc, at least 35 dB at 5 MHz and at most 1 dB of peaking. The CI run
gives the calibrated cutoff as its error only, so the cutoff row is computed from it. The current
comes from the idd runs of the datasheet, which found the CI run's codes.

.. list-table:: 5 MHz band
   :header-rows: 1
   :widths: 30 12 12 12 24

   * - Figure
     - Typical, 27 C
     - Slow, -40 C
     - Fast, 85 C
     - Run and view
   * - Calibrated cutoff
     - 4.978 MHz
     - 4.964 MHz
     - 5.024 MHz
     - cal, extracted core
   * - Cutoff error
     - -0.45%
     - -0.71%
     - +0.47%
     - cal, extracted core
   * - Code found
     - 24
     - 24
     - 24
     - cal, extracted core
   * - Cutoff error at the start code 32
     - +6.86%
     - +6.33%
     - +8.06%
     - cal, extracted core
   * - Attenuation at 25 MHz
     - 42.4 dB
     - 41.9 dB
     - 42.7 dB
     - cal, extracted core
   * - Input noise, 10 kHz to 1 MHz
     - 42.3 uVrms
     - 36.3 uVrms
     - 47.8 uVrms
     - noise, extracted core
   * - HD3, 300 mVpp at 1 MHz
     - -73.6 dBc
     - -70.9 dBc
     - -80.5 dBc
     - hd3, extracted core
   * - VDDA current, comparator off
     - 20.93 uA
     - 20.88 uA
     - 20.99 uA
     - idd, extracted core

The noise bench's band covers only the lowest fifth of this band, because its .noise sweep ends at
1 MHz. The idd runs calibrated on their own and found code 24 at every corner, as the cal runs did. The
specification allows at most
60 uA from VDDA in this band at typical. The hd3 runs start their 1 MHz tone when the logic would
start its offset trim, after the start-up, and their fundamental was steady across the measured
periods. An earlier hd3 bench started the tone at 3 us, while the tail current was still arriving
at the slow corner, and gave -32.7 dBc there; that figure was the bench's, not the core's. No row
of the specification binds distortion in this band.

.. figure:: datasheet_response.png

   Calibrated differential gain in every band at typical (runs cal_typical_27C_100KHZ,
   cal_typical_27C_500KHZ, cal_typical_27C_1MHZ and cal_typical_27C_5MHZ).

Noise
-----

The input-referred noise density in the 1 MHz band at typical, from the .noise sweep of run
noise_typical_27C_1MHZ (89.49 uVrms from 10 kHz to 1 MHz, as in the CI run), is shown below. The
source resistance of 1 kOhm per pin is included.

.. figure:: datasheet_noise.png

   Input-referred noise density at typical in the 1 MHz band.

ngspice devices make no noise in a transient, so the calibration runs leave out the noise on each
search decision. Its effect is estimated from .noise. A .noise run of the IP held in a search trial
(divider, tap switches and comparator on, STEP high, code 28 and trim 29 as found by
cal_typical_27C_1MHZ with the half-LSB cell off as during the trials, operating point started from
the end of that run's calibration record) gives 132 uVrms of differential output noise from 10 kHz
to 100 MHz. The filter's roll-off bounds it, so it grows by only 1.5% from 20 MHz (130 uVrms) to
100 MHz, and a comparator with a narrower bandwidth sees less. Against the 59.0 mV differential
output step of a trial, and with a cutoff error of 1.26 times a threshold error expressed as a
fraction of the step, this is 0.28% of cutoff (one sigma) on each decision, at typical in the
1 MHz band. The comparator's own noise is not included. The run is
run/datasheet/decision_noise_typical_27C_1MHZ, made by ``python3 scripts/datasheet_runs.py run``
on a clean tree of commit 91e1e4e on 2026-12-24, which recorded that commit beside it.

.. include:: datasheet_exposure.rst

Plots
-----

Every PNG of this datasheet except core_layout.png is made by scripts/plot_datasheet.py
(``python3 scripts/plot_datasheet.py``) from the records that the runs above wrote: the calibrated
sweeps (ac_calibrated.txt), the calibration record (calibration.txt) and the noise density
(input_noise.txt) under run/datasheet.
