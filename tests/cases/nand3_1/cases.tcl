# nand3_1: damaged copies of labs/nand3_1/nand3_1.mag, drawn by tests/damage_draw.tcl and graded by
# `dulab grade`. Format: tests/cases/README.md. Coordinates are the generated layout's (tcl/gen.tcl,
# i8-g 9a92697: gates A B C at x 0.395, 0.995, 1.515; Y's contacts at the left end of both rows, its
# climb at x 0.085-0.255 left of A's pad; VGND's contacts at the right end of the nfet row).
# FAILS is the exact set of report rows that must fail; every other row must pass.

case spacing_cut ci:spacing_cut {drc_magic drc_klayout spacing} \
    "A's li1 pad reaches 0.125 um from Y's climb on its left: li.3 asks 0.17, and the course's 0.19" {
    paint_um locali 0.38 1.075 0.445 1.245
}
case contact_removed ci:only_contact_removed {lvs sim} \
    "the only contact of A's poly pad, poly and li1 left whole: pin A no longer reaches gate A,
     whose gates float" {
    erase_um polycont 0.525 1.075 0.695 1.245
    paint_um poly 0.525 1.075 0.695 1.245
    paint_um locali 0.525 1.075 0.695 1.245
}
case inner_node_cut ci:inner_node_cut {drc_magic lvs sim euler} \
    "the diffusion of node n1 between nfets A and B (nand3's inputs are interchangeable in
     function): the stack Y-A-n1-B-n2-C-VGND is open, so LVS finds n1 unmatched and Y stays high at
     A=B=C=1, and the nfet row has a break the Euler minimum (0) does not. Each nfet keeps its device, but its diffusion now stops
     at the gate edge: Magic's poly.7 (0.25 um of diffusion past the gate) and poly.8 flag it. The
     kit's KLayout deck has no such check and the 0.45 um gap keeps diff/tap.3's 0.27, so it passes" {
    erase_um ndiff 0.545 0.235 0.995 0.885
}
case one_contact_less planted:one_contact_less {contacts} \
    "the upper of VGND's two nfet contacts, diffusion and li1 left whole: LVS still matches, one
     yield point lost" {
    erase_um ndiffc 1.715 0.635 1.885 0.805
    paint_um ndiff 1.715 0.635 1.885 0.805
    paint_um locali 1.715 0.635 1.885 0.805
}
case poly_relaxed planted:poly_relaxed {spacing} \
    "A's pad grows 0.02 to the right, 0.23 um from gate B: legal for poly.2 (0.21), under the
     course's 0.25" {
    paint_um poly 0.745 0.995 0.765 1.325
}
