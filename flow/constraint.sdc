current_design vesal_sequencer

create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]

# PD and RST_N are asynchronous, but we still give them a budget of a fifth of the
# period so that the gate enable and the resets' recovery are timed.
set_input_delay 20 -clock clk [get_ports {pd rst_n}]
set_output_delay 20 -clock clk [get_ports {bias_en run ready}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {pd rst_n}]
set_load 0.05 [get_ports {bias_en run ready}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
