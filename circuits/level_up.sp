* VLOGIC to VDDA level shifter

.subckt level_up a y y_b vlogic vdd vss

* Pull-downs
* The second pull-down has its gate on vlogic and its source on a, so the kit buffer that
* drives a switches both sides and no inverter at VLOGIC is needed.
xpdn n1 a vss vss sg13_hv_nmos w=6u l=0.45u ng=1 ; 150 uA at VGS 1.08 V (ss, -40 C), three times the latch PMOS at VSG 3.6 V
xpdp n2 vlogic a vss sg13_hv_nmos w=6u l=0.45u ng=1 ; as xpdn

* Cross-coupled latch
xlatch1 n1 n2 vdd vdd sg13_hv_pmos w=0.4u l=1u ng=1 ; weak so that the pull-downs win at vlogic 1.08 V
xlatch2 n2 n1 vdd vdd sg13_hv_pmos w=0.4u l=1u ng=1 ; as xlatch1

* Output buffers, three stages so that the latch nodes carry only a small gate
xb1n b1 n1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; 2 fF on the latch node
xb1p b1 n1 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ; as xb1n
xc1n c1 b1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; fanout of two
xc1p c1 b1 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 ; as xc1n
xyn y c1 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; drives up to 100 fF of switch gates
xyp y c1 vdd vdd sg13_hv_pmos w=4u l=0.45u ng=2 ; as xyn
xb2n b2 n2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; as xb1n
xb2p b2 n2 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ; as xb1p
xc2n c2 b2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; as xc1n
xc2p c2 b2 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 ; as xc1p
xybn y_b c2 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; as xyn
xybp y_b c2 vdd vdd sg13_hv_pmos w=4u l=0.45u ng=2 ; as xyp

.ends level_up
