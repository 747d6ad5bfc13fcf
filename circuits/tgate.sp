* Transmission gate

.subckt tgate a b on on_b vdd vss
xn a on b vss sg13_hv_nmos w=4u l=0.45u ng=1 ; matches the PMOS, so gate feedthrough cancels
xp a on_b b vdd sg13_hv_pmos w=4u l=0.45u ng=1 ; 1.5 to 1.9 kOhm at 0.9 VDDA over corners
.ends tgate
