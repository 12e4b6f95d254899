# lvs.tcl: netgen LVS of a layout netlist against the xschem netlist, with the kit's setup.
#   tclsh tcl/lvs.tcl LAYOUT.spice SCHEMATIC.spice CELL OUTDIR
# Netgen exits 0 whatever it finds, so the verdict is read from its report and JSON: a pass needs
# "Circuits match uniquely", no property errors, no unmatched pin, no bad net or element.
# Prints `lvs pass|fail why` and `devices pass|fail layout N schematic M`; exits 1 on a failure.
package require json
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root rules.tcl]

proc die {msg} { puts stderr "lvs.tcl: $msg"; exit 2 }
lassign $argv lay sch cell outdir
if {[llength $argv] != 4} { die "usage: tclsh tcl/lvs.tcl LAYOUT.spice SCHEMATIC.spice CELL OUTDIR" }
foreach f [list $lay $sch] { if {![file readable $f]} { die "$f: no such netlist; run the step that writes it first" } }
file mkdir $outdir
set setup [file join $::env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]
set report [file join $outdir lvs.out]
set json [file join $outdir lvs.json]
file delete -force $report $json
catch {exec netgen -batch lvs "$lay $cell" "$sch $cell" $setup $report -json >& [file join $outdir netgen.log]}

# Transistor fingers of the subckt, by model (the card's last word without '='): m and nf multiply.
proc fets {file cell} {
    set f [open $file]; set text [read $f]; close $f
    set text [string map [list "\n+" " "] $text]
    set in 0; set n [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line - name]} { set in [expr {$name eq $cell}]; continue }
        if {[regexp -nocase {^\.ends} $line]} { set in 0; continue }
        if {!$in || ![regexp -nocase {^[xm]\S*\s.*(nfet|pfet)} $line]} continue
        set model [lindex [lmap w [regexp -all -inline {\S+} $line] { expr {[string match *=* $w] ? [continue] : $w} }] end]
        set mult 1
        foreach key {m nf mult} {
            if {[regexp -nocase "\\s$key=(\[0-9.e+-\]+)" $line - v]} { set mult [expr {$mult * $v}] }
        }
        dict incr n $model [expr {int(round($mult))}]
    }
    return $n
}
# "2 nfet_01v8 + 2 pfet_01v8_hvt": counts by model, the kit's primitive prefix left off.
proc counts {d} {
    if {![dict size $d]} { return "no devices" }
    join [lmap m [lsort [dict keys $d]] { format "%d %s" [dict get $d $m] [regsub {^sky130_fd_pr__} $m {}] }] " + "
}

set why {}
if {![file exists $report]} {
    lappend why "netgen wrote no report (see netgen.log)"
} else {
    set f [open $report]; set text [read $f]; close $f
    if {![regexp {Final result: Circuits match uniquely\.} $text]} {
        regexp {Final result: ([^\n]*)} $text - res
        lappend why "netgen: [expr {[info exists res] ? $res : {no final result}}]"
    }
    if {[regexp {Property errors were found} $text]} { lappend why "property errors (device sizes differ)" }
    if {[regexp {failed pin matching} $text]} { lappend why "pin matching failed" }
}
if {[file exists $json]} {
    set f [open $json]; set data [::json::json2dict [read $f]]; close $f
    foreach entry $data {
        foreach key {badnets badelements} {
            if {[dict exists $entry $key] && [llength [dict get $entry $key]]} { lappend why "[llength [dict get $entry $key]] $key" }
        }
        if {[dict exists $entry properties]} { lappend why "property mismatches" }
        if {[string match "*(no matching pin)*" $entry]} { lappend why "unmatched pin" }
    }
} else {
    lappend why "netgen wrote no JSON"
}
set why [lsort -unique $why]
puts "lvs [expr {$why eq {} ? {pass} : {fail}}] [join $why {; }]"
set nl [fets $lay $cell]
set ns [fets $sch $cell]
# A model the schematic does not have is named against the one of its kind the lab asks for, with
# the rules.tcl entry that sets it.
set dev {}
foreach m [lsort [dict keys $nl]] {
    if {[dict exists $ns $m]} continue
    set kind [string tolower [regexp -inline -nocase {[np]fet} $m]]
    set asked [lmap s [dict keys $ns] { expr {[string match -nocase *$kind* $s] ? $s : [continue]} }]
    set rk [lmap k {nfet pfet} { expr {$::rule($k) in $asked ? "rule($k)" : [continue]} }]
    lappend dev "layout has $m, the lab asks [expr {$asked eq {} ? "no $kind" : [join $asked { or }]}][expr {$rk eq {} ? {} : " (rules.tcl [join $rk { }])"}]"
}
set ok [expr {[dict size $ns] > 0 && [lsort -stride 2 $nl] eq [lsort -stride 2 $ns]}]
puts "devices [expr {$ok ? {pass} : {fail}}] layout [counts $nl], schematic [counts $ns][expr {$dev eq {} ? {} : "; [join $dev {; }]"}]"
exit [expr {$why eq {} && $ok ? 0 : 1}]
