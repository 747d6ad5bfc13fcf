Divider taps, string current and tap resistance

vsupply vdd 0 {vdd}
venable en 0 {vdd}
xdivider en lo hi bh bl bh5 bl5 vdd 0 divider

* probe currents for the tap resistance
iprobe_lo 0 lo 0
iprobe_hi 0 hi 0
iprobe_bh 0 bh 0
iprobe_bl 0 bl 0
iprobe_bh5 0 bh5 0
iprobe_bl5 0 bl5 0

.control
op
let supply = v(vdd)
let lo_fraction = v(lo)/supply
let hi_fraction = v(hi)/supply
let bh_fraction = v(bh)/supply
let bl_fraction = v(bl)/supply
let bh5_fraction = v(bh5)/supply
let bl5_fraction = v(bl5)/supply
let step_fraction = (v(hi) - v(lo))/supply
let f = (v(bh) - v(lo))/(2*(v(hi) - v(lo)))
let f5 = (v(bh5) - v(lo))/(2*(v(hi) - v(lo)))
let inn_step_fraction = (v(bh) - v(bl))/supply
let inn_step5_fraction = (v(bh5) - v(bl5))/supply
let string_on_ua = -i(vsupply)*1e6
print lo_fraction hi_fraction bh_fraction bl_fraction bh5_fraction bl5_fraction
print step_fraction inn_step_fraction inn_step5_fraction f f5 string_on_ua

* tap source resistance from a 10 uA probe
foreach tap lo hi bh bl bh5 bl5
  let before = v($tap)
  set before_value = "$&before"
  alter iprobe_$tap dc = 10u
  op
  let r_kohm = (v($tap) - $before_value)/10u/1e3
  echo "r_kohm_$tap = $&r_kohm"
  alter iprobe_$tap dc = 0
  op
end

* string current with the divider disabled
alter venable dc = 0
op
let string_off_na = -i(vsupply)*1e9
let lo_off = v(lo)
print string_off_na lo_off
.endc
.end
