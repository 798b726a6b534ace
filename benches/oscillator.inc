* whole oscillator as the benches drive it; needs .param supply, en_off and bit0 to bit6

vsupply vdd 0 {supply}
vmeas vdd vdd_dut 0

* en from a 10 kohm driver with 2 ns edges, high from 2 us to en_off
ven en_src 0 pwl(0 0 2u 0 2.002u {supply} {en_off} {supply} {en_off + 2n} 0)
ren en_src en 10k

vt0 trim0 0 {bit0 * supply}
vt1 trim1 0 {bit1 * supply}
vt2 trim2 0 {bit2 * supply}
vt3 trim3 0 {bit3 * supply}
vt4 trim4 0 {bit4 * supply}
vt5 trim5 0 {bit5 * supply}
vt6 trim6 0 {bit6 * supply}

xdut vdd_dut 0 en trim0 trim1 trim2 trim3 trim4 trim5 trim6 clk spreadtrim

* clock load, one flip-flop clock pin and 10 ff of wire
xload clk d 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
vd d 0 0
cwire clk 0 10f
