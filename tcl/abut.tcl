# abut.tcl: the library's abutment bench, as a library designer checks a family. Magic batch script,
# run in the run folder with the sky130A rc file:
#   DULAB_CELLS="nand2_1 aoi21_1 ..." DULAB_LABS=<labs folder> magic ... tcl/abut.tcl
# Two rows per ordered pair (a, b) of the cells, the lower one as drawn and the one above flipped
# (rows share their rails as in a placed block). Each row is
#   tap | inv_1 | a b | a b~ | tap | a~ b | a~ b~ | inv_1 | tap        (x~ mirrored about its y axis)
# so every cell meets every cell, itself included, on both sides, in both orientations and both row
# flips, and meets an hd cell at both row ends. The middle tap keeps every well within the kit's
# tap distance on rows of the widest cells.
# Writes abut.gds and abut.result: `cells ...`, `pairs N`, `rows N`, `drc N why...` (Magic full DRC
# of a flattened copy: the hierarchical check would list each lone subcell's tap faults).
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root rules.tcl]
source [file join $root tcl magrects.tcl]
source [file join $root tcl place.tcl]
set kitmag [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag]
set cells $::env(DULAB_CELLS)
set labs [file normalize $::env(DULAB_LABS)]
if {[catch {
    addpath $kitmag
    foreach c $cells { addpath [file join $labs $c] }
    drc style drc(full)
    proc width {file} { lindex [dict get [magrects::read $file] FIXED_BBOX] 2 }
    set H $::rule(cell_height)
    set tap $::rule(tap_cell)
    set inv sky130_fd_sc_hd__inv_1
    set w($tap) [width [file join $kitmag $tap.mag]]
    set w($inv) [width [file join $kitmag $inv.mag]]
    foreach c $cells { set w($c) [width [file join $labs $c $c.mag]] }

    load abut -silent
    set row 0; set pairs 0
    foreach a $cells {
        foreach b $cells {
            incr pairs
            set slots {}
            foreach {c m} [list $tap 0 $inv 0 $a 0 $b 0 $a 0 $b 1 $tap 0 $a 1 $b 0 $a 1 $b 1 $inv 0 $tap 0] {
                lappend slots $c $w($c) $m
            }
            foreach flipped {0 1} {
                place_row $slots [expr {$row * $H}] $flipped $H
                incr row
            }
        }
    }
    select top cell
    save abut
    # The GDS holds each cell's own shapes where it is placed, as the flow's merged GDS of a block
    # does (each cell written alone, merged by KLayout): Magic's hierarchical output would add shapes
    # of its own in the bench cell where neighbours' implants meet (a 5 nm nsdm sliver between a tap
    # and a flipped row's cell, from Magic's implant of the kit tap against the tap's kit GDS), which
    # no placed block contains.
    cif *hier write disable
    gds write abut.gds
    flatten abut_flat
    load abut_flat
    select top cell
    drc check
    drc catchup
    set n [drc list count total]
    set why [lmap {r boxes} [drc listall why] {string range $r 0 60}]
    set f [open abut.result w]
    puts $f [list cells {*}$cells]
    puts $f "pairs $pairs"
    puts $f "rows $row"
    puts $f [list drc $n {*}[lrange $why 0 5]]
    close $f
} err]} {
    set f [open abut.error w]; puts $f "abut.tcl: $err"; close $f
}
quit -noprompt
