# DRC at the boundary: every rule of rule(drc_bounds) drawn one grid step short of its value,
# which must fail, and exactly at it, which must pass, in the grader's two DRC rows: Magic's
# drc(full) with dulab's own rules (tcl/drcextra.tcl), run as grade.tcl's drc_count runs them on
# a flattened bench between tap cells, and the kit's KLayout deck through tcl/kdrc.tcl.
# One Magic run (tests/cases/drc/draw.tcl draws, writes the GDS and checks) and one KLayout run.
# Works in build/drc_bounds/. Lines: drc_bounds.<rule>.<below|at>.<magic|klayout>.
source [file join [file dirname [info script]] lib.tcl]
need_kit drc_bounds
cd $::root
set b [file join $::root build drc_bounds]
file delete -force $b
file mkdir $b
set magic [list magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc]

set t0 [clock milliseconds]
set env(DULAB_OUT) $b
lassign [run {*}$magic [file join $::root tests cases drc draw.tcl] </dev/null] rc out
set tm [expr {([clock milliseconds] - $t0) / 1000.0}]
set ok [expr {[file exists $b/magic.txt] && [file exists $b/drc_bounds.gds]}]
check drc_bounds.magic_ran {$ok} "draw.tcl wrote no result (exit $rc): [string range $out end-400 end]"
if {!$ok} exit
set t0 [clock milliseconds]
lassign [run tclsh tcl/kdrc.tcl -threads 1 $b/drc_bounds.gds drc_bounds $b/drc_bounds.lyrdb] rc kout
set tk [expr {([clock milliseconds] - $t0) / 1000.0}]
set ok [expr {$rc in {0 1} && [regexp -line {^klayout_drc (\d+)$} $kout - kcount]}]
check drc_bounds.klayout_ran {$ok} "kdrc.tcl exit $rc: $kout"
if {!$ok} exit
puts "  drc_bounds: Magic (draw, GDS, drc(full), drcextra) [format %.1f $tm] s, KLayout [format %.1f $tk] s"

# The cases and where each lies in the top cell.
set where {}
set cellof {}
foreach l [split [string trim [readfile $b/regions.txt]] \n] {
    if {[lindex $l 0] eq "missing"} { fail drc_bounds.[lindex $l 1].drawn "no proc in tests/cases/drc/draw.tcl"; continue }
    lassign $l c cell x1 y1 x2 y2
    dict set where $c [list $x1 $y1 $x2 $y2]
    dict set cellof $cell $c
}
proc case_at {x y} {
    dict for {c r} $::where {
        lassign $r x1 y1 x2 y2
        if {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} { return $c }
    }
    return ""
}
# errs(deck,case): the rule names that deck reported in that case's region.
array set errs {}
set stray {}
foreach l [split [string trim [readfile $b/magic.txt]] \n] {
    if {[lindex $l 0] eq "count"} continue
    lassign $l src why x1 y1 x2 y2
    set name $why
    regexp {\(([^()]*)\)\s*$} $why - name
    set c [case_at [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    if {$c eq ""} { lappend stray "magic $name at $x1,$y1"; continue }
    lappend errs(magic,$c) $name
}
# lyrdb items: the deck runs hierarchically, so an item lies in a case cell (its name says which)
# or in the top cell (its coordinates do).
set items 0
foreach chunk [lrange [split [string map {<item> \x01} [readfile $b/drc_bounds.lyrdb]] \x01] 1 end] {
    incr items
    regexp {<category>'?([^<']*)'?</category>} $chunk - cat
    regexp {<cell>([^<]*)</cell>} $chunk - cell
    regexp {<value>[^:<]*:([^<]*)</value>} $chunk - value
    if {[dict exists $cellof $cell]} {
        set c [dict get $cellof $cell]
    } else {
        set nums [regexp -all -inline -- {-?[0-9]+(?:\.[0-9]+)?(?:e-?[0-9]+)?} $value]
        set xs {}; set ys {}
        foreach {x y} $nums { lappend xs $x; lappend ys $y }
        set c ""
        if {$cell eq "drc_bounds" && [llength $xs]} {
            set c [case_at [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}] \
                           [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]]
        }
    }
    if {$c eq ""} { lappend stray "klayout $cat in $cell"; continue }
    lappend errs(klayout,$c) $cat
}
check drc_bounds.klayout_items_read {$items == $kcount} "kdrc.tcl counted $kcount, the lyrdb holds $items items"
check drc_bounds.no_stray_errors {$stray eq {}} "errors outside every case (a tap cell or the space between): $stray"

