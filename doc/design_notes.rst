Design notes
============

Each entry is a design failure met while building Gemsaf, with its cause and the fix.

Core headroom at the slow corner
--------------------------------

A DC run of one follower stack (three ``sg13_hv_nmos`` of 20 um by 1 um, bulk on VSS) at the slow
corner with a 2.7 V input left the output at 0.04 V with 3.4 uA of tail current, below the 0.15 V
that the tail sink needs. Body effect raises each follower's threshold as its source climbs. The
followers were moved into isolated p-wells (the kit's ``isolbox``) tied to their own sources, which
raised the same output to 0.61 V. Body effect then no longer sets the passband gain, which is now
about -0.15 dB.

Operating point with isolated wells
-----------------------------------

With ``isolbox`` instances in the netlist, ngspice's first Newton iteration for an operating point
converged to a false solution with the wells at -0.8 V and 7.8 mA from VDDA. The kit's p-well edge
diode has a breakdown term with ``nbv=0.1`` that overflows there. Every deck that computes an
operating point sets ``.option noopiter``, which starts from gmin stepping and reaches the true point.

Comparator delay
----------------

The first comparator took 17.6 ns on the 0.1 mV/ns ramp. The Miller capacitance of a large
common-source device, multiplied by its gain of 60, put a 10 MHz pole on the mirror output. Both gain
stages now set their gain with shunt resistors, and the output inverter is small.

Comparator offset from its load
-------------------------------

A common-source load resistor returned to VSS gave -11.7 mV of systematic offset at the fast corner,
because its DC level did not follow the output inverter's trip point. The load now returns to a trip
replica of that inverter, with a current sink matched to the common-source current. The sink's
reference first came from a 1 um PMOS at another drain voltage and added 8 to 17 mV. Equal 2 um
fingers and a stacked diode that lifts the replica drain bring the offset at code 32 to 0.6 to 1.2 mV.

Trim DAC loading the followers
------------------------------

At low common mode the closed trim switches hung up to 64 um of DAC drain on the follower output and
halved its bandwidth. One cascode per side now isolates the DAC. The first DAC also took its ratio
from a 0.8 um PMOS against a 64 um MSB and stepped 1 mV, non-monotonic at code 31 to 32. Unit fingers
of 1 um with cascoded drains give 0.47 to 0.49 mV steps, monotonic at every corner.

Level shifters
--------------

level_down first drove its output from an NMOS follower on the comparator output, which had a
unity-gain region. Its delay went negative at the fast corner and the spread reached 2 ns. Two VDDA
inverters now drive both output gates. In level_up the output inverters first sat on the latch nodes,
so y took 1.8 ns to fall at the slow corner. A three-stage taper from a 0.5 um inverter fixed it.

Bias at code 0
--------------

At code 0 an operating point converged to ncas = -8e16 V. A zero-current rppd between iref and ncas
allowed a pinched-off solution. An always-on hv NMOS replaced it.

DAC settling
------------

The first DAC switched its cells in series with their drains and took 2 us to settle to 0.1%.
Switched-off cells discharged their nodes and kicked the unit gate line. Steering each cell between
the summing diode and a matched dump diode cut this to about 300 ns. In the 5 MHz band nine unused
diode fingers still hung on nbias (75 ns time constant). Switching those fingers at the gate took
them off nbias, and the band now settles within 161 ns, against the 375 ns rest.

Divider taps
------------

rppd contact resistance (35 Ohm um per end, with its own temperature coefficient) moved the tap
fraction f with the corner. Every piece of the string is now 5 um long, so that resistance scales as
1/width and f holds at every corner. Coincident taps sit on parallel branches of equal ratio, because a
zero-current link resistor risks the same false operating point as above.

Logic harness parameters
------------------------

A first harness bench computed its expected cycle counts with ``.func``. Bodies are pasted as text:
shared argument names, unbracketed arguments and commas inside arguments gave wrong values with no
error, and a band set later by ``--at`` never reached a ``.func`` body. The bench now carries the
timing on voltage nodes, each rounded with ``floor(v+0.5)``.

Cold-corner simulation time
---------------------------

The whole-circuit calibration transient at the slow corner ran for over 11 minutes, against about
2.5 minutes at typical, with the same number of Newton iterations. Each iteration cost three times
as much at -40 C, where the default sparse solver spent its time pivoting. The transient decks now use
KLU, which brought 2 us of the slow-corner run from 75 s to 21 s. The noise decks keep the default
solver, because KLU breaks .noise.

DAC start-up
------------

The first whole-circuit runs from a supply ramp made their first search trial at a wrong, slow
response at the slow corner, and the search settled on code 32 with +7.9% error. The tuning DAC's unit
gate line carries about 5 pF of long cell gates and was charged by 0.5 uA alone, so nbias rose only
4 us after the supply. The filter's common mode was still falling when the first trial ran, and the
followers then carried less than the tail current, so the filter was slow. A follower now drives the
unit line (nbias settles 3.0 to 4.5 us after the supply), and reset is released 5 us after the
supplies, which the pin description asks of the user.

Operating point at the cold corner
----------------------------------

The .ac deck of the 5 MHz band at the slow corner failed every stepping method, with the isolbox
p-well diode in trouble each time. KLU also failed this circuit's operating points. The .ac and
.noise decks now start from the well-node voltages at the end of the calibration run (``.nodeset``),
and the transient decks start from a supply ramp, which needs no operating point.

Offset trim range
-----------------

A whole-circuit calibration with a 23 mV offset built into the core (one input follower widened from
20 um to 36 um) railed the trim at code 63 and calibrated the cutoff 23% low. The trim reached only
-15 to +15 mV with 0.48 mV steps, short of three sigma of the 6.5 mV offset of core plus comparator.
The trim step is now 0.7 mV, for a range of -21 to +23 mV, and the calibration step is 60 mV, so that
half a trim step stays within 0.6% of the step.

Isolated well too small for its follower
----------------------------------------

The kit's rules leave about 8.7 um of a 12 um isolbox's p-well for diffusion (nmosi.b, NW.d1),
against 9.82 um for the 20 um by 2 um follower in any orientation or finger split. The isolboxes of
the schematic and the layout are 12 um by 14 um. With the larger wells the extracted cutoff moves by
a further -0.4% against the schematic's (``make pex-ac``, typical).

Via pads at the cross-coupled jogs
----------------------------------

The first layout put the two via pads of each gate jog 0.6 um apart, which left a 0.2 um notch on
Metal2 and Metal3 (M2.b, M3.b). The jog is now 0.8 um.

Isolbox terminal in the kit's LVS deck
--------------------------------------

The kit's KLayout LVS deck takes the N+ ring of an isolbox out of the tap layer and joins nBuLay to
no other layer, so each isolbox's third terminal came out on a net of its own and the core never
matched. ``make lvs-core`` runs a copy of the deck under build/ with nBuLay and the ring joined to
NWell; the core then matches with 8 transistors, 6 MIM capacitors and 6 isolboxes. signoff's own
LVS reads no isolbox in a schematic, so this stand-in is the core's LVS (signoff/pending).

Code range against the crossings
--------------------------------

With a base of 56 units the 64 codes spanned 2.13:1 of tail current. A calibration at ss, 3.0 V,
85 C with wcs passives railed at code 63 and ended at -3.59% (start code -25.8%), and at ff, 3.6 V,
-40 C with bcs it found code 5 (start code +37.4%), so the crossings alone needed 2.08:1 before the
extracted wiring (-1.1% of cutoff) and mismatch. The base is now 42 units (2.5:1), and the band legs
put the middle of the crossings' spread at the geometric middle of the range. Half an LSB at code 0
is 1.2% of tail current, about 1.0% of cutoff, the price of the wider range.

Reference mismatch
------------------

With 2 um by 2 um reference devices the core tail at code 32 spread by 5.2% sigma over 20 mismatch
samples (tail_sample); the bias diode and the DAC's own copy of it carried 3.2% and 3.3%. Both are
6 um by 6 um now, and the spread is 2.5%, with no stage of the chain above 1.4%.

Common mode after a code change
-------------------------------

A trial at code 32 read -1.75% of cutoff after a trial at code 16 and +1.33% after one at code 48
(trial_history, typical). The same runs with no step in the earlier trial gave -1.98% and +1.81%, so
the residue of the earlier step is not the cause. A code change moves the ladder's common mode by
about 20 mV, and in the common mode the ladder is an RC line of 1/gm resistors and C1, C2 and C3 to
ground, whose Elmore time constant is about 0.64 cutoff periods (0.66 us in the 1 MHz band, seen on
every ladder node). While it settles, the followers carry the capacitor currents on top of the tail
current, and their gm is off by a few percent. The DAC itself settles to 0.1% within 1 us. The trials
after the 16- and 8-code jumps now rest 11 and 3 cycles longer, and the last three trials, whose jumps
are 4, 2 and 1 codes, 3 cycles shorter.

DAC loop probe
--------------

The unit-line loop runs through nodes inside tune_dac only, so no bench could break it through the
block's ports. The zero-volt source vline between the follower's source and the unit line is the
break point for the double injection of dac_loop, which keeps the loop closed at DC. The first
compensation capacitor, 0.73 pF, left 47.5 degrees at the fast corner; 0.99 pF gives 57 to 62
degrees with the crossover near 0.77 MHz.

Offset bench operating points
-----------------------------

A bisection of fresh operating points failed for one mismatch sample in twenty, and a DC sweep point
on the comparator's steep edge failed for another; both fell back to gmin and source stepping, which
the isolbox wells defeat. offset_sample now sweeps, so each point starts from its neighbour, with
``itl2=1000``.

Impulse decks from a supply ramp
--------------------------------

The first impulse decks of every band started from a supply ramp with KLU, as the calibration decks
do. In the 100 kHz band at code 0, where the tail carries about 30 nA, the typical run stopped 0.5 us
into the ramp with a time step too small at a core p-well diode. The impulse and overload decks start
from an operating point without KLU, which converged in every band at codes 0 and 63 at all three
corners.

Comparator offset against the trim reach
----------------------------------------

The comparator carried 13.7 mV of the 15.0 mV offset sigma of core plus comparator over 20 mismatch
samples (offset_sample, typical), which reached -25.2 to +28.8 mV against a trim reach of about
22 mV each way. With mismatch on one device group at a time, the 6 um by 0.45 um pair gave 8.8 mV,
the followers 6.4 mV and their current sources 4.7 mV. The pair now has 4.7 times its gate area,
the followers 3.1 times (the most that keeps the on-off input capacitance difference near 8 fF),
the sources 4 times, and the comparator's sigma is 5.4 mV (core plus comparator -9.3 to +9.9 mV).

The larger pair gate hangs on the shift resistor and the follower's 1/gm, and the first resize took
the 0.1 mV/ns delay from 4.1 to 5.8 ns. A shorter resistor with a wider follower made that node
faster, but the trim step then followed the follower's 1/gm: it rose 11% from code 0 to 63, because
every code took its current from one follower, and fell to 0.66 mV at the slow corner. The trim DAC
now steers each unit to one side or the other, so the two 1/gm changes cancel (0.710 to 0.717 mV
over all codes at typical), and the 4.9 kOhm resistor takes back part of the corner drift (0.690 to
0.729 mV over the corners). The delay is 4.2 to 4.9 ns. While the DAC reference charges after
enable, the two sides start unevenly and the output can read high for about 40 ns; the logic takes
no sample in that time.

Mismatch samples that were two chips
------------------------------------

The first 20-sample calibration at typical gave errors of -4.6% to +3.1%, although the search's
transients were nearly the same in every sample. ngspice draws each device's mismatch in netlist
order, and the static decks that sweep the calibrated code held 21 kit buffers where the logic
harness has 22, so the IP after them got other draws than in the calibration: each sample was
calibrated on one chip and measured on another. The static decks now place the same buffers in the
harness's order, and the cal bench checks that the core's offset at the end of the trim is the same
in both decks (within 0.2 mV) before it measures. Sample 4 then reads +0.19% where it had read
-4.62%.

Operating point at the high supply and cold
-------------------------------------------

At ss, 3.6 V and -40 C every stepping method failed in the decks that compute an operating point,
with an isolbox's well diode in trouble, and ngspice fell back to a transient operating point
without an error. In core_ac the supply then sank 3.2 uA and the cutoff read 1.71 MHz where a
supply-ramp run and the step response give 1.10 MHz. A 1 TOhm shunt on every node (``rshunt=1e12``
in the sign-off options, at most 3.6 pA a node) lets each of these decks reach the true point, and
the command benches fail when ngspice reports a transient operating point.

Logic harness after the uneven rests
------------------------------------

The logic harness still expected 27 rest cycles before every trial after the rests became uneven,
and failed 5 of its checks (DONE at 255 against 250, code 37 against 45) at every corner. Its
comparator pattern and expected edges now follow the rest of each trial, and it passes.

Trim offset read at the release
-------------------------------

The first read of the core's offset at the end of the trim took the first sample after the release
with ZERO below half VLOGIC, which is the release itself, before ZERO's buffer has risen; every
mismatch sample then looked like another chip. The read now takes ZERO's falling edge.

Circuit fault against the extracted core
----------------------------------------

Once the core's cell named its extracted netlist, the planted ladder fault patched only the
schematic, and signoff refused the unchanged extraction as no extraction of the patched cell, so the
fault gave no value. Its entry now rebuilds the extraction (``make pex``), which takes its devices
from the patched schematic.

Comparator trim table under the model bench
-------------------------------------------

The model bench first ran the comparator_trim deck under the whole-circuit header, whose
``noopiter`` option made every operating point of the bisection fail at the slow corner (gmin and
source stepping failed on nref). The plain decks that the model bench runs now get the kit and cell
includes alone, as signoff gives them, and choose their own options.

Hold repair in the logic flow
-----------------------------

The first run of the logic through the stock flow stopped at clock tree synthesis with RSZ-0060
(max buffer count) after 101 hold buffers, still 0.225 ns short. The SDC's 0.5 ns clock uncertainty
applied to hold as well as setup. The uncertainty is now 0.5 ns for setup and 0.05 ns for hold, with
a hold margin of 0.1 ns, and the flow closes with 0.13 ns of hold slack at the fast corner.

Comparator read at the sample edge
----------------------------------

The logic bench first read the comparator 2 ns before each sample edge, and in the 1 MHz band it
failed the last search decision, because the comparator crossed within those 2 ns at a code next to
the threshold. The bench now reads it 1 ns before and after each edge and accepts either decision
when the two differ, as a real flop may take either.

Model without the decision delay
--------------------------------

The first model calibrated the 5 MHz band nine codes low (code 19, -8.5% on the model at typical),
while the circuit on transistors calibrated to -0.45%. The model read its output at the sample edge,
but in the circuit the step reaches the taps one level_up rise after the logic's edge, and the
decision reaches the logic one comparator delay after the output crosses: about 4 ns, 6% of the
5 MHz band's 62.5 ns. The model now takes both delays from the comparator_delay and level_shift decks
at its corner and reads its output that much earlier (code 26, -1.6% at typical).

Tuning input on the model
-------------------------

The model took its tail current as a parameter, so within one transient the logic could not tune it,
and the logic bench ran on a behavioural stand-in. The model now has a tune port whose current is each
side's tail current, as the core's tail mirror takes it; the logic bench drives it from the code.

Time reversal in the Icarus shim
--------------------------------

In the 5 MHz band the logic bench's last decision falls within a nanosecond of its clock edge, and
ngspice rejected a step after the Icarus side had advanced; the shim printed "time reversal" (a step
back of 4.7 ps) and the run failed on the word Error. A transmission-line delay and a 0.1 ns step limit
(which ended in "timestep too small") did not remove it. The message is a report, not a failed run:
the logic bench now reads every such line, prints their count and largest step back, and fails only
past 0.1 ns, a tenth of its read window at each edge.

Operating point of the exponential model
----------------------------------------

The model's followers first had linear currents, gm times the gate-source excess, which give no
distortion and put the output common mode three n UT below the core's. With the weak-inversion law in
their place, the operating point from zero volts met a singular matrix: every follower after the first
is cut off there and leaves its node without a conductance, and gmin stepping was needed. Each
follower now carries a linear part of 0.1% of its current, which keeps the conductance of a cut-off
follower and leaves the current and gm at the operating point unchanged.

IREF pin during the supply ramp
-------------------------------

The first exposure run put 8.9 V on the IREF pin 0.18 us into the supply ramp at the fast corner
(11.1 V at ss, 3.6 V, -40 C), with VDDA at 0.65 V. The benches feed IREF from an ideal current
source, and the bias diode does not conduct yet at that supply. The exposure bench reports the ramp as
a phase of its own, and the pin table asks for a reference whose compliance ends at VDDA.

Switching overshoot at hv gates
-------------------------------

At the fast corner the inner nodes of the input switch tree rose to 4.01 V when ZERO switched, and the
level shifters' latch nodes fell to -0.39 V as their input fell, through the gate-drain capacitance of
the 6 um pull-downs. A run with a 20 ps step limit gave the same values within 4 mV. Gate exposure
therefore reaches 4.0 V at the edges of a 3.6 V supply, against 3.6 V held.

Held-state ramp at the high supply and cold
-------------------------------------------

At ss, 3.6 V, -40 C the held-state deck of the 500 kHz band stopped 0.71 us into the ramp with a time
step too small at a core isolbox diode under KLU, and ran through in 72 s without it. The exposure
bench runs a stalled ramp deck once more without KLU and says so.

Tone step in the low bands
--------------------------

With its tone at a fifth of each band, the hd3 bench first scaled its time step with the tone's
period, to 20 ns in the 100 kHz band and 4 ns in the 500 kHz band. Two of those runs (100 kHz at
typical, 500 kHz at slow) stopped 0.5 to 0.7 us into the supply ramp with a time step too small at a
core isolbox diode. The step is now at most 2 ns, as it always was in the 1 MHz band.

Parallel layout builds
----------------------

A CI run of bb7cebf failed the c2_bottom_plate fault: its build, make pex in its own copy of the tree,
stopped as it imported the kit's PCell library. The library writes each preprocessed PCell module to
a fixed name in the temporary folder and deletes it after loading, and the ladder_reversed fault's
make pex ran the same import at the same time. Four trees building at once failed 4 of 20 rounds.
layout/core.py now points the temporary folder at build/tmp of its own tree before it imports the
library, and 24 such rounds ran without a failure.

Edges above VDDA
----------------

The exposure bench at ss, 3.6 V, -40 C (commit 61c40c6) put 4.08 V across the gates of the input
select's switches, 0.48 V above VDDA, at the reset release. The divider's taps sit at VDDA while it is
off, and at the release the level shifters raised the NMOS gates of the cal and zero switches about
0.4 ns before they lowered the PMOS gates, so the switch charge lifted the taps and the switch tree by
up to 0.48 V. Each level shifter's latch node also went 0.44 V below VSS and 0.19 V above VDDA, pushed
through the gate-drain capacitance of the pull-down whose gate took the input edge. Fix: both
pull-downs are now switched at their sources with their gates on VLOGIC (a kit-sized lv inverter
gives the second source), and each output follows the latch node that falls fast when that output
must fall. Both outputs then fall first, a switch turns on with its PMOS gate and off with its NMOS
gate first, and the charge pushes the taps down, away from VDDA. A held-state run of the same deck
kept every tap and switch node at or below 3.602 V.

The comparator's output node y then went to 3.74 V when the comparator was enabled, lifted by the
gate of its enable switch, which sat between y and the output sink. The switch now sits below the
sink, widened to 12 um so that its drop does not shift the threshold: at code 32 the threshold
moved from 0.7 to 1.3 mV to 1.7 to 1.9 mV over the corners, the delay fell by 0.3 ns, and the output
glitch at enable fell from 1.2 V to 5 mV (comparator_delay and comparator_trim, every corner).
A second exposure run at ss, 3.6 V, -40 C with the new level shifters showed at most 3.746 V, on
that comparator node, before this change. The remaining exposure is the full supply across gates
that swing rail to rail, which doc/datasheet_exposure.rst lists.

Latched pair after a kick
-------------------------

The impulse and overload benches took their final level from the record's own last periods, so an
output that ran to a new level and stayed there passed: a synthetic record that ran 0.8 V apart gave a
ring_ratio of 1.4e-16. Both benches now fail a case whose output ends more than 1% of its peak
deviation away from its level before the kick or overload. The typical corner's records (commit
2a71ec8, schematic blocks around the extracted core) end within 2.8e-5 of it in the impulse bench and
within 5.6e-9 in the overload bench.

