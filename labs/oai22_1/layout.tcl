# oai22_1 reference layout, drawn on the dulab template (6 sites).
# Run by `make` in Magic: DULAB_OUT names the folder the .mag is written to.
#
# Gate order A1 A2 B2 B1, one of the zero-break orders (euler.tcl prints A1 B1 B2 A2, also zero):
#   nfet  n1 | A1 | Y  | A2 | n1 | B2 | VGND | B1 | n1
#   pfet  VPWR | A1 | p1 | A2 | Y | B2 | p2 | B1 | VPWR
# In every zero-break order the pull-down's shared node n1 (degree 4) lies on three diffusion
# pieces or the output on two, with a node between them that must leave the row: one crossing
# cannot be drawn in li1. This order needs one (n1 over Y, on met1). A1 B1 B2 A2 puts Y at both
# nfet ends and p1 at both pfet ends and needs two (n1 over VGND's column, where the pads are,
# and Y's left end past p1's route), so this one is drawn.
#
# Why 6 sites and not the kit's 5: with the yield rules no zero-break oai22 fits in 2.30 um.
#  - Pads: the four poly pads share one band (polycont 0.19 above ndiff, 0.235 below pdiff
#    leaves 0.005 of play), every gate crosses it, and a pad is 0.12 wider than its gate. Outer
#    pads can reach outwards; the three gaps between the gates still need 3 x 0.25 + 2 x 0.12 =
#    0.99 um of poly spacing, and the nfet row's five contact columns leave 0.91 (gates from
#    0.395 to 1.905). The kit cell has 0.21-0.225 um between its pads and the next gates.
#  - Contacts: a non-VGND nfet terminal with two cuts has its lower cut at y <= 0.335 (diffusion
#    top 0.885, licon.5a), so li1 cannot enclose it by 0.08 below and stay 0.19 from the VGND
#    li1 strap (0.085 + 0.19 + 0.08 = 0.355): li.5 must then be met left and right, a 0.33 um
#    band, and two such columns side by side need a 0.52 pitch. Every zero-break nfet row has
#    two such pairs (n1 Y n1 VGND n1, Y n1 VGND n1 Y or VGND n1 Y n1 VGND): the five columns
#    then end at 2.055 where 5 sites allow 1.955.
#
# Delay. The slow arcs are B1 and B2 rising (the pull-down's ground-side pair) with A1 = A2 = 1:
# as Y rises it also charges n1 through both A nfets, so the pull-up carries Y, p2 and n1. The A
# arcs find n1 held at VGND by a B nfet and are about 0.05 ns faster, as the kit's o22ai_1 is
# unbalanced the other way (its B pair sits next to Y, so its A arcs are the slow ones).
# Measured on this drawing's extraction at the documented point (tt, B1->Y rise 0.265 ns), each
# term set to zero in the netlist: n1's wiring is worth 9 ps, n1's junctions 9.5 ps, Y's wiring
# 10.5 ps, p2's wiring 0.3 ps; B1's VPWR source resistance (three pdiff contacts at 585 ohm each
# plus li1, 240 ohm) costs 5.5 ps against 24 ohm. So the drawing keeps n1 and Y small:
#  - Contact columns at 0.52 pitch with each gate 0.05 from the n1 contact beside it: n1's pieces
#    are 0.26 | 0.27 | 0.26 wide, the spare width going to Y's nfet piece and to VGND's.
#  - n1's end columns and Y's nfet column enclose only the lower cut left and right (where the
#    VGND strap is near) and the upper cut above and below, so their li1 is 0.17 wide from
#    y 0.465 up; Y's upper cut sits 0.08 left of its lower one, which puts Y's drop on it.
#    A1's and B1's pad li1 are enclosed left and right (0.19 above those columns).
#  - n1's met1 bar is 0.14 tall (0.23 on the contacts) at y 0.695-0.835, clear of the rail.
#  - Y's pfet terminal has two cuts at the bottom of the diffusion, its li1 ending at 2.035,
#    away from the VPWR rail (a third cut near the rail is 1 ps slower); Y's pin is there.
#  - B1's pfet gate stands 0.10 left of its nfet gate, both joined by B1's pad: p2 is 0.37 wide
#    and B1's VPWR piece 0.51, its li1 0.58 wide to the strap.
# Y's drop fixes the pad row: A2's contact 0.19 right of it, then pads 0.25 apart, so B1's pad
# starts at 1.965 and B1's VPWR piece cannot hold a second column of cuts (0.60 needed).
source [file join [file dirname [info script]] .. .. tcl cellgen.tcl]
namespace import cellgen::*

begin oai22_1 6 $::env(DULAB_OUT)
rails
wells

set gn {0.395 1.025 1.445 2.065}            ;# A1 A2 B2 B1 over the nfets
set gp {0.395 1.025 1.445 1.965}            ;# and over the pfets (B1 0.10 to the left)
diff_row ndiff scnmos    0.135 2.475 0.235 0.885 $gn  ;# W 0.65
diff_row pdiff scpmoshvt 0.135 2.625 1.485 2.485 $gp  ;# W 1.00

