# nor2_1: what the lab is, read by every part of dulab.
set lab(cell)     nor2_1
set lab(inputs)   {A B}
set lab(outputs)  {Y}
# The function as a Verilog expression; the cell's Verilog model is written from it.
set lab(function) {Y = !(A | B)}
# The nearest sky130_fd_sc_hd cell, for the datasheet only.
set lab(kit_cell) sky130_fd_sc_hd__nor2_1
# Width in unithd sites, the committed .mag's FIXED_BBOX (1.84 um); the grader fails any other width:
# one more than the kit nor2_1: three contacted nfet terminals with two contacts each (layout.tcl).
set lab(sites)    4
# Sizing: two 0.65 um nfets in parallel against two 1.00 um pfet_01v8_hvt in series (0.50 um
# effective). The series pfets make the rise the slow edge, and widening them does not fit: 0.65 and
# 1.00 are the widest single fingers the template allows (a poly-contact window 0.19 um from ndiff and
# 0.235 um from pdiff, licon.14, licon.9 + psdm.5a, between diffusions held by the hd nwell edge).
# They are the kit nor2_1's own widths, so the datasheet compares the same transistors in another
# drawing. That drawing is 4 sites, one more than the kit's: two contacts on each of the three nfet
# terminals with the course's 0.19 um li1 margin (to each other and to the rail straps) need 1.40 um,
# and 3 sites give 1.38 (the reasons are in layout.tcl). The area is 4/3 of the kit's.
