create_clock -name budget -period 2.0
set_input_delay 0 -clock budget [all_inputs]
set_output_delay 0 -clock budget [get_ports $::env(TIMED_OUTPUTS)]
set_input_transition 0.0966 [all_inputs]
set_load $::env(LOAD_Y) [get_ports y]
set_load $::env(LOAD_Z) [get_ports z]

set budgets [list \
    first {rise a} {rise y} $::env(BUDGET_Y) \
    second [list rise $::env(SECOND_FROM)] {rise z} $::env(BUDGET_Z)]
foreach {event from to limit} $budgets {
    lassign $from from_edge from_ports
    lassign $to to_edge to_ports
    set_max_delay $limit -${from_edge}_from [get_ports $from_ports] \
        -${to_edge}_to [get_ports $to_ports]
}
set loop_breaks {}
