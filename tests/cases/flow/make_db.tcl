set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
read_verilog $::env(NETLIST)
link_design $::env(TOP)

if {$::env(MARKERS) ne ""} {
    set category [odb::dbMarkerCategory_createOrReplace [ord::get_db_block] DRC]
    for {set marker 0} {$marker < $::env(MARKERS)} {incr marker} {
        odb::dbMarker_create $category
    }
}
write_db $::env(RESULTS_DIR)/6_final.odb
