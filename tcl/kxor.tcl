# kxor.tcl: Tcl front of kxor.py, a KLayout XOR of diff, poly, li1 and met1 (flattened, in every
# orientation, aligned by their bounding box) with rules.tcl's rule(copy_tolerance) and rule(copy_area).
#   tclsh tcl/kxor.tcl CELL.gds ?TOPCELL?          against every kit hd cell of the same size:
#                                                 exit 0 distinct, 1 within tolerance of a kit cell, 2 error
#   tclsh tcl/kxor.tcl --pair A.gds B.gds CELL      two submissions of lab CELL (top cell CELL in both):
#                                                 one `kxor_pair ...` line; exit 0 distinct, 1 near, 2 error
#   tclsh tcl/kxor.tcl --pairs CELL A.gds B.gds ... every pair of a class run's files in one start (one line
#                                                 a pair, same exits: 1 when any pair is near)
#   tclsh tcl/kxor.tcl --extract KITCELL OUT.gds ?--mirror?
# Output lines are described in kxor.py's header.
set here [file dirname [file normalize [info script]]]
source [file join $here .. rules.tcl]
if {![info exists ::env(PYTHON_EXE)]} { puts stderr "kxor: PYTHON_EXE is not set"; exit 2 }
set py [file join $here kxor.py]
set lim [list $::rule(copy_tolerance) $::rule(copy_area)]
switch -- [lindex $argv 0] {
    --extract { set args $argv }
    --pair {
        if {[llength $argv] != 4} { puts stderr "kxor: usage: kxor.tcl --pair A.gds B.gds CELL"; exit 2 }
        lassign $argv - a b cell
        set args [concat $lim [list --pairs $cell $a $b]]
    }
    --pairs { set args [concat $lim $argv] }
    default { set args [concat $lim $argv] }
}
set rc [catch {exec $::env(PYTHON_EXE) $py {*}$args >@stdout 2>@stderr} err opts]
if {!$rc} { exit 0 }
set ec [dict get $opts -errorcode]
if {[lindex $ec 0] eq "CHILDSTATUS"} { exit [lindex $ec 2] }
puts stderr "kxor: $err"
exit 2
