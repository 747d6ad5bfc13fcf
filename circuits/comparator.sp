* Calibration comparator

.subckt comparator inp inn out en trim5 trim4 trim3 trim2 trim1 trim0 nref vdd vss

* Bias from the reference diode
xbias_n pfeed nref vss vss sg13_hv_nmos w=20u l=2u ng=1
xbias_s pbias en pfeed vss sg13_hv_nmos w=2u l=0.45u ng=1
xbias_p pbias pbias vdd vdd sg13_hv_pmos w=8u l=1u ng=4
xbias_off pbias en vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1

* Input level-shifting followers
xsrcp ap pbias vdd vdd sg13_hv_pmos w=16u l=1u ng=8
xsrcn an pbias vdd vdd sg13_hv_pmos w=16u l=1u ng=8
xrp ap sp vss rppd w=0.5u l=15u
xrn an sn vss rppd w=0.5u l=15u
xfolp vss inp sp sp sg13_hv_pmos w=4u l=0.45u ng=1
xfoln vss inn sn sn sg13_hv_pmos w=4u l=0.45u ng=1

* NMOS pair with mirror load
xtail_m tailsw nref vss vss sg13_hv_nmos w=80u l=2u ng=4
xtail_s tail en tailsw vss sg13_hv_nmos w=8u l=0.45u ng=2
xpairp mir ap tail vss sg13_hv_nmos w=6u l=0.45u ng=2
xpairn x an tail vss sg13_hv_nmos w=6u l=0.45u ng=2
xloadd mir mir vdd vdd sg13_hv_pmos w=6u l=0.45u ng=3
xloado x mir vdd vdd sg13_hv_pmos w=6u l=0.45u ng=3
xshunt x mir vss rppd w=0.5u l=57u
xmir_off mir en vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1
xx_off x en vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1

* Common-source stage
xcs y x vdd vdd sg13_hv_pmos w=6u l=0.45u ng=3
xcsl_m ysw nload vss vss sg13_hv_nmos w=6u l=2u ng=3
xcsl_s y en ysw vss sg13_hv_nmos w=4u l=0.45u ng=1
xcsl_r y vt vss rppd w=0.5u l=48u
xcsl_ref nstack mir vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
xcsl_c nstack nstack nload vss sg13_hv_nmos w=2u l=1u ng=1
xcsl_d nload nload vss vss sg13_hv_nmos w=2u l=2u ng=1
xy_off y en vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1

* Inverter trip replica
xrepn vt vt repsw vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xrepp vt vt vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1
xrep_s repsw en vss vss sg13_hv_nmos w=4u l=0.45u ng=1

* Output inverter
xinvn out y vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xinvp out y vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1

* Offset trim DAC
xdac_ref dcas pbias vdd vdd sg13_hv_pmos w=2u l=1u ng=1
xdac_s dstack en dcas vss sg13_hv_nmos w=1u l=0.45u ng=1
xdac_c dstack dstack dref vss sg13_hv_nmos w=2u l=0.45u ng=1
xdac_d dref dref vss vss sg13_hv_nmos w=96u l=2u ng=96
xdac0 d0 dref vss vss sg13_hv_nmos w=1u l=2u ng=1
xdac1 d1 dref vss vss sg13_hv_nmos w=2u l=2u ng=2
xdac2 d2 dref vss vss sg13_hv_nmos w=4u l=2u ng=4
xdac3 d3 dref vss vss sg13_hv_nmos w=8u l=2u ng=8
xdac4 d4 dref vss vss sg13_hv_nmos w=16u l=2u ng=16
xdac5 d5 dref vss vss sg13_hv_nmos w=32u l=2u ng=32
xdacn dn dref vss vss sg13_hv_nmos w=32u l=2u ng=32
xsw0 dsump trim0 d0 vss sg13_hv_nmos w=1u l=0.45u ng=1
xsw1 dsump trim1 d1 vss sg13_hv_nmos w=1u l=0.45u ng=1
xsw2 dsump trim2 d2 vss sg13_hv_nmos w=1u l=0.45u ng=1
xsw3 dsump trim3 d3 vss sg13_hv_nmos w=1u l=0.45u ng=1
xsw4 dsump trim4 d4 vss sg13_hv_nmos w=1u l=0.45u ng=1
xsw5 dsump trim5 d5 vss sg13_hv_nmos w=1u l=0.45u ng=1
xswn dsumn en dn vss sg13_hv_nmos w=1u l=0.45u ng=1
xcasp ap dstack dsump vss sg13_hv_nmos w=2u l=0.45u ng=1
xcasn an dstack dsumn vss sg13_hv_nmos w=2u l=0.45u ng=1

.ends comparator
