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
