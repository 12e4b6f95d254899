#!/usr/bin/env tclsh
# The CI run: a fresh build of every lab and the block from source, then every tests/*.test.tcl.
#   tclsh tests/run.tcl [-j N] [-keep]
# Prints the unmet-figures list first, each test's PASS/FAIL/NOKIT lines in file order, and ends
# with `N passed, N failed`; a NOKIT counts as failed. Exit 1 on any failure.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set j [exec nproc]
set keep 0
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -j    { set j [lindex $argv [incr i]] }
        -keep { set keep 1 }
    }
}
# Tests that run jobs of their own side by side take their count from here.
set env(DULAB_J) $j
set t0 [clock milliseconds]
proc elapsed {} { format %.0f [expr {([clock milliseconds] - $::t0) / 1000.0}] }

puts "== figures not yet met (unmet.txt)"
set f [open unmet.txt]; set rows [lsearch -all -inline -not -regexp [split [read $f] \n] {^\s*(#|$)}]; close $f
puts [expr {$rows eq {} ? "(none)" : [join $rows \n]}]

set passed 0; set failed 0
proc tally {text} {
    foreach line [split $text \n] {
        if {[string match "PASS *" $line]} { incr ::passed }
        if {[string match "FAIL *" $line] || [string match "NOKIT *" $line]} { incr ::failed }
    }
}
proc finish {} {
    puts "wall time [elapsed] s on $::j cores"
    puts "$::passed passed, $::failed failed"
    exit [expr {$::failed > 0}]
}

if {![info exists ::env(PDK_ROOT)] || ![file isdirectory $::env(PDK_ROOT)/sky130A/libs.tech]} {
    puts "NOKIT kit: PDK_ROOT does not hold sky130A"
    tally "NOKIT kit"
    finish
}

# Build, all from source: the central cells first (rule(central_cells), on which every other check
# leans), then the other labs side by side (the block routes every lab, so they are its prerequisites)
# with the block and the abutment bench. make runs j jobs; each characterisation inside runs its own decks two at a time (one on a
# small machine), so the ngspice processes stay near the core count instead of j times it.
if {!$keep} { file delete -force build }
file mkdir build
source rules.tcl
set central [lmap c $rule(central_cells) { expr {[file isdirectory labs/$c] ? $c : [continue]} }]
set cj [expr {$j >= 4 ? 2 : 1}]
foreach {what targets} [list "central cells" $central "other labs, block, abut" {block abut}] {
    puts "== build $what (make -j$j J=$cj [join $targets]), log in build/ci.log"
    set rc [catch {exec make -j$j J=$cj CORES=$j {*}$targets >>& build/ci.log}]
    set line "[expr {$rc ? "FAIL" : "PASS"}] build: $what[expr {$rc ? " failed, see build/ci.log" : ""}] ([elapsed] s)"
    puts $line
    tally $line
    if {$rc} break
}

# Tests in file order; they run side by side, each printing into its own pipe.
set tests [lsort [glob tests/*.test.tcl]]
set running {}
set out [dict create]
proc start {t} {
    set ch [open "|tclsh $t 2>@1" r]
    fconfigure $ch -blocking 1
    dict set ::pipes $t $ch
}
set pipes [dict create]
set queue $tests
while {[llength $queue] || [dict size $pipes]} {
    while {[llength $queue] && [dict size $pipes] < $j} {
        start [lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    # Collect the oldest running test (blocking read): output stays in file order.
    set t [lindex [dict keys $pipes] 0]
    set ch [dict get $pipes $t]
    set text [read $ch]
    if {[catch {close $ch} err]} { append text "\nFAIL $t: exited abnormally: [lindex [split $err \n] end]" }
    dict unset pipes $t
    puts "== $t ([elapsed] s)"
    puts -nonewline $text
    if {$text ne "" && [string index $text end] ne "\n"} { puts "" }
    if {![regexp -line {^(PASS|FAIL|NOKIT) } $text]} {
        set text "FAIL $t: printed no verdict"
        puts $text
    }
    tally $text
}
finish
