Design review
=============

The plan of Gemsaf was reviewed before design work by reviewers who had no part in it, with the
specification and the plan alone. They worked concrete cases through it and reported faults they could
show. The plan was then fixed. A second reading of the fixed plan found five more cases (S1 to S5),
and the first landings on transistors found seven more (L1 to L7). Once the filter was signed off, a
review of it, tried as a new user would, found fifteen faults (F1 to F15, in their own section
below), and a run of it through the supply sequences of a microcontroller five more (P1 to P5). Each table keeps the finding, what was done, and the run or test that covers it. The filter
core is now drawn and extracted (capacitance only), and every other block is its schematic. Figures
in rows R1 to R10 and S1 to S4 that name no CI run were taken before the core was drawn, on its
schematic; a row that names a CI run or a commit took the extracted core. The runs of the first
table are recorded by ``make review`` unless another command is named.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - #
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R1
     - serious
     - A 0.3 V calibration step is ten times n·UT, so the followers slew and the crossing at the
       sample instant no longer marks the cutoff.
     - Anti-phase differential step of 60 mV with the common mode held. The tap fraction comes from
       the core's own step at exactly the band's cutoff, less the release and comparator delays
       (about 5.6 ns in the 1 MHz band, 4.7 ns in the 5 MHz band): first f = 0.4662 - 5.6 x 0.00251
       = 0.452 and f5 = 0.4610 - 4.7 x 0.01267 = 0.401 (core_step, typical, bands 1 MHz and 5 MHz),
       then moved to 0.442 and 0.368 to centre the corners and crossings (L1).
     - core_step, typical: the fraction of travel at the sample instant is 0.4625, 0.4641, 0.4662,
       0.4728 and 0.5259 for steps of 10, 40, 60, 100 and 300 mV. From 10 to 60 mV it moves by 0.0037,
       0.5% of cutoff; at 300 mV by 0.063, 8%. trial_history, typical: a code-32 trial after a trial
       at code 16 reads as -1.75% of cutoff, after code 48 as +1.33%, against a trial after code 32. This exceeds the 1.0% budget for extreme histories; the search's last trials
       follow codes within a few steps, where the effect is a tenth of that. Rows cal_error and
       function_typical.
   * - R2
     - serious
     - The comparator's delay on the slow ramp was 25 to 80 ns, with a spread over corners beyond the
       budget, and one threshold cannot serve 1 MHz and 5 MHz.
     - Comparator of resistively loaded linear stages, 180 to 240 uA while on. Its delay is folded
       into the tap fraction. The 5 MHz band has its own INN taps.
     - comparator_delay (with level_down), 0.1 mV/ns ramp: 4.07, 4.34 and 3.77 ns at typical, slow
       and fast, a spread of 0.57 ns against 2 ns; 0.5 mV/ns ramp: 3.24, 3.42, 3.08 ns, a spread of
       0.34 ns. Row cal_error_5mhz holds the 5 MHz band to ±5% at every corner.
   * - R3
     - serious
     - The offset of core plus comparator, about 6.5 mV sigma at the filter input, exceeds the step.
     - Offset trim through the filter before the search, both inputs on LO, by a 6-bit trim DAC in
       the comparator, 0.7 mV a step.
     - comparator_trim on a55f329, every corner: codes 0 and 63 at -21.0 and +23.9 mV (typical),
       -20.3 and +23.5 mV (slow), -21.5 and +24.2 mV (fast), about ±22 mV from code 32, steps of
       0.69 to 0.73 mV, monotonic. cal_offset, typical (before the comparator was resized): with
       +18.7 mV and -18.7 mV built into the core by a widened follower (2.9 sigma), the trim settled
       at codes 56 and 4 and the calibrated error was -1.63% and +1.21%. The first run, with a
       0.48 mV step and a 23 mV offset, railed the trim and missed by -23% (doc/design_notes.rst).
       Rows offset_trim_reach, cal_mismatch and mismatch, 20 samples at typical, CI run of
       91e1e4e: offset before trim -10.5 to +16.6 mV, calibrated error -1.67% to +0.44% on transistors and
       +0.59% to +2.51% on the model.
   * - R4
     - serious
     - The output load is part of C3, and the comparator is on during the search and off during use.
     - One rated load, 0.50 ± 0.03 pF per side, in every bench. The comparator's input capacitance
       changes by less than 3 fF per side, 0.3% of C3.
     - cal, typical, at 0.47 and 0.53 pF (``signoff sim ... cal --at load=``, 40 mV step): +1.13%
       and +2.09%, against +1.61% at 0.50 pF, all at code 35. comparator_cin: after the comparator's resize for
       offset (design notes), about 2.0 fF on and 10.2 fF off per side at every corner, an 8 fF
       change, 1% of C3 with its load; the cal bench measures with the comparator off.
   * - R5
     - serious
     - The tail sink ran out of headroom at the slow corner in the 5 MHz band at the top code.
     - Followers in isolated p-wells (see S1) and a small step.
     - The cal and idd benches print the lowest tail VDS of the search: 0.72 V in the 1 MHz band
       and 0.40 V in the 5 MHz band at the slow corner, against 0.15 V.
   * - R6
     - serious
     - The code span is tight against the spread of process, temperature and capacitors.
     - First a base of 56 units (0.64 to 1.35 of mid-code current), which the crossings exhausted;
       now a base of 42 units and reference devices of 6 um by 6 um (L7).
     - The crossing runs below and rows cal_error_slowest and cal_error_fastest (codes 54 and 5 in
       the 1 MHz band, CI run). tail_sample: 2.5% sigma of tail current over 20 samples.
   * - R7
     - serious
     - With floating capacitors HD3 at -40 C is about -45 to -47.5 dBc.
     - Capacitors from each node to VSS.
     - Row hd3 at every corner: -59.5 dBc at typical (hd3 bench).
   * - R8
     - minor
     - The search returns the floor code, so quantization is one-sided.
     - A half-LSB cell switched on after the sixth trial, before DONE.
     - logic_harness (half rises one cycle before DONE); row cal_error.
   * - R9
     - serious
     - Gate drives on VDDA reach 3.6 V at the fast corner, above the 3.3 V rating of hv gates, and
       switching edges lifted gates and switched nodes up to 4.08 V (F13).
     - Held swings are not clamped: every switch, level shifter and inverter on VDDA sees its full
       swing gate to source or drain, while the core and the bias stay near 2 V. The edges above
       VDDA are removed where the circuit allows it (F13), and the datasheet lists every exposed
       device with its highest edge above VDDA and that edge's duration.
     - exposure bench on 0909ff3 (``make exposure``; its page is pending): at 3.6 V, 318 of 444 hv devices at ff, 85 C and 301 at
       ss, -40 C exceed 3.3 V (281 and 275 with held values alone), at most 3.69 V against 4.08 V
       before.
   * - R10
     - minor
     - .ac and .noise recompute the operating point, where d_cosim sits at reset; three calibrating
       benches at three corners take most of CI's time.
     - cal, noise, hd3 and idd are command benches that read the code from the calibration
       transient and simulate again with it driven through the same kit buffers. Transients start
       from a supply ramp and use KLU.
     - .ci/run prints its wall and CPU time.
   * - S1
     - serious
     - Three gate-source drops with body effect need more than the 2.7 V input at the slow corner.
     - Fixed: M1 to M3 sit in isolated p-wells (isolbox) tied to their sources. A DC run of the
       stack with 3.4 uA at the slow corner left 0.04 V on the tail with the bulk on VSS and 0.61 V
       with isolated wells.
     - cal and idd print the lowest tail VDS at every corner (R5).
   * - S2
     - serious
     - The offset trim is never tested against an offset on transistors, and a model with a wider
       trim would pass a circuit whose trim is too short.
     - Fixed for transistors: cal_offset builds a three-sigma offset into the core and calibrates
       the whole circuit; comparator_trim measures range and step at every corner. The model must
       take the measured range and step from comparator_trim at each corner: the model bench reads
       the whole trim table, the offset and the decision delay at its corner.
     - cal_offset and comparator_trim (R3); rows model_agreement and mismatch (model and mismatch
       benches).
   * - S3
     - serious
     - The 5 MHz band can miss 5% while every 1 MHz row passes.
     - Fixed: the idd bench also prints the 5 MHz cutoff error, held to ±5% by the row
       cal_error_5mhz at every corner. ``make cal-bands`` records every band at every corner.
     - Row cal_error_5mhz (idd bench, CI run of commit 3dfa4fb, extracted core): -0.45% at typical,
       -0.71% at slow, +0.47% at fast. Every band at every corner in doc/datasheet.rst.
   * - S4
     - serious
     - An ADC whose sampling capacitor is disconnected during calibration halves C3's load, and the
       cutoff ends more than 10% low once it connects.
     - The pin table in README.md states that the full rated load must be connected from reset
       release until DONE and whenever the calibrated cutoff is needed.
     - doc/datasheet.rst, Output load and the ADC.
   * - S5
     - serious
     - Every row can pass on the schematic core with no DRC or LVS gate.
     - Fixed: the core is drawn by layout/core.py and extracted (capacitance only) by ``make pex``;
       signoff/core.toml judges its DRC and its own peaking, and cal, noise, hd3, idd, impulse,
       overload and the mismatch run simulate the extracted core and print which blocks are
       extracted. signoff's LVS cannot read the isolbox, so the kit's KLayout LVS (``make
       lvs-core``) stands in.
     - signoff/core.toml; pending row core:lvs:core (tool).
   * - L1
     - serious
     - The calibrated error leaned positive, +0.64, -0.12 and +2.40% at typical, slow and fast in
       the 1 MHz band and +1.3 to +3.3% in the 5 MHz band, and the stretch row missed at fast.
     - The core's own step fraction at exactly its cutoff moves with the corner (core_step, 60 mV:
       0.4662 typical, 0.4759 slow, 0.4551 fast), about ±1.3% of cutoff, and the whole circuit
       added a further +0.9% common to all corners. The tap fractions are now 0.444 (lower bands)
       and 0.3767 (5 MHz), set so that the corners and the crossings straddle zero.
     - CI run (extracted core): +0.63%, -2.57% and +0.19% in the 1 MHz band, -0.45%, -0.71% and
       +0.47% in the 5 MHz band. The stretch row misses at slow, where the search ends one code low
       (code 19, an LSB of 1.3% of cutoff). Rows cal_error, cal_error_stretch and cal_error_5mhz.
   * - L2
     - serious
     - A code-32 trial read -1.75% after a trial at code 16 and +1.33% after one at code 48, against
       a budget of 1.0%.
     - The cause is the ladder's common mode, which a code change moves by about 20 mV and which
       settles as an RC line with a time constant near 0.64 cutoff periods (design notes). The rest
       is redistributed: trials after the 16- and 8-code jumps rest 38 and 30 cycles, the last
       three 24 (255 cycles to DONE). The extreme jump, now 16 of 42 base units, still reads -1.27%
       and +1.02%, over the budget; the search's own code sequences in the crossing and mismatch
       calibrations end within the errors given in README.md.
     - trial_history, typical (with the rest after a 16-code jump); rows cal_error, cal_mismatch.
   * - L3
     - serious
     - The impulse bench covered the 1 MHz band only, and no overload case existed.
     - impulse.py runs every band at codes 0 and 63 on the whole analog part; overload.py drives the
       pins 1 V apart for 2 us and times the recovery to 1% of the final value.
     - Row impulse (eight cases a corner, largest 7.0e-6 at the fast corner, 100 kHz band, code 0);
       row overload_recovery (at most 5.3 cutoff periods, slow corner, code 0).
   * - L4
     - serious
     - The tune_dac unit-line follower loop had no stability bench.
     - dac_loop breaks the loop at a zero-volt probe by Middlebrook's double injection. The first
       capacitor (0.73 pF) left 47.5 degrees at fast; it is now 0.99 pF.
     - Row dac_loop_stability: 59.6, 61.6 and 57.1 degrees at typical, slow and fast, crossover near
       0.77 MHz.
   * - L5
     - minor
     - The output common mode was given nowhere a user looks.
     - cal prints output_cm_v; README.md's pin table gives its range.
     - cal at every corner and crossing.
   * - L6
     - minor
     - ``make cal BAND=5MHZ`` printed the 1 MHz band's row verdicts and an ignored make error.
     - keep_run prints the bench's code, cutoff, error and output common mode in every band, shows
       signoff's row verdicts only in the 1 MHz band, and fails only when the bench gave no figures.
     - ``make cal BAND=5MHZ``.
   * - L7
     - serious
     - The crossings exhausted the code range: at ss, 3.0 V, 85 C, wcs the search railed at code 63
       (-3.59%), and at ff, 3.6 V, -40 C, bcs it found code 5.
     - Base of 42 units (2.5:1 over the 64 codes), band legs 1.31 times wider, the 5 MHz leg a
       further 5%, and reference devices of 6 um by 6 um (tail spread 2.5% sigma, tail_sample).
     - Rows cal_error_slowest, cal_error_fastest, cal_error_5mhz_slowest and
       cal_error_5mhz_fastest. Extracted core: codes 54 (-0.65%) and 5 (+0.99%) in the 1 MHz band.

