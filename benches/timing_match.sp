timing block: c1 against c2, each charged in turn by one mirrored current through its own steering device

vsupply vdd 0 {vdd}

* charge current, a pfet_01v8_lvt mirror of a 1.8 ua reference
iref ref 0 1.8u
xmref ref ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcopy ich ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* phases and discharge drives, 1 ns edges through 1 kohm
* c1 charges from its release at 0.3 us, then c2 from its release at 1.5 us
vphib phib_source 0 pwl(0 0 1.2u 0 1.201u {vdd})
vphi phi_source 0 pwl(0 {vdd} 1.2u {vdd} 1.201u 0)
vdis1 dis1_source 0 pwl(0 {vdd} 0.3u {vdd} 0.301u 0 1.2u 0 1.201u {vdd})
vdis2 dis2_source 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0)
rphib phib_source phib 1k
rphi phi_source phi 1k
rdis1 dis1_source dis1 1k
rdis2 dis2_source dis2 1k
xdut ich 0 phi phib dis1 dis2 vc1 vc2 timing

.control
save v(vc1) v(vc2) v(dis1) v(dis2) v(vdd)
tran 0.1n 2.4u 0 0.1n
let half = v(vdd)[0] / 2
set half = "$&half"
meas tran release1 when v(dis1)=$half fall=1
meas tran release2 when v(dis2)=$half fall=1
meas tran reach1 when v(vc1)=0.5 rise=1
meas tran reach2 when v(vc2)=0.5 rise=1
let ramp1_ns = 1e9 * (reach1 - release1)
let ramp2_ns = 1e9 * (reach2 - release2)
let ratio = ramp2_ns / ramp1_ns
let cap_mismatch_pct = 100 * abs(ratio - 1)
print ramp1_ns ramp2_ns ratio cap_mismatch_pct
.endc
.end
