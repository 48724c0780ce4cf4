current_design musaro_ctrl

set clk_period 20.0
set io_delay [expr {$clk_period * 0.2}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# every input but clk lands on a synchroniser, so its delay here is nominal
set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