Repairs after sign-off
----------------------

A review of the signed-off filter, tried as a new user would and read as a design review, found the
faults below. None moved a locked figure out of its limit, but several made a figure say more than it
showed, and one stopped the README's main command on a fresh clone. The rows that CI judges name its run
of commit 91e1e4e on a clean clone (SIGNOFF PASS).

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - serious
     - ``make cal CORNER=typical TEMP=27 BAND=1MHZ`` stopped at once on a fresh clone: make exported
       TEMP to every recipe, and iverilog took it as its temporary folder.
     - CORNER, TEMP, BAND and CSV are not exported, and TEMP is taken from the command line only.
     - tests/test_make.py builds the logic on a clean copy with TEMP=-40 and TEMP=27; ``make cal``
       at typical on d3bc81f: code 28, +0.632%, 2.9 minutes.
   * - F2
     - serious
     - At the slow corner the tail current reached the core about 5.5 us after the supplies, and the
       output common mode was still falling while the offset trim ran after a 5 us reset hold.
     - A start-up path in tune_dac kicks the reference drain with 3.5 uA until a replica of the line
       follower shows the unit line near its point, then stays off (design notes). The startup
       bench times the tail current and the output common mode to 1% of their final values in
       every band; the reset hold is 3 us.
     - Rows startup_hold (every corner) and startup_hold_mismatch (20 samples at slow), CI run of
       91e1e4e: reset hold needed 1.23, 2.15 and 0.59 us at typical, slow and fast; 2.06 to 2.23 us over the samples, against 3 us.
   * - F3
     - serious
     - The 5 MHz band's HD3 of -32.7 dBc at slow was a bench artefact: the tone was measured while the
       tail current was still arriving.
     - The tone starts at the reset release plus the band's start window, which startup_hold keeps
       after the start-up, and the bench fails when the fundamental differs by more than 0.5%
       between its first and last measured periods.
     - tests/test_hd3.py; the 5 MHz band's hd3 at every corner in doc/datasheet.rst (datasheet runs).
   * - F4
     - serious
     - ring_ratio and overload recovery took their reference from the record's own end, so an output
       that latched to a new level passed.
     - Each output must end within 1% of its peak deviation from its level before the kick or
       overload; the real records end within 2.8e-5 (impulse) and 5.6e-9 (overload) of it.
     - tests/test_impulse.py, latched records in both orders; rows impulse and overload_recovery,
       CI run of 91e1e4e: ring_ratio at most 3.0e-5 and recovery at most 5.33 periods.
   * - F5
     - serious
     - The flow's slack rows passed when nothing was timed: a clock on a missing port becomes a
       virtual clock, and with no clock the worst slack is 1e30 s.
     - run_flow.py fails unless exactly one clock, clk, is on port clk, no endpoint is
       unconstrained, and each slack lies below 1e29 s.
     - tests/test_flow.py on real reports (good, missing port, no clock); flow rows, CI run of
       91e1e4e: setup and hold slack 17.29 and 0.373 ns at slow, 17.85 and 0.128 ns at fast.
   * - F6
     - serious
     - The datasheet named a commit that is not in the history, and the exposure page a commit with
       uncommitted changes.
     - Each datasheet run and ``make exposure`` refuse a dirty tree and record the commit they ran on.
     - tests/test_datasheet_runs.py and tests/test_exposure.py; doc/datasheet.rst from the runs on
       91e1e4e, and doc/datasheet_exposure.rst from ``make exposure`` on c6468d7.
   * - F7
     - minor
     - This document said that no block was drawn, and R3 that the mismatch row was not built.
     - The opening and R3 are brought up to date.
     - This document.
   * - F8
     - minor
     - The model read the tap fractions from a comment table in the divider's netlist.
     - The model, mismatch, logic and model_records benches take the taps from the divider_dc deck at
       their corner.
     - tests/test_model.py; model at typical on 51b02b7: lo 0.899959, hi 0.909060, error -1.13%;
       row model_agreement in CI.
   * - F9
     - minor
     - core_alone_ac loaded the core with the comparator's old 4 um input followers.
     - The deck includes the comparator as it is, powered down at trim code 32.
     - tests/test_core_alone_deck.py; row core_alone_peaking at typical on 78ebf36: 0.0044 dB;
       ``make pex-ac``: 1.0062 MHz schematic, 0.9948 MHz extracted.
   * - F10
     - minor
     - ``make cal`` relayed signoff's row lines for the wrong band and view, and exited 0 when the
       bench failed.
     - keep_run prints the views, the bench's own figures named for the band (attenuation at five
       times the cutoff), and signoff's verdict only on rows that bind at the run's band, corner
       and temperature; it exits non-zero only when the bench failed.
     - tests/test_keep_run.py on real run logs; ``make cal`` runs on 8bc554e and 79e1527.
   * - F11
     - minor
     - ``make cal``, ``make noise`` and ``make hd3`` printed nothing for minutes.
     - The d_cosim wrapper prints the reset release, the trim, each trial and DONE, ngspice's output is
       streamed, and make follows the bench's log. README gives each target's run time.
     - tests/test_progress.py and tests/test_spice_run.py; ``make cal`` at typical on d3bc81f.
   * - F12
     - minor
     - TEMP=200 ended in a singular matrix, and CORNER="slow typical" in a usage error with a stray
       file.
     - make checks each argument while it reads the Makefile: one word, a known corner and band, and
       TEMP within -40 to 125 C, the range of the kit's models (SG13G2 process specification,
       section 1.2); exit 2 before anything is written.
     - tests/test_make.py, 30 wrong arguments.
   * - F13
     - serious
     - At 3.6 V, 421 of 521 hv devices exceeded the 3.3 V gate rating, up to 4.08 V at switching
       edges.
     - The level shifters switch both pull-downs at their sources and let their falling outputs lead,
       so a switch turns on through its PMOS first and its charge pushes the taps down; the
       comparator's enable switch sits below its output sink (design notes). What remains is the
       full supply across rail-to-rail gates, listed with each edge's height and duration.
     - exposure bench on 0909ff3: at 3.6 V, 318 of 444 hv devices at ff, 85 C and 301 at ss, -40 C
       exceed 3.3 V (281 and 275 with held values alone), at most 3.69 V against 4.08 V before.
       ``make exposure`` on c6468d7, with the level shifters' supply-missing devices: 339 and 328 of
       509 (302 and 295 held), at most 3.69 V and 3.66 V.
   * - F14
     - serious
     - A sampling ADC's capacitor on the outputs becomes part of C3 while it tracks (review V1).
     - The pin table and the datasheet rate the outputs for the 0.50 ± 0.03 pF load only, so a
       sampling ADC needs a buffer or a driver and stays in hold until DONE. The output_load bench
       shows what a 4 pF sampler behind a tgate and 500 Ohm does.
     - output_load at typical on 6d270d5: cutoff 442 kHz in track against 1.006 MHz, 4.45 dB of
       peaking, sampled error up to 63.4 mV of a 147 mV amplitude at 2.5 MHz sampling.
   * - F15
     - serious
     - The documents omitted that the calibrated cutoff follows temperature, that IREF capacitance
       delays start-up, and that the tail bias resettles after DONE.
     - README and datasheet say each.
     - drift on c8ab429 and 7bc52f3; bias_op on 7bc52f3.

