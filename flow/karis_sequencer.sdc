current_design karis_sequencer

# CLOCK
set clk_period 50.0
create_clock -name CLK -period $clk_period [get_ports CLK]

# PORTS
# RST_N and MODE come from the bench and the outputs drive the channel's buffers, so a
# fifth of the period is given to the world on either side.
set_input_delay [expr {0.2 * $clk_period}] -clock CLK [list [get_ports RST_N] [get_ports MODE]]
set_output_delay [expr {0.2 * $clk_period}] -clock CLK [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [list [get_ports RST_N] [get_ports MODE]]
set_load 0.01 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
