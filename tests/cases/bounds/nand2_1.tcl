# nand2_1 boundary cases (format: tests/cases/bounds/README.md). Reference coordinates from
# labs/nand2_1/layout.tcl: A's pad li1 1.0 0.995 1.17 1.325 over its polycont 1.0 1.075 1.17 1.245,
# B's pad li1 0.085 1.075 0.415 1.245, Y's li1 drop from x 0.615, gates B at 0.40 and A at 0.83
# (0.15 wide), the nfet row 0.135..1.245 by 0.235..0.885 with its contacts at x 0.175 (VGND) and
# 1.035 (Y).

source [file join [file dirname [info script]] template.inc]
case reference_rail inside:rail:template {} "the reference: rails rule(rail_width) high" {}

# --- Rail width ----------------------------------------------------------------------------------
# Each rail one grid off rule(rail_width), VPWR at its outer edge, VGND at its inner one.
case rail_vpwr_thin past:rail:template {template.rail.VPWR} \
    "VPWR's met1 one grid short of rule(rail_width) at its outer edge" {
    set y [expr {$rule(cell_height) + $rule(rail_width) / 2.0}]
    erase_um metal1 0 [expr {$y - $grid}] $W $y
}
case rail_vpwr_wide past:rail:template {template.rail.VPWR template.outside} \
    "VPWR's met1 one grid past rule(rail_width) at its outer edge, so one grid past the rail's
     allowed reach above the box" {
    set y [expr {$rule(cell_height) + $rule(rail_width) / 2.0}]
    paint_um metal1 0 $y $W [expr {$y + $grid}]
}
case rail_vgnd_thin past:rail:template {template.rail.VGND} \
    "VGND's met1 one grid short of rule(rail_width) at its inner edge" {
    set y [expr {$rule(rail_width) / 2.0}]
    erase_um metal1 0 [expr {$y - $grid}] $W $y
}
case rail_vgnd_wide past:rail:template {template.rail.VGND} \
    "VGND's met1 one grid past rule(rail_width) at its inner edge" {
    set y [expr {$rule(rail_width) / 2.0}]
    paint_um metal1 0 $y $W [expr {$y + $grid}]
}

# --- Pin on an hd li1 track point (tcl/grade.tcl on_track) -------------------------------------
# A's contact and li1 pad, a contact wide, slide left until their right edge stands on the track
# x = li_offset_x + 2 li_pitch_x (inside), or one grid further (past). The contact still sits on
# gate A's poly, the mcon still fits on the pad, and the pad keeps 0.19 from Y's drop.
set pin_track {
    set x [expr {$rule(li_offset_x) + 2 * $rule(li_pitch_x) - $off}]
    set x0 [expr {$x - $rule(contact_size)}]
    erase_um locali $x 0.995 1.17 1.325
    paint_um poly $x 1.075 1.17 1.245
    paint_um polycont $x0 1.075 $x 1.245
    paint_um locali $x0 0.995 $x 1.325
    label_um A $x0 0.995 $x 1.325
}
case pin_track_edge inside:pin_track:template {} \
    "A's pad's right edge on the track point's x: the pad just covers it" "set off 0; $pin_track"
case pin_track_off past:pin_track:template {template.pin.A} \
    "A's pad one grid left of the track point: it covers none (its mcon still fits)" \
    "set off \$grid; $pin_track"

# --- Pin access point (tcl/grade.tcl access) ---------------------------------------------------
# A lone met1 piece above A's pad. A's mcon can sit at the pad's centre (y 1.16) or on the half
# track 1.19; its nearest landing (the smaller mcon_m1_enc up and down) ends at 1.16 + mcon_size/2
# + that enclosure. The piece (0.58 tall, for met1's minimum area) starts m1_space above that
# (inside) or one grid nearer (past).
set pin_access {
    lassign $rule(mcon_m1_enc) e1 e2
    set y [expr {(0.995 + 1.325) / 2 + $rule(mcon_size) / 2.0 + min($e1, $e2) + $rule(m1_space) - $off}]
    paint_um metal1 1.0 $y 1.17 [expr {$y + 0.58}]
}
case pin_access_clear inside:pin_access:template {} \
    "a met1 piece exactly m1_space above A's nearest mcon landing: the access point stands" \
    "set off 0; $pin_access"
