current_design trim_sar

set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]

# dec settles within 100 ns of the rising edge that latches the comparator, and the board releases
# rst_n at a rising edge, so both have half a period to the registers' falling edge.
set_input_delay -max 100 -clock clk [get_ports {dec rst_n}]
set_input_delay -min 0 -clock clk [get_ports {dec rst_n}]

# phys_request changes at any time and feeds only the first stage of the two-flop synchroniser.
# Its hold check means nothing, and a bound on the path to that stage replaces the setup check
# so that the synchroniser keeps nearly the whole period to resolve.
set_input_delay 0 -clock clk [get_ports phys_request]
set_max_delay 20 -ignore_clock_latency -from [get_ports phys_request]
set_false_path -hold -from [get_ports phys_request]

# the DAC and the feedback switches need their inputs 400 ns before the comparator latches
set_output_delay -max 400 -clock clk [get_ports {code[*] half done settle phys}]
set_output_delay -min 0 -clock clk [get_ports {code[*] half done settle phys}]

# latch_clk is clk gated by done and clocks only the comparator, outside this block. With no
# register behind the gate the timer infers no clock-gating check, so latch_clk is timed as an
# output instead: done, launched on the falling edge, must settle before clk rises, which keeps
# the gate from glitching.
set_output_delay -max 400 -clock clk [get_ports latch_clk]
set_output_delay -min 0 -clock clk [get_ports latch_clk]
