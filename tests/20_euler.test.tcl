# tcl/euler.tcl: plane graphs, Euler breaks, planarity, duality, function.
# Expected numbers are derived by hand in the comments; independent brute-force checks below
# re-derive the search results a second, simpler way.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::root tcl euler.tcl]
set dir [file join $::root tests cases euler]

proc A {case} { euler::analyse [file join $::dir $case.spice] $case }
proc edges {case type} {
    lassign [euler::read_subckt [file join $::dir $case.spice] $case] pins outs devs
    set e {}
    foreach d $devs { lassign $d nm dn g sn t; if {$t eq $type} { lappend e [list $g $dn $sn $nm] } }
    return $e
}

# Fewest breaks of one plane when its gates must come in the order seq (each gate once):
# a walk over orientations, nothing shared with euler.tcl's search.
proc seq_breaks {edges seq} {
    set ends [dict create "" 0]
    foreach g $seq {
        set e [lsearch -inline -index 0 $edges $g]
        lassign $e - a b
        set next {}
        dict for {end c} $ends {
            foreach {from to} [list $a $b $b $a] {
                set cost [expr {$end eq $from ? $c : ($end eq "" ? $c : $c + 1)}]
                if {![dict exists $next $to] || [dict get $next $to] > $cost} { dict set next $to $cost }
            }
        }
        set ends $next
    }
    Min $ends
}
proc Min {d} { tcl::mathfunc::min {*}[dict values $d] }
proc permutations {l} {
    if {[llength $l] <= 1} { return [list $l] }
    set out {}
    foreach x $l {
        foreach p [permutations [lsearch -all -inline -not -exact $l $x]] { lappend out [concat [list $x] $p] }
    }
    return $out
}
proc brute_common {case} {
    set pd [edges $case n]; set pu [edges $case p]
    set best Inf
    foreach p [permutations [lsort -unique [lmap e $pd {lindex $e 0}]]] {
        set best [expr {min($best, [seq_breaks $pd $p] + [seq_breaks $pu $p])}]
    }
    return $best
}
# Breaks actually needed by a reported column assignment (device names or -): gaps inside a
# strip and joins that share no net both cost one.
proc column_breaks {edges cols} {
    set byname {}
    foreach e $edges { dict set byname [lindex $e 3] $e }
    set ends [dict create "" 0]
    foreach c $cols {
        if {$c eq "-"} {
            if {![dict exists $ends ""]} { set ends [dict create | [Min $ends]] }
            continue
        }
        lassign [dict get $byname $c] g a b
        set next {}
        dict for {end k} $ends {
            foreach {from to} [list $a $b $b $a] {
                set cost [expr {$end eq $from || $end eq "" ? $k : $k + 1}]
                if {![dict exists $next $to] || [dict get $next $to] > $cost} { dict set next $to $cost }
            }
        }
        set ends $next
    }
    Min $ends
}

