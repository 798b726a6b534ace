osc: whole oscillator from enable at the nominal code
.include cells/spreadtrim.spice

* nominal code 52
.param supply={vdd} en_off=1
.param bit0=0 bit1=0 bit2=1 bit3=0 bit4=1 bit5=1 bit6=0
.include benches/oscillator.inc

* The run holds settling after enable and then the final window of 10 periods (the
* --final of the post script); a start too slow for that fails the run, which is
* stricter than the start-up rows (design notes, Run lengths).
.control
save clk en xdut.vx xdut.vo1 vmeas#branch
* The run holds 16 periods after the slowest sample's settling seen at each corner:
* 36 us below 1.7 V (ss_cold, 0.77 MHz, settled by 12.8 us), 26 us up to 1.9 V (tt,
* 6.5 us) and 22 us above (ff_hot, 1.27 MHz, 3.2 us). On the 33 CI runs of commit
* 5c04d90 these read within 0.06% of the 40, 32 and 26 us runs in frequency, 0.04% in
* duty and 0.5% in supply current, with the same shortest pulse and slowest settling
* (design notes, CI time and the core pool).
if @vsupply[dc] < 1.7
  tran 1n 36u 0 3n
else
  if @vsupply[dc] < 1.9
    tran 1n 26u 0 3n
  else
    tran 1n 22u 0 3n
  end
end
set wr_singlescale
set wr_vecnames
wrdata osc.txt v(clk) v(en) v(xdut.vx) v(xdut.vo1) i(vmeas)
.endc
.end
