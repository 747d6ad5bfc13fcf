* Calibration comparator

.subckt comparator inp inn out en trim5 trim4 trim3 trim2 trim1 trim0 nref vdd vss

* Bias from the reference diode
xbias_n pfeed nref vss vss sg13_hv_nmos w=20u l=2u ng=1 ; 10 uA, ten reference units
xbias_s pbias en pfeed vss sg13_hv_nmos w=2u l=0.45u ng=1 ; enable switch in deep triode
xbias_p pbias pbias vdd vdd sg13_hv_pmos w=8u l=1u ng=4 ; 10 uA diode, gm/ID near 8, 2u fingers set every PMOS ratio
xbias_off pbias en vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 ; turns the PMOS sources off when disabled

* Level-shifting followers
xsrcp ap pbias vdd vdd sg13_hv_pmos w=16u l=1u ng=8 ; 20 uA, VSD(sat) near 0.2 V leaves room for a 2.0 V input
xsrcn an pbias vdd vdd sg13_hv_pmos w=16u l=1u ng=8 ; as xsrcp
xrp ap sp vss rppd w=0.5u l=15u ; about 8 kOhm, with 1/gm of the follower it sets 0.7 mV per trim code
xrn an sn vss rppd w=0.5u l=15u ; as xrp
xfolp vss inp sp sp sg13_hv_pmos w=4u l=0.45u ng=1 ; own n-well, small gate: 0.7 fF on, 3.5 fF off
xfoln vss inn sn sn sg13_hv_pmos w=4u l=0.45u ng=1 ; as xfolp

* NMOS pair with mirror load
xtail_m tailsw nref vss vss sg13_hv_nmos w=80u l=2u ng=4 ; 40 uA, forty reference units
xtail_s tail en tailsw vss sg13_hv_nmos w=8u l=0.45u ng=2 ; enable switch, 15 mV drop
xpairp mir ap tail vss sg13_hv_nmos w=6u l=0.45u ng=2 ; 20 uA at 3.3 uA/um, gm/ID near 13
xpairn x an tail vss sg13_hv_nmos w=6u l=0.45u ng=2 ; as xpairp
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
xcsl_m ysw nload vss vss sg13_hv_nmos w=6u l=2u ng=3 ; three fingers of xcsl_d, so the sink equals the CS current
xcsl_s y en ysw vss sg13_hv_nmos w=4u l=0.45u ng=1 ; enable switch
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
* Code 32 balances the fixed 32 units on the n side, and each code above it lowers ap,
* which raises the threshold. The cascodes hold every unit drain near 0.6 V, so the
* bit currents match and the DAC capacitance stays off the follower outputs.
xdac_ref dcas pbias vdd vdd sg13_hv_pmos w=3u l=1u ng=1 ; 4 uA, 1.5 fingers of the bias diode for 0.7 mV per code
xdac_s dstack en dcas vss sg13_hv_nmos w=1u l=0.45u ng=1 ; enable switch
xdac_c dstack dstack dref vss sg13_hv_nmos w=2u l=0.45u ng=1 ; cascode gate one VGS above dref
xdac_d dref dref vss vss sg13_hv_nmos w=96u l=2u ng=96 ; 96 fingers, 42 nA in each 1u finger
xdac0 d0 dref vss vss sg13_hv_nmos w=1u l=2u ng=1 ; one unit
xdac1 d1 dref vss vss sg13_hv_nmos w=2u l=2u ng=2 ; two units
xdac2 d2 dref vss vss sg13_hv_nmos w=4u l=2u ng=4 ; four units
xdac3 d3 dref vss vss sg13_hv_nmos w=8u l=2u ng=8 ; eight units
xdac4 d4 dref vss vss sg13_hv_nmos w=16u l=2u ng=16 ; sixteen units
xdac5 d5 dref vss vss sg13_hv_nmos w=32u l=2u ng=32 ; 32 units
xdacn dn dref vss vss sg13_hv_nmos w=32u l=2u ng=32 ; 32 units, the code-32 balance
xsw0 dsump trim0 d0 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; bit switch, deep triode at 1.6 uA
xsw1 dsump trim1 d1 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; as xsw0
xsw2 dsump trim2 d2 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; as xsw0
xsw3 dsump trim3 d3 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; as xsw0
xsw4 dsump trim4 d4 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; as xsw0
xsw5 dsump trim5 d5 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; as xsw0
xswn dsumn en dn vss sg13_hv_nmos w=1u l=0.45u ng=1 ; matches xsw5
xcasp ap dstack dsump vss sg13_hv_nmos w=2u l=0.45u ng=1 ; cascode, same size as xdac_c
xcasn an dstack dsumn vss sg13_hv_nmos w=2u l=0.45u ng=1 ; as xcasp

.ends comparator
