rampstart: whole oscillator with en tied to a 1 ms supply ramp
.include cells/spreadtrim.spice

vsupply vdd 0 pwl(0 0 1m {vdd})
vmeas vdd vdd_dut 0
ren vdd_dut en 10k

* nominal code 52
vt0 trim0 0 0
vt1 trim1 0 0
et2 trim2 0 vdd_dut 0 1
vt3 trim3 0 0
et4 trim4 0 vdd_dut 0 1
et5 trim5 0 vdd_dut 0 1
vt6 trim6 0 0

xdut vdd_dut 0 en trim0 trim1 trim2 trim3 trim4 trim5 trim6 clk spreadtrim
xload clk d 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
vd d 0 0
cwire clk 0 10f

.control
save clk en vmeas#branch xdut.vo1 xdut.ready
tran 1n 1.05m 0 20n
set wr_singlescale
set wr_vecnames
wrdata rampstart.txt v(clk) v(en) v(xdut.vo1) v(xdut.ready) i(vmeas)
.endc
.end
