# Faults at the cell's edges, for tests/67_report (the damaged-copy format of tests/cases/README.md,
# drawn from labs/nand2_1/nand2_1.mag by tests/damage_draw.tcl with DULAB_CASES naming this file).
# FAILS and WHY as in a lab's cases.tcl.

case edge_left ci:edge {drc_magic drc_klayout} \
    "ndiff drawn 0.05 um from the left edge: beside the tap cell's tap in bench_tap diff/tap.3 asks
     0.27 um (inv_1's diffusion in bench_array is far enough)" {
    paint_um ndiff 0.05 0.3 0.2 0.8
}
case edge_right ci:edge {drc_magic drc_klayout} \
    "ndiff drawn 0.05 um from the right edge: 0.10 um from its mirror's in bench_array, and beside
     the tap in bench_tap, where diff/tap.3 asks 0.27 um" {
    paint_um ndiff [expr {$W - 0.2}] 0.3 [expr {$W - 0.05}] 0.8
}
