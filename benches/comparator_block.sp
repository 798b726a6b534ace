comparator block: delay, hysteresis and supply current

.param vthr=0.40 enable=1
.param slope=0.8e6 peak={vthr+0.04} start=1u rampt={peak/slope} dropt=20n gap=500n
.param t1={start+rampt} t2={t1+dropt} t3={t2+gap} t4={t3+rampt} t5={t4+dropt}
.param tri0={t5+gap} tri1={tri0+100n} tri2={tri1+500n} tri3={tri2+20u} tri4={tri3+20u}

* supply, measured at the block
vsupply vdd 0 {vdd}
vmeas vdd vdd_dut 0

* bias as the core makes it
xmbias vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibias vbp 0 {0.3u*enable}
xmhold vbp en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* enable
ven en_src 0 {enable*vdd}
ren en_src en 10k

* threshold node, as at vo1
vth inn_src 0 {vthr}
rth inn_src inn 450k
cth inn 0 0.5p

* two ramps with latch discharge, then a slow triangle for hysteresis
vramp inp_src 0 pwl(0 0 {start} 0 {t1} {peak} {t2} 0 {t3} 0 {t4} {peak} {t5} 0
+ {tri0} 0 {tri1} {vthr-0.02} {tri2} {vthr-0.02} {tri3} {vthr+0.02} {tri4} {vthr-0.02})
rinp inp_src inp 1k

xdut vdd_dut 0 en vbp inp inn out comparator

* latch input and wire
clatch out 0 5f
cwire out 0 10f

.control
save v(inp) v(inn) v(out) v(vdd) i(vmeas)

* nominal threshold
tran 0.2n 46.5u 0 1n
let diff = v(inp) - v(inn)
let outn = v(out) / v(vdd)
let iin = -i(vmeas)
meas tran tcross when diff=0 rise=2
meas tran tout when outn=0.5 rise=2
meas tran tdrop when diff=0 fall=2
meas tran tlow when outn=0.5 fall=2
meas tran idd avg iin from=3.09e-6 to=4.16e-6
meas tran tup when outn=0.5 rise=3
meas tran tdown when outn=0.5 fall=3
meas tran vup find diff at=tup
echo done
.endc
.end
