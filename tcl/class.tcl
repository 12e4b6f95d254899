# class.tcl: grade a whole class, one `dulab grade` per student, N at a time.
#   dulab class LAB FOLDER [-o OUT] [-j N]
# FOLDER holds one folder per student, each with its <cell>.mag. OUT (default
# build/classes/<FOLDER>-<LAB>) gets:
#   gradebook.csv   one row per student: student, folder, lab, total, max, each check's points,
#                   attempt, status (graded | refused | missing | error), reason
#   summary.txt     count, mean, median, min, max, a histogram of totals by 10-point bins, and
#                   the near-identical pairs (reported, not deducted)
#   sNNN-<name>/    one folder per student (a generated safe name; the real name is in the CSV):
#                   report.txt (the latest attempt's), attempt-K/ (grade/ dulab grade's run
#                   folder, grade.out its output, report.txt, meta)
#   students        the student name -> folder map, so numbers stay put when students are added
# A student folder name is untrusted data: it reaches no shell and no make. Each grade is
# `tclsh bin/dulab grade LAB FILE -o RUN -j 1` run by exec (one argument each, FILE absolute so
# never read as a redirection); bin/dulab copies FILE's bytes (and its own subcells) into RUN and
# only that fixed name goes further. RUN is under OUT with a generated name of [A-Za-z0-9._-].
# A submission is known by the sha256 of its .mag files (the cell's and any others beside it,
# which may be its subcells): unchanged (and the same lab) keeps its grade; changed is graded as
# attempt K+1 and earlier attempts stay. An attempt whose grade crashed (status error) is graded
# again in place on the next run: it holds no grade to keep.
# Sourced by bin/dulab, which calls class::main with the arguments after `class`.
package require csv

