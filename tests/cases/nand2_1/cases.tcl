# nand2_1: damaged copies of labs/nand2_1/nand2_1.mag, drawn by tests/damage_draw.tcl and graded by
# `dulab grade`. Format: tests/cases/README.md. Coordinates are the reference's (labs/nand2_1/layout.tcl).
# FAILS is the exact set of report rows that must fail; every other row must pass.

case spacing_cut ci:spacing_cut {drc_magic drc_klayout spacing} \
    "B's li1 pad reaches 0.125 um from Y's drop: li.3 asks 0.17, and the course's 0.19" {
    paint_um locali 0.415 1.075 0.49 1.245
}
case contact_removed ci:only_contact_removed {lvs sim} \
    "the only contact of A's poly pad, poly and li1 left whole: pin A no longer reaches gate A" {
    erase_um polycont 1.0 1.075 1.17 1.245
    paint_um poly 1.0 1.075 1.17 1.245
    paint_um locali 1.0 1.075 1.17 1.245
}
case inner_node_cut ci:inner_node_cut {drc_magic drc_klayout lvs sim euler} \
    "the node between the two nfets (nand2's inputs are interchangeable in function). Each nfet
     keeps its device, but its diffusion now stops at the gate edge (poly.7 asks 0.25 um) and the
     0.28 um gap cannot hold two such ends and diff/tap.3's 0.27 um, so DRC fails too" {
    erase_um ndiff 0.57 0.235 0.81 0.885
}
case one_contact_less planted:one_contact_less {contacts} \
    "one of VGND's two nfet contacts: LVS still matches, one yield point lost" {
    erase_um ndiffc 0.175 0.635 0.345 0.805
    paint_um ndiff 0.175 0.635 0.345 0.805
    paint_um locali 0.175 0.635 0.345 0.805
}
case poly_relaxed planted:poly_relaxed {spacing} \
    "B's pad grows to 0.23 um from gate A: legal for poly.2 (0.21), under the course's 0.25" {
    paint_um poly 0.42 0.995 0.60 1.325
}
