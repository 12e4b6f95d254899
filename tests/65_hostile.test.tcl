# Hostile input is data: `dulab grade` on the paths, files and options of tests/cases/hostile/cases.tcl
# either grades (the expected total) or refuses with one line `dulab: FILE: what; fix` and exit 2,
# and writes nothing outside its output folder (a refused file: not even that folder). The cases
# are made under build/hostile/ (hostile folder names exist only there, at test time) and run side
# by side (DULAB_J), one core each. Nothing a name would run may have run: the canary
# build/hostile/canary stays, no pwned_* file appears, the checkout's files and build/'s top level
# are as they were.
source [file join [file dirname [info script]] lib.tcl]
need_kit hostile
cd $::root
set j [expr {[info exists env(DULAB_J)] ? $env(DULAB_J) : [exec nproc]}]
set top [file normalize build/hostile]
set t0 [clock milliseconds]

set cases {}
proc hcase {name spec} { lappend ::cases $name [dict merge {lab nand2_1 opts {} pre {}} $spec] }
source tests/cases/hostile/cases.tcl
check hostile.count {[dict size $cases] >= 20} "[dict size $cases] cases, want at least 20"

proc spit {f bytes} { file mkdir [file dirname $f]; set h [open $f wb]; puts -nonewline $h $bytes; close $h }
proc slurp {f} { set h [open $f rb]; set t [read $h]; close $h; return $t }
# dulab's way of printing a path: control characters as \xNN.
proc shown {s} {
    set map {}
    foreach c [lsort -unique [regexp -all -inline {[\x00-\x1f\x7f]} $s]] { lappend map $c [format {\x%02x} [scan $c %c]] }
    string map $map $s
}
# Every file and folder under DIR (links not followed), relative to it, sorted.
proc tree {dir {pre ""}} {
    set r {}
    foreach f [lsort [glob -nocomplain -tails -directory $dir * .*]] {
        if {$f in {. ..}} continue
        lappend r $pre$f
        if {[file type [file join $dir $f]] eq "directory"} { lappend r {*}[tree [file join $dir $f] $pre$f/] }
    }
    return $r
}
# What a run could have touched outside its output folders: the checkout's tracked files (gone;
# other edits are a developer's own), the checkout's and build/'s top levels, and build/hostile
# less each case's out/ (and the stdout and stderr this test keeps).
proc outside {} {
    lassign [run git -C $::root ls-files --deleted] - st
    list $st [lsort [glob -nocomplain -tails -directory $::root * .*]] \
        [lsort [glob -nocomplain -tails -directory $::root/build * .*]] \
        [lsearch -all -inline -not -regexp [tree $::top] {^[^/]+/(out(/|$)|stdout$|stderr$)}]
}

set ref [slurp labs/nand2_1/nand2_1.mag]
set kit $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__nand2_1.mag
file delete -force $top
file mkdir $top
spit $top/canary "a rm in a path would delete this\n"
spit $top/ref/nand2_1.mag $ref
dict for {name c} $cases {
    set d $top/$name
    file mkdir $d/in
    set p [file join $d/in [dict get $c path]]
    if {[dict get $c make] ne "none"} { file mkdir [file dirname $p] }
    switch -- [dict get $c make] {
        ref     { spit $p $ref }
        nokit   { spit $p [regsub -line {^tech sky130A$} $ref {tech nokit}] }
        noport  { spit $p [regsub -line {( 0 0 0) Y$} $ref {\1 Z}] }
        cut     { spit $p [regsub -line {^<< end >>$} $ref {}] }
        text    { spit $p "# a note, not a layout\n" }
        empty   { spit $p "" }
        binary  { spit $p [binary format c* {0xff 0xfe 0x00 0x80 0xc3 0x28 0x0a}] }
        folder  { file mkdir $p }
        fifo    { exec mkfifo $p }
        kitlink { file link -symbolic $p $kit }
        outlink { file link -symbolic $p $top/ref/nand2_1.mag }
        badsub  { spit $p [regsub -line {^<< end >>$} $ref "use \$(touch\\ pwned_sub) x1\n<< end >>"] }
        none    {}
    }
    set out $d/out
    switch -- [dict get $c pre] {
        report { file mkdir $out; spit $out/report.txt "an earlier grade\n" }
        file   { spit $out "not a folder\n" }
        stuff  { file mkdir $out; spit $out/notes.txt "staff notes\n" }
    }
    dict set cases $name before [tree $d]
    dict set cases $name outbefore [expr {[file exists $out] ? [list [file type $out] [tree $out]] : "none"}]
}
set before [outside]

