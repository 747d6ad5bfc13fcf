* Calibration tap divider
* Written by scripts/make_divider.py --f 0.4305 --f5 0.4305 --step 0.00606 --lo 0.9; edit the script, not this file.

.subckt divider en lo hi bh bl bh5 bl5 vdd vss

* taps as fractions of VDDA
* lo   0.900000
* hi   0.906060
* bh   0.905218
* bl   0.899158
* bh5  0.905218
* bl5  0.899158

* enable
xenable bottom en vss vss sg13_hv_nmos w=20u l=0.45u ng=4 ; 70 Ohm, counted in the lowest segment

* string, every piece 5 um long
xbottom_below_0 bottom bottom_below_1 vss rppd w=1.015u l=5u ; 29402.2 Ohm in 22 pieces
xbottom_below_1 bottom_below_1 bottom_below_2 vss rppd w=1.015u l=5u
xbottom_below_2 bottom_below_2 bottom_below_3 vss rppd w=1.015u l=5u
xbottom_below_3 bottom_below_3 bottom_below_4 vss rppd w=1.015u l=5u
xbottom_below_4 bottom_below_4 bottom_below_5 vss rppd w=1.015u l=5u
xbottom_below_5 bottom_below_5 bottom_below_6 vss rppd w=1.015u l=5u
xbottom_below_6 bottom_below_6 bottom_below_7 vss rppd w=1.015u l=5u
xbottom_below_7 bottom_below_7 bottom_below_8 vss rppd w=1.015u l=5u
xbottom_below_8 bottom_below_8 bottom_below_9 vss rppd w=1.015u l=5u
xbottom_below_9 bottom_below_9 bottom_below_10 vss rppd w=1.015u l=5u
xbottom_below_10 bottom_below_10 bottom_below_11 vss rppd w=1.015u l=5u
xbottom_below_11 bottom_below_11 bottom_below_12 vss rppd w=1.015u l=5u
xbottom_below_12 bottom_below_12 bottom_below_13 vss rppd w=1.015u l=5u
xbottom_below_13 bottom_below_13 bottom_below_14 vss rppd w=1.015u l=5u
xbottom_below_14 bottom_below_14 bottom_below_15 vss rppd w=1.015u l=5u
xbottom_below_15 bottom_below_15 bottom_below_16 vss rppd w=1.015u l=5u
xbottom_below_16 bottom_below_16 bottom_below_17 vss rppd w=1.015u l=5u
xbottom_below_17 bottom_below_17 bottom_below_18 vss rppd w=1.015u l=5u
xbottom_below_18 bottom_below_18 bottom_below_19 vss rppd w=1.015u l=5u
xbottom_below_19 bottom_below_19 bottom_below_20 vss rppd w=1.015u l=5u
xbottom_below_20 bottom_below_20 bottom_below_21 vss rppd w=1.015u l=5u
xbottom_below_21 bottom_below_21 below vss rppd w=1.015u l=5u
xbelow_bl below bl vss rppd w=3.415u l=5u ; 400.0 Ohm
xbelow_bl5 below bl5 vss rppd w=3.415u l=5u ; 400.0 Ohm
xbl_lo bl lo vss rppd w=24.630u l=5u ; 55.6 Ohm
xbl5_lo bl5 lo vss rppd w=24.630u l=5u ; 55.6 Ohm
xlo_bh lo bh vss rppd w=3.965u l=5u ; 344.4 Ohm
xlo_bh5 lo bh5 vss rppd w=3.965u l=5u ; 344.4 Ohm
xbh_hi bh hi vss rppd w=24.630u l=5u ; 55.6 Ohm
xbh5_hi bh5 hi vss rppd w=24.630u l=5u ; 55.6 Ohm
xhi_vdd_0 hi hi_vdd_1 vss rppd w=1.315u l=5u ; 3100.0 Ohm in 3 pieces
xhi_vdd_1 hi_vdd_1 hi_vdd_2 vss rppd w=1.315u l=5u
xhi_vdd_2 hi_vdd_2 vdd vss rppd w=1.315u l=5u

.ends divider
