# magrects.tcl: a flat .mag file as rectangles, and the geometric counts the grader makes on it
# (contacts per diffusion terminal, diffusion breaks, relaxed spacing). Plain Tcl, so the same
# code runs inside Magic's grade.tcl and in tclsh tests. Rectangles are {x1 y1 x2 y2} in um.

namespace eval magrects {
    # Magic type names (sky130A tech) that carry each mask; contacts carry li1 as well.
    variable types
    array set types {
        ndiff_term {ndiff ndiffc}
        pdiff_term {pdiff pdiffc}
        ngate      {nmos scnmos nmoslvt}
        pgate      {pmos scpmos scpmoshvt pmoshvt pmoslvt}
        dcont      {ndiffc pdiffc}
        poly       {poly polycont nmos scnmos nmoslvt pmos scpmos scpmoshvt pmoshvt pmoslvt}
        m1         {metal1 viali via1}
        li         {locali ndiffc pdiffc polycont viali psubdiffcont nsubdiffcont}
        tap        {psubdiff nsubdiff psubdiffcont nsubdiffcont}
    }
}

# Read a .mag into a dict type -> list of rects. Subcells are refused: the caller flattens first.
# Labels go under the key "labels" as {text type rect port-index-or-empty}; the abutment box
# under FIXED_BBOX.
proc magrects::read {file} {
    set f [open $file]
    set text [::read $f]
    close $f
    set scale 0.01
    set layer ""
    set out [dict create]
    foreach line [split $text \n] {
        switch -regexp -matchvar m -- $line {
            {^magscale (\d+) (\d+)} { set scale [expr {0.01 * [lindex $m 1] / double([lindex $m 2])}] }
            {^<< (\S+) >>}          { set layer [lindex $m 1] }
            {^use }                 { error "$file: holds subcells; flatten it before counting" }
            {^[fr]label (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} {
                set r {}
                foreach v [lrange $m 2 5] { lappend r [expr {round($v * $scale * 1000) / 1000.0}] }
                dict lappend out labels [list [lindex $m 6] [lindex $m 1] $r ""]
            }
            {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} {
                dict set out FIXED_BBOX [lmap v [lrange $m 1 4] {expr {round($v * $scale * 1000) / 1000.0}}]
            }
            {^port (\d+)} {
                if {![dict exists $out labels]} continue
                set labels [dict get $out labels]
                lset labels end 3 [lindex $m 1]
                dict set out labels $labels
            }
            {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} {
                if {$layer in {checkpaint labels properties end}} continue
                set r {}
                foreach v [lrange $m 1 4] { lappend r [expr {round($v * $scale * 1000) / 1000.0}] }
                dict lappend out $layer $r
            }
        }
    }
    return $out
}

# All rects of a class of types.
proc magrects::of {rects class} {
    variable types
    set out {}
    foreach t $types($class) {
        if {[dict exists $rects $t]} { lappend out {*}[dict get $rects $t] }
    }
    return $out
}

# Rects that overlap or share an edge of positive length are one shape (as Magic connects them).
proc magrects::touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set ox [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set oy [expr {min($ay2, $by2) - max($ay1, $by1)}]
    expr {($ox >= 0 && $oy > 0) || ($ox > 0 && $oy >= 0)}
}

proc magrects::distance {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0.0, $bx1 - $ax2, $ax1 - $bx2)}]
    set dy [expr {max(0.0, $by1 - $ay2, $ay1 - $by2)}]
    expr {hypot($dx, $dy)}
}

# Connected shapes: a list of rect lists.
proc magrects::shapes {rects} {
    set n [llength $rects]
    for {set i 0} {$i < $n} {incr i} { set parent($i) $i }
    proc find {i} { upvar parent p; while {$p($i) != $i} { set i $p($i) }; return $i }
    for {set i 0} {$i < $n} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            if {[touch [lindex $rects $i] [lindex $rects $j]]} {
                set parent([find $i]) [find $j]
            }
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $n} {incr i} { dict lappend groups [find $i] [lindex $rects $i] }
    return [dict values $groups]
}

# The shape of SHAPES (a list of rect lists) that a label's rectangle lies on or touches, or {}.
proc magrects::under {shapes lrect} {
    set hit {}
    foreach s $shapes {
        foreach r $s { if {[touch $r $lrect] || [inside $lrect $r]} { set hit $s } }
    }
    return $hit
}

proc magrects::bbox {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    list $x1 $y1 $x2 $y2
}

proc magrects::inside {r box} {
    lassign $r x1 y1 x2 y2
    lassign $box bx1 by1 bx2 by2
    expr {$x1 >= $bx1 - 1e-6 && $y1 >= $by1 - 1e-6 && $x2 <= $bx2 + 1e-6 && $y2 <= $by2 + 1e-6}
}

