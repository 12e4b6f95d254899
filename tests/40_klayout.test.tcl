# KLayout tools, shown to pass and to fail: tcl/kxor.tcl (no lab cell is a copy of a kit cell) and
# tcl/kdrc.tcl (the kit's full deck, counted). Works in build/test45/, from the committed .mag files.
source [file join [file dirname [info script]] lib.tcl]
need_kit klayout
cd $::root
set b [file join $::root build test45]
file delete -force $b
file mkdir $b
set magic [list magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc]

# Each lab cell's GDS, written from the committed .mag as block/ does.
foreach lab [labs] {
    set env(DULAB_CELL) $lab
    set env(DULAB_MAG)  [file join $::root labs $lab]
    set env(DULAB_OUT)  $b
    lassign [run {*}$magic [file join $::root block cellviews.tcl]] rc out
    check kxor.$lab.gds {[file exists $b/$lab.gds]} "Magic wrote no GDS: [string range $out end-300 end]"
}

# kxor: no lab cell equals a kit cell, and the comparison was made against same-size kit cells.
foreach lab [labs] {
    if {![file exists $b/$lab.gds]} continue
    lassign [run tclsh tcl/kxor.tcl $b/$lab.gds $lab] rc out
    regexp -line {^kxor_candidates (\d+)} $out - n
    regexp -line {^kxor_nearest .*$} $out near
    check kxor.$lab.distinct {$rc == 0 && [regexp -line {^kxor_verdict distinct$} $out]} \
        "exit $rc: [string trim $out]"
    check kxor.$lab.compared {[info exists n] && $n > 0} "no kit cell of the same size was compared: $out"
    if {[info exists near]} { puts "  $lab: $near" }
    unset -nocomplain n near
}

# kxor must fail on a kit cell: the kit's nand2_1 extracted to its own GDS, and the same flipped.
foreach {name kit flag} {kit sky130_fd_sc_hd__nand2_1 {} kit_mirrored sky130_fd_sc_hd__a21oi_1 --mirror} {
    lassign [run tclsh tcl/kxor.tcl --extract $kit $b/$name.gds {*}$flag] rc out
    check kxor.extract.$name {$rc == 0 && [file exists $b/$name.gds]} "extract failed: $out"
    lassign [run tclsh tcl/kxor.tcl $b/$name.gds] rc out
    check kxor.catches.$name {$rc == 1 && [regexp -line "^kxor_equal $kit " $out]} \
        "a copy of $kit was not called equal (exit $rc): [string trim $out]"
}
# and a missing input is an error (exit 2), never "distinct".
lassign [run tclsh tcl/kxor.tcl $b/no_such.gds] rc out
check kxor.error_is_not_distinct {$rc == 2} "exit $rc on a missing file"

# kdrc: the lab cell alone is clean under the full deck ...
set lab nand2_1
if {[file exists $b/$lab.gds]} {
    lassign [run tclsh tcl/kdrc.tcl -threads 2 $b/$lab.gds $lab $b/$lab.lyrdb] rc out
    check kdrc.$lab.clean {$rc == 0 && [regexp -line {^klayout_drc 0$} $out]} "exit $rc: $out"
    # ... and a copy with a poly strip 0.12 um from gate A's poly pad (poly.2 asks 0.21) is caught.
    # FEOL must be on for this: sky130A.lydrc alone would pass it.
    set py {
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1]); top = ly.top_cells()[0]
poly = ly.layer(66, 20)
# A's pad is x 0.95..1.22, y 0.995..1.325; the new strip is 0.16 wide (poly.1a 0.15), 0.12 away
top.shapes(poly).insert(db.DBox(1.34, 0.995, 1.50, 1.325))
ly.write(sys.argv[2])
}
    lassign [run $::env(PYTHON_EXE) -c $py $b/$lab.gds $b/${lab}_poly_space.gds] rc out
    check kdrc.damage.written {$rc == 0} "could not write the damaged copy: $out"
    lassign [run tclsh tcl/kdrc.tcl -threads 2 $b/${lab}_poly_space.gds $lab $b/${lab}_poly_space.lyrdb] rc out
    check kdrc.catches.poly_space {$rc == 1 && [regexp -line {^klayout_drc [1-9]} $out] && [regexp -line {^\s+poly\.2 } $out]} \
        "exit $rc, expected a poly.2 count: $out"
}
# kdrc on a missing file is an error (exit 2), never a count of 0.
lassign [run tclsh tcl/kdrc.tcl $b/no_such.gds x $b/no_such.lyrdb] rc out
check kdrc.error_is_not_clean {$rc == 2 && ![regexp -line {^klayout_drc 0$} $out]} "exit $rc: $out"
