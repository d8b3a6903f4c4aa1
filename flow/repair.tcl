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
