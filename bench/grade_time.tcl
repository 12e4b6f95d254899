# grade_time.tcl: a benchmark, not a test. Prints one lab's grade time on one core (the grade
# pinned to one CPU with taskset, -j 1) and a class of 16 copies of the lab's reference graded by
# `dulab class` with -j N (default: every core).
#   tclsh bench/grade_time.tcl ?LAB? ?-j N?
# Scratch output goes to build/bench/ (replaced each run).
set root [file normalize [file join [file dirname [info script]] ..]]
set lab nand2_1
set j [exec nproc]
set args $argv
while {[llength $args]} {
    set args [lassign $args a]
    if {$a eq "-j"} { set args [lassign $args j] } else { set lab $a }
}
if {![file isdirectory [file join $root labs $lab]]} { puts stderr "grade_time: no lab '$lab'"; exit 2 }
set d [file join $root build bench $lab]
file delete -force $d
file mkdir $d
set ref [file join $root labs $lab $lab.mag]
set dulab [file join $root bin dulab]

proc timed {args} {
    set t0 [clock milliseconds]
    set rc [catch {exec {*}$args} out]
    list [expr {([clock milliseconds] - $t0) / 1000.0}] $rc $out
}

lassign [timed taskset -c 0 tclsh $dulab grade $lab $ref -o [file join $d one] -j 1] t rc out
if {$rc} { puts stderr "grade_time: the grade failed: [lindex [split $out \n] end]"; exit 1 }
puts [format "%-40s %7.1f s" "$lab grade, one core (taskset -c 0, -j 1)" $t]

set n 16
for {set i 1} {$i <= $n} {incr i} {
    file mkdir [file join $d class [format s%02d $i]]
    file copy $ref [file join $d class [format s%02d $i] $lab.mag]
}
lassign [timed tclsh $dulab class $lab [file join $d class] -o [file join $d class-out] -j $j] t rc out
if {$rc} { puts stderr "grade_time: the class run failed: [lindex [split $out \n] end]"; exit 1 }
set graded [regexp -all -line {attempt 1 graded} $out]
puts [format "%-40s %7.1f s  (%d graded, %.1f core-s each)" "class of $n, -j $j" $t $graded [expr {$t * min($j, $n) / $n}]]
