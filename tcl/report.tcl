# report.tcl: the grade report of one lab from the .result files of its run folder.
#   tclsh tcl/report.tcl LAB_DIR MAG RUN_DIR > report.txt
# Points come from rule(points) and rule(yield_points); a step whose result is missing fails.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root rules.tcl]
lassign $argv labdir mag run
source [file join $labdir lab.tcl]

proc lines {name} {
    set f [file join $::run $name]
    if {![file exists $f]} { return {} }
    set h [open $f]; set t [read $h]; close $h
    split [string trim $t] \n
}
# magic.result and lvs.result hold Tcl lists, one a line: check verdict detail...
# A line `fault ROW TEXT` in any result file is not a check but one fault a student can act on,
# in words (coordinates in um, in the cell's own frame): it is printed under ROW in the faults
# section, in the order the step wrote it.
proc entries {name} {
    set out [dict create]
    foreach l [lines $name] {
        if {[string match "fault *" $l]} continue
        if {[catch {dict set out [lindex $l 0] [lrange $l 1 end]}]} continue
    }
    return $out
}
proc faults {name} {
    set out {}
    foreach l [lines $name] {
        if {[regexp {^fault (\S+) (.*)$} $l - row text]} { lappend out [list $row $text] }
    }
    return $out
}
set magic [entries magic.result]
set lvs [entries lvs.result]
set euler [dict create]
foreach l [lines euler.result] { if {[llength $l] >= 2} { dict set euler [lindex $l 0] [lrange $l 1 end] } }

set rows {}
# Fault lines from every step's result files, and those this report adds (euler).
set found {}
# Within a row, in the order of the rule table's corners (tt before ss), then by file name.
set rfiles [lsort [glob -nocomplain -tails -directory $run *.result]]
set first [lmap c [dict keys $::rule(corners)] { expr {"sim_$c.result" in $rfiles ? "sim_$c.result" : [continue]} }]
foreach f [concat $first [lmap f $rfiles { expr {$f in $first ? [continue] : $f} }]] { lappend found {*}[faults $f] }
proc row {check ok points detail} {
    set max [dict get $::rule(points) $check]
    lappend ::rows [list $check [expr {$ok ? "pass" : "fail"}] [expr {$ok ? $max : 0}] $max $detail]
}

# Template
set bad {}
set n 0
dict for {k v} $magic {
    if {![string match template.* $k]} continue
    incr n
    if {[lindex $v 0] ne "pass"} { lappend bad "$k: [join [lrange $v 1 end]]" }
}
if {$n == 0} { set bad [list "grade.tcl gave no result: [join [lines magic.error]]"] }
row template [expr {$bad eq {}}] {} [expr {$bad eq {} ? "$n checks" : [join $bad {; }]}]

# DRC: the counts per bench (each rule's, with its places, is a fault line of its step).
set d {}
set ok 1
foreach b {bench_tap bench_array} {
    set v [expr {[dict exists $magic drc.$b] ? [dict get $magic drc.$b] : {fail missing}}]
    if {[lindex $v 0] ne "pass"} { set ok 0 }
    lappend d "$b [lindex [split [lindex $v 1]] 0]"
}
row drc_magic $ok {} "Magic drc(full) and dulab.poly.7 errors: [join $d {, }]"
set d {}
set ok 1
foreach b {bench_tap bench_array} {
    set n missing
    foreach l [lines kdrc.result] { regexp "^klayout_drc $b (\\d+)\$" $l - n }
    if {$n ne "0"} { set ok 0 }
    lappend d "$b $n"
}
row drc_klayout $ok {} "sky130A_mr.drc feol beol offgrid errors: [join $d {, }]"

# LVS and device count
set v [expr {[dict exists $lvs lvs] ? [dict get $lvs lvs] : {fail {lvs.tcl gave no verdict}}}]
# lvs.result lines are text, not lists: joined back so a ';' does not come out braced.
row lvs [expr {[lindex $v 0] eq "pass"}] {} [expr {[lindex $v 0] eq "pass" ? "netgen: circuits match uniquely" : [join [lrange $v 1 end]]}]
set v [expr {[dict exists $lvs devices] ? [dict get $lvs devices] : {fail no count}}]
row devices [expr {[lindex $v 0] eq "pass"}] {} [join [lrange $v 1 end]]