namespace eval ::class {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc ::class::die {msg} { puts stderr "dulab: $msg"; exit 2 }
proc ::class::usage {} { die "usage: dulab class LAB FOLDER \[-o OUT\] \[-j N\]" }

proc ::class::readf {f} { set h [open $f]; fconfigure $h -encoding utf-8; set t [read $h]; close $h; return $t }
proc ::class::writef {f text} {
    set h [open $f.tmp w]; fconfigure $h -encoding utf-8; puts -nonewline $h $text; close $h
    file rename -force $f.tmp $f
}

# A name made only of [A-Za-z0-9._-], short, never empty: safe for make, a shell and a file system.
proc ::class::safe {name} {
    set s [string range [string trim [regsub -all {[^A-Za-z0-9._-]+} $name _] _] 0 31]
    expr {$s eq "" ? "x" : $s}
}

# A name as printed: control characters as \xNN (as bin/dulab prints them), so a line stays one line.
proc ::class::shown {p} {
    set cm {}
    foreach c [lsort -unique [regexp -all -inline {[\x00-\x1f\x7f]} $p]] { lappend cm $c [format {\x%02x} [scan $c %c]] }
    string map $cm $p
}

# sha256 of a file: the path is one argument of exec (absolute, so never read as a redirection).
# A file that cannot be read has no hash: the grader says why.
proc ::class::sha {path} {
    if {[catch {exec sha256sum $path} out] || ![regexp {^\\?([0-9a-f]{64})} $out - h]} { return unreadable }
    return $h
}

# The latest attempt of a student folder: {K meta} or {0 {}} when none has finished.
proc ::class::latest {sdir} {
    set best 0; set meta {}
    foreach d [glob -nocomplain -directory $sdir -types d -tails attempt-*] {
        if {![regexp {^attempt-(\d+)$} $d - k] || ![file exists [file join $sdir $d meta]]} { continue }
        if {$k > $best} { set best $k; set meta [readf [file join $sdir $d meta]] }
    }
    list $best $meta
}

# The report rows of a dulab grade report: {check points max} in report order, and the total.
proc ::class::parse {report} {
    set rows {}
    foreach l [split $report \n] {
        if {[regexp {^(\S+)\s+(?:pass|fail)\s+(\d+)/(\d+)} $l - c p m]} { lappend rows [list $c $p $m] }
    }
    if {![regexp -line {^total\s+(\d+)/(\d+)} $report - t m]} { return {} }
    list $rows $t $m
}

# The class-level report of one attempt: who, which file, then the grade or the reason.
proc ::class::student_report {name rel lab k meta} {
    set t "dulab class report\nstudent  [shown $name]\nfile     $rel\nlab      $lab\nattempt  $k\n"
    append t "sha256   [dict get $meta sha]\nstatus   [dict get $meta status]\n"
    if {[dict get $meta status] eq "graded"} {
        return "$t\n[dict get $meta report]"
    }
    append t "reason   [dict get $meta reason]\ntotal    0/[dict get $meta max]\n"
}

proc ::class::finish {s meta} {
    variable st
    set dir [dict get $s adir]
    writef [file join $dir meta] $meta
    set rep [student_report [dict get $s name] [dict get $s rel] [dict get $s lab] [dict get $s k] $meta]
    writef [file join $dir report.txt] $rep
    writef [file join [dict get $s sdir] report.txt] $rep
    dict set st([dict get $s name]) meta $meta
    dict set st([dict get $s name]) k [dict get $s k]
    puts [format "%-24s attempt %d %-8s %s" [file tail [dict get $s sdir]] [dict get $s k] \
        [dict get $meta status] [expr {[dict get $meta status] eq "graded" ? "[dict get $meta total]/[dict get $meta max]" : [dict get $meta reason]}]]
}

# One finished `dulab grade`: graded (a report), refused (exit 2 and nothing written: the grader
# checks its input before it writes), or error (anything else: the grade crashed).
proc ::class::done {s ch} {
    variable running
    variable buf
    if {[catch {append buf($ch) [read $ch]}] == 0 && ![eof $ch]} { return }
    # Whatever goes wrong here is this student's row (status error), never the class's stop.
    set bad [catch {collect $s $ch} err]
    catch {close $ch}
    unset -nocomplain buf($ch)
    incr running -1
    if {$bad} {
        finish $s [dict create lab [dict get $s lab] sha [dict get $s sha] max [dict get $s max] \
            file [dict get $s rel] total 0 rows {} status error reason "dulab class: [lindex [split $err \n] 0]"]
    }
}

proc ::class::collect {s ch} {
    variable running
    variable buf
    fconfigure $ch -blocking 1
    set rc 0
    if {[catch {close $ch} err opts]} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
    }
    set out [regsub {\n?child process exited abnormally$} $buf($ch) {}]
    set out [encoding convertfrom utf-8 $out]
    writef [file join [dict get $s adir] grade.out] $out
    set meta [dict create lab [dict get $s lab] sha [dict get $s sha] max [dict get $s max] file [dict get $s rel]]
    # What was graded is the copy the grader made: its hash is the one a re-run compares with.
    set in [file join [dict get $s adir] grade in [dict get $s cell].mag]
    if {[file isfile $in] && [dict get $s tail] eq "[dict get $s cell].mag"} {
        dict set meta sha [lreplace [dict get $s sha] 0 0 [sha $in]]
    }
    set run [file join [dict get $s adir] grade]
    set rfile [file join $run report.txt]
    set last [lindex [split [string trim $out] \n] end]
    regsub {^dulab: } $last {} last
    # The grader names the file it read: give the student's own path instead of the copy's.
    # (It prints control characters as \xNN.)
    set p [dict get $s path]
    set last [string map [list $p [dict get $s rel] [shown $p] [dict get $s rel]] $last]
    if {$rc == 0 && [file exists $rfile] && [set p [parse [readf $rfile]]] ne {}} {
        lassign $p rows total max
        dict set meta status graded; dict set meta total $total; dict set meta max $max
        dict set meta rows $rows; dict set meta reason ""; dict set meta report [readf $rfile]
    } elseif {$rc == 2 && ![llength [glob -nocomplain -directory $run *]] && ![string match "*internal error*" $last]} {
        dict set meta status refused; dict set meta total 0; dict set meta rows {}; dict set meta reason $last
    } else {
        dict set meta status error; dict set meta total 0; dict set meta rows {}
        dict set meta reason "grade stopped (exit $rc): $last"
    }
    finish $s $meta
}

