current_design lw_seq

create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads
set hub_inputs      [get_ports {rst_n en}]
set analog_inputs   [get_ports {det bias_ok}]
set hub_outputs     [get_ports {ready wake}]
set shifter_outputs [get_ports {bias_en amp_rst fast}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $hub_inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $analog_inputs
set_load 0.05 $hub_outputs
set_load 0.03 $shifter_outputs
set_max_fanout 8 [current_design]

# hub registers launch and capture on the rising edge of clk at the pin
set_input_delay -clock clk -max 200 $hub_inputs
set_input_delay -clock clk -min 0 $hub_inputs
set_output_delay -clock clk -max 200 $hub_outputs
set_output_delay -clock clk -min 0 $hub_outputs

# det and bias_ok change at any time and each enters a two-flop synchroniser,
# so the wire to the first stage gets a bound and no hold check
set_input_delay -clock clk 0 $analog_inputs
set_max_delay 10 -ignore_clock_latency -from $analog_inputs
set_false_path -hold -from $analog_inputs

# the level shifters take microseconds to switch, so half a period is a loose enough bound
set_output_delay -clock clk -max 500 $shifter_outputs
set_output_delay -clock clk -min 0 $shifter_outputs

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
