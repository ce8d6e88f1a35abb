create_clock -name clock -period 5.0 [get_ports clock]

set inputs [delete_from_list [all_inputs] [get_ports clock]]
set_input_delay 1.0 -clock clock $inputs
set_output_delay 1.0 -clock clock [all_outputs]
