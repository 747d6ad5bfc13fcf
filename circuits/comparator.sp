* Calibration comparator

.subckt comparator inp inn out en trim5 trim4 trim3 trim2 trim1 trim0 nref vdd vss

* Bias from the reference diode
xbias_n pfeed nref vss vss sg13_hv_nmos w=20u l=2u ng=1 ; 10 uA, ten reference units
xbias_s pbias en pfeed vss sg13_hv_nmos w=2u l=0.45u ng=1 ; enable switch in deep triode
xbias_p pbias pbias vdd vdd sg13_hv_pmos w=16u l=2u ng=8 ; 10 uA diode, L=2u as the sources, 2u fingers set every PMOS ratio
xbias_off pbias en vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 ; turns the PMOS sources off when disabled

* Level-shifting followers
* The sources' current mismatch and the trim step both appear across R plus 1/gm of the
* follower, about 11 kOhm, which is also the resistance that drives the pair's gate.
xsrcp ap pbias vdd vdd sg13_hv_pmos w=32u l=2u ng=16 ; 20 uA, 64 um2 keeps the current mismatch near 0.5%, 1.2 mV
xsrcn an pbias vdd vdd sg13_hv_pmos w=32u l=2u ng=16 ; as xsrcp
xrp ap sp vss rppd w=1u l=19u ; 4.9 kOhm, near 1/gm so that its wcs and bcs spread offsets the follower's drift in the step
xrn an sn vss rppd w=1u l=19u ; as xrp
xfolp vss inp sp sp sg13_hv_pmos w=12u l=0.47u ng=2 ; own n-well, 5.6 um2 for 2.7 mV sigma, W/L 26 for 1/gm near 6 kOhm
xfoln vss inn sn sn sg13_hv_pmos w=12u l=0.47u ng=2 ; as xfolp

* NMOS pair with mirror load
xtail_m tailsw nref vss vss sg13_hv_nmos w=80u l=2u ng=4 ; 40 uA, forty reference units
xtail_s tail en tailsw vss sg13_hv_nmos w=8u l=0.45u ng=2 ; enable switch, 15 mV drop
xpairp mir ap tail vss sg13_hv_nmos w=14u l=0.9u ng=4 ; 12.6 um2 for 2.8 mV sigma, gm/ID near 11; more gate slows ap
xpairn x an tail vss sg13_hv_nmos w=14u l=0.9u ng=4 ; as xpairp
xloadd mir mir vdd vdd sg13_hv_pmos w=6u l=0.45u ng=3 ; 3.4 uA/um, same 2u finger as the CS device and its replica
xloado x mir vdd vdd sg13_hv_pmos w=6u l=0.45u ng=3 ; as xloadd
xshunt x mir vss rppd w=0.5u l=57u ; about 30 kOhm, first-stage gain near 4 so that x settles within 0.4 ns
xmir_off mir en vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 ; parks the mirror at vdd when disabled
xx_off x en vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 ; keeps the CS device off when disabled

* Common-source stage
xcs y x vdd vdd sg13_hv_pmos w=6u l=0.45u ng=3 ; copy of the mirror, 20 uA at balance
xcsl_ref nstack mir vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 ; one finger of xcs on the mirror gate, 7 uA
xcsl_c nstack nstack nload vss sg13_hv_nmos w=2u l=1u ng=1 ; lifts the replica drain toward the level of y
xcsl_d nload nload vss vss sg13_hv_nmos w=2u l=2u ng=1 ; sink reference, L=2u for low output conductance
* The enable switch sits below the sink, so that its gate edge at enable does not lift y above
* VDDA; above the sink it kicked y to 3.74 V at 3.6 V.
xcsl_m y nload ysw vss sg13_hv_nmos w=6u l=2u ng=3 ; three fingers of xcsl_d, so the sink equals the CS current
xcsl_s ysw en vss vss sg13_hv_nmos w=12u l=0.45u ng=3 ; enable switch, wide so that its drop barely degenerates the sink
xcsl_r y vt vss rppd w=0.5u l=36u ; about 19 kOhm to the trip replica, gain near 4 with y centred on the inverter trip
xy_off y en vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 ; holds out low when disabled

