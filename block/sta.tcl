# sta.tcl: OpenSTA on the routed block. Run by block/Makefile as
#   sta -no_init -exit sta.tcl   with DULAB_LIBS (the hd tt Liberty and the lab cells' Liberty),
#   DULAB_V (routed netlist), DULAB_SDC and, when the flow wrote one, DULAB_SPEF.
# The Makefile fails on any error and on warnings 1259/1261/1310 (bad tables), 198/199 (black boxes),
# and on negative setup or hold slack.
foreach lib $::env(DULAB_LIBS) { read_liberty $lib }
read_verilog $::env(DULAB_V)
link_design dulab_block
read_sdc $::env(DULAB_SDC)
if {[info exists ::env(DULAB_SPEF)] && $::env(DULAB_SPEF) ne ""} {
    read_spef $::env(DULAB_SPEF)
    puts "dulab_sta spef $::env(DULAB_SPEF)"
}
set_propagated_clock [all_clocks]
report_checks -path_delay max -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -fields {slew cap input_pins} -digits 3
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops
# every lab-cell instance must be a linked Liberty cell with timing arcs, not a black box
foreach inst [get_cells *] {
    set cell [get_lib_cells -quiet -of_objects $inst]
    if {$cell eq ""} { puts "dulab_sta unlinked [get_full_name $inst]" }
}
# one path through each lab-cell instance, so the report shows the cell's own delay
foreach inst [get_cells *] {
    if {[lsearch -exact $::env(DULAB_CELLS) [get_property $inst ref_name]] < 0} continue
    foreach pin [get_pins -of_objects $inst -filter "direction == output"] {
        puts "dulab_sta through [get_full_name $pin]"
        report_checks -through $pin -path_delay max -fields {slew cap} -digits 3
    }
}
puts "dulab_sta cells [llength [get_cells *]]"
# worst slack in ns (the library time unit)
puts "dulab_sta setup_wns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "dulab_sta hold_wns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
