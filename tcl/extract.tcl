# extract.tcl: the one extraction every dulab cell and its kit twin go through. Sourced in Magic.
#   lvsx CELL  in the run folder (Magic writes the .ext files beside the loaded cell):
#              CELL.lvs.spice (devices only, for LVS)
#   rcx CELL   then CELL.rc.spice (R and C, for simulation)
# The graded cell and the kit layout it is compared with see the same parasitic extraction. A grade
# runs rcx in a Magic of its own (tcl/parasitics.tcl): extresist has crashed Magic (segmentation
# fault) on layouts whose ports short, and such a crash must cost the simulation only.
proc lvsx {cell} {
    load $cell
    select top cell
    extract do local
    extract all
    ext2spice lvs
    ext2spice -o $cell.lvs.spice
}
proc rcx {cell} {
    load $cell
    select top cell
    extract do local
    extract do capacitance
    extract do coupling
    extract do resistance
    extract all
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice -o $cell.rc.spice
}

# The devices of an extraction as {model gate-net x y}: x, y the lower left corner of the device's
# gate in um. A .ext counts in Magic's internal units, its scale line's last figure in 1e-8 um.
proc ext_devices {extfile} {
    set f [open $extfile]; set text [read $f]; close $f
    if {![regexp -line {^scale \S+ \S+ (\S+)$} $text - ls]} { error "$extfile: no scale line" }
    set unit [expr {$ls * 1e-8}]
    set out {}
    foreach line [split $text \n] {
        if {![regexp {^device \S+ (\S+) (-?\d+) (-?\d+) -?\d+ -?\d+ .*?"[^"]*" "([^"]*)"} $line - model x y gate]} continue
        lappend out [list $model $gate [expr {round($x * $unit * 1000) / 1000.0}] [expr {round($y * $unit * 1000) / 1000.0}]]
    }
    return $out
}
