convergence: whole oscillator at the nominal code against the maximum step and the error tolerances

.include cells/spreadtrim.spice

.param supply={vdd} en_off=1
.param bit0=0 bit1=0 bit2=1 bit3=0 bit4=1 bit5=1 bit6=0
.param maxstep=3 chargetol=-14 reltol=-3 trtol=7 gear=0
.include benches/oscillator.inc

* the sweep values reach the control block through these nodes
bstep setting_step 0 v={maxstep}
btol setting_tol 0 v={chargetol}
breltol setting_reltol 0 v={reltol}
btrtol setting_trtol 0 v={trtol}
bgear setting_gear 0 v={gear}

.control
op
let step_ns = v(setting_step)
let tolerance = 10^v(setting_tol)
let relative = 10^v(setting_reltol)
let truncation = v(setting_trtol)
let use_gear = v(setting_gear)
set step = "$&step_ns"
set tolerance = "$&tolerance"
set relative = "$&relative"
set truncation = "$&truncation"
if use_gear > 0.5
  option method=gear
end
option chgtol=$tolerance reltol=$relative trtol=$truncation
destroy all
save clk en vmeas#branch
tran 1n 40u 0 {$step}n
set wr_singlescale
set wr_vecnames
wrdata osc.txt v(clk) v(en) i(vmeas)
.endc
.end
