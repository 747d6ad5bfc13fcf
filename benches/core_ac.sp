* Core frequency response at the 1 MHz band's mid-code current
* A bench diode matched to the tail sinks sets the typical mid-code current, so the
* response shows the core's own shape before any calibration.

Vdd vdd 0 {vdd}
Vref_supply ref_supply 0 {vdd}
Iref ref_supply iref 1u
XBias iref nref ncas vdd 0 bias

* tail bias, 1 MHz band at mid code
Itail ref_supply nbias 0.558u
XMdiode nbias nbias 0 0 sg13_hv_nmos w=10u l=5u ng=2

* differential input through 1 kOhm per pin
Vinp srcp 0 dc {0.9*vdd} ac 0.5
Vinn srcn 0 dc {0.9*vdd} ac 0.5 180
Rinp srcp inp 1k
Rinn srcn inn 1k

* core with the comparator off and the rated load
XCore inp inn outp outn nbias vdd 0 core
XComp outp outn comp 0 0 0 0 0 0 0 nref vdd 0 comparator
Cloadp outp 0 0.5p
Cloadn outn 0 0.5p

.option noopiter
.control
op
ac dec 40 10k 50meg
let gain = mag(v(outp) - v(outn))
let gain_db = db(gain / gain[0])
meas ac top max gain_db
meas ac core_fc_hz when gain_db=-3.0103 fall=1
let core_peaking_db = top
echo "peaking_db = $&core_peaking_db"
echo "fc_hz = $&core_fc_hz"
.endc
.end
