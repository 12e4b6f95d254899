# oai211_1: damaged copies of labs/oai211_1/oai211_1.mag, drawn by tests/damage_draw.tcl and graded by
# `dulab grade`. Format: tests/cases/README.md. Coordinates are the generated layout's (tcl/gen.tcl,
# i8-g 9a92697, order A1 A2 B1 C1: gates at x 0.395, 0.835, 1.37, 1.89; nfet row
# n1-A1-VGND-A2-n1-B1-n2-C1-Y, the two n1 columns joined on met1, Y climbing at the right end).
# FAILS is the exact set of report rows that must fail; every other row must pass.

case spacing_cut ci:spacing_cut {drc_magic drc_klayout spacing} \
    "C1's li1 pad reaches 0.125 um from Y's climb on its right: li.3 asks 0.17, and the course's 0.19" {
    paint_um locali 2.19 1.075 2.255 1.245
}
case contact_removed ci:only_contact_removed {lvs sim} \
    "the only contact of A2's poly pad, poly and li1 left whole: pin A2 no longer reaches gate A2,
     whose gates float" {
    erase_um polycont 0.9 1.075 1.07 1.245
    paint_um poly 0.9 1.075 1.07 1.245
    paint_um locali 0.9 1.075 1.07 1.245
}
case inputs_swapped ci:inputs_swapped {lvs sim} \
    "pins A1 and B1 trade labels: the cell computes !((B1 | A2) & A1 & C1), which differs at A1=0,
     A2=B1=C1=1; netgen cannot match the pins, the truth table fails. Shapes and tracks stay" {
    swap_labels A1 B1
}
case one_contact_less planted:one_contact_less {contacts} \
    "the upper of VGND's two nfet contacts (the column between A1 and A2, under the n1 met1 bar),
     diffusion and li1 left whole: LVS still matches, one yield point lost" {
    erase_um ndiffc 0.615 0.635 0.785 0.805
    paint_um ndiff 0.615 0.635 0.785 0.805
    paint_um locali 0.615 0.635 0.785 0.805
}
case poly_relaxed planted:poly_relaxed {spacing} \
    "A2's pad grows 0.02 to the right, 0.23 um from gate B1: legal for poly.2 (0.21), under the
     course's 0.25" {
    paint_um poly 1.12 0.995 1.14 1.325
}
