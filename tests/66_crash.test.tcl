# A Magic that crashes or stops costs what it did not check, and the report says why in words.
# - tcl/magicfail.tcl on logs of each way a Magic run can end without its result.
# - tests/cases/crash/cases.tcl: layouts that crash this machine's Magic (extresist on shorted
#   ports), graded whole: the exact rows fail, and the sim row says Magic crashed, while doing
#   what, and names the ports it warned were shorted.
source [file join [file dirname [info script]] lib.tcl]
cd $::root
set d [file normalize build/crash]
file delete -force $d
file mkdir $d

# magicfail.tcl: {exit-code phase log-text error-file-text option} -> the words wanted.
set log "Extracting nand2_1 into nand2_1.ext:\nWarning:  Ports \"VGND\" and \"B\" are electrically shorted.\nWarning:  Ports \"VGND\" and \"VPWR\" are electrically shorted.\nWarning:  Ports \"VGND\" and \"B\" are electrically shorted.\nSegmentation fault\n"
set f [open $d/short.log w]; puts -nonewline $f $log; close $f
set f [open $d/quiet.log w]; puts -nonewline $f "Loading nand2_1\n"; close $f
set f [open $d/step w]; puts $f "checking DRC"; close $f
set f [open $d/err w]; puts $f "grade.tcl: can't read \"W\": no such variable"; close $f
set cases [list \
    segv    [list $d/short.log 139 "extracting R and C"] \
        "Magic crashed with a segmentation fault while extracting R and C; it warned: Ports VGND and B are electrically shorted; Ports VGND and VPWR are electrically shorted: separate those nets" \
    abort   [list $d/quiet.log 134 $d/step] "Magic crashed with an abort while checking DRC" \
    signal  [list $d/quiet.log 143 $d/step] "Magic was stopped by signal 15 while checking DRC" \
    exit    [list $d/quiet.log 1 $d/step] "Magic failed with exit code 1 while checking DRC" \
    silent  [list $d/quiet.log 0 $d/step] "Magic ended without writing its result while checking DRC" \
    nostep  [list $d/quiet.log 139 $d/nosuchstep] "Magic crashed with a segmentation fault while starting" \
    error   [list -error $d/err $d/quiet.log 0 $d/step] "grade.tcl: can't read \"W\": no such variable" \
    noerror [list -error $d/none $d/quiet.log 139 $d/step] "Magic crashed with a segmentation fault while checking DRC" \
    as      [list -as template.magic $d/quiet.log 139 $d/step] [list template.magic fail "Magic crashed with a segmentation fault while checking DRC"] \
]
foreach {name argl want} $cases {
    if {$name eq "nostep"} { set argl [lreplace $argl end end ""] }
    lassign [run tclsh tcl/magicfail.tcl {*}$argl] rc out
    check crash.magicfail.$name {$rc == 0 && $out eq $want} "exit $rc, said '$out', wanted '$want'"
}

need_kit crash
set magic [list magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc]
set rows {template drc_magic drc_klayout lvs devices sim euler contacts spacing}
proc case {name kind fails why edits} { lappend ::cases [list $name $kind $fails $why] }
set cases {}
source tests/cases/crash/cases.tcl
foreach c $cases {
    lassign $c name kind fails why
    set cd $d/$name
    file mkdir $cd/in
    lassign [run sh -c "DULAB_CELL=nand2_1 DAMAGE=$name DULAB_CASES=[list $::root/tests/cases/crash/cases.tcl] DULAB_OUT=[list $cd/in] [join $magic] tests/damage_draw.tcl </dev/null"] rc out
    lassign [run tclsh bin/dulab grade nand2_1 $cd/in/nand2_1.mag -o $cd/grade -j 1] rc out
    set report [readfile $cd/grade/report.txt]
    check crash.$name.whole {$rc == 0 && [regexp -line {^total\s+\d+/100$} $report]} "exit $rc: $out"
    set failed [lmap r $rows { expr {[lindex [regexp -inline -line "^$r\\s+(pass|fail)" $report] 1] eq "pass" ? [continue] : $r} }]
    check crash.$name.fails {[lsort $failed] eq [lsort $fails]} "failing rows '$failed', wanted '$fails' ($why)"
    # The case exists to crash Magic: if this Magic no longer does, it tests nothing and must be
    # replaced by one that does.
    set plog [readfile $cd/grade/parasitics.log]
    check crash.$name.crashed {[regexp {Segmentation fault} $plog]} \
        "Magic did not crash on this case (parasitics.log): find a layout that crashes it, or drop the case"
    check crash.$name.says_why {[regexp -line {^sim\s+no netlist with parasitics: Magic crashed with a segmentation fault while extracting R and C; it warned: .*Ports VGND and VPWR are electrically shorted.*: separate those nets$} $report]} \
        "the faults section does not say why:\n$report"
}
