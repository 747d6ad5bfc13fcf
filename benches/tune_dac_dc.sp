Tune DAC code sweep into the core tail

* supplies and reference
vsupply vdd 0 {vdd}
iref vdd iref 1u
xbias iref nref ncas vdd 0 bias

* code from one swept source
vcode code 0 0
bcode5 code5 0 v = {vdd}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
bcode4 code4 0 v = {vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
bcode3 code3 0 v = {vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
bcode2 code2 0 v = {vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
bcode1 code1 0 v = {vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bcode0 code0 0 v = {vdd}*(floor(v(code)+0.5) - 2*floor((v(code)+0.5)/2))
vhalf half 0 0
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 0

xdac code5 code4 code3 code2 code1 code0 half band3 band2 band1 band0 nref ncas nbias vdd 0 tune_dac

* core tails, drains held at 1.0 V
xtailp drainp nbias 0 0 sg13_hv_nmos w=10u l=5u ng=2
xtailn drainn nbias 0 0 sg13_hv_nmos w=10u l=5u ng=2
vdrainp drainp 0 1.0
vdrainn drainn 0 1.0

.control
op
let high = v(vdd)
set vhigh = "$&high"
set worst_dnl = 0
set monotonic = 1

foreach band 0 1 2 3
  alter vband0 dc = 0
  alter vband1 dc = 0
  alter vband2 dc = 0
  alter vband3 dc = 0
  alter vband$band dc = $vhigh

  * sweep the code with the half cell off
  alter vhalf dc = 0
  dc vcode 0 63 1
  let tail = -i(vdrainp)
  let lsb = (tail[63] - tail[0])/63
  let steps = tail[1,63] - tail[0,62]
  let dnl = abs(steps/lsb - 1)
  let dnl_max = maximum(dnl)
  set lsb_value = "$&lsb"
  let step_min = minimum(steps)
  let i0 = tail[0]*1e9
  let i32 = tail[32]*1e9
  let i63 = tail[63]*1e9
  echo "i_code0_band$band = $&i0"
  echo "i_code32_band$band = $&i32"
  echo "i_code63_band$band = $&i63"
  echo "dnl_lsb_band$band = $&dnl_max"
  if step_min le 0
    set monotonic = 0
  end
  if dnl_max gt $worst_dnl
    set worst_dnl = "$&dnl_max"
  end

  * half cell at code 32
  alter vcode dc = 32
  op
  let off = i(vdrainp)
  set off_value = "$&off"
  alter vhalf dc = $vhigh
  op
  let half_step = ($off_value - i(vdrainp))/$lsb_value
  echo "half_step_lsb_band$band = $&half_step"
  alter vcode dc = 0
end

echo "dnl_lsb = $worst_dnl"
echo "monotonic = $monotonic"

* supply current, 5 MHz band, code 63 with the half cell on
alter vband0 dc = 0
alter vband1 dc = 0
alter vband2 dc = 0
alter vband3 dc = $vhigh
alter vcode dc = 63
alter vhalf dc = $vhigh
op
let supply = -i(vsupply)*1e6
let idd = supply - 1
echo "idd_dac_bias_ua = $&idd"
.endc
.end
