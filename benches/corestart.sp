corestart: reference core and ota from a slow supply ramp, from enable and after a forced vx pulse

* one core for all three starts, so that mismatch samples compare like with like
* supply ramp over 1 ms with en following it, en low from 1.25 to 1.3 ms
vsupply vdd 0 pwl(0 0 1m {vdd})
ven en_src 0 pwl(0 0 1m {vdd} 1.25m {vdd} 1.25005m 0 1.3m 0 1.30005m {vdd})
ren en_src en 10k
xcore vdd 0 en vx vtop vo1 vo2 ich vbp ready refcore
xota vdd 0 en vbp vo1 vo2 vx ota
xrout vdd 0 vo1 vo2 lo lo hi lo hi hi lo routpair
vch ich_load 0 0.6
rch ich ich_load 1k

* vx forced to 0 v for 2 us after the enable start
sforce vx 0 force 0 forceswitch
vforce force 0 pwl(0 0 1.55m 0 1.55001m 1 1.552m 1 1.55201m 0)
.model forceswitch sw(vt=0.5 vh=0 ron=100 roff=1e12)

* code 52, trim2, trim4 and trim5 set
vlo lo 0 0
ehi hi 0 vdd 0 1

.control
save vo1 vo2 vx vtop ready
tran 20n 1.8m 0 200n
meas tran vth_ramp find v(vo1) at=1.2m
meas tran ready_ramp find v(ready) at=1.2m
meas tran vth_start find v(vo1) at=1.5m
meas tran vo2_start find v(vo2) at=1.5m
meas tran ready_start find v(ready) at=1.5m
meas tran vx_start find v(vx) at=1.5m
meas tran vth_25us find v(vo1) at=1.325m
meas tran ready_at trig at=1.3m targ v(ready) val=0.8 rise=1 from=1.3m
meas tran vo1_peak max v(vo1) from=1.3m to=1.4m
meas tran vx_min min v(vx) from=1.3m to=1.4m
meas tran vth_forced find v(vo1) at=1.8m
let deviation = abs(v(vo1) - vth_start) / vth_start
meas tran settle_at when deviation=0.002 cross=last from=1.3m to=1.54m
let loop_offset_mv = 1e3 * (vth_start - vo2_start)
let ready_us = 1e6 * ready_at
let settle_us = 1e6 * (settle_at - 1.3m)
let err_forced = 100 * abs(vth_forced - vth_start) / vth_start
let err_ramp = 100 * abs(vth_ramp - vth_start) / vth_start
let settle_25us_pct = 100 * abs(vth_25us - vth_start) / vth_start
let vth_error_pct = max(err_forced, err_ramp)
print loop_offset_mv ready_us settle_us settle_25us_pct err_forced err_ramp vth_error_pct
.endc
.end