Slack of an untimed design
--------------------------

With its clock on a port that does not exist, OpenSTA makes the clock virtual and warns only, and with
no clock at all its worst slack is 1e30 s; either way the flow's slack rows passed. The flow script
now fails unless the one clock, clk, is on port clk, check_setup finds no unconstrained endpoint, and
both slacks lie below 1e29 s.

Taps from the divider's table
-----------------------------

The model benches took the tap fractions from the comment table in circuits/divider.sp, which
scripts/make_divider.py writes from its targets. They now take them from the divider_dc deck at the
bench's corner: lo 0.899959 and hi 0.909060 at typical, against 0.900000 and 0.909090 in the table.

Core-alone load
---------------

core_alone_ac loaded the core with a copy of the comparator's first input branch, with 4 um followers,
while the comparator has 12 um followers. The deck now includes circuits/comparator.sp, powered down
at trim code 32 as after DONE. At typical the extracted core's peaking went from 0.010 dB to 0.004 dB
and its cutoff from 993.4 kHz to 994.8 kHz (commit 78ebf36).

Reference drain start-up
------------------------

The CI run's calibration record at the slow corner showed the tail current reaching the core about
5.5 us after the supplies, in the 1 MHz band. xploc's 0.5 uA charged the 0.99 pF compensation
capacitor on the reference drain (udrain) to about 1.76 V before the unit line could rise, and the
output common mode was still falling from 0.85 to 0.72 V between the release at 6.03 us and 9 us,
while the offset trim ran. tune_dac now has a start-up path: a 3.5 uA kick into udrain, switched
off once a replica of the line follower shows the unit line near its point, after which the path
stays off. The startup bench runs the whole circuit from the supply ramp with the logic in reset;
in the 1 MHz band at the slow corner the tail current now settles within 1% 2.24 us after the
supplies and the common mode 3.40 us after them (build/startup, commit 2aa4d27). The reset hold is
now 3 us, against 2.15 us needed there once the logic's 1.25 us start window is counted.

