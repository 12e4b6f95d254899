# grade.tcl: Magic batch part of the grader. Run in Magic with the sky130A rc file:
#   DULAB_LAB=labs/<cell> DULAB_MAG=<student .mag> DULAB_OUT=<run folder> magic -dnull -noconsole \
#     -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tcl/grade.tcl
# Works on a copy in the run folder; the student's file is never written. Writes magic.result
# (one `check verdict detail` a line, read by report.tcl), the GDS of the cell and of its two
# benches, the LVS and parasitic netlists and the LEF.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root rules.tcl]
source [file join $root tcl magrects.tcl]
source [file join $root tcl gdslayers.tcl]
source [file join $root tcl extract.tcl]
source [file join $root tcl place.tcl]
set labdir [file normalize $::env(DULAB_LAB)]
source [file join $labdir lab.tcl]
set cell $lab(cell)
set out [file normalize $::env(DULAB_OUT)]
set kitmag [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag]

# Any Tcl error ends the run with magic.error, so the driver never mistakes it for a grade. Each
# phase is written to magic.step as it starts: should Magic itself crash, tcl/magicfail.tcl says
# in which.
file mkdir $out
proc gstep {what} { set f [open [file join $::out magic.step] w]; puts $f $what; close $f }
gstep "reading the layout"
if {[catch {
set results {}
proc result {check verdict args} {
    lappend ::results [list $check $verdict {*}$args]
}
# A fault in words, where a student finds it: a `fault ROW TEXT` line after the results, which
# report.tcl prints under ROW; coordinates in um from the cell's lower left corner.
set faults {}
proc fault {row text} { lappend ::faults "fault $row $text" }
proc um {v} { format %.3fum $v }
proc near {a b} { expr {abs($a - $b) < 0.0005} }

# --- Subcells: only the student's own, from the layout's folder, flattened first ---------------
# Magic follows a `use` line's path field and its search path (the kit's libraries among them), so
# every `use` is read here, whatever its whitespace: a cell that is a kit cell, a name the grader
# uses itself, or not a .mag in the layout's own folder is refused and its instance dropped from
# the copy. The legal ones are copied to src/ with the path field dropped, so nothing else is read.
set stu [file normalize $::env(DULAB_MAG)]
set studir [file dirname $stu]
set kitlibs [glob -nocomplain -types d -directory [file join $::env(PDK_ROOT) sky130A libs.ref] */mag]
proc subcell_refusal {name} {
    if {![regexp {^[A-Za-z0-9_]+$} $name]} { return "not a plain cell name (letters, digits, _)" }
    foreach d $::kitlibs {
        if {[file exists [file join $d $name.mag]]} { return "a kit cell ([file tail [file dirname $d]]); draw the cell yourself" }
    }
    if {$name eq $::cell || [regexp {^bench_|_flat|_drcextra} $name]} { return "a name the grader uses; rename it" }
    set f [file join $::studir $name.mag]
    if {![file isfile $f]} { return "no $name.mag in the layout's folder" }
    # A link could lead anywhere, a kit file among them: the file itself is handed in.
    if {[file type $f] eq "link"} { return "$name.mag is a link; put the file itself in the folder" }
    return ""
}
proc vet_uses {file} {
    set f [open $file]; set text [read $f]; close $f
    set keep {}; set skip 0
    foreach line [split $text \n] {
        # A refused instance's own lines go with it.
        if {$skip && [regexp {^\s*(timestamp|transform|box|array)\s} $line]} continue
        set skip 0
        if {[regexp {^\s*use\s+(\S+)(?:\s+(\S+))?} $line - name inst]} {
            set why [subcell_refusal $name]
            if {$why ne ""} {
                if {$name ni $::refusednames} { lappend ::refusednames $name; lappend ::refused "use of $name: $why" }
                set skip 1
                continue
            }
            if {$name ni $::subcells} { lappend ::subcells $name }
            set line "use $name $inst"
        }
        lappend keep $line
    }
    join $keep \n
}
set refused {}; set refusednames {}; set subcells {}
file mkdir [file join $out src]
set top [vet_uses $stu]
for {set i 0} {$i < [llength $subcells]} {incr i} {
    set s [lindex $subcells $i]
    set f [open [file join $out src $s.mag] w]; puts -nonewline $f [vet_uses [file join $studir $s.mag]]; close $f
}
cd $out
addpath [file join $out src]
addpath $kitmag
drc style drc(full)
if {![llength $subcells]} {
    set f [open $cell.mag w]; puts -nonewline $f $top; close $f
} else {
    # The top as drawn is read under another name and flattened; the flat copy, with the top's
    # properties (flatten drops them), becomes the graded $cell.mag: extraction, LVS, GDS and LEF
    # then see the same single cell as a flat drawing would give.
    set f [open [file join src ${cell}_drawn.mag] w]; puts -nonewline $f $top; close $f
    load ${cell}_drawn
    flatten ${cell}_drawn_flat
    load ${cell}_drawn_flat
    save ${cell}_drawn_flat
    set f [open ${cell}_drawn_flat.mag]; set flat [read $f]; close $f
    set flat [string range $flat 0 [expr {[string first "<< end >>" $flat] - 1}]]
    regsub {<< properties >>.*} $flat {} flat
    set props [expr {[regexp {<< properties >>.*?(?=<< end >>)} $top p] ? $p : ""}]
    set f [open $cell.mag w]; puts $f "$flat$props<< end >>"; close $f
}
result template.subcells [expr {[llength $refused] ? "fail" : "pass"}] [expr {[llength $refused] ?
    "[join $refused {; }]; only cells from the layout's own folder may be used" :
    [llength $subcells] ? "[llength $subcells] from the layout's folder ([join $subcells {, }]), flattened" : "none"}]

load $cell
set H $::rule(cell_height)

# --- Template -----------------------------------------------------------------------------------
gstep "checking the template"
# Flat copy for the geometric counts: subcells are flattened, the original stays as drawn.
flatten ${cell}_flat
load ${cell}_flat
save ${cell}_flat
load $cell
set rects [magrects::read [file join $out ${cell}_flat.mag]]
set labels [expr {[dict exists $rects labels] ? [dict get $rects labels] : {}}]
set cellrects [magrects::read [file join $out $cell.mag]]
if {![dict exists $cellrects FIXED_BBOX]} {
    result template.bbox fail "no FIXED_BBOX property: set it to the abutment box"
    set W 0
} else {
    lassign [dict get $cellrects FIXED_BBOX] bx1 by1 W bH
    set sites [expr {$W / $::rule(site_width)}]
    set ok [expr {$bx1 == 0 && $by1 == 0 && [near $bH $H] && [near $sites [expr {round($sites)}]]}]
    result template.bbox [expr {$ok ? "pass" : "fail"}] "${W}x${bH} um, [format %.2f $sites] sites"
    result template.width [expr {[near $sites $lab(sites)] ? "pass" : "fail"}] \
        "[format %g [expr {round($sites * 100) / 100.0}]] sites, the lab asks $lab(sites) (lab.tcl lab(sites))"
}

# Nothing outside the abutment box but what the template itself draws there, as the hd cells and
# dulab's reference cells do: the nwell rule(nwell_overhang) past the sides and the top; the met1
# rails rule(rail_width)/2 and their li1 straps (and vias) rule(li_rail_width)/2 past the bottom and
# top edges; the kit cells' pwell down to the li1 strap's edge. Anything else, anywhere, fails.
# The edges are the abutment box's own (FIXED_BBOX), whatever template.bbox says of its size.
if {$W > 0} {
    set ov $::rule(nwell_overhang)
    set mh [expr {$::rule(rail_width) / 2.0}]
    set lh [expr {$::rule(li_rail_width) / 2.0}]
    set allowed [dict create nwell [list [expr {-$ov}] 0 [expr {$W + $ov}] [expr {$bH + $ov}]] \
        metal1 [list 0 [expr {-$mh}] $W [expr {$bH + $mh}]] pwell [list 0 [expr {-$lh}] $W $bH]]
    foreach ty {locali viali} { dict set allowed $ty [list 0 [expr {-$lh}] $W [expr {$bH + $lh}]] }
    set outside {}
    dict for {ty rs} $rects {
        if {$ty in {labels FIXED_BBOX}} continue
        lassign [expr {[dict exists $allowed $ty] ? [dict get $allowed $ty] : [list 0 0 $W $bH]}] ax1 ay1 ax2 ay2
        set box {}
        foreach r $rs {
            lassign $r x1 y1 x2 y2
            if {$x1 >= $ax1 - 1e-6 && $y1 >= $ay1 - 1e-6 && $x2 <= $ax2 + 1e-6 && $y2 <= $ay2 + 1e-6} continue
            set box [expr {$box eq "" ? $r : [list [expr {min([lindex $box 0], $x1)}] [expr {min([lindex $box 1], $y1)}] \
                [expr {max([lindex $box 2], $x2)}] [expr {max([lindex $box 3], $y2)}]]}]
        }
        if {$box ne ""} { lappend outside "$ty ([join [lmap v $box {format %g $v}] {, }]) um, allowed ([join [lmap v [list $ax1 $ay1 $ax2 $ay2] {format %g $v}] {, }])" }
    }
    result template.outside [expr {[llength $outside] ? "fail" : "pass"}] \
        [expr {[llength $outside] ? "outside the abutment box: [join $outside {; }]" : "every shape within the box and the template's overhangs"}]
}

# Rails: met1 over the whole band 0..W by rail_width centred on each edge, and no wider along the
# whole width (the grid strip just outside each side of the band is not wholly met1). A strap that
# leaves the rail somewhere along it (to a contact, say) does not widen the rail: neighbours abut it.
set m1 [magrects::of $rects m1]
proc wholly {band rects} {
    lassign $band x1 y1 x2 y2
    expr {abs([magrects::covered $band $rects] - ($x2 - $x1) * ($y2 - $y1)) < 1e-7}
}
foreach {rail y} [list VGND 0 VPWR $H] {
    set hw [expr {$::rule(rail_width) / 2.0}]
    set g $::rule(drc_grid)
    set band [list 0 [expr {$y - $hw}] $W [expr {$y + $hw}]]
    set below [list 0 [expr {$y - $hw - $g}] $W [expr {$y - $hw}]]
    set above [list 0 [expr {$y + $hw}] $W [expr {$y + $hw + $g}]]
    set full [expr {$W > 0 && [wholly $band $m1]}]
    set wider [expr {$W > 0 && ([wholly $below $m1] || [wholly $above $m1])}]
    result template.rail.$rail [expr {$full && !$wider ? "pass" : "fail"}] \
        [expr {!$full ? "met1 does not cover 0..[um $W] x [um $::rule(rail_width)] at y [um $y]" :
               $wider ? "met1 wider than [um $::rule(rail_width)] along the whole cell" : "met1 [um $::rule(rail_width)]"}]
}

# Pins: every port present; rails on met1, bodies on their wells; each signal on li1 covering an hd
# li1 track point, with a pin access point as the router looks for one (on a track or half track,
# or at a rectangle's centre, in each axis): an mcon lying wholly on the pin's li1 whose met1 landing,
# either way round, keeps the met1 spacing from every met1 of the cell.
proc on_track {r} {
    lassign $r x1 y1 x2 y2
    for {set x $::rule(li_offset_x)} {$x <= $x2 + 1e-6} {set x [expr {$x + $::rule(li_pitch_x)}]} {
        for {set y $::rule(li_offset_y)} {$y <= $y2 + 1e-6} {set y [expr {$y + $::rule(li_pitch_y)}]} {
            if {$x >= $x1 - 1e-6 && $y >= $y1 - 1e-6} { return [format "%.2f,%.2f" $x $y] }
        }
    }
    return ""
}
proc candidates {lo hi off pitch} {
    set out [list [expr {($lo + $hi) / 2.0}]]
    for {set v [expr {$off - $pitch}]} {$v <= $hi + 1e-6} {set v [expr {$v + $pitch / 2.0}]} {
        if {$v >= $lo - 1e-6} { lappend out $v }
    }
    return $out
}
proc access {shape m1} {
    set h [expr {$::rule(mcon_size) / 2.0}]
    lassign $::rule(mcon_m1_enc) e1 e2
    foreach r $shape {
        lassign $r x1 y1 x2 y2
        foreach x [candidates $x1 $x2 $::rule(li_offset_x) $::rule(li_pitch_x)] {
            foreach y [candidates $y1 $y2 $::rule(li_offset_y) $::rule(li_pitch_y)] {
                set cut [list [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
                if {abs([magrects::covered $cut $shape] - 4 * $h * $h) > 1e-9} continue
                foreach {ex ey} [list $e1 $e2 $e2 $e1] {
                    set land [list [expr {$x - $h - $ex}] [expr {$y - $h - $ey}] [expr {$x + $h + $ex}] [expr {$y + $h + $ey}]]
                    set clear 1
                    foreach m $m1 { if {[magrects::distance $land $m] < $::rule(m1_space) - 1e-6} { set clear 0; break } }
                    if {$clear} { return [format "%.3f,%.3f" $x $y] }
                }
            }
        }
    }
    return ""
}
set lishapes [magrects::shapes [magrects::of $rects li]]
set m1all [magrects::of $rects m1]
set pinlayer {VPWR metal1 VGND metal1 VPB nwell VNB pwell}
foreach p [concat $lab(inputs) $lab(outputs)] { dict set pinlayer $p locali }
dict for {p layer} $pinlayer {
    set found [lsearch -all -inline -index 0 $labels $p]
    set found [lsearch -all -inline -not -index 3 $found ""]
    if {$found eq ""} { result template.pin.$p fail "no port labelled $p"; continue }
    lassign [lindex $found 0] - ltype lrect
    if {$ltype ne $layer} { result template.pin.$p fail "on $ltype, wants $layer"; continue }
    if {$layer ne "locali"} { result template.pin.$p pass "on $layer"; continue }
    set shape [magrects::under $lishapes $lrect]
    set track ""
    foreach r $shape { if {[set t [on_track $r]] ne ""} { set track $t; break } }
    # A pin whose net climbs to met1 in the cell is written on met1 in the LEF (lef write
    # -toplayer), where the router reaches it directly.
    set vias [expr {[dict exists $rects viali] ? [dict get $rects viali] : {}}]
    set climbs [llength [lmap r $shape { expr {$r in $vias ? $r : [continue]} }]]
    set at [expr {$climbs ? "on its met1" : [access $shape $m1all]}]
    result template.pin.$p [expr {$track ne "" && $at ne "" ? "pass" : "fail"}] \
        "li1 track point [expr {$track eq "" ? "none" : $track}], access point [expr {$at eq "" ? "none (no mcon fits, or each met1 landing is within $::rule(m1_space) of the cell's met1)" : $at}]"
}

# No taps inside the cell: the kit's tap cell stands beside it.
set taps [magrects::of $rects tap]
result template.notap [expr {[llength $taps] ? "fail" : "pass"}] "[llength $taps] tap rectangles"

# --- GDS, and areaid.standardc, which Magic writes only from FIXED_BBOX with sc devices -------
# GDS_FILE, GDS_START and GDS_END make Magic copy bytes out of the named file instead of writing the
# shapes: a submission could so name any file on the machine (a kit cell's own gives a GDS KLayout
# cannot read). The grade writes what is drawn.
load $cell
foreach p {GDS_FILE GDS_START GDS_END} { property $p "" }
gds write $cell.gds
set layers [gdslayers $cell.gds]
set ok 0
if {[dict exists $layers 81/4]} {
    lassign [dict get $layers 81/4] x1 y1 x2 y2
    set ok [expr {[near $x1 0] && [near $y1 0] && [near $x2 $W] && [near $y2 $H]}]
}
result template.areaid [expr {$ok ? "pass" : "fail"}] "areaid.standardc 81/4 [expr {[dict exists $layers 81/4] ? [dict get $layers 81/4] : {missing}}]"

# --- DRC ----------------------------------------------------------------------------------------
gstep "checking DRC"
# The kit's drc(full) errors and dulab's own (tcl/drcextra.tcl: rules neither kit deck checks, such
# as poly.7 on hvt pfets), counted together in the drc_magic row. Each rule's errors also become a
# fault line (tcl/drcfault.tcl): where they lie in the cell's own frame, and beside what.
source [file join $root tcl drcextra.tcl]
source [file join $root tcl drcfault.tcl]
# -> {count whys errors}: Magic's total, its first why texts (the result's detail), and every
# rule's boxes {why {box ...} ...} in um in the checked cell's frame, dulab's among them.
proc drc_count {c} {
    load $c
    select top cell
    drc check
    drc catchup
    set n [drc list count total]
    set all [drc listall why]
    set why [lrange [lmap {w boxes} $all {string range $w 0 60}] 0 3]
    set s [cif scale out]
    set errors [lmap {w boxes} $all { list $w [lmap b $boxes { lmap v $b { expr {$v * $s} } }] }]
    lassign [drcextra::check $c] n2 why2
    list [expr {$n + $n2}] [concat $why [lmap {w boxes} $why2 {string range $w 0 60}]] [concat {*}$errors $why2]
}
lassign [drc_count $cell] n why
result drc.lone info "$n (tap faults of a lone cell are expected)"
drcfault::setcell $cell $W $H [expr {[info exists bx1] ? $bx1 : 0}] [expr {[info exists by1] ? $by1 : 0}]
# Per rule and bench: Magic's count of its boxes (as drc list count counts them: tiles), dulab's
# own one a box; and its places: touching boxes as one, and a spacing fault's two sides as one.
set drccount [dict create]
set drcplaces [dict create]
proc drc_faults {bench errors} {
    foreach {w boxes} $errors {
        set own [string match *(dulab.* $w]
        set name [drcfault::magic_name $w]
        dict update ::drccount $name c { dict incr c $bench [expr {$own ? [llength $boxes] : [drcfault::tiles $boxes]}] }
        set regions [drcfault::merge $boxes]
        if {[string match -nocase *spacing* $w]} { set regions [drcfault::pair $regions [drcfault::reach $w]] }
        foreach b $regions { dict lappend ::drcplaces $name {*}[drcfault::locate $bench $b] }
    }
}

# Bench: the cell between two tap cells. The flat copy is checked: a hierarchical check would
# also list the subcell's own lone-cell tap faults.
set tap $::rule(tap_cell)
set tapw [lindex [dict get [magrects::read [file join $kitmag $tap.mag]] FIXED_BBOX] 2]
load bench_tap -silent
set slots [list $tap $tapw 0 $cell $W 0 $tap $tapw 0]
place_row $slots 0 0 $H
drcfault::bench bench_tap bench_tap.gds [drcfault::row $slots 0 0 $H]
select top cell
save bench_tap
gds write bench_tap.gds
flatten bench_tap_flat
lassign [drc_count bench_tap_flat] n why errors
result drc.bench_tap [expr {$n == 0 ? "pass" : "fail"}] "$n $why"
drc_faults bench_tap $errors

# Abutment array: two rows sharing VPWR, the upper one flipped, each row
# tap | inv_1 | cell | cell mirrored | inv_1 | tap, so the cell meets itself, its mirror and an hd cell.
set inv sky130_fd_sc_hd__inv_1
set invw [lindex [dict get [magrects::read [file join $kitmag $inv.mag]] FIXED_BBOX] 2]
load bench_array -silent
set slots [list $tap $tapw 0 $inv $invw 0 $cell $W 0 $cell $W 1 $inv $invw 0 $tap $tapw 0]
set insts {}
foreach {y flipped} [list 0 0 $H 1] {
    place_row $slots $y $flipped $H
    lappend insts {*}[drcfault::row $slots $y $flipped $H]
}
drcfault::bench bench_array bench_array.gds $insts
select top cell
save bench_array
gds write bench_array.gds
flatten bench_array_flat
lassign [drc_count bench_array_flat] n why errors
result drc.bench_array [expr {$n == 0 ? "pass" : "fail"}] "$n $why"
drc_faults bench_array $errors
# The benches as placed, for the KLayout deck's errors (tcl/kdrc.tcl -benches).
drcfault::save benches.txt
foreach name [lsort -dictionary [dict keys $drccount]] {
    fault drc_magic [drcfault::text $name [dict get $drccount $name] [dict get $drcplaces $name]]
}

# --- Extraction for LVS (with parasitics for simulation: tcl/parasitics.tcl, a Magic of its own) --
gstep "extracting for LVS"
lvsx $cell

# --- LEF ----------------------------------------------------------------------------------------
gstep "writing the LEF"
lef write $cell.lef -toplayer

# --- Yield and Euler counts on the flat copy -----------------------------------------------------
gstep "counting contacts, spacings and breaks"
# Each fault is also said in words (proc fault), the nearest gates named by the input that drives
# them, from the extraction.
proc ffirst {items} { lrange $items 0 [expr {$::rule(report_first) - 1}] }
proc fmore {row items what} {
    set n [expr {[llength $items] - $::rule(report_first)}]
    if {$n > 0} { fault $row "and $n more $what" }
}
set gatenet [dict create]
foreach d [ext_devices $cell.ext] {
    lassign $d model net x y
    dict set gatenet "[drcfault::um $x] [drcfault::um $y]" $net
}
# The input driving a gate rect, found by its lower left corner.
proc gname {g} {
    set k "[drcfault::um [lindex $g 0]] [drcfault::um [lindex $g 1]]"
    expr {[dict exists $::gatenet $k] ? [dict get $::gatenet $k] : "?"}
}
set planename {n "n-diffusion (nfets)" p "p-diffusion (pfets)"}

set singles [magrects::single_contacts $rects]
result yield.contacts count [llength $singles] $singles
foreach s [ffirst $singles] {
    lassign $s pl b cuts room
    set plane [string index $pl 0]
    set by [lmap g [magrects::of $rects ${plane}gate] { expr {[magrects::touch $g $b] ? [gname $g] : [continue]} }]
    set where [expr {[llength $by] == 0 ? "" : [llength $by] == 1 ? ", beside the gate of [lindex $by 0]" :
        ", between the gates of [join [lsort $by] { and }]"}]
    fault contacts "[dict get $planename $plane] terminal at [drcfault::box_text $b]$where: $cuts contact, room for $room; draw at least $::rule(contacts_min)"
}
fmore contacts $singles "terminals with one contact"
# The cells of the rows above and below draw their li1 strap the full width along the shared rails
# (the kit's cells and dulab's alike), so the relaxed li1 margin is kept against that strap whatever
# this cell draws there: a strap opened inside the cell gains nothing once the cell is placed.
set ctx $rects
set lw [expr {$::rule(li_rail_width) / 2.0}]
set straps {}
foreach y [list 0 $H] rail {VGND VPWR} {
    set r [list 0 [expr {$y - $lw}] $W [expr {$y + $lw}]]
    dict lappend ctx locali $r
    dict set straps $r $rail
}
set sp {}
foreach {class r} [list poly $::rule(poly_space_relaxed) li $::rule(li_space_relaxed)] {
    foreach v [magrects::spacing $ctx $class $r] { lappend sp [list $class {*}$v] }
}
result yield.spacing count [llength $sp] $sp
foreach s [ffirst $sp] {
    lassign $s class d a b
    set layer [expr {$class eq "li" ? "li1" : "poly"}]
    set margin [expr {$class eq "li" ? $::rule(li_space_relaxed) : $::rule(poly_space_relaxed)}]
    set names [lmap r [list $a $b] { expr {[dict exists $straps $r] ? "the [dict get $straps $r] rail strap" : "the $layer at [drcfault::box_text $r]"} }]
    fault spacing "$layer $d um apart, under the course's $margin, at [drcfault::box_text [magrects::gap $a $b]]: between [join $names { and }]"
}
fmore spacing $sp "spacings under the margin"
# Breaks, and the gate order each plane is drawn in (| a break), for the report to set against the
# Euler minimum: {gates and bars} {{x1 x2 left right} per break}.
foreach plane {n p} {
    result breaks.$plane count [magrects::breaks $rects $plane]
    set order {}; set gaps {}; set prev {}
    foreach isl [magrects::islands $rects $plane] {
        lassign $isl b gates
        if {$prev ne ""} {
            lappend order |
            lappend gaps [list [drcfault::um [lindex $prev 0 2]] [drcfault::um [lindex $b 0]] [gname [lindex $prev 1 end]] [gname [lindex $gates 0]]]
        }
        lappend order {*}[lmap g $gates { gname $g }]
        set prev $isl
    }
    result order.$plane info $order $gaps
}

} err]} {
    set f [open [file join $out magic.error] w]
    puts $f "grade.tcl: $err"
    close $f
    quit -noprompt
}
set f [open [file join $out magic.result] w]
foreach r $results { puts $f $r }
# Fault lines are words for the report, not lists (tcl/report.tcl).
foreach l $faults { puts $f $l }
close $f
quit -noprompt
