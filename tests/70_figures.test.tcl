# Figures against the kit twin (issue: area no larger than the twin's, worst arc no slower than the
# twin's own layout through the same extraction and benches). A figure a cell misses must be a row
# of unmet.txt, and a row whose figure is met is stale: both fail, so the list stays true.
# Read from each lab's regenerated datasheet (build/<lab>/views/datasheet.txt).
source [file join [file dirname [info script]] lib.tcl]
need_kit figures
cd $::root
set rows {}
foreach line [split [readfile unmet.txt] \n] {
    if {[regexp {^\s*(#|$)} $line]} continue
    dict set rows "[lindex $line 0] [lindex $line 1]" $line
}
set figs {}
foreach cell [labs] {
    set ds [readfile build/$cell/views/datasheet.txt]
    if {![regexp -line {^area\s+ours ([0-9.]+) um2.*; kit ([0-9.]+) um2} $ds -> a k]} {
        fail figures.$cell "no area line in build/$cell/views/datasheet.txt"; continue
    }
    dict set figs "$cell area" [expr {$a / $k}]
    foreach corner [dict keys $::rule(corners)] {
        if {![regexp -line "^$corner\\s+ours (\[0-9.\]+) \\(\[^)\]*\\); kitlay (\[0-9.\]+) " $ds -> o l]} {
            fail figures.$cell.$corner "no worst-delay line for $corner"; continue
        }
        dict set figs "$cell delay_$corner" [expr {$o / $l}]
    }
}
# Grade time on one core, from the benchmark's committed record (speed is never a timed test):
# every lab must be in it, and one over rule(goal_grade_s) is a missed figure.
set bench [readfile bench/grade_time.txt]
foreach cell [labs] {
    if {![regexp -line "^$cell grade_s (\[0-9.\]+)" $bench - s]} {
        fail figures.$cell.grade_time "no $cell line in bench/grade_time.txt: run tclsh bench/grade_time.tcl -all -record bench/grade_time.txt"
        continue
    }
    # The ratio to the goal, as the other figures' ratio to the kit twin.
    dict set figs "$cell grade_time" [expr {$s / double($::rule(goal_grade_s))}]
}
# A course of 40 students x 16 labs on 8 cores, when the record holds one (bench -students).
if {[regexp -line {^course_40x16_min ([0-9.]+)} $bench - m]} {
    dict set figs "library course_time" [expr {$m / double($::rule(goal_course_min))}]
}
# Characterisation core-seconds per lab cell-corner, when bench/char_time.txt records them: every lab
# at every corner, averaged, against rule(goal_char_core_s).
set ct [readfile bench/char_time.txt]
if {$ct ne ""} {
    set sum 0.0; set n 0
    foreach cell [labs] {
        foreach corner [dict keys $::rule(corners)] {
            if {![regexp -line "^$cell $corner char_core_s (\[0-9.\]+)" $ct - s]} {
                fail figures.$cell.char_time.$corner "no $cell $corner line in bench/char_time.txt: run tclsh bench/char_time.tcl -record bench/char_time.txt"
                continue
            }
            set sum [expr {$sum + $s}]; incr n
        }
    }
    if {$n} { dict set figs "library char_time" [expr {$sum / $n / double($::rule(goal_char_core_s))}] }
}
# One verdict per figure: missed and listed, or met and not listed.
dict for {key r} $figs {
    set missed [expr {$r > 1 + 1e-9}]
    set listed [dict exists $rows $key]
    puts "  $key: ratio to [expr {[lindex $key 1] in {grade_time course_time char_time} ? "the goal" : "the kit twin"}] [format %.3f $r][expr {$missed ? " (missed)" : ""}]"
    check "figures.[join $key .]" {$missed == $listed} \
        "[expr {$missed ? "missed (ratio [format %.2f $r]) but not in unmet.txt" : "met (ratio [format %.2f $r]) but unmet.txt still lists it"}]"
}
foreach key [dict keys $rows] {
    check "figures.unmet_row_known.[join $key .]" {[dict exists $figs $key]} "unmet.txt row '[dict get $rows $key]' names no figure of a lab"
}
