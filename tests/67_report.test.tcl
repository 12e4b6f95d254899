# The report's DRC faults a student can act on (issue 7 part 6), from grades made as a student's are
# (`dulab grade` of a damaged copy drawn by tests/damage_draw.tcl). Works in build/test67/.
# - Every lab's ci:spacing_cut case: the drc_magic and drc_klayout fault lines name the spacing rule
#   of the layer the edit paints (each deck's own name for it, rule(drc_bounds)) and a place within
#   0.01 um of the edit (the case file's coordinates) and no farther from it than the rule's length.
# - nand2_1 with diffusion near either edge (tests/cases/report/nand2_1.tcl): that place lies across
#   the edge, beside what the bench puts there (the tap; its mirror), so the cell's frame is undone
#   through a mirrored instance too.
# - A row's fault lines count in the benches its detail counts in; KLayout's add up to the row's
#   (one item each; Magic counts an error region once whichever rules marked it).
# - The first spacing_cut copy graded twice, into two folders: the same report byte for byte but
#   for the `layout` line, which names the folder.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::root tcl magrects.tcl]
need_kit report
cd $::root
set magic [list magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc]
set j [expr {[info exists env(DULAB_J)] ? $env(DULAB_J) : [exec nproc]}]
set b [file join $::root build test67]
file delete -force $b

# A case's edits as boxes {type x1 y1 x2 y2}, evaluated as damage_draw.tcl does (W, H the
# reference's abutment box), painting nothing.
proc case_boxes {file name cell} {
    lassign [dict get [magrects::read [file join $::root labs $cell $cell.mag]] FIXED_BBOX] - - W H
    set i [interp create]
    $i eval [list set ::want $name]
    $i eval [list set W $W]
    $i eval [list set H $H]
    $i eval [list set rule(drc_grid) $::rule(drc_grid)]
    $i eval {
        set ::boxes {}
        proc case {name kind fails why edits} { if {$name eq $::want} { set ::found $edits } }
        proc paint_um {type x1 y1 x2 y2} { lappend ::boxes [list $type $x1 $y1 $x2 $y2] }
        proc erase_um {type x1 y1 x2 y2} { lappend ::boxes [list $type $x1 $y1 $x2 $y2] }
    }
    $i eval [list source $file]
    $i eval { eval $::found }
    set r [$i eval { set ::boxes }]
    interp delete $i
    return $r
}
# The spacing rule of the layer a Magic type is drawn on: {magic-name klayout-name value}.
proc spacing_rule {type} {
    set layer [dict get {locali li1 poly poly metal1 met1 ndiff diff pdiff diff} $type]
    foreach r $::rule(drc_bounds) {
        lassign $r name l kind value m k
        if {$l eq $layer && $kind eq "spacing"} { return [list $m $k $value] }
    }
    error "no spacing rule of $layer in rule(drc_bounds)"
}

# The cases: {lab name casefile edge}, edge the side the fault must cross (none for spacing_cut).
set cases {}
foreach cell [labs] {
    set f tests/cases/$cell/cases.tcl
    if {![file exists $f]} { fail report.$cell.cases "no damaged copies: write $f"; continue }
    set found {}
    set i [interp create]
    $i eval {set ::names {}; proc case {name kind args} { if {$kind eq "ci:spacing_cut"} { lappend ::names $name } }}
    $i eval [list source $f]
    set names [$i eval {set ::names}]
    interp delete $i
    if {![llength $names]} { fail report.$cell.spacing_cut "no ci:spacing_cut case in $f"; continue }
    lappend cases [list $cell [lindex $names 0] $f {}]
}
if {"nand2_1" in [labs]} {
    foreach {name edge} {edge_left left edge_right right} {
        lappend cases [list nand2_1 $name tests/cases/report/nand2_1.tcl $edge]
    }
}
if {![llength $cases]} { fail report.cases "no lab to grade"; exit 0 }
set again [lindex $cases 0]

proc start {c} {
    lassign $c cell name file
    set d [file join $::b $cell $name]
    file mkdir $d/in
    set cmd "cd [list $::root] && DULAB_CASES=[list [file join $::root $file]] DULAB_CELL=$cell DAMAGE=$name\
        DULAB_OUT=[list $d/in] [join $::magic] tests/damage_draw.tcl >[list $d/draw.log] 2>&1 </dev/null &&\
        tclsh bin/dulab grade $cell [list $d/in/$cell.mag] -o [list $d/grade] -j 1 >[list $d/grade.log] 2>&1"
    if {$c eq $::again} {
        append cmd " && tclsh bin/dulab grade $cell [list $d/in/$cell.mag] -o [list $d/again] -j 1 >[list $d/again.log] 2>&1"
    }
    open "|sh -c [list $cmd] 2>@1"
}
pool $cases $j start

