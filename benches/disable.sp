disable: en falling in the high phase of clk
.include cells/spreadtrim.spice

.param supply={vdd} en_off=1
.param bit0=0 bit1=0 bit2=1 bit3=0 bit4=1 bit5=1 bit6=0
.include benches/oscillator.inc

.control
save clk en
tran 1n 30u 0 3n
meas tran t_edge when v(clk)=0.9 rise=20
meas tran t_next when v(clk)=0.9 rise=21
let period = t_next - t_edge
let fall_at = t_edge + 2 * period + 0.2 * period
alterparam en_off = $&fall_at
reset
tran 1n 30u 0 3n
meas tran high_rise when v(clk)=0.9 rise=21
meas tran high_fall when v(clk)=0.9 fall=21
meas tran last_rise when v(clk)=0.9 rise=22
meas tran last_fall when v(clk)=0.9 fall=22
meas tran en_fall when v(en)=0.9 fall=1
let high_ns = 1e9 * (high_fall - high_rise)
let last_pulse_ns = 1e9 * (last_fall - last_rise)
let en_after_edge_ns = 1e9 * (en_fall - last_rise)
print high_ns last_pulse_ns en_after_edge_ns
.endc
.end