# ---- Hand-derived figures per case --------------------------------------------------------------
# key order: pd_min pu_min common n_pd n_pu planar_pd planar_pu sp_pd sp_pu dual complementary
set expect {
    nand2        {0 0 0 2 2 1 1 1 1 1 1}
    nand2_ext    {0 0 0 2 2 1 1 1 1 1 1}
    nor2         {0 0 0 2 2 1 1 1 1 1 1}
    aoi21        {0 0 0 3 3 1 1 1 1 1 1}
    aoi21_swap   {0 0 0 3 3 1 1 1 1 0 0}
    oai22        {0 0 0 4 4 1 1 1 1 1 1}
    bridge5      {0 0 1 5 8 1 1 0 1 0 1}
    bridge5_dual {0 0 1 5 5 1 1 0 0 1 1}
    bridge5_sp   {0 1 1 8 8 1 1 1 1 1 1}
    k33          {1 0 1 8 1 0 1 0 1 0 0}
}
# nand2: Y-A-n1-B-VGND is one trail; VPWR-A-Y-B-VPWR one trail; A,B fits both.
# nor2: the mirror of nand2.
# aoi21: pull-down degrees Y2 n1 2 VGND2 (a circuit); pull-up n2 odd, Y odd (one trail); order A1 A2 B1
#   runs Y-A1-n1-A2-VGND-B1-Y and n2-A1-VPWR-A2-n2-B1-Y.
# aoi21_swap: same graphs up to labels, so same breaks, but the pull-up conducts for A1=0,B1=1
#   while the pull-down does too (B1 on): not complementary, and so not dual.
# oai22: pull-down (A||B)-(C||D): degrees 2,4,2, a circuit; pull-up A-B || C-D is a cycle.
# bridge5: pull-down odd nets n1,n2 only -> one trail; the student pull-up of eight pfets has odd
#   nets p1,p3 only -> one trail.  Duality fails (5 vs 8 devices) though the function is right.
#   Sharing columns costs one break (brute force on bridge5_dual agrees for the 5+5 case).
# bridge5_dual: the dual bridge is itself a bridge, non-series-parallel, dual of the pull-down.
# bridge5_sp: pull-down odd nets n1,n3 -> 0; pull-up p1(5) p2 p3 Y odd -> two trails -> 1.
# k33: K3,3 less Y-VGND has four odd nets -> two trails -> 1 break; closed by Y-VGND it is K3,3.
set keys {pd_min_breaks pu_min_breaks common_min_breaks n_pd n_pu planar_pd planar_pu sp_pd sp_pu dual complementary}
foreach {case want} $expect {
    set r [A $case]
    foreach k $keys w $want {
        set got [dict get $r $k]
        check "euler $case $k = $w" {$got == $w} {got $got}
    }
    check "euler $case size_diff" {[dict get $r size_diff] == [lindex $want 4] - [lindex $want 3]} {got [dict get $r size_diff]}
    # The exact search must meet the degree-parity bound on each plane alone.
    foreach t {n p} k {pd_min_breaks pu_min_breaks} {
        set b [euler::trail_bound [edges $case $t]]
        check "euler $case $k meets parity bound" {[dict get $r $k] == $b} {search [dict get $r $k], bound $b}
    }
    # The reported columns must really cost what is claimed, with every device placed once.
    foreach t {n p} pl {pd pu} {
        set cols [dict get $r common_${pl}_columns]
        set e [edges $case $t]
        set placed [lsort [lsearch -all -inline -not -exact $cols -]]
        check "euler $case common_${pl}_columns place every device once" \
            {$placed eq [lsort [lmap x $e {lindex $x 3}]]} {got $placed}
        set need [column_breaks $e $cols]
        check "euler $case common_${pl}_breaks matches its columns" \
            {$need == [dict get $r common_${pl}_breaks]} {columns need $need, reported [dict get $r common_${pl}_breaks]}
        set gates [lmap c $cols x $cols { if {$c eq "-"} continue; lindex [lsearch -inline -index 3 $e $c] 0 }]
        set ord [lmap c $cols g [dict get $r common_order] { if {$c eq "-"} continue; set g }]
        check "euler $case common_${pl}_columns follow common_order" {$gates eq $ord} {gates $gates, order $ord}
    }
    check "euler $case common breaks add up" \
        {[dict get $r common_pd_breaks] + [dict get $r common_pu_breaks] == [dict get $r common_min_breaks]} {[dict get $r common_pd_breaks]+[dict get $r common_pu_breaks]}
    check "euler $case deterministic" {[A $case] eq $r} {a second run differed}
}

# Cases with each gate once per plane: all gate orders, brute force.
foreach case {nand2 nor2 aoi21 aoi21_swap oai22 bridge5_dual} {
    set b [brute_common $case]
    set got [dict get [A $case] common_min_breaks]
    check "euler $case common_min_breaks = brute force" {$got == $b} {search $got, brute force $b}
}
set r [A aoi21]
check "euler aoi21 common_order" {[dict get $r common_order] eq {A1 A2 B1}} {got [dict get $r common_order]}
check "euler ext2spice output found without PININFO" {[dict get [A nand2_ext] output] eq "Y"} {got [dict get [A nand2_ext] output]}
check "euler bridge5 inputs" {[dict get [A bridge5] inputs] eq {a b c d e}} {got [dict get [A bridge5] inputs]}
check "euler bridge5 size_diff 3" {[dict get [A bridge5] size_diff] == 3} {got [dict get [A bridge5] size_diff]}

# ---- Planarity on its own: the edge-count shortcut is bypassed for K5 to reach DMP itself ---------
proc G {pairs} { set e {}; foreach {a b} $pairs { lappend e [list $a $b] }; set e }
set K5 {}; foreach i {1 2 3 4 5} { foreach j {1 2 3 4 5} { if {$i < $j} { lappend K5 $i $j } } }
set K33 {}; foreach i {a b c} { foreach j {x y z} { lappend K33 $i $j } }
foreach {name pairs want} [list \
    K3,3 $K33 0 \
    K3,3-subdivided {a x1 x1 x b y b z c x c y c z a y a z b x} 0 \
    Petersen {0 1 1 2 2 3 3 4 4 0 0 5 1 6 2 7 3 8 4 9 5 7 7 9 9 6 6 8 8 5} 0 \
    K3,3+triangle [concat $K33 {a p p q q a}] 0 \
    K5-minus-edge [lrange $K5 2 end] 1 \
    octahedron {1 2 1 3 1 4 1 5 6 2 6 3 6 4 6 5 2 3 3 4 4 5 5 2} 1 \
    cube {0 1 1 2 2 3 3 0 4 5 5 6 6 7 7 4 0 4 1 5 2 6 3 7} 1 \
    two-K4-at-a-vertex {1 2 1 3 1 4 2 3 2 4 3 4 4 5 4 6 4 7 5 6 5 7 6 7} 1] {
    set got [euler::planar [G $pairs]]
    check "euler planar $name = $want" {$got == $want} {got $got}
}
check "euler DMP alone rejects K5" {[euler::Dmp [G $K5]] == 0} {DMP embedded K5}

