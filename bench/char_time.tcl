# char_time.tcl: a benchmark, not a test. Prints the core-seconds (user + system of tclsh and every
# ngspice it waits for) of tcl/char.tcl per cell and corner, one run at a time pinned to one core
# (taskset, -j 1): each lab's own Liberty on the whole grid, and its kit twin at --points doc, as
# lab.mk runs them. Then the average over the labs' cell-corners and what the library (labs and
# twins at every corner) takes on 8 cores when its runs share them.
#   tclsh bench/char_time.tcl ?-labs "nand2_1 ..."? ?-corners "tt_025C_1v80 ..."? ?-core N? ?-twins 0|1? ?-record FILE?
# -record FILE appends `LAB CORNER char_core_s SECONDS` per lab cell-corner: bench/char_time.txt holds
# them for every lab (runs on different cores may each append), and tests/70_figures holds
# unmet.txt's `library char_time` row to their average against rule(goal_char_core_s).
# Needs each lab's extracted netlist and LEF (build/<lab>/grade/) and its twin's (build/<lab>/kit/):
# `make -f lab.mk LAB=<lab> build/<lab>/grade/<lab>.rc.spice build/<lab>/grade/<lab>.lef` and the
# kit twin's build/<lab>/kit/<twin>.rc.spice and build/<lab>/kit/lab/lab.tcl make them.
# Each lab's Liberty is also held to the committed views/<lab>/ one: the worst number's distance as a
# fraction of rule(lib_tolerance) (tcl/libcmp.tcl's limit: over 1.00 libcmp fails).
# The goal (issue 8): every cell-corner under 30 core-seconds on average; the library at every
# corner in under 5 minutes on 8 cores. Liberty files and run folders go to build/bench/char/<lab>/
# (each corner's replaced when it runs, so runs of other labs and corners may go side by side); the
# Liberty files are left there for tcl/libcmp.tcl.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root rules.tcl]
source [file join $root tcl libcmp.tcl]
set ::lib_time_unit 1e-9
set labs [lsort [lmap d [glob -type d [file join $root labs *]] {file tail $d}]]
set corners [dict keys $rule(corners)]
set core 0
set twins 1
set record ""
set args $argv
while {[llength $args]} {
    set args [lassign $args a v]
    switch -- $a {
        -labs    { set labs $v }
        -corners { set corners $v }
        -core    { set core $v }
        -twins   { set twins $v }
        -record  { set record $v }
        default  { puts stderr "char_time: unknown option $a: give -labs, -corners, -core, -twins or -record"; exit 2 }
    }
}
set d [file join $root build bench char]

# One char.tcl run under /usr/bin/time: {core-seconds wall-seconds}. A failed run stops the benchmark:
# a time without its Liberty means nothing.
proc charrun {dir name args} {
    global core root
    set tf [file join $dir $name.time]
    set rc [catch {exec taskset -c $core /usr/bin/time -f "%U %S %e" -o $tf \
        tclsh [file join $root tcl char.tcl] {*}$args -j 1 2>@1} out]
    if {$rc} { puts stderr "char_time: $name failed:\n$out"; exit 1 }
    set f [open $tf]; lassign [read $f] u s e; close $f
    list [expr {$u + $s}] $e
}

