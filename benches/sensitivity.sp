sensitivity: share of each matched group of the reference core in VTH/ICH

vsupply vdd 0 {vdd}
ven en 0 {vdd}
xcore vdd 0 en vx vtop vo1 vo2 ich vbp ready refcore
voffset inp vo1 0
xota vdd 0 en vbp inp vo2 vx ota
xrout vdd 0 vo1 vo2 0 0 vdd 0 vdd vdd 0 routpair
vich ich_load 0 0.6
rich ich ich_load 10k

.control
* shifts of a millivolt move VTH/ICH by parts in 1e4, below the default
* tolerances. tighter ones, or nodesets on the ready latches, push the
* operating point into its transient fallback, which at ss_cold ends with the
* core not started. every point must read state_min 1 and worst_error_mv near
* loop_error_mv. a point that lands there is solved again at looser
* tolerances, and one that still does, with 100 fixed gmin steps in place of
* the dynamic stepping (ff_hot at -40 c, where the ready latch came up low at
* the ota's xm3 point and the r1a string's)
option reltol=1e-5 abstol=1e-14 vntol=1e-8

* threshold mismatch coefficients of the kit (sw_mm_vth0, mV um), and of
* res_high_po body (over sqrt(w l)) and head (over sqrt(w))
let coefficient_nfet = 3.356
let coefficient_pfet = 5.856
let coefficient_pfet_lvt = 10.89
let coefficient_nfet_lvt = 5.456
let body_match = 0.0206
let head_match = 0.063

op
set base = $curplot
let ratio0 = v(vo1) / i(vich)
let vth_v = v(vo1)
let ich_ua = 1e6 * i(vich)
let loop_error_mv = 1e3 * (v(vo1) - v(vo2))
let sens = vector(38) * 0
let sigma = vector(38) * 0
let worst_error_mv = abs(loop_error_mv)
let state_min = v(xcore.doneq) * v(xcore.rdq) / (v(vdd) * v(vdd))
let ratio = 0
let error_mv = 0
let state = 0
let index = 0