Start-up kick that relaxed
--------------------------

The first kick stopped when a sense device on the unit line outpulled its pull-up. While the
follower charges the line's 5 pF its gate-source drop grows, so the line lags udrain, and udrain had
run 0.1 to 0.14 V past its point when the sense switched. The line then overshot by 70 to 90 mV,
the unit diode pulled udrain low, the sense let go, and the kick came back: at the fast corner the
loop relaxed at about 1 MHz for the whole 20 us run. The sense now watches a replica of the
follower that sees udrain without the line's load, at a fifth of the line's current density, so
the kick stops short of the point. The kick's switch also cuts the replica's sink, so the replica's
source floats up and holds the sense on, and the path cannot kick twice.

Record length of the 100 kHz start-up
-------------------------------------

The first startup run at typical stopped its 100 kHz band record at 30 us and failed its own check:
the common mode still rose by 1.6 mV in the last 6 us, more than a tenth of the 1% band. With
about 0.05 uA per side the followers approach their point with a time constant near 7 us. The band
now runs for 50 us and judges its last 10 us, and settles 11.0 to 12.0 us after the supplies,
well inside the 32.75 us that the logic leaves before the trim in that band.

HD3 bench before the start-up
-----------------------------

The 5 MHz band's HD3 of -32.7 dBc at slow in the datasheet came from the bench, not the core. Its
tone started at 3 us and its four measured periods ran from 6 to 10 us, while the tail current
reached the core at about 5.9 us. The first measured period held 136.8 mV of fundamental with
12.7 mV of third harmonic, and the periods after it 146.0 mV with 0.075 mV; a window ending at
12 us or later gave about -70.9 dBc. The tone now starts when the logic would start its trim, the
reset release plus the band's start window, which row startup_hold keeps after the start-up. The
bench fails when the fundamental of its first and last measured periods differ by more than 0.5%.

CI time
-------

CI aims at 30 minutes on 8 cores, and ``signoff run signoff/gemsaf.toml`` alone took longer. A whole
run of it on 61c40c6 (signoff's default of 8 jobs, on a machine shared with three other runs, so
each wall time below is about twice what a free core gives) took 3,841 s and 13,984 s of CPU: 3,397 s
for the rows, then 443 s for the faults, which start only after the last row. signoff starts the
rows' runs in the order of the rows, locked rows first, 8 at a time, and a fault reruns its row at
every corner of the row.

The 36 whole-circuit calibration transients (cal at three corners, two crossings and 20 samples,
noise and hd3 at three corners, idd at three corners and two crossings) took 8,411 s of CPU, 176 to
272 s each and 60% of the run. The logic bench ran its four bands one after another, and its fault
reran all of it; the comparator trim table took 111 s of it and the 100 kHz band's search 183 s, at
ngspice's default largest step, which equals the 1 ns print step.

The logic bench now simulates the comparator once and then runs each band in a process of its own
(``LOGIC_JOBS``, four by default), and its 100 kHz band's search takes steps of up to 10 ns, 73,745
points instead of 195,915. Its figures did not move: every band found the same trim, code, cycles
and model cutoff, the logic levels after all 2,537 edges of the 100 kHz band and the comp read at
each edge were the same, comp's crossings moved by at most 0.17 ns against the 1 ns read window, and
the records of the other bands were identical. A 10 ns step in every band moved comp's crossings by
1.7 ns in the 5 MHz band and one decision there (code 26 against 25), so the other bands keep 1 ns.
``.ci/run`` runs the configurations side by side and prints its wall time and its CPU time (user
plus system of everything it ran).

CPU and wall time in seconds by bench, from the run of 61c40c6 and, for the logic bench, from
``signoff sim`` on f506115 with two bands at once; the other benches did not change.

=============================  ======================  ===================  ================  =========  ==========
Bench                          Corners                 CPU before           Wall before       CPU after  Wall after
=============================  ======================  ===================  ================  =========  ==========
cal                            typical, slow, fast     227, 231, 211        469, 496, 461     same       same
cal                            slow 85 C, fast -40 C   223, 238             465, 494          same       same
cal, 20 samples                typical                 253 to 283 (5,388)   514 to 794        same       same
noise                          typical, slow, fast     229, 232, 217        398, 404, 370     same       same
hd3                            typical, slow, fast     357, 360, 341        611, 622, 573     same       same
idd                            typical, slow, fast     190, 202, 184        334, 425, 393     same       same
idd                            slow 85 C, fast -40 C   180, 202             370, 355          same       same
impulse                        typical, slow, fast     116, 126, 114        165, 260, 211     same       same
model                          typical, slow, fast     165, 277, 157        259, 524, 271     same       same
mismatch, 20 samples           typical                 66 to 74 (1,401)     103 to 181        same       same
overload                       typical, slow, fast     70, 75, 71           199, 243, 215     same       same
offset_sample, 20 samples      typical                 4 to 8 (120)         7 to 22           same       same
flow                           none                    512                  667               same       same
logic                          none                    468                  854               337        248
fault logic_trim_inverted      as logic                409                  439               as logic   as logic
fault c2_bottom_plate, model   typical, slow, fast     151, 255, 133        161, 267, 140     same       same
dac_loop, core_ac, reset       every corner            under 1 each         under 2 each      same       same
=============================  ======================  ===================  ================  =========  ==========

The logic bench's CPU after is that of the whole ``signoff sim``: the comparator took 133 s, and the
bands 83, 45, 30 and 18 s. With four bands at once its wall time is the comparator's and the 100 kHz
band's, about 225 s on free cores. Each run's CPU time laid out in signoff's order on 8 free cores
gives 2,035 s for gemsaf.toml before (rows 1,625 s, faults 409 s) and 1,856 s after (rows 1,601 s,
faults 255 s, now bounded by the model bench at the slow corner in the c2_bottom_plate fault). The
build, DRC, LVS and tests take under 30 s. By this estimate, from CPU times on a shared machine, CI
stays above 1,800 s, and the calibration transients are what is left to shorten.

CI time after the repairs
-------------------------

Three changes went in to shorten CI: the logic bench's bands in parallel with a 10 ns step in the
100 kHz band (above); a reset hold of 3 us instead of 5 us, the calibration transient ending 0.25 us
after DONE is due instead of 1 us, and start-up records of 8 us in the 1 MHz and 5 MHz bands; and
the comparator's trim table bisected as eight decks at once, which took the model bench at slow from
255 s to 108 s of wall time with the same 64 thresholds. In the same step the start-up rows were
added, about 1,800 s of CPU (every band at every corner, and 20 samples at slow).

``.ci/run`` on a clean clone of 335b781 took 1,922 s and 12,673 s of CPU, and failed the model row
at slow (the split output lines below); on a clean clone of 91e1e4e it passed in 2,025 s wall and
14,181 s of CPU (user plus system): 1,746 s for signoff's rows, 222 s for its faults, the rest the
build and tests. The last 4 minutes of that run shared the machine with three datasheet runs. The
run is CPU-bound, since 14,181 s over 8 cores is already 1,773 s, so the 1,800 s that CI aims at is
missed by about 225 s, and signoff/pending says so. The 36 calibration transients are still most of
the CPU; a 5 ns step in them saves about a fifth but stalls the cold fast supply ramp (below).

Calibration step
----------------

The calibration transient's largest step is its 2 ns print step. Its decks from the run of 61c40c6,
rerun with a 5 ns limit, took 17 to 20% fewer points and found the same trim, code, cycles and
lowest tail VDS at typical, slow and fast and at ss, 3.0 V, 85 C in the 1 MHz band, and in the
5 MHz band at typical. At ff, 3.6 V, -40 C the deck stopped 0.43 us into the supply ramp with a time
step too small at a core isolbox diode, as the hd3 tone decks did with longer steps. The calibration
keeps its 2 ns.

Tap of the 5 MHz band
---------------------

The level shifters' new output order moved the release of each trial to the PMOS edge of the tap
switches, about 0.3 ns earlier, and the comparator's moved enable switch shortened its delay by
0.3 ns. In the 5 MHz band, where a nanosecond is 1.6% of the sample instant, the calibrated error
moved from +0.47% to -1.50% at fast and from -1.54% to -3.12% at ff, 3.6 V, -40 C (idd, commit
8def6dd). The 5 MHz band's crossing fraction was raised from 0.3680
to 0.3734, and the idd runs of commit 544275c found -0.45% at typical, -0.71% at slow, +0.47% at
fast, +2.21% at ss, 3.0 V, 85 C and -3.12% at ff, 3.6 V, -40 C, where the search ends at code 1.

Split output lines
------------------

The CI run of 335b781 failed model_agreement at slow: the model bench found 63 of the 64 trim codes.
Once ngspice's output was streamed for progress, its error output went into the same pipe, and
ngspice writes that unbuffered: a note on the trim source landed in the middle of the line "code 52
threshold ... mV". The runner now keeps the error output in a file of its own and appends it after
the standard output, and a test feeds it such a split line. No figure was read wrongly, because a
split line fails the parse.

Supply current by block
-----------------------

``make exposure`` stopped at its block_current run on 91e1e4e: the bench still read the idd bench's
band from a constant that went when idd learned to run in any band, and no CI row runs it. It now
takes the idd bench's default band, the 5 MHz band, and the page was made on 0909ff3.

Supply current by block, run time
---------------------------------

The figures in this note come from runs on the work tree before commit 2cf3054, whose circuits and
benches it committed unchanged, with the core extracted and every other block on its schematic.
``make exposure`` on c6468d7 repeats the bench's result: code 24 and 20.93 uA
(doc/datasheet_exposure.rst).

The block_current bench ran past its 20-minute limit at typical, while the idd bench's calibration
of the same band takes about four minutes. Its deck differs from idd's only in the metered top
level and the record: the options, stop time and solver (KLU) are the same. The zero-volt ammeters
were the cause. ngspice asks each voltage source's branch current to settle between Newton
iterations to within abstol (1 pA) plus reltol times the current, and a meter on a block that draws
next to nothing, such as the bias block, whose VDDA pin reaches only a gate, can miss that on the
supply ramp. Newton's loop then runs to its limit and the time step is cut again and again. With
abstol raised to 1 nA the same deck ran about as fast as idd's, which confirmed the cause, but
abstol also sets every capacitor's time-step control, so the bench does not use it.

Each meter is now a 1 mOhm resistor, read as ``@r.xip.rmeter_GROUP[i]``. Its current comes from
node voltages, which converge as in the idd bench, and its drop peaks near 2 uV when the level
shifters switch. A block on VDDA that the bench's groups do not name is metered alone, under its
cell's name, when circuits/ holds its file.

The idd deck and the metered deck ran side by side, each on one thread; the zero-volt deck was
stopped at 1.5 us.

.. list-table:: Calibration decks at typical, 5 MHz band
   :header-rows: 1

   * - Deck
     - To
     - Time points
     - Newton iterations
     - CPU (s)
   * - idd
     - 13.22 us
     - 17,432
     - 50,296
     - 243
   * - block_current, zero-volt ammeters
     - 1.5 us
     - 3,464
     - 104,251
     - 414
   * - block_current, 1 mOhm meters
     - 13.22 us
     - 17,437
     - 50,348
     - 234

The bench now finds code 24 and 20.93 uA at VDDA, as the idd bench does, and the blocks add up to
the VDDA current within 0.0001%.

Start-up path after an outage
-----------------------------

The figures in this note come from runs on the work tree before commit 2cf3054, whose circuits and
benches it committed unchanged, with the core extracted and every other block on its schematic. The
sequence benches on e5670a7 repeat the cases with the later level shifters (doc/design_review.rst,
P1 to P5).

