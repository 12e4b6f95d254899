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
#   drcfault::locate BENCH BOX            an error in the bench's frame -> {cellbox {sides names}}:
#                                         the cell's edges it crosses, the neighbours it reaches
#   drcfault::within BENCH BOX            the same of an error KLayout reports in the cell itself
#   drcfault::merge BOXES                 touching boxes merged: one region each
#   drcfault::pair REGIONS REACH          each region with its nearest closer than REACH, at most two
#   drcfault::reach WHY                   the length a Magic rule asks ("< 0.27um"), else 0
#   drcfault::tiles BOXES                 Magic's count of BOXES (maximal horizontal strips)
#   drcfault::text NAME COUNTS PLACES     the fault text: COUNTS {bench n ...}, PLACES {cellbox {sides names} ...}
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
    if {[llength $names]} { append t " beside [join $names { and }]" }
    return $t
}

# BOX in the bench's frame: the lab cell's instance it overlaps most (else the nearest; the first
# on a tie), and the box in that instance's frame.
proc drcfault::locate {bench box} {
    variable cell
    set mine [lmap i [instances $bench] { expr {[lindex $i 0] eq [lindex $cell 0] ? $i : [continue]} }]
    if {![llength $mine]} { return [list $box {{} {}}] }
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
    list $cbox [list $s [expr {[llength $s] ? [near $bench $best $box] : {}}]]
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
    list $cbox [list $s $names]
}

# Boxes that overlap or touch are one region (Magic marks one fault as several strips).
proc drcfault::merge {boxes} {
    variable eps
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
            if {$ax2 < $x1 - $eps} continue
            lappend keep $a
            if {$ay1 <= $y2 + $eps && $ay2 >= $y1 - $eps} {
                set ra [root up $a]; set ri [root up $i]
                if {$ra != $ri} { set up($ra) $ri }
            }
        }
        set active [lappend keep $i]
    }
    set groups [dict create]
    for {set i 0} {$i < $n} {incr i} {
        set r [root up $i]
        dict set groups $r [expr {[dict exists $groups $r] ? [union [dict get $groups $r] [lindex $boxes $i]] : [lindex $boxes $i]}]
    }
    dict values $groups
}
proc drcfault::union {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]
}
# Magic marks a spacing fault on both sides of its gap, which is under the rule's length: each
# region is paired with the nearest one not yet paired closer than REACH (taken by y, then x; the
# first on a tie), never more than two, so a row of faults stays a row of places.
proc drcfault::pair {regions reach} {
    set s [expr {max($reach, 0.05)}]
    set n [llength $regions]
    set order [lsort -command drcfault::by_yx -indices $regions]
    set rank [dict create]
    set k 0
    foreach i $order { dict set rank $i $k; incr k }
    # Regions by the squares of side REACH (0.05 um at least) they cover: only near ones are measured.
    set grid [dict create]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $regions $i] x1 y1 x2 y2
        for {set gx [expr {int(floor($x1 / $s))}]} {$gx <= int(floor($x2 / $s))} {incr gx} {
            for {set gy [expr {int(floor($y1 / $s))}]} {$gy <= int(floor($y2 / $s))} {incr gy} { dict lappend grid $gx,$gy $i }
        }
    }
    set done [dict create]
    set out {}
    foreach i $order {
        if {[dict exists $done $i]} continue
        dict set done $i 1
        set b [lindex $regions $i]
        lassign $b x1 y1 x2 y2
        set near {}
        for {set gx [expr {int(floor(($x1 - $reach) / $s))}]} {$gx <= int(floor(($x2 + $reach) / $s))} {incr gx} {
            for {set gy [expr {int(floor(($y1 - $reach) / $s))}]} {$gy <= int(floor(($y2 + $reach) / $s))} {incr gy} {
                if {[dict exists $grid $gx,$gy]} { lappend near {*}[dict get $grid $gx,$gy] }
            }
        }
        set best ""; set bd $reach
        foreach rj [lsort -integer -unique [lmap j $near { dict get $rank $j }]] {
            set j [lindex $order $rj]
            if {[dict exists $done $j]} continue
            set d [distance $b [lindex $regions $j]]
            if {$d < $bd} { set best $j; set bd $d }
        }
        if {$best ne ""} {
            dict set done $best 1
            set b [union $b [lindex $regions $best]]
        }
        lappend out $b
    }
    return $out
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
    set at [dict create]
    set i 0
    foreach b $boxes {
        lassign $b - y1 - y2
        if {$y2 > $y1} { dict lappend at $y1 +$i; dict lappend at $y2 -$i }
        incr i
    }
    # Swept up in y: the boxes spanning each slab are those begun and not yet ended.
    set active [dict create]
    set n 0
    set prev {}
    foreach y [lsort -real [dict keys $at]] {
        foreach e [dict get $at $y] {
            if {[string index $e 0] eq "+"} { dict set active [string range $e 1 end] 1 } else { dict unset active [string range $e 1 end] }
        }
        set spans [lsort -real -index 0 [lmap k [dict keys $active] { list [lindex $boxes $k 0] [lindex $boxes $k 2] }]]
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

# COUNTS {bench n ...}; PLACES {cellbox {sides names} ...}. Places are the same in every instance
# once in the cell's frame: each is said once (beside all it was seen beside), sorted by y, then x,
# to 3 decimals.
proc drcfault::text {name counts places} {
    set c {}
    dict for {b n} $counts { if {$n > 0} { lappend c "$n in $b" } }
    set at [dict create]
    set side [dict create]
    foreach {box w} $places {
        set key [lmap v $box {um $v}]
        lassign $w s names
        dict set side $key $s
        dict lappend at $key {*}$names
    }
    set keys [lsort -command drcfault::by_yx [dict keys $at]]
    set first $::rule(report_first)
    set shown {}
    foreach k [lrange $keys 0 [expr {$first - 1}]] {
        lappend shown "[box_text $k] [where [dict get $side $k] [lsort -unique [dict get $at $k]]]"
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
