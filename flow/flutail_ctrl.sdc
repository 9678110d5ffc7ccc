current_design flutail_ctrl

# the flow takes synthesis's clock period from this line by its name
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]

# drivers in flutail_digital
set_driving_cell -lib_cell sg13g2_and2_1 -pin X [get_ports {clk cmp}]
set_driving_cell -lib_cell sg13g2_dfrbp_1 -from_pin CLK -pin Q [get_ports rst_n]

# rst_n leaves the reset synchroniser, whose flops sit at the root of this
# block's clock tree. Their clock-to-output delay is left out, which only
# tightens the removal check.
set_input_delay 0.0 -clock clk [get_ports rst_n]

# cmp changes at any time and enters a two-flop synchroniser, so only its
# wire and buffer delay are bounded
set_input_delay 0.0 -clock clk [get_ports cmp]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports cmp]
set_false_path -hold -from [get_ports cmp]

# each output drives one isolation gate, and the switches behind it settle
# in the second half of the cycle
set_load 0.01 [all_outputs]
set_output_delay -max [expr {$clk_period / 2.0}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
