refcore_headroom: saturation margins of the ptat copy stack at a given trim code

.param code=52
vsupply vdd 0 {vdd}
ven en 0 {vdd}
xcore vdd 0 en vx vtop vo1 vo2 ich vbp ready refcore
xota vdd 0 en vbp vo1 vo2 vx ota
xrout vdd 0 vo1 vo2 b0 b1 b2 b3 b4 b5 b6 routpair
vich ich_load 0 0.6
rich ich ich_load 10k

* trim bits from code
vb0 b0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vb1 b1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vb2 b2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vb3 b3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vb4 b4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vb5 b5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
vb6 b6 0 {vdd * (floor(code / 64) - 2 * floor(code / 128))}

.control
op
let vtop_v = v(vtop)
let vgs_m1 = v(vtop) - v(vo1)
let vgs_mk1 = v(vtop) - v(xcore.c1)
let vds_m1c = v(xcore.c1) - v(vo1)
let vds_mk1 = v(xcore.d1) - v(xcore.c1)
let vsd_mpd1 = v(vdd) - v(xcore.d1)
let vsd_mpc = v(vdd) - v(ich)
let margin_mk1 = vds_mk1 - @m.xcore.xmk1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin_m1c = vds_m1c - @m.xcore.xm1c.msky130_fd_pr__nfet_01v8[vdsat]
let margin_mpd1 = vsd_mpd1 - abs(@m.xcore.xmpd1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_mpc = vsd_mpc - abs(@m.xcore.xmpc1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_mch = v(vdd) - v(ich) - abs(@m.xcore.xmch1.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mldo = v(vdd) - v(vtop) - abs(@m.xcore.xmldo1.msky130_fd_pr__pfet_01v8[vdsat])
print vtop_v vgs_m1 vgs_mk1 vds_m1c vds_mk1 vsd_mpd1 margin_mk1 margin_m1c margin_mpd1 margin_mpc margin_mch margin_mldo
.endc
.end
