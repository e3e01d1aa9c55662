# Leytra logic constraints. Hand-off numbers come from the tree and pi benches of the clean-clone CI run of
# commit 6da0ba5 (schematic), taken as the worst of its four corners (doc/flow.md).

# clocks
create_clock -name clk_half -period 4.0 [get_ports clk_half_i]

# The word clock is the divider register's own output, rising on the falling edges of clk_half_i.
create_generated_clock -name word_clk -source [get_ports clk_half_i] -edges {2 4 6} \
  [get_pins {word_clk_o$_DFF_NN0_/Q}]

# on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk_half_i]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# tree outputs, taken on the rising edge of clk_half_i
set tree_delay_min 2.193
set tree_delay_max 3.688
set_input_delay -clock clk_half -min $tree_delay_min [get_ports {tree_i[*]}]
set_input_delay -clock clk_half -max $tree_delay_max [get_ports {tree_i[*]}]

# The reset is released 1 ns after a rising edge of clk_half_i, clear of the divider's falling edge.
set_input_delay -clock clk_half 1.0 [get_ports rst_ni]

# Interpolator controls leave on the falling edge of the word clock. They must hold still through the
# slices' write pulse, which opens and closes these times after the rising edge of word_clk_o.
set write_open  0.0752
set write_close 0.5691
set controls [get_ports {therm_i_o[*] gray_i_o[*] therm_q_o[*] gray_q_o[*]}]
set_output_delay -clock word_clk -reference_pin [get_ports word_clk_o] -max [expr {-$write_open}] $controls
set_output_delay -clock word_clk -reference_pin [get_ports word_clk_o] -min [expr {-$write_close}] $controls

# register port and status, synchronous to the word clock with 30% of its period on each side
# Inputs count from word_clk_o, which the master takes as its clock. Outputs count from the word clock's
# edge at the divider.
set port_budget 2.4
set register_inputs [get_ports {reg_addr_i[*] reg_wdata_i[*] reg_write_i}]
set_input_delay -clock word_clk -reference_pin [get_ports word_clk_o] -max $port_budget $register_inputs
set_input_delay -clock word_clk -reference_pin [get_ports word_clk_o] -min 0.0 $register_inputs
set status_outputs [get_ports {reg_rdata_o[*] data_o[*] locked_o flags_o[*]}]
set_output_delay -clock word_clk -max $port_budget $status_outputs
set_output_delay -clock word_clk -min 0.0 $status_outputs
