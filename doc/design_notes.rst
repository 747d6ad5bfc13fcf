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
