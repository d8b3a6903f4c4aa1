# timing repair with the latch loops opened
# OpenSTA cuts each combinational loop at a point of its own choosing, which
# hid the abort and ready paths from the flow's own repair. Each feedback input
# is moved onto a placed copy of its cell for the repair, as in timing.tcl, and
# put back afterwards.
source $::env(BUDGET_SDC)

set block [ord::get_db_block]
set opened {}
set copy 0
foreach pin $loop_breaks {
    set net [get_nets -of_objects $pin]
    set inst [get_cells -of_objects $pin]
    set port [get_property $pin lib_pin_name]
    set name loop_open_$copy
    disconnect_pin $net $pin
    make_instance $name [get_full_name [get_lib_cells -of_objects $inst]]
    set placed [$block findInst $name]
    $placed setLocation {*}[[$block findInst [get_full_name $inst]] getLocation]
    $placed setPlacementStatus PLACED
    connect_pin $net $name/$port
    set_dont_touch [get_cells $name]
    lappend opened [list [get_full_name $inst] $port $name]
    incr copy
}

# smallest drive first
# Synthesis gives every gate module the same strong cell, so gates that only
# hang on a critical net (en_gate on gate, watch_drive on done_hold) load it
# for nothing. Every cell starts from the smallest drive of its family, and the
# repair sizes up what the budgets need.
foreach cell [get_cells *] {
    if {[string match loop_open_* [get_full_name $cell]]} {
        continue
    }
    set master [get_lib_cells -of_objects $cell]
    set library [lindex [split [get_full_name $master] /] 0]
    if {![regexp {^(.*)_([0-9]+)$} [get_name $master] -> family drive]} {
        continue
    }
    set drives [lmap other [get_lib_cells $library/${family}_*] {
        lindex [regexp -inline "^${family}_(\\d+)\$" [get_name $other]] 1
    }]
    set smallest [lindex [lsort -integer [lsearch -all -inline -not $drives {}]] 0]
    if {$smallest < $drive} {
        replace_cell $cell [get_lib_cells $library/${family}_$smallest]
    }
}

estimate_parasitics -placement
repair_timing_helper

foreach item $opened {
    lassign $item inst port name
    unset_dont_touch [get_cells $name]
    set pin [get_pins $name/$port]
    set net [get_nets -of_objects $pin]
    disconnect_pin $net $pin
    delete_instance [get_cells $name]
    connect_pin $net [get_pins $inst/$port]
}

detailed_placement
check_placement -verbose
