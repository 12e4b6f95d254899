# mdrc.tcl: Magic DRC, full style, on the block's merged GDS. Magic batch script; run in the
# check folder with DULAB_GDS (merged GDS) and DULAB_TOP (top cell).
# The hierarchy is flattened into a copy first, so the count is of the block as built and not of
# lone subcells (a lone hd or lab cell has its own tap faults). Prints
#   mdrc_count N          and one `mdrc_rule COUNT WHY` line per rule with errors.
gds readonly true
gds read $::env(DULAB_GDS)
load $::env(DULAB_TOP)
select top cell
expand
flatten -nolabels dulab_flat
load dulab_flat
drc style drc(full)
if {[drc list style] ne "drc(full)"} { puts "mdrc_error style [drc list style]"; quit -noprompt }
drc euclidean on
select top cell
drc check
drc catchup
set n [drc list count total]
puts "mdrc_count $n"
# per-rule breakdown with one example box each (um)
set why [drc listall why]
foreach {rule boxes} $why {
    set b [lindex $boxes 0]
    set um {}
    foreach v $b { lappend um [format %.3f [expr {$v * [cif scale out]}]] }
    puts "mdrc_rule [llength $boxes] {$rule} at {$um}"
}
quit -noprompt
