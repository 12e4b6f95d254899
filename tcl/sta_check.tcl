# sta_check.tcl: OpenSTA reads a Liberty file and times its cell in a one-instance netlist.
#   tclsh tcl/sta_check.tcl LIB [WORKDIR]     exit 0 pass, 1 fail, 2 bad input
# OpenSTA exits 0 on a wrong-sized table (1259, 1261), a non-number (1310) and a missing cell
# (198, 199) and then reports delay 0: so any Warning or Error fails here, and so does a path
# whose arrival is not positive.

source [file join [file dirname [file normalize [info script]]] libcmp.tcl]

proc sta_check {lib work} {
    if {[catch {lib::load $lib} tree]} { return [list 2 "$lib: $tree"] }
    set cells [lib::find [lindex $tree 0] g cell]
    if {[llength $cells] != 1} { return [list 2 "$lib: holds [llength $cells] cells: give a one-cell Liberty"] }
    set cell [lindex $cells 0]
    set name [lindex $cell 2 0]
    set ins {}; set outs {}
    foreach p [lib::find $cell g pin] {
        set dir [lib::attr $p direction]
        if {$dir eq "input"} { lappend ins [lindex $p 2 0] } elseif {$dir eq "output"} { lappend outs [lindex $p 2 0] }
    }
    file mkdir $work
    set conn [lmap p [concat $ins $outs] {format ".%s(%s)" $p [string tolower $p]_n}]
    set v "module top ([join [lmap p [concat $ins $outs] {format %s_n [string tolower $p]}] {, }]);\n"
    foreach p $ins { append v "  input [string tolower $p]_n;\n" }
    foreach p $outs { append v "  output [string tolower $p]_n;\n" }
    append v "  $name u1 ([join $conn {, }]);\nendmodule\n"
    set f [open [file join $work top.v] w]; puts -nonewline $f $v; close $f
    set s "read_liberty [file normalize $lib]\nread_verilog [file normalize [file join $work top.v]]\nlink_design top\n"
    append s "set_input_transition 0.1 \[all_inputs\]\nset_load 0.005 \[all_outputs\]\n"
    append s "report_checks -unconstrained -digits 4\n"
    set f [open [file join $work run.tcl] w]; puts -nonewline $f $s; close $f
    set rc [catch {exec sta -no_init -exit [file join $work run.tcl] 2>@1} out]
    set why {}
    if {$rc} { lappend why "sta exited non-zero" }
    foreach line [split $out \n] {
        if {[regexp {^(Warning|Error)} $line]} { lappend why $line }
    }
    if {![regexp -line {^\s*(-?[0-9.]+)\s+data arrival time} $out -> arr] || $arr <= 0} {
        lappend why "no positive arrival time in the report"
    }
    return [list [expr {[llength $why] ? 1 : 0}] [join [concat $why [list $out]] \n]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} { puts stderr "usage: sta_check.tcl LIB \[WORKDIR\]"; exit 2 }
    set lib [lindex $argv 0]
    if {![file readable $lib]} { puts stderr "sta_check: cannot read $lib: give a Liberty file"; exit 2 }
    set work [expr {[llength $argv] == 2 ? [lindex $argv 1] :
        [file join [file dirname [file normalize [info script]]] .. build sta_check [file rootname [file tail $lib]]]}]
    lassign [sta_check $lib $work] rc msg
    puts $msg
    puts "sta_check: [expr {$rc ? "FAIL" : "pass"}] $lib"
    exit $rc
}
