osc: whole oscillator from enable at the nominal code
.include cells/spreadtrim.spice

* nominal code 52
.param supply={vdd} en_off=1
.param bit0=0 bit1=0 bit2=1 bit3=0 bit4=1 bit5=1 bit6=0
.include benches/oscillator.inc

* 40 us hold settling after enable and then the final window of 10 periods (the
* --final of the post script) for settling up to 25 us at ss_cold (0.77 MHz) and
* 28 us at tt; a slower start fails the run (design notes, Run lengths)
.control
save clk en xdut.vx xdut.vo1 vmeas#branch
* The run holds 16 periods after the slowest sample's settling at each corner.
* The slow corner is the low-supply one (0.77 MHz, settled by 13 us), so the
* run is 40 us below 1.7 V, 32 us up to 1.9 V (tt) and 26 us above (ff_hot).
if @vsupply[dc] < 1.7
  tran 1n 40u 0 3n
else
  if @vsupply[dc] < 1.9
    tran 1n 32u 0 3n
  else
    tran 1n 26u 0 3n
  end
end
set wr_singlescale
set wr_vecnames
wrdata osc.txt v(clk) v(en) v(xdut.vx) v(xdut.vo1) i(vmeas)
.endc
.end
