* Core alone, frequency response at the 1 MHz band's mid-code current
* The core's outputs carry the comparator as drawn in circuits/comparator.sp, powered down with
* its trim at code 32 as after DONE, and the rated load; the estimated routes are left out.

.include $ROOT/circuits/comparator.sp

Vdd vdd 0 {vdd}
Vref_supply ref_supply 0 {vdd}

* tail bias, 1 MHz band at mid code
Itail ref_supply nbias 0.558u
XMdiode nbias nbias 0 0 sg13_hv_nmos w=10u l=5u ng=2

* differential input through 1 kOhm per pin
Vinp srcp 0 dc {0.9*vdd} ac 0.5
Vinn srcn 0 dc {0.9*vdd} ac 0.5 180
Rinp srcp inp 1k
Rinn srcn inn 1k

XCore inp inn outp outn nbias vdd 0 core

* comparator powered down, trim code 32, on a 1 uA reference diode as in circuits/bias.sp
Iref ref_supply nref 1u
XMref nref nref 0 0 sg13_hv_nmos w=6u l=6u ng=1
Vtrim5 trim5 0 {vdd}
XComp outp outn comp_out 0 trim5 0 0 0 0 0 nref vdd 0 comparator

* rated load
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
