clock_edge: clk rise and fall at its load, latch driven as the comparators drive it

vsupply vdd 0 {vdd}
ven en 0 {vdd}
vready ready 0 {vdd}

* comparator-like drive, 0.3 ns edges through the output inverter's resistance
* reset at 40 ns leaves the latch low, then two clock periods from set and reset
vset set_source 0 pwl(0 0 0.1u 0 0.1003u {vdd} 0.126u {vdd} 0.1263u 0 0.22u 0 0.2203u {vdd} 0.246u {vdd} 0.2463u 0)
rset set_source set 2k
vreset reset_source 0 pwl(0 0 0.04u 0 0.0403u {vdd} 0.066u {vdd} 0.0663u 0 0.16u 0 0.1603u {vdd} 0.186u {vdd} 0.1863u 0 0.28u 0 0.2803u {vdd} 0.306u {vdd} 0.3063u 0)
rreset reset_source reset 2k
xdut vdd 0 en ready set reset phi phib dis1 dis2 clk latch

* timing load on the phases and discharge drives
xtiming ich 0 phi phib dis1 dis2 vc1 vc2 timing
iich 0 ich 1.8u

* clock load, one flip-flop clock pin and 10 ff of wire
xload clk d 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
vd d 0 0
cwire clk 0 10f

* a 5 ps step puts 10 points or more on each edge; the whole oscillator's 3 ns step
* crosses an edge in one step
.control
save clk
tran 5p 0.34u 0 5p
set wr_singlescale
set wr_vecnames
wrdata clock_edge.txt v(clk)
.endc
.end
