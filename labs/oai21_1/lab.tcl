# oai21_1: what the lab is, read by every part of dulab.
set lab(cell)     oai21_1
set lab(inputs)   {A1 A2 B1}
set lab(outputs)  {Y}
# The function as a Verilog expression; the cell's Verilog model is written from it.
set lab(function) {Y = !((A1 | A2) & B1)}
# The nearest sky130_fd_sc_hd cell, for the datasheet only.
set lab(kit_cell) sky130_fd_sc_hd__o21ai_1
# Width in unithd sites, the committed .mag's FIXED_BBOX (2.30 um); the grader fails any other width:
# one more than the kit o21ai_1: the middle input's poly pad 0.25 um from both outer gates puts
# them 0.77 um apart, which with a contact column outside each needs 1.86 um of the 1.84 four
# sites give (tcl/gen.tcl, README's Generated labs).
set lab(sites)    5
# Sizing: 0.65 um nfets and 1.00 um pfet_01v8_hvt, the widest single fingers the template allows
# (see labs/nand2_1/lab.tcl), one width per plane as in the other labs. The kit o21ai_1 draws B1's
# pfet at 0.70 um (it is alone in its branch, so the rise through it is already fast) and every
# other device at these widths; a 1.00 um B1 costs no area here (the pfet row is 1.00 high either
# way) and adds a little input capacitance on B1. Worst cases: the fall through B1 and one A nfet
# in series (0.33 um effective), the rise through A1-A2 in series (0.50 um of pfet), the slow edge
# (schematic netlist at tt, 0.12 ns, 6.3 fF: worst rise 0.202 ns from A1, worst fall 0.095 ns).
# B1 is the series nfet next to Y and the A pair sits on VGND, as in the kit; A1 drives the pfet
# on VPWR and A2 the one on Y, as in the kit. euler.tcl's common order A1 A2 B1 needs no break:
# n1 A1 VGND A2 n1 B1 Y below, VPWR A1 p1 A2 Y B1 VPWR above.
