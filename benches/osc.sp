osc: whole oscillator from enable at the nominal code
.include cells/spreadtrim.spice

vsupply vdd 0 {vdd}
vmeas vdd vdd_dut 0

* en from a 10 kohm driver with a 2 ns edge
ven en_src 0 pwl(0 0 2u 0 2.002u {vdd})
ren en_src en 10k

* nominal code 52
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 {vdd}
vt3 trim3 0 0
vt4 trim4 0 {vdd}
vt5 trim5 0 {vdd}
vt6 trim6 0 0

xdut vdd_dut 0 en trim0 trim1 trim2 trim3 trim4 trim5 trim6 clk spreadtrim

* clock load, one flip-flop clock pin and 10 ff of wire
xload clk d 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
vd d 0 0
cwire clk 0 10f

.control
save clk en xdut.vx xdut.vo1 vmeas#branch
tran 1n 60u 0 10n
set wr_singlescale
set wr_vecnames
wrdata osc.txt v(clk) v(en) v(xdut.vx) v(xdut.vo1) i(vmeas)
.endc
.end
