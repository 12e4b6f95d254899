# drcfault.tcl: DRC errors found on the grader's benches, said as faults a student can act on.
# Each error box is taken back to the lab cell's own frame (origin the lower left of its abutment
# box) through the instance it lies in, and told where it is seen: inside the cell, or at an edge
# beside a neighbour (an edge fault only appears next to one). One line per rule: its name, its
# count per bench, its first rule(report_first) places. Plain Tcl: sourced by grade.tcl in Magic
# (Magic's errors) and by kdrc.tcl in tclsh (the kit's KLayout deck's); rules.tcl first.
#   drcfault::setcell CELL W H X0 Y0      the lab cell, its abutment box's size and lower left
#   drcfault::bench NAME GDS INSTANCES    instances {cell x y w h mirrored flipped}: slot lower left
#                                         and size in um, as place_row lays them out
#   drcfault::row SLOTS Y FLIPPED H       the instances place_row (tcl/place.tcl) makes of SLOTS
#   drcfault::save FILE / load FILE       the cell and benches, for kdrc.tcl (grade.tcl writes them)
#   drcfault::locate BENCH BOX            an error in the bench's frame -> {cellbox where}
#   drcfault::within BENCH BOX            an error KLayout reports in the cell itself (its frame)
#   drcfault::merge BOXES ?REACH?         boxes nearer than REACH merged: one place per error
#   drcfault::reach WHY                   the length a Magic rule asks ("< 0.27um"), else 0
#   drcfault::tiles BOXES                 Magic's count of BOXES (maximal horizontal strips)
#   drcfault::text NAME COUNTS PLACES     the fault text: COUNTS {bench n ...}, PLACES {cellbox where ...}
#   drcfault::magic_name WHY / klayout_name CATEGORY DESCRIPTION    a rule's name in words
namespace eval drcfault {
    variable cell {}
    variable benches {}
    # Coordinates within this of an edge are on it (um): below Magic's and the GDS's grid.
    variable eps 1e-4
}

proc drcfault::setcell {name w h x0 y0} {
    variable cell [list $name $w $h $x0 $y0]
}
proc drcfault::bench {name gds instances} {
    variable benches
    dict set benches $name [list $gds $instances]
}
proc drcfault::instances {bench} {
    variable benches
    lindex [dict get $benches $bench] 1
}

proc drcfault::row {slots y flipped H} {
    set x 0
    set out {}
    foreach {c w mirror} $slots {
        lappend out [list $c $x $y $w $H $mirror $flipped]
        # (rounded to the nm, so the file reads as drawn)
        set x [expr {round(($x + $w) * 1e6) / 1e6}]
    }
    return $out
}

# The file is read word by word, never evaluated.
proc drcfault::save {file} {
    variable cell
    variable benches
    set f [open $file w]
    puts $f [list cell {*}$cell]
    dict for {b v} $benches { puts $f [list bench $b {*}$v] }
    close $f
}
proc drcfault::load {file} {
    variable benches {}
    set f [open $file]; set text [read $f]; close $f
    foreach l [split [string trim $text] \n] {
        switch -- [lindex $l 0] {
            cell  { setcell {*}[lrange $l 1 5] }
            bench { bench {*}[lrange $l 1 3] }
        }
    }
}

