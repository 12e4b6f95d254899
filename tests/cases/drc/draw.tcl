# draw.tcl: the DRC boundary cases of rules.tcl's rule(drc_bounds), drawn and checked in Magic.
#   DULAB_OUT=<folder> magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc draw.tcl
# Each rule gets two cells on the dulab template (rails, wells), one with the structure one grid
# step short of the rule (below) and one exactly at it (at); every other dimension of the
# structure keeps clear of every rule, so only the one under test can fire. Each cell stands
# between two tap cells as grade.tcl's bench_tap has it: one row per rule, below left, at right.
# The top cell drc_bounds is written to GDS as grade.tcl writes its benches, flattened, and
# checked with drc(full) and tcl/drcextra.tcl the way grade.tcl's drc_count does.
# Writes, in DULAB_OUT: drc_bounds.gds; regions.txt, one {case cell x1 y1 x2 y2} a line (um), or
# {missing NAME} for a rule with no proc here; magic.txt, one {source why x1 y1 x2 y2} an error (um;
# source kit or dulab), then {count N} (drc list count total).
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. .. ..]]
source [file join $root tcl cellgen.tcl]
source [file join $root tcl magrects.tcl]
source [file join $root tcl drcextra.tcl]
set out [file normalize $::env(DULAB_OUT)]
file mkdir $out
set kitmag [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag]
addpath $kitmag
drc style drc(full)

set W [expr {10 * $::rule(site_width)}]  ;# every case cell: 10 sites, room to keep 0.8 um from taps
set H $::rule(cell_height)
proc R {layer x1 y1 x2 y2} { cellgen::rect $layer $x1 $y1 $x2 $y2 }
# A mask hint in the current cell, one or more {x1 y1 x2 y2} boxes in um.
proc hint {mask args} {
    set v {}
    foreach b $args { foreach c $b { lappend v [cellgen::lambda $c] } }
    property MASKHINTS_$mask {*}$v
}

# --- One proc per rule: draws the structure with the dimension under test = v (um). -------------
# The template's wells are drawn first unless the proc draws its own (nwell rules).
namespace eval case {}
set ownwells {nwell.1 nwell.2a}
set nb $::rule(nwell_bottom)

