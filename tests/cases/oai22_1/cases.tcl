# oai22_1: damaged copies of labs/oai22_1/oai22_1.mag, drawn by tests/damage_draw.tcl and graded by
# `dulab grade`. Format: tests/cases/README.md. Coordinates are the reference's (labs/oai22_1/layout.tcl).
# FAILS is the exact set of report rows that must fail; every other row must pass.

case spacing_cut ci:spacing_cut {drc_magic drc_klayout spacing} \
    "A1's li1 pad reaches 0.155 um from Y's drop: li.3 asks 0.17, and the course's 0.19" {
    paint_um locali 0.425 1.075 0.46 1.245
}
case contact_removed ci:only_contact_removed {lvs sim} \
    "the only contact of A2's poly pad, poly and li1 left whole: pin A2 no longer reaches gates A2,
     which float, so netgen finds A2 unconnected and the truth table goes wrong" {
    erase_um polycont 0.975 1.075 1.145 1.245
    paint_um poly 0.975 1.075 1.145 1.245
    paint_um locali 0.975 1.075 1.145 1.245
}
case inputs_swapped ci:inputs_swapped {lvs sim} \
    "pins A1 and B1 trade labels: the cell computes !((B1 | A2) & (A1 | B2)), which differs at
     A1=A2=1, B1=B2=0; netgen cannot match the pins, the truth table fails. Shapes and tracks stay" {
    swap_labels A1 B1
}
case one_contact_less planted:one_contact_less {contacts} \
    "the lower of the two contacts on the left n1 piece (the upper one carries the met1 bar's
     via): the piece still joins n1, LVS still matches, one yield point lost" {
    erase_um ndiffc 0.175 0.295 0.345 0.465
    paint_um ndiff 0.175 0.295 0.345 0.465
    paint_um locali 0.175 0.295 0.345 0.465
}
case poly_relaxed planted:poly_relaxed {spacing} \
    "A2's pad grows to 0.23 um from B2's pad and gate: legal for poly.2 (0.21), under the course's 0.25" {
    paint_um poly 1.195 0.995 1.215 1.325
}
