jitter: period jitter estimated from .noise of the threshold and the charge current, and the ramp slope

* This is an estimate. ngspice has no periodic noise analysis, so each source is
* taken from .noise at an operating point, integrated from 100 khz to 100 mhz,
* and turned into time through the slope of a real ramp on c1. The threshold
* noise is that of vo1. The charge current's noise is read from a second core
* whose ich runs through the steering device into a fixed voltage, and weighted
* by the capacitor's integration over one half period. The comparator's noise is
* its preamplifier's output noise over its low-frequency gain, with inp held
* 4 mV above the threshold, below the upper trip point at every corner.

vsupply vdd 0 dc {vdd} ac 1
ven en 0 {vdd}
xcore vdd 0 en vx vtop vo1 vo2 ich vbp ready refcore
xota vdd 0 en vbp vo1 vo2 vx ota
xrout vdd 0 vo1 vo2 0 0 vdd 0 vdd vdd 0 routpair

* c1 charges from 1 us, c2 held empty
xtiming ich 0 phi phib phib phi vc1 vc2 timing
vphi phi 0 {vdd}
vphib phib 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)

* charge current copy, steering device on, drain held mid ramp
xcore2 vdd 0 en vx2 vtop2 vo12 vo22 ich2 vbp2 ready2 refcore
xota2 vdd 0 en vbp2 vo12 vo22 vx2 ota
xrout2 vdd 0 vo12 vo22 0 0 vdd 0 vdd vdd 0 routpair
xsteer ramp 0 ich2 ich2 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsense ramp mid 0
vmid mid 0 0.26
hsense current 0 vsense 1

* comparator on the second core's threshold and bias
vcin cin vo12 dc 4m ac 1
xcmp vdd 0 en vbp2 cin vo12 cout comparator

.control
noise v(vo1) vsupply dec 20 100k 100meg
setplot noise2
let sigma_v = onoise_total
noise v(current) vsupply dec 20 100k 100meg
setplot noise3
let frequency_hz = frequency
let current_density = onoise_spectrum
noise v(xcmp.p1, xcmp.p2) vcin dec 20 100k 100meg
setplot noise6
let comparator_output_v = onoise_total
ac dec 1 100k 100k
let gain = abs(v(xcmp.p1) - v(xcmp.p2))
let comparator_noise = noise6.comparator_output_v / gain
set comparator_noise_v = "$&comparator_noise"
op
let ich_op = 1e6 * i(vsense)
set ich_ua = "$&ich_op"
tran 1n 2.5u
meas tran vth find v(vo1) at=0.9u
let low = vth - 0.05
let high = vth + 0.05
meas tran t_low when v(vc1)=low rise=1
meas tran t_high when v(vc1)=high rise=1
let slope_v_per_us = 0.1 / (t_high - t_low) * 1e-6
let half_period_ns = 1e3 * vth / slope_v_per_us
let ich_ua = $ich_ua
let capacitance_pf = ich_ua / slope_v_per_us

* the capacitor integrates the current noise over the half period th, so the
* noise density is weighted by (sin(pi f th) / (pi f c))^2
let th = half_period_ns * 1e-9
let c = capacitance_pf * 1e-12
let f = noise3.frequency_hz
let s = noise3.current_density
let variance = 0
let k = 1
while k < length(f)
  let fm = (f[k] + f[k - 1]) / 2
  let weight = (sin(pi * fm * th) / (pi * fm * c))^2
  let variance = variance + weight * (s[k]^2 + s[k - 1]^2) / 2 * (f[k] - f[k - 1])
  let k = k + 1
end
let current_noise_uv = 1e6 * sqrt(variance)
let threshold_noise_uv = 1e6 * noise2.sigma_v
let comparator_noise_uv = 1e6 * $comparator_noise_v
let total_noise_uv = sqrt(threshold_noise_uv^2 + current_noise_uv^2 + comparator_noise_uv^2)

* each half period holds its own crossing, so a period carries two
let sigma_ns = 1e-3 * total_noise_uv / slope_v_per_us
let threshold_jitter_pct = 100 * sqrt(2) * 1e-3 * threshold_noise_uv / slope_v_per_us / (2 * half_period_ns)
let current_jitter_pct = 100 * sqrt(2) * 1e-3 * current_noise_uv / slope_v_per_us / (2 * half_period_ns)
let comparator_jitter_pct = 100 * sqrt(2) * 1e-3 * comparator_noise_uv / slope_v_per_us / (2 * half_period_ns)
let period_jitter_pct = 100 * sqrt(2) * sigma_ns / (2 * half_period_ns)
print threshold_noise_uv current_noise_uv comparator_noise_uv slope_v_per_us half_period_ns capacitance_pf ich_ua threshold_jitter_pct current_jitter_pct comparator_jitter_pct period_jitter_pct
.endc
.end
