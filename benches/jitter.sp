jitter: period jitter estimated from .noise of the threshold and the ramp slope

* This is an estimate. ngspice has no periodic noise analysis, so the threshold
* noise at vo1 is taken from .noise at the operating point, integrated from
* 100 khz to 100 mhz, and turned into time through the slope of a real ramp on c1.
* Comparator noise and the charge current's own noise are not included.

vsupply vdd 0 dc {vdd} ac 1
ven en 0 {vdd}
xcore vdd 0 en vx vtop vo1 vo2 ich vbp ready refcore
xota vdd 0 en vbp vo1 vo2 vx ota
xrout vdd 0 vo1 vo2 0 0 vdd 0 vdd vdd 0 routpair

* c1 charges from 1 us, c2 held empty
xtiming ich 0 phi phib phib phi vc1 vc2 timing
vphi phi 0 {vdd}
vphib phib 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)

.control
noise v(vo1) vsupply dec 20 100k 100meg
setplot noise2
let sigma_v = onoise_total
setplot noise1
tran 1n 2.5u
meas tran vth find v(vo1) at=0.9u
let low = vth - 0.05
let high = vth + 0.05
meas tran t_low when v(vc1)=low rise=1
meas tran t_high when v(vc1)=high rise=1
let slope_v_per_us = 0.1 / (t_high - t_low) * 1e-6
let half_period_ns = 1e3 * vth / slope_v_per_us
let sigma_ns = 1e3 * noise2.sigma_v / slope_v_per_us
let period_jitter_pct = 100 * sqrt(2) * sigma_ns / (2 * half_period_ns)
let threshold_noise_uv = 1e6 * noise2.sigma_v
print threshold_noise_uv slope_v_per_us half_period_ns period_jitter_pct
.endc
.end
