Comparator delay on the calibration ramp

.options method=gear reltol=1e-4 vntol=1e-7

* Supplies and reference
vsupply vdd 0 {vdd}
vlogic_supply vlogic 0 {vlogic}
iref vdd nref 1u
xref nref nref 0 0 sg13_hv_nmos w=2u l=2u ng=1

* Common mode, differential offset and ramp, slope in V/s
vcmp cmp 0 dc 1.3
vcmn cmn 0 dc 1.3
voffp offp cmp dc 0
voffn offn cmn dc 0
vslope slope 0 dc 1e5
brampp srcp offp v = v(slope)*(time - 20n)*u(time - 20n)/2
brampn srcn offn v = -v(slope)*(time - 20n)*u(time - 20n)/2

* Filter outputs: 80 kOhm source and 1 pF per side
rsrcp srcp inp 80k
rsrcn srcn inn 80k
cfiltp inp 0 1p
cfiltn inn 0 1p

* Enable and trim code 32
ven en 0 {vdd}
vtrim5 trim5 0 {vdd}
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* Comparator, level_down and one logic input
vmeas vdd vddc 0
xcomp inp inn out en trim5 trim4 trim3 trim2 trim1 trim0 nref vddc 0 comparator
xdown out ylogic vlogic vdd 0 level_down
xload yload ylogic vlogic 0 sg13g2_buf_2

.control
set num_threads=1
save inp inn out ylogic vlogic i(vmeas)

* Time the node takes to ramp from the start offset to the threshold
set tpre = 300e-9

foreach cm 1.3 0.37 2.0
  echo "common mode $cm V: static threshold by bisection"
  alter vcmp dc = $cm
  alter vcmn dc = $cm
  alter vslope dc = 0
  set lo = -0.05
  set hi = 0.05
  repeat 26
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
  let vth = ($lo + $hi)/2
  set vth = $&vth
  let vth_mv = 1e3*$vth
  set vth_mv = $&vth_mv
  echo "threshold $vth_mv mV"

  foreach slope 1e5 5e5
    echo "ramp $slope V/s"
    let start = $vth - $slope*$tpre
    let vp = start/2
    let vn = -start/2
    alter voffp dc = $&vp
    alter voffn dc = $&vn
    alter vslope dc = $slope
    tran 50p 480n 0 100p
    let vdiff = v(inp) - v(inn)
    let half = v(vlogic)[0]/2
    let tcross = -1
    let tout = -1
    meas tran tcross when vdiff = $vth rise=1 > /dev/null
    meas tran tout when v(ylogic) = $&half rise=1 > /dev/null
    meas tran idd avg i(vmeas) from=100n to=300n > /dev/null
    if tcross gt 0 and tout gt tcross
      let delay = 1e9*(tout - tcross)
    else
      let delay = -1
      echo "measure failed at common mode $cm"
    end
    set delay_$slope = $&delay
    let idd_ua = 1e6*idd
    set idd_on = $&idd_ua
  end

  if $cm = 1.3
    echo vth_mv = $vth_mv
    echo delay_ns = $delay_1e5
    echo delay5_ns = $delay_5e5
    echo idd_on_ua = $idd_on
  end
  if $cm = 0.37
    echo delay_cmlo_ns = $delay_1e5
    echo delay5_cmlo_ns = $delay_5e5
  end
  if $cm = 2.0
    echo delay_cmhi_ns = $delay_1e5
    echo delay5_cmhi_ns = $delay_5e5
  end
end

echo "powered down"
alter ven dc = 0
alter vslope dc = 0
alter vcmp dc = 1.3
alter vcmn dc = 1.3
alter voffp dc = 0
alter voffn dc = 0
tran 1n 400n
meas tran idd avg i(vmeas) from=100n to=400n > /dev/null
let idd_off = 1e9*idd
let out_max = vecmax(v(out))
echo idd_off_na = $&idd_off
echo out_off_max_v = $&out_max
.endc
.end
