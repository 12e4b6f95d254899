# Template checks that cannot be fooled (issue 7 part 3): the lab's site count, nothing outside the
# abutment box but the template's own overhangs, device models named, subcells only from the
# student's own folder and flattened first. Cases: tests/cases/template/ (format in nand2_1.tcl),
# drawn at test time, graded side by side in build/template/<case> (DULAB_J jobs, one core each).
#   tclsh tests/52_template.test.tcl
set self [file normalize [info script]]
source [file join [file dirname $self] lib.tcl]
need_kit template
cd $::root
set magic [list magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc]
set cell nand2_1
proc write {file text} { set f [open $file w]; puts -nonewline $f $text; close $f }

set cases {}
proc case {name kind fails why edits} { lappend ::cases [list $name $kind $fails $why draw $edits] }
proc textcase {name kind fails why build} { lappend ::cases [list $name $kind $fails $why text $build] }
source tests/cases/template/$cell.tcl
source tests/cases/template/text.tcl

# One case as a job: draw it, grade it as far as its KIND needs.
#   tclsh tests/52_template.test.tcl -job CASE
if {[lindex $argv 0] eq "-job"} {
    set c [lsearch -inline -index 0 $cases [lindex $argv 1]]
    lassign $c name kind fails why how edits
    set dir [file normalize build/template/$name]
    file delete -force $dir
    file mkdir $dir/in $dir/grade
    if {$how eq "draw"} {
        catch {exec env DULAB_CELL=$cell DAMAGE=$name DULAB_CASES=tests/cases/template/$cell.tcl \
            DULAB_OUT=$dir/in {*}$magic tests/damage_draw.tcl >& $dir/draw.log < /dev/null}
    } else {
        apply [list {ref dir} $edits] [readfile labs/$cell/$cell.mag] $dir/in
    }
    if {![file exists $dir/in/$cell.mag]} { exit 1 }
    set target [expr {$kind eq "full" ? "report.txt" : "magic.result"}]
    catch {exec make -f lab.mk LAB=$cell MAG=$dir/in/$cell.mag OUT=$dir/grade J=1 $dir/grade/$target \
        >& $dir/make.log < /dev/null}
    exit 0
}

set j [expr {[info exists env(DULAB_J)] ? $env(DULAB_J) : [exec nproc]}]
catch {exec make -f lab.mk LAB=$cell build/$cell/sch/$cell.spice >& /dev/null}
proc start {name} { open |[list tclsh $::self -job $name] r }
pool [lmap c $cases {lindex $c 0}] $j start

proc entries {file} {
    set out [dict create]
    if {![file exists $file]} { return $out }
    foreach l [split [string trim [readfile $file]] \n] { catch {dict set out [lindex $l 0] [lrange $l 1 end]} }
    return $out
}
set strip {text { regsub -all -line {^timestamp .*$} $text {} }}
set refmag [apply $strip [readfile labs/$cell/$cell.mag]]
foreach c $cases {
    lassign $c name kind fails why how
    set dir build/template/$name
    set id template.$name
    if {![file exists $dir/in/$cell.mag]} { fail $id "not drawn (see $dir/draw.log)"; continue }
    if {[apply $strip [readfile $dir/in/$cell.mag]] eq $refmag} { fail $id "drawn equal to the reference"; continue }
    if {$kind eq "magic"} {
        set m [entries $dir/grade/magic.result]
        set t [dict filter $m script {k v} { string match template.* $k }]
        if {![dict size $t]} { fail $id "no template checks in $dir/grade/magic.result (see $dir/make.log)"; continue }
        set got [dict create]
        dict for {k v} $t { if {[lindex $v 0] ne "pass"} { dict set got $k [lindex $v 1] } }
    } else {
        set report [expr {[file exists $dir/grade/report.txt] ? [readfile $dir/grade/report.txt] : ""}]
        set got [dict create]
        set rows 0
        foreach l [split $report \n] {
            if {[regexp {^(\S+)\s+(pass|fail)\s+\d+/\d+\s+(.*)$} $l - row verdict detail]} {
                incr rows
                if {$verdict eq "fail"} { dict set got $row $detail }
            }
        }
        if {!$rows} { fail $id "no report rows in $dir/grade/report.txt (see $dir/make.log)"; continue }
        if {$fails eq ""} {
            check $id.total {[regexp -line {^total\s+(\d+)/(\d+)} $report - p m] && $p == $m} \
                "total [regexp -inline -line {^total.*} $report], wanted full marks ($why)"
        }
    }
    check $id.failing {[lsort [dict keys $got]] eq [lsort [dict keys $fails]]} \
        "failing '[lsort [dict keys $got]]', wanted '[lsort [dict keys $fails]]' ($why): $got"
    dict for {k glob} $fails {
        if {![dict exists $got $k]} continue
        check $id.$k.detail {[string match $glob [dict get $got $k]]} "detail '[dict get $got $k]', wanted '$glob'"
    }
}

# The reference cells draw exactly at the allowed overhangs: the at-limit side of each.
foreach l [labs] {
    set r [apply {f { source tcl/magrects.tcl; magrects::read $f }} labs/$l/$l.mag]
    lassign [dict get $r FIXED_BBOX] - - W H
    set ext {}
    foreach {ty i} {nwell 0 nwell 2 nwell 3 metal1 1 metal1 3} {
        set vs [lmap q [dict get $r $ty] {lindex $q $i}]
        lappend ext [format %.3f [expr {$i < 2 ? -[tcl::mathfunc::min {*}$vs] : [tcl::mathfunc::max {*}$vs] - ($i == 2 ? $W : $H)}]]
    }
    set ov $::rule(nwell_overhang); set mh [expr {$::rule(rail_width) / 2.0}]
    set want [lmap v [list $ov $ov $ov $mh $mh] {format %.3f $v}]
    check template.$l.overhangs_at_limit {$ext eq $want} "nwell left/right/top and met1 bottom/top past the box: $ext, wanted $want"
}