# A box through an instance: the slot's mirror and flip undone (or done: the map is its own inverse
# but for the shift), then the abutment box's lower left taken as the origin.
proc drcfault::to_cell {inst box} {
    variable cell
    lassign $inst - x y w h mx fy
    lassign $box x1 y1 x2 y2
    lassign $cell - - - x0 y0
    set xs [expr {$mx ? [list [expr {$x + $w - $x2}] [expr {$x + $w - $x1}]] : [list [expr {$x1 - $x}] [expr {$x2 - $x}]]}]
    set ys [expr {$fy ? [list [expr {$y + $h - $y2}] [expr {$y + $h - $y1}]] : [list [expr {$y1 - $y}] [expr {$y2 - $y}]]}]
    list [expr {[lindex $xs 0] - $x0}] [expr {[lindex $ys 0] - $y0}] [expr {[lindex $xs 1] - $x0}] [expr {[lindex $ys 1] - $y0}]
}
proc drcfault::to_bench {inst box} {
    variable cell
    lassign $inst - x y w h mx fy
    lassign $cell - - - x0 y0
    lassign $box x1 y1 x2 y2
    set x1 [expr {$x1 + $x0}]; set x2 [expr {$x2 + $x0}]
    set y1 [expr {$y1 + $y0}]; set y2 [expr {$y2 + $y0}]
    set xs [expr {$mx ? [list [expr {$x + $w - $x2}] [expr {$x + $w - $x1}]] : [list [expr {$x1 + $x}] [expr {$x2 + $x}]]}]
    set ys [expr {$fy ? [list [expr {$y + $h - $y2}] [expr {$y + $h - $y1}]] : [list [expr {$y1 + $y}] [expr {$y2 + $y}]]}]
    list [lindex $xs 0] [lindex $ys 0] [lindex $xs 1] [lindex $ys 1]
}
proc drcfault::slot {inst} {
    lassign $inst - x y w h
    list $x $y [expr {$x + $w}] [expr {$y + $h}]
}
proc drcfault::overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {max(0.0, min($ax2, $bx2) - max($ax1, $bx1)) * max(0.0, min($ay2, $by2) - max($ay1, $by1))}
}
proc drcfault::distance {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {hypot(max(0.0, max($ax1, $bx1) - min($ax2, $bx2)), max(0.0, max($ay1, $by1) - min($ay2, $by2)))}
}
# A box of no width or height (an edge, a point) still lies in the slots it touches.
proc drcfault::grown {box} {
    variable eps
    lassign $box x1 y1 x2 y2
    list [expr {$x1 - $eps}] [expr {$y1 - $eps}] [expr {$x2 + $eps}] [expr {$y2 + $eps}]
}
proc drcfault::shrunk {box} {
    variable eps
    lassign $box x1 y1 x2 y2
    if {$x2 - $x1 > 2 * $eps} { set x1 [expr {$x1 + $eps}]; set x2 [expr {$x2 - $eps}] }
    if {$y2 - $y1 > 2 * $eps} { set y1 [expr {$y1 + $eps}]; set y2 [expr {$y2 - $eps}] }
    list $x1 $y1 $x2 $y2
}

# Neighbour J as seen from the lab cell's instance I.
proc drcfault::neighbour {i j} {
    variable cell
    lassign $i - - yi - - mi fi
    lassign $j c - yj - - mj fj
    set where [expr {abs($yj - $yi) < 1e-6 ? "" : $yj > $yi ? " above" : " below"}]
    if {$c eq [lindex $cell 0]} {
        set how [string trim "[expr {$mi != $mj ? "mirrored" : ""}] [expr {$fi != $fj ? "flipped" : ""}]"]
        if {$where eq "" && $how eq "mirrored"} { return "its mirror" }
        return "its [expr {$how eq "" ? "" : "$how "}]copy$where"
    }
    if {$c eq $::rule(tap_cell)} { return "the tap$where" }
    return $c$where
}
# The edges of the cell a cell-frame box crosses, and the neighbours its bench-frame box reaches.
proc drcfault::sides {cbox} {
    variable cell
    variable eps
    lassign $cell - W H
    lassign $cbox x1 y1 x2 y2
    set s {}
    if {$x1 < -$eps} { lappend s left }
    if {$x2 > $W + $eps} { lappend s right }
    if {$y1 < -$eps} { lappend s bottom }
    if {$y2 > $H + $eps} { lappend s top }
    return $s
}
proc drcfault::near {bench inst box} {
    set out {}
    set g [shrunk $box]
    if {[overlap $g $g] == 0} { set g [grown $box] }
    foreach j [instances $bench] {
        if {$j eq $inst} continue
        if {[overlap $g [slot $j]] > 0} { lappend out [neighbour $inst $j] }
    }
    return $out
}
proc drcfault::where {sides names} {
    if {![llength $sides]} { return "inside the cell" }
    set t "at its [join $sides { and }] edge[expr {[llength $sides] > 1 ? "s" : ""}]"
    if {[llength $names]} { append t " beside [join [lsort -unique $names] { and }]" }
    return $t
}

