current_design sequencer

# CLOCK
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# START, SLEEP, READ and the counts are taken to come from a controller on the same clock.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set data_inputs [get_ports {start sleep read mem_count[*] int_count[*]}]
set_input_delay -max 200 -clock clk $data_inputs
set_input_delay -min 2 -clock clk $data_inputs

# RESET
# RST_N is asynchronous to the clock. Every register but the first stage of the release
# synchroniser keeps its reset value through the release, so recovery needs only a bound and
# removal is not checked.
set_input_delay 0 -clock clk [get_ports rst_n]
set_max_delay 100 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# OUTPUTS
# Each output drives one phase driver input (about 3 fF of gate) through up to 100 um of
# met1 and met2 (about 7 fF).
set_load 0.010 [all_outputs]
set_output_delay -max 200 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
