comparator offset sensitivity: trip points for a threshold shift on each device

* The bias, threshold and slow triangle of comparator_block, with inn held at
* 0.40 V. Each device in turn gets 1 mV more delvto on top of the kit's own,
* and the upper and lower trip points are read again. tools/cmpsens.py weighs
* each change by the kit's mismatch coefficient over sqrt(w l). Each tran
* makes a new plot, so the shift is taken off the present delvto.
.param vlow=0.40 span=0.03 sweep=6u

vsupply vdd 0 {vdd}
xbias vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibias vbp 0 0.3u
ven en 0 {vdd}
vthreshold inn 0 {vlow}
vramp inp 0 pwl(0 {vlow-span} 1u {vlow-span} {1u+sweep} {vlow+span} {1u+2*sweep} {vlow-span})
xdut vdd 0 en vbp inp inn out comparator

* latch gate and wire
cload out 0 15f

.control
let shift = 1m
let stop = 1u + 2 * 6u + 200n
let later = 1u + 6u
tran 0.1n $&stop 0 0.5n
let diff = v(inp) - v(inn)
let outn = v(out) / v(vdd)
meas tran up find diff when outn=0.5 rise=1 td=1u
meas tran down find diff when outn=0.5 fall=1 td=$&later
let base_up_mv = up * 1e3
let base_down_mv = down * 1e3
print base_up_mv base_down_mv

* nfet_01v8_lvt
foreach dev xmn1 xmn2 xmn3 xmn4 xmn7 xmn8 xmn11
  let old = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[delvto]
  alter @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[delvto] = old + shift
  tran 0.1n $&stop 0 0.5n
  let diff = v(inp) - v(inn)
  let outn = v(out) / v(vdd)
  meas tran up find diff when outn=0.5 rise=1 td=1u
  meas tran down find diff when outn=0.5 fall=1 td=$&later
  let up_{$dev}_mv = up * 1e3
  let down_{$dev}_mv = down * 1e3
  print up_{$dev}_mv down_{$dev}_mv
  let old = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[delvto]
  alter @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[delvto] = old - shift
end

* pfet_01v8_lvt
foreach dev xmp1a xmp1b xmp1c xmp1d xmp2a xmp2b xmp2c xmp2d xmt1 xmt2 xmt3 xmt4 xmt5 xmt6 xmt7 xmt8 xmt9 xmt10 xmt11 xmt12 xmt13 xmt14 xmt15 xmt16 xmh xms1 xms2 xmp7 xmp8
  let old = @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[delvto]
  alter @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[delvto] = old + shift
  tran 0.1n $&stop 0 0.5n
  let diff = v(inp) - v(inn)
  let outn = v(out) / v(vdd)
  meas tran up find diff when outn=0.5 rise=1 td=1u
  meas tran down find diff when outn=0.5 fall=1 td=$&later
  let up_{$dev}_mv = up * 1e3
  let down_{$dev}_mv = down * 1e3
  print up_{$dev}_mv down_{$dev}_mv
  let old = @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[delvto]
  alter @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[delvto] = old - shift
end

* nfet_01v8
foreach dev xmn12
  let old = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[delvto]
  alter @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[delvto] = old + shift
  tran 0.1n $&stop 0 0.5n
  let diff = v(inp) - v(inn)
  let outn = v(out) / v(vdd)
  meas tran up find diff when outn=0.5 rise=1 td=1u
  meas tran down find diff when outn=0.5 fall=1 td=$&later
  let up_{$dev}_mv = up * 1e3
  let down_{$dev}_mv = down * 1e3
  print up_{$dev}_mv down_{$dev}_mv
  let old = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[delvto]
  alter @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[delvto] = old - shift
end

* pfet_01v8
foreach dev xmp11 xmp12
  let old = @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[delvto]
  alter @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[delvto] = old + shift
  tran 0.1n $&stop 0 0.5n
  let diff = v(inp) - v(inn)
  let outn = v(out) / v(vdd)
  meas tran up find diff when outn=0.5 rise=1 td=1u
  meas tran down find diff when outn=0.5 fall=1 td=$&later
  let up_{$dev}_mv = up * 1e3
  let down_{$dev}_mv = down * 1e3
  print up_{$dev}_mv down_{$dev}_mv
  let old = @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[delvto]
  alter @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[delvto] = old - shift
end
.endc

.end
