# nor2_1 reference layout, drawn on the dulab template (3 sites), nand2_1's dual.
# Run by `make` in Magic: DULAB_OUT names the folder the .mag is written to.
# Columns, left to right: VGND/VPWR contacts | gate A | Y (nfet) / n1 (pfet) | gate B | VGND / Y.
# A's pfet sits on VPWR and B's on Y, as in the schematic (MPA VPWR-n1, MPB n1-Y), so LVS pairs
# the series stack without a permutation. n1 needs no contact: it only joins the two pfets.
#
# Three contacted nfet terminals share 1.38 um, so every li1 shape near them is held to its contact's
# width and gets li.5's 0.08 um enclosure above and below (a 0.33 um wide enclosure would stand
# 0.17-0.18 um from the next column, under the course's 0.19). Below Y's nfet contacts that enclosure
# reaches 0.17 um from the VGND li1 strap, so the strap is opened under Y (after `rails` below);
# VGND still reaches met1 through the strap's two outer mcons.
source [file join [file dirname [info script]] .. .. tcl cellgen.tcl]
namespace import cellgen::*

begin nor2_1 3 $::env(DULAB_OUT)
rails
# The strap's middle mcon and 0.35 um of li1 out from it: Y's li1 (from y 0.255) then stands
# 0.19 um from each strap end, corner to corner.
# Erasing the mcon takes its met1 too: the rail is painted whole again.
box values 0.515um -0.085um 0.865um 0.085um
erase viali
erase locali
paint metal1
wells

set gates {0.40 0.83}
diff_row ndiff scnmos    0.135 1.245 0.235 0.885 $gates  ;# W 0.65
diff_row pdiff scpmoshvt 0.135 1.245 1.485 2.485 $gates  ;# W 1.00

# Poly: gates run 0.13 past each diffusion, to 0.105 from the cell edge.
foreach g $gates {
    set g2 [expr {$g + 0.15}]
    rect poly $g 0.105 $g2 0.235
    rect poly $g 0.885 $g2 1.485
    rect poly $g 2.485 $g2 2.615
}
# Pads in the window between the planes. Their li1 is 0.17 tall (enclosed left and right), so the
# nfet li1 below may rise to 0.885 and the pfet li1 above start at 1.435.
rect poly 0.115 0.995 0.42 1.325   ;# A pad
rect polycont 0.165 1.075 0.335 1.245
rect poly 0.98 0.995 1.265 1.325   ;# B pad, 0.115 from the right edge
rect polycont 1.045 1.075 1.215 1.245

# Diffusion contacts: two on every nfet terminal, three on each contacted pfet terminal.
cuts ndiffc 0.175 {0.295 0.635}        ;# VGND
cuts ndiffc 0.605 {0.335 0.675}        ;# Y, raised to the diffusion's top enclosure
cuts ndiffc 1.035 {0.295 0.635}        ;# VGND
cuts pdiffc 0.175 {1.545 1.885 2.225}  ;# VPWR
cuts pdiffc 1.035 {1.545 1.885 2.225}  ;# Y

# li1. Between the pads the row is pad 0.33 | 0.19 | Y 0.17 | 0.19 | pad 0.33, 0.085 from each edge.
rect locali 0.175 -0.085 0.345 0.885   ;# VGND left
rect locali 1.035 -0.085 1.205 0.885   ;# VGND right
rect locali 0.605 0.255 0.775 1.605    ;# Y up from the nfets between the pads
rect locali 0.605 1.435 1.285 1.605    ;# Y over gate B
rect locali 0.955 1.435 1.285 2.395    ;# Y at the pfet, enclosed left and right
rect locali 0.175 1.465 0.345 2.805    ;# VPWR
rect locali 0.085 1.075 0.415 1.245    ;# A
rect locali 0.965 1.075 1.295 1.245    ;# B

pin A    locali 0.085 1.075 0.415 1.245    input  signal
pin B    locali 0.965 1.075 1.295 1.245    input  signal
pin Y    locali 0.605 0.255 0.775 1.435    output signal
pin VPWR metal1 0 2.48 1.38 2.96           inout  power
pin VGND metal1 0 -0.24 1.38 0.24          inout  ground
pin VPB  nwell  0.1 2.3 0.4 2.6            inout  power
pin VNB  pwell  0.1 0.1 0.4 0.4            inout  ground

# Implant edges as the hd cells and the tap cell have them, so abutted neighbours merge.
finish {NSDM -0.19 1.015  PSDM 1.355 2.91  HVTP 1.25 2.72  NPC 0.975 1.345}
quit -noprompt
