# grade_time.tcl: a benchmark, not a test. Prints
#   - one lab's grade time on one core (pinned with taskset, -j 1), and where it goes: each step's
#     share, from the order its result files were written (make -j 1 runs the steps one at a time);
#   - a class of 16 copies of the lab's reference graded by `dulab class` with -j N;
#   - with -students S: a whole course, S students x every lab there is (`dulab class` per lab, one
#     after another, -j N each), and what that rate gives for 40 students x 16 labs.
#   - with -all: every lab's grade time on one core;
#   tclsh bench/grade_time.tcl ?LAB? ?-j N? ?-students S? ?-all? ?-record FILE?
# -record FILE writes the figures as `LAB grade_s SECONDS` lines (and `course_40x16_min MINUTES`), the
# committed bench/grade_time.txt that tests/70_figures holds unmet.txt's grade_time rows against.
# The goals (issue 7): one lab under 10 s on one core; 40 x 16 labs under 20 min on 8 cores.
# Scratch output goes to build/bench/ (replaced each run).
set root [file normalize [file join [file dirname [info script]] ..]]
set lab nand2_1
set j [exec nproc]
set students 0
set all 0
set record ""
set args $argv
while {[llength $args]} {
    set args [lassign $args a]
    switch -- $a {
        -j        { set args [lassign $args j] }
        -students { set args [lassign $args students] }
        -all      { set all 1 }
        -record   { set args [lassign $args record] }
        default   { set lab $a }
    }
}
if {![file isdirectory [file join $root labs $lab]]} { puts stderr "grade_time: no lab '$lab'"; exit 2 }
set d [file join $root build bench]
file delete -force $d
file mkdir $d
set dulab [file join $root bin dulab]

proc timed {args} {
    set t0 [clock milliseconds]
    set rc [catch {exec {*}$args} out]
    list [expr {([clock milliseconds] - $t0) / 1000.0}] $rc $out
}

# One lab's reference graded on one core into DIR: prints and records its time, returns it.
set rec {}
proc onecore {l dir} {
    lassign [timed taskset -c 0 tclsh $::dulab grade $l [file join $::root labs $l $l.mag] -o $dir -j 1] t rc out
    if {$rc} { puts stderr "grade_time: the grade of $l failed: [lindex [split $out \n] end]"; exit 1 }
    puts [format "%-44s %7.1f s" "$l grade, one core (taskset -c 0, -j 1)" $t]
    lappend ::rec [format "%s grade_s %.1f" $l $t]
    return $t
}

# --- One grade on one core, and its steps -----------------------------------------------------
set ref [file join $root labs $lab $lab.mag]
set one [file join $d one]
set t0 [clock milliseconds]
onecore $lab $one
# Each step ends when its result file is written and began when the one before ended (make -j 1
# runs them one at a time); stat gives the times to the nanosecond.
set ns {}
foreach f [concat [glob -nocomplain -directory [file join $one sch] *.spice] [glob -nocomplain -directory $one *.result] [list [file join $one report.txt]]] {
    if {![file exists $f]} continue
    lappend ns [list [exec stat -c %.9Y $f] [file tail $f]]
}
set ns [lsort -real -index 0 $ns]
set prev [expr {$t0 / 1000.0}]
foreach e $ns {
    lassign $e at name
    puts [format "  %-42s %7.1f s" $name [expr {$at - $prev}]]
    set prev $at
}

# --- Every lab, one core each in turn -------------------------------------------------------------
if {$all} {
    foreach l [lsort [lmap x [glob -directory [file join $root labs] -types d *] { file tail $x }]] {
        if {$l ne $lab} { onecore $l [file join $d one-$l] }
    }
}

# --- A class of 16 copies of the reference ------------------------------------------------------
set n 16
for {set i 1} {$i <= $n} {incr i} {
    file mkdir [file join $d class [format s%02d $i]]
    file copy $ref [file join $d class [format s%02d $i] $lab.mag]
}
lassign [timed tclsh $dulab class $lab [file join $d class] -o [file join $d class-out] -j $j] t rc out
if {$rc} { puts stderr "grade_time: the class run failed: [lindex [split $out \n] end]"; exit 1 }
set graded [regexp -all -line {attempt 1 graded} $out]
puts [format "%-44s %7.1f s  (%d graded, %.1f core-s each)" "class of $n, -j $j" $t $graded [expr {$t * min($j, $n) / $n}]]

# --- A course: S students x every lab -----------------------------------------------------------
if {$students > 0} {
    set labs [lsort [lmap l [glob -directory [file join $root labs] -types d *] { file tail $l }]]
    set total 0.0; set count 0
    foreach l $labs {
        set cd [file join $d course $l]
        for {set i 1} {$i <= $students} {incr i} {
            file mkdir [file join $cd [format s%03d $i]]
            file copy [file join $root labs $l $l.mag] [file join $cd [format s%03d $i] $l.mag]
        }
        lassign [timed tclsh $dulab class $l $cd -o [file join $d course-out $l] -j $j] t rc out
        if {$rc} { puts stderr "grade_time: the class run of $l failed: [lindex [split $out \n] end]"; exit 1 }
        set g [regexp -all -line {attempt 1 graded} $out]
        puts [format "  %-42s %7.1f s  (%d graded)" "$l, $students students, -j $j" $t $g]
        set total [expr {$total + $t}]; incr count $g
    }
    set per [expr {$total / $count}]
    puts [format "%-44s %7.1f s  (%d grades, %.2f s each at -j %d)" "course of $students x [llength $labs] labs" $total $count $per $j]
    puts [format "%-44s %7.1f min at this rate (goal: under 20 min on 8 cores)" "40 students x 16 labs, -j $j" [expr {640 * $per / 60.0}]]
    lappend rec [format "course_40x16_min %.1f (j %d, %d students x %d labs measured)" [expr {640 * $per / 60.0}] $j $students [llength $labs]]
}
if {$record ne ""} {
    set f [open $record w]
    puts $f "# bench/grade_time.tcl [join $argv] on [exec nproc] cores, [clock format [clock seconds] -format %Y-%m-%d -gmt 1]"
    puts $f [join $rec \n]
    close $f
}
