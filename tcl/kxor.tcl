# kxor.tcl: Tcl front of kxor.py (KLayout XOR of diff, poly, li1, met1 against every kit hd cell).
#   tclsh tcl/kxor.tcl CELL.gds ?TOPCELL?            exit 0 distinct, 1 equal to a kit cell, 2 error
#   tclsh tcl/kxor.tcl --extract KITCELL OUT.gds ?--mirror?
if {![info exists ::env(PYTHON_EXE)]} { puts stderr "kxor: PYTHON_EXE is not set"; exit 2 }
set py [file join [file dirname [file normalize [info script]]] kxor.py]
set rc [catch {exec $::env(PYTHON_EXE) $py {*}$argv >@stdout 2>@stderr} err opts]
if {!$rc} { exit 0 }
set ec [dict get $opts -errorcode]
if {[lindex $ec 0] eq "CHILDSTATUS"} { exit [lindex $ec 2] }
puts stderr "kxor: $err"
exit 2
