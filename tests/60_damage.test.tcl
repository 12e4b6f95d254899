# Damaged copies of each reference cell must each be caught by the check that should catch it,
# with no other check misfiring. Layout damage: tests/cases/<lab>/cases.tcl (format in
# tests/cases/README.md), drawn by tests/damage_draw.tcl, graded by `dulab grade`.
# View damage, on every lab: a LEF pin moved off its shape, a Liberty delay table halved.
source [file join [file dirname [info script]] lib.tcl]
need_kit damage
cd $::root
set rows {template drc_magic drc_klayout lvs devices sim euler contacts spacing}
set j [expr {[info exists env(DULAB_J)] ? $env(DULAB_J) : [exec nproc]}]

# The mission's planted student errors, and the lab each must be planted in.
set planted {
    bridge_device_removed bridge5_1
    inputs_swapped        aoi21_1
    added_break           {aoi21_1 bridge5_1}
    one_contact_less      *
    poly_relaxed          *
}

proc case {name kind fails why edits} {
    lappend ::cases [list $::cell $name $kind $fails $why]
}
set cases {}
foreach cell [labs] {
    set f tests/cases/$cell/cases.tcl
    if {![file exists $f]} { fail $cell.damage.cases "no damaged copies: write $f"; continue }
    source $f
    set kinds [lmap c [lsearch -all -inline -index 0 $cases $cell] { lindex $c 2 }]
    foreach k {ci:spacing_cut ci:only_contact_removed} {
        check $cell.damage.has.$k {$k in $kinds} "$f has no case of kind $k"
    }
    check $cell.damage.has.ci:inputs_swapped_or_inner_node_cut \
        {"ci:inputs_swapped" in $kinds || "ci:inner_node_cut" in $kinds} "$f has neither"
    foreach c [lsearch -all -inline -index 0 $cases $cell] {
        set bad [lmap r [lindex $c 3] { expr {$r in $rows ? [continue] : $r} }]
        check $cell.damage.[lindex $c 1].rows_known {$bad eq {}} "unknown report rows: $bad"
    }
}
dict for {err where} $planted {
    set in [lmap c $cases { expr {[lindex $c 2] eq "planted:$err" ? [lindex $c 0] : [continue]} }]
    set ok [expr {$where eq "*" ? [llength $in] > 0 : [llength [lmap l $where { expr {$l in $in ? $l : [continue]} }]] > 0}]
    check planted.$err {$ok} "no case planted:$err in tests/cases/[join $where |]/cases.tcl"
}

# Draw and grade every case side by side, one run folder and one core each.
proc start {c} {
    lassign $c cell name
    draw_and_grade $cell $name [file normalize build/damage/$cell/$name]
}
pool $cases $j start
foreach c $cases {
    lassign $c cell name kind fails why
    set report [readfile build/damage/$cell/$name/grade/report.txt]
    if {$report eq ""} { fail $cell.damage.$name "no report (see build/damage/$cell/$name)"; continue }
    set failed {}
    foreach r $rows {
        set got [lindex [regexp -inline -line "^$r\\s+(pass|fail)" $report] 1]
        if {$got ne "pass"} { lappend failed $r }
    }
    check $cell.damage.$name.fails {[lsort $failed] eq [lsort $fails]} \
        "failing rows '$failed', wanted '$fails' ($why)"
    regexp -line {^total\s+(\d+)/(\d+)} $report - p m
    check $cell.damage.$name.loses_marks {[info exists p] && $p < $m} "total [expr {[info exists p] ? "$p/$m" : "missing"}]"
    unset -nocomplain p m
}

foreach cell [labs] {
    # LEF: the first input pin's first rectangle moved 0.5 um right, off its li1 shape.
    set lef [readfile views/$cell/$cell.lef]
    if {$lef eq ""} { fail $cell.damage.views "no views/$cell/$cell.lef"; continue }
    set d build/damage/$cell/views
    file mkdir $d
    source labs/$cell/lab.tcl
    set pin [lindex $lab(inputs) 0]
    set at [string first "RECT " $lef [string first "PIN $pin\n" $lef]]
    set eol [string first ";" $lef $at]
    lassign [string range $lef [expr {$at + 5}] [expr {$eol - 1}]] x1 y1 x2 y2
    set moved [format "RECT %.3f %s %.3f %s " [expr {$x1 + 0.5}] $y1 [expr {$x2 + 0.5}] $y2]
    set bad [string replace $lef $at [expr {$eol - 1}] $moved]
    set f [open $d/$cell.lef w]; puts -nonewline $f $bad; close $f
    lassign [run tclsh tcl/lefcheck.tcl $d/$cell.lef build/$cell/grade/${cell}_flat.mag] rc out
    check $cell.damage.lef_pin_moved.lefcheck {$rc == 1} "lefcheck: $out"
    check $cell.damage.lef_pin_moved.differs {[readfile $d/$cell.lef] ne [readfile build/$cell/views/$cell.lef]} "the moved LEF equals the regenerated one"

    # Liberty: the first cell_fall table halved.
    set tt ${cell}__tt_025C_1v80.lib
    set text [readfile views/$cell/$tt]
    set at [string first "cell_fall" $text]
    set vs [string first "values" $text $at]
    set end [string first ");" $text $vs]
    set table [string range $text $vs $end]
    set halved [regsub -all {[0-9]+\.[0-9]+(e-?[0-9]+)?} $table {[format %.10f [expr {&/2.0}]]} t]
    set bad [string replace $text $vs $end [subst -nobackslashes -novariables $t]]
    set f [open $d/$tt w]; puts -nonewline $f $bad; close $f
    lassign [run tclsh tcl/libcmp.tcl views/$cell/$tt $d/$tt] rc out
    check $cell.damage.liberty_halved.libcmp {$halved && $rc == 1} "libcmp: [string range $out 0 300]"
    lassign [run tclsh tcl/verilog.tcl --check views/$cell/$cell.v $d/$tt] rc out
    check $cell.damage.liberty_halved.verilog {$rc == 1} "verilog --check: $out"
    lassign [run tclsh tcl/libcheck.tcl --lib $d/$tt --measured build/$cell/libcheck/tt_025C_1v80/measured.txt] rc out
    check $cell.damage.liberty_halved.resim {$rc == 1 && [regexp -line {^cell_fall\s+FAIL} $out]} {libcheck: [regexp -all -line -inline {^(?:cell_fall|libcheck:).*} $out]}
}
