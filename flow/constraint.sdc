current_design tusvel_ctrl

set clk_period 5
set inputs [get_ports {rst_n mode ce we}]
set outputs [all_outputs]

# CLOCK
create_clock -name clk -period $clk_period [get_ports clk]

# BENCH DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.005 $outputs  ;# a kit buffer's input and its stub

# INPUTS
# Counted from CLK at the pin, because the bench times its inputs there: 1 ns of set-up and 1 ns of
# hold. Low energy's 2 ns at 0.855 V covers the same gates about 1.7 times slower. RST_N is timed under
# the same rule.
set_input_delay -clock clk -max [expr {$clk_period - 1.0}] $inputs
set_input_delay -clock clk -min 1.0 $inputs

# The falling-edge register holds 0 until ending rises, a rising edge after the release at the earliest,
# so a release close to a falling edge leaves it at 0 either way.
set_false_path -from [get_ports rst_n] -fall_to [get_clocks clk]

# OUTPUTS
# Every output qualifies the CLK edge half a cycle after the edge that moved it, and the analog blocks
# buffer CLK from the pin themselves. Both edges are references, and 1 ns is kept for the kit buffer
# and the gate that meets CLK.
set_output_delay -clock clk -max 1.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs
set_output_delay -clock clk -clock_fall -max 1.0 -add_delay $outputs
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay $outputs

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