The start-up kick did not come back after a power cycle. The replica node kept its charge on the
sense device's gate through the outage, since its sink is switched off with the kick and its
follower only pulls up, so the sense held kickgate low at the next power-up and udrain recharged
from xploc's 0.5 uA alone. Two diode-connected devices in tune_dac now empty the replica:
xrearmdrain into udrain, which the unit diode pulls to 0 V while the supply is off, and xrearmline
into the unit line, which the line sink empties when the supply returns with udrain low. While the
supply holds, the replica sits below udrain and 0.2 to 0.3 V above the line, so both stay off
(0.1 nA at fast) and the kick stays stopped.

You can repeat the figures on the startup bench's 1 MHz deck (code 32, logic in reset) with the
PWL of Vdd, Vref_supply, Iref and Vlogic changed, measured by ``startup_figures`` from the instant
the last supply is valid again. In the power cycle the supplies rise in 1 us, fall from 8 us in
1 us, stay at 0 V for 20 us and rise again in 1 us; in the dip VDDA and the reference supply fall to
1.5 V for 10 us with IREF on. The hold needed is the settling time less the 1.25 us start window.

The holds before the fix are the review's (5.7 us after the power cycle and 4.95 us after the dip
at slow, 3.29 us after the power cycle at fast). After it, the first power-up comes from the startup
bench on commit 29a2263 and the other cases from the sequence and sequence_late benches on commit
176ee2d, with the core extracted and every other block on its schematic:

==========================================  ===========  ===========  ===========
Hold needed                                 Typical      Slow         Fast
==========================================  ===========  ===========  ===========
First power-up, 1 MHz band (startup)        1.217 us     2.131 us     0.587 us
Power cycle, 20 us at 0 V (sequence)        0.418 us     1.393 us     0.305 us
VDDA dip to 1.5 V for 10 us (sequence)      0.225 us     0.973 us     0.300 us
IREF valid 5 or 20 us after VDDA            over 3.75    over 3.75    over 3.75
==========================================  ===========  ===========  ===========

The kick current after start-up stays below 1e-21 A (startup, 29a2263), and the DAC loop keeps
59.6, 61.7 and 57.2 degrees at typical, slow and fast (dac_loop, 29a2263). A late IREF is not
helped: with no tail current the output common mode drifts up, and its return, not the reference
drain, sets the hold, which stays above 3 us until the on-chip reference removes the case.

Level shifters with a supply missing
------------------------------------

The figures in this note come from runs on the work tree before commit 2cf3054, whose circuits and
benches it committed unchanged, with the core extracted and every other block on its schematic. The
sequence benches on e5670a7 repeat the whole-circuit cases with xdrop in place of xleak
(doc/design_review.rst, P3 and P4).

level_up's latch is two PMOS with no NMOS of its own, and both pull-downs took their gates from
VLOGIC. With VDDA up and VLOGIC at 0 V both pull-downs were off, both latch nodes rose with VDDA and
one was left floating mid-rail, so both output inverters of every shifter conducted. With VLOGIC up
and VDDA at 0 V, the pull-down on the high side of the input charged its latch node to a diode drop
above the latch PMOS's n-well, which sits on VDDA: 2.35 uA per shifter at the fast corner.
level_down and the kit buffers have no such path; the current into VDDA was 21 times that of one
level_up.

Three devices per shifter, placed after the old ones, fix both cases:

=======  ===========  ===================================================================
Device   Size         Role
=======  ===========  ===================================================================
xkeep    0.3 / 3 um   ties n2 to the input while y_b is high, so without VLOGIC the latch
                      settles with y low and y_b high
xpass    4 / 0.45 um  gives the pull-down gates vlogic only while VDDA is up
xleak    8 / 0.45 um  off device that holds the gate line near VSS while VDDA is off
=======  ===========  ===================================================================

xleak did not hold the line after a power cycle, and xdrop replaced it (below, "Gate line after a
power cycle").

With every level_up output low, no code bit, band leg, trim bit, switch or comparator enable is on.
The 10 uA that remain are the DAC's reference path (4.9 uA in its reference and summing diodes,
4.1 uA in the line follower xhelp), 0.23 uA in the input followers and IREF's 1 uA. xkeep returns
to the input rather than to VSS. A rising input then precharges n2 to VLOGIC through xkeep, which
offsets the time that xkeep holds n2 against xlatch2 until y_b falls. Neither xkeep nor xleak
conducts in a settled state. A shifter that loses VLOGIC after it has been set keeps its last state:
its off pull-downs leak more than the latch PMOS. One shifter held y high with no through current
for 100 ms after VLOGIC fell.

You can repeat the whole-circuit figures on the startup bench's 1 MHz deck (``signoff sim
signoff/gemsaf.toml startup --corner X --at band=2``) with its sources changed. For VLOGIC missing,
set Vlogic, Vband1 and every logic output's source to 0 V; the VDDA current is what Vdd and
Vref_supply deliver, averaged from 10 to 12 us. For VDDA missing, set Vdd, Vref_supply, Iref and
the input pins to 0 V, and leave VLOGIC ramped with the logic in reset. The level_shift bench
prints the same cases for one shifter as up_vlogic_off_na, up_vlogic_off_y_v, up_vlogic_off_y_b_v
and up_vdda_off_na.

Before the fix the review found 2.1 mA from VDDA with VLOGIC at 0 V and 49.7 uA into an unpowered
VDDA at fast. After it, with xdrop in place of xleak (below), sequence_late and sequence on commit
176ee2d give:

==================================================  ========  ========  ========  =====
Whole circuit, 1 MHz band                           Typical   Slow      Fast      Limit
==================================================  ========  ========  ========  =====
VDDA current while VLOGIC is at 0 V (vlogic_5us)    9.37 uA   9.50 uA   9.31 uA   60 uA
Current into VDDA at 0 V after a power cycle        0.022 uA  0.020 uA  0.026 uA  1 uA
==================================================  ========  ========  ========  =====

VLOGIC still supplies 0.27 uA at fast with VDDA at 0 V, all of it kit buffer leakage, as before.
The delays move by at most 0.07 ns, and both outputs still fall ahead of their rising partners
(level_shift, before to after):

=======  ==============  ==============  ==============  ==============  ==============
Corner   up_rise_ns      up_fall_ns      upb_fall_ns     upb_rise_ns     up_idd_na
=======  ==============  ==============  ==============  ==============  ==============
typical  0.871 to 0.909  0.380 to 0.383  0.477 to 0.495  0.828 to 0.839  0.154 to 0.162
slow     1.170 to 1.115  0.534 to 0.541  0.744 to 0.742  1.028 to 1.043  0.109 to 0.116
fast     0.765 to 0.827  0.332 to 0.334  0.392 to 0.407  0.746 to 0.757  1.78 to 1.85
=======  ==============  ==============  ==============  ==============  ==============

A 2 um xpass let the gate line jump 0.18 V at an input edge; at 4 um it jumps 0.11 V. The latch
nodes now span -0.04 to 3.67 V at fast (-0.01 to 3.69 V before), and xkeep sees at most 3.61 V from
gate to drain. On the same start-up decks with only level_up changed, the reset hold needed went
from 2.149 to 2.131 us at slow, from 1.216 to 1.217 us at typical and stayed at 0.587 us at fast.
The kick and pull-up currents did not change. The tail current's start-up peak rose from 1.6% to
3.1% at slow. The 21 shifters are the first instances in gemsaf_analog, so the new devices shift
the mismatch draws of every block below them, and each sample of the mismatch rows is another chip
than before.

Gate line after a power cycle
-----------------------------

The sequence bench's cycle record, the first run of the level shifters through a whole power cycle,
found current flowing from VLOGIC into the unpowered VDDA at the fast corner, where a deck with VDDA
held at 0 V from the start had shown next to none. No commit holds that run: the cycle record of
429e846 stalled at fast, and the run that showed it was a copy of that deck. xpass turns off as VDDA falls, and the gate line it feeds kept its
charge at 1.06 V, since xleak, the off device that was to empty it, leaks far too little in 15 us.
Each pull-down then still conducted from its logic-level source into its latch node and on through
the latch PMOS's drain junction into the n-well on VDDA. xleak is replaced by xdrop, an NMOS from the
gate line to VDDA with its gate on VLOGIC: it conducts whenever VDDA falls below the line, and is off
while VDDA is up.

On commit e5670a7 the cycle record (sequence bench) gives, with the core extracted and every other
block on its schematic:

========  ================  =====================  ==============
Corner    Into VDDA (uA)    VLOGIC supplies (uA)   Limit (uA)
========  ================  =====================  ==============
typical   0.0218            0.0046                 1
slow      0.0197            0.0003                 1
fast      0.0255            0.2712                 1
========  ================  =====================  ==============

