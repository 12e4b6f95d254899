# extract.tcl: the one extraction every dulab cell and its kit twin go through. Sourced in Magic.
#   rcx CELL   in the run folder (Magic writes the .ext files beside the loaded cell):
#              CELL.lvs.spice (devices only, for LVS) and CELL.rc.spice (R and C, for simulation)
# Both come from the same run so the graded cell and the kit layout it is compared with see the
# same parasitic extraction.
proc rcx {cell} {
    load $cell
    select top cell
    extract do local
    extract all
    ext2spice lvs
    ext2spice -o $cell.lvs.spice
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
