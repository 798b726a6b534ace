loop: servo loop of the reference core broken at vx

vsupply vdd 0 {vdd}
ven en 0 {vdd}

* the ota drives vxo and the core sees vx. A voltage and then a current are
* injected there, and the two ratios are combined (Middlebrook), because the
* core's gate load on vx is not small against the ota's output impedance at
* high frequency and the voltage ratio alone reads too high there.
xcore vdd 0 en vx vtop vo1 vo2 ich vbp ready refcore
xota vdd 0 en vbp vo1 vo2 vxo ota
vinject vx vxo dc 0 ac 1
iinject 0 vx dc 0 ac 0
xrout vdd 0 vo1 vo2 0 0 vdd 0 vdd vdd 0 routpair

* charge current into a steering switch's level
vich ich_load 0 0.6
rich ich ich_load 10k

.control
op
print v(vx) v(vo1) v(vo2) v(vtop)
ac dec 40 1 1g
let voltage_ratio = -v(vxo) / v(vx)
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 40 1 1g
let current_ratio = i(vinject) / (1 - i(vinject))
let tv = ac1.voltage_ratio
let ratio = (tv * current_ratio - 1) / (tv + current_ratio + 2)
let ratio_db = db(ratio)
let ratio_phase = cph(ratio) * 180 / pi
let ratio_real = real(ratio)
meas ac dc_gain_db find ratio_db at=1
meas ac low_real find ratio_real at=1
meas ac low_phase find ratio_phase at=1
meas ac ugf_hz when ratio_db=0
meas ac phase_at_ugf find ratio_phase at=ugf_hz
let phase_margin_deg = 180 + phase_at_ugf - low_phase
let loop_sign = low_real / abs(low_real)
print phase_margin_deg loop_sign
.endc
.end