# The report's fault lines of ROW: {rule counts places}, counts {bench n ...}, places {{x1 y1 x2 y2} where ...}.
proc fault_lines {report row} {
    set out {}
    set in 0
    foreach l [split $report \n] {
        if {[string match "faults (*" $l]} { set in 1; continue }
        if {!$in || ![regexp "^$row +(.*)\$" $l - t]} continue
        set counts {}
        foreach {- n bench} [regexp -all -inline {(\d+) in (bench_\w+)} [lindex [split $t ";"] 0]] { lappend counts $bench $n }
        set places {}
        foreach {- x1 y1 x2 y2 w} [regexp -all -inline {\((-?[0-9.]+), (-?[0-9.]+)\) to \((-?[0-9.]+), (-?[0-9.]+)\) ([^;]*)} $t] {
            lappend places [list $x1 $y1 $x2 $y2] [string trim $w]
        }
        lappend out [list [lindex [split $t] 0] $counts $places $t]
    }
    return $out
}
proc row_counts {report row} {
    if {![regexp -line "^$row +\\S+ +\\S+ +.*errors: bench_tap (\\S+), bench_array (\\S+)\$" $report - t a]} { return {} }
    list bench_tap $t bench_array $a
}
proc distance {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {max(max(0, $bx1 - $ax2, $ax1 - $bx2), max(0, $by1 - $ay2, $ay1 - $by2))}
}
# P within the rule's length R (and 0.01 um) of the edit E: a fault of the edit lies between it and
# what it came too close to. Touching: within 0.01 um of it.
proc reached {p e r} {
    lassign $p x1 y1 x2 y2
    lassign $e ex1 ey1 ex2 ey2
    set g [expr {$r + 0.01}]
    expr {$x1 >= $ex1 - $g && $y1 >= $ey1 - $g && $x2 <= $ex2 + $g && $y2 <= $ey2 + $g}
}
proc near_edit {p e r} { expr {[distance $p $e] <= 0.01 && [reached $p $e $r]} }

foreach c $cases {
    lassign $c cell name file edge
    set id report.$cell.$name
    set report [readfile $b/$cell/$name/grade/report.txt]
    if {$report eq ""} { fail $id "no report (see build/test67/$cell/$name)"; continue }
    set edits [case_boxes $file $name $cell]
    lassign [lindex $edits 0] type
    set boxes [lmap e $edits { lrange $e 1 4 }]
    lassign [spacing_rule $type] mname kname reach
    lassign [dict get [magrects::read [file join $::root labs $cell $cell.mag]] FIXED_BBOX] - - W H
    foreach row {drc_magic drc_klayout} want [list $mname $kname] {
        set lines [fault_lines $report $row]
        set mine [lsearch -all -inline -index 0 -exact $lines $want]
        check $id.$row.rule {[llength $mine] == 1} "no one fault line of rule $want under $row: [lmap l $lines {lindex $l 3}]"
        check $id.$row.words {![regexp {[{}]} [join [lmap l $lines {lindex $l 3}]]]} "braces in [lmap l $lines {lindex $l 3}]"
        # One place touches the edit (across the edge, beside what the bench has there, for an edge
        # case); every place of the rule is within its reach of the edit, the only change.
        set want_where [expr {$edge eq "left" ? "at its left edge beside the tap" : $edge eq "right" ? "at its right edge beside its mirror" : ""}]
        set hit {}
        set far {}
        foreach l $mine {
            foreach {p w} [lindex $l 2] {
                if {![llength [lmap e $boxes { expr {[reached $p $e $reach] ? 1 : [continue]} }]]} { lappend far $p }
                foreach e $boxes {
                    if {![near_edit $p $e $reach]} continue
                    lassign $p x1 - x2
                    if {$edge eq "" || ($w eq $want_where && ($edge eq "left" ? $x1 < 0 && $x2 > 0 : $x1 < $W && $x2 > $W))} { lappend hit $p }
                }
            }
        }
        set why "within 0.01 um of the edit and $reach um of it[expr {$edge eq "" ? "" : ", across the edge, '$want_where'"}]"
        check $id.$row.place {[llength $hit]} "no place of $want $why [join $boxes {, }]: [lmap l $mine {lindex $l 3}]"
        check $id.$row.all_near {[llength $mine] && ![llength $far]} "places farther than $reach um from the edit [join $boxes {, }]: [join $far {, }]"
        # Counts: the benches named are the benches counted in the row; KLayout's add up.
        set rc [row_counts $report $row]
        set sum [dict create]
        foreach l $lines { dict for {bench n} [lindex $l 1] { dict incr sum $bench $n } }
        set named [lsort [dict keys $sum]]
        set counted [lsort [lmap {bench n} $rc { expr {$n > 0 ? $bench : [continue]} }]]
        check $id.$row.benches {$rc ne {} && $named eq $counted} "fault lines count in '$named', the row in '$counted' ($rc)"
        if {$row eq "drc_klayout"} {
            set rowc [concat {*}[lmap {bench n} $rc { expr {$n > 0 ? [list $bench $n] : [continue]} }]]
            check $id.$row.counts {[lsort -stride 2 $sum] eq [lsort -stride 2 $rowc]} \
                "fault lines add up to '$sum', the row has '$rc'"
        }
    }
}

# The same file twice: byte-identical reports but the layout line.
lassign $again cell name
set r1 [readfile $b/$cell/$name/grade/report.txt]
set r2 [readfile $b/$cell/$name/again/report.txt]
check report.reproducible {$r1 ne "" && [regsub -line {^layout .*$} $r1 ""] eq [regsub -line {^layout .*$} $r2 ""] && [string match "*\nfaults (*" $r1]} \
    "build/test67/$cell/$name: grade/report.txt and again/report.txt differ (or have no faults section)"
