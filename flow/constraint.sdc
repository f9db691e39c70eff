current_design denlog_seq

# CLOCK
set clock_period 100.0
create_clock -name tclk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks tclk]

# TESTER AND DECODE INTERFACE
set_input_delay  [expr {0.2 * $clock_period}] -clock tclk [get_ports rst_n]
set_output_delay [expr {0.2 * $clock_period}] -clock tclk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