Power sequencing
----------------

A review of the repaired filter ran the whole circuit through the supply sequences that a
microcontroller goes through and found the faults P1 to P5. The rows below name the runs of the
sequence and sequence_late benches on commit e5670a7 (core extracted, every other block on its
schematic, 1 MHz band, code 32, logic in reset) at typical, slow and fast. A hold is the time until
the tail current and the output common mode stay within 1% of their final values after the last
supply is valid, less the 1.25 us start window; a case that has not settled 5 us after its supplies
reads as at least 3.75 us.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - #
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - P1
     - serious
     - After a power cycle the start-up path did not kick again: the replica node kept its charge
       through the outage, and the reference drain recharged from 0.5 uA alone. Hold needed at slow
       5.7 us after 20 us at 0 V and 4.95 us after a 10 us dip to 1.5 V; 3.29 us at fast.
     - Two diode-connected devices in tune_dac, xrearmdrain and xrearmline, empty the replica into
       the reference drain and the unit line whenever either falls; both are off while the supply
       holds (design notes, "Start-up path after an outage").
     - Row sequence_hold at every corner: hold after the power cycle 0.418, 1.394 and 0.305 us, after
       the dip 0.225, 0.974 and 0.300 us at typical, slow and fast. The planted fault
       tests/faults/rearm_removed.patch removes both devices and fails the row: the power cycle
       has not settled 5 us after the supplies at any corner (sequence on 176ee2d with the patch).
   * - P2
     - serious
     - With IREF valid 5 us after VDDA the output common mode drifts up without tail current, and
       the hold needed exceeds 3 us, more for a later IREF.
     - None here. The on-chip PTAT reference of the next step feeds the tail without IREF.
     - Row sequence_hold_iref, in signoff/pending: neither the 5 us nor the 20 us case has settled
       5 us after IREF at any corner, so each needs at least 3.75 us.
   * - P3
     - serious
     - With VDDA up and VLOGIC at 0 V a latch node of every level_up floated mid-rail and both its
       output inverters conducted: 2.1 mA from VDDA.
     - xkeep in each level_up ties n2 to the input while y_b is high, so without VLOGIC the latch
       rests with y low (design notes, "Level shifters with a supply missing").
     - Row vlogic_missing_current: 9.37, 9.50 and 9.31 uA against 60 uA; row sequence_hold_late
       with VLOGIC valid 5 us after VDDA: hold 1.021, 1.244 and 0.841 us. level_shift prints
       up_vlogic_off_na for one shifter.
   * - P4
     - serious
     - With VLOGIC valid and VDDA at 0 V, 49.7 uA flowed from VLOGIC into VDDA at fast, through each
       level_up's pull-downs and the latch PMOS's drain junction. After a power cycle the gate line
       of the first fix kept its charge, and current still flowed (design notes).
     - xpass gives the pull-down gates VLOGIC only while VDDA is up, and xdrop empties the gate line
       into VDDA when VDDA falls below it (design notes, "Gate line after a power cycle").
     - Row vlogic_into_vdda, 15 to 19 us after VDDA reached 0 V in the power cycle: 0.0218, 0.0197 and
       0.0255 uA against 1 uA. level_shift prints up_vdda_off_na for one shifter (c6468d7: at most
       0.065 nA).
   * - P5
     - serious
     - The start-up rows saw one cold start with all supplies together.
     - The sequence bench runs the cycle record (supplies together on a 1 us ramp, a power cycle
       with 20 us at 0 V, and a 10 us dip of VDDA to 1.5 V) and sequence_late the 100 us ramp, IREF
       5 and 20 us late and VLOGIC 5 us late, each with its own row. A record that the kit's
       isolbox diodes stall runs again with other solver settings (design notes).
     - tests/test_sequence.py (known settling records, the current windows, the corner list, the
       stall ladder); rows sequence_hold, sequence_hold_late, sequence_hold_iref,
       vlogic_missing_current and vlogic_into_vdda at every corner. Supplies together on a 1 us
       ramp: 1.218, 2.131 and 0.587 us; on a 100 us ramp: -0.959, -0.731 and -1.111 us.

