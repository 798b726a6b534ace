corestart: reference core and ota from a slow supply ramp and from enable

* normal start, supply up, en rising at 5 us
vsa vdda 0 {vdd}
vena ena_src 0 pwl(0 0 5u 0 5.05u {vdd})
rena ena_src ena 10k
xcorea vdda 0 ena vxa vtopa vo1a vo2a icha vbpa readya refcore
xotaa vdda 0 ena vbpa vo1a vo2a vxa ota
xrouta vdda 0 vo1a vo2a lo lo hi lo hi hi lo routpair
vcha icha_load 0 0.6
rcha icha icha_load 1k

* vx forced to 0 V for 2 us after the start
sforce vxa 0 force 0 forceswitch
vforce force 0 pwl(0 0 300u 0 300.01u 1 302u 1 302.01u 0)
.model forceswitch sw(vt=0.5 vh=0 ron=100 roff=1e12)

* supply ramp over 1 ms with en tied to the supply
vsb vddb 0 pwl(0 0 1m {vdd})
renb vddb enb 10k
xcoreb vddb 0 enb vxb vtopb vo1b vo2b ichb vbpb readyb refcore
xotab vddb 0 enb vbpb vo1b vo2b vxb ota
xroutb vddb 0 vo1b vo2b lob lob hib lob hib hib lob routpair
vchb ichb_load 0 0.6
rchb ichb ichb_load 1k

* code 52, trim2, trim4 and trim5 set
vlo lo 0 0
vhi hi 0 {vdd}
vlob lob 0 0
ehib hib 0 vddb 0 1

.control
save vo1a vo2a vxa vtopa readya vo1b vo2b vxb readyb
tran 20n 1.2m 0 200n
meas tran vth_start find v(vo1a) at=250u
meas tran vth_forced find v(vo1a) at=600u
meas tran vth_ramp find v(vo1b) at=1.2m
meas tran loop_offset_mv find v(vo1a) at=250u
meas tran vo2_start find v(vo2a) at=250u
meas tran ready_a find v(readya) at=250u
meas tran ready_b find v(readyb) at=1.2m
meas tran vx_start find v(vxa) at=250u
meas tran vo1_peak max v(vo1a) from=5u to=100u
meas tran vx_min min v(vxa) from=5u to=100u
let err_forced = 100 * abs(vth_forced - vth_start) / vth_start
let err_ramp = 100 * abs(vth_ramp - vth_start) / vth_start
let vth_error_pct = max(err_forced, err_ramp)
print err_forced err_ramp vth_error_pct
.endc
.end
