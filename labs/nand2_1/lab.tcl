# nand2_1: what the lab is, read by every part of dulab.
set lab(cell)     nand2_1
set lab(inputs)   {A B}
set lab(outputs)  {Y}
# The function as a Verilog expression; the cell's Verilog model is written from it.
set lab(function) {Y = !(A & B)}
# The nearest sky130_fd_sc_hd cell, for the datasheet only.
set lab(kit_cell) sky130_fd_sc_hd__nand2_1
# Width in unithd sites, the committed .mag's FIXED_BBOX (1.38 um); the grader fails any other width:
# the kit nand2_1's width; series nfets need no more (layout.tcl).
set lab(sites)    3
# Sizing: two 0.65 um nfets in series (0.33 um effective) against one 1.00 um pfet_01v8_hvt,
# whose hole mobility is about a third of the electrons': the worst-case rise and fall match.
# 0.65 is the widest nfet the template allows: 0.34 um from the hd nwell edge and a poly-contact
# window 0.19 um from ndiff and 0.235 um from pdiff (licon.14, licon.9 + psdm.5a).
