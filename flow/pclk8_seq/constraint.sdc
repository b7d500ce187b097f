current_design pclk8_seq

# CLOCK
create_clock -name clk -period 25.0 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# INPUTS
# rst_n and wake come from the system. Both are asynchronous and enter through synchronisers,
# so only their setup side is bounded and their hold and removal checks are cut.
set inputs [get_ports {rst_n wake}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n wake}]
set_input_delay -clock clk -max 5.0 $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_false_path -hold -from $inputs

# OUTPUTS
# Each output drives one driver input of the core (about 7 fF of gate) and its wire.
set outputs [all_outputs]
set_load 0.01 $outputs
set_output_delay -clock clk -max 20.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs
