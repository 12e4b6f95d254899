# aoi211_1: what the lab is, read by every part of dulab.
set lab(cell)     aoi211_1
set lab(inputs)   {A1 A2 B1 C1}
set lab(outputs)  {Y}
# The function as a Verilog expression; the cell's Verilog model is written from it.
set lab(function) {Y = !((A1 & A2) | B1 | C1)}
# The nearest sky130_fd_sc_hd cell, for the datasheet only.
set lab(kit_cell) sky130_fd_sc_hd__a211oi_1
# Width in unithd sites, the committed .mag's FIXED_BBOX (2.76 um); the grader fails any other width:
# the kit a211oi_1's width, which tcl/gen.tcl's drawing fits with the course's yield margins.
set lab(sites)    6
# Sizing: 0.65 um nfets and 1.00 um pfet_01v8_hvt, the widest single fingers the template allows
# (see labs/nand2_1/lab.tcl) and the kit a211oi_1's own widths. Worst cases: the fall through A1-A2
# in series (0.33 um effective) and the rise through three pfets in series, one A, B1 and C1
# (0.33 um of pfet, about 0.11 um of nfet): the rise is much the slower edge, as in the kit cell
# (schematic netlist at tt, 0.12 ns, 4.9 fF: worst rise 0.261 ns from A2, worst fall 0.093 ns).
# A1 drives the series nfet next to Y, as in the kit; in the pull-up the A pair sits on VPWR, then
# B1, then C1 next to Y, as in the kit. euler.tcl's common order A1 A2 B1 C1 needs no break:
# Y A1 n1 A2 VGND B1 Y C1 VGND below, p1 A1 VPWR A2 p1 B1 p2 C1 Y above.
