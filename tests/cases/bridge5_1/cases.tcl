# bridge5_1: damaged copies of labs/bridge5_1/bridge5_1.mag, drawn by tests/damage_draw.tcl and
# graded by `dulab grade`. Format: tests/cases/README.md. Coordinates are the reference's
# (labs/bridge5_1/layout.tcl). FAILS is the exact set of report rows that must fail; every other
# row must pass.

case bridge_device_removed planted:bridge_device_removed {lvs devices sim} \
    "the bridge device C's nfet removed, as a student who dropped it would: its gate, its poly in
     the nfet row and the diffusion under it are gone, leaving 0.27 of diff/tap.3 spacing between
     n2's and n1's contacts, so DRC stays clean. The pull-down is now A.B + D.E: with A C E or
     B C D high and the rest low neither plane conducts and Y floats, so the truth table fails;
     netgen finds 12 nfets and pfets against 13 and a different circuit. The n1 contacts keep their
     own diffusion (no gate: no island for the break count), so euler and the yield rows pass" {
    erase_um scnmos 1.78 0.235 1.93 0.885
    erase_um poly 1.78 0.105 1.93 0.995
    erase_um ndiff 1.765 0.235 2.035 0.885
}
case added_break planted:added_break {template euler} \
    "B's nfet moved onto its own diffusion, as a student who broke the nfet row between A and B
     would draw it: the cell grows to 11 sites (box, rails, straps, wells and hints widened with
     it), the second island ends 0.04 past n1's contacts and the third starts 0.27 on with its own
     two n1 contacts, joined to the first by li1, then B's new gate and two VGND contacts. B's pad
     drops a poly bar to the new gate. Connectivity is the reference's, so LVS, the simulation and
     the yield counts pass; the nfet row has two breaks where the Euler minimum is one, and 11 sites
     are not the lab's 10 (template.width)" {
    property FIXED_BBOX 0 0 506 272
    property MASKHINTS_NSDM 0 -19 506 101.5
    property MASKHINTS_PSDM 0 135.5 506 291
    property MASKHINTS_HVTP 0 125 506 272
    property MASKHINTS_NPC 0 97.5 506 134.5
    paint_um metal1 4.60 -0.24 5.06 0.24
    paint_um metal1 4.60 2.48 5.06 2.96
    paint_um locali 4.60 -0.085 5.06 0.085
    paint_um locali 4.60 2.635 5.06 2.805
    paint_um viali 4.745 -0.085 4.915 0.085
    paint_um viali 4.745 2.635 4.915 2.805
    paint_um nwell 4.60 1.305 5.25 2.91
    paint_um pwell 4.60 0 5.06 1.305
    # B's old nfet: its gate, the poly below its pad, the diffusion from n1's contacts on, and
    # the VGND contacts with their li1 (the rail strap kept).
    erase_um scnmos 3.99 0.235 4.14 0.885
    erase_um poly 3.99 0.105 4.14 0.995
    erase_um ndiff 3.845 0.235 4.415 0.885
    erase_um ndiffc 4.205 0.295 4.375 0.805
    erase_um locali 4.205 0.085 4.375 0.885
    # The third island: n1 | B | VGND.
    paint_um ndiff 4.115 0.235 4.805 0.885
    paint_um scnmos 4.38 0.235 4.53 0.885
    paint_um poly 4.38 0.105 4.53 0.235
    paint_um poly 4.38 0.885 4.53 1.145
    paint_um poly 4.13 0.995 4.53 1.145
    paint_um ndiffc 4.155 0.295 4.325 0.465
    paint_um ndiffc 4.155 0.635 4.325 0.805
    paint_um locali 3.635 0.295 4.405 0.465
    paint_um locali 4.155 0.295 4.325 0.885
    paint_um ndiffc 4.595 0.295 4.765 0.465
    paint_um ndiffc 4.595 0.635 4.765 0.805
    paint_um locali 4.595 0.085 4.765 0.885
}
case one_contact_less planted:one_contact_less {contacts} \
    "the upper of the first VGND terminal's two nfet contacts, diffusion and li1 left whole: LVS
     still matches, one yield point lost" {
    erase_um ndiffc 1.115 0.635 1.285 0.805
    paint_um ndiff 1.115 0.635 1.285 0.805
    paint_um locali 1.115 0.635 1.285 0.805
}
case poly_relaxed planted:poly_relaxed {spacing} \
    "C's right pad grows 0.06 to the left, 0.23 from the second E gate: legal for poly.2 (0.21),
     under the course's 0.25" {
    paint_um poly 1.72 0.995 1.78 1.325
}
case spacing_cut ci:spacing_cut {drc_magic drc_klayout spacing} \
    "A's li1 pad reaches 0.16 um from D's: li.3 asks 0.17, and the course's 0.19" {
    paint_um locali 2.96 1.075 3.25 1.245
}
case contact_removed ci:only_contact_removed {lvs sim} \
    "the only contact of A's poly pad, poly and li1 left whole: pin A no longer reaches gate A" {
    erase_um polycont 3.33 1.075 3.50 1.245
    paint_um poly 3.33 1.075 3.50 1.245
    paint_um locali 3.33 1.075 3.50 1.245
}
case inputs_swapped ci:inputs_swapped {lvs sim} \
    "A and C trade pin labels: the cell now computes !(C.B + C.A.E + D.E + B.A.D), another
     function (A=B=1, C=D=E=0 gives 1 where the lab wants 0). Every shape is the reference's, so
     only netgen's pin matching and the truth table see it" {
    swap_labels A C
}