proc ::class::main {argv} {
    variable root
    if {![info exists ::rule(points)]} { uplevel #0 [list source [file join $root rules.tcl]] }
    variable st
    variable running 0
    lassign $argv lab folder
    if {$lab eq "" || $folder eq ""} { usage }
    set out ""
    set j [expr {[info exists ::env(DULAB_J)] ? $::env(DULAB_J) : [exec nproc]}]
    set opts [lrange $argv 2 end]
    while {[llength $opts]} {
        set opts [lassign $opts k]
        if {$k ni {-o -j}} { die "unknown option '$k': give -o OUT or -j N" }
        if {![llength $opts]} { die "$k needs a value: $k [expr {$k eq "-o" ? "OUT" : "N"}]" }
        set opts [lassign $opts v]
        if {$k eq "-o"} { set out $v } else { set j $v }
    }
    if {![string is digit -strict $j] || $j < 1} { die "-j '$j': give a whole number of cores, 1 or more" }
    set labs [lsort [lmap d [glob -nocomplain -type d [file join $root labs *]] { file tail $d }]]
    if {$lab ni $labs} { die "unknown lab '$lab': give one of [join $labs {, }]" }
    set cell [interp create]
    $cell eval [list source [file join $root labs $lab lab.tcl]]
    set cellname [$cell eval {set lab(cell)}]
    interp delete $cell
    set folder [file normalize $folder]
    if {![file isdirectory $folder]} { die "$folder: not a folder; give the folder that holds one folder per student" }
    if {$out eq ""} { set out [file join $root build classes [safe [file tail $folder]]-$lab] }
    set out [file normalize $out]
    if {[file exists $out] && ![file isdirectory $out]} { die "$out: is a file; give a folder with -o" }
    # Each run folder under OUT reaches make (bin/dulab's rule): OUT must be a plain path.
    if {![regexp {^[A-Za-z0-9._+@/-]+$} $out]} {
        die "[shown $out]: the output folder must be a plain path (letters, digits and ._+@-/); give another with -o"
    }
    file mkdir $out
    set max 0
    foreach {- p} [concat $::rule(points) $::rule(yield_points)] { incr max $p }

    # Students: every folder in FOLDER (hidden ones aside), in name order; numbers kept from earlier runs.
    set map {}
    if {[file exists [file join $out students]]} { set map [readf [file join $out students]] }
    set names [lsort [glob -nocomplain -directory $folder -types d -tails *]]
    set n [dict size $map]
    foreach name $names {
        if {![dict exists $map $name]} { dict set map $name [format s%03d-%s [incr n] [safe $name]] }
    }
    writef [file join $out students] $map

    set queue {}
    set unchanged 0
    foreach name $names {
        set sdir [file join $out [dict get $map $name]]
        # "./": a name starting with ~ would otherwise be a home folder to file join.
        set src [file join $folder ./$name]
        set f [file join $src $cellname.mag]
        # No <cell>.mag: the first other .mag goes to the grader, which says what is wrong with its name.
        if {![file exists $f]} {
            set other [lsort [glob -nocomplain -directory $src -tails *.mag]]
            set f [expr {[llength $other] ? [file join $src ./[lindex $other 0]] : ""}]
        }
        set rel [shown [expr {$f eq "" ? "$name/" : "$name/[file tail $f]"}]]
        set sha [expr {$f eq "" ? "none" : [file isfile $f] ? [sha $f] : "notafile"}]
        foreach o [lsort [glob -nocomplain -directory $src -types f -tails *.mag]] {
            if {[file join $src ./$o] ne $f} { lappend sha [list $o [sha [file join $src ./$o]]] }
        }
        file mkdir $sdir
        lassign [latest $sdir] k meta
        if {$k && [dict get $meta sha] eq $sha && [dict get $meta lab] eq $lab && [dict get $meta status] ne "error"} {
            set st($name) [dict create meta $meta k $k]
            puts [format "%-24s attempt %d unchanged" [dict get $map $name] $k]
            incr unchanged
            continue
        }
        if {!$k || [dict get $meta status] ne "error"} { incr k }
        set adir [file join $sdir attempt-$k]
        # A folder without meta is a run that was stopped before it finished: it holds no grade.
        file delete -force $adir
        file mkdir $adir
        set s [dict create name $name sdir $sdir adir $adir k $k lab $lab rel $rel sha $sha max $max cell $cellname]
        set base [dict create lab $lab sha $sha max $max file $rel total 0 rows {}]
        if {$f eq ""} {
            finish $s [dict merge $base {status missing reason ""} [list reason "no $cellname.mag in the student's folder; hand in $cellname.mag"]]
            continue
        }
        # Anything else (a folder, a link out of the folder, a wrong name) is the grader's to refuse.
        dict set s path $f
        dict set s tail [file tail $f]
        lappend queue $s
    }

    # N grades at a time, one core each; a crash in one is its own row, never the others' stop.
    puts "grading [llength $queue], unchanged $unchanged, $j at a time"
    variable buf
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $j} {
            set queue [lassign $queue s]
            set cmd [list tclsh [file join $root bin dulab] grade $lab [dict get $s path] \
                -o [file join [dict get $s adir] grade] -j 1 2>@1]
            if {[catch {open |$cmd r} ch]} {
                finish $s [dict create lab $lab sha [dict get $s sha] max $max file [dict get $s rel] \
                    total 0 rows {} status error reason "could not start the grade: $ch"]
                continue
            }
            incr running
            set buf($ch) ""
            fconfigure $ch -blocking 0 -translation binary
            fileevent $ch readable [list ::class::done $s $ch]
        }
        if {$running} { vwait ::class::running }
    }

    # Gradebook: every check seen in a report, in report order, after the rule table's own.
    set checks [dict keys [concat $::rule(points) $::rule(yield_points)]]
    foreach name $names {
        foreach r [dict get $st($name) meta rows] {
            if {[lindex $r 0] ni $checks} { lappend checks [lindex $r 0] }
        }
    }
    set csv [csv::join [concat {student folder lab total max} $checks {attempt status reason}]]\n
    set totals {}
    set count [dict create graded 0 refused 0 missing 0 error 0]
    foreach name $names {
        set m [dict get $st($name) meta]
        set pts [lmap c $checks {
            set r [lsearch -inline -index 0 [dict get $m rows] $c]
            expr {$r eq "" ? 0 : [lindex $r 1]}
        }]
        # A student's name or the reason may start like a spreadsheet formula: a leading ' keeps it text.
        set cells [concat [list $name [dict get $map $name] $lab [dict get $m total] [dict get $m max]] \
            $pts [list [dict get $st($name) k] [dict get $m status] [dict get $m reason]]]
        append csv [csv::join [lmap c $cells { expr {[regexp {^[=+@-]} $c] && ![string is double -strict $c] ? "'$c" : $c} }]]\n
        lappend totals [dict get $m total]
        dict incr count [dict get $m status]
    }
    writef [file join $out gradebook.csv] $csv
    writef [file join $out summary.txt] [summary $lab $folder $totals $count [pairs $out $names $map $cellname]]
    puts "gradebook: [file join $out gradebook.csv]"
    puts "summary: [file join $out summary.txt]"
    return 0
}

