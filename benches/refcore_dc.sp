refcore_dc: operating point of the reference core with its ota and routpair

vsupply vdd 0 {vdd}
ven en 0 {vdd}
xcore vdd 0 en vx vtop vo1 vo2 ich vbp ready refcore
xota vdd 0 en vbp vo1 vo2 vx ota
xrout vdd 0 vo1 vo2 0 0 vdd 0 vdd vdd 0 routpair
vich ich_load 0 0.6
rich ich ich_load 10k

* replicas of r0 and r1 at this corner, read with 1 ua
ir0 0 r0top 1u
xr0a r0top r0mid 0 sky130_fd_pr__res_high_po w=1 l=460
xr0b r0mid 0 0 sky130_fd_pr__res_high_po w=1 l=460
ir1 0 r1top 1u
xr1a r1top r1n1 0 sky130_fd_pr__res_high_po w=1 l=460
xr1b r1n1 r1n2 0 sky130_fd_pr__res_high_po w=1 l=460
xr1c r1n2 r1n3 0 sky130_fd_pr__res_high_po w=1 l=460
xr1d r1n3 r1n4 0 sky130_fd_pr__res_high_po w=1 l=460
xr1e r1n4 r1n5 0 sky130_fd_pr__res_high_po w=1 l=460
xr1f r1n5 0 0 sky130_fd_pr__res_high_po w=1 l=460

* thermal voltage at the run's temperature
bthermal vt 0 v = 8.617333e-5 * (temper + 273.15)

.control
op
let r0 = v(r0top) / 1u
let r1 = v(r1top) / 1u
let iptat_ua = 1e6 * (v(vtop) - v(xcore.g2)) / r0
let ictat_ua = 1e6 * (v(vtop) - v(vo1)) / r1
let slope_n = iptat_ua * 1e-6 * r0 / (v(vt) * ln(8))
let vth_v = v(vo1)
let ich_ua = 1e6 * i(vich)
let loop_error_mv = 1e3 * (v(vo1) - v(vo2))
let r0_kohm = r0 / 1e3
let r1_kohm = r1 / 1e3
print r0_kohm r1_kohm iptat_ua ictat_ua slope_n vth_v ich_ua loop_error_mv
.endc
.end
