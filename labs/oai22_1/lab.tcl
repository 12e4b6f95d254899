# oai22_1: what the lab is, read by every part of dulab.
# The mission's series-parallel form of f = a.c + a.d + b.c + b.d = (a+b)(c+d), inverted, with
# a, b = A1, A2 and c, d = B1, B2: pull-down (A1 || A2) in series with (B1 || B2), pull-up its
# dual, A1-A2 in parallel with B1-B2.
set lab(cell)     oai22_1
set lab(inputs)   {A1 A2 B1 B2}
set lab(outputs)  {Y}
# The function as a Verilog expression; the cell's Verilog model is written from it.
set lab(function) {Y = !((A1 | A2) & (B1 | B2))}
# The nearest sky130_fd_sc_hd cell, for the datasheet only.
set lab(kit_cell) sky130_fd_sc_hd__o22ai_1
# Width in unithd sites, the committed .mag's FIXED_BBOX (2.76 um); the grader fails any other width:
# one more than the kit o22ai_1: no zero-break oai22 fits 5 sites with the relaxed spacings (layout.tcl).
set lab(sites)    6
# Sizing: 0.65 um nfets and 1.00 um pfet_01v8_hvt, the sizes of sky130_fd_sc_hd__o22ai_1, so the
# datasheet compares the two at equal devices and the delay difference is the layout's alone.
# 0.65 and 1.00 are the widest single fingers the template allows (see labs/nand2_1/lab.tcl).
# Worst case two nfets in series (0.33 um effective) pull down and two pfets in series (0.50 um)
# pull up; with holes about a third as mobile the rise is the slower edge, as in the kit cell.
# Width: 6 sites (2.76 um), one more than the kit cell. The kit's 5 sites hold its oai22 only
# with single contacts and poly spacings under 0.25; with two contacts on every terminal and
# the relaxed spacings of rules.tcl no zero-break oai22 fits 5 sites (labs/oai22_1/layout.tcl).
