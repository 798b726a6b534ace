ota block bench

vsupply vdd 0 {vdd}
vsense vdd vdd_ota 0

* vbp from the reference diode
xbias vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
iref vbp 0 0.3u

* enable and inputs
venable enable_source 0 {vdd}
renable enable_source en 5k
vinp inp_source 0 dc 0.4 ac 1
rinp inp_source inp 5k

xdut vdd_ota 0 en vbp inp inn out ota
cload out 0 60f

* The feedback pole sits near 1e-10 Hz, so the dc point is servoed while the
* ac sweep from 10 mHz sees the open loop.
rfeedback out inn 1g
cfeedback inn 0 1

* stands for the core's pull-up on vx, opened while enabled
rpullup out vdd 1e12

.control
save out inp inn xdut.gate2 vsense#branch

* enabled, inputs at 0.40 V
op
let gate2_v = v(xdut.gate2)
let idd_ua = i(vsense) * 1e6
print gate2_v idd_ua

ac dec 20 0.01 1g
let phase_deg = 180 / pi * cph(v(out))
let gain_db = -999
let ugf = -1
let phase_ugf = -999
meas ac gain_db find vdb(out) at=0.1
meas ac ugf when vdb(out)=0
meas ac phase_ugf find phase_deg when vdb(out)=0
if ugf > 0
  let ugf_mhz = ugf / 1e6
  let pm_deg = 180 + phase_ugf
  print gain_db ugf_mhz pm_deg
else
  echo error: no unity-gain crossing
end

* enabled, inputs at 0.58 V
alter vinp dc = 0.58
op
ac dec 20 0.01 1g
let gain_hi_db = -999
meas ac gain_hi_db find vdb(out) at=0.1
print gain_hi_db

* en low, core holding vbp and out at vdd
alter vinp dc = 0.4
alter venable dc = 0
alter iref dc = 0
alter rpullup = 10k
tran 0.1u 20u
let off_a = -1
let hold_v = -1
meas tran off_a avg i(vsense) from=10u to=20u
meas tran hold_v find v(xdut.gate2) at=20u
let off_ua = off_a * 1e6
print off_ua hold_v
.endc

.end