# BOX in the bench's frame: the lab cell's instance it overlaps most (else the nearest; the first
# on a tie), and the box in that instance's frame.
proc drcfault::locate {bench box} {
    variable cell
    set mine [lmap i [instances $bench] { expr {[lindex $i 0] eq [lindex $cell 0] ? $i : [continue]} }]
    if {![llength $mine]} { return [list $box "in the bench"] }
    set best [lindex $mine 0]; set bo 0.0
    foreach i $mine {
        set o [overlap [grown $box] [slot $i]]
        if {$o > $bo} { set best $i; set bo $o }
    }
    if {$bo == 0} {
        set bd 1e99
        foreach i $mine {
            set d [distance $box [slot $i]]
            if {$d < $bd} { set best $i; set bd $d }
        }
    }
    set cbox [to_cell $best $box]
    set s [sides $cbox]
    list $cbox [where $s [expr {[llength $s] ? [near $bench $best $box] : {}}]]
}
# BOX in the cell's own frame, an error KLayout found the same in every instance of the bench:
# seen beside whatever any instance has there.
proc drcfault::within {bench cbox} {
    variable cell
    set s [sides $cbox]
    set names {}
    if {[llength $s]} {
        foreach i [instances $bench] {
            if {[lindex $i 0] ne [lindex $cell 0]} continue
            lappend names {*}[near $bench $i [to_bench $i $cbox]]
        }
    }
    list $cbox [where $s $names]
}

# Boxes closer than REACH (um; overlapping or touching at 0) are one error: Magic marks a spacing
# fault as strips on both sides of the gap, and the gap is under the rule's value.
proc drcfault::merge {boxes {reach 0}} {
    variable eps
    set r [expr {$reach > 0 ? $reach - $eps : $eps}]
    set n [llength $boxes]
    for {set i 0} {$i < $n} {incr i} { set up($i) $i }
    set order {}
    for {set i 0} {$i < $n} {incr i} { lappend order [list $i [lindex $boxes $i 0]] }
    # Swept by x: only boxes that began before this one ends can touch it.
    set active {}
    foreach e [lsort -real -index 1 $order] {
        lassign $e i x1
        lassign [lindex $boxes $i] - y1 x2 y2
        set keep {}
        foreach a $active {
            lassign [lindex $boxes $a] - ay1 ax2 ay2
            if {$ax2 < $x1 - $r} continue
            lappend keep $a
            if {$ay1 <= $y2 + $r && $ay2 >= $y1 - $r} {
                set ra [root up $a]; set ri [root up $i]
                if {$ra != $ri} { set up($ra) $ri }
            }
        }
        set active [lappend keep $i]
    }
    set groups [dict create]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $boxes $i] x1 y1 x2 y2
        set r [root up $i]
        if {[dict exists $groups $r]} {
            lassign [dict get $groups $r] a b c d
            dict set groups $r [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
        } else {
            dict set groups $r [list $x1 $y1 $x2 $y2]
        }
    }
    dict values $groups
}
proc drcfault::reach {why} {
    expr {[regexp {<\s*([0-9]*\.?[0-9]+)\s*um(?![\^0-9])} $why - v] ? $v : 0}
}
proc drcfault::root {var i} {
    upvar 1 $var up
    while {$up($i) != $i} { set i [set up($i) $up($up($i))] }
    return $i
}

