# drcextra.tcl: dulab's own Magic DRC, for rules the grader relies on that neither of the kit's
# decks checks. Sourced in Magic by grade.tcl (its errors count in the drc_magic row with the
# kit's) and by tests/cases/drc/draw.tcl, which shows each rule failing one grid step short.
#   drcextra::check CELL -> {count {why {box ...} why {box ...} ...}}, boxes {x1 y1 x2 y2} in um
# Needs rules.tcl and magrects.tcl sourced first. Leaves CELL loaded.
#
# poly.7 on hvt pfets (pdiff past the gate): drc(full) checks the diffusion overhang of pfet,
# scpfet and ppu but of neither scpfethvt nor pfethvt, the types the template's pfet
# (sky130_fd_pr__pfet_01v8_hvt) is drawn with, and sky130A_mr.drc has no poly.7 at all. Each side
# of an hvt gate that pdiff touches must have the rule's full length beyond it along the whole side
# filled with pdiff, its contact or another pfet gate, as the kit's overhang rule asks of the other
# pfets (and of nfets, where a series neighbour's gate closer than the rule is accepted too).
namespace eval drcextra {
    variable hvt  {scpmoshvt pmoshvt}
    variable pdiff {pdiff pdiffc}
    variable fill {pdiff pdiffc scpmoshvt pmoshvt scpmos pmos pmoslvt}
}

proc drcextra::value {name} {
    foreach r $::rule(drc_bounds) {
        if {[lindex $r 0] eq $name} { return [lindex $r 3] }
    }
    error "drcextra: no rule $name in rule(drc_bounds)"
}

proc drcextra::check {cell} {
    variable hvt
    variable pdiff
    variable fill
    # A flat copy on disk, read as rectangles (the cell may hold subcells).
    load $cell
    set copy ${cell}_drcextra
    flatten $copy
    load $copy
    save $copy
    set rects [magrects::read $copy.mag]
    load $cell
    set gates {}
    foreach t $hvt { if {[dict exists $rects $t]} { lappend gates {*}[dict get $rects $t] } }
    set diff {}
    foreach t $pdiff { if {[dict exists $rects $t]} { lappend diff {*}[dict get $rects $t] } }
    set filled {}
    foreach t $fill { if {[dict exists $rects $t]} { lappend filled {*}[dict get $rects $t] } }

    set d [value poly.7.pfet]
    set e 0.001
    set boxes {}
    foreach g $gates {
        lassign $g x1 y1 x2 y2
        # side: the sliver just outside it, and the band the diffusion must fill
        foreach {sliver band} [list \
            [list [expr {$x1 - $e}] $y1 $x1 $y2] [list [expr {$x1 - $d}] $y1 $x1 $y2] \
            [list $x2 $y1 [expr {$x2 + $e}] $y2] [list $x2 $y1 [expr {$x2 + $d}] $y2] \
            [list $x1 [expr {$y1 - $e}] $x2 $y1] [list $x1 [expr {$y1 - $d}] $x2 $y1] \
            [list $x1 $y2 $x2 [expr {$y2 + $e}]] [list $x1 $y2 $x2 [expr {$y2 + $d}]]] {
            if {[magrects::covered $sliver $diff] <= 0} continue
            lassign $band a b c f
            set area [expr {($c - $a) * ($f - $b)}]
            if {[magrects::covered $band $filled] < $area - 1e-6} { lappend boxes $band }
        }
    }
    set why {}
    if {[llength $boxes]} {
        lappend why "hvt P-Diffusion overhang of pfet < ${d}um (dulab.poly.7)" $boxes
    }
    list [llength $boxes] $why
}
