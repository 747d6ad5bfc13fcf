* VDDA to VLOGIC level shifter

.subckt level_down a y vlogic vdd vss

* Input buffer at VDDA
xinv1n a_b a vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
xinv1p a_b a vdd vdd sg13_hv_pmos w=0.9u l=0.45u ng=1
xinv2n a_d a_b vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xinv2p a_d a_b vdd vdd sg13_hv_pmos w=1.8u l=0.45u ng=1

* NMOS push-pull output
xup vlogic a_d y vss sg13_hv_nmos w=1u l=0.45u ng=1
xdown y a_b vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1

.ends level_down
