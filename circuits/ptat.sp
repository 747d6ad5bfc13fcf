* PTAT reference current

.subckt ptat nref ncas vdd vss

* weak-inversion pair
* Both bulks sit on VSS, so the resistor carries UT*ln(8), 54 mV at 27 C, and an offset
* between the pair's thresholds enters divided by n. The pair's mismatch is a constant voltage
* that the search cannot trim out of the slope, so the pair is sized for it.
xm1 na na vss vss sg13_hv_nmos w=48u l=1.2u ng=4 ; one unit, 12.5 nA per square at 0.5 uA, deep in weak inversion
xm2 d2 na src vss sg13_hv_nmos w=384u l=1.2u ng=32 ; eight units, K = 8; with xm1 0.98 mV sigma of VT difference
xr src vss vss rppd w=0.5u l=216u ; 110 kOhm, 0.5 uA a branch and 1.0 uA out at typical, 27 C
xmc2 nb vcn d2 vss sg13_hv_nmos w=20u l=1u ng=2 ; cascode, 25 nA per square, holds xm2's drain at xm1's gate

* PMOS mirror
* A threshold offset between xm3 and xm4 changes the current ratio by gm/ID times the offset,
* and gm/ID falls with temperature, so the offset bends the slope as the pair's does. The mirror
* therefore runs in strong inversion, where gm/ID is low, with 32 um2 a device; larger devices
* slowed the mirror gate and the start-up.
xm3 s3 nb vdd vdd sg13_hv_pmos w=4u l=8u ng=1 ; 1 uA per square, strong inversion
xmc3 nb vcp s3 vdd sg13_hv_pmos w=10u l=1u ng=1 ; cascode, gate of xm3 taken from its drain
xm4 s4 nb vdd vdd sg13_hv_pmos w=4u l=8u ng=1 ; as xm3, feeds the xm1 diode
xmc4 na vcp s4 vdd sg13_hv_pmos w=10u l=1u ng=1 ; as xmc3

* NMOS cascode bias
* vcn is one xm1 and one xmc2 gate-source voltage at the same densities, so xm2's drain sits
* at xm1's drain and the pair's DIBL differs only by the PTAT drop across xr.
xpn vcn nb vdd vdd sg13_hv_pmos w=1u l=8u ng=1 ; xm3 at a quarter, 0.125 uA
xbn2 vcn vcn bn vss sg13_hv_nmos w=5u l=1u ng=1 ; xmc2 at a quarter
xbn1 bn bn vss vss sg13_hv_nmos w=12u l=1.2u ng=1 ; xm1 at a quarter

* PMOS cascode bias
* xbp copies the cascodes' gate-source voltage and xbs, in triode above it, puts 0.31 to 0.51 V
* across the mirror devices from the slow to the fast corner, above their overdrive.
xbs vsp vcp vdd vdd sg13_hv_pmos w=1u l=30u ng=1 ; long, in triode
xbp vcp vcp vsp vdd sg13_hv_pmos w=2.5u l=1u ng=1 ; xmc3 at a quarter
xnp vcp na vss vss sg13_hv_nmos w=12u l=1.2u ng=1 ; xm1 at a quarter, 0.125 uA

* output into the reference diode
xm5 s5 nb vdd vdd sg13_hv_pmos w=8u l=8u ng=2 ; twice xm3, 1 uA, two fingers of xm3's size
xmc5 feed vcp s5 vdd sg13_hv_pmos w=20u l=1u ng=2 ; twice xmc3
* The ptat benches read the output current at this zero-volt probe.
vfeed feed probe 0
xcas probe ncas nref vss sg13_hv_nmos w=2u l=2u ng=1 ; as in bias, ncas one cascode VGS above nref
xfilter probe vdd ncas vss sg13_hv_nmos w=1u l=10u ng=1 ; as in bias, always on, tens of kOhm
xref nref nref vss vss sg13_hv_nmos w=6u l=6u ng=1 ; reference diode as in bias, so every nref mirror copies it unchanged

* start-up
* The capacitor lifts ready with every rise of VDDA, from 0 V or from a dip. ready then pulls the
* mirror gate and vcp low until current reaches the xm1 diode, whose copy xsn empties ready
* and holds it at VSS. Nothing pulls ready up in steady state, so the start-up draws only leakage.
xcready vdd ready cap_cmim w=8u l=8u ; about 100 fF, several times the load on ready
xsn ready na vss vss sg13_hv_nmos w=12u l=1.2u ng=1 ; xm1 at a quarter, sinks up to 0.125 uA and empties ready within about 1 us
xkick1 nb ready kick vss sg13_hv_nmos w=1u l=1u ng=1 ; pulls the mirror gate low
xkick2 vcp ready kick vss sg13_hv_nmos w=1u l=1u ng=1 ; opens the PMOS cascodes
* The ptat_start bench reads the start-up current at this zero-volt probe.
vkick kick vss 0

.ends ptat