proc case::nwell.1 {v} {
    # a neck of nwell v tall joining the two taps' wells
    R pwell 0 0 $::W $::nb
    R nwell -0.19 $::nb [expr {$::W + 0.19}] [expr {$::nb + $v}]
}
proc case::nwell.2a {v} {
    R pwell 0 0 $::W $::nb
    R nwell -0.19 $::nb 1.5 2.91
    R nwell [expr {1.5 + $v}] $::nb [expr {$::W + 0.19}] 2.91
}
proc case::difftap.1 {v} { R ndiff 1.0 0.5 3.0 [expr {0.5 + $v}] }
proc case::difftap.3 {v} {
    R ndiff 1.0 0.4 1.5 0.9
    R ndiff [expr {1.5 + $v}] 0.4 [expr {2.0 + $v}] 0.9
}
proc case::difftap.8 {v} { R pdiff 1.0 [expr {$::nb + $v}] 2.0 [expr {$::nb + $v + 0.5}] }
proc case::difftap.9 {v} { R ndiff 1.0 [expr {$::nb - $v - 0.5}] 2.0 [expr {$::nb - $v}] }
proc case::poly.1a {v} { R poly 1.0 1.8 3.0 [expr {1.8 + $v}] }
proc case::poly.2 {v} {
    R poly 1.0 1.6 3.0 1.75
    R poly 1.0 [expr {1.75 + $v}] 3.0 [expr {1.9 + $v}]
}
proc case::poly.4 {v} {
    R ndiff 1.0 0.4 1.5 0.9
    R poly [expr {1.5 + $v}] 0.3 [expr {1.65 + $v}] 1.0
}
# A transistor W 0.42 L 0.15 at y0, diffusion left/right of the gate, poly ends below/above.
proc fet {diff gate y0 left right below above} {
    set y1 [expr {$y0 + 0.42}]
    R $diff [expr {1.5 - $left}] $y0 1.5 $y1
    R $gate 1.5 $y0 1.65 $y1
    R $diff 1.65 $y0 [expr {1.65 + $right}] $y1
    R poly 1.5 [expr {$y0 - $below}] 1.65 $y0
    R poly 1.5 $y1 1.65 [expr {$y1 + $above}]
}
proc case::poly.7.nfet {v} { fet ndiff scnmos    0.45 0.5 $v 0.13 0.13 }
proc case::poly.7.pfet {v} { fet pdiff scpmoshvt 1.65 0.5 $v 0.13 0.13 }
proc case::poly.8.nfet {v} { fet ndiff scnmos    0.45 0.3 0.3 0.13 $v }
proc case::poly.8.pfet {v} { fet pdiff scpmoshvt 1.65 0.3 0.3 0.13 $v }
# A diffusion contact of size s at (x, y) under an li1 column reaching e above and below it.
proc dcont {type x y s e} {
    R $type $x $y [expr {$x + $s}] [expr {$y + $s}]
    R locali $x [expr {$y - $e}] [expr {$x + max($s, 0.17)}] [expr {$y + $s + $e}]
}
proc case::licon.1 {v} {
    R ndiff 1.0 0.4 1.5 0.8
    dcont ndiffc 1.1 0.5 $v 0.1
}
proc case::licon.2 {v} {
    R ndiff 1.0 0.4 [expr {1.42 + $v}] 0.69
    dcont ndiffc 1.04 0.46 0.17 0.1
    dcont ndiffc [expr {1.21 + $v}] 0.46 0.17 0.1
    R locali 1.04 0.36 [expr {1.38 + $v}] 0.73
}
proc case::licon.5a {v} {
    R ndiff 1.0 0.4 1.6 0.69
    dcont ndiffc [expr {1.0 + $v}] 0.46 0.17 0.1
}
proc case::licon.5c {v} {
    R ndiff 1.0 0.4 1.25 [expr {0.57 + 2 * $v}]
    dcont ndiffc 1.04 [expr {0.4 + $v}] 0.17 0.1
}
# A poly contact at (x, y) in a pad enclosing it by ex left/right and ey below/above.
proc pcont {x y ex ey} {
    R poly [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + 0.17 + $ex}] [expr {$y + 0.17 + $ey}]
    R polycont $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
    R locali $x [expr {$y - 0.1}] [expr {$x + 0.17}] [expr {$y + 0.27}]
}
proc case::licon.8  {v} { pcont 1.5 1.08 $v 0.08 }
proc case::licon.8a {v} { pcont 1.5 1.08 0.05 $v }
proc case::licon.11a {v} {
    fet ndiff scnmos 0.45 0.5 0.3 0.13 0.13
    dcont ndiffc [expr {1.5 - $v - 0.17}] 0.575 0.17 0.125
}
proc case::licon.14 {v} {
    R ndiff 1.0 0.4 1.5 0.9
    pcont [expr {1.5 + $v}] 0.56 0.05 0.08
}
proc case::licon.9 {v} {
    R pdiff 1.0 1.6 1.5 2.1
    pcont [expr {1.5 + $v}] 1.76 0.05 0.08
}
proc case::li.1 {v} { R locali 1.0 1.2 3.0 [expr {1.2 + $v}] }
proc case::li.3 {v} {
    R locali 1.0 1.0 3.0 1.17
    R locali 1.0 [expr {1.17 + $v}] 3.0 [expr {1.34 + $v}]
}
proc case::li.5 {v} {
    # li1 past the contact by v above and below and 0.075 left and right: neither way reaches 0.08
    # below the rule, the vertical way does at it
    R ndiff 1.0 0.4 1.25 0.69
    R ndiffc 1.04 0.46 1.21 0.63
    R locali 0.965 [expr {0.46 - $v}] 1.285 [expr {0.63 + $v}]
}
# A rectangle of the given area: the narrowest width from the rule's width up whose length lands
# on the grid. side = below shortens the length by one grid step.
proc area_rect {layer minw area side x y} {
    set g $::rule(drc_grid)
    for {set w $minw} {1} {set w [expr {$w + $g}]} {
        set l [expr {$area / $w}]
        if {abs($l / $g - round($l / $g)) < 1e-6} break
    }
    set l [expr {round($l / $g) * $g - ($side eq "below" ? $g : 0)}]
    R $layer $x $y [expr {$x + $w}] [expr {$y + $l}]
}
proc case::li.6 {v} { area_rect locali 0.17 $::area $::side 1.0 1.2 }
# An mcon of size s at (x, y) on an li1 pad, under met1 enclosing it by the four margins given.
proc mcont {x y s l r b t} {
    R locali $x [expr {$y - 0.1}] [expr {$x + max($s, 0.17)}] [expr {$y + 0.27}]
    R viali $x $y [expr {$x + $s}] [expr {$y + $s}]
    R metal1 [expr {$x - $l}] [expr {$y - $b}] [expr {$x + $s + $r}] [expr {$y + $s + $t}]
}
proc case::ct.1 {v} { mcont 1.5 1.2 $v 0.03 0.03 0.15 0.15 }
proc case::ct.2 {v} {
    mcont 1.5 1.2 0.17 0.03 0.03 0.06 0.06
    mcont [expr {1.67 + $v}] 1.2 0.17 0.03 0.03 0.06 0.06
    R metal1 1.47 1.14 [expr {1.87 + $v}] 1.43
}
proc case::met1.4 {v} { mcont 1.5 1.2 0.17 $v $v 0.15 0.15 }
proc case::met1.5 {v} { mcont 1.5 1.2 0.17 0.03 0.3 $v $v }
proc case::met1.1 {v} { R metal1 1.0 1.2 3.0 [expr {1.2 + $v}] }
proc case::met1.2 {v} {
    R metal1 1.0 1.0 3.0 1.14
    R metal1 1.0 [expr {1.14 + $v}] 3.0 [expr {1.28 + $v}]
}
proc case::met1.6 {v} { area_rect metal1 0.14 $::area $::side 1.0 1.2 }
# Implants and hvtp are drawn by mask hints alone (no diffusion in these cells to make them).
proc case::nsd.1  {v} { hint NSDM [list 1.0 0.5 3.0 [expr {0.5 + $v}]] }
proc case::nsd.2  {v} { hint NSDM {1.0 0.4 2.0 0.9} [list [expr {2.0 + $v}] 0.4 [expr {3.0 + $v}] 0.9] }
proc case::psd.1  {v} { hint PSDM [list 1.0 1.7 3.0 [expr {1.7 + $v}]] }
proc case::psd.2  {v} { hint PSDM {1.0 1.6 2.0 2.1} [list [expr {2.0 + $v}] 1.6 [expr {3.0 + $v}] 2.1] }
proc case::hvtp.1 {v} { hint HVTP [list 1.0 1.7 3.0 [expr {1.7 + $v}]] }
proc case::hvtp.2 {v} { hint HVTP {1.0 1.6 2.0 2.1} [list [expr {2.0 + $v}] 1.6 [expr {3.0 + $v}] 2.1] }
proc case::npc.1  {v} { hint NPC [list 1.0 1.2 3.0 [expr {1.2 + $v}]] }
proc case::npc.2  {v} { hint NPC {1.0 1.0 2.0 1.5} [list [expr {2.0 + $v}] 1.0 [expr {3.0 + $v}] 1.5] }

