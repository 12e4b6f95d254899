# aoi21_1: damaged copies of labs/aoi21_1/aoi21_1.mag, drawn by tests/damage_draw.tcl and graded by
# `dulab grade`. Format: tests/cases/README.md. Coordinates are the reference's (labs/aoi21_1/layout.tcl).
# FAILS is the exact set of report rows that must fail; every other row must pass.

case inputs_swapped planted:inputs_swapped {lvs sim} \
    "A1 and B1 trade pin labels: the cell now computes !((B1 & A2) | A1). Every shape is the
     reference's, so only the pins netgen matches and the truth table see it" {
    swap_labels A1 B1
}
case inputs_swapped_a2_b1 ci:inputs_swapped {lvs sim} \
    "A2 and B1 trade pin labels (A2 is in the series pair, B1 alone): !((A1 & B1) | A2).
     LVS fails at pin matching and the truth table differs" {
    swap_labels A2 B1
}
case added_break planted:added_break {template euler} \
    "B1's nfet moved onto its own diffusion, as a student who broke the nfet row after Y would
     draw it: the cell grows to 6 sites (box, rails, wells and hints widened with it), the first
     island ends 0.06 past Y's contacts and the second starts 0.27 on with its own two Y contacts
     under Y's li1. B1's poly keeps its pfet gate and drops a new nfet gate from the pad.
     Connectivity is the reference's, so LVS, the simulation and the yield counts pass; the nfet
     row has a break the Euler minimum (0) does not, and 6 sites are not the lab's 5 (template.width)" {
    property FIXED_BBOX 0 0 276 272
    property MASKHINTS_NSDM 0 -19 276 101.5
    property MASKHINTS_PSDM 0 135.5 276 291
    property MASKHINTS_HVTP 0 125 276 272
    property MASKHINTS_NPC 0 97.5 276 134.5
    paint_um metal1 2.30 -0.24 2.76 0.24
    paint_um metal1 2.30 2.48 2.76 2.96
    paint_um locali 2.30 -0.085 2.76 0.085
    paint_um locali 2.30 2.635 2.76 2.805
    paint_um viali 2.445 -0.085 2.615 0.085
    paint_um viali 2.445 2.635 2.615 2.805
    paint_um nwell 2.30 1.305 2.95 2.91
    paint_um pwell 2.30 0 2.76 1.305
    # B1's old nfet gate, its poly down to the pad, its VGND contacts and li1 (the rail strap
    # kept), and the diffusion from the end of the first island on.
    erase_um poly 1.32 0.105 1.47 0.995
    erase_um scnmos 1.32 0.235 1.47 0.885
    erase_um ndiffc 1.835 0.275 2.005 0.785
    erase_um locali 1.835 0.085 2.005 0.865
    erase_um ndiff 1.285 0.235 2.065 0.885
    # The second island: Y | B1 | VGND.
    paint_um ndiff 1.555 0.235 2.275 0.885
    paint_um scnmos 1.82 0.235 1.97 0.885
    paint_um poly 1.82 0.105 1.97 0.235
    paint_um poly 1.82 0.885 1.97 0.995
    paint_um ndiffc 1.595 0.295 1.765 0.465
    paint_um ndiffc 1.595 0.635 1.765 0.805
    paint_um locali 1.515 0.295 1.765 0.885
    paint_um locali 1.765 0.295 1.845 0.465
    paint_um ndiffc 2.045 0.275 2.215 0.445
    paint_um ndiffc 2.045 0.615 2.215 0.785
    paint_um locali 2.045 0.085 2.215 0.865
}
case one_contact_less planted:one_contact_less {contacts} \
    "the upper of VGND's two contacts at the left nfet end, diffusion and li1 left whole: LVS
     still matches, one yield point lost" {
    erase_um ndiffc 0.175 0.635 0.345 0.805
    paint_um ndiff 0.175 0.635 0.345 0.805
    paint_um locali 0.175 0.635 0.345 0.805
}
case poly_relaxed planted:poly_relaxed {spacing} \
    "A2's pad grows 0.02 to the left, 0.23 from gate A1 and A1's pad: legal for poly.2 (0.21),
     under the course's 0.25" {
    paint_um poly 0.78 0.995 0.80 1.325
}
case spacing_cut ci:spacing_cut {drc_magic drc_klayout spacing} \
    "B1's li1 pad reaches 0.125 um from Y's climb between the pads: li.3 asks 0.17, and the
     course's 0.19" {
    paint_um locali 1.77 1.075 1.835 1.245
}
case contact_removed ci:only_contact_removed {lvs sim} \
    "the only contact of A2's poly pad, poly and li1 left whole: pin A2 no longer reaches gate
     A2, whose gates float" {
    erase_um polycont 0.85 1.075 1.02 1.245
    paint_um poly 0.85 1.075 1.02 1.245
    paint_um locali 0.85 1.075 1.02 1.245
}
