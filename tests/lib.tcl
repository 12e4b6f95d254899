# Shared by every tests/*.test.tcl: each test prints one line per assertion, which tests/run.tcl counts.
#   PASS name | FAIL name: why | NOKIT name
set ::root [file normalize [file join [file dirname [info script]] ..]]
# Case files and the names tests make are UTF-8, as bin/dulab reads them, whatever the CI's locale.
encoding system utf-8
source [file join $::root rules.tcl]

proc pass {name} { puts "PASS $name" }
proc fail {name why} { puts "FAIL $name: $why" }
proc check {name cond why} {
    if {[uplevel 1 [list expr $cond]]} { pass $name } else { fail $name [uplevel 1 [list subst $why]] }
}
# A test that needs the kit says so and stops: nokit is never a pass.
proc need_kit {name} {
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory $::env(PDK_ROOT)/sky130A/libs.tech]} {
        puts "NOKIT $name"
        exit 0
    }
}
# Run START on each of ITEMS, at most J at a time. START (a command prefix) opens a pipe and returns
# its channel; each is read to its end and closed, its verdicts left in the files it writes.
proc pool {items j start} {
    set running {}
    while {[llength $items] || [llength $running]} {
        while {[llength $items] && [llength $running] < $j} {
            lappend running [uplevel 1 [list {*}$start [lindex $items 0]]]
            set items [lrange $items 1 end]
        }
        set ch [lindex $running 0]
        set running [lrange $running 1 end]
        read $ch; catch {close $ch}
    }
}
# Run a command; return {exit-code output}.
proc run {args} {
    set rc [catch {exec {*}$args 2>@1} out opts]
    if {$rc} {
        set code [lindex [dict get $opts -errorcode] 0]
        set rc [expr {$code eq "CHILDSTATUS" ? [lindex [dict get $opts -errorcode] 2] : 1}]
        # Tcl adds this line of its own to a failed command's output.
        regsub {\n?child process exited abnormally$} $out {} out
    }
    list $rc $out
}
proc readfile {f} {
    if {![file exists $f]} { return "" }
    set h [open $f]; set t [read $h]; close $h
    return $t
}
# The labs, central cells first (the order of rule(central_cells)), then the rest by name.
# DULAB_LABS, when set, narrows a test to those labs (a developer's run; CI leaves it unset).
proc labs {} {
    set all [lsort [lmap d [glob -nocomplain -type d [file join $::root labs *]] { file tail $d }]]
    if {[info exists ::env(DULAB_LABS)]} { set all [lmap l $all { expr {$l in $::env(DULAB_LABS) ? $l : [continue]} }] }
    set first [lmap c $::rule(central_cells) { expr {$c in $all ? $c : [continue]} }]
    concat $first [lmap c $all { expr {$c in $first ? [continue] : $c} }]
}
# Draw the damaged copy NAME of CELL (tests/damage_draw.tcl, cases from tests/cases/CELL/cases.tcl)
# into DIR/in and grade it with `dulab grade` into DIR/grade, one core; returns the pipe, for pool.
proc draw_and_grade {cell name d} {
    set magic "magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc"
    file delete -force $d
    file mkdir $d/in
    set cmd "cd [list $::root] && DULAB_CELL=$cell DAMAGE=$name DULAB_OUT=[list $d/in] $magic\
        tests/damage_draw.tcl >[list $d/draw.log] 2>&1 </dev/null &&\
        tclsh bin/dulab grade $cell [list $d/in/$cell.mag] -o [list $d/grade] -j 1 >[list $d/grade.log] 2>&1"
    open "|sh -c [list $cmd] 2>@1"
}