level_shift on commit c6468d7 gives the same delays as before to within 0.001 ns (up_rise 0.909,
1.115 and 0.827 ns at typical, slow and fast), and up_vdda_off_na of 0.0003, 0.000002 and 0.065 nA.

Sequence records and the isolbox diodes
---------------------------------------

The kit models the isolbox diodes for reverse bias only. Wherever VDDA falls below a core node, as
in the power cycle's fall and in the dip, where the core's first nodes sit 0.3 V above a 1.5 V VDDA,
their junctions conduct forward, and ngspice stalls with a time step too small at some point of the
record. Where it stalls moves with any change of solver setting: the cycle record at fast stalled
8.7 us into the dip with ngspice's gmin and with 1e-11 S, and completed with 1e-10 S; at slow the
same 1e-10 S stalled it 10 ns after the dip's fall, and at typical it stalled two late records on
the first ramp. A corner every 2 ns along each VDDA edge, which cured the calibration's ramp, moved
the stall at fast into the power-down fall; a relative tolerance of 1e-3 stalled the first ramp at
slow. No one setting ran every record at every corner. These trials ran on copies of the bench's
decks with one setting changed, which no commit holds; the ladder below is what the commits run.

Each record now runs under a fixed list of settings, and a record that stalls is run again under the
next. The bench prints which settings completed each record and keeps the log of each stall. On
commit e5670a7, with four settings (ngspice's gmin; gmin 1e-10 S; ngspice's gmin with a corner every
2 ns along each VDDA edge and for 0.5 us after it; both), the cycle record completed first time at
typical and slow and on the second settings at fast, and every late record completed first time.

The CI run of 007d74b, the same circuits and bench, stalled the slow cycle record under all four:
on the first ramp, after the dip's fall (twice) and in the power-down fall. Its extracted core
listed the same 40 wiring capacitors in another order: Magic writes them in an order that changes
from run to run, and the order of the elements changes ngspice's path through a marginal step. The
extraction now writes them sorted by net, so every run simulates the same netlist, and the list
gained three settings that each completed a copy of the CI run's slow deck with its edge corners: an absolute
current tolerance of 100 pA, a relative tolerance of 1e-3, and trapezoidal integration (a 5 ns step
limit and a voltage tolerance of 10 uV completed it too). The last setting joins gmin 1e-10 S and
100 pA. A hold read to 1% of a 1.2 uA tail and a current limit of 1 uA are far coarser than any of
these tolerances. On commit 176ee2d, with the sorted extraction, the cycle record completed first
time at typical and slow and on the second settings at fast, with the same holds as on e5670a7
within 0.3 ns, and the re-arm fault read 3.75 us after the power cycle at every corner.

Shared calibrations
-------------------

cal, noise and hd3 each calibrated the same chip at the same corner, six whole-circuit calibration
transients a CI run that gave the same code three times. gemsaf_bench.calibrate now keys each
calibration deck by a hash of its text and of every file it includes, comment lines left out, and
keeps the record under build/calibrations. The first bench to reach a deck runs it; another bench
with the same deck waits for it and reads the same record, and prints that it did. A run that fails
leaves nothing behind, and a fault's patched copy of the project has a netlist of its own and so a
deck of its own. make clean empties the store. Each command bench now ends with a time line, and
``.ci/run`` sums them by bench (scripts/bench_times.py).

On commit e5670a7 at typical (``signoff sim`` of cal, noise and hd3, five runs at once on 8 cores
beside two other runs), noise and hd3 took the calibration of cal's run and found code 28 as it did,
with 89.49 uVrms and -59.32 dBc as before:

==========================  =====================  =====================  ===================
Bench at typical            Before, 61c40c6        Before, 3fbec73        After, e5670a7
==========================  =====================  =====================  ===================
cal                         227 s CPU, 469 s wall  315 s of analysis      310 s CPU, 311 s wall
noise                       229 s CPU, 398 s wall  326 s wall             8 s CPU, 296 s wall
hd3                         357 s CPU, 611 s wall  522 s wall             254 s CPU, 542 s wall
==========================  =====================  =====================  ===================

noise and hd3 wait for cal's calibration, so their wall time is cal's plus their own part.

The sequence benches added on commit e5670a7:

==================  ==========  ==========  ==========
Bench (CPU, s)      Typical     Slow        Fast
==================  ==========  ==========  ==========
sequence            78          76          129
sequence_late       188         205         194
==================  ==========  ==========  ==========

At fast the cycle record ran twice (the first stalled at 48.2 us), and the re-arm fault reruns
sequence at every corner (88, 146 and 80 s with the fault in).

CI time, still above its aim
----------------------------

The CI run of 429e846 took 3,039 s wall and 22,626 s of CPU and failed on the re-arm fault, whose
row then failed without it (the fast stall above). Its CPU is 8,445 s above that of 91e1e4e; the
sequence benches and their fault account for about 1,500 s of it, and the rest is not explained by
any run of a commit here. The
shared calibrations took noise from 678 s to 24 s and hd3 from 1,058 s to 664 s of CPU over the
three corners (the run of 61c40c6 against the CI run of 54273be below), and CI stays above the
1,800 s it aims at.

``.ci/run`` on a clean clone of 007d74b, with the shared calibrations, took 3,157 s wall and 22,199 s
of CPU, with six scratch runs of the sequence deck beside it in its last minutes, and failed on the re-arm fault
(the slow cycle record stalled under every setting of that commit, below). Its bench time lines,
summed by scripts/bench_times.py over the rows' runs and the faults' reruns:

=============  ====  =========  ============
Bench          Runs  CPU (s)    Longest wall
=============  ====  =========  ============
cal            25    9,104      401
mismatch       20    2,398      131
startup        23    2,184      288
model          6     1,655      231
idd            5     1,386      350
sequence       6     963        419
logic          2     936        269
hd3            3     775        314
sequence_late  3     726        164
impulse        3     574        272
overload       3     316        113
noise          3     30         12
=============  ====  =========  ============

``.ci/run`` on a clean clone of 54273be, with the sorted extraction, passed in 2,874 s wall and
21,340 s of CPU (SIGNOFF OPEN on gemsaf.toml, only sequence_hold_iref open, 4 of 4 faults caught):
cal 8,807 s over 25 runs, startup 2,338, mismatch 2,155, model 1,714, idd 1,335, logic 966,
sequence 724 over its 3 rows and 3 fault runs, sequence_late 711, hd3 664, impulse 516, overload
284 and noise 24.

Each calibration of cal took 364 s of CPU on average in the run of 007d74b, against 310 s for the same deck on a
machine half as busy, so a loaded machine adds about a sixth to every run's CPU time.

What remains is the calibration transients. In the typical calibration of the 1 MHz band on
429e846, 10,690 of 17,888 time points lie within 3 ns of an edge of the 16 MHz clock: the clock is a
pulse source with 1 ns edges, each corner a breakpoint after which ngspice cuts the step to a tenth
of the next interval. A digital clock from d_osc into d_cosim stopped with a time reversal in
d_cosim. Longer clock edges were not tried: the logic's bridge reads the clock at the time points
around its threshold, and in the 5 MHz band a nanosecond is 1.6% of the sample instant. The project's own row cal_mismatch calibrates 20
mismatch samples, about 6,000 s of CPU, and its samples stay. signoff/pending keeps the row
ci:wall_time.

Clock, supply ramp and delays
-----------------------------

Four changes to the benches shorten the runs; no circuit changed.

- The clock that the calibration and logic benches give the logic rises in 1 ns and falls over the
  rest of the period, a PWL with two corners a period in place of a pulse with four. The logic acts
  on rising edges only, and each rising edge keeps its 1 ns ramp and its time points. A quiet period
  of the calibration takes 12 time points, at 0, 0.1, 0.3, 0.7 and 1 ns and then doubling steps
  (the typical calibration of the CI run of e5492d3 below).
- The calibration's clock starts four cycles before the reset release, since it reaches only the
  logic, which ignores it in reset.
- The supply ramp has a corner every 4 ns while VDDA rises, up to 1 us, in place of every 2 ns up
  to 1.5 us. After each corner ngspice takes a tenth of the interval and doubles it, so the steps
  across the ramp stay under 1.6 ns. At ff, 3.6 V, -40 C, where the longer steps stalled, the CI
  run of e5492d3 calibrated the 1 and 5 MHz bands (cal and idd), and ``signoff sim`` on 28ca17c ran
  hd3 (-54.15 dBc at code 4) and startup in every band (hold 0.75 us) there without a stall.
