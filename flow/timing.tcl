set corner $::env(CORNER)
set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)
set figures [list setup_slack_${corner}_ns hold_slack_${corner}_ns]

proc fail {message} {
    global figures
    puts stderr "timing at the $::env(CORNER) corner: $message"
    foreach figure $figures {
        puts "$figure = failed"
    }
    exit 1
}

proc captured {script} {
    sta::redirect_string_begin
    set status [catch {uplevel 1 $script} message]
    set text [sta::redirect_string_end]
    if {$status} {
        fail $message
    }
    return [string trim $text]
}

if {[catch {
    read_liberty $::env(LIBERTY)
    read_db $results/6_final.odb
    source $::env(SDC)
} message]} {
    fail $message
}

# open the latch loops
# OpenSTA cuts every combinational loop at a point of its own choosing,
# whatever set_disable_timing says, and may cut a budgeted path. Each feedback
# input is therefore moved to an unconnected copy of its cell, which keeps its
# load on the net.
set copy 0
foreach pin $loop_breaks {
    set net [get_nets -of_objects $pin]
    set master [get_full_name [get_lib_cells -of_objects [get_cells -of_objects $pin]]]
    set port [get_property $pin lib_pin_name]
    disconnect_pin $net $pin
    make_instance loop_load_$copy $master
    connect_pin $net loop_load_$copy/$port
    incr copy
}

# parasitics from the flow's OpenRCX extraction of the routed layout
if {[catch {read_spef $results/6_final.spef} message]} {
    fail $message
}
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# every endpoint constrained, no loop left
set problems [captured {check_setup -loops -unconstrained_endpoints -no_input_delay -no_output_delay}]
if {$problems ne ""} {
    fail "check_setup: $problems"
}
set unconstrained [captured {report_checks -unconstrained -path_delay min_max -group_path_count 100}]
if {[string match -nocase "*unconstrained*" $unconstrained]} {
    fail "unconstrained paths: $unconstrained"
}

# every budget timed
set table {}
foreach {event from to limit} $budgets {
    lassign $from from_edge from_ports
    lassign $to to_edge to_ports
    foreach start $from_ports {
        foreach end $to_ports {
            set paths [find_timing_paths -${from_edge}_from [get_ports $start] \
                -${to_edge}_to [get_ports $end] -path_delay max]
            if {[llength $paths] == 0} {
                fail "no $event path from $start ($from_edge) to $end ($to_edge)"
            }
            set slack [get_property [lindex $paths 0] slack]
            lappend table [format "%-8s %-10s %-4s %-11s %-4s %6.3f %7.3f" \
                $event $start $from_edge $end $to_edge $limit $slack]
        }
    }
}

set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach slack [list $setup $hold] {
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        fail "no finite slack ($slack)"
    }
}

set report [open $reports/timing_$corner.rpt w]
puts $report "budgets at the $corner corner: event, from, edge, to, edge, limit ns, slack ns"
puts $report [join $table \n]\n
close $report
sta::redirect_file_append_begin $reports/timing_$corner.rpt
report_checks -path_delay max -group_path_count 20 -format end
report_checks -path_delay min -group_path_count 20 -format end
report_checks -path_delay max -fields {slew cap} -digits 3
report_checks -path_delay min -fields {slew cap} -digits 3
sta::redirect_file_end

puts [format "setup_slack_%s_ns = %.3f" $corner $setup]
puts [format "hold_slack_%s_ns = %.3f" $corner $hold]