# Simulation after extraction, every corner
set ok 1
set d {}
foreach c [dict keys $::rule(corners)] {
    set l [lines sim_$c.result]
    set pass [expr {[lindex $l end] eq "exit 0"}]
    if {!$pass} { set ok 0 }
    set fails [llength [lsearch -all $l "*FAIL*"]]
    lappend d "$c [expr {$pass ? "truth table matches" : "fails ($fails lines)"}]"
}
row sim $ok {} [join $d {, }]

# Euler: the layout's breaks against the minimum under one gate order for both planes.
set bn [expr {[dict exists $magic breaks.n] ? [lindex [dict get $magic breaks.n] 1] : ""}]
set bp [expr {[dict exists $magic breaks.p] ? [lindex [dict get $magic breaks.p] 1] : ""}]
set min [expr {[dict exists $euler common_min_breaks] ? [dict get $euler common_min_breaks] : ""}]
if {$bn eq "" || $bp eq "" || ![string is integer -strict $min]} {
    lappend rows [list euler fail 0 [dict get $::rule(points) euler] "no break count or no Euler minimum"]
} else {
    set extra [expr {max(0, $bn + $bp - $min)}]
    set max [dict get $::rule(points) euler]
    set pts [expr {max(0, $max - $::rule(deduct_break) * $extra)}]
    set detail "layout breaks n $bn p $bp, minimum $min (one minimal gate order: [dict get $euler common_order])"
    # Plane rules of rules.tcl: a broken one costs the whole check.
    set planes {}
    foreach {key need} [list complementary $::rule(require_complementary) dual $::rule(require_dual)] {
        if {$need && (![dict exists $euler $key] || [dict get $euler $key] ne "1")} { lappend planes "not $key" }
    }
    if {[llength $planes]} { set pts 0; append detail "; planes [join $planes {, }]" }
    lappend rows [list euler [expr {$extra || [llength $planes] ? "fail" : "pass"}] $pts $max $detail]
    # Where the breaks are: each plane's gate order as drawn (| a break) and each break's place,
    # against one order that reaches the minimum in both planes.
    if {$extra} {
        foreach plane {n p} name {"n-diffusion (nfets)" "p-diffusion (pfets)"} {
            if {![dict exists $magic order.$plane]} continue
            lassign [dict get $magic order.$plane] - order gaps
            if {![llength $gaps]} continue
            set at [lmap g $gaps { lassign $g x1 x2 l r; format "between the gates of %s and %s at x %s to %s" $l $r $x1 $x2 }]
            lappend found [list euler "$name drawn in the gate order [join $order { }]: [llength $gaps] break[expr {[llength $gaps] > 1 ? "s" : ""}], [join $at {; }]"]
        }
        lappend found [list euler "the Euler minimum is $min break[expr {$min == 1 ? "" : "s"}] in both planes together, with the gate order [dict get $euler common_order] in each; share diffusion where a break is not needed"]
    }
}

