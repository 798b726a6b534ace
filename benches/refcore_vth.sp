refcore_vth: threshold of the reference core with its ota, into the nominal rout of code 52

vsupply vdd 0 {vdd}
ven en 0 pwl(0 0 1u 0 1.1u {vdd})
xcore vdd 0 en vx vtop vo1 vo2 ich vbp ready refcore
vich ich_load 0 0.6
rich ich ich_load 10k

xota vdd 0 en vbp vo1 vo2 vx ota

* the nominal rout of code 52, 450 kohm a side, as one strip each
xrout1 vo1 0 0 sky130_fd_pr__res_high_po w=1 l=1380
xrout2 vo2 0 0 sky130_fd_pr__res_high_po w=1 l=1380

.control
save vo1 vo2 vx vtop ready ich vich#branch
tran 50n 150u 0 500n
meas tran vth_v find v(vo1) at=150u
meas tran vo2_v find v(vo2) at=150u
meas tran ready_v find v(ready) at=150u
meas tran ich_a find i(vich) at=150u
let ich_ua = 1e6 * ich_a
let loop_error_mv = 1e3 * (vth_v - vo2_v)
print vth_v ich_ua loop_error_mv ready_v
.endc
.end
