# aoi22_1: what the lab is, read by every part of dulab.
set lab(cell)     aoi22_1
set lab(inputs)   {A1 A2 B1 B2}
set lab(outputs)  {Y}
# The function as a Verilog expression; the cell's Verilog model is written from it.
set lab(function) {Y = !((A1 & A2) | (B1 & B2))}
# The nearest sky130_fd_sc_hd cell, for the datasheet only.
set lab(kit_cell) sky130_fd_sc_hd__a22oi_1
# Width in unithd sites, the committed .mag's FIXED_BBOX (2.76 um); the grader fails any other width:
# the kit a22oi_1's width, which tcl/gen.tcl's drawing fits with the course's yield margins.
set lab(sites)    6
# Sizing: 0.65 um nfets and 1.00 um pfet_01v8_hvt, the widest single fingers the template allows
# (see labs/nand2_1/lab.tcl) and the kit a22oi_1's own widths, so the datasheet compares two layouts
# of one sizing. Worst cases: the fall through two nfets in series (0.33 um effective) and the rise
# through two pfets in series (0.50 um of pfet, whose holes are about a third as mobile): the rise
# is the slower edge, as in the kit cell (schematic netlist at tt, 0.12 ns, 6.7 fF: worst rise
# 0.231 ns from A2, worst fall 0.107 ns from A1).
# A1 and B1 drive the series nfets next to Y, A2 and B2 the ones on VGND, as in the kit. The
# pull-down's two chains make one trail through VGND, so euler.tcl's common order A1 A2 B2 B1
# needs no break: Y A1 n1 A2 VGND B2 n2 B1 Y below, p1 A1 VPWR A2 p1 B2 Y B1 p1 above.
