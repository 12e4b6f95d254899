# orient.tcl: run by the flow after global placement (POST_GLOBAL_PLACE_TCL). The block must show
# every lab cell in both row orientations (N and FS): the first two instances of each lab cell (by
# name) are set on the nearest row of each orientation, in the row's orientation, on the nearest
# free site to where the placer put them, and held there (FIRM); the placer leaves the others where
# it put them and detailed placement legalises every other cell around the held ones, which are a
# site apart from each other so that an hd cell or a filler sits between. Held, because
# detailed placement legalising a cell set on a crowded row moved it one row off, into the other
# orientation (aoi21_1 with the five labs, aoi22_1 with eleven, each then in one orientation only).
# The flow sources this inside a proc: everything lives in its own namespace.
namespace eval dulab_orient {
    variable block [ord::get_db_block]
    # Rows: {y orientation x0 site-width sites}.
    variable rows {}
    foreach row [$block getRows] {
        lassign [$row getOrigin] rx ry
        lappend rows [list $ry [$row getOrient] $rx [[$row getSite] getWidth] [$row getSiteCount]]
    }
    set rows [lsort -integer -index 0 -unique $rows]
    # What is already held on each row (tap cells, and the cells set here): row y -> {{x1 x2} ...}.
    variable taken {}
    foreach i [$block getInsts] {
        if {![$i isFixed]} continue
        set b [$i getBBox]
        dict lappend taken [$b yMin] [list [$b xMin] [$b xMax]]
    }
    # The row of orientation ORIENT nearest to y.
    proc nearest {y orient} {
        variable rows
        set best ""
        foreach r $rows {
            if {[lindex $r 1] ne $orient} continue
            if {$best eq "" || abs([lindex $r 0] - $y) < abs([lindex $best 0] - $y)} { set best $r }
        }
        return $best
    }
    # The site x nearest to x on row R where a cell W wide overlaps nothing held; "" if none.
    proc free_x {r x w} {
        variable taken
        lassign $r ry - x0 sw n
        set last [expr {$x0 + ($n * $sw) - $w}]
        set sx [expr {$x0 + round(($x - $x0) / double($sw)) * $sw}]
        set spans [expr {[dict exists $taken $ry] ? [dict get $taken $ry] : {}}]
        for {set k 0} {$k <= 2 * $n} {incr k} {
            set cx [expr {$sx + (($k % 2) ? 1 : -1) * (($k + 1) / 2) * $sw}]
            if {$cx < $x0 || $cx > $last} continue
            set clear 1
            foreach s $spans {
                if {$cx < [lindex $s 1] && $cx + $w > [lindex $s 0]} { set clear 0; break }
            }
            if {$clear} { return $cx }
        }
        return ""
    }
    foreach cell [split $::env(DULAB_CELLS)] {
        set insts [lmap i [$block getInsts] { expr {[[$i getMaster] getName] eq $cell ? $i : [continue]} }]
        set insts [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} $insts]
        foreach i [lrange $insts 0 1] orient {R0 MX} {
            if {$i eq ""} continue
            lassign [$i getLocation] x y
            set r [nearest $y $orient]
            set w [[$i getMaster] getWidth]
            set cx [free_x $r $x $w]
            if {$cx eq ""} { error "dulab orient: no free site for $cell [$i getName] on the $orient row at y [lindex $r 0]" }
            $i setOrient $orient
            $i setLocation $cx [lindex $r 0]
            $i setPlacementStatus FIRM
            # A site kept free on each side: two held lab cells never abut, a filler or hd cell
            # lands between (the block must show each lab cell beside hd cells).
            set sw [lindex $r 3]
            dict lappend taken [lindex $r 0] [list [expr {$cx - $sw}] [expr {$cx + $w + $sw}]]
            puts "dulab orient: $cell [$i getName] held on the $orient row at x $cx y [lindex $r 0]"
        }
    }
}