# Poly: gates run 0.13 past each diffusion, to 0.105 from the cell edge, and into their pads.
foreach g $gn {
    rect poly $g 0.105 [expr {$g + 0.15}] 0.235
    rect poly $g 0.885 [expr {$g + 0.15}] 0.995
}
foreach g $gp {
    rect poly $g 1.325 [expr {$g + 0.15}] 1.485
    rect poly $g 2.485 [expr {$g + 0.15}] 2.615
}
# Pads in the one band the poly contacts fit in, 0.25 apart. A1's reaches out to the left (Y's
# drop passes between A1 and A2), A2's to the left of its gate, B2's to the right; B1's holds
# both of B1's gates.
rect poly 0.125 0.995 0.545 1.325 ; rect polycont 0.175 1.075 0.345 1.245   ;# A1
rect poly 0.925 0.995 1.195 1.325 ; rect polycont 0.975 1.075 1.145 1.245   ;# A2
rect poly 1.445 0.995 1.715 1.325 ; rect polycont 1.495 1.075 1.665 1.245   ;# B2
rect poly 1.965 0.995 2.235 1.325 ; rect polycont 2.015 1.075 2.185 1.245   ;# B1

# Diffusion contacts: two on every nfet terminal and on Y's pfet terminal, three on each VPWR.
cuts ndiffc 0.175 {0.295 0.635}     ;# n1
cuts ndiffc 0.695 {0.295}           ;# Y, lower
cuts ndiffc 0.615 {0.635}           ;# Y, upper, under the drop
cuts ndiffc 1.225 {0.295 0.635}     ;# n1
cuts ndiffc 1.825 {0.275 0.615}     ;# VGND
cuts ndiffc 2.265 {0.295 0.635}     ;# n1
cuts pdiffc 0.175 {1.545 1.885 2.225}   ;# VPWR
cuts pdiffc 1.225 {1.525 1.865}         ;# Y
cuts pdiffc 2.165 {1.545 1.885 2.225}   ;# VPWR

# li1, 0.19 apart and from the straps.
rect locali 0.095 0.295 0.425 0.465 ; rect locali 0.175 0.465 0.345 0.885   ;# n1
rect locali 0.615 0.295 0.945 0.465 ; rect locali 0.615 0.465 0.785 1.685   ;# Y and its drop
rect locali 1.145 0.295 1.475 0.805                                         ;# n1, 0.19 below A2/B2
rect locali 1.825 -0.085 1.995 0.865                                        ;# VGND to the strap
rect locali 2.185 0.295 2.515 0.465 ; rect locali 2.265 0.465 2.435 0.885   ;# n1
rect locali 0.095 1.075 0.425 1.245     ;# A1
rect locali 0.975 0.995 1.155 1.325     ;# A2
rect locali 1.495 0.995 1.665 1.325     ;# B2
rect locali 1.935 1.075 2.265 1.245     ;# B1
rect locali 0.615 1.515 1.475 1.685     ;# Y across gate A2 over the pfet, 0.19 above A2's pad
rect locali 1.145 1.515 1.475 2.035     ;# Y at the pfet
rect locali 0.095 1.545 0.425 2.805     ;# VPWR left
rect locali 2.085 1.545 2.665 2.805     ;# VPWR right

# n1's three pieces on one met1 bar, the only met1 inside the cell: li1 cannot join the left
# piece to the middle one around Y, which leaves the row between them, and a li1 bridge over
# VGND's column would need the band that B2's and B1's pads fill. The bar keeps clear of the
# VGND rail and of every pin's access point (all at y 1.16-1.19).
foreach c {0.175 1.225 2.265} {
    rect viali $c 0.635 [expr {$c + 0.17}] 0.805
    rect metal1 [expr {$c - 0.06}] 0.605 [expr {$c + 0.23}] 0.835
}
rect metal1 0.115 0.695 2.495 0.835

pin A1   locali 0.095 1.075 0.425 1.245    input  signal
pin A2   locali 0.975 0.995 1.155 1.325    input  signal
pin B1   locali 1.935 1.075 2.265 1.245    input  signal
pin B2   locali 1.495 0.995 1.665 1.325    input  signal
pin Y    locali 1.145 1.515 1.475 2.035    output signal
pin VPWR metal1 0 2.48 2.76 2.96           inout  power
pin VGND metal1 0 -0.24 2.76 0.24          inout  ground
pin VPB  nwell  0.1 2.3 0.4 2.6            inout  power
pin VNB  pwell  0.1 0.1 0.4 0.4            inout  ground

# Implant edges as the hd cells and the tap cell have them (see labs/nand2_1/layout.tcl).
finish {NSDM -0.19 1.015  PSDM 1.355 2.91  HVTP 1.25 2.72  NPC 0.975 1.345}
quit -noprompt