* Replica of the output inverter at its trip point
* A full-size copy is kept because a half-size one misses the trip by up to 4 mV at the input.
xrepn vt vt repsw vss sg13_hv_nmos w=0.4u l=0.45u ng=1 ; same size as xinvn, 52 uA
xrepp vt vt vdd vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 ; same size as xinvp
xrep_s repsw en vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ; enable switch, wide so it barely moves the trip

* Output inverter
xinvn out y vss vss sg13_hv_nmos w=0.4u l=0.45u ng=1 ; small, its Miller capacitance loads y
xinvp out y vdd vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 ; three times xinvn, trip near vdd/2

* Offset trim DAC
* Every unit conducts whenever the comparator is on, and its bit steers it to ap (bit high)
* or to an. The two follower currents then move in opposite directions, so their 1/gm
* changes cancel in the step, which stays flat over the 64 codes. The fixed unit xdach
* makes code 32 the balance, with 32 units on each side. The cascodes hold every unit
* drain near 0.6 V, so the bit currents match and the DAC capacitance stays off ap and an.
xdac_ref dcas pbias vdd vdd sg13_hv_pmos w=6u l=2u ng=3 ; 3.75 uA, three fingers of the bias diode
xdac_s dstack en dcas vss sg13_hv_nmos w=1u l=0.45u ng=1 ; enable switch
xdac_c dstack dstack dref vss sg13_hv_nmos w=2u l=0.45u ng=1 ; cascode gate one VGS above dref
xdac_d dref dref vss vss sg13_hv_nmos w=124u l=2u ng=124 ; 30 nA in each 1u finger, 0.71 mV per code across both sides
xdac0 d0 dref vss vss sg13_hv_nmos w=1u l=2u ng=1 ; one unit
xdac1 d1 dref vss vss sg13_hv_nmos w=2u l=2u ng=2 ; two units
xdac2 d2 dref vss vss sg13_hv_nmos w=4u l=2u ng=4 ; four units
xdac3 d3 dref vss vss sg13_hv_nmos w=8u l=2u ng=8 ; eight units
xdac4 d4 dref vss vss sg13_hv_nmos w=16u l=2u ng=16 ; sixteen units
xdac5 d5 dref vss vss sg13_hv_nmos w=32u l=2u ng=32 ; 32 units
xdach dh dref vss vss sg13_hv_nmos w=1u l=2u ng=1 ; one unit, always on the n side
xsw0 dsump trim0 d0 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; bit switch to ap, deep triode at 1.0 uA
xsw1 dsump trim1 d1 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; as xsw0
xsw2 dsump trim2 d2 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; as xsw0
xsw3 dsump trim3 d3 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; as xsw0
xsw4 dsump trim4 d4 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; as xsw0
xsw5 dsump trim5 d5 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; as xsw0
xsn0 dsumn trim_inverse0 d0 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; bit switch to an, as xsw0
xsn1 dsumn trim_inverse1 d1 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; as xsn0
xsn2 dsumn trim_inverse2 d2 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; as xsn0
xsn3 dsumn trim_inverse3 d3 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; as xsn0
xsn4 dsumn trim_inverse4 d4 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; as xsn0
xsn5 dsumn trim_inverse5 d5 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; as xsn0
xsnh dsumn en dh vss sg13_hv_nmos w=1u l=0.45u ng=1 ; as xsn0
xcasp ap dstack dsump vss sg13_hv_nmos w=2u l=0.45u ng=1 ; cascode, same size as xdac_c
xcasn an dstack dsumn vss sg13_hv_nmos w=2u l=0.45u ng=1 ; as xcasp

* Trim bit inverters
xbit0_n trim_inverse0 trim0 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; drives one switch gate only
xbit0_p trim_inverse0 trim0 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ; twice xbit0_n
xbit1_n trim_inverse1 trim1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; as xbit0_n
xbit1_p trim_inverse1 trim1 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ; as xbit0_p
xbit2_n trim_inverse2 trim2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; as xbit0_n
xbit2_p trim_inverse2 trim2 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ; as xbit0_p
xbit3_n trim_inverse3 trim3 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; as xbit0_n
xbit3_p trim_inverse3 trim3 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ; as xbit0_p
xbit4_n trim_inverse4 trim4 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; as xbit0_n
xbit4_p trim_inverse4 trim4 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ; as xbit0_p
xbit5_n trim_inverse5 trim5 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; as xbit0_n
xbit5_p trim_inverse5 trim5 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ; as xbit0_p

.ends comparator
