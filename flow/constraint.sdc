# hackle_seq at the macro clock
current_design hackle_seq

set period 390.625
create_clock -name clk -period $period [get_ports clk]
set_input_transition 1.0 [all_inputs]

# PD is asynchronous. Its release is taken in by release_sync, and every other
# flop has its reset value on its D input for the first edges after release.
set_false_path -from [get_ports pd]

# outputs feed the clock generator, the bias and the VALID pin
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