# Copy of a kit cell (copy.result, tcl/kxor.tcl): worth no points, but a layout within rules.tcl's
# copy limits of a kit hd cell, or one that could not be checked, gets a total of 0.
set cl [lines copy.result]
set cexit [expr {[regexp {^exit (\d+)$} [lindex $cl end] - e] ? $e : "missing"}]
set near [lsearch -inline -regexp $cl {^kxor_nearest }]
# diff, poly, li1 and met1 XOR'ed, slivers up to 2 x copy_tolerance wide ignored
set limit "limit $::rule(copy_area) um^2 of XOR on diff, poly, li1, met1"
if {$cexit eq "0"} {
    regexp -line {^kxor_candidates (\d+)} [join $cl \n] - ncand
    set detail "no kit hd cell matches ([expr {[info exists ncand] ? $ncand : 0}] of the same size compared in every orientation"
    append detail [expr {[llength $near] > 2 ? "; nearest [lindex $near 1] [lindex $near 2] differs by [lindex $near end] um^2, $limit)" : "; $limit)"}]
    lappend rows [list copy pass 0 0 $detail]
    set copied 0
} elseif {$cexit eq "1"} {
    lappend rows [list copy fail 0 0 "copy of kit cell [lindex $near 1] (orientation [lindex $near 2]; differs by [lindex $near end] um^2, $limit): total forced to 0"]
    set copied 1
} else {
    set why [lsearch -inline -regexp $cl {^kxor: }]
    lappend rows [list copy fail 0 0 "not checked ([expr {$why eq "" ? "no copy.result" : [string range $why 6 end]}]): total forced to 0"]
    set copied 1
}

# Yield
set yrows {}
foreach {item key unit} {contacts yield.contacts deduct_single_contact spacing yield.spacing deduct_spacing} {
    set max [dict get $::rule(yield_points) $item]
    if {![dict exists $magic $key]} {
        lappend yrows [list $item fail 0 $max "not counted"]
        continue
    }
    lassign [dict get $magic $key] - n list
    set pts [expr {max(0, $max - $::rule($unit) * $n)}]
    set what [expr {$item eq "contacts" ? "terminals with one contact and room for $::rule(contacts_min)" : "poly < $::rule(poly_space_relaxed) or li1 < $::rule(li_space_relaxed) um"}]
    # Where each one is: the faults section, from grade.tcl's fault lines.
    lappend yrows [list $item [expr {$n ? "fail" : "pass"}] $pts $max "$n $what"]
}

set total 0; set all 0
puts "dulab grade report"
puts "lab     $lab(cell)"
# Paths inside the project are printed relative to it, so a committed report does not name a machine.
set rel [expr {[string first $root/ $mag] == 0 ? [string range $mag [string length $root/] end] : $mag}]
puts "layout  $rel"
puts ""
puts [format "%-12s %-5s %7s  %s" check verdict points detail]
foreach r $rows {
    lassign $r c v p m d
    incr total $p; incr all $m
    puts [format "%-12s %-5s %3d/%-3d  %s" $c $v $p $m $d]
}
puts "yield"
foreach r $yrows {
    lassign $r c v p m d
    incr total $p; incr all $m
    puts [format "%-12s %-5s %3d/%-3d  %s" $c $v $p $m $d]
}
puts ""
foreach k {planar_pd planar_pu sp_pd sp_pu dual complementary n_pd n_pu size_diff} {
    if {[dict exists $euler $k]} { lappend info "$k [dict get $euler $k]" }
}
if {[info exists info]} { puts "planes  [join $info {, }]" }
# A grade.tcl that did not finish (template.magic, written by lab.mk from tcl/magicfail.tcl) has left
# some rows unchecked: nothing it did not check may earn points, so the total is 0 with the reason.
if {$copied || [dict exists $magic template.magic]} { set total 0 }
puts [format "%-12s %-5s %3d/%-3d" total "" $total $all]

# What to fix: every step's fault lines, under their rows in report order. A row that failed with
# no fault line of its own still says why, from its detail.
set order [concat [lmap r $rows { lindex $r 0 }] [lmap r $yrows { lindex $r 0 }]]
set out {}
foreach r [concat $rows $yrows] {
    lassign $r c v p m d
    set mine [lmap x $found { expr {[lindex $x 0] eq $c ? [lindex $x 1] : [continue]} }]
    if {$v eq "fail" && ![llength $mine]} { set mine [list $d] }
    foreach t $mine { lappend out [format "%-12s %s" $c $t] }
}
foreach x $found {
    if {[lindex $x 0] ni $order} { lappend out [format "%-12s %s" {*}$x] }
}
if {[llength $out]} {
    puts ""
    puts "faults (what to fix; x, y in um from the cell's lower left corner)"
    puts [join $out \n]
}
