refcore_offset: enable start of the reference core with a forced ota input offset

.param offset_mv=0
vsupply vdd 0 {vdd}
ven en_src 0 pwl(0 0 5u 0 5.05u {vdd})
ren en_src en 10k
xcore vdd 0 en vx vtop vo1 vo2 ich vbp ready refcore
voffset inp vo1 {offset_mv * 1m}
xota vdd 0 en vbp inp vo2 vx ota
xrout vdd 0 vo1 vo2 lo lo hi lo hi hi lo routpair
vch ich_load 0 0.6
rch ich ich_load 1k

* code 52
vlo lo 0 0
ehi hi 0 vdd 0 1

.control
save vo1 vo2 vx vtop ready xcore.doneq xcore.dly
tran 20n 105u 0 100n
meas tran vth_final avg v(vo1) from=95u to=105u
meas tran ready_at when v(ready)=0.8 rise=1
meas tran release_at when v(xcore.doneq)=0.8 rise=1
meas tran vo1_peak max v(vo1) from=5u to=105u
meas tran vx_min min v(vx) from=5u to=105u
let deviation = abs(v(vo1) - vth_final) / vth_final
meas tran settle_at when deviation=0.002 cross=last
let ready_us = 1e6 * (ready_at - 5u)
let release_us = 1e6 * (release_at - 5u)
let settle_us = 1e6 * (settle_at - 5u)
let peak_pct = 100 * (vo1_peak / vth_final - 1)
print vth_final ready_us release_us settle_us peak_pct vx_min
wrdata offset.txt v(vo1) v(vo2) v(vx) v(ready) v(xcore.doneq) v(xcore.dly)
.endc
.end
