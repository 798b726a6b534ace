latch block: hold of q and qb when set and reset fall, and the discharge delay

vsupply vdd 0 {vdd}
ven en 0 {vdd}
vready ready 0 {vdd}

* comparator-like drive, 0.3 ns edges through the output inverter's resistance
vset set_source 0 pwl(0 0 1u 0 1.0003u {vdd} 1.026u {vdd} 1.0263u 0)
rset set_source set 2k
vreset reset_source 0 pwl(0 0 0.2u 0 0.2003u {vdd} 0.226u {vdd} 0.2263u 0 2u 0 2.0003u {vdd} 2.026u {vdd} 2.0263u 0)
rreset reset_source reset 2k
xdut vdd 0 en ready set reset phi phib dis1 dis2 clk latch

* timing load on the phases and discharge drives
xtiming ich 0 phi phib dis1 dis2 vc1 vc2 timing
iich 0 ich 1.8u
xload clk d 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
vd d 0 0
cwire clk 0 10f

.control
save v(xdut.q) v(xdut.qb) v(set) v(reset) v(dis1) v(dis2) v(phi) v(clk) v(vdd)
tran 10p 3u 0 10p
let half = v(vdd)[0] / 2
set half = "$&half"
meas tran q_low_after_set min v(xdut.q) from=1.0263u to=1.5u
meas tran qb_high_after_set max v(xdut.qb) from=1.0263u to=1.5u
meas tran qb_low_after_reset min v(xdut.qb) from=2.0263u to=2.5u
meas tran q_high_after_reset max v(xdut.q) from=2.0263u to=2.5u
meas tran set_mid when v(set)=$half rise=1
meas tran dis2_mid when v(dis2)=$half rise=1
let discharge_delay_ns = 1e9 * (dis2_mid - set_mid)
let qb_glitch_v = qb_high_after_set
let q_glitch_v = q_high_after_reset
print qb_glitch_v q_glitch_v q_low_after_set qb_low_after_reset discharge_delay_ns
.endc
.end