- The mismatch and model benches run comparator_delay with the flag delay_only, which leaves out the
  0.37 V and 2.0 V common modes and the enable and power-down cases that they do not read, and
  level_shift takes steps of up to 25 ps in place of 5 ps. The delays that the model decks read
  are printed to 10 ps, and mismatch sample 1 reads 0.91 ns and 4.20 ns and a model error of
  +1.616% both in the CI run of e5492d3 and in the stopped CI run of 6cf7dc0, before the change.

``.ci/run`` on a clean clone of e5492d3 passed in 2,457 s wall and 17,814 s of CPU (SIGNOFF OPEN on
gemsaf.toml, only sequence_hold_iref open, 4 of 4 faults caught). On a clean clone of 0ef4141, with
the same benches and the unit tests run beside the sign-off, it passed in 2,168 s wall and 16,016 s
of CPU with the same verdicts, on a machine that ran nothing else, and on a clean clone of f3529ed,
which changed only documents, in 2,103 s wall and 15,163 s of CPU (cal 5,821 s over its 25 runs, the
20 samples of cal_mismatch 4,701 s). The bench time lines of e5492d3 and 0ef4141 against those of
the CI run of 29a2263:

=============  ====  ===================  ===================  ===================
Bench          Runs  CPU, 29a2263 (s)     CPU, e5492d3 (s)     CPU, 0ef4141 (s)
=============  ====  ===================  ===================  ===================
cal            25    7,758                7,033                6,502
model          6     1,604                1,465                1,358
mismatch       20    2,012                1,457                1,264
startup        23    2,037                1,440                1,288
idd            5     1,136                1,242                1,040
logic          2     917                  807                  739
hd3            3     637                  796                  672
sequence_late  3     649                  677                  575
impulse        3     482                  667                  557
sequence       6     661                  645                  584
overload       3     266                  318                  317
noise          3     23                   30                   28
all            102   18,182               16,577               14,924
=============  ====  ===================  ===================  ===================

The runs of 29a2263 and e5492d3 did not see the same machine: impulse and overload, whose decks did
not change, took 38% and 20% more CPU in the run of e5492d3, and impulse's runs there spent 250 to
335 s of wall time on 199 to 247 s of CPU, so the host gave each core less than in the run of
29a2263. Within the run
of e5492d3 a calibration of cal took 244 to 303 s of CPU, a mismatch sample 67 to 81 s, and a
start-up run at slow 209 s. Its figures agree with the runs before it: the 1 MHz band's calibrated
error is +0.632% at typical and -1.357% at slow, the start-up hold at slow 2.1319 us, and the
sequence rows' worst holds 2.1312 us and 1.2439 us, with 9.5036 uA from VDDA without VLOGIC and
0.0255 uA into an unpowered VDDA.

A digital clock was tried in copies of the calibration deck, which no commit holds: a d_source of
clock edges into d_cosim, and the same with an analog corner 1 ps after each rising edge. Both
stopped at the end of the first search trial with a time reversal in the Icarus shim and then a
time step too small. ngspice processes the clock event inside an analog step, d_cosim then hands
the logic's output back from within that step, and the step is taken back after the logic has run
past it. The clock stays an analog source into the logic's bridge.

What is left is a floor of the method. Of the 11,322 time points that the typical calibration of
the CI run of e5492d3 recorded, about 1,300 lie in the supply ramp, 500 in the reset hold, 2,500 in
the offset trim and 7,100 in the search, where a quiet clock period takes 12 points and a period
with a trial's release or sample up to 330. The 20 samples of cal_mismatch are 4,700 to 5,300 s of
the CPU in the runs of 0ef4141 and f3529ed, the rows stay as they are, and CI stayed above the
1,800 s it aims at in those runs (below, "CI time within its aim").

PTAT core, first cut
--------------------

circuits/ptat.sp is a self-biased reference whose current is proportional to absolute
temperature, for the tuning DAC's chain, so that the cutoff holds over temperature after the search. It is a
block with its own benches only: gemsaf_analog does not instantiate it yet, and the DAC chain still
takes IREF through the bias block.

An hv NMOS pair in weak inversion, one unit (``xm1``, 48 um by 1.2 um) against eight (``xm2``), runs
at 0.5 uA a branch, and an rppd resistor of 110 kOhm in the wide side's source carries UT ln 8, 54.8
mV at 27 C. Both bulks sit on VSS, so the voltage is UT ln K without n, and a threshold offset of
the pair enters divided by n. A cascoded PMOS mirror forces equal branch currents, and a third PMOS
at twice its size copies 1 uA into a reference diode and a cascode gate built as in
circuits/bias.sp, so every nref mirror of tune_dac copies it unchanged. Both mirrors have
low-voltage cascodes with their own bias branches of 0.125 uA each: ``vcn`` is one pair and one
cascode gate-source voltage, so the wide device's drain sits at the unit diode's voltage and the two
see the same DIBL but for the PTAT drop; ``vcp`` leaves 0.31 to 0.51 V across the mirror devices.
For the start-up, an 8 um by 8 um MIM capacitor from VDDA lifts a node ``ready`` with every rise of
the supply, and two switches on ``ready`` pull the mirror gate and ``vcp`` low until current reaches
the unit diode, whose quarter copy ``xsn`` then empties ``ready``. Nothing pulls ``ready`` up in
steady state, so the start-up draws only leakage.

=============  =====  ==========================================================
Port           Dir    Function
=============  =====  ==========================================================
nref           out    gate of the 6 um by 6 um reference diode, carrying the PTAT current
ncas           out    cascode gate, one cascode VGS above nref, as in bias
vdd            in     VDDA, 3.0 to 3.6 V
vss            in     ground
=============  =====  ==========================================================

The figures below come from ``signoff sim signoff/gemsaf.toml BENCH --corner typical,slow,fast``
on 046dff1 with a clean tree: ptat_dc for the currents, slope, supply and headroom, ptat_start with
``--at temp=-40,27,85`` and ``--at vdd=3.0,3.6`` for the start-up, and ptat_dc with ``--samples 20``
at typical for mismatch. Each corner's own supply and temperature apply unless a row says otherwise.

================================================  ========  ========  ========
Figure (run on 046dff1)                           typical   slow      fast
================================================  ========  ========  ========
nref current at the corner (ptat_dc), uA          0.998     0.712     1.311
nref current at -40 / 27 / 85 C (ptat_dc), uA     0.785     0.712     0.874
                                                  0.998     0.906     1.112
                                                  1.177     1.069     1.311
I(85 C) / I(-40 C) (ptat_dc), ideal 1.536         1.500     1.501     1.500
slope error of the current (ptat_dc), %           -2.35     -2.32     -2.35
slope error of the resistor voltage (ptat_dc), %  -0.32     -0.28     -0.35
current from 3.0 to 3.6 V (ptat_dc), %            +0.066    +0.048    +0.114
VDDA current, 1 uA output included (ptat_dc), uA  2.28      1.63      3.00
lowest VDS of the pair, xm2 at 85 C (ptat_dc), V  0.392     0.429     0.353
lowest VSD of the mirror, xm3 at -40 C, V         0.329     0.309     0.353
lowest VSD of a PMOS cascode, xmc3 at 85 C, V     0.424     0.487     0.359
VSD of the output cascode at 3.0 V (ptat_dc), V   0.985     0.932     1.035
worst settling to 1% (ptat_start), us             0.75      0.84      0.74
start-up current at the end (ptat_start), pA      1.4       0.53      4.1
================================================  ========  ========  ========

The settling time runs from VDDA's return to its full value until the nref current stays within
1% of its final value; the worst of the power-up, the cycle to 0 V for 20 us and the dip to 1.5 V
for 10 us, over -40, 27 and 85 C and over 3.0 and 3.6 V. The core keeps running through the dip,
at 0.29 to 1.01 uA. The start-up current is the worst over the same runs, at 85 C.

Over 20 mismatch samples at typical, the ratio I(85 C) / I(-40 C) has a sigma of 0.68% (1.485
to 1.524), the slope error spans -3.31% to -0.80%, and the current at 27 C has a sigma of 1.4%.

The current's slope is 2.3% below ideal PTAT at every corner. The voltage across the resistor is
within 0.35% of PTAT; the rest, 2.0%, is rppd's temperature coefficient of 170 ppm/K, which
the current follows as 1/R. The aim of about 2% is met only in that sense: the core adds 0.3%.

PTAT mirror mismatch
^^^^^^^^^^^^^^^^^^^^