# --- The cells, then the rows ------------------------------------------------------------------
set tap $::rule(tap_cell)
set tapw [lindex [dict get [magrects::read [file join $kitmag $tap.mag]] FIXED_BBOX] 2]
set pitch_x [expr {2 * $tapw + $W + 2.5}]
set pitch_y [expr {$H + 3.0}]
set cases {}
set missing {}
foreach row $::rule(drc_bounds) {
    lassign $row name layer kind value
    if {[info commands case::$name] eq ""} { lappend missing $name; continue }
    foreach side {below at} {
        set v [expr {$side eq "below" ? $value - $::rule(drc_grid) : $value}]
        set area $value
        set c [string map {. _ / _} drcb_${name}_$side]
        cellgen::begin $c 10 $out
        cellgen::rails
        if {$name ni $ownwells} cellgen::wells
        case::$name [format %.4f $v]
        cellgen::finish {}
        lappend cases [list $name $side $c]
    }
}
set f [open [file join $out regions.txt] w]
foreach m $missing { puts $f [list missing $m] }
load drc_bounds -silent
set i 0
foreach {b a} $cases {
    set y [expr {$i * $pitch_y}]
    foreach k [list $b $a] col {0 1} {
        lassign $k name side c
        set x [expr {$col * $pitch_x}]
        getcell $tap child 0 0 parent [format %.3fum $x] [format %.3fum $y]
        getcell $c child 0 0 parent [format %.3fum [expr {$x + $tapw}]] [format %.3fum $y]
        getcell $tap child 0 0 parent [format %.3fum [expr {$x + $tapw + $W}]] [format %.3fum $y]
        puts $f [list $name.$side $c [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 2 * $tapw + $W + 1.0}] [expr {$y + $H + 1.0}]]
    }
    incr i
}
close $f
select top cell
save drc_bounds
gds write drc_bounds.gds
flatten drc_bounds_flat
load drc_bounds_flat
# Magic's boxes are in internal units: one um is this many.
box values 0 0 1um 1um
set per_um [lindex [box values] 2]
select top cell
drc check
drc catchup
set count [drc list count total]
set f [open [file join $out magic.txt] w]
foreach {why boxes} [drc listall why] {
    foreach b $boxes {
        puts $f [list kit $why {*}[lmap c $b { expr {$c / double($per_um)} }]]
    }
}
lassign [drcextra::check drc_bounds_flat] n extra
foreach {why boxes} $extra {
    foreach b $boxes { puts $f [list dulab $why {*}$b] }
}
puts $f [list count $count]
close $f
quit -noprompt
