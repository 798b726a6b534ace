ota block bench

vsupply vdd 0 {vdd}
vsense vdd vdd_ota 0

* vbp from the reference diode
xbias vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
iref vbp 0 0.3u

* enable and inputs
venable enable_source step {vdd}
vstep step 0 pwl(0 0 5u 0 5.1u {vdd})
renable enable_source en 5k
vinp inp_source 0 dc 0.4 ac 1
rinp inp_source inp 5k

xdut vdd_ota 0 en vbp inp inn out ota

* gate of mldo and its copies
cload out 0 0.5p

* inn is servoed to inp plus the error of out against vdd less vdrop, through a pole
* near 1e-10 hz, so the operating point sits at the chosen vx and the ac sweep from
* 0.1 hz sees the open loop
vdrop vdd target dc 0.95
bservo servo 0 v = v(inp) + v(out) - v(target)
rservo servo inn 1g
cservo inn 0 1

* the core pull-ups on vx and vbp while en is low
bpullout out vdd i = v(en) < 0.5 * v(vdd) ? (v(out) - v(vdd)) / 10k : 0
bpullbias vbp vdd i = v(en) < 0.5 * v(vdd) ? (v(vbp) - v(vdd)) / 10k : 0

.control
save vdd out inp inn target xdut.gate2 vsense#branch

* worst cases are kept in variables, because vectors stay with their own plot
set gain_db = 1e3
set ugf_hz = 1e12
set pm_deg = 1e3
set offset_mv = 0

foreach cm 0.40 0.58 0.62
  if $cm < 0.5
    set tag = cm040
  else
    if $cm < 0.6
      set tag = cm058
    else
      set tag = cm062
    end
  end
  alter vinp dc = $cm

  * operating point at the typical vx
  alter vdrop dc = 0.95
  op
  let gate2_run = v(xdut.gate2)
  let idd = i(vsense) * 1e6
  let offset = (v(inp) - v(inn)) * 1e3
  let out_level = v(out)
  echo "out_v_$tag = $&out_level"
  echo "offset_mv_$tag = $&offset"
  echo "idd_ua_$tag = $&idd"
  echo "gate2_run_v_$tag = $&gate2_run"
  if abs(offset) > abs($offset_mv)
    set offset_mv = "$&offset"
  end
  if $cm < 0.5
    let cc_run = out_level - gate2_run
    set gate2_run_v = "$&gate2_run"
    set cc_run_v = "$&cc_run"
    set idd_ua = "$&idd"
  end

  * open loop at the typical vx
  ac dec 10 0.1 1g
  let phase = 180 / pi * cph(v(out))
  let gain = vdb(out)[0]
  let ugf = -1
  let phase_ugf = -999
  meas ac ugf when vdb(out)=0
  meas ac phase_ugf find phase when vdb(out)=0
  let pm = 180 + phase_ugf
  if ugf < 0
    echo error: no unity-gain crossing at $cm V
    let pm = -999
  end
  echo "gain_db_$tag = $&gain"
  echo "ugf_hz_$tag = $&ugf"
  echo "pm_deg_$tag = $&pm"
  if gain < $gain_db
    set gain_db = "$&gain"
  end
  if ugf < $ugf_hz
    set ugf_hz = "$&ugf"
  end
  if pm < $pm_deg
    set pm_deg = "$&pm"
  end

  * gain at both ends of the vx range
  foreach drop 1.2 0.5
    alter vdrop dc = $drop
    ac dec 10 0.1 1
    let gain = vdb(out)[0]
    if $drop > 1
      echo "gain_vxlow_db_$tag = $&gain"
    else
      echo "gain_vxhigh_db_$tag = $&gain"
    end
    if gain < $gain_db
      set gain_db = "$&gain"
    end
  end
end

* enabled on the floor alone, before the core brings up vbp
alter vinp dc = 0.40
alter vdrop dc = 0.95
alter iref dc = 0
op
let idd_floor = i(vsense) * 1e6
echo "idd_floor_ua = $&idd_floor"
ac dec 10 0.1 1
let gain_floor = vdb(out)[0]
echo "gain_floor_db = $&gain_floor"

* en low until the step at 5 us, with vx and vbp at vdd and the core inputs at ground
alter iref dc = 0.3u
alter venable dc = 0
alter vinp dc = 0
alter vdrop dc = 0
tran 0.1u 4.9u
let idd_off = -1
let gate2_hold = -1
let out_off = -1
let vdd_off = -1
meas tran idd_off avg i(vsense) from=3u to=4.9u
meas tran gate2_hold find v(xdut.gate2) at=4.8u
meas tran out_off find v(out) at=4.8u
meas tran vdd_off find v(vdd) at=4.8u
let idd_off_ua = idd_off * 1e6
let out_draw_na = (vdd_off - out_off) / 10k * 1e9
let gate2_hold_v = gate2_hold
let gate2_run_v = $gate2_run_v
let cc_hold_v = out_off - gate2_hold
let cc_run_v = $cc_run_v
let cc_error_mv = (cc_hold_v - cc_run_v) * 1e3
set idd_off_ua = "$&idd_off_ua"
set out_draw_na = "$&out_draw_na"
set gate2_hold_v = "$&gate2_hold_v"
set cc_hold_v = "$&cc_hold_v"
set cc_error_mv = "$&cc_error_mv"

* start from en with the servo closed as a follower, so out must travel from vdd to vx
alter vinp dc = 0.40
alter vdrop dc = 0.95
alter rservo = 1k
alter cservo = 1f
tran 0.1u 100u
let out_final = -1
let idd_peak = -1
meas tran out_final find v(out) at=100u
meas tran idd_peak max i(vsense) from=5u to=100u
let idd_start_peak_ua = idd_peak * 1e6
let settle_high = 5u
let settle_low = 5u
meas tran settle_high when v(out)=out_final+0.01 cross=last
meas tran settle_low when v(out)=out_final-0.01 cross=last
let start_settle_us = (max(settle_high, settle_low) - 5u) * 1e6

let gain_db = $gain_db
let ugf_hz = $ugf_hz
let pm_deg = $pm_deg
let offset_mv = $offset_mv
let idd_ua = $idd_ua
let idd_off_ua = $idd_off_ua
let out_draw_na = $out_draw_na
let gate2_hold_v = $gate2_hold_v
let gate2_run_v = $gate2_run_v
let cc_hold_v = $cc_hold_v
let cc_run_v = $cc_run_v
let cc_error_mv = $cc_error_mv
print gain_db ugf_hz pm_deg offset_mv idd_ua gate2_run_v gate2_hold_v cc_run_v cc_hold_v cc_error_mv idd_off_ua out_draw_na start_settle_us idd_start_peak_ua
.endc

.end
