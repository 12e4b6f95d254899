# bridge5_1: what the lab is, read by every part of dulab.
set lab(cell)     bridge5_1
# A five-input cell's single inputs are letters, as nand4's A B C D; C is the bridge device.
set lab(inputs)   {A B C D E}
set lab(outputs)  {Y}
# The function as a Verilog expression; the cell's Verilog model is written from it.
set lab(function) {Y = !((A & B) | (A & C & E) | (D & E) | (B & C & D))}
# The nearest sky130_fd_sc_hd cell, for the datasheet only. No kit cell has this function;
# a221oi_1 is the one with the same shape of problem: five inputs, one inverting stage, five nfets
# in its pull-down and three pfets in series on its longest pull-up path (7 sites, 3.22 um).
set lab(kit_cell) sky130_fd_sc_hd__a221oi_1
# Width in unithd sites, the committed .mag's FIXED_BBOX (4.60 um); the grader fails any other width:
# the kit a221oi_1 is 7: eight gate columns (order C E E C D D A B) and their contacts (layout.tcl).
set lab(sites)    10
#
# Pull-down: the five-nfet bridge, which is not series-parallel. Y -A- n1 -B- VGND and
# Y -D- n2 -E- VGND, with C joining n1 and n2, so the conducting paths are A.B, D.E, A.C.E and
# D.C.B: C serves two of them, which saves the three extra nfets of a series-parallel form such
# as A.(B + C.E) + D.(E + C.B) (eight nfets; bridge5_sp_1 is that comparison).
# Pull-up: drawn as a student derives it, not as the dual. The cuts of the bridge give
# !f = !A.!D + !B.!E + !A.!C.!E + !B.!C.!D, factored !A.(!D + !C.!E) + !B.(!E + !C.!D) and drawn
# series-parallel with eight pfets: VPWR -A- p1, p1 -D- Y, p1 -C- p2 -E- Y; VPWR -B- p3, p3 -E- Y,
# p3 -C- p4 -D- Y. The dual of the bridge would be another five-device bridge, but a student reads a
# pull-up off a sum of products, and the point of the lab is that the two planes need not mirror
# each other: the pull-up is complementary (on exactly when the pull-down is off) without being
# the dual, and the planes differ in size (5 nfets, 8 pfets; euler.tcl reports both).
#
# Sizing: every nfet 0.65 um and every pfet 1.00 um, the widest single fingers the template allows
# (0.65 leaves a legal poly-contact window between the planes, see nand2_1/lab.tcl; 1.00 fills the
# pfet row below the rail), and the kit's a221oi_1's own widths. Both planes have three devices in
# series on their longest paths (A.C.E and D.C.B down, A-C-E and B-C-D up), as a221oi_1's pull-up,
# so each device is made as strong as one finger can be: a second finger would add columns to a
# cell that is already wider than a221oi_1 (10 sites against 7, see layout.tcl).
