# verilog.tcl: the cell's Verilog model, written from lab.tcl, with specify delays from a Liberty.
#   tclsh tcl/verilog.tcl LAB_DIR [LIBERTY] > cell.v
#   tclsh tcl/verilog.tcl --check CELL.v LIBERTY      exit 0 if every specify delay equals the Liberty's
# Specify delays are cell_rise/cell_fall at the one documented point of lib::point (index nearest
# 0.1 ns input slew and 0.005 pF load), so the Verilog says which point it took and --check can redo it.
# Equal means equal as printed (6 decimals of ns): the writer and the check round the same way.

source [file join [file dirname [file normalize [info script]]] libcmp.tcl]

namespace eval vlog {}

proc vlog::lab {dir} {
    set f [file join $dir lab.tcl]
    if {![file readable $f]} { error "$f missing: give a lab folder such as labs/nand2_1" }
    # A child interpreter, so a lab file cannot touch the caller's variables.
    set i [interp create]
    $i eval [list source $f]
    set r [$i eval {array get lab}]
    interp delete $i
    return $r
}

# {in out rise fall} per arc, in ns, plus the point used.
proc vlog::delays {libfile cellname ins outs} {
    set cell [lib::cell [lib::load $libfile] $cellname]
    set r {}
    foreach out $outs {
        foreach in $ins {
            if {[catch {lib::table $cell $out $in cell_rise} rise]} continue
            set fall [lib::table $cell $out $in cell_fall]
            lassign [lib::point [lindex $rise 0] [lindex $rise 1]] i j
            set pt [list $i $j [lindex $rise 0 $i] [lindex $rise 1 $j]]
            lappend r [list $in $out [lindex $rise 2 $i $j] [lindex $fall 2 $i $j] $pt]
        }
    }
    return $r
}

proc vlog::fmt {x} { format %.6f $x }

proc vlog::write {labdir {libfile ""}} {
    array set lab [vlog::lab $labdir]
    set ports [concat $lab(inputs) $lab(outputs)]
    set v "// $lab(cell): written by tcl/verilog.tcl from [file join $labdir lab.tcl]; do not edit.\n"
    append v "`timescale 1ns / 1ps\n"
    append v "module $lab(cell) ([join $ports {, }]\n`ifdef USE_POWER_PINS\n    , VPWR, VGND, VPB, VNB\n`endif\n);\n"
    foreach p $lab(inputs) { append v "    input $p;\n" }
    foreach p $lab(outputs) { append v "    output $p;\n" }
    append v "`ifdef USE_POWER_PINS\n    inout VPWR, VGND, VPB, VNB;\n`endif\n"
    append v "    assign $lab(function);\n"
    if {$libfile ne ""} {
        set arcs [vlog::delays $libfile $lab(cell) $lab(inputs) $lab(outputs)]
        if {![llength $arcs]} { error "$libfile has no timing arcs for cell $lab(cell)" }
        lassign [lindex $arcs 0 4] i j s c
        append v "    // Delays: [file tail $libfile] cell_rise/cell_fall at index_1\[$i\] = $s ns input slew,\n"
        append v "    // index_2\[$j\] = $c pF load (nearest 0.1 ns and 0.005 pF).\n"
        append v "    specify\n"
        foreach a $arcs {
            lassign $a in out rise fall
            append v "        ($in => $out) = ([vlog::fmt $rise], [vlog::fmt $fall]);\n"
        }
        append v "    endspecify\n"
    }
    append v "endmodule\n"
}

proc vlog::check {vfile libfile} {
    set f [open $vfile]; set text [read $f]; close $f
    if {![regexp {module\s+(\w+)} $text -> cell]} { error "$vfile: no module" }
    set found {}
    foreach {- in out rise fall} [regexp -all -inline {\((\w+)\s*=>\s*(\w+)\)\s*=\s*\(\s*([-0-9.eE+]+)\s*,\s*([-0-9.eE+]+)\s*\)} $text] {
        dict set found "$in $out" [list $rise $fall]
    }
    set cellnode [lib::cell [lib::load $libfile] $cell]
    set bad {}
    set n 0
    foreach pin [lib::find $cellnode g pin] {
        set out [lindex $pin 2 0]
        foreach tm [lib::find $pin g timing] {
            set in [lib::attr $tm related_pin]
            incr n
            lassign [lindex [vlog::delays $libfile $cell [list $in] [list $out]] 0] - - rise fall
            if {![dict exists $found "$in $out"]} { lappend bad "no specify path ($in => $out)"; continue }
            lassign [dict get $found "$in $out"] vr vf
            if {$vr ne [vlog::fmt $rise] || $vf ne [vlog::fmt $fall]} {
                lappend bad "($in => $out) = ($vr, $vf) but Liberty says ([vlog::fmt $rise], [vlog::fmt $fall])"
            }
            dict unset found "$in $out"
        }
    }
    foreach k [dict keys $found] { lappend bad "specify path ($k) has no Liberty arc" }
    if {!$n} { lappend bad "$libfile: no timing arcs for $cell" }
    return $bad
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "--check"} {
        if {[llength $argv] != 3} { puts stderr "usage: verilog.tcl --check CELL.v LIB"; exit 2 }
        if {[catch {vlog::check {*}[lrange $argv 1 2]} bad]} { puts stderr "verilog --check: $bad"; exit 2 }
        foreach b $bad { puts "MISMATCH $b" }
        puts "verilog --check: [llength $bad] mismatches"
        exit [expr {[llength $bad] ? 1 : 0}]
    }
    if {[llength $argv] < 1 || [llength $argv] > 2} { puts stderr "usage: verilog.tcl LAB_DIR \[LIB\]"; exit 2 }
    if {[catch {vlog::write {*}$argv} v]} { puts stderr "verilog.tcl: $v"; exit 2 }
    puts -nonewline $v
}
