package require json

proc fail {message} {
    puts stderr "routing: $message"
    puts "route_violations = failed"
    exit 1
}

if {[catch {read_db $::env(RESULTS_DIR)/6_final.odb} message]} {
    fail $message
}

# markers left by the detailed router
set category [[ord::get_db_block] findMarkerCategory DRC]
if {$category eq "NULL"} {
    fail "6_final.odb holds no DRC markers of the detailed router"
}
set markers [$category getMarkerCount]

# the flow's detailed-route metrics: its DRC count must agree, and its antenna faults add
if {[catch {
    set channel [open $::env(LOG_DIR)/5_2_route.json]
    set metrics [json::json2dict [read $channel]]
    close $channel
} message]} {
    fail $message
}
foreach key {detailedroute__route__drc_errors detailedroute__antenna__violating__nets} {
    if {![dict exists $metrics $key] || ![string is integer -strict [dict get $metrics $key]]} {
        fail "no $key in 5_2_route.json"
    }
}
set reported [dict get $metrics detailedroute__route__drc_errors]
if {$reported != $markers} {
    fail "$markers DRC markers in the database, $reported in the flow metrics"
}
set antennas [dict get $metrics detailedroute__antenna__violating__nets]

puts "route_violations = [expr {$markers + $antennas}]"