Crossings
---------

Each block's shortest bench and the whole-circuit calibration in the 1 MHz (cal) and 5 MHz (idd)
bands ran once, outside CI, at the crossings of the specification's ranges, with the core extracted
and every other block on its schematic (``signoff sim ... --samples 0``, with ``--at temp`` and
``--at vdd`` on the slow and fast corners, and a private configuration with ss/bcs and ff/wcs corners
for the passives). The runs used the taps 0.444 and 0.3767 and the resized comparator; the
taps were then moved to 0.442 and 0.3680 to centre the spread below.

.. list-table::
   :header-rows: 1

   * - Case
     - cal: code, error
     - idd: code, error in the 5 MHz band
     - Other benches
   * - ss, 3.0 V, 85 C, wcs (slowest)
     - 54, -0.56%
     - 57, +2.92%
     - dac_loop 64.0 deg, overload 6.3 periods, comparator delay 5.5 ns
   * - ff, 3.6 V, -40 C, bcs (fastest)
     - 5, +1.10%
     - 3, -0.18%
     - dac_loop 54.0 deg, trim reach ±20.0 mV
   * - ff, 3.0 V, 85 C, bcs
     - 33, +1.36%
     - 26, +1.73%
     - all met
   * - ss, 3.6 V, -40 C, wcs
     - 19, -0.82% (rerun with rshunt)
     - 24, +0.47%
     - the operating point failed; fixed by rshunt (design notes)
   * - ss, 3.3 V, 27 C, bcs
     - 22, +2.17%
     - 20, +3.95%
     - all met
   * - ff, 3.3 V, 27 C, wcs
     - 33, -1.62%
     - 31, -1.12%
     - all met
   * - ss, 3.3 V, 85 C, bcs
     - 36, +2.74%
     - 33, +5.06% (missed)
     - f5 moved from 0.3767 to 0.3680 against it
   * - ff, 3.3 V, -40 C, wcs
     - 16, -2.35%
     - 17, -2.84%
     -
   * - ff, 3.0 V, -40 C, bcs
     - 7, +2.95%
     - 5, +1.55%
     -

