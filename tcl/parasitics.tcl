# parasitics.tcl: the graded cell's netlist with R and C, for simulation. Magic batch script, run in
# the grade's run folder (where grade.tcl left the cell, flat) with the sky130A rc file:
#   DULAB_CELL=<cell> magic -dnull -noconsole -rcfile ... tcl/parasitics.tcl
# A Magic of its own: extresist has crashed Magic on layouts whose ports short, and a crash here
# must cost the simulation only (lab.mk says why through tcl/magicfail.tcl).
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl extract.tcl]
set cell $::env(DULAB_CELL)
if {[catch { rcx $cell } err]} {
    set f [open parasitics.error w]; puts $f "parasitics.tcl: $err"; close $f
}
quit -noprompt
