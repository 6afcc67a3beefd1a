current_design dp8

create_clock -name clk -period 5.0 [get_ports clk]

# Inputs arrive and outputs leave a fifth of a period from the edge
set io_delay [expr {0.2 * [get_property [get_clocks clk] period]}]
set_input_delay $io_delay -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay $io_delay -clock clk [all_outputs]

# Pass cells are slower with the block's data drivers than with Liberty's ideal sources
source $::env(ONPITCH_SELECT_DERATE)
