# nor2_1: damaged copies of labs/nor2_1/nor2_1.mag, drawn by tests/damage_draw.tcl and graded by
# `dulab grade`. Format: tests/cases/README.md. Coordinates are the reference's (labs/nor2_1/layout.tcl).
# FAILS is the exact set of report rows that must fail; every other row must pass.

case spacing_cut ci:spacing_cut {drc_magic drc_klayout spacing} \
    "A's li1 pad reaches 0.125 um from Y's li1 between the pads: li.3 asks 0.17, and the course's 0.19" {
    paint_um locali 0.415 1.075 0.49 1.245
}
case contact_removed ci:only_contact_removed {lvs sim} \
    "the only contact of B's poly pad, poly and li1 left whole: pin B no longer reaches the gates of
     MPB and MNB, so netgen finds B unconnected and the floating gates break the truth table" {
    erase_um polycont 1.055 1.075 1.225 1.245
    paint_um poly 1.055 1.075 1.225 1.245
    paint_um locali 1.055 1.075 1.225 1.245
}
case inner_node_cut ci:inner_node_cut {drc_magic drc_klayout lvs sim euler} \
    "n1, the node between the series pfets (nor2's inputs are interchangeable in function). Each pfet
     keeps its device, so the device count holds, but n1 splits in two: LVS fails, Y is never pulled
     up (sim) and the pfet row has a break (euler). The cut cannot be drawn DRC-clean: each pfet's
     diffusion must still run 0.25 um past its gate (poly.7), and the 0.27 um between the gates cannot
     hold two such ends and diff/tap.3's 0.27 um. Here each end stops 0.02 um past its gate and both
     decks report the 0.23 um gap (diff/tap.3). (Cutting all 0.27 um leaves a legal gap and passes
     both decks, but only because Magic's poly.7 leaves out the sc hvt pfet and the KLayout deck has
     no poly.7: that edit would hide a real rule fault, so it is not used.)" {
    erase_um pdiff 0.585 1.485 0.815 2.485
}
case one_contact_less planted:one_contact_less {contacts} \
    "the upper of the left VGND nfet terminal's two contacts: LVS still matches, one yield point lost" {
    erase_um ndiffc 0.175 0.635 0.345 0.805
    paint_um ndiff 0.175 0.635 0.345 0.805
    paint_um locali 0.175 0.635 0.345 0.805
}
case poly_relaxed planted:poly_relaxed {spacing} \
    "gate A's poly gains a 0.04 um shoulder between the planes, 0.23 um from gate B: legal for poly.2
     (0.21, and 0.11 um from ndiff against poly.4's 0.075), under the course's 0.25" {
    paint_um poly 0.565 0.995 0.605 1.325
}
