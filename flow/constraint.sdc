# filter clock of the high range, with a 5% derate
current_design sequencer

set period 2500
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The range pin and the reset release are asynchronous and each passes two flops.
set_false_path -from [get_ports {range_pin rst_n}]

set_input_transition 0.5 [all_inputs]
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_load 0.02 [all_outputs]
