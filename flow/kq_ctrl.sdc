current_design kq_ctrl

# the controller has no clock, so a virtual one carries the port budgets, and
# its period bounds every path that has no budget of its own
create_clock -name budget -period 2.0
set_input_delay 0 -clock budget [all_inputs]
set_output_delay 0 -clock budget [all_outputs]

# drivers and gate loads of the neighbouring blocks
# the routed wires to the ports stand in for the wiring between the blocks
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {gate rst}]
set_driving_cell -lib_cell sg13g2_inv_2 -pin Y [get_ports {hit_n awake late}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {done_hold done_watch}]
set_driving_cell -lib_cell sg13g2_inv_4 -pin Y [get_ports stop]
set_load 0.025 [get_ports {arm assist en}]
set_load 0.006 [get_ports stop_set_n]
set_load 0.005 [get_ports {start_hold start_watch}]
set_load 0.004 [get_ports ready]

# the sign-off derates, so that the flow's repair aims at the figures
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# budgets of the channel's events at the slow corner
# event, from edge and ports, to edge and ports, limit in ns
set budgets {
    detect      {fall hit_n}      {fall stop_set_n}                0.4
    arming      {rise gate}       {rise {arm assist en start_watch}} 0.4
    rearm       {fall done_hold}  {rise {arm assist start_watch}}  0.4
    ready       {rise {awake hit_n}} {rise ready}                  0.4
    quench      {rise stop}       {fall arm}                       0.4
    holdoff     {rise stop}       {rise start_hold}                0.4
    abort       {rise late}       {fall {arm assist start_watch}}  0.8
    abort       {fall hit_n}      {fall {arm assist start_watch}}  0.8
    abort       {rise late}       {rise start_hold}                0.8
    abort       {fall hit_n}      {rise start_hold}                0.8
}
foreach {event from to limit} $budgets {
    lassign $from from_edge from_ports
    lassign $to to_edge to_ports
    set_max_delay $limit -${from_edge}_from [get_ports $from_ports] \
        -${to_edge}_to [get_ports $to_ports]
}

# exceptions through the recovery latch name its driver pin, because a net
# in -through crashes OpenSTA here
set recovery [get_pins -of_objects [get_nets recovery] -filter "direction == output"]

# recovery rises only while ready is low, and falls only while done_hold or
# rst holds arm low, so it never moves ready or stop_set_n
set_false_path -through $recovery -to [get_ports {ready stop_set_n}]

# the fall of rst or done_hold never sets recovery: start_watch, which its set
# term needs, was held low while they were high
set_false_path -fall_from [get_ports {rst done_hold}] -rise_through $recovery

# loop breaks
# ready and recovery hold themselves through combinational feedback, and
# recovery also clears start_watch, which sets it. Each loop is opened at the
# input nearest the latch whose fan-in, traced back through internal nets, is
# the feedback net alone, so that every path from a port is still timed and a
# buffer that the flow puts on the feedback changes nothing.
proc feedback_sources {pin stops seen_name} {
    upvar 1 $seen_name seen
    set net [get_nets -of_objects $pin]
    set name [get_full_name $net]
    if {$name in $stops} {
        return [list $name]
    }
    if {$name in $seen} {
        return {}
    }
    lappend seen $name
    set sources {}
    foreach driver [get_pins -of_objects $net -filter "direction == output"] {
        foreach input [get_pins -of_objects [get_cells -of_objects $driver] -filter "direction == input"] {
            lappend sources {*}[feedback_sources $input $stops seen]
        }
    }
    return [lsort -unique $sources]
}

proc latch_feedback_pins {from_net to_net} {
    set stops [lsort -unique [concat [lmap port [get_ports *] {get_full_name $port}] $from_net $to_net]]
    set cells [get_cells -of_objects [get_pins -of_objects [get_nets $to_net] -filter "direction == output"]]
    set visited {}
    set found {}
    while {[llength $cells] > 0} {
        set cells [lassign $cells cell]
        set name [get_full_name $cell]
        if {$name in $visited} {
            continue
        }
        lappend visited $name
        foreach pin [get_pins -of_objects $cell -filter "direction == input"] {
            set seen {}
            set sources [feedback_sources $pin $stops seen]
            set net [get_nets -of_objects $pin]
            if {$sources eq [list $from_net]} {
                lappend found $pin
            } elseif {$from_net in $sources && [get_full_name $net] ni $stops} {
                lappend cells {*}[get_cells -of_objects [get_pins -of_objects $net -filter "direction == output"]]
            }
        }
    }
    if {[llength $found] == 0} {
        error "no feedback from $from_net into $to_net"
    }
    return $found
}

set loop_breaks {}
foreach {from_net to_net} {ready ready recovery recovery start_watch recovery} {
    lappend loop_breaks {*}[latch_feedback_pins $from_net $to_net]
}
set_disable_timing $loop_breaks
