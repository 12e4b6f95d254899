# nand3_1: what the lab is, read by every part of dulab.
set lab(cell)     nand3_1
set lab(inputs)   {A B C}
set lab(outputs)  {Y}
# The function as a Verilog expression; the cell's Verilog model is written from it.
set lab(function) {Y = !(A & B & C)}
# The nearest sky130_fd_sc_hd cell, for the datasheet only.
set lab(kit_cell) sky130_fd_sc_hd__nand3_1
# Width in unithd sites, the committed .mag's FIXED_BBOX (2.30 um); the grader fails any other width:
# one more than the kit nand3_1: the middle input's poly pad 0.25 um from both outer gates puts
# them 0.77 um apart, which with a contact column outside each needs 1.86 um of the 1.84 four
# sites give (tcl/gen.tcl, README's Generated labs).
set lab(sites)    5
# Sizing: three 0.65 um nfets in series (0.22 um effective) against one 1.00 um pfet_01v8_hvt,
# the kit nand3_1's own widths, so the datasheet compares two layouts of one sizing. 0.65 and 1.00
# are the widest single fingers the template allows (see labs/nand2_1/lab.tcl). The schematic's
# netlist at tt, on the Liberty point sim.tcl measures (0.12 ns, 3.3 fF): worst rise 0.110 ns (C),
# worst fall 0.082 ns (B). The rise through one pfet (holes about a third as mobile) is still the
# slower edge against the three-high nfet stack, and it drives the drains of three parallel pfets.
# A drives the series nfet next to Y, as in the kit's nand3_1 (the last input to arrive should be
# the one nearest the output). Any order of a single series stack has euler.tcl's common gate
# order A B C with no break: the nfets' chain in that order, the parallel pfets sharing Y and VPWR.
