convergence: whole oscillator at the nominal code with trap and gear, at the bench step and at finer ones
.include cells/spreadtrim.spice

.param supply={vdd} en_off=1
.param bit0=0 bit1=0 bit2=1 bit3=0 bit4=1 bit5=1 bit6=0
.include benches/oscillator.inc

.control
save clk en vmeas#branch
set wr_singlescale
set wr_vecnames

* reset puts back the deck's options, so the method is set after it
option method=trap
tran 1n 40u 0 3n
wrdata trap_3n.txt v(clk) v(en) i(vmeas)
destroy all
reset
option method=trap
tran 1n 40u 0 1.5n
wrdata trap_1n5.txt v(clk) v(en) i(vmeas)
destroy all
reset
option method=trap
tran 1n 40u 0 0.75n
wrdata trap_0n75.txt v(clk) v(en) i(vmeas)
destroy all
reset
option method=gear
tran 1n 40u 0 3n
wrdata gear_3n.txt v(clk) v(en) i(vmeas)
destroy all
reset
option method=gear
tran 1n 40u 0 1.5n
wrdata gear_1n5.txt v(clk) v(en) i(vmeas)
.endc
.end
