# `dulab class`: a class of 8 students (tests/cases/class/students.tcl) graded into a gradebook
# that must equal tests/cases/class/expected.csv in every column it names; a re-run grades nothing;
# a resubmission is attempt 2 with attempt 1 kept; then 16 copies of the reference graded at once
# must all get 100 and the same report. Runs DULAB_J grades at a time (default: nproc).
source [file join [file dirname [info script]] lib.tcl]
need_kit class
package require csv
cd $::root
set j [expr {[info exists env(DULAB_J)] ? $env(DULAB_J) : [exec nproc]}]
set magic [list magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc]
set d [file normalize build/class]
foreach sub {students out draw many many-out} { file delete -force $d/$sub }
file mkdir $d/students $d/draw

proc writef {f text} { set h [open $f w]; fconfigure $h -encoding utf-8; puts -nonewline $h $text; close $h }
proc readu {f} { set h [open $f]; fconfigure $h -encoding utf-8; set t [read $h]; close $h; return $t }
# A gradebook as a list of dicts (header -> field), one per row.
proc book {f} {
    set lines [split [string trimright [readu $f] \n] \n]
    set rows {}; set rec ""
    foreach l $lines {
        set rec [expr {$rec eq "" ? $l : "$rec\n$l"}]
        if {![csv::iscomplete $rec]} { continue }
        lappend rows [csv::split $rec]; set rec ""
    }
    set head [lindex $rows 0]
    lmap r [lrange $rows 1 end] { set x {}; foreach h $head v $r { dict set x $h $v }; set x }
}
proc row {book name} { foreach r $book { if {[dict get $r student] eq $name} { return $r } }; return {} }
proc mtimes {dir} {
    lmap f [lsort [glob -nocomplain -directory $dir */report.txt */attempt-*/report.txt]] { list $f [file mtime $f] }
}

# The class, made from its description.
set students {}
proc student {name kind {arg ""}} { lappend ::students [list $name $kind $arg] }
source tests/cases/class/students.tcl
set ref labs/nand2_1/nand2_1.mag
foreach s $students {
    lassign $s name kind arg
    set sd [file join $d/students $name]
    file mkdir $sd
    switch -- $kind {
        reference { file copy $ref $sd/nand2_1.mag }
        damage {
            file mkdir $d/draw/$arg
            set env(DULAB_CELL) nand2_1; set env(DAMAGE) $arg; set env(DULAB_OUT) $d/draw/$arg
            set rc [catch {exec {*}$magic tests/damage_draw.tcl </dev/null >$d/draw/$arg/draw.log 2>@1}]
            check class.make.$arg {[file exists $d/draw/$arg/nand2_1.mag]} "damage_draw $arg failed (rc $rc, see $d/draw/$arg/draw.log)"
            catch { file copy $d/draw/$arg/nand2_1.mag $sd/nand2_1.mag }
        }
        text { writef $sd/nand2_1.mag "my layout is attached as a screenshot\n" }
        rename { file copy $ref $sd/$arg }
        kit { file copy $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag/$arg.mag $sd/nand2_1.mag }
        empty {}
    }
}
foreach v {DULAB_CELL DAMAGE DULAB_OUT} { unset -nocomplain env($v) }

