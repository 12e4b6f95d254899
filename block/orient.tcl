# orient.tcl: run by the flow after global placement (POST_GLOBAL_PLACE_TCL). The block must show
# every lab cell in both row orientations (N and FS): the first two instances of each lab cell (by
# name) are set on the nearest row of each orientation, at the row's own y, and detailed placement
# legalises them there among the hd cells; the placer leaves the others where it put them.
# The flow sources this inside a proc: everything lives in its own namespace.
namespace eval dulab_orient {
    variable block [ord::get_db_block]
    variable rows {}
    foreach row [$block getRows] {
        lassign [$row getOrigin] rx ry
        lappend rows [list $ry [$row getOrient]]
    }
    set rows [lsort -integer -index 0 -unique $rows]
    # The row of orientation ORIENT nearest to y.
    proc nearest {y orient} {
        variable rows
        set best ""
        foreach r $rows {
            if {[lindex $r 1] ne $orient} continue
            if {$best eq "" || abs([lindex $r 0] - $y) < abs($best - $y)} { set best [lindex $r 0] }
        }
        return $best
    }
    foreach cell [split $::env(DULAB_CELLS)] {
        set insts [lmap i [$block getInsts] { expr {[[$i getMaster] getName] eq $cell ? $i : [continue]} }]
        set insts [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} $insts]
        foreach i [lrange $insts 0 1] orient {R0 MX} {
            if {$i eq ""} continue
            lassign [$i getLocation] x y
            $i setLocation $x [nearest $y $orient]
            puts "dulab orient: $cell [$i getName] set on the $orient row at y [nearest $y $orient]"
        }
    }
}
