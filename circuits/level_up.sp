* VLOGIC to VDDA level shifter

.subckt level_up a y y_b vlogic vdd vss

* Pull-downs
xpdn n1 a vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xpdp n2 vlogic a vss sg13_hv_nmos w=4u l=0.45u ng=1

* Cross-coupled latch
xlatch1 n1 n2 vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1
xlatch2 n2 n1 vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1

* Output inverters
xyn y n1 vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xyp y n1 vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1
xybn y_b n2 vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xybp y_b n2 vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1

.ends level_up
