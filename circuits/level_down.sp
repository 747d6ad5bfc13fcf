* VDDA to VLOGIC level shifter

.subckt level_down a y vlogic vdd vss

* Input inverter
xinvn a_b a vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xinvp a_b a vdd vdd sg13_hv_pmos w=1.2u l=0.45u ng=1

* NMOS push-pull output
xup vlogic a y vss sg13_hv_nmos w=2u l=0.45u ng=1
xdown y a_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1

.ends level_down
