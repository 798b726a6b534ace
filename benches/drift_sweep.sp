drift_sweep: whole oscillator from enable at one code, needs .param code
.include cells/spreadtrim.spice

.param supply={vdd} en_off=1
.param bit0={code - 2 * floor(code / 2)}
.param bit1={floor(code / 2) - 2 * floor(code / 4)}
.param bit2={floor(code / 4) - 2 * floor(code / 8)}
.param bit3={floor(code / 8) - 2 * floor(code / 16)}
.param bit4={floor(code / 16) - 2 * floor(code / 32)}
.param bit5={floor(code / 32) - 2 * floor(code / 64)}
.param bit6={floor(code / 64)}
.include benches/oscillator.inc

* the drift bench's run length and step, at one temperature a run
.control
save clk en vmeas#branch
tran 1n 40u 0 3n
set wr_singlescale
set wr_vecnames
wrdata osc.txt v(clk) v(en) i(vmeas)
.endc
.end