# Magic counts an error region as the tiles of its plane: maximal horizontal strips, each merged
# with the one below when they span the same x. BOXES in any unit.
proc drcfault::tiles {boxes} {
    set ys [lsort -real -unique [concat [lmap b $boxes {lindex $b 1}] [lmap b $boxes {lindex $b 3}]]]
    set n 0
    set prev {}
    for {set k 0} {$k < [llength $ys] - 1} {incr k} {
        set lo [lindex $ys $k]; set hi [lindex $ys $k+1]
        set spans [lsort -real -index 0 [lmap b $boxes {
            expr {[lindex $b 1] <= $lo && [lindex $b 3] >= $hi ? [list [lindex $b 0] [lindex $b 2]] : [continue]}
        }]]
        set strips {}
        foreach s $spans {
            lassign $s a b
            if {[llength $strips] && $a <= [lindex $strips end 1]} {
                lset strips end 1 [expr {max([lindex $strips end 1], $b)}]
            } else {
                lappend strips [list $a $b]
            }
        }
        foreach s $strips { if {$s ni $prev} { incr n } }
        set prev $strips
    }
    return $n
}

proc drcfault::um {v} { format %.3f [expr {round($v * 1000) / 1000.0}] }
proc drcfault::box_text {b} {
    lassign [lmap v $b {um $v}] x1 y1 x2 y2
    return "($x1, $y1) to ($x2, $y2)"
}
# Words only: one line, "um" apart from its number, no control characters.
proc drcfault::tidy {t} {
    set t [string map {\u00b2 ^2} [regsub -all {[\x00-\x1f\x7f]+} $t " "]]
    set t [regsub -all {(\d)(um)\M} $t {\1 \2}]
    regsub -all { {2,}} [string trim $t] " "
}
proc drcfault::lower {t} {
    expr {[regexp {^[A-Z][a-z]} $t] ? "[string tolower [string index $t 0]][string range $t 1 end]" : $t}
}
# Magic's why text "Poly spacing < 0.21um (poly.2)" -> "poly.2 (poly spacing < 0.21 um)".
proc drcfault::magic_name {why} {
    set why [tidy $why]
    if {[regexp {^(.*\S)\s*\(([^()]+)\)$} $why - what id]} { return "$id ([lower $what])" }
    return [lower $why]
}
# KLayout's category "li.3", "li.3 : min. li spacing : 0.17um" -> "li.3 (min. li spacing: 0.17 um)".
proc drcfault::klayout_name {cat desc} {
    set d [tidy $desc]
    if {[string first $cat $d] == 0} { set d [string trimleft [string range $d [string length $cat] end] " :"] }
    set d [string map {" : " ": "} $d]
    expr {$d eq "" ? $cat : "$cat ($d)"}
}

# COUNTS {bench n ...}; PLACES {cellbox where ...}. Places are the same in every instance once in
# the cell's frame: each is said once (its wheres joined), sorted by y, then x, to 3 decimals.
proc drcfault::text {name counts places} {
    set c {}
    dict for {b n} $counts { if {$n > 0} { lappend c "$n in $b" } }
    set at [dict create]
    foreach {box w} $places {
        set key [lmap v $box {um $v}]
        dict lappend at $key $w
    }
    set keys [lsort -command drcfault::by_yx [dict keys $at]]
    set first $::rule(report_first)
    set shown {}
    foreach k [lrange $keys 0 [expr {$first - 1}]] {
        lappend shown "[box_text $k] [join [lsort -unique [dict get $at $k]] { and }]"
    }
    set t "$name: [join $c {, }]"
    set n [llength $keys]
    if {$n == 1} {
        append t "; at [lindex $shown 0]"
    } elseif {$n > 1 && $n <= $first} {
        append t "; $n places: [join $shown {; }]"
    } elseif {$n > $first} {
        append t "; $n places, the first $first: [join $shown {; }]"
    }
    return $t
}
proc drcfault::by_yx {a b} {
    foreach i {1 0 3 2} {
        set d [expr {[lindex $a $i] - [lindex $b $i]}]
        if {$d != 0} { return [expr {$d < 0 ? -1 : 1}] }
    }
    return 0
}
