# Shared by every tests/*.test.tcl: each test prints one line per assertion, which tests/run.tcl counts.
#   PASS name | FAIL name: why | NOKIT name
set ::root [file normalize [file join [file dirname [info script]] ..]]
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
# Run a command; return {exit-code output}.
proc run {args} {
    set rc [catch {exec {*}$args 2>@1} out opts]
    if {$rc} {
        set code [lindex [dict get $opts -errorcode] 0]
        set rc [expr {$code eq "CHILDSTATUS" ? [lindex [dict get $opts -errorcode] 2] : 1}]
    }
    list $rc $out
}
