current_design sequencer

set clock_period 4.0
set io_fraction 0.2

create_clock -name ref_clk -period $clock_period [get_ports clk]

set_input_delay [expr {$clock_period * $io_fraction}] -clock ref_clk [all_inputs -no_clocks]
set_output_delay [expr {$clock_period * $io_fraction}] -clock ref_clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