* nfet_01v8, in the order m1, m1c, m2, m2c
foreach unit xm1 xm1c xm2a xm2b xm2c xm2d xm2e xm2f xm2g xm2h xm2ca xm2cb xm2cc xm2cd xm2ce xm2cf xm2cg xm2ch
  let old = @m.xcore.{$unit}.msky130_fd_pr__nfet_01v8[delvto]
  let w = 1e6 * @m.xcore.{$unit}.msky130_fd_pr__nfet_01v8[w]
  let l = 1e6 * @m.xcore.{$unit}.msky130_fd_pr__nfet_01v8[l]
  let sigma[index] = coefficient_nfet / sqrt(w * l) * (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
  alter @m.xcore.{$unit}.msky130_fd_pr__nfet_01v8[delvto] = old + 1m
  op
  if v(xcore.doneq) * v(xcore.rdq) < 0.5 * v(vdd) * v(vdd)
    destroy $curplot
    option reltol=1e-4 abstol=1e-13 vntol=1e-7
    op
    option reltol=1e-5 abstol=1e-14 vntol=1e-8
  end
  if v(xcore.doneq) * v(xcore.rdq) < 0.5 * v(vdd) * v(vdd)
    destroy $curplot
    option gminsteps=100
    op
    option gminsteps=1
  end
  let {$base}.ratio = v(vo1) / i(vich)
  let {$base}.error_mv = 1e3 * (v(vo1) - v(vo2))
  let {$base}.state = v(xcore.doneq) * v(xcore.rdq) / (v(vdd) * v(vdd))
  destroy $curplot
  setplot $base
  let sens[index] = 100 * (ratio / ratio0 - 1)
  let value = sens[index]
  let spread = sigma[index]
  echo "unit $unit sens $&value sigma $&spread"
  if abs(error_mv) > worst_error_mv
    let worst_error_mv = abs(error_mv)
  end
  if state < state_min
    let state_min = state
  end
  alter @m.xcore.{$unit}.msky130_fd_pr__nfet_01v8[delvto] = old
  let index = index + 1
end

* pfet_01v8, mldo then mch
foreach unit xmldo1 xmldo2 xmldo3 xmldo4 xmldo5 xmldo6 xmldo7 xmldo8 xmch1 xmch2 xmch3 xmch4 xmch5
  let old = @m.xcore.{$unit}.msky130_fd_pr__pfet_01v8[delvto]
  let w = 1e6 * @m.xcore.{$unit}.msky130_fd_pr__pfet_01v8[w]
  let l = 1e6 * @m.xcore.{$unit}.msky130_fd_pr__pfet_01v8[l]
  let sigma[index] = coefficient_pfet / sqrt(w * l)
  alter @m.xcore.{$unit}.msky130_fd_pr__pfet_01v8[delvto] = old + 1m
  op
  if v(xcore.doneq) * v(xcore.rdq) < 0.5 * v(vdd) * v(vdd)
    destroy $curplot
    option reltol=1e-4 abstol=1e-13 vntol=1e-7
    op
    option reltol=1e-5 abstol=1e-14 vntol=1e-8
  end
  if v(xcore.doneq) * v(xcore.rdq) < 0.5 * v(vdd) * v(vdd)
    destroy $curplot
    option gminsteps=100
    op
    option gminsteps=1
  end
  let {$base}.ratio = v(vo1) / i(vich)
  let {$base}.error_mv = 1e3 * (v(vo1) - v(vo2))
  let {$base}.state = v(xcore.doneq) * v(xcore.rdq) / (v(vdd) * v(vdd))
  destroy $curplot
  setplot $base
  let sens[index] = 100 * (ratio / ratio0 - 1)
  let value = sens[index]
  let spread = sigma[index]
  echo "unit $unit sens $&value sigma $&spread"
  if abs(error_mv) > worst_error_mv
    let worst_error_mv = abs(error_mv)
  end
  if state < state_min
    let state_min = state
  end
  alter @m.xcore.{$unit}.msky130_fd_pr__pfet_01v8[delvto] = old
  let index = index + 1
end

* pfet_01v8_lvt, mpd1, mpc, then mpd2
foreach unit xmpd1 xmpc1 xmpc2 xmpc3 xmpd2
  let old = @m.xcore.{$unit}.msky130_fd_pr__pfet_01v8_lvt[delvto]
  let w = 1e6 * @m.xcore.{$unit}.msky130_fd_pr__pfet_01v8_lvt[w]
  let l = 1e6 * @m.xcore.{$unit}.msky130_fd_pr__pfet_01v8_lvt[l]
  let sigma[index] = coefficient_pfet_lvt / sqrt(w * l)
  alter @m.xcore.{$unit}.msky130_fd_pr__pfet_01v8_lvt[delvto] = old + 1m
  op
  if v(xcore.doneq) * v(xcore.rdq) < 0.5 * v(vdd) * v(vdd)
    destroy $curplot
    option reltol=1e-4 abstol=1e-13 vntol=1e-7
    op
    option reltol=1e-5 abstol=1e-14 vntol=1e-8
  end
  if v(xcore.doneq) * v(xcore.rdq) < 0.5 * v(vdd) * v(vdd)
    destroy $curplot
    option gminsteps=100
    op
    option gminsteps=1
  end
  let {$base}.ratio = v(vo1) / i(vich)
  let {$base}.error_mv = 1e3 * (v(vo1) - v(vo2))
  let {$base}.state = v(xcore.doneq) * v(xcore.rdq) / (v(vdd) * v(vdd))
  destroy $curplot
  setplot $base
  let sens[index] = 100 * (ratio / ratio0 - 1)
  let value = sens[index]
  let spread = sigma[index]
  echo "unit $unit sens $&value sigma $&spread"
  if abs(error_mv) > worst_error_mv
    let worst_error_mv = abs(error_mv)
  end
  if state < state_min
    let state_min = state
  end
  alter @m.xcore.{$unit}.msky130_fd_pr__pfet_01v8_lvt[delvto] = old
  let index = index + 1
end

* nfet_01v8_lvt cascodes
foreach unit xmk1 xmk2
  let old = @m.xcore.{$unit}.msky130_fd_pr__nfet_01v8_lvt[delvto]
  let w = 1e6 * @m.xcore.{$unit}.msky130_fd_pr__nfet_01v8_lvt[w]
  let l = 1e6 * @m.xcore.{$unit}.msky130_fd_pr__nfet_01v8_lvt[l]
  let sigma[index] = coefficient_nfet_lvt / sqrt(w * l)
  alter @m.xcore.{$unit}.msky130_fd_pr__nfet_01v8_lvt[delvto] = old + 1m
  op
  if v(xcore.doneq) * v(xcore.rdq) < 0.5 * v(vdd) * v(vdd)
    destroy $curplot
    option reltol=1e-4 abstol=1e-13 vntol=1e-7
    op
    option reltol=1e-5 abstol=1e-14 vntol=1e-8
  end
  if v(xcore.doneq) * v(xcore.rdq) < 0.5 * v(vdd) * v(vdd)
    destroy $curplot
    option gminsteps=100
    op
    option gminsteps=1
  end
  let {$base}.ratio = v(vo1) / i(vich)
  let {$base}.error_mv = 1e3 * (v(vo1) - v(vo2))
  let {$base}.state = v(xcore.doneq) * v(xcore.rdq) / (v(vdd) * v(vdd))
  destroy $curplot
  setplot $base
  let sens[index] = 100 * (ratio / ratio0 - 1)
  let value = sens[index]
  let spread = sigma[index]
  echo "unit $unit sens $&value sigma $&spread"
  if abs(error_mv) > worst_error_mv
    let worst_error_mv = abs(error_mv)
  end
  if state < state_min
    let state_min = state
  end
  alter @m.xcore.{$unit}.msky130_fd_pr__nfet_01v8_lvt[delvto] = old
  let index = index + 1
end

* ota input offset, 1 mv in series with inp
alter voffset dc = 1m
op
if v(xcore.doneq) * v(xcore.rdq) < 0.5 * v(vdd) * v(vdd)
  destroy $curplot
  option reltol=1e-4 abstol=1e-13 vntol=1e-7
  op
  option reltol=1e-5 abstol=1e-14 vntol=1e-8
end
if v(xcore.doneq) * v(xcore.rdq) < 0.5 * v(vdd) * v(vdd)
  destroy $curplot
  option gminsteps=100
  op
  option gminsteps=1
end
let {$base}.ratio = v(vo1) / i(vich)
let {$base}.state = v(xcore.doneq) * v(xcore.rdq) / (v(vdd) * v(vdd))
destroy $curplot
setplot $base
if state < state_min
  let state_min = state
end
let ota_sens = 100 * (ratio / ratio0 - 1)
alter voffset dc = 0

* ota input pair and loads, each device alone, for the offset's share at each temperature
foreach unit xm1a xm1b xm2a xm2b xm3 xm4
  if index < 42
    let old = @m.xota.{$unit}.msky130_fd_pr__pfet_01v8_lvt[delvto]
    let w = 1e6 * @m.xota.{$unit}.msky130_fd_pr__pfet_01v8_lvt[w]
    let l = 1e6 * @m.xota.{$unit}.msky130_fd_pr__pfet_01v8_lvt[l]
    let spread = coefficient_pfet_lvt / sqrt(w * l)
    alter @m.xota.{$unit}.msky130_fd_pr__pfet_01v8_lvt[delvto] = old + 1m
  else
    let old = @m.xota.{$unit}.msky130_fd_pr__nfet_01v8_lvt[delvto]
    let w = 1e6 * @m.xota.{$unit}.msky130_fd_pr__nfet_01v8_lvt[w]
    let l = 1e6 * @m.xota.{$unit}.msky130_fd_pr__nfet_01v8_lvt[l]
    let spread = coefficient_nfet_lvt / sqrt(w * l)
    alter @m.xota.{$unit}.msky130_fd_pr__nfet_01v8_lvt[delvto] = old + 1m
  end
  op
  if v(xcore.doneq) * v(xcore.rdq) < 0.5 * v(vdd) * v(vdd)
    destroy $curplot
    option reltol=1e-4 abstol=1e-13 vntol=1e-7
    op
    option reltol=1e-5 abstol=1e-14 vntol=1e-8
  end
  if v(xcore.doneq) * v(xcore.rdq) < 0.5 * v(vdd) * v(vdd)
    destroy $curplot
    option gminsteps=100
    op
    option gminsteps=1
  end
  let {$base}.ratio = v(vo1) / i(vich)
  let {$base}.state = v(xcore.doneq) * v(xcore.rdq) / (v(vdd) * v(vdd))
  destroy $curplot
  setplot $base
  if state < state_min
    let state_min = state
  end
  let value = 100 * (ratio / ratio0 - 1)
  echo "ota $unit sens $&value sigma $&spread"
  if index < 42
    alter @m.xota.{$unit}.msky130_fd_pr__pfet_01v8_lvt[delvto] = old
  else
    alter @m.xota.{$unit}.msky130_fd_pr__nfet_01v8_lvt[delvto] = old
  end
  let index = index + 1
end

* rout1 and rout2, every unit 1% up, in % of VTH/ICH per %
foreach side 1 2
  let k = 1
  while k <= 300
    let body = @r.xrout.xr{$side}_{$&k}.rbody[resistance]
    let head = @r.xrout.xr{$side}_{$&k}.rhead[resistance]
    alter @r.xrout.xr{$side}_{$&k}.rbody[resistance] = body * 1.01
    alter @r.xrout.xr{$side}_{$&k}.rhead[resistance] = head * 1.01
    let k = k + 1
  end
  op
  if v(xcore.doneq) * v(xcore.rdq) < 0.5 * v(vdd) * v(vdd)
    destroy $curplot
    option reltol=1e-4 abstol=1e-13 vntol=1e-7
    op
    option reltol=1e-5 abstol=1e-14 vntol=1e-8
  end
  if v(xcore.doneq) * v(xcore.rdq) < 0.5 * v(vdd) * v(vdd)
    destroy $curplot
    option gminsteps=100
    op
    option gminsteps=1
  end
  let {$base}.ratio = v(vo1) / i(vich)
  let {$base}.state = v(xcore.doneq) * v(xcore.rdq) / (v(vdd) * v(vdd))
  destroy $curplot
  setplot $base
  if state < state_min
    let state_min = state
  end
  let rout{$side}_sens = 100 * (ratio / ratio0 - 1)
  let k = 1
  while k <= 300
    let body = @r.xrout.xr{$side}_{$&k}.rbody[resistance]
    let head = @r.xrout.xr{$side}_{$&k}.rhead[resistance]
    alter @r.xrout.xr{$side}_{$&k}.rbody[resistance] = body / 1.01
    alter @r.xrout.xr{$side}_{$&k}.rhead[resistance] = head / 1.01
    let k = k + 1
  end
end

* r1a, r1b and r0 strings, every segment 1% up
let strings_done = 0
foreach string r1a r1b r0
  if strings_done < 2
    set segments = ( x{$string}1 x{$string}2 x{$string}3 x{$string}4 x{$string}5 x{$string}6 )
  else
    set segments = ( xr01 xr02 )
  end
  let strings_done = strings_done + 1
  foreach segment $segments
    let body = @r.xcore.{$segment}.rbody[resistance]
    let head = @r.xcore.{$segment}.rhead[resistance]
    alter @r.xcore.{$segment}.rbody[resistance] = body * 1.01
    alter @r.xcore.{$segment}.rhead[resistance] = head * 1.01
  end
  op
  if v(xcore.doneq) * v(xcore.rdq) < 0.5 * v(vdd) * v(vdd)
    destroy $curplot
    option reltol=1e-4 abstol=1e-13 vntol=1e-7
    op
    option reltol=1e-5 abstol=1e-14 vntol=1e-8
  end
  if v(xcore.doneq) * v(xcore.rdq) < 0.5 * v(vdd) * v(vdd)
    destroy $curplot
    option gminsteps=100
    op
    option gminsteps=1
  end
  let {$base}.ratio = v(vo1) / i(vich)
  let {$base}.state = v(xcore.doneq) * v(xcore.rdq) / (v(vdd) * v(vdd))
  destroy $curplot
  setplot $base
  if state < state_min
    let state_min = state
  end
  let {$string}_sens = 100 * (ratio / ratio0 - 1)
  foreach segment $segments
    let body = @r.xcore.{$segment}.rbody[resistance]
    let head = @r.xcore.{$segment}.rhead[resistance]
    alter @r.xcore.{$segment}.rbody[resistance] = body / 1.01
    alter @r.xcore.{$segment}.rhead[resistance] = head / 1.01
  end
end

* string sigma in %, from one unit's body (w l in um2) and head (w in um)
* rout carries 225 units at code 52
let body = @r.xrout.xr1_1.rbody[resistance]
let head = @r.xrout.xr1_1.rhead[resistance]
let rout_sigma_pct = 100 * sqrt((body_match / sqrt(1 * 5) * body)^2 + (head_match / sqrt(1) * head)^2) / ((body + head) * sqrt(225))
let body = @r.xcore.xr1a1.rbody[resistance]
let head = @r.xcore.xr1a1.rhead[resistance]
let segment_sigma = sqrt((body_match / sqrt(1 * 460) * body)^2 + (head_match / sqrt(1) * head)^2) / (body + head)
let r1_sigma_pct = 100 * segment_sigma / sqrt(6)
let r0_sigma_pct = 100 * segment_sigma / sqrt(2)

* groups: sensitivity to 1 mv on every unit, and the root sum of the units' shares
let share = abs(sens) * sigma
let m1_sens = sens[0]
let m1_share = share[0]
let m1c_sens = sens[1]
let m1c_share = share[1]
let m2_sens = mean(sens[2,9]) * 8
let m2_share = sqrt(mean(share[2,9]^2) * 8)
let m2c_sens = mean(sens[10,17]) * 8
let m2c_share = sqrt(mean(share[10,17]^2) * 8)
let mldo_sens = mean(sens[18,25]) * 8
let mldo_share = sqrt(mean(share[18,25]^2) * 8)
let mch_sens = mean(sens[26,30]) * 5
let mch_share = sqrt(mean(share[26,30]^2) * 5)
let mpd1_sens = sens[31]
let mpd1_share = share[31]
let mpc_sens = mean(sens[32,34]) * 3
let mpc_share = sqrt(mean(share[32,34]^2) * 3)
let mpd2_sens = sens[35]
let mpd2_share = share[35]
let mk1_sens = sens[36]
let mk1_share = share[36]
let mk2_sens = sens[37]
let mk2_share = share[37]
let m1_sigma_mv = sigma[0]
let m2_unit_sigma_mv = sigma[2]
let mldo_unit_sigma_mv = sigma[18]
let mpd1_sigma_mv = sigma[31]
let mpc_unit_sigma_mv = sigma[32]
let mpc_half_sigma_mv = sigma[34]
let mk_sigma_mv = sigma[36]
let pair_share = sqrt(m1_share^2 + m2_share^2)
let copy_share = sqrt(m1c_share^2 + m2c_share^2)
let kl_share = sqrt(mldo_share^2 + mch_share^2)
let kp_share = sqrt(mpd1_share^2 + mpc_share^2)
let bias_share = sqrt(mpd2_share^2 + mk1_share^2 + mk2_share^2)
let rout_share = sqrt(rout1_sens^2 + rout2_sens^2) * rout_sigma_pct
let r1_share = sqrt(r1a_sens^2 + r1b_sens^2) * r1_sigma_pct
let r0_share = abs(r0_sens) * r0_sigma_pct
print vth_v ich_ua loop_error_mv worst_error_mv state_min
print m1_sens m1_share m2_sens m2_share m1c_sens m1c_share m2c_sens m2c_share
print mldo_sens mldo_share mch_sens mch_share mpd1_sens mpd1_share mpc_sens mpc_share
print mpd2_sens mpd2_share mk1_sens mk1_share mk2_sens mk2_share ota_sens
print m1_sigma_mv m2_unit_sigma_mv mldo_unit_sigma_mv mpd1_sigma_mv mpc_unit_sigma_mv mpc_half_sigma_mv mk_sigma_mv
print rout1_sens rout2_sens r1a_sens r1b_sens r0_sens rout_sigma_pct r1_sigma_pct r0_sigma_pct
print pair_share copy_share kl_share kp_share bias_share rout_share r1_share r0_share
.endc
.end