# Run side by side; each in its own in/ folder, so a relative path is the one written in cases.tcl.
# No shell: the arguments go to tclsh as they are. -j 1 comes first, so a case's own -j wins.
proc start {name} {
    set c [dict get $::cases $name]
    set d $::top/$name
    set opts [lmap o [dict get $c opts] { string map [list @OUT $d/out] $o }]
    cd $d/in
    set ch [open |[list tclsh $::root/bin/dulab grade [dict get $c lab] [dict get $c path] -j 1 {*}$opts \
        2>$d/stderr </dev/null] r]
    cd $::root
    return [list $name $ch]
}
set queue [dict keys $cases]
set running {}
while {[llength $queue] || [llength $running]} {
    while {[llength $queue] && [llength $running] < $j} {
        lappend running [start [lindex $queue 0]]
        set queue [lrange $queue 1 end]
    }
    lassign [lindex $running 0] name ch
    set running [lrange $running 1 end]
    set h [open $top/$name/stdout w]; puts -nonewline $h [read $ch]; close $h
    set rc 0
    if {[catch {close $ch} - o] && [lindex [dict get $o -errorcode] 0] eq "CHILDSTATUS"} {
        set rc [lindex [dict get $o -errorcode] 2]
    }
    dict set cases $name rc $rc
}

dict for {name c} $cases {
    set d $top/$name
    set out $d/out
    set err [readfile $d/stderr]
    set stdout [readfile $d/stdout]
    set rc [dict get $c rc]
    lassign [dict get $c expect] kind a b
    if {$kind eq "grade"} {
        set got [expr {[regexp -line {^total\s+(\d+)/100$} [readfile $out/report.txt] - t] ? $t : "none"}]
        check hostile.$name.grade {$rc == 0 && $got == $a && $err eq ""} \
            {exit $rc, total $got, want $a; stderr: [string range $err 0 300]}
        set in [expr {[file exists $out/in/nand2_1.mag] ? [slurp $out/in/nand2_1.mag] : ""}]
        check hostile.$name.copy {$in eq $ref} "$out/in/nand2_1.mag is not the student's bytes"
        check hostile.$name.names {[string first "graded: [shown [file normalize $d/in/[dict get $c path]]]\n" $stdout] >= 0} \
            {stdout does not name the graded file: [string range $stdout end-300 end]}
    } else {
        set file [string map [list @PATH [shown [dict get $c path]] @OUT $out] $a]
        set lines [split [string trimright $err \n] \n]
        set want "dulab: $file: "
        check hostile.$name.error {$rc == 2 && [llength $lines] == 1 && [string first $want $err] == 0
            && [regexp -- $b $err] && [regexp {; \S} $err] && $stdout eq ""} \
            {exit $rc, stderr [list $err] (want one line '$want...' matching '$b'), stdout [string range $stdout 0 200]}
        set ob [dict get $c outbefore]
        set oa [expr {[file exists $out] ? [list [file type $out] [tree $out]] : "none"}]
        check hostile.$name.out_untouched {$oa eq $ob} {the output folder was $ob, now $oa}
    }
    set now [lsearch -all -inline -not -regexp [tree $d] {^out(/|$)|^(stdout|stderr)$}]
    set was [lsearch -all -inline -not -regexp [dict get $c before] {^out(/|$)}]
    check hostile.$name.inputs_untouched {$now eq $was} {the case folder outside out/ changed: [list $was] -> [list $now]}
}
set after [outside]
check hostile.canary {[file exists $top/canary]} "build/hostile/canary was deleted"
set pwned [lsearch -all -inline -glob [concat {*}[lrange $after 1 end] [tree $top]] *pwned*]
set pwned [lmap p $pwned { expr {[regexp {/in/} $p] ? [continue] : $p} }]
check hostile.nothing_ran {$pwned eq {}} {files a name would have made: $pwned}
# build/'s top level is searched for a planted name above but not compared whole: in CI other
# tests make their own build/ folders while this one runs.
foreach k {tracked checkout_top build_top hostile} a $before b $after {
    if {$k eq "build_top"} continue
    check hostile.outside.$k {$a eq $b} {changed during the runs: [list $a] -> [list $b]}
}
puts "# hostile: [dict size $cases] cases, -j $j, [format %.0f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"
