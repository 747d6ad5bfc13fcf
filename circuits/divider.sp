* Calibration tap divider
* Written by scripts/make_divider.py --f 0.442 --f5 0.3734 --step 0.00909 --lo 0.9; edit the script, not this file.

.subckt divider en lo hi bh bl bh5 bl5 vdd vss

* taps as fractions of VDDA
* lo   0.900000
* hi   0.909090
* bh   0.908036
* bl   0.898946
* bh5  0.906788
* bl5  0.897698

* enable
xenable bottom en vss vss sg13_hv_nmos w=20u l=0.45u ng=4 ; 70 Ohm, counted in the lowest segment

* string, every piece 5 um long
xbottom_bl5_0 bottom bottom_bl5_1 vss rppd w=1.010u l=5u ; 29554.0 Ohm in 22 pieces
xbottom_bl5_1 bottom_bl5_1 bottom_bl5_2 vss rppd w=1.010u l=5u
xbottom_bl5_2 bottom_bl5_2 bottom_bl5_3 vss rppd w=1.010u l=5u
xbottom_bl5_3 bottom_bl5_3 bottom_bl5_4 vss rppd w=1.010u l=5u
xbottom_bl5_4 bottom_bl5_4 bottom_bl5_5 vss rppd w=1.010u l=5u
xbottom_bl5_5 bottom_bl5_5 bottom_bl5_6 vss rppd w=1.010u l=5u
xbottom_bl5_6 bottom_bl5_6 bottom_bl5_7 vss rppd w=1.010u l=5u
xbottom_bl5_7 bottom_bl5_7 bottom_bl5_8 vss rppd w=1.010u l=5u
xbottom_bl5_8 bottom_bl5_8 bottom_bl5_9 vss rppd w=1.010u l=5u
xbottom_bl5_9 bottom_bl5_9 bottom_bl5_10 vss rppd w=1.010u l=5u
xbottom_bl5_10 bottom_bl5_10 bottom_bl5_11 vss rppd w=1.010u l=5u
xbottom_bl5_11 bottom_bl5_11 bottom_bl5_12 vss rppd w=1.010u l=5u
xbottom_bl5_12 bottom_bl5_12 bottom_bl5_13 vss rppd w=1.010u l=5u
xbottom_bl5_13 bottom_bl5_13 bottom_bl5_14 vss rppd w=1.010u l=5u
xbottom_bl5_14 bottom_bl5_14 bottom_bl5_15 vss rppd w=1.010u l=5u
xbottom_bl5_15 bottom_bl5_15 bottom_bl5_16 vss rppd w=1.010u l=5u
xbottom_bl5_16 bottom_bl5_16 bottom_bl5_17 vss rppd w=1.010u l=5u
xbottom_bl5_17 bottom_bl5_17 bottom_bl5_18 vss rppd w=1.010u l=5u
xbottom_bl5_18 bottom_bl5_18 bottom_bl5_19 vss rppd w=1.010u l=5u
xbottom_bl5_19 bottom_bl5_19 bottom_bl5_20 vss rppd w=1.010u l=5u
xbottom_bl5_20 bottom_bl5_20 bottom_bl5_21 vss rppd w=1.010u l=5u
xbottom_bl5_21 bottom_bl5_21 bl5 vss rppd w=1.010u l=5u
xbl5_bl bl5 bl vss rppd w=33.275u l=5u ; 41.2 Ohm
xbl_lo bl lo vss rppd w=39.360u l=5u ; 34.8 Ohm
xlo_bh5 lo bh5 vss rppd w=6.105u l=5u ; 224.0 Ohm
xbh5_bh bh5 bh vss rppd w=33.275u l=5u ; 41.2 Ohm
xbh_hi bh hi vss rppd w=39.360u l=5u ; 34.8 Ohm
xhi_vdd_0 hi hi_vdd_1 vss rppd w=1.360u l=5u ; 3000.0 Ohm in 3 pieces
xhi_vdd_1 hi_vdd_1 hi_vdd_2 vss rppd w=1.360u l=5u
xhi_vdd_2 hi_vdd_2 vdd vss rppd w=1.360u l=5u

.ends divider
