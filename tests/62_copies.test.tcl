# Copy detection (tcl/kxor.tcl, the report's copy row): copies of the kit's sky130_fd_sc_hd__nand2_1
# handed in as lab nand2_1 (tests/cases/copies/make.tcl writes them into build/copies/) each grade
# to a total of 0 with a report naming the kit cell; a link to the kit file is refused or scores 0;
# the reference cells pass the check; the tolerance is rule(copy_tolerance); --pair compares two
# submissions.
source [file join [file dirname [info script]] lib.tcl]
need_kit copies
cd $::root
set b [file join $::root build copies]
file delete -force $b
file mkdir $b
set magic [list magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc]
set kitmag $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__nand2_1.mag
set kit sky130_fd_sc_hd__nand2_1
set j [expr {[info exists env(DULAB_J)] ? min($env(DULAB_J), 2) : 2}]

set env(DULAB_OUT) $b
lassign [run {*}$magic tests/cases/copies/make.tcl] rc out
set cases {renamed noprops shifted flattened mirrored mirrored_shifted}
foreach c $cases {
    check copies.made.$c {[file exists $b/$c/nand2_1.mag]} "make.tcl wrote no $c/nand2_1.mag: [string range $out end-300 end]"
}
file mkdir $b/symlink
file link -symbolic $b/symlink/nand2_1.mag $kitmag

# Grade every case, $j at a time, one core each.
proc start {c} {
    set cmd "cd [list $::root] && tclsh bin/dulab grade nand2_1 [list $::b/$c/nand2_1.mag] -o [list $::b/$c/grade] -j 1\
        >[list $::b/$c/grade.log] 2>&1; echo \$? >[list $::b/$c/grade.rc]"
    open "|sh -c [list $cmd] 2>@1"
}
pool [concat $cases symlink] $j start
foreach c $cases {
    set report [readfile $b/$c/grade/report.txt]
    set ok [regexp -line {^total\s+(\d+)/(\d+)} $report - p m]
    check copies.$c.total_zero {$ok && $p == 0 && $m > 0} "total [expr {$ok ? "$p/$m" : "missing"}]: [readfile $b/$c/grade.log]"
    set row [lindex [regexp -inline -line {^copy .*} $report] 0]
    check copies.$c.names_kit_cell {[regexp "^copy\\s+fail\\s.*copy of kit cell $kit " $row]} "copy row: '$row'"
    puts "  $c: $row"
}
# A link to the kit's file: refused before grading (exit 2, one line naming the file), or graded to 0
# with the kit cell named.
set rc [string trim [readfile $b/symlink/grade.rc]]
set log [readfile $b/symlink/grade.log]
set report [readfile $b/symlink/grade/report.txt]
if {$report eq ""} {
    check copies.symlink.refused {$rc == 2 && [llength [split [string trim $log] \n]] == 1 && [string match "*nand2_1.mag*" $log]} \
        "exit $rc, no report: $log"
} else {
    check copies.symlink.total_zero {[regexp -line {^total\s+0/\d+} $report] && [regexp -line "^copy\\s+fail\\s.*$kit " $report]} "$report"
}
puts "  symlink: exit $rc [string trim $log]"

# The reference cells: the check passes on each one's graded GDS from the build (make builds it).
foreach lab [labs] {
    set g build/$lab/grade/$lab.gds
    if {![file exists $g]} { fail copies.reference.$lab "no $g: build the lab first (make $lab)"; continue }
    lassign [run tclsh tcl/kxor.tcl $g $lab] rc out
    check copies.reference.$lab {$rc == 0 && [regexp -line {^kxor_verdict distinct$} $out] && [regexp -line {^kxor_candidates [1-9]} $out]} \
        "exit $rc: $out"
    puts "  $lab: [lindex [regexp -inline -line {^kxor_nearest .*} $out] 0]"
}

# The tolerance is rule(copy_tolerance): the kit cell with its poly moved 2 x tolerance (the widest
# sliver the sizing erases) is still the kit cell; moved 4 x tolerance it is not (its poly XOR,
# 2 x tolerance wide after sizing, is well over rule(copy_area)).
lassign [run tclsh tcl/kxor.tcl --extract $kit $b/kit.gds] rc out
check copies.tolerance.extract {$rc == 0} "$out"
set py {
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1]); top = ly.top_cells()[0]
top.flatten(True)
poly = ly.layer(66, 20)
d = round(float(sys.argv[3]) / ly.dbu)
top.shapes(poly).transform(db.Trans(d, 0))
ly.write(sys.argv[2])
}
set tol $::rule(copy_tolerance)
foreach {name k want} {inside 2 1 outside 4 0} {
    set d [expr {$k * $tol}]
    lassign [run $::env(PYTHON_EXE) -c $py $b/kit.gds $b/poly_$name.gds $d] rc out
    check copies.tolerance.written_$name {$rc == 0} "$out"
    lassign [run tclsh tcl/kxor.tcl $b/poly_$name.gds] rc out
    check copies.tolerance.poly_moved_$name {$rc == $want} "poly moved $d um: exit $rc, wanted $want: $out"
}

# Pairs (a class run's check): two copies of the kit cell are near, the reference cell and a copy not.
set n build/nand2_1/grade/nand2_1.gds
lassign [run tclsh tcl/kxor.tcl --pair $b/noprops/grade/copy.gds $b/mirrored_shifted/grade/copy.gds nand2_1] rc out
check copies.pair.near {$rc == 1 && [regexp -line {^kxor_pair \S+ \S+ FN .* similarity 1\.0000 near$} $out]} "exit $rc: $out"
lassign [run tclsh tcl/kxor.tcl --pair $n $b/noprops/grade/copy.gds nand2_1] rc out
check copies.pair.distinct {$rc == 0 && [regexp -line {^kxor_pair .* similarity 0\.\d+ distinct$} $out]} "exit $rc: $out"
lassign [run tclsh tcl/kxor.tcl --pair $n $b/no_such.gds nand2_1] rc out
check copies.pair.error {$rc == 2} "exit $rc on a missing file: $out"
