# aoi22_1: drawn by the cell generator (tcl/gen.tcl) from the schematic's netlist (DULAB_SCH, written
# by xschem) in the gate order euler.tcl's search allows. Run by lab.mk's layout target in Magic:
# DULAB_OUT names the folder the .mag is written to.
source [file join [file dirname [info script]] .. .. tcl gen.tcl]
gen::cell [file dirname [info script]] $::env(DULAB_SCH) -out $::env(DULAB_OUT)
quit -noprompt
