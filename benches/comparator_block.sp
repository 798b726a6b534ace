comparator block bench

.param vlow=0.40 vhigh=0.58 slope=0.8e6 over=0.08 drop=20n rest=500n span=0.03 sweep=6u
.param start1=2u

vsupply vdd 0 {vdd}
vsense vdd vdd_dut 0

* vbp as the core makes it
xbias vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibias vbp 0 0.3u
xpulldown vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

venable enable_source 0 {vdd}
renable enable_source en 10k

* threshold from the 450 kohm trim string
vthreshold threshold_source 0 pwl(0 {vlow} {step} {vlow} {step+10n} {vhigh})
rthreshold threshold_source inn 450k
cthreshold inn 0 0.5p

* Each threshold gets two ramps from 0 V, each ending in a 20 ns discharge and
* a 500 ns rest, then a slow triangle of 10 mV either side for the hysteresis.
.param rise1={(vlow+over)/slope} rise2={(vhigh+over)/slope}
.param peak1={start1+rise1} zero1={peak1+drop} again1={zero1+rest} peak1b={again1+rise1}
.param zero1b={peak1b+drop} end1={zero1b+rest} below1={end1+1.1u} above1={below1+sweep}
.param step={above1+sweep+200n} start2={step+3u}
.param peak2={start2+rise2} zero2={peak2+drop} again2={zero2+rest} peak2b={again2+rise2}
.param zero2b={peak2b+drop} end2={zero2b+rest} below2={end2+1.1u} above2={below2+sweep}
.csparam vlow={vlow} vhigh={vhigh} start1={start1} again1={again1} settled1={zero1b+200n} end1={end1} below1={below1} above1={above1}
.csparam start2={start2} again2={again2} zero2b={zero2b} end2={end2} below2={below2} above2={above2}
.csparam stop={above2+sweep+200n} swing={0.52}
vramp ramp_source 0 pwl(0 0 {start1} 0 {peak1} {vlow+over} {zero1} 0 {again1} 0
+ {peak1b} {vlow+over} {zero1b} 0 {end1} 0 {end1+100n} {vlow-span} {below1} {vlow-span}
+ {above1} {vlow+span} {above1+sweep} {vlow-span} {above1+sweep+100n} 0
+ {start2} 0 {peak2} {vhigh+over} {zero2} 0 {again2} 0
+ {peak2b} {vhigh+over} {zero2b} 0 {end2} 0 {end2+100n} {vhigh-span} {below2} {vhigh-span}
+ {above2} {vhigh+span} {above2+sweep} {vhigh-span} {above2+sweep+100n} 0)
rramp ramp_source inp_feed 100
vcharge inp_feed inp 0

xdut vdd_dut 0 en vbp inp inn out comparator

* latch gate and wire
cload out 0 15f

.control
save vdd inp inn out vsense#branch vcharge#branch xdut.tail xdut.p1 xdut.p2
tran 0.1n $&stop 0 0.5n

let diff = v(inp) - v(inn)
let outn = v(out) / v(vdd)
let ok = 1

* static trip points from the slow triangles
let up_a = -1
let down_a = -1
let up_b = -1
let down_b = -1
meas tran up_a find diff when outn=0.5 rise=1 td=$&below1
meas tran down_a find diff when outn=0.5 fall=1 td=$&above1
meas tran up_b find diff when outn=0.5 rise=1 td=$&below2
meas tran down_b find diff when outn=0.5 fall=1 td=$&above2
if up_a = -1 or down_a = -1 or up_b = -1 or down_b = -1
  let ok = 0
end
let over_a = diff - up_a
let over_b = diff - up_b

* threshold at 0.40 V
let cross_a = -1
let trip_a = -1
let out_a = -1
let fall_a = -1
let low_a = -1
let idd = -1
let high_a = -1
let rest_a = -1
let inn_max = -1
let inn_min = -1
let tail_a = -1
let d1_a = -1
let d2_a = -1
meas tran cross_a when diff=0 rise=1 td=$&again1
meas tran trip_a when over_a=0 rise=1 td=$&again1
meas tran out_a when outn=0.5 rise=1 td=$&again1
meas tran fall_a when diff=0 fall=1 td=$&start1
meas tran low_a when outn=0.5 fall=1 td=$&start1
meas tran idd avg vsense#branch from=$&again1 to=$&end1
meas tran high_a find outn at=$&above1
meas tran rest_a max outn from=$&settled1 to=$&end1
meas tran inn_max max v(inn) from=$&again1 to=$&end1
meas tran inn_min min v(inn) from=$&again1 to=$&end1
meas tran tail_a find v(xdut.tail) when over_a=0 rise=1 td=$&again1
meas tran d1_a find v(xdut.p1) when over_a=0 rise=1 td=$&again1
meas tran d2_a find v(xdut.p2) when over_a=0 rise=1 td=$&again1

* threshold at 0.58 V
let cross_b = -1
let trip_b = -1
let out_b = -1
let fall_b = -1
let low_b = -1
let inn_max_b = -1
let inn_min_b = -1
let tail_b = -1
meas tran cross_b when diff=0 rise=1 td=$&again2
meas tran trip_b when over_b=0 rise=1 td=$&again2
meas tran out_b when outn=0.5 rise=1 td=$&again2
meas tran fall_b when diff=0 fall=1 td=$&start2
meas tran low_b when outn=0.5 fall=1 td=$&start2
meas tran inn_max_b max v(inn) from=$&again2 to=$&end2
meas tran inn_min_b min v(inn) from=$&again2 to=$&end2
meas tran tail_b find v(xdut.tail) when over_b=0 rise=1 td=$&again2

