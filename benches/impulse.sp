* Core impulse response at codes 0 and 63
* Two copies of core, bias and tune_dac run side by side, one at each end of the code range.

Vdd vdd 0 {vdd}
Vref_supply ref_supply 0 {vdd}
Vhigh high 0 {vdd}

* 50 mV, 10 ns differential impulse through 1 kOhm per pin
Vcm cm 0 {0.9*vdd}
Vp srcp cm pwl(0 0 200n 0 201n 50m 211n 50m 212n 0)
Vn srcn cm pwl(0 0 200n 0 201n -50m 211n -50m 212n 0)
Rp0 srcp inp0 1k
Rn0 srcn inn0 1k
Rp63 srcp inp63 1k
Rn63 srcn inn63 1k

* code 0, 1 MHz band
Iref0 ref_supply iref0 1u
XBias0 iref0 nref0 ncas0 vdd 0 bias
XDac0 0 0 0 0 0 0 0 0 high 0 0 nref0 ncas0 nbias0 vdd 0 tune_dac
XCore0 inp0 inn0 outp0 outn0 nbias0 vdd 0 core
XComp0 outp0 outn0 comp0 0 0 0 0 0 0 0 nref0 vdd 0 comparator
Cloadp0 outp0 0 0.5p
Cloadn0 outn0 0 0.5p

* code 63, 1 MHz band
Iref63 ref_supply iref63 1u
XBias63 iref63 nref63 ncas63 vdd 0 bias
XDac63 high high high high high high 0 0 high 0 0 nref63 ncas63 nbias63 vdd 0 tune_dac
XCore63 inp63 inn63 outp63 outn63 nbias63 vdd 0 core
XComp63 outp63 outn63 comp63 0 0 0 0 0 0 0 nref63 vdd 0 comparator
Cloadp63 outp63 0 0.5p
Cloadn63 outn63 0 0.5p

.option method=gear reltol=1e-4 noopiter
.control
save v(outp0) v(outn0) v(outp63) v(outn63)
tran 5n 32u

* late ringing, 20 to 30 cutoff periods after the impulse, over the peak
let d0 = v(outp0) - v(outn0)
let d63 = v(outp63) - v(outn63)
meas tran final0 avg d0 from=31u to=32u
meas tran final63 avg d63 from=31u to=32u
let e0 = abs(d0 - final0)
let e63 = abs(d63 - final63)
meas tran peak0 max e0 from=200n to=32u
meas tran peak63 max e63 from=200n to=32u
meas tran late0 max e0 from=20.2u to=30.2u
meas tran late63 max e63 from=20.2u to=30.2u
let ratio0 = late0 / peak0
let ratio63 = late63 / peak63
echo "ring_ratio = $&ratio0"
echo "ring_ratio = $&ratio63"
.endc
.end