# First run: every student graded or refused, one row each.
set t0 [clock seconds]
lassign [run tclsh bin/dulab class nand2_1 $d/students -o $d/out -j $j] rc out
writef $d/run1.txt $out
check class.run1.exit {$rc == 0} "exit $rc: [string range $out end-400 end]"
puts "class: 8 students graded in [expr {[clock seconds] - $t0}] s at -j $j"
set got [book $d/out/gradebook.csv]
set want [book tests/cases/class/expected.csv]
check class.rows {[llength $got] == [llength $students]} "[llength $got] gradebook rows for [llength $students] students"
foreach w $want {
    set name [dict get $w student]
    set g [row $got $name]
    if {$g eq {}} { fail class.book.$name "no gradebook row for [list $name]"; continue }
    set diff {}
    dict for {k v} $w {
        if {![dict exists $g $k] || [dict get $g $k] ne $v} {
            lappend diff "$k [expr {[dict exists $g $k] ? [dict get $g $k] : {(no column)}}] (want $v)"
        }
    }
    # The message is a variable: check substitutes its text once more, and names hold $ and [].
    set msg "[list $name]: [join $diff {; }]"
    check class.book.[lindex [split $name] 0] {$diff eq {}} {$msg}
    # A student who lost every mark still has a one-line reason naming the fix, and a report.
    if {[dict get $g status] ne "graded"} {
        set r [dict get $g reason]
        check class.reason.[lindex [split $name] 0] {$r ne "" && [string first \n $r] < 0} "reason '[list $r]'"
    }
    set f [file join $d/out [dict get $g folder] report.txt]
    check class.report.[lindex [split $name] 0] {[regexp {^s\d{3}-[A-Za-z0-9._-]+$} [dict get $g folder]] && [string match "*\nstudent  $name\n*" [readu $f]]} \
        "folder '[dict get $g folder]', report $f"
}
foreach g $got {
    check class.expected.[lindex [split [dict get $g student]] 0] {[row $want [dict get $g student]] ne {}} "row not in expected.csv"
}
# Nothing ran the hostile name: its $(touch pwned) would have made a file named pwned.
check class.hostile_name_inert {![llength [glob -nocomplain pwned $d/pwned $d/students/pwned $d/out/*/attempt-1/pwned]]} "a file named pwned appeared"

# Summary: the totals' statistics, from expected.csv.
set totals [lsort -integer [lmap w $want { dict get $w total }]]
set n [llength $totals]
set sum 0; foreach x $totals { incr sum $x }
set sm [readu $d/out/summary.txt]
check class.summary.stats {[regexp -line "^students $n " $sm] && [regexp -line [format {^mean\s+%.1f$} [expr {double($sum) / $n}]] $sm] \
    && [regexp -line "^min\\s+[lindex $totals 0]$" $sm] && [regexp -line "^max\\s+[lindex $totals end]$" $sm]} "summary.txt:\n$sm"
set hist 0
foreach l [split $sm \n] { if {[regexp {^(?:\d+-\d+|100)\s+(\d+)} $l - c]} { incr hist $c } }
check class.summary.histogram {$hist == $n} "histogram counts $hist students of $n"
# Near-identical pairs: the two references must be listed once tcl/kxor.tcl can compare two files.
if {[regexp -line {^#.*kxor\.tcl --pairs } [readfile tcl/kxor.tcl]]} {
    set a [lindex [lsearch -inline -index 1 $students reference] 0]
    check class.summary.pairs {[string first [list $a] $sm] >= 0 && [regexp {similarity} $sm]} "no reference pair in summary.txt"
} else {
    check class.summary.pairs_hook {[regexp {not checked: tcl/kxor.tcl has no two-file compare} $sm]} "summary.txt does not say pairs were not checked"
}

# Second run, nothing changed: nothing graded, the gradebook and every report untouched.
set book1 [readu $d/out/gradebook.csv]
set m1 [mtimes $d/out]
lassign [run tclsh bin/dulab class nand2_1 $d/students -o $d/out -j $j] rc out
check class.rerun.nothing_graded {$rc == 0 && [regexp -line {^grading 0, unchanged 8,} $out]} "exit $rc: $out"
check class.rerun.same_book {[readu $d/out/gradebook.csv] eq $book1} "the gradebook changed"
check class.rerun.reports_untouched {[mtimes $d/out] eq $m1} "a report was rewritten"

# A resubmission: alice hands in carol's file. Attempt 2 is graded; attempt 1 stays as it was.
set alice [lindex $students 0 0]
set carol [lindex $students 2 0]
set arow [row $got $alice]
set adir [file join $d/out [dict get $arow folder]]
set a1 [readu $adir/attempt-1/report.txt]
file copy -force [file join $d/students $carol nand2_1.mag] [file join $d/students $alice nand2_1.mag]
lassign [run tclsh bin/dulab class nand2_1 $d/students -o $d/out -j $j] rc out
check class.resubmit.one_graded {$rc == 0 && [regexp -line {^grading 1, unchanged 7,} $out]} "exit $rc: $out"
set got2 [book $d/out/gradebook.csv]
set r2 [row $got2 $alice]
check class.resubmit.attempt2 {[dict get $r2 attempt] == 2 && [dict get $r2 total] == [dict get [row $want $carol] total]} \
    "alice: attempt [dict get $r2 attempt] total [dict get $r2 total]"
check class.resubmit.attempt1_kept {[readu $adir/attempt-1/report.txt] eq $a1 && [file exists $adir/attempt-1/grade/report.txt]} "attempt 1 changed or gone"
check class.resubmit.latest_report {[string match "*\nattempt  2\n*" [readu $adir/report.txt]]} "the student's report.txt is not attempt 2's"

# 16 submissions at once, no cross-talk: 16 copies of the reference, all 100, the same report.
set many 16
for {set i 1} {$i <= $many} {incr i} {
    file mkdir [format $d/many/s%02d $i]
    file copy $ref [format $d/many/s%02d/nand2_1.mag $i]
}
set j16 [expr {[info exists env(DULAB_J)] ? $env(DULAB_J) : $many}]
set t0 [clock seconds]
lassign [run tclsh bin/dulab class nand2_1 $d/many -o $d/many-out -j $j16] rc out
puts "class: $many submissions graded in [expr {[clock seconds] - $t0}] s at -j $j16"
set mb [book $d/many-out/gradebook.csv]
check class.many.rows {$rc == 0 && [llength $mb] == $many} "exit $rc, [llength $mb] rows: [string range $out end-300 end]"
set low [lmap r $mb { expr {[dict get $r total] == 100 && [dict get $r max] == 100 ? [continue] : "[dict get $r student] [dict get $r total] [dict get $r status] [dict get $r reason]"} }]
check class.many.all_100 {$low eq {}} "not 100/100: $low"
set first ""; set differ {}
foreach r $mb {
    set rep [regsub -line -all {^layout .*$} [readfile [file join $d/many-out [dict get $r folder] attempt-1 grade report.txt]] {}]
    if {$first eq ""} { set first $rep } elseif {$rep ne $first} { lappend differ [dict get $r student] }
}
check class.many.identical_reports {$first ne "" && $differ eq {}} "reports differ from the first (path line aside): $differ"