# Every error of every case, for a reader: build/drc_bounds/summary.txt.
set f [open $b/summary.txt w]
foreach c [dict keys $where] {
    puts $f [format "%-22s magic %-40s klayout %s" $c \
        [expr {[info exists errs(magic,$c)] ? [lsort -unique $errs(magic,$c)] : "-"}] \
        [expr {[info exists errs(klayout,$c)] ? [lsort -unique $errs(klayout,$c)] : "-"}]]
}
close $f

set unchecked {}
foreach row $::rule(drc_bounds) {
    lassign $row name layer kind value mnames knames
    if {![dict exists $where $name.below]} continue
    # A rule no deck checks is not waived: it needs a dulab rule in tcl/drcextra.tcl.
    check drc_bounds.$name.graded {$mnames ne {} || $knames ne {}} "neither deck checks $name: add it to tcl/drcextra.tcl"
    foreach deck {magic klayout} names [list $mnames $knames] {
        set at [expr {[info exists errs($deck,$name.at)] ? $errs($deck,$name.at) : {}}]
        set below [expr {[info exists errs($deck,$name.below)] ? $errs($deck,$name.below) : {}}]
        check drc_bounds.$name.at.$deck {$at eq {}} "at $value um: [lsort -unique $at]"
        if {$names ne {}} {
            set hit [lmap n $below { expr {$n in $names ? $n : [continue]} }]
            check drc_bounds.$name.below.$deck {$hit ne {}} \
                "[format %.4g [expr {$value - $::rule(drc_grid)}]] um: wanted [join $names { or }], got [expr {$below eq {} ? "no error" : [lsort -unique $below]}]"
        } else {
            # The table says this deck has no such rule; if it reports one, the table is stale.
            check drc_bounds.$name.below.$deck.unchecked {$below eq {}} \
                "rule(drc_bounds) says $deck has no $name, but it reported [lsort -unique $below]: name it in the table"
            lappend unchecked "$name ($deck)"
        }
    }
}
puts "  drc_bounds: rules one deck does not check (the other catches them): [join $unchecked {, }]"

# dulab's own rule through the grader itself: nand2_1 with its rightmost pfet's diffusion one grid
# step short of poly.7 (no contact there) must fail grade.tcl's DRC on dulab.poly.7 alone, the kit's
# drc(full) finding nothing; at poly.7 it must pass.
set lab nand2_1
set ext [lindex [lsearch -inline -index 0 $::rule(drc_bounds) poly.7.pfet] 3]
# dulab's rule reads its value from the table, so its own cases cannot see that value drift: it must
# be the kit's, which the nfet's cases above hold drc(full) to.
set kit [lindex [lsearch -inline -index 0 $::rule(drc_bounds) poly.7.nfet] 3]
check drc_bounds.poly.7.pfet.value {$ext == $kit} "dulab's poly.7 on pfets is $ext um, the kit's on nfets $kit um"
foreach side {below at} {
    set d $b/pfet_$side
    set env(DULAB_LAB) $lab
    set env(DULAB_EXT) [expr {$side eq "below" ? $ext - $::rule(drc_grid) : $ext}]
    set env(DULAB_OUT) $d/in
    lassign [run {*}$magic [file join $::root tests cases drc pfet_short.tcl] </dev/null] rc out
    lassign [run make -s -f lab.mk LAB=$lab J=1 MAG=$d/in/$lab.mag OUT=$d/grade $d/grade/magic.result] rc out
    set res [readfile $d/grade/magic.result]
    set tap [lindex [regexp -inline -line {^drc\.bench_tap .*$} $res] 0]
    set array [lindex [regexp -inline -line {^drc\.bench_array .*$} $res] 0]
    set names [lsort -unique [regexp -all -inline {\([^()]*\)} "[lindex $tap 2] [lindex $array 2]"]]
    if {$side eq "below"} {
        check drc_bounds.poly.7.pfet.below.grade {[lindex $tap 1] eq "fail" && [lindex $array 1] eq "fail" && $names eq {(dulab.poly.7)}} \
            "$lab with [format %.3f $env(DULAB_EXT)] um of pdiff past its pfet: '$tap' '$array' (wanted dulab.poly.7 alone) [string range $out 0 300]"
    } else {
        check drc_bounds.poly.7.pfet.at.grade {[lindex $tap 1] eq "pass" && [lindex $array 1] eq "pass"} \
            "$lab with [format %.3f $env(DULAB_EXT)] um of pdiff past its pfet: '$tap' '$array' [string range $out 0 300]"
    }
}
