Level shifter delays

* Supplies, one ammeter per block
vsupply vdd 0 {vdd}
vlogic_supply vlogic 0 {vlogic}
vmeas_up vdd vdd_up 0
vmeas_down vdd vdd_down 0
vmeas_upl vlogic vlogic_up 0

* Logic edge through a kit buffer, as from the calibration logic
vstim stim 0 pulse(0 {vlogic} 20n 100p 100p 40n 100n)
xdrive a_up stim vlogic 0 sg13g2_buf_2

* level_up loaded by transmission-gate gates at a tap
xup a_up y_up y_up_b vlogic_up vdd_up 0 level_up
vtap tap 0 1.5
xgate_n tap y_up tap 0 sg13_hv_nmos w=20u l=0.45u ng=4
xgate_p tap y_up_b tap vdd sg13_hv_pmos w=40u l=0.45u ng=8

* VDDA edge from an inverter like the comparator output
vstim_hv stim_hv 0 pulse({vdd} 0 20n 200p 200p 40n 100n)
xdrive_n a_down stim_hv 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
xdrive_p a_down stim_hv vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1

* level_down into one logic input
xdown a_down y_down vlogic vdd_down 0 level_down
xload y_load y_down vlogic 0 sg13g2_buf_2

* level_up with VLOGIC off: VDDA ramped, the input from an unpowered kit buffer
vsupply_va vdd_va 0 pwl(0 0 20n {vdd})
xdrive_va a_va 0 0 0 sg13g2_buf_2
xup_va a_va y_va y_va_b 0 vdd_va 0 level_up

* level_up with VDDA off: VLOGIC ramped, the input low
vlogic_vd vlogic_vd 0 pwl(0 0 20n {vlogic})
vmeas_vd vdd_vd 0 0
xdrive_vd a_vd 0 vlogic_vd 0 sg13g2_buf_2
xup_vd a_vd y_vd y_vd_b vlogic_vd vdd_vd 0 level_up

.control
set num_threads=1
save a_up y_up y_up_b a_down y_down vdd vlogic i(vmeas_up) i(vmeas_down) i(vmeas_upl) y_va y_va_b i(vsupply_va) i(vmeas_vd)
* A 25 ps step limit gives every delay within 2 ps of a 5 ps limit in a fifth of the time.
tran 5p 100n 0 25p
let half_low = v(vlogic)[0]/2
let half_high = v(vdd)[0]/2
meas tran t_a_rise when v(a_up) = $&half_low rise=1 > /dev/null
meas tran t_a_fall when v(a_up) = $&half_low fall=1 > /dev/null
meas tran t_y_rise when v(y_up) = $&half_high rise=1 > /dev/null
meas tran t_y_fall when v(y_up) = $&half_high fall=1 > /dev/null
meas tran t_yb_fall when v(y_up_b) = $&half_high fall=1 > /dev/null
meas tran t_yb_rise when v(y_up_b) = $&half_high rise=1 > /dev/null
meas tran t_d_rise when v(a_down) = $&half_high rise=1 > /dev/null
meas tran t_d_fall when v(a_down) = $&half_high fall=1 > /dev/null
meas tran t_dy_rise when v(y_down) = $&half_low rise=1 > /dev/null
meas tran t_dy_fall when v(y_down) = $&half_low fall=1 > /dev/null
meas tran i_up avg i(vmeas_up) from=80n to=99n > /dev/null
meas tran i_upl avg i(vmeas_upl) from=80n to=99n > /dev/null
meas tran i_down avg i(vmeas_down) from=80n to=99n > /dev/null
meas tran i_va avg i(vsupply_va) from=80n to=99n > /dev/null
meas tran y_va_v avg v(y_va) from=80n to=99n > /dev/null
meas tran y_va_b_v avg v(y_va_b) from=80n to=99n > /dev/null
meas tran i_vd avg i(vmeas_vd) from=80n to=99n > /dev/null

let up_rise_ns = 1e9*(t_y_rise - t_a_rise)
let up_fall_ns = 1e9*(t_y_fall - t_a_fall)
let upb_fall_ns = 1e9*(t_yb_fall - t_a_rise)
let upb_rise_ns = 1e9*(t_yb_rise - t_a_fall)
let down_rise_ns = 1e9*(t_dy_rise - t_d_rise)
let down_fall_ns = 1e9*(t_dy_fall - t_d_fall)
let up_idd_na = 1e9*(i_up + i_upl)
let down_idd_na = 1e9*i_down
let up_vlogic_off_na = -1e9*i_va
let up_vdda_off_na = 1e9*i_vd
echo up_rise_ns = $&up_rise_ns
echo up_fall_ns = $&up_fall_ns
echo upb_fall_ns = $&upb_fall_ns
echo upb_rise_ns = $&upb_rise_ns
echo down_rise_ns = $&down_rise_ns
echo down_fall_ns = $&down_fall_ns
echo up_idd_na = $&up_idd_na
echo down_idd_na = $&down_idd_na
echo up_vlogic_off_na = $&up_vlogic_off_na
echo up_vlogic_off_y_v = $&y_va_v
echo up_vlogic_off_y_b_v = $&y_va_b_v
echo up_vdda_off_na = $&up_vdda_off_na
.endc
.end
