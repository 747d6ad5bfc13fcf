Comparator offset trim

* Supplies and reference
vsupply vdd 0 {vdd}
vlogic_supply vlogic 0 {vlogic}
iref vdd nref 1u
xref nref nref 0 0 sg13_hv_nmos w=2u l=2u ng=1

* Both filter outputs on one tap, split by the bisection
vcm cm 0 dc 1.3
voffp srcp cm dc 0
voffn srcn cm dc 0
rsrcp srcp inp 80k
rsrcn srcn inn 80k
cfiltp inp 0 1p
cfiltn inn 0 1p

* Enable and trim bits, set by the sweep and stepped from code 31 to 32 in the transient
ven en 0 {vdd}
vtrim5 trim5 0 dc 0 pwl(0 0 20n 0 21n {vdd})
vtrim4 trim4 0 dc 0 pwl(0 {vdd} 20n {vdd} 21n 0)
vtrim3 trim3 0 dc 0 pwl(0 {vdd} 20n {vdd} 21n 0)
vtrim2 trim2 0 dc 0 pwl(0 {vdd} 20n {vdd} 21n 0)
vtrim1 trim1 0 dc 0 pwl(0 {vdd} 20n {vdd} 21n 0)
vtrim0 trim0 0 dc 0 pwl(0 {vdd} 20n {vdd} 21n 0)

* Comparator, level_down and one logic input
xcomp inp inn out en trim5 trim4 trim3 trim2 trim1 trim0 nref vdd 0 comparator
xdown out ylogic vlogic vdd 0 level_down
xload yload ylogic vlogic 0 sg13g2_buf_2

.control
set num_threads=1
save ylogic vlogic vdd
op
let supply = v(vdd)
set supply = $&supply

* Threshold of every code by bisection of the differential input
set code = 0
set previous = 0
set step_max = 0
set step_min = 1
repeat 64
  let bits = $code
  foreach bit 0 1 2 3 4 5
    let level = $supply*(bits - 2*floor(bits/2))
    alter vtrim$bit dc = $&level
    let bits = floor(bits/2)
  end
  set lo = -0.04
  set hi = 0.04
  repeat 24
    let mid = ($lo + $hi)/2
    set mid = $&mid
    let vp = $mid/2
    let vn = -$mid/2
    alter voffp dc = $&vp
    alter voffn dc = $&vn
    op
    let high = v(ylogic) gt v(vlogic)/2
    if high
      set hi = $mid
    else
      set lo = $mid
    end
  end
  let threshold = 500*($lo + $hi)
  set threshold = $&threshold
  echo "code $code threshold $threshold mV"
  if $code = 0
    set vth0 = $threshold
  else
    let step = $threshold - $previous
    if step gt $step_max
      set step_max = $&step
    end
    if step lt $step_min
      set step_min = $&step
    end
  end
  if $code = 31
    set vth31 = $threshold
  end
  if $code = 32
    set vth32 = $threshold
  end
  set previous = $threshold
  let next = $code + 1
  set code = $&next
end

let range = $previous - $vth0
echo vth_code0_mv = $vth0
echo vth_code32_mv = $vth32
echo vth_code63_mv = $previous
echo trim_range_mv = $&range
echo trim_step_max_mv = $step_max
echo trim_step_min_mv = $step_min

echo "settling from code 31 to 32, input half a step below the code-32 threshold"
let vd = ($vth31 + $vth32)/2000
let vp = vd/2
let vn = -vd/2
alter voffp dc = $&vp
alter voffn dc = $&vn
tran 100p 400n 0 1n
let half = v(vlogic)[0]/2
set half = $&half
let tlast = -1
meas tran tlast when v(ylogic) = $half fall=last > /dev/null
let settle_low = 1e9*(tlast - 20e-9)
set settle_low = $&settle_low

echo "settling from code 31 to 32, input a quarter step above the code-32 threshold"
let vd = (1.25*$vth32 - 0.25*$vth31)/1000
let vp = vd/2
let vn = -vd/2
alter voffp dc = $&vp
alter voffn dc = $&vn
tran 100p 400n 0 1n
let tlast = 20e-9
meas tran tlast when v(ylogic) = $half rise=last > /dev/null
let settle_high = 1e9*(tlast - 20e-9)

echo trim_settle_low_ns = $settle_low
echo trim_settle_high_ns = $&settle_high
.endc
.end
