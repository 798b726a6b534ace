rampstart: whole oscillator with en tied to a supply ramp, needs .param ramp (its length in s)
.include cells/spreadtrim.spice

* The supply rises from 0 to {vdd} in {ramp} and en follows it through 10 kohm, so the
* core, the OTA and the latch wake up while the supply is still low. CI runs a 200 us
* ramp (signoff/powerup.toml), still slow against the core's few-microsecond start; the
* 1 ms ramp is recorded at the three corners (make rampstart-1ms). The run ends 40 us
* after the ramp, which holds the 20 periods of the final window at ss_cold (0.77 MHz)
* after the supply has stopped moving; the post script fails when it does not.
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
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

* 20 ns at most: 50 and 100 ns moved the final frequency by 3 and 6% (design notes, Run lengths)
.tran 1n {ramp + 40u} 0 20n

.control
save clk en vdd vmeas#branch xdut.vo1 xdut.ready
run
set wr_singlescale
set wr_vecnames
wrdata rampstart.txt v(clk) v(en) v(vdd) v(xdut.vo1) v(xdut.ready) i(vmeas)
.endc
.end
