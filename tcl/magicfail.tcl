# magicfail.tcl: why a Magic run stopped without its result, in one line a student can act on: the
# script's own error when it wrote one, else how Magic ended (a signal by name, or an exit code) and
# the phase it was in; and what Magic warned of that names a likely cause (ports shorted together).
#   tclsh tcl/magicfail.tcl ?-error FILE? ?-as KEY? LOG EXITCODE PHASE
#     -error FILE  the script's error file (grade.tcl's magic.error): its first line, when it exists
#     -as KEY      print a result line `KEY fail {why}` (Tcl list, as grade.tcl's magic.result)
#     PHASE        a file holding the phase (grade.tcl's magic.step), or the phase's words
set errfile ""; set key ""
while {[string match -* [lindex $argv 0]]} {
    switch -- [lindex $argv 0] {
        -error { set errfile [lindex $argv 1] }
        -as    { set key [lindex $argv 1] }
        default { puts stderr "magicfail.tcl: unknown option [lindex $argv 0]"; exit 2 }
    }
    set argv [lrange $argv 2 end]
}
lassign $argv log code phase
if {[file isfile $phase]} { set f [open $phase]; set phase [string trim [read $f]]; close $f }
set text ""
if {[file readable $log]} { set f [open $log]; set text [read $f]; close $f }
if {$errfile ne "" && [file isfile $errfile] && [file size $errfile] > 0} {
    set f [open $errfile]; set line [lindex [split [string trim [read $f]] \n] 0]; close $f
} else {
    set signals {4 "an illegal instruction" 6 "an abort" 7 "a bus error" 8 "a floating-point fault"
                 9 "being killed" 11 "a segmentation fault"}
    set sig [expr {$code - 128}]
    set how [expr {$code > 128 && [dict exists $signals $sig] ? "crashed with [dict get $signals $sig]" :
        $code > 128 ? "was stopped by signal $sig" :
        $code == 0 ? "ended without writing its result" : "failed with exit code $code"}]
    set line "Magic $how while [expr {$phase eq "" ? "starting" : $phase}]"
}
set warn [lsort -unique [regexp -all -inline {Ports "[^"]+" and "[^"]+" are electrically shorted} $text]]
if {[llength $warn]} {
    append line "; it warned: [join [lmap w $warn { string map {\" {}} $w }] {; }]: separate those nets"
}
puts [expr {$key eq "" ? $line : [list $key fail $line]}]
