Input select switching on the real taps

.include $ROOT/circuits/input_select.sp
.param edge=200p
vsupply vdd 0 {vdd}

* taps
xdivider vdd lo hi bh bl bh5 bl5 vdd 0 divider

* pins at the input common mode with 100 mV across them
vpin_p pin_p 0 {0.9*vdd + 0.05}
vpin_n pin_n 0 {0.9*vdd - 0.05}

* controls: pins, zero at 100 ns, rest at 200 ns, step at 300 ns and 600 ns, 5 MHz taps from 500 ns
vcal cal 0 pwl(0 0 100n 0 {100n+edge} {vdd})
vcal_b cal_b 0 pwl(0 {vdd} 100n {vdd} {100n+edge} 0)
vzero zero 0 pwl(0 0 100n 0 {100n+edge} {vdd} 200n {vdd} {200n+edge} 0)
vzero_b zero_b 0 pwl(0 {vdd} 100n {vdd} {100n+edge} 0 200n 0 {200n+edge} {vdd})
vstep step 0 pwl(0 0 300n 0 {300n+edge} {vdd} 400n {vdd} {400n+edge} 0 600n 0 {600n+edge} {vdd})
vstep_b step_b 0 pwl(0 {vdd} 300n {vdd} {300n+edge} 0 400n 0 {400n+edge} {vdd} 600n {vdd} {600n+edge} 0)
vb5 b5 0 pwl(0 0 500n 0 {500n+edge} {vdd})
vb5_b b5_b 0 pwl(0 {vdd} 500n {vdd} {500n+edge} 0)

xselect pin_p pin_n lo hi bh bl bh5 bl5 inp inn cal cal_b zero zero_b step step_b b5 b5_b vdd 0
+ input_select

* filter input load
cloadp inp 0 50f
cloadn inn 0 50f

.options method=gear reltol=1e-4
.save v(inp) v(inn) v(lo) v(hi) v(bh) v(bl) v(bh5) v(bl5)

.control
tran 5p 700n 0 10p

* levels before and after each edge
let difference = v(inp) - v(inn)
meas tran pins find difference at=95n
meas tran zero find difference at=195n
meas tran rest find difference at=295n
meas tran released find difference at=395n
meas tran rest5 find difference at=595n
meas tran released5 find difference at=695n
let pins_mv = pins*1e3
let zero_uv = zero*1e6
let step_mv = (released - rest)*1e3
let step5_mv = (released5 - rest5)*1e3
print pins_mv zero_uv step_mv step5_mv

* tap difference that the step should reproduce
let taps = v(hi) - v(bl) - v(lo) + v(bh)
let taps5 = v(hi) - v(bl5) - v(lo) + v(bh5)
meas tran taps_step find taps at=395n
meas tran taps_step5 find taps5 at=695n
let taps_step_mv = taps_step*1e3
let taps_step5_mv = taps_step5*1e3
print taps_step_mv taps_step5_mv

* delay to half the step and settling to 0.1 mV, from the middle of the release edge
foreach edge_start 300 600
  set taps = ""
  if $edge_start = 600
    set taps = "5"
  end
  let start = $edge_start*1e-9 + 100e-12
  let stop = start + 95e-9
  let window = (time gt start) * (time lt stop)
  meas tran final_p find v(inp) at=$&stop
  meas tran final_n find v(inn) at=$&stop
  let middle = (final_p - final_n + rest)/2
  meas tran crossing when difference=$&middle rise=1 from=$&start
  let delay_ps = (crossing - start)*1e12
  let late_diff = window * (abs(difference - final_p + final_n) gt 1e-4)
  let late_p = window * (abs(v(inp) - final_p) gt 1e-4)
  let late_n = window * (abs(v(inn) - final_n) gt 1e-4)
  let settle_ns = (maximum(late_diff*time) - start)*1e9
  let settle_p_ns = (maximum(late_p*time) - start)*1e9
  let settle_n_ns = (maximum(late_n*time) - start)*1e9
  echo "delay_ps$taps = $&delay_ps"
  echo "settle_diff_ns$taps = $&settle_ns"
  echo "settle_inp_ns$taps = $&settle_p_ns"
  echo "settle_inn_ns$taps = $&settle_n_ns"
end
.endc
.end