# Area of r covered by a set of rects; Magic's tiles of one plane do not overlap.
proc magrects::covered {r rects} {
    lassign $r x1 y1 x2 y2
    set a 0.0
    foreach s $rects {
        lassign $s a1 b1 a2 b2
        set w [expr {min($x2, $a2) - max($x1, $a1)}]
        set h [expr {min($y2, $b2) - max($y1, $b1)}]
        if {$w > 0 && $h > 0} { set a [expr {$a + $w * $h}] }
    }
    return $a
}

# How many cuts of size s, space p fit along a length with enclosure e on both ends.
proc magrects::fit {len s p e} {
    expr {max(0, int(floor(($len - 2 * $e + $p) / double($s + $p) + 1e-6)))}
}

# Diffusion terminals of one plane (diffusion split by its gates) with the cuts each holds and
# the cuts it has room for. Magic cuts a large contact area into an array, so count that array.
# Returns a list of {bbox cuts room}.
proc magrects::terminals {rects plane} {
    set s $::rule(contact_size)
    set p $::rule(contact_space)
    set e $::rule(contact_diff_enc)
    set conts [of $rects dcont]
    set out {}
    foreach shape [shapes [of $rects ${plane}diff_term]] {
        set cuts 0
        foreach c [shapes $conts] {
            set cb [bbox $c]
            set inside 0
            foreach r $shape { if {[inside $cb $r] || [touch $cb $r]} { set inside 1 } }
            if {!$inside} continue
            lassign $cb x1 y1 x2 y2
            incr cuts [expr {max(1, [fit [expr {$x2 - $x1}] $s $p 0]) * max(1, [fit [expr {$y2 - $y1}] $s $p 0])}]
        }
        lassign [bbox $shape] x1 y1 x2 y2
        set room [expr {[fit [expr {$x2 - $x1}] $s $p $e] * [fit [expr {$y2 - $y1}] $s $p $e]}]
        lappend out [list [bbox $shape] $cuts $room]
    }
    return $out
}

# Terminals with one cut that had room for rule(contacts_min): each costs yield points.
proc magrects::single_contacts {rects} {
    set out {}
    foreach plane {n p} {
        foreach t [terminals $rects $plane] {
            lassign $t box cuts room
            if {$cuts > 0 && $cuts < $::rule(contacts_min) && $room >= $::rule(contacts_min)} {
                lappend out [list ${plane}diff $box $cuts $room]
            }
        }
    }
    return $out
}

# Diffusion breaks of a plane: islands of diffusion holding a gate, less one.
proc magrects::breaks {rects plane} {
    set gates [of $rects ${plane}gate]
    set islands 0
    foreach shape [shapes [concat [of $rects ${plane}diff_term] $gates]] {
        foreach g $gates {
            if {$g in $shape} { incr islands; break }
        }
    }
    expr {max(0, $islands - 1)}
}

# Pairs of separate shapes of a class closer than margin: {distance rectA rectB} each.
proc magrects::spacing {rects class margin} {
    set shapes [shapes [of $rects $class]]
    set n [llength $shapes]
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set best {}
            foreach a [lindex $shapes $i] {
                foreach b [lindex $shapes $j] {
                    set d [distance $a $b]
                    if {$best eq "" || $d < [lindex $best 0]} { set best [list $d $a $b] }
                }
            }
            if {[lindex $best 0] < $margin - 1e-6} {
                lappend out [list [format %.3f [lindex $best 0]] {*}[lrange $best 1 end]]
            }
        }
    }
    return $out
}

# Diffusion islands of a plane that hold a gate, left to right: {bbox gates}, gates the plane's
# gate rects on that island, left to right. The same islands magrects::breaks counts.
proc magrects::islands {rects plane} {
    set gates [of $rects ${plane}gate]
    set out {}
    foreach shape [shapes [concat [of $rects ${plane}diff_term] $gates]] {
        set mine [lsort -real -index 0 [lmap g $gates { expr {$g in $shape ? $g : [continue]} }]]
        if {[llength $mine]} { lappend out [list [bbox $shape] $mine] }
    }
    lsort -real -index {0 0} $out
}

# The box between two rects: in each axis the gap between them, or where they overlap.
proc magrects::gap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set out {}
    foreach {lo1 hi1 lo2 hi2} [list $ax1 $ax2 $bx1 $bx2 $ay1 $ay2 $by1 $by2] {
        if {$hi1 <= $lo2} { lappend out $hi1 $lo2 } elseif {$hi2 <= $lo1} { lappend out $hi2 $lo1 } else {
            lappend out [expr {max($lo1, $lo2)}] [expr {min($hi1, $hi2)}]
        }
    }
    lassign $out x1 x2 y1 y2
    list $x1 $y1 $x2 $y2
}
