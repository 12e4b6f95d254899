# nor3_1: what the lab is, read by every part of dulab.
set lab(cell)     nor3_1
set lab(inputs)   {A B C}
set lab(outputs)  {Y}
# The function as a Verilog expression; the cell's Verilog model is written from it.
set lab(function) {Y = !(A | B | C)}
# The nearest sky130_fd_sc_hd cell, for the datasheet only.
set lab(kit_cell) sky130_fd_sc_hd__nor3_1
# Width in unithd sites, the committed .mag's FIXED_BBOX (2.30 um); the grader fails any other width:
# one more than the kit nor3_1: the middle input's poly pad 0.25 um from both outer gates puts
# them 0.77 um apart, which with a contact column outside each needs 1.86 um of the 1.84 four
# sites give (tcl/gen.tcl, README's Generated labs).
set lab(sites)    5
# Sizing: three 1.00 um pfet_01v8_hvt in series (0.33 um effective, about 0.11 um of nfet at a
# third of the mobility) against one 0.65 um nfet: the rise is by far the slow edge, as in the kit
# nor3_1, whose widths these are (schematic netlist at tt, 0.12 ns, 5.1 fF: worst rise 0.235 ns,
# worst fall 0.072 ns). Widening the pfets does not fit: 0.65 and 1.00 are the widest
# single fingers the template allows (see labs/nand2_1/lab.tcl and labs/nor2_1/lab.tcl); the
# datasheet therefore compares the same transistors drawn two ways.
# A drives the series pfet next to VPWR and C the one next to Y, as in the kit's nor3_1. The
# common gate order A B C has no break: the pfets' chain in that order, the parallel nfets sharing
# Y and VGND.
