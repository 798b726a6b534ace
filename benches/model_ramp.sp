model ramp: timing cell charged by the core's ich, a comparator on vo1 for c1, and the latch; needs .param supply and bit0 to bit6

vsupply vdd 0 {supply}

* en of the core and comparator, and en of the latch, each from a 10 kohm
* driver with 2 ns edges, high from 0.1 us; the ramp runs hold the core's en
* high from the operating point on (alter @ven[pwl])
ven en_src 0 pwl(0 0 0.1u 0 0.102u {supply})
ren en_src en 10k
vlen latch_en_src 0 pwl(0 0 0.1u 0 0.102u {supply})
rlen latch_en_src latch_en 10k

vt0 trim0 0 {bit0 * supply}
vt1 trim1 0 {bit1 * supply}
vt2 trim2 0 {bit2 * supply}
vt3 trim3 0 {bit3 * supply}
vt4 trim4 0 {bit4 * supply}
vt5 trim5 0 {bit5 * supply}
vt6 trim6 0 {bit6 * supply}

xcore vdd 0 en vx vtop vo1 vo2 ich vbp ready refcore
xota vdd 0 en vbp vo1 vo2 vx ota
xrout vdd 0 vo1 vo2 trim0 trim1 trim2 trim3 trim4 trim5 trim6 routpair
xtiming ich 0 phi phib dis1 dis2 vc1 vc2 timing
xcmp vdd 0 en vbp vc1 vo1 reset comparator

* The second comparator is kept on vc2, vo1 and vbp as a load only. Its
* switching moves the core's operating point, and without it the c1 ramp read
* 0.33% short at ss_cold.
xload_cmp vdd 0 en vbp vc2 vo1 load_out comparator
cload_out load_out 0 15f
xlatch vdd 0 latch_en ready set reset phi phib dis1 dis2 clk latch

* c2 ends its ramp on an ideal comparator whose threshold lies above vo1 by the
* overshoot that the real comparator gave c1 on its last ramp (tracked while c1
* charges, held from the rising edge of reset). The ich node follows a
* capacitor above vo1 and returns that charge to the next one, so c1 starts
* each ramp as it does in the oscillator.
bovershoot overshoot_in 0 v = v(vc1) - v(vo1)
btrack tracking 0 v = (1 - v(phib) / {supply}) * (1 - v(reset) / {supply})
strack overshoot_in overshoot tracking 0 track
.model track sw(vt=0.5 vh=0.1 ron=100 roff=1e15)
chold overshoot 0 1p
bset set 0 v = {supply} * 0.5 * (1 + tanh((v(vc2) - v(vo1) - max(v(overshoot), 0)) / 1m))

* clock load, one flip-flop clock pin and 10 ff of wire
xload clk d 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
vd d 0 0
cwire clk 0 10f