case pin_access_blocked past:pin_access:template {template.pin.A} \
    "the met1 piece one grid nearer: every landing of every mcon on A's pad is within m1_space" \
    "set off \$grid; $pin_access"

# --- Relaxed spacing -----------------------------------------------------------------------------
case poly_at inside:poly_space:spacing {} \
    "B's poly pad grows right to rule(poly_space_relaxed) from gate A (0.83): at the margin" {
    paint_um poly 0.42 0.995 [expr {0.83 - $rule(poly_space_relaxed)}] 1.325
}
case poly_below past:poly_space:spacing {spacing.poly} \
    "B's poly pad one grid nearer gate A than rule(poly_space_relaxed) (still past poly.2)" {
    paint_um poly 0.42 0.995 [expr {0.83 - $rule(poly_space_relaxed) + $grid}] 1.325
}
case li_at inside:li_space:spacing {} \
    "B's li1 pad grows right to rule(li_space_relaxed) from Y's drop (0.615): at the margin" {
    paint_um locali 0.415 1.075 [expr {0.615 - $rule(li_space_relaxed)}] 1.245
}
case li_below past:li_space:spacing {spacing.li} \
    "B's li1 pad one grid nearer Y's drop than rule(li_space_relaxed) (still past li.3)" {
    paint_um locali 0.415 1.075 [expr {0.615 - $rule(li_space_relaxed) + $grid}] 1.245
}

# --- Contacts ------------------------------------------------------------------------------------
# The nfet row is cut from the top to exactly the height two contacts need (two contact_size, one
# contact_space, contact_diff_enc at each end), or one grid less, and its two outer terminals
# (VGND, Y) are drawn with one contact each, contact_diff_enc above the row's bottom. The device
# widths no longer match the schematic: only the contacts row is graded.
set contacts {
    set top [expr {0.235 + 2 * $rule(contact_size) + $rule(contact_space) + 2 * $rule(contact_diff_enc) - $off}]
    set c0 [expr {0.235 + $rule(contact_diff_enc)}]
    erase_um ndiffc 0.135 0.235 1.245 0.885
    paint_um ndiff 0.135 0.235 0.40 0.885
    paint_um ndiff 0.98 0.235 1.245 0.885
    paint_um locali 0.175 0.295 0.345 0.805
    paint_um locali 1.035 0.295 1.205 0.805
    erase_um ndiff 0.135 $top 1.245 0.885
    paint_um ndiffc 0.175 $c0 0.345 [expr {$c0 + $rule(contact_size)}]
    paint_um ndiffc 1.035 $c0 1.205 [expr {$c0 + $rule(contact_size)}]
}
case contacts_two_fit past:contacts:contacts {contacts.2} \
    "VGND's and Y's nfet terminals exactly high enough for two contacts, each drawn with one" \
    "set off 0; $contacts"
case contacts_one_short inside:contacts:contacts {} \
    "the same terminals one grid too low for two, each drawn with one: no deduction" \
    "set off \$grid; $contacts"

# --- Device count --------------------------------------------------------------------------------
case devices_more past:devices:devices {devices.more} \
    "a poly line across the node between the nfets: a third nfet in series, 5 devices against 4" {
    paint_um poly 0.615 0.105 0.765 1.015
}
# (Filling the gate with pdiff instead shorts VPWR to Y, and Magic's resistance extraction then
# crashes: grade.tcl writes no magic.result at all.)
case devices_fewer past:devices:devices {devices.fewer} \
    "B's pfet gate area left as bare poly: the pfet is gone, its VPWR diffusion an island; 3 devices
     against 4" {
    erase_um scpmoshvt 0.40 1.485 0.55 2.485
    paint_um poly 0.40 1.485 0.55 2.485
}
unset pin_track pin_access contacts
