Comparator delay on the calibration ramp

.options method=gear reltol=1e-4 vntol=1e-7

* Supplies and reference
vsupply vdd 0 {vdd}
vlogic_supply vlogic 0 {vlogic}
iref vdd nref 1u
xref nref nref 0 0 sg13_hv_nmos w=2u l=2u ng=1

* Common mode, differential offset and ramp
* The ramp starts with a step of slope times 80 ns, so the filter node itself ramps in a
* straight line from 20 ns on and any kickback shows as a departure from that line.
vcmp cmp 0 dc 1.3
vcmn cmn 0 dc 1.3
voffp offp cmp dc 0
voffn offn cmn dc 0
vslope slope 0 dc 1e5
brampp srcp offp v = v(slope)*(time - 20n + 80n)*u(time - 20n)/2
brampn srcn offn v = -v(slope)*(time - 20n + 80n)*u(time - 20n)/2

* Filter outputs: 80 kOhm source and 1 pF per side
rsrcp srcp inp 80k
rsrcn srcn inn 80k
cfiltp inp 0 1p
cfiltn inn 0 1p

* Enable, either held or stepped at 20 ns with a 1 ns edge
venable enable 0 dc 1
vstep step 0 dc 0
ben en 0 v = {vdd}*(v(enable) + v(step)*((time - 20n)/1n*u(time - 20n)*u(21n - time) + u(time - 21n)))

* Trim code 32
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
save inp inn out ylogic vlogic vdd i(vmeas)
op
let half = v(vlogic)/2
set half = $&half

* Node ramp before the crossing
set tpre = 300e-9

* The model decks set delay_only: they read the delays at 1.3 V alone, so the other common modes
* and the enable and power-down cases are left out.
set common_modes = ( 1.3 0.37 2.0 )
if $?delay_only
  set common_modes = ( 1.3 )
end

foreach cm $common_modes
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

  * Supply current with the input held on the threshold, as during the offset trim
  let vp = $vth/2
  let vn = -$vth/2
  alter voffp dc = $&vp
  alter voffn dc = $&vn
  op
  let idd_ua = 1e6*i(vmeas)
  set idd_threshold = $&idd_ua

  foreach slope 1e5 5e5
    echo "ramp $slope V/s"
    let start = $vth - $slope*$tpre
    set start = $&start
    let vp = $start/2
    let vn = -$start/2
    alter voffp dc = $&vp
    alter voffn dc = $&vn
    alter vslope dc = $slope
    tran 50p 420n 0 100p

    * Delay from the node crossing its own threshold to the logic input switching
    let vdiff = v(inp) - v(inn)
    let tcross = -1
    let tout = -1
    meas tran tcross when vdiff = $vth rise=1 > /dev/null
    meas tran tout when v(ylogic) = $half rise=1 > /dev/null
    meas tran idd avg i(vmeas) from=100n to=300n > /dev/null
    if tcross gt 0 and tout gt tcross
      let delay = 1e9*(tout - tcross)
    else
      let delay = -1
      echo "measure failed at common mode $cm"
    end
    set delay_$slope = $&delay

    * Kickback: departure of the node from its straight line around the decision
    let kick_from = tcross - 50e-9
    let kick_to = tcross + 80e-9
    let lag = vdiff - ($start + $slope*(time - 20e-9))
    meas tran lag_before find lag at=$&kick_from > /dev/null
    let kick = lag - lag_before
    meas tran kick_max max kick from=$&kick_from to=$&kick_to > /dev/null
    meas tran kick_min min kick from=$&kick_from to=$&kick_to > /dev/null
    let kick_uv = 1e6*kick_max
    if -kick_min gt kick_max
      let kick_uv = -1e6*kick_min
    end
    set kick_$slope = $&kick_uv
    let idd_ua = 1e6*idd
    set idd_on = $&idd_ua
  end

  if $cm = 1.3
    echo vth_mv = $vth_mv
    echo delay_ns = $delay_1e5
    echo delay5_ns = $delay_5e5
    echo kick_uv = $kick_1e5
    echo kick5_uv = $kick_5e5
    echo idd_on_ua = $idd_on
    echo idd_threshold_ua = $idd_threshold
    set vth_typ = $vth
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

if $?delay_only
  echo "delays only: enable and power-down cases left out"
else
  echo "enable with the input 2 mV above the threshold"
  alter vcmp dc = 1.3
  alter vcmn dc = 1.3
  alter vslope dc = 0
  let vp = ($vth_typ + 0.002)/2
  let vn = -($vth_typ + 0.002)/2
  alter voffp dc = $&vp
  alter voffn dc = $&vn
  alter venable dc = 0
  alter vstep dc = 1
  tran 50p 400n 0 200p
  let tout = -1
  meas tran tout when v(ylogic) = $half rise=1 > /dev/null
  let enable_ns = 1e9*(tout - 20.5e-9)
  echo enable_ns = $&enable_ns

  echo "enable with the input 2 mV below the threshold"
  let vp = ($vth_typ - 0.002)/2
  let vn = -($vth_typ - 0.002)/2
  alter voffp dc = $&vp
  alter voffn dc = $&vn
  tran 50p 400n 0 200p
  let glitch = vecmax(v(ylogic))
  echo enable_glitch_v = $&glitch

  echo "powered down"
  alter vstep dc = 0
  tran 1n 400n
  meas tran idd avg i(vmeas) from=100n to=400n > /dev/null
  let idd_off = 1e9*idd
  let out_max = vecmax(v(out))
  echo idd_off_na = $&idd_off
  echo out_off_max_v = $&out_max
end
.endc
.end
