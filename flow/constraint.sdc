# motmux sequencer constraints

source /opt/signoff/sdc.tcl

# clock
set clk_period 62.5
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# synchronous ports
set synchronous [get_ports {sel[*] wake_cycles[*]}]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.2 * $clk_period}] $synchronous
set_input_delay {*}$outside -min 0.1 $synchronous
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# asynchronous clears
# rst_n, por_n and pd are asynchronous to clk and reach only the registers' RESET_B pins.
# After a release only release_sync[0] can load a 1, and every other register reloads its
# reset value until running rises two edges later, so the release needs no recovery or
# removal check against clk. A 10 ns bound from the ports stands in for recovery, and the
# hold side is false.
set asynchronous [get_ports {rst_n por_n pd}]
set_input_delay 0.0 -clock clk $asynchronous
set_max_delay -ignore_clock_latency 10.0 -from $asynchronous
set_false_path -hold -from $asynchronous
