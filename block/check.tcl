# check.tcl: verdicts on the block's result files, shared by block/Makefile and tests/15_block.test.tcl.
#   tclsh check.tcl sta  STA.log            OpenSTA log from sta.tcl
#   tclsh check.tcl mdrc MDRC.log           Magic DRC log from mdrc.tcl
#   tclsh check.tcl kdrc KDRC.out           output of tcl/kdrc.tcl
#   tclsh check.tcl lvs  NETGEN.out         netgen's report file
#   tclsh check.tcl merge MERGE.log         the flow's GDS merge log (6_1_merge.log)
#   tclsh check.tcl cells ROUTED.v CELL...  every named lab cell has an instance in the netlist
# Prints one line, `PASS what detail` or `FAIL what: why`; exit 0 on PASS, 1 on FAIL.
# `source check.tcl` with ::dulab_check_lib set defines the procs only.
source [file join [file dirname [file normalize [info script]]] .. rules.tcl]

proc slurp {f} {
    if {![file readable $f]} { return -code error "no file $f" }
    set h [open $f]; set t [read $h]; close $h; return $t
}
# Each verdict proc returns {ok detail}.
# STA passes when it ran at every corner of the spec (rules.tcl rule(block_corners)), in its order and
# each with its own RC corner, and at each met setup and hold (slack >= 0) with no pin past its slew
# or capacitance limit.
proc verdict_sta {log} {
    set t [slurp $log]
    # Warnings 1259/1261 (table sizes), 1310 (not a number), 198/199 (black box) only warn in
    # OpenSTA and leave delays at 0; any warning or error at all fails here.
    set bad [regexp -all -line -inline {^(?:Warning|Error)[^\n]*} $t]
    if {[llength $bad]} { return [list 0 "[llength $bad] warning/error lines, first: [lindex $bad 0]"] }
    if {[regexp -line {^dulab_sta unlinked (.*)$} $t -> i]} { return [list 0 "unlinked instance $i"] }
    set ran [lmap {- c rc} [regexp -all -line -inline {^dulab_sta corner (\S+) rc (\S+) } $t] { list $c $rc }]
    set spec [lmap {c rc} $::rule(block_corners) { list $c $rc }]
    if {$ran ne $spec} { return [list 0 "corners and RC '[join $ran {, }]', spec '[join $spec {, }]'"] }
    set detail {}
    set fails {}
    foreach {c rc} $::rule(block_corners) {
        if {![regexp -line "^dulab_sta result $c (.*)\$" $t -> r]} { return [list 0 "no result at $c: sta did not finish"] }
        foreach k {setup_wns hold_wns max_slew_violations max_cap_violations} {
            if {![dict exists $r $k] || ![string is double -strict [dict get $r $k]]} { return [list 0 "no $k at $c"] }
        }
        dict with r {
            lappend detail "$c/$rc setup_wns $setup_wns hold_wns $hold_wns"
            if {$setup_wns < 0} { lappend fails "negative setup slack $setup_wns ns at $c" }
            if {$hold_wns < 0}  { lappend fails "negative hold slack $hold_wns ns at $c" }
            if {$max_slew_violations > 0} { lappend fails "$max_slew_violations pins past max_transition at $c" }
            if {$max_cap_violations > 0}  { lappend fails "$max_cap_violations pins past max_capacitance at $c" }
        }
    }
    foreach {- kind u} [regexp -all -line -inline {^dulab_sta extra_uncertainty (\S+) (\S+)$} $t] {
        lappend detail "with $u ns extra $kind uncertainty"
    }
    if {[llength $fails]} { return [list 0 "[join $fails {; }] ([join $detail {; }])"] }
    regexp -line {^dulab_sta cells (\d+)$} $t -> n
    return [list 1 "cells $n; [join $detail {; }]; no slew or capacitance violations"]
}
proc verdict_mdrc {log} {
    set t [slurp $log]
    if {![regexp -line {^mdrc_count (\d+)$} $t -> n]} { return [list 0 "no mdrc_count line: Magic did not finish"] }
    if {$n != 0} {
        set rules [regexp -all -line -inline {^mdrc_rule .*$} $t]
        return [list 0 "magic_drc $n: [join [lrange $rules 0 3] {; }]"]
    }
    return [list 1 "magic_drc 0"]
}
proc verdict_kdrc {out} {
    set t [slurp $out]
    if {![regexp -line {^klayout_drc (\d+)$} $t -> n]} { return [list 0 "no klayout_drc count"] }
    if {$n != 0} { return [list 0 "klayout_drc $n: [string map {\n { }} [string trim [lindex [split $t \n] 1 end]]]"] }
    return [list 1 "klayout_drc 0"]
}
proc verdict_lvs {out} {
    # Netgen exits 0 on every failure: the report is the only verdict.
    set t [slurp $out]
    if {[regexp {Property errors} $t]} { return [list 0 "property errors"] }
    if {[regexp {no matching pin} $t]} { return [list 0 "unmatched pins"] }
    if {[regexp {failed pin matching} $t]} { return [list 0 "pin matching failed"] }
    if {![regexp -line {^Final result: Circuits match uniquely\.$} $t]} {
        regexp -line {^Final result:.*$} $t last
        return [list 0 "no unique match ([expr {[info exists last] ? $last : {no final result}}])"]
    }
    return [list 1 "circuits match uniquely"]
}
# The GDS merge must place every cell from its LEF: a macro missing from the LEF the merge reads
# becomes a dummy whose flipped placements land a row off.
proc verdict_merge {log} {
    set t [slurp $log]
    set bad [regexp -all -line -inline {^Warning: Macro not found in LEF file: \S+} $t]
    if {[llength $bad]} { return [list 0 "[llength $bad] cells merged without a LEF: [lindex $bad 0]"] }
    if {![regexp {All LEF cells have matching GDS/OAS cells} $t]} { return [list 0 "no 'All LEF cells have matching GDS/OAS cells'"] }
    return [list 1 "every cell merged from its LEF and GDS"]
}
proc verdict_cells {v cells} {
    set t [slurp $v]
    set missing {}
    set counts {}
    foreach c $cells {
        set n [llength [regexp -all -line -inline "^\\s*$c\\s+\\S+\\s*\\(" $t]]
        lappend counts $c=$n
        if {$n == 0} { lappend missing $c }
    }
    if {[llength $missing]} { return [list 0 "lab cells not instanced: $missing"] }
    return [list 1 $counts]
}

if {[info exists ::dulab_check_lib]} return
set what [lindex $argv 0]
if {[catch {
    switch -- $what {
        sta - mdrc - kdrc - lvs - merge { set r [verdict_$what [lindex $argv 1]] }
        cells  { set r [verdict_cells [lindex $argv 1] [lrange $argv 2 end]] }
        default { puts stderr "usage: tclsh check.tcl sta|mdrc|kdrc|lvs|merge FILE | cells ROUTED.v CELL..."; exit 2 }
    }
} err]} { set r [list 0 $err] }
lassign $r ok detail
if {$ok} { puts "PASS block_$what $detail"; exit 0 }
puts "FAIL block_$what: $detail"
exit 1
