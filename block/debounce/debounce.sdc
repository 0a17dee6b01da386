# The block has no clock. A virtual clock bounds each path from an input port
# to an output port. irq runs to a pad, whose line is taken as half as much
# again as the load of the other outputs.
create_clock -name sample -period 50
set_input_delay 0 -clock sample [all_inputs]
set_output_delay 0 -clock sample [all_outputs]
set_load 0.05 [all_outputs]
set_load 0.075 [get_ports irq]
