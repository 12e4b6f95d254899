# kitlab.tcl: a lab description (lab.tcl) of a kit cell, read from the kit's tt Liberty, so that
# char.tcl can characterise the kit twin under its own pins and function even where they differ
# from the lab's (bridge5_1 against a221oi_1).
#   tclsh tcl/kitlab.tcl KITCELL OUTDIR      -> OUTDIR/lab.tcl
source [file join [file dirname [file normalize [info script]]] spice.tcl]
if {[llength $argv] != 2} { sp::die "usage: tclsh tcl/kitlab.tcl KITCELL OUTDIR" }
lassign $argv kit out
if {[catch {lib::kit_cell [sp::kit_lib tt_025C_1v80] $kit} cell]} { sp::die "$cell: name a sky130_fd_sc_hd cell" }
set ins {}; set outs {}; set fns {}
foreach pin [lib::find $cell g pin] {
    set p [lindex $pin 2 0]
    switch [lib::attr $pin direction] {
        input  { lappend ins $p }
        output { lappend outs $p; lappend fns "$p = [lib::attr $pin function]" }
    }
}
if {[llength $outs] != 1} { sp::die "$kit: [llength $outs] outputs; the datasheet compares one-output cells" }
file mkdir $out
set f [open [file join $out lab.tcl] w]
puts $f "# $kit as a lab, written by tcl/kitlab.tcl from the kit's Liberty; do not edit."
puts $f [list set lab(cell) $kit]
puts $f [list set lab(inputs) $ins]
puts $f [list set lab(outputs) $outs]
# Liberty's ! & | and parentheses read the same in Verilog.
puts $f [list set lab(function) [lindex $fns 0]]
puts $f [list set lab(kit_cell) $kit]
close $f
