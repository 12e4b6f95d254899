# oai211_1: what the lab is, read by every part of dulab.
set lab(cell)     oai211_1
set lab(inputs)   {A1 A2 B1 C1}
set lab(outputs)  {Y}
# The function as a Verilog expression; the cell's Verilog model is written from it.
set lab(function) {Y = !((A1 | A2) & B1 & C1)}
# The nearest sky130_fd_sc_hd cell, for the datasheet only.
set lab(kit_cell) sky130_fd_sc_hd__o211ai_1
# Width in unithd sites, the committed .mag's FIXED_BBOX (2.76 um); the grader fails any other width:
# the kit o211ai_1's width, which tcl/gen.tcl's drawing fits with the course's yield margins.
set lab(sites)    6
# Sizing: 0.65 um nfets and 1.00 um pfet_01v8_hvt, the widest single fingers the template allows
# (see labs/nand2_1/lab.tcl) and the kit o211ai_1's own widths. Worst cases: the fall through three
# nfets in series, one A, B1 and C1 (0.22 um effective), and the rise through A1-A2 in series
# (0.50 um of pfet, about 0.17 um of nfet at a third of the mobility): the rise is the slower edge
# (schematic netlist at tt, 0.12 ns, 6.1 fF: worst rise 0.218 ns from A1, worst fall 0.117 ns from B1).
# C1 is the series nfet next to Y, B1 the middle one and the A pair sits on VGND, as in the kit; A1
# drives the pfet on VPWR and A2 the one on Y. euler.tcl's common order A1 A2 B1 C1 needs no break:
# n1 A1 VGND A2 n1 B1 n2 C1 Y below, VPWR A1 p1 A2 Y B1 VPWR C1 Y above.