# ---- Duality ignores the order of series elements -------------------------------------------------
set pd {{A1 Y n1} {A2 n1 VGND} {B1 Y VGND}}
set pu_flipped {{B1 VPWR p1} {A1 p1 Y} {A2 p1 Y}}
check "euler dual holds with series order flipped" {[euler::dual $pd $pu_flipped Y] == 1} {reported not dual}
set pu_short {{A1 VPWR Y} {A2 p1 Y} {B1 VPWR p1}}
check "euler dual fails on a rewired pull-up" {[euler::dual $pd $pu_short Y] == 0} {reported dual}

# ---- The euler row of the grade report under rules.tcl's plane rules -------------------------------
# report.tcl on a run folder holding only the break counts and euler.tcl's output for a case: a
# complementary pull-up that is not the dual (bridge5's student pull-up) keeps full marks when
# rule(require_dual) is 0; planes that are not complementary lose the check; each break above the
# minimum costs rule(deduct_break).
check "rules require complementary planes, not dual ones" \
    {$::rule(require_complementary) == 1 && $::rule(require_dual) == 0} {rules.tcl changed the plane rules}
proc euler_row {case bn bp} {
    set run [file join $::root build euler_test report_$case$bn$bp]
    file delete -force $run
    file mkdir $run
    lassign [run tclsh [file join $::root tcl euler.tcl] [file join $::dir $case.spice] $case] rc out
    set f [open [file join $run euler.result] w]; puts $f $out; close $f
    set f [open [file join $run magic.result] w]; puts $f "breaks.n count $bn\nbreaks.p count $bp"; close $f
    lassign [run tclsh [file join $::root tcl report.tcl] [file join $::root labs nand2_1] x.mag $run] rc rep
    lindex [regexp -inline -line {^euler .*$} $rep] 0
}
set max [dict get $::rule(points) euler]
set row [euler_row bridge5 1 0]
check "euler row bridge5 non-dual pull-up at the minimum: full marks" {[regexp "^euler\\s+pass\\s+$max/$max" $row]} {got '$row'}
set row [euler_row bridge5 2 0]
set want [expr {$max - $::rule(deduct_break)}]
check "euler row bridge5 one break above the minimum" {[regexp "^euler\\s+fail\\s+$want/$max" $row]} {got '$row'}
set row [euler_row aoi21_swap 0 0]
check "euler row planes not complementary: no marks" {[regexp "^euler\\s+fail\\s+0/$max .*not complementary" $row]} {got '$row'}

# ---- Bad input: exit 2, one line naming the file ---------------------------------------------------
set tool [file join $::root tcl euler.tcl]
set bad [file join $dir bad.spice]
foreach {name args pat} [list \
    missing-file [list [file join $dir nosuch.spice] x] nosuch.spice \
    no-subckt [list $bad nosuch] {no .subckt nosuch} \
    no-transistors [list $bad nofets] {no nfet or pfet} \
    no-shared-output [list $bad noout] {cannot tell the output} \
    two-outputs [list $bad twoout] {candidates: Y, Z} \
    wrong-output [list [file join $dir nand2.spice] nand2 n1] {does not join output n1}] {
    lassign [run tclsh $tool {*}$args] rc out
    # Tcl's exec adds its own line on a non-zero exit; only the tool's own lines count.
    set out [string map [list "\nchild process exited abnormally" ""] $out]
    check "euler error $name exits 2" {$rc == 2} {exit $rc: $out}
    check "euler error $name says why" {[string match *$pat* $out] && [llength [split [string trim $out] \n]] == 1} {got: $out}
}
lassign [run tclsh $tool [file join $dir nand2.spice] nand2] rc out
check "euler cli exits 0" {$rc == 0} {exit $rc}
check "euler cli prints key value lines" {[string match "*\ncommon_min_breaks 0\n*" $out]} {got: $out}

# ---- The real schematic, netlisted by xschem, when the kit is here --------------------------------
need_kit "euler xschem nand2_1"
set tmp [file join $::root build euler_test]
file mkdir $tmp/home
# xschem needs a HOME it can write ~/.xschem into: one of its own (CI's may be empty or missing).
lassign [run env HOME=$tmp/home xschem -n -s -q -x -r --rcfile $::env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc \
    --tcl {set lvs_netlist 1; set top_is_subckt 1; set bespice_listen_port {}} \
    -o $tmp -N nand2_1.spice [file join $::root labs nand2_1 nand2_1.sch] < /dev/null] rc out
set r [euler::analyse [file join $tmp nand2_1.spice] nand2_1]
check "euler xschem nand2_1 breaks" {[dict get $r common_min_breaks] == 0 && [dict get $r pd_min_breaks] == 0} {got $r}
check "euler xschem nand2_1 dual" {[dict get $r dual] && [dict get $r complementary] && [dict get $r n_pd] == 2} {got $r}
