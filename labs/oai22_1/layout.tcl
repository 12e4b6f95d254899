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
# Contact columns at 0.52 pitch, gates centred 0.10 from each: every li1 band 0.19 from the next.
source [file join [file dirname [info script]] .. .. tcl cellgen.tcl]
namespace import cellgen::*

begin oai22_1 6 $::env(DULAB_OUT)
rails
wells

set cols  {0.175 0.695 1.215 1.735 2.255}   ;# contact columns (left edges)
set gates {0.445 0.965 1.485 2.005}         ;# A1 A2 B2 B1
diff_row ndiff scnmos    0.135 2.465 0.235 0.885 $gates  ;# W 0.65
diff_row pdiff scpmoshvt 0.135 2.465 1.485 2.485 $gates  ;# W 1.00

# Poly: gates run 0.13 past each diffusion, to 0.105 from the cell edge.
foreach g $gates {
    set g2 [expr {$g + 0.15}]
    rect poly $g 0.105 $g2 0.235
    rect poly $g 0.885 $g2 1.485
    rect poly $g 2.485 $g2 2.615
}
# Pads in the one band the poly contacts fit in. A1's pad reaches out to the left (its li1 to
# the 0.23 track) so Y's drop passes between A1 and A2; the others sit on their gate, 0.05 in,
# which leaves their poly 0.25 from the next gate and their li1 on a track.
rect poly 0.225 0.995 0.595 1.325       ;# A1
rect polycont 0.275 1.075 0.445 1.245
foreach g [lrange $gates 1 end] {
    rect poly $g 0.995 [expr {$g + 0.27}] 1.325
    rect polycont [expr {$g + 0.05}] 1.075 [expr {$g + 0.22}] 1.245
}

# Diffusion contacts: two on every nfet terminal, three on every contacted pfet terminal.
foreach c $cols { cuts ndiffc $c {0.295 0.635} }
foreach c [lindex $cols 0] { cuts pdiffc $c {1.545 1.885 2.225} }   ;# VPWR
cuts pdiffc [lindex $cols 2] {1.545 1.885 2.225}                    ;# Y
cuts pdiffc [lindex $cols 4] {1.545 1.885 2.225}                    ;# VPWR

# li1. A lower nfet cut off the VGND net is enclosed left and right (see the top), so those
# columns are 0.33 bands; VGND's column reaches the strap instead.
rect locali 0.095 0.295 0.425 0.805     ;# n1
rect locali 0.615 0.295 0.945 0.805     ;# Y at the nfet
rect locali 1.135 0.295 1.465 0.805     ;# n1
rect locali 1.655 0.295 1.985 0.805     ;# VGND, 0.19 below B2's pad
rect locali 1.735 -0.085 1.905 0.295    ;# VGND to the strap
rect locali 2.175 0.295 2.505 0.805     ;# n1
rect locali 0.645 0.805 0.815 1.715     ;# Y up between A1's and A2's pads
rect locali 0.645 1.545 1.465 1.715     ;# Y across gate A2 over the pfet, 0.22 above A2's pad
rect locali 1.135 1.545 1.465 2.395     ;# Y at the pfet
rect locali 0.095 1.545 0.425 2.805     ;# VPWR left, 0.22 above A1's pad
rect locali 2.175 1.545 2.505 2.805     ;# VPWR right
rect locali 0.195 0.995 0.445 1.325     ;# A1
foreach g [lrange $gates 1 end] {
    rect locali [expr {$g + 0.05}] 0.995 [expr {$g + 0.22}] 1.325   ;# A2 B2 B1
}

# n1's three pieces on one met1 bar, the only met1 inside the cell: li1 cannot join the left
# piece to the middle one around Y, which leaves the row between them, and a li1 bridge over
# VGND's column would need the band that B2's and B1's pads fill. The bar keeps 0.195 from
# the VGND rail and clear of every pin's track point (all at y 1.19).
foreach i {0 2 4} {
    set c [lindex $cols $i]
    rect viali $c 0.465 [expr {$c + 0.17}] 0.635
}
rect metal1 0.115 0.435 2.485 0.665

pin A1   locali 0.195 0.995 0.445 1.325    input  signal
pin A2   locali 1.015 0.995 1.185 1.325    input  signal
pin B1   locali 2.055 0.995 2.225 1.325    input  signal
pin B2   locali 1.535 0.995 1.705 1.325    input  signal
pin Y    locali 0.645 0.805 0.815 1.545    output signal
pin VPWR metal1 0 2.48 2.76 2.96           inout  power
pin VGND metal1 0 -0.24 2.76 0.24          inout  ground
pin VPB  nwell  0.1 2.3 0.4 2.6            inout  power
pin VNB  pwell  0.1 0.1 0.4 0.4            inout  ground

# Implant edges as the hd cells and the tap cell have them (see labs/nand2_1/layout.tcl).
finish {NSDM -0.19 1.015  PSDM 1.355 2.91  HVTP 1.25 2.72  NPC 0.975 1.345}
quit -noprompt
