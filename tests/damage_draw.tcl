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
#   bbox_um x1 y1 x2 y2           the FIXED_BBOX property (the abutment box) set to these um
#   label_um P x1 y1 x2 y2        port label P's rectangle moved to these um
#   case_edits FILE NAME          the EDITS of case NAME in FILE (relative to the project), to reuse
# and these variables: rule (rules.tcl), grid (the kit's manufacturing grid, um), W and H (the
# reference's FIXED_BBOX width and height, um), so a case can say where it stands against a limit.
# DULAB_CASES, when set, names the case file instead of tests/cases/<lab>/cases.tcl.
tech unlock scnmos
tech unlock scpmoshvt
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root rules.tcl]
source [file join $root tcl magrects.tcl]
set cell $::env(DULAB_CELL)
set want $::env(DAMAGE)
set out [file normalize $::env(DULAB_OUT)]
set casefile [expr {[info exists ::env(DULAB_CASES)] ? [file normalize $::env(DULAB_CASES)] \
    : [file join $root tests cases $cell cases.tcl]}]

set f [open [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]]
regexp -line {^\s*MANUFACTURINGGRID\s+(\S+)} [read $f] - grid
close $f
lassign [dict get [magrects::read [file join $root labs $cell $cell.mag]] FIXED_BBOX] - - W H

proc case_edits {file name} {
    set i [interp create]
    $i eval [list set ::want $name]
    $i eval {proc case {name kind fails why edits} { if {$name eq $::want} { set ::found $edits } }}
    $i eval [list source [file join $::root $file]]
    set e [$i eval {expr {[info exists ::found] ? $::found : ""}}]
    interp delete $i
    if {$e eq ""} { error "$file has no case '$name'" }
    return $e
}
set found ""
set hit 0
proc case {name kind fails why edits} {
    if {$name eq $::want} { set ::found $edits; set ::hit 1 }
}
source $casefile
if {!$hit} {
    puts stderr "damage_draw: $casefile has no case '$want'"
    quit -noprompt
}

proc paint_um {type x1 y1 x2 y2} { box values ${x1}um ${y1}um ${x2}um ${y2}um; paint $type }
proc erase_um {type x1 y1 x2 y2} { box values ${x1}um ${y1}um ${x2}um ${y2}um; erase $type }
set swaps {}
proc swap_labels {p q} { lappend ::swaps $p $q }
# The box and label moves are made in the saved text, in the file's own units: Magic's property
# command takes the box in its lambda, which cannot say every grid step.
set bbox {}
proc bbox_um {x1 y1 x2 y2} { set ::bbox [list $x1 $y1 $x2 $y2] }
set moves {}
proc label_um {p x1 y1 x2 y2} { lappend ::moves $p [list $x1 $y1 $x2 $y2] }

file mkdir $out
file copy -force [file join $root labs $cell $cell.mag] [file join $out $cell.mag]
cd $out
load $cell
# A case whose edits stop half-way leaves no copy: grading the reference in its place would pass.
if {[catch {eval $found} err]} {
    puts stderr "damage_draw: case '$want': $err"
    file delete [file join $out $cell.mag]
    quit -noprompt
}
select top cell
save $cell

# Label names are swapped in the saved text: Magic keeps a label's port index with its text.
if {[llength $swaps] || [llength $bbox] || [llength $moves]} {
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
    # um to the file's units (magscale N D: a unit is 0.01 * N / D um, as magrects reads it).
    regexp -line {^magscale (\d+) (\d+)} $text - mn md
    set unit [expr {[info exists mn] ? 0.01 * $mn / double($md) : 0.01}]
    proc units {um} { format %d [expr {round($um / $::unit)}] }
    if {[llength $bbox]} {
        set lines [lmap l $lines {
            expr {[string match "string FIXED_BBOX *" $l] ? "string FIXED_BBOX [join [lmap v $bbox {units $v}]]" : $l}
        }]
    }
    foreach {p r} $moves {
        set lines [lmap l $lines {
            if {[regexp {^flabel (\S+ (?:s )?)-?\d+ -?\d+ -?\d+ -?\d+ (.* )(\S+)$} $l -> type rest name] && $name eq $p} {
                set l "flabel $type[join [lmap v $r {units $v}]] $rest$name"
            }
            set l
        }]
    }
    set f [open $cell.mag w]; puts -nonewline $f [join $lines \n]; close $f
}
quit -noprompt
