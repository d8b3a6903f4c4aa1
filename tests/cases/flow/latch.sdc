create_clock -name budget -period 2.0
set_input_delay 0 -clock budget [all_inputs]
set_output_delay 0 -clock budget [all_outputs]
set_input_transition 0.0966 [all_inputs]
set_load 0.01 [all_outputs]

set budgets {set {rise s} {rise q} 0.8}
set_max_delay 0.8 -rise_from [get_ports s] -rise_to [get_ports q]
set loop_breaks {}
foreach name $::env(LOOP_BREAKS) {
    lappend loop_breaks [get_pins $name]
}