* charge into inp from 0 V to 0.52 V, on the first ramp to 0.58 V
let swing_at = -1
let charge = -1
meas tran swing_at when v(inp)=$&swing rise=1 td=$&start2
if swing_at > start2
  meas tran charge integ vcharge#branch from=$&start2 to=$&swing_at
end

* order checks catch a crossing taken from the wrong ramp
if cross_a < again1 or trip_a < again1 or out_a < trip_a or out_a > end1
  let ok = 0
end
if fall_a < start1 or low_a < fall_a or low_a > again1
  let ok = 0
end
if cross_b < again2 or trip_b < again2 or out_b < trip_b or out_b > end2
  let ok = 0
end
if fall_b < start2 or low_b < fall_b or low_b > again2
  let ok = 0
end
if idd <= 0 or high_a = -1 or rest_a = -1 or inn_max = -1 or inn_min = -1
  let ok = 0
end
if inn_max_b = -1 or inn_min_b = -1 or tail_a = -1 or tail_b = -1 or charge <= 0
  let ok = 0
end

* the step on inn across each flip
let kick_lo_a = -1
let kick_hi_a = -1
let kick_lo_b = -1
let kick_hi_b = -1
if ok = 1
  let kick_from_a = trip_a - 20n
  let kick_to_a = out_a + 50n
  let kick_from_b = trip_b - 20n
  let kick_to_b = out_b + 50n
  meas tran kick_lo_a min v(inn) from=$&kick_from_a to=$&kick_to_a
  meas tran kick_hi_a max v(inn) from=$&kick_from_a to=$&kick_to_a
  meas tran kick_lo_b min v(inn) from=$&kick_from_b to=$&kick_to_b
  meas tran kick_hi_b max v(inn) from=$&kick_from_b to=$&kick_to_b
  if kick_lo_a = -1 or kick_hi_a = -1 or kick_lo_b = -1 or kick_hi_b = -1
    let ok = 0
  end
end

* rising edges of out, two on the ramps and one on the triangle at each threshold
let high = outn gt 0.5
let points = length(high)
let edge = (high[1,points-1] - high[0,points-2]) gt 0.5
let later = time[1,points-1]
let rises_a = mean(edge * (later gt start1) * (later lt end1)) * (points - 1)
let rises_b = mean(edge * (later gt start2) * (later lt end2)) * (points - 1)
let rises_sweep_a = mean(edge * (later gt end1) * (later lt start2)) * (points - 1)
let rises_sweep_b = mean(edge * (later gt end2)) * (points - 1)
let clean = 1
if abs(rises_a - 2) > 0.5 or abs(rises_b - 2) > 0.5
  let clean = 0
end
if abs(rises_sweep_a - 1) > 0.5 or abs(rises_sweep_b - 1) > 0.5
  let clean = 0
end

if ok = 1
  let hysteresis_mv = (up_a - down_a) * 1e3
  let hysteresis_hi_mv = (up_b - down_b) * 1e3
  let offset_mv = (up_a + down_a) * 500
  let offset_hi_mv = (up_b + down_b) * 500
  let delay_ns = (out_a - trip_a) * 1e9
  let delay_hi_ns = (out_b - trip_b) * 1e9
  let delay_zero_ns = (out_a - cross_a) * 1e9
  let delay_zero_hi_ns = (out_b - cross_b) * 1e9
  let recover_ns = max(low_a - fall_a, low_b - fall_b) * 1e9
  let kick_mv = (kick_hi_a - kick_lo_a) * 1e3
  let kick_hi_mv = (kick_hi_b - kick_lo_b) * 1e3
  let disturb_mv = max(inn_max - vlow, vlow - inn_min) * 1e3
  let disturb_hi_mv = max(inn_max_b - vhigh, vhigh - inn_min_b) * 1e3
  let idd_ua = idd * 1e6
  let swing_pct = (high_a - rest_a) * 100
  let pair_margin_mv = (tail_a - max(d1_a, d2_a)) * 1e3
  let tail_margin_mv = (v(vdd)[0] - tail_b) * 1e3
  let input_ff = charge / swing * 1e15
  print hysteresis_mv hysteresis_hi_mv offset_mv offset_hi_mv
  print delay_ns delay_hi_ns delay_zero_ns delay_zero_hi_ns recover_ns
  print kick_mv kick_hi_mv disturb_mv disturb_hi_mv
  print idd_ua swing_pct clean rises_a rises_b rises_sweep_a rises_sweep_b pair_margin_mv tail_margin_mv input_ff
else
  echo error: a measurement failed or came from the wrong edge
  print cross_a trip_a out_a fall_a low_a up_a down_a idd cross_b trip_b out_b fall_b low_b up_b down_b
end

* en low, core holding vbp at vdd
alter venable dc = 0
alter ibias dc = 0
tran 1n 3u
let off = -1
let out_off = -1
meas tran off avg vsense#branch from=2u to=3u
meas tran out_off max v(out) from=1u to=3u
if off = -1 or out_off = -1
  echo error: no disabled current
else
  let off_na = off * 1e9
  let out_off_mv = out_off * 1e3
  print off_na out_off_mv
end
.endc

.end