# The worst |committed - new| over every number of two Liberty files of one structure, as a fraction
# of libcmp's limit for it (timing tables: 1 % or 0.5 ps; other numbers 1 %; both zero: 0), and where.
proc worst {a b path timing} {
    set w {0 -}
    foreach x [lindex $a 3] y [lindex $b 3] {
        if {[lindex $x 0] ne [lindex $y 0] || [lindex $x 1] ne [lindex $y 1]} { return [list inf "$path: structure differs"] }
        set p "$path/[lindex $x 1]"
        set t [expr {$timing || [lindex $x 1] in {cell_rise cell_fall rise_transition fall_transition}}]
        if {[lindex $x 0] eq "g"} {
            set r [worst $x $y "$p\([join [lindex $x 2] ,]\)" $t]
        } else {
            set va [lib::nums [join [lindex $x 2] ,]]; set vb [lib::nums [join [lindex $y 2] ,]]
            set r {0 -}
            if {[llength $va] != [llength $vb]} { return [list inf "$p: sizes differ"] }
            set k 0
            foreach u $va v $vb {
                if {[lib::isnum $u] && [lib::isnum $v]} {
                    lassign $::rule(lib_tolerance) rel abs
                    set tol [expr {$rel * abs($u)}]
                    if {$t} { set tol [expr {max($tol, $abs / $::lib_time_unit)}] }
                    set f [expr {$tol > 0 ? abs($u - $v) / $tol : ($u == $v ? 0 : inf)}]
                    if {$f > [lindex $r 0]} { set r [list $f "$p\[$k\] $u vs $v"] }
                }
                incr k
            }
        }
        if {[lindex $r 0] > [lindex $w 0]} { set w $r }
    }
    return $w
}
proc deviation {committed new} {
    if {![file readable $committed]} { return "no committed file" }
    set w [worst [list g top {} [lib::load $committed]] [list g top {} [lib::load $new]] "" 0]
    format "%.2f of tolerance at %s" {*}$w
}
puts [format "%-12s %-14s %-30s %9s %8s  %s" lab corner cell core-s wall-s "worst against views/<lab>"]
set own {}; set all {}
foreach lab $labs {
    set b [file join $root build $lab]
    set l [file join $root labs $lab]
    set net [file join $b grade $lab.rc.spice]; set lef [file join $b grade $lab.lef]
    if {![file readable $net] || ![file readable $lef]} {
        puts stderr "char_time: $net or $lef missing: make -f lab.mk LAB=$lab $net $lef"; exit 2
    }
    set ld [file join $d $lab]
    file mkdir $ld
    set kit [exec sed -n {s/^set lab(kit_cell) *//p} [file join $l lab.tcl]]
    foreach c $corners {
        # Only this corner's runs are replaced: another corner of the lab may be running beside it.
        foreach f [list [file join $ld own $c] [file join $ld kit $c] {*}[glob -nocomplain -directory $ld *__$c.*]] {
            file delete -force $f
        }
        lassign [charrun $ld ${lab}__$c --lab $l --netlist $net --subckt $lab --corner $c --lef $lef \
            --out [file join $ld ${lab}__$c.lib] --work [file join $ld own]] t w
        set dev [deviation [file join $root views $lab ${lab}__$c.lib] [file join $ld ${lab}__$c.lib]]
        puts [format "%-12s %-14s %-30s %9.1f %8.1f  %s" $lab $c $lab $t $w $dev]
        if {$record ne ""} { set rf [open $record a]; puts $rf [format "%s %s char_core_s %.1f" $lab $c $t]; close $rf }
        lappend own $t; lappend all $t
        if {!$twins} continue
        set knet [file join $b kit $kit.rc.spice]
        if {![file readable $knet]} { puts stderr "char_time: $knet missing: make -f lab.mk LAB=$lab $knet"; exit 2 }
        lassign [charrun $ld ${kit}__$c --lab [file join $b kit lab] --netlist $knet --subckt $kit --corner $c \
            --lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef \
            --out [file join $ld ${kit}__$c.lib] --work [file join $ld kit] --points doc] t w
        puts [format "%-12s %-14s %-30s %9.1f %8.1f" $lab $c "$kit (doc)" $t $w]
        lappend all $t
    }
}
set sum [expr [join $own +]]
set total [expr [join $all +]]
puts [format "lab cell-corners: %d, average %.1f core-s (goal under 30), worst %.1f" [llength $own] [expr {$sum / [llength $own]}] [tcl::mathfunc::max {*}$own]]
puts [format "all runs (twins included): %.1f core-s; on 8 cores at best %.1f s (goal under 300 s), and never under the longest run, %.1f s" \
    $total [expr {$total / 8.0}] [tcl::mathfunc::max {*}$all]]
