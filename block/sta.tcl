# sta.tcl: OpenSTA on the routed block, at every Liberty corner of the spec with its own RC corner.
# Run by block/Makefile as  sta -no_init -exit sta.tcl  with
#   DULAB_CORNERS         the Liberty corners (rules.tcl rule(block_corners), in its order)
#   DULAB_LIBS_<corner>   that corner's Liberty files (the kit's hd one and each lab cell's)
#   DULAB_RC_<corner>     the RC corner it is paired with, DULAB_SPEF_<corner> the SPEF extracted with it
#   DULAB_V (routed netlist), DULAB_SDC (the SDC the flow wrote back), DULAB_CELLS (lab cells)
#   DULAB_EXTRA_SETUP_UNCERTAINTY, DULAB_EXTRA_HOLD_UNCERTAINTY (ns, optional): added clock
#     uncertainty, only for tests/15_block's slack boundary runs; the log says so.
# check.tcl judges the `dulab_sta` lines and fails on any warning or error (1259/1261/1310 bad
# tables, 198/199 black boxes only warn in OpenSTA).
set corners $::env(DULAB_CORNERS)
define_corners {*}$corners
foreach c $corners {
    foreach lib $::env(DULAB_LIBS_$c) {
        read_liberty -corner $c $lib
        puts "dulab_sta liberty $c $lib"
    }
}
read_verilog $::env(DULAB_V)
link_design dulab_block
read_sdc $::env(DULAB_SDC)
puts "dulab_sta sdc $::env(DULAB_SDC)"
foreach c $corners {
    read_spef -corner $c $::env(DULAB_SPEF_$c)
    puts "dulab_sta corner $c rc $::env(DULAB_RC_$c) spef $::env(DULAB_SPEF_$c)"
}
set_propagated_clock [all_clocks]
foreach {kind var} {setup DULAB_EXTRA_SETUP_UNCERTAINTY hold DULAB_EXTRA_HOLD_UNCERTAINTY} {
    if {[info exists ::env($var)] && $::env($var) ne ""} {
        set_clock_uncertainty -$kind $::env($var) [all_clocks]
        puts "dulab_sta extra_uncertainty $kind $::env($var)"
    }
}
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops
# every instance must be a linked Liberty cell with timing arcs, not a black box
foreach inst [get_cells *] {
    set cell [get_lib_cells -quiet -of_objects $inst]
    if {$cell eq ""} { puts "dulab_sta unlinked [get_full_name $inst]" }
}
foreach c $corners {
    puts "dulab_sta ---- corner $c"
    report_checks -corner $c -path_delay max -fields {slew cap input_pins} -digits 3
    report_checks -corner $c -path_delay min -fields {slew cap input_pins} -digits 3
    # every pin past its slew or capacitance limit (the design's max_transition of the spec, or
    # the Liberty's own where tighter; each output's Liberty max_capacitance)
    report_check_types -corner $c -max_slew -max_capacitance -violators -verbose
    # one path through each lab-cell instance, so the report shows the cell's own delay
    foreach inst [get_cells *] {
        if {[lsearch -exact $::env(DULAB_CELLS) [get_property $inst ref_name]] < 0} continue
        foreach pin [get_pins -of_objects $inst -filter "direction == output"] {
            puts "dulab_sta through $c [get_full_name $pin]"
            report_checks -corner $c -through $pin -path_delay max -fields {slew cap} -digits 3
        }
    }
}
puts "dulab_sta cells [llength [get_cells *]]"
# Pins past a limit at one corner (the report's VIOLATED lines: OpenSTA's violation counters
# count every corner at once).
proc violators {corner kind} {
    sta::redirect_string_begin
    report_check_types -corner $corner -$kind -violators
    llength [regexp -all -inline {\(VIOLATED\)} [sta::redirect_string_end]]
}
# slack in ns (the Liberty time unit), to the femtosecond so that a 1 ps boundary reads plainly
proc ns {x} { format %.6f $x }
set wns {max {} min {}}
foreach c $corners {
    set line "dulab_sta result $c"
    foreach {kind mm} {setup max hold min} {
        set s [worst_slack -corner $c -$mm]
        dict lappend wns $mm $s
        append line " ${kind}_wns [ns $s] ${kind}_tns [ns [total_negative_slack -corner $c -$mm]]"
    }
    append line " max_slew_violations [violators $c max_slew] max_cap_violations [violators $c max_capacitance]"
    puts $line
}
puts "dulab_sta setup_wns [ns [tcl::mathfunc::min {*}[dict get $wns max]]]"
puts "dulab_sta hold_wns [ns [tcl::mathfunc::min {*}[dict get $wns min]]]"
