current_design cal_engine

create_clock -name ref_clk -period 31.25 [get_ports ref_clk]
set_clock_uncertainty 0.25 [get_clocks ref_clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# start and osc_clk enter two-flop synchronisers, and rst_n only clears the reset synchroniser
set_false_path -from [get_ports {rst_n start osc_clk}]

set_output_delay 6.25 -clock ref_clk [get_ports {trim[*] done error}]
set_load 0.01 [all_outputs]
