* VLOGIC to VDDA level shifter

.subckt level_up a y y_b vlogic vdd vss

* Input inverter at VLOGIC
xinvn a_b a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ; drive of a kit inverter, loads a with 2 fF
xinvp a_b a vlogic vlogic sg13_lv_pmos w=1.12u l=0.13u ng=1 ; as xinvn

* Pull-downs
* Both pull-downs hold their gates on the gate line at vlogic and are switched at their sources, so
* no gate edge couples into a latch node. With the first gate on a, each edge pushed its latch node
* 0.44 V below VSS or 0.19 V above VDDA, beyond the hv gate rating at 3.6 V.
xpdn n1 pulldown_gate a_b vss sg13_hv_nmos w=6u l=0.45u ng=1 ; 150 uA at VGS 1.08 V (ss, -40 C), three times the latch PMOS at VSG 3.6 V
xpdp n2 pulldown_gate a vss sg13_hv_nmos w=6u l=0.45u ng=1 ; as xpdn

* Cross-coupled latch
xlatch1 n1 n2 vdd vdd sg13_hv_pmos w=0.4u l=1u ng=1 ; weak so that the pull-downs win at vlogic 1.08 V
xlatch2 n2 n1 vdd vdd sg13_hv_pmos w=0.4u l=1u ng=1 ; as xlatch1

* Output buffers
* Each output follows the latch node that falls fast when it must fall, so both outputs fall
* ahead of their rising partners. A tgate then turns on with its PMOS gate first and off with its
* NMOS gate first, and its gate charge pushes the taps near VDDA down, never above VDDA; with the
* rising edges first, the taps and the switch tree were kicked to 4.08 V at 3.6 V.
xb1n b1 n1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; 2 fF on the latch node
xb1p b1 n1 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ; as xb1n
xybn y_b b1 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; drives up to 100 fF of switch gates
xybp y_b b1 vdd vdd sg13_hv_pmos w=4u l=0.45u ng=2 ; as xybn
xb2n b2 n2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; as xb1n
xb2p b2 n2 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ; as xb1p
xyn y b2 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; as xybn
xyp y b2 vdd vdd sg13_hv_pmos w=4u l=0.45u ng=2 ; as xybp

* Rest state without VLOGIC
* xkeep ties n2 to the input while y_b is high. With VLOGIC off the input sits at 0 V and both
* pull-downs are off, so the latch settles with y low and y_b high, which turns on nothing in the IP.
* The latch has no NMOS of its own, and without xkeep both nodes rose with VDDA and one was left
* floating mid-rail, with both output inverters of every shifter conducting.
xkeep n2 y_b a vss sg13_hv_nmos w=0.3u l=3u ng=1 ; precharges n2 to vlogic on a rising input, then holds it against xlatch2 until y_b falls; 3 um balances the two within 0.07 ns of up_rise at every corner

* Gate line
* xpass gives the pull-down gates vlogic only while VDDA is up. With the gates on vlogic and VDDA
* off, the pull-down on the high input charged its latch node to a diode drop above the unpowered
* n-well of the latch PMOS, 2.35 uA from VLOGIC into VDDA per shifter at the fast corner.
xpass vlogic vdd pulldown_gate vss sg13_hv_nmos w=4u l=0.45u ng=1 ; keeps the line's bounce at an input edge to 0.11 V (0.18 V at 2 um), so the latch nodes stay within the old edges
* xdrop empties the line into VDDA whenever VDDA falls below it. xpass turns off as VDDA falls and
* left the line charged at 1.06 V, so after a power cycle each shifter fed its unpowered VDDA again,
* 12.7 uA in all at the fast corner.
xdrop pulldown_gate vlogic vdd vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; off while VDDA is up; narrow, as the line carries only the gates of the two pull-downs

.ends level_up