The first cut (57d118d) ran the PMOS mirror in moderate inversion (20 um by 2 um, 50 nA a square)
and gave a sigma of 1.55% in I(85 C) / I(-40 C) over the 20 samples at typical, against an aim of
about 1%. A threshold offset between the mirror devices changes their current ratio by gm/ID times
the offset, and gm/ID falls with temperature, so the offset bends the slope as the pair's does; it
does not merely scale ln K. Copies of the deck with the mismatch of one group of devices at a time,
which no commit holds, showed the mirror as the largest part, ahead of the pair. The mirror and its copies now run in
strong inversion (4 um by 8 um, 1 uA a square), with 0.68% in all. A trial with 72 um2 devices,
which no commit holds, gave less mismatch but slowed the mirror gate and the start-up, so the
devices stayed at 32 um2.

What is left
^^^^^^^^^^^^

- Feed the whole DAC chain from the PTAT core: the unit reference, ncas, the line follower's sink
  and the start-up path's replica sink, with IREF kept for the comparator only.
- Resize tune_dac's kick, pull-up and compensation for 0.71 uA at slow and count this block's
  start in the start window.
- The 5 MHz band's blend of PTAT and constant current, and the drift-span rows at every corner
  and over 20 samples.
- The start-up has been shown on 1 us edges only; ramps up to 100 us are still to run.

Drift span over temperature
---------------------------

The search sets the code at the temperature of the start-up, and the tuning DAC takes IREF's
constant 1 uA, so the followers' gm, and with it the cutoff, falls as the chip warms. The drift
span is the largest over the smallest cutoff on one code over the band's temperature range, less
one: -40 to 85 C, and 0 to 70 C in the 100 kHz band. It needs no calibration, so benches/drift.py
measures it in about ten seconds a band.

For each band, the bench holds the logic at the code that a recorded calibration found at the
corner (the cal runs of 91e1e4e that doc/datasheet.rst names; every band and corner has one), with
the half-LSB cell on as after the search, and runs the .ac of the whole analog part, as the cal
bench does at the code found, at both ends of the range. The corner's process, supply and passives
stay as they are; only the temperature moves. The corner header sets the temperature with
``.temp``, and ngspice takes the last ``.temp`` card and lets it override ``.option temp=``, so the
bench adds its own ``.temp`` after the header. It reads back the temperature that ngspice printed
for each analysis and fails when it differs from the one asked for, or when the .ac record is
missing, garbled or short of the 10 kHz to 50 MHz sweep. The span and the signed drift from the cold
end to the hot end are ``measure.drift_span_pct`` and ``measure.drift_pct``.

You run one corner with ``make drift CORNER=slow`` (every band, or one with ``BAND=5MHZ``), or all
three with::

    signoff sim -j 2 signoff/gemsaf.toml drift --corner typical,slow,fast --samples 0 --out DIR

The bench prints, per band, ``code_BAND``, ``temp_cold_c_BAND`` and ``temp_hot_c_BAND`` as ngspice
ran them, ``fc_cold_hz_BAND``, ``fc_hot_hz_BAND``, ``drift_span_pct_BAND`` and ``drift_pct_BAND``.
The figures below come from that command on a clean tree of commit c8ab429.

=========  ===========  ======================  ======================  ======================
Band       Range, C     Typical, tt 3.3 V       Slow, ss 3.0 V wcs      Fast, ff 3.6 V bcs
=========  ===========  ======================  ======================  ======================
100 kHz    0 to 70      27.9% (code 25)         27.4% (code 25)         28.1% (code 28)
500 kHz    -40 to 85    50.9% (code 26)         50.6% (code 17)         51.4% (code 31)
1 MHz      -40 to 85    43.9% (code 28)         43.6% (code 20)         44.3% (code 31)
5 MHz      -40 to 85    27.0% (code 24)         26.3% (code 24)         27.5% (code 24)
=========  ===========  ======================  ======================  ======================

=======  ===========================  ===========================  ===========================
Band     Typical, cold / hot          Slow, cold / hot             Fast, cold / hot
=======  ===========================  ===========================  ===========================
100 kHz  106.85 / 83.56 kHz, -21.8%   95.44 / 74.88 kHz, -21.5%    125.99 / 98.34 kHz, -21.9%
500 kHz  622.9 / 412.7 kHz, -33.7%    487.5 / 323.6 kHz, -33.6%    753.7 / 497.8 kHz, -33.9%
1 MHz    1.2292 / 0.8542 MHz, -30.5%  0.9864 / 0.6867 MHz, -30.4%  1.4460 / 1.0019 MHz, -30.7%
5 MHz    5.618 / 4.424 MHz, -21.3%    4.964 / 3.930 MHz, -20.8%    6.405 / 5.024 MHz, -21.6%
=======  ===========================  ===========================  ===========================

The second table gives the cutoffs at the cold and hot ends and the signed drift from the cold end
to the hot end. At the end where a corner calibrated (-40 C at slow, 85 C at fast, 0 C and 70 C in
the 100 kHz band), the bench gives the datasheet's calibrated cutoffs again to their last digit. At
typical, the 1 MHz band lies +22.9% and -14.6% from its target at the two ends and the 5 MHz band
+12.4% and -11.5%. A constant current into followers in weak inversion gives a span of T_hot /
T_cold - 1, 53.6% from -40 to 85 C and 25.6% from 0 to 70 C: the 500 kHz band comes closest, and
the 5 MHz band, in moderate inversion, drifts least. Each band spans about the same at every corner.

The budget is at most 3% in the three lower bands and 4% in the 5 MHz band, so today's circuit
spans 7 to 17 times its budget. No row binds these figures yet: the drift-span rows will bind
them at every corner, and over 20 mismatch samples at typical, once the tuning reference tracks
temperature.

CI time within its aim
----------------------

``.ci/run`` aims at 1,800 s on 8 cores, and every run up to f3529ed took longer, 2,103 s at best;
the cause was the calibration transients, and the repairs are in the entries above. On a clean clone
of b237c45 with an empty HOME it passed in 1,447 s wall and 10,715 s of CPU, with the same 102
bench runs and the same verdicts (gemsaf.toml open only on sequence_hold_iref, 4 of 4 faults
caught, 513 tests). No bench, deck or circuit changed between f3529ed and b237c45, only documents
and signoff/pending, yet the benches took 9,984 s of CPU against 14,192 s (cal 3,944 s against
5,821 s, the 20 mismatch samples 1,080 s), so the host was faster, by about 30%. On a host as
slow as that of f3529ed the same benches would still take about 2,100 s. The next run, on a clean
clone of 5fb024d with the locked limits beside it (lock compared and passed) and an empty HOME,
passed in 1,566 s wall and 11,331 s of CPU with the same verdicts. The row ci:wall_time is
out of signoff/pending, because nothing fails under it on the latest run; ``.ci/run`` still prints its
wall and CPU time and each bench's, so a slower host shows at once.

Documents on temperature, the IREF pin and DONE
-----------------------------------------------

The README and datasheet left three things for you to guess, and a sensible guess in each can miss
the 5%. They said the calibrated cutoff "still follows temperature as a constant tuning current
gives it", without saying that the 5% holds only near the temperature of the start-up. They gave
the 3 us hold without saying that every bench feeds IREF from an ideal current source with no
capacitance on the pin. And they described DONE without saying that the tail bias moves and settles
again when the comparator and divider switch off. The cause was the same in each: the benches
calibrate and run at one temperature, drive IREF ideally and time nothing after DONE, and the
documents said no more than the benches showed.

The documents now say each, with figures from these runs:

- Temperature: the drift bench on c8ab429 (above, "Drift span over temperature"), and
  again on 7bc52f3 in the 1 MHz band at typical with the core extracted (``make drift
  CORNER=typical BAND=1MHZ``): 1.22921 MHz at -40 C and 0.854163 MHz at 85 C on code 28, +22.9% and
  -14.6%, 37.5 points over 125 C, about 0.3% per degree on average.
- IREF: bias_op on 7bc52f3 at typical, slow and fast (``signoff sim -j 1 signoff/gemsaf.toml
  bias_op --corner typical,slow,fast --samples 0``, bias schematic, 1 uA into the pin) puts the pin at
  1.6148, 1.8169 and 1.4093 V. Charging C to that voltage at 1 uA takes about C x 1.8 V / 1 uA,
  7.0 to 9.1 us for 5 pF, longer than the 5 us of the late-IREF sequence case, which needs more than
  3.75 us of hold. That is arithmetic on these runs; no bench puts capacitance on IREF, so no
  calibration with it was run.
- DONE: the comparator takes its bias from nref, the line that the tuning DAC copies. An idd run at
  typical in the 5 MHz band on 7bc52f3 (``signoff sim -j 1 signoff/gemsaf.toml idd --corner typical
  --at temp=27 --samples 0``, code 24) was read by eye: the output common mode and the VDDA current
  move after DONE and settle again before the end of the record. No time was measured from it, so the
  documents give none.
