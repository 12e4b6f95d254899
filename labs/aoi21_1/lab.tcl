# aoi21_1: what the lab is, read by every part of dulab.
set lab(cell)     aoi21_1
set lab(inputs)   {A1 A2 B1}
set lab(outputs)  {Y}
# The function as a Verilog expression; the cell's Verilog model is written from it.
set lab(function) {Y = !((A1 & A2) | B1)}
# The nearest sky130_fd_sc_hd cell, for the datasheet only.
set lab(kit_cell) sky130_fd_sc_hd__a21oi_1
# Width in unithd sites, the committed .mag's FIXED_BBOX (2.30 um); the grader fails any other width:
# one more than the kit a21oi_1: A2's poly pad needs the relaxed spacing to A1 and B1 (layout.tcl).
set lab(sites)    5
# Sizing: nfets 0.65 um, pfet_01v8_hvt 1.00 um, the kit a21oi_1's own widths, so the datasheet
# compares two layouts of one sizing. 0.65 is the widest nfet the template allows (0.34 um from the
# hd nwell edge and a legal poly-contact window between the planes, see nand2_1/lab.tcl); 1.00 is
# the pfet the same window leaves below the rail. The worst cases match the kit's: the fall through
# A2-A1 in series (0.33 um effective) and the rise through B1 in series with one A pfet (0.50 um
# of pfet, whose holes are about a third as mobile).
# A2 drives the series nfet next to Y (the kit puts A1 there), so euler.tcl's order A1 A2 B1 has
# Y once per row. The kit's a21oi_1 is 4 sites; this cell needs 5 (see layout.tcl).
