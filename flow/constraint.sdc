# hackle_digital at the macro clock
current_design hackle_digital

set period 390.625
create_clock -name clk -period $period [get_ports clk]
set_input_transition 1.0 [all_inputs]

# PD is asynchronous. Its release is taken in by release_sync, and every other
# flop has its reset value on its D input for the first edges after release
# (the decimator's clock stays gated off while clear is high).
set_false_path -from [get_ports pd]

# SEL, SCAN and OSR come from another clock domain and are only read through
# the two-flop synchroniser in_sync1/in_sync2, so their paths are not timed.
set_false_path -from [get_ports {sel_in[*] scan_in osr_in}]

# The core's retimed bit is launched at the end of ph1, a few ns after clk
# falls, and the decimator takes it on the next rising edge. The max delay
# allows 10 ns past the falling edge.
set_input_delay -max [expr {0.5 * $period + 10.0}] -clock clk [get_ports data]
set_input_delay -min [expr {0.5 * $period}] -clock clk [get_ports data]

# outputs feed the clock generator, the bias, the multiplexer and the pins
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
