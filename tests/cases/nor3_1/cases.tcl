# nor3_1: damaged copies of labs/nor3_1/nor3_1.mag, drawn by tests/damage_draw.tcl and graded by
# `dulab grade`. Format: tests/cases/README.md. Coordinates are the generated layout's (tcl/gen.tcl,
# i8-g 9a92697: gates A B C at x 0.395, 0.835, 1.515; in the nfet row VGND, Y, VGND, Y from left to
# right, the two Y columns joined on li1 by climbs at x 0.605 and 2.005 and a bar above the pads;
# the series pfets VPWR-A-p1-B-p2-C-Y).
# FAILS is the exact set of report rows that must fail; every other row must pass.

case spacing_cut ci:spacing_cut {drc_magic drc_klayout spacing} \
    "C's li1 pad reaches 0.125 um from Y's climb on its right: li.3 asks 0.17, and the course's 0.19" {
    paint_um locali 1.815 1.075 1.88 1.245
}
case contact_removed ci:only_contact_removed {lvs sim} \
    "the only contact of B's poly pad, poly and li1 left whole: pin B no longer reaches gate B,
     whose gates float" {
    erase_um polycont 1.045 1.075 1.215 1.245
    paint_um poly 1.045 1.075 1.215 1.245
    paint_um locali 1.045 1.075 1.215 1.245
}
case inner_node_cut ci:inner_node_cut {drc_magic lvs sim euler} \
    "the diffusion of node p1 between pfets A and B (nor3's inputs are interchangeable in
     function): the stack VPWR-A-p1-B-p2-C-Y is open, so LVS finds p1 unmatched and Y cannot rise
     at A=B=C=0, and the pfet row has a break the Euler minimum (0) does not. Each pfet keeps its
     device, but its diffusion now stops at the gate edge, which Magic's poly.8 flags. The kit's
     KLayout deck has no such check and the 0.29 um gap keeps diff/tap.3's 0.27, so it passes" {
    erase_um pdiff 0.545 1.485 0.835 2.485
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
    paint_um poly 1.265 0.995 1.285 1.325
}