Every block bench met its row at every case. ring_ratio stayed below 1.9e-5 in every band, the DAC
loop kept at least 54 degrees, and overload recovery took at most 6.3 periods. The logic harness
failed 5 checks at every case because its expected edges still assumed equal rests; it was
mended and passes at typical. At ss, 3.6 V, -40 C the operating points of core_ac, dac_loop,
impulse, overload and two comparator benches failed and ngspice fell back to a transient operating
point (core_ac read 1.71 MHz where a supply-ramp run gives 1.10 MHz); ``rshunt=1e12`` in every
simulation mends them, and the command benches now fail on such a fallback. The 5 MHz band's
calibrated error spread from -2.84% to +5.06% over the crossings, centred near +1.1%; the rows
cal_error_5mhz_slowest and cal_error_5mhz_fastest keep the ends of the code range in CI, and the
passives crossings need corners that the locked limits do not have, so they stay runs.

Calibration in every band
-------------------------

``make cal`` in each band at each corner, whole circuit from power-up, cutoff error after calibration
from the .ac sweep at the code found. The 100 kHz band is specified from 0 to 70 C, so its slow run
is at 0 C (``make cal-bands`` runs the fast corner at 70 C); it was also run at 85 C (fast) and 70 C
(typical).

.. list-table::
   :header-rows: 1

   * - Band
     - Typical
     - Slow
     - Fast
   * - 100 kHz
     - -1.71% (27 C), -1.00% (70 C)
     - -3.13% (0 C)
     - +0.45% (85 C)
   * - 500 kHz
     - -2.24%
     - -1.08%
     - +1.22%
   * - 1 MHz
     - +0.64%
     - -0.12%
     - +2.40%
   * - 5 MHz
     - +1.29%
     - +3.08%
     - +3.25%

At -40 C the 100 kHz band's run did not finish within 20 minutes; that temperature lies outside the
band's specified range.

Checked and found sound in the plan: the decision polarity and the 43.05%, 0.403 per radian and 1.26ε
figures; the cross-coupled pairs, which cannot latch because each side's tail forces equal currents;
transmission gates passing taps near VDDA; noise, current and area estimates.
