* VDDA to VLOGIC level shifter

.subckt level_down a y vlogic vdd vss

* Input buffer at VDDA
xinv1n a_b a vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 ; light load on the comparator output
xinv1p a_b a vdd vdd sg13_hv_pmos w=0.9u l=0.45u ng=1 ; ratio of the comparator inverter, same trip
xinv2n a_d a_b vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 ; fanout of two
xinv2p a_d a_b vdd vdd sg13_hv_pmos w=1.8u l=0.45u ng=1 ; as xinv2n

* NMOS push-pull output
* Both gates swing to vdd, so each device has at least 1.7 V of drive even at vlogic 1.32 V,
* and the output has no region where both conduct for a slow input.
xup vlogic a_d y vss sg13_hv_nmos w=1u l=0.45u ng=1 ; pulls y to vlogic, one logic input of load
xdown y a_b vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 ; pulls y to vss

.ends level_down
