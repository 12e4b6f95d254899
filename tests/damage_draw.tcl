# damage_draw.tcl: draw one damaged copy of a lab's reference layout, as a student might hand it in.
# Run in Magic with the sky130A rc file:
#   DULAB_CELL=<lab> DAMAGE=<case> DULAB_OUT=<folder> magic ... tests/damage_draw.tcl
# reads tests/cases/<lab>/cases.tcl, copies labs/<lab>/<lab>.mag into <folder>, applies the case's
# edits and saves <folder>/<lab>.mag. The reference file is never written.
#
# A case file holds lines `case NAME KIND FAILS WHY EDITS` (see tests/cases/README.md); EDITS is
# Magic Tcl run with the copy loaded, with these helpers (coordinates in um):
#   paint_um TYPE x1 y1 x2 y2     erase_um TYPE x1 y1 x2 y2
#   swap_labels P Q               the two port labels trade names (each keeps its shape and index)
tech unlock scnmos
tech unlock scpmoshvt
set root [file normalize [file join [file dirname [info script]] ..]]
set cell $::env(DULAB_CELL)
set want $::env(DAMAGE)
set out [file normalize $::env(DULAB_OUT)]

set found ""
proc case {name kind fails why edits} {
    if {$name eq $::want} { set ::found $edits }
}
source [file join $root tests cases $cell cases.tcl]
if {$found eq ""} {
    puts stderr "damage_draw: tests/cases/$cell/cases.tcl has no case '$want'"
    quit -noprompt
}

proc paint_um {type x1 y1 x2 y2} { box values ${x1}um ${y1}um ${x2}um ${y2}um; paint $type }
proc erase_um {type x1 y1 x2 y2} { box values ${x1}um ${y1}um ${x2}um ${y2}um; erase $type }
set swaps {}
proc swap_labels {p q} { lappend ::swaps $p $q }

file mkdir $out
file copy -force [file join $root labs $cell $cell.mag] [file join $out $cell.mag]
cd $out
load $cell
eval $found
select top cell
save $cell

# Label names are swapped in the saved text: Magic keeps a label's port index with its text.
if {[llength $swaps]} {
    set f [open $cell.mag]; set text [read $f]; close $f
    set lines [split $text \n]
    foreach {p q} $swaps {
        set lines [lmap l $lines {
            if {[regexp {^(flabel .* )(\S+)$} $l -> head name] && $name in [list $p $q]} {
                set l "$head[expr {$name eq $p ? $q : $p}]"
            }
            set l
        }]
    }
    set f [open $cell.mag w]; puts -nonewline $f [join $lines \n]; close $f
}
quit -noprompt
