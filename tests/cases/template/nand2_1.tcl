# Template checks that cannot be fooled (issue 7 part 3), on nand2_1: drawn by tests/damage_draw.tcl
# (DULAB_CASES names this file), graded by tests/52_template.test.tcl. Format as tests/cases/README.md,
# except: KIND is `magic` (graded to magic.result, the template checks) or `full` (the whole report),
# and FAILS is a dict: each template check (magic) or report row (full) that must fail -> a glob its
# detail must match. Every other check or row must pass. Limits come from rule(...), the grid from $grid.

case stretched_5_sites magic {template.width {5 sites, the lab asks 3 (lab.tcl lab(sites))}} \
    "the reference stretched to 5 sites, box, rails, li1 straps and nwell all drawn 5 sites wide: a
     whole number of sites, so only the lab's count (lab(sites) 3) catches it" {
    set W5 [expr {5 * $rule(site_width)}]
    set mh [expr {$rule(rail_width) / 2.0}]
    set lh [expr {$rule(li_rail_width) / 2.0}]
    set ov $rule(nwell_overhang)
    bbox_um 0 0 $W5 $rule(cell_height)
    foreach y [list 0 $rule(cell_height)] {
        paint_um metal1 $W [expr {$y - $mh}] $W5 [expr {$y + $mh}]
        paint_um locali $W [expr {$y - $lh}] $W5 [expr {$y + $lh}]
    }
    set nw [lindex [dict get [magrects::read [file join $root labs $cell $cell.mag]] nwell] 0]
    paint_um nwell $W [lindex $nw 1] [expr {$W5 + $ov}] [expr {$rule(cell_height) + $ov}]
}
case metal2_1cm magic {template.outside {outside the abutment box: metal2 (10000, 1, 10001, 2) um, allowed (0, 0, 1.38, 2.72)}} \
    "a 1 um metal2 square 1 cm to the right of the cell, which no other check looks at" {
    paint_um metal2 10000 1 10001 2
}
case nwell_past magic {template.outside {*nwell (*) um, allowed (-0.19, 0, 1.57, 2.91)}} \
    "an nwell strip one grid past rule(nwell_overhang) beyond the right edge" {
    set x [expr {$W + $rule(nwell_overhang)}]
    paint_um nwell [expr {$x - 0.1}] 1.6 [expr {$x + $grid}] 2.0
}
case pwell_at magic {} \
    "pwell down to rule(li_rail_width)/2 below the bottom edge, as the kit's cells draw their VNB pwell" {
    paint_um pwell 0.2 [expr {-$rule(li_rail_width) / 2.0}] 1.0 0.1
}
case pwell_past magic {template.outside {*pwell (*) um, allowed (0, -0.085, 1.38, 2.72)}} \
    "pwell one grid further down than rule(li_rail_width)/2 below the bottom edge" {
    paint_um pwell 0.2 [expr {-$rule(li_rail_width) / 2.0 - $grid}] 1.0 0.1
}
case metal1_past magic {template.outside {*metal1 (*) um, allowed (0, -0.24, 1.38, 2.96)}} \
    "met1 one grid below VGND's rail, rule(rail_width)/2 below the bottom edge" {
    paint_um metal1 0.3 [expr {-$rule(rail_width) / 2.0 - $grid}] 0.6 0
}
case pfet_not_hvt full {
    devices {layout 2 nfet_01v8 + 2 pfet_01v8, schematic 2 nfet_01v8 + 2 pfet_01v8_hvt; layout has sky130_fd_pr__pfet_01v8, the lab asks sky130_fd_pr__pfet_01v8_hvt (rules.tcl rule(pfet))}
    lvs *
} "both pfets drawn as scpmos (pfet_01v8), the lab's schematic has rule(pfet), pfet_01v8_hvt" {
    tech unlock scpmos
    foreach r [dict get [magrects::read [file join $root labs $cell $cell.mag]] scpmoshvt] { paint_um scpmos {*}$r }
}