proc ::class::summary {lab folder totals count pairs} {
    set n [llength $totals]
    set t "dulab class summary\nlab      $lab\nclass    [file tail $folder]\nstudents $n ("
    append t [join [lmap k [dict keys $count] { expr {[dict get $count $k] ? "$k [dict get $count $k]" : [continue]} }] {, }] ")\n"
    if {$n} {
        set s [lsort -integer $totals]
        set sum 0; foreach x $s { incr sum $x }
        set med [expr {$n % 2 ? [lindex $s [expr {$n / 2}]] : ([lindex $s [expr {$n / 2 - 1}]] + [lindex $s [expr {$n / 2}]]) / 2.0}]
        append t [format "mean     %.1f\nmedian   %s\nmin      %d\nmax      %d\n" [expr {double($sum) / $n}] $med [lindex $s 0] [lindex $s end]]
        append t "\ntotals   students\n"
        for {set b 0} {$b <= 100} {incr b 10} {
            set hi [expr {$b == 100 ? 100 : $b + 9}]
            set c 0; foreach x $s { if {$x >= $b && $x <= $hi && ($b == 100 || $x < 100)} { incr c } }
            append t [format "%-7s  %2d %s\n" [expr {$b == 100 ? "100" : "$b-$hi"}] $c [string repeat # $c]]
        }
    }
    append t "\nnear-identical pairs (reported, not deducted)\n$pairs"
}

# Pairwise copy check among the class's graded submissions (reported, not deducted), by
# tcl/kxor.tcl --pairs when its header offers it; until then the summary says it was not checked.
proc ::class::pairs {out names map cellname} {
    variable root
    variable st
    set kx [file join $root tcl kxor.tcl]
    if {![regexp -line {^#.*kxor\.tcl --pairs } [readf $kx]]} {
        return "not checked: tcl/kxor.tcl has no two-file compare yet (hook: class::pairs in tcl/class.tcl)\n"
    }
    set gds {}
    foreach name $names {
        set m [dict get $st($name) meta]
        if {[dict get $m status] ne "graded"} { continue }
        set g [file join $out [dict get $map $name] attempt-[dict get $st($name) k] grade $cellname.gds]
        if {[file exists $g]} { lappend gds $name $g }
    }
    if {[llength $gds] < 4} { return "none (fewer than two graded layouts)\n" }
    # A GDS that KLayout cannot read stops the whole run (exit 2): it is named in the error, left
    # out, and the rest compared again.
    set t ""
    while 1 {
        if {[dict size $gds] < 2} { set o ""; break }
        set rc [catch {exec tclsh $kx --pairs $cellname {*}[dict values $gds] 2>@1} o opts]
        set code [expr {!$rc ? 0 : [lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS" ? [lindex [dict get $opts -errorcode] 2] : 2}]
        if {$code in {0 1}} { break }
        set bad [dict filter $gds script {a g} { expr {[string first $g $o] >= 0} }]
        if {![dict size $bad]} { return "${t}not checked: kxor --pairs failed: [lindex [split [string trim $o] \n] 0]\n" }
        dict for {a g} $bad { append t "[list $a] not compared: KLayout could not read its GDS\n"; dict unset gds $a }
    }
    foreach l [split $o \n] {
        if {![string match "kxor_pair *" $l] || ![regexp {similarity (\S+) near$} $l - sim]} { continue }
        # The line names the two files; the files' paths are ours, so they are found by prefix.
        foreach {a ga} $gds {
            foreach {b gb} $gds {
                if {[string first "kxor_pair $ga $gb " $l] == 0} { append t "[list $a] [list $b] similarity $sim\n" }
            }
        }
    }
    expr {[regexp {similarity} $t] ? $t : "${t}none\n"}
}

# Run on its own: tclsh tcl/class.tcl LAB FOLDER [-o OUT] [-j N]
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ::class::main $argv
}
