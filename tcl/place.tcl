# place.tcl: cells placed side by side in the cell being edited, as in a row of a placed block.
# Sourced in Magic by grade.tcl's abutment array and abut.tcl's library bench.
#   place_row SLOTS Y FLIPPED H    SLOTS: {cell width mirrored ...}; returns the row's width
# A row at Y as drawn, or flipped about its own middle (FLIPPED: it then shares the rail at Y with
# the row below); a mirrored cell is flipped about its own vertical axis. Widths and Y in um.
proc place_row {slots y flipped H} {
    set x 0
    foreach {c w mirror} $slots {
        # The child's reference point lands on the slot's lower left in the parent.
        set o [string map {hv 180} [expr {$mirror ? "h" : ""}][expr {$flipped ? "v" : ""}]]
        set at [list parent [format %.3fum $x] [format %.3fum $y]]
        if {$o eq ""} {
            getcell $c child 0 0 {*}$at
        } else {
            getcell $c $o child [format %.3fum [expr {$mirror ? $w : 0}]] [format %.3fum [expr {$flipped ? $H : 0}]] {*}$at
        }
        set x [expr {$x + $w}]
    }
    return $x
}
