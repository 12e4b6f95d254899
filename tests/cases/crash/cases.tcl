# Layouts on which Magic itself has crashed, for tests/66_crash.test.tcl. Same format as
# tests/cases/<lab>/cases.tcl (drawn by tests/damage_draw.tcl with DULAB_CASES naming this file);
# FAILS is the exact set of report rows that must fail.
case rails_shorted crash:extresist {drc_magic drc_klayout lvs sim} \
    "nand2_1 with an li1 strip up its left edge from the VGND strap to the VPWR strap, across B's
     pad: VGND, VPWR and B are one net. Magic 8.3.629's extresist crashes with a segmentation fault
     on it; the grade must still be whole, and the sim row must say that Magic crashed while
     extracting R and C and name the shorted ports. The strip is 0.17 from B's and Y's li1
     (drc), LVS sees the short, and the template, device count and planes are untouched" {
    paint_um locali 0.0 0.0 0.17 2.72
}
