# nor3_1: damaged copies of labs/nor3_1/nor3_1.mag, drawn by tests/damage_draw.tcl and graded by
# `dulab grade`. Format: tests/cases/README.md. Coordinates are the generated layout's (tcl/gen.tcl:
# gates A B C at x 0.395, 0.835 (pfet 0.795), 1.37; in the nfet row VGND, Y, VGND, Y from left to
# right, the two Y columns joined on met1; the series pfets VPWR-A-p1-B-p2-C-Y, Y climbing at the right).
# FAILS is the exact set of report rows that must fail; every other row must pass.

case spacing_cut ci:spacing_cut {drc_magic drc_klayout spacing} \
    "C's li1 pad reaches 0.125 um from Y's climb on its right: li.3 asks 0.17, and the course's 0.19" {
    paint_um locali 1.67 1.075 1.735 1.245
}
case contact_removed ci:only_contact_removed {lvs sim} \
    "the only contact of B's poly pad, poly and li1 left whole: pin B no longer reaches gate B,
     whose gates float" {
    erase_um polycont 0.9 1.075 1.07 1.245
    paint_um poly 0.9 1.075 1.07 1.245
    paint_um locali 0.9 1.075 1.07 1.245
}
case inner_node_cut ci:inner_node_cut {drc_magic drc_klayout lvs sim euler} \
    "the node p1 between pfets A and B (nor3's inputs are interchangeable in function). Each pfet
     keeps its device, but its diffusion now stops at the gate edge (poly.7 asks 0.25 um) and the
     0.25 um gap is under diff/tap.3's 0.27 um, so DRC fails too; the pfet row now has a break the
     Euler minimum (0) does not" {
    erase_um pdiff 0.545 1.485 0.795 2.485
}
case one_contact_less planted:one_contact_less {contacts} \
    "the upper of VGND's two contacts at the left nfet end, diffusion and li1 left whole: LVS still
     matches, one yield point lost" {
    erase_um ndiffc 0.175 0.635 0.345 0.805
    paint_um ndiff 0.175 0.635 0.345 0.805
    paint_um locali 0.175 0.635 0.345 0.805
}
case poly_relaxed planted:poly_relaxed {spacing} \
    "B's pad grows 0.02 to the right, 0.23 um from gate C: legal for poly.2 (0.21), under the
     course's 0.25" {
    paint_um poly 1.12 0.995 1.14 1.325
}
