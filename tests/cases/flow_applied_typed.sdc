###############################################################################
# Created by write_sdc
###############################################################################
current_design sequencer
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 1000.0000 [get_ports {clk}]
set_clock_uncertainty -setup 0.2500 clk
set_clock_uncertainty -hold 0.0500 clk
set_propagated_clock [get_clocks {clk}]
set_input_delay 2.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {int_count[0]}]
set_input_delay 200.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {int_count[0]}]
set_input_delay 2.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {int_count[1]}]
set_input_delay 200.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {int_count[1]}]
set_input_delay 2.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {int_count[2]}]
set_input_delay 200.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {int_count[2]}]
set_input_delay 2.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {int_count[3]}]
set_input_delay 200.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {int_count[3]}]
set_input_delay 2.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {int_count[4]}]
set_input_delay 200.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {int_count[4]}]
set_input_delay 2.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {int_count[5]}]
set_input_delay 200.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {int_count[5]}]
set_input_delay 2.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {int_count[6]}]
set_input_delay 200.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {int_count[6]}]
set_input_delay 2.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {int_count[7]}]
set_input_delay 200.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {int_count[7]}]
set_input_delay 2.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {mem_count[0]}]
set_input_delay 200.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {mem_count[0]}]
set_input_delay 2.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {mem_count[1]}]
set_input_delay 200.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {mem_count[1]}]
set_input_delay 2.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {mem_count[2]}]
set_input_delay 200.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {mem_count[2]}]
set_input_delay 2.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {mem_count[3]}]
set_input_delay 200.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {mem_count[3]}]
set_input_delay 2.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {mem_count[4]}]
set_input_delay 200.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {mem_count[4]}]
set_input_delay 2.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {mem_count[5]}]
set_input_delay 200.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {mem_count[5]}]
set_input_delay 2.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {mem_count[6]}]
set_input_delay 200.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {mem_count[6]}]
set_input_delay 2.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {mem_count[7]}]
set_input_delay 200.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {mem_count[7]}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -add_delay [get_ports {rst_n}]
set_input_delay 2.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {start}]
set_input_delay 200.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {start}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {beam}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {beam}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {busy}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {busy}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {pd}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {pd}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {ph_rst}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {ph_rst}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {ph_samp}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {ph_samp}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {ph_sel}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {ph_sel}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {ph_selj}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {ph_selj}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {ph_sh}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {ph_sh}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {ph_sub}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {ph_sub}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {valid}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {valid}]
set_max_delay -ignore_clock_latency\
    -from [get_ports {rst_n}] 100.0000
set_false_path -hold\
    -from [get_ports {rst_n}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0100 [get_ports {beam}]
set_load -pin_load 0.0100 [get_ports {busy}]
set_load -pin_load 0.0100 [get_ports {pd}]
set_load -pin_load 0.0100 [get_ports {ph_rst}]
set_load -pin_load 0.0100 [get_ports {ph_samp}]
set_load -pin_load 0.0100 [get_ports {ph_sel}]
set_load -pin_load 0.0100 [get_ports {ph_selj}]
set_load -pin_load 0.0100 [get_ports {ph_sh}]
set_load -pin_load 0.0100 [get_ports {ph_sub}]
set_load -pin_load 0.0100 [get_ports {valid}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {clk}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {start}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {int_count[7]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {int_count[6]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {int_count[5]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {int_count[4]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {int_count[3]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {int_count[2]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {int_count[1]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {int_count[0]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {mem_count[7]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {mem_count[6]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {mem_count[5]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {mem_count[4]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {mem_count[3]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {mem_count[2]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {mem_count[1]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {mem_count[0]}]
###############################################################################
# Design Rules
###############################################################################
set_timing_derate -cell_delay -early 0.9500
set_timing_derate -cell_delay -late 1.0500
set_timing_derate -net_delay -early 0.9700
set_timing_derate -net_delay -late 1.0300
set_timing_derate -cell_check -late 1.1000
