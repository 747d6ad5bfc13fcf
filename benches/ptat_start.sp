PTAT reference start-up

* VDDA rises from 0 V in 1 us, falls to 0 V for 20 us and returns, then dips to 1.5 V for
* 10 us and returns; every edge takes 1 us. For each case the bench prints the time from
* the supply's return to its full value until the nref current stays within 1% of its value
* at the end of the case, and the start-up devices' current there.

.include $ROOT/circuits/ptat.sp

vsupply vdd 0 pwl(0 0 1u {vdd} 60u {vdd} 61u 0 81u 0 82u {vdd} 140u {vdd} 141u 1.5 151u 1.5 152u {vdd} 200u {vdd})
xptat nref ncas vdd 0 ptat

* the cascoded copy of bias_op as load
xbottom bottom nref 0 0 sg13_hv_nmos w=2u l=2u ng=1
xcascode cascode ncas bottom 0 sg13_hv_nmos w=2u l=2u ng=1
vcascode cascode 0 2.0

.options method=gear
.save v(vdd) v(xptat.ready) i(vsupply) i(v.xptat.vfeed) i(v.xptat.vkick)

.control
echo "ptat_start: transient, 200 us"
tran 10n 200u 0 10n
let nref_ua = i(v.xptat.vfeed)*1e6
let kick_na = i(v.xptat.vkick)*1e9
let vdda_ua = -i(vsupply)*1e6

* power-up: valid at 1 us, end at 59 us
meas tran final_power_up find nref_ua at=59u
let error_power_up = abs(nref_ua/final_power_up - 1)
meas tran last_power_up when error_power_up=0.01 cross=last from=1u to=59u
meas tran kick_power_up_na find kick_na at=59u
let settle_power_up_us = (last_power_up - 1u)*1e6

* power cycle: valid at 82 us, end at 139 us
meas tran final_cycle find nref_ua at=139u
let error_cycle = abs(nref_ua/final_cycle - 1)
meas tran last_cycle when error_cycle=0.01 cross=last from=82u to=139u
meas tran kick_cycle_na find kick_na at=139u
let settle_cycle_us = (last_cycle - 82u)*1e6

* dip to 1.5 V: valid at 152 us, end at 199 us
meas tran final_dip find nref_ua at=199u
let error_dip = abs(nref_ua/final_dip - 1)
meas tran last_dip when error_dip=0.01 cross=last from=152u to=199u
meas tran kick_dip_na find kick_na at=199u
meas tran vdda_end_ua find vdda_ua at=199u
meas tran dip_low_ua find nref_ua at=150u
let settle_dip_us = (last_dip - 152u)*1e6

let worst_settle_us = vecmax(settle_power_up_us)
if settle_cycle_us gt worst_settle_us
  let worst_settle_us = settle_cycle_us
end
if settle_dip_us gt worst_settle_us
  let worst_settle_us = settle_dip_us
end

echo "nref_power_up_ua = $&final_power_up"
echo "settle_power_up_us = $&settle_power_up_us"
echo "kick_power_up_na = $&kick_power_up_na"
echo "nref_cycle_ua = $&final_cycle"
echo "settle_cycle_us = $&settle_cycle_us"
echo "kick_cycle_na = $&kick_cycle_na"
echo "nref_dip_ua = $&final_dip"
echo "nref_in_dip_ua = $&dip_low_ua"
echo "settle_dip_us = $&settle_dip_us"
echo "kick_dip_na = $&kick_dip_na"
echo "vdda_end_ua = $&vdda_end_ua"
echo "worst_settle_us = $&worst_settle_us"
.endc
.end
