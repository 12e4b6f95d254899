# aoi21_1 reference layout, drawn on the dulab template (5 sites; the kit's a21oi_1 has 4).
# Run by `make` in Magic: DULAB_OUT names the folder the .mag is written to.
#
# Gate order A1 A2 B1 (euler.tcl's common order), no diffusion break in either row:
#   nfet  VGND | A1 | n0 | A2 | Y    | B1 | VGND
#   pfet  n1   | A1 | VPWR | A2 | n1 | B1 | Y
#
# Why 5 sites: every poly contact has to sit in y 1.075..1.245 (licon.14 from the nfet, licon.9
# from the PSDM hint), so A2's pad lies level with the A1 and B1 gate poly on either side. A pad is
# 0.27 wide (licon.8) and has to stay 0.25 from both (rules.tcl poly_space_relaxed), so A1's and
# B1's gates must be at least 0.92 apart (left edge to left edge). In 4 sites, with a contact
# column at each end, they can be 0.90 apart at most.
#
# Columns, left to right: A1 pad | VGND (n) / n1 (p) | gate A1 | n0 / VPWR | gate A2 + A2 pad |
# Y / n1 | gate B1 | VGND (n) / Y (p) | B1 pad. n1 joins its two pfet terminals under VPWR's
# contacts; Y climbs from the nfet between the A2 and B1 pads. B1's pad sits beyond Y's climb,
# with its poly running under Y's li1.
source [file join [file dirname [info script]] .. .. tcl cellgen.tcl]
namespace import cellgen::*

begin aoi21_1 5 $::env(DULAB_OUT)
rails
wells

set gates {0.40 0.85 1.32}
# The nfet row runs on past B1 so that VGND's contacts clear Y's climb; the pfet row ends at Y.
diff_row ndiff scnmos    0.135 2.065 0.235 0.885 $gates  ;# W 0.65
diff_row pdiff scpmoshvt 0.135 1.755 1.485 2.485 $gates  ;# W 1.00

# Poly: gates run 0.13 past each diffusion, to 0.105 from the cell edge.
foreach g $gates {
    set g2 [expr {$g + 0.15}]
    rect poly $g 0.105 $g2 0.235
    rect poly $g 0.885 $g2 1.485
    rect poly $g 2.485 $g2 2.615
}
# Pads: 0.05 of poly beside each contact and 0.08 above and below (licon.8, licon.8a).
rect poly 0.105 0.995 0.55 1.325     ;# A1, out to the left edge
rect polycont 0.155 1.075 0.325 1.245
rect poly 0.80 0.995 1.07 1.325      ;# A2, 0.25 from gate A1 and from gate B1
rect polycont 0.85 1.075 1.02 1.245
rect poly 1.32 0.995 2.135 1.325     ;# B1, under Y's li1 to the right
rect polycont 1.915 1.075 2.085 1.245

# Diffusion contacts: two on every terminal that takes one (n0 joins A1 and A2 in the diffusion).
# Cuts at a row end keep 0.06 of diffusion above or beside them (licon.5c).
cuts ndiffc 0.175 {0.295 0.635}        ;# VGND left
cuts ndiffc 1.055 {0.275 0.615}        ;# Y: the lower cut 0.19 above VGND's li1 strap
cuts ndiffc 1.835 {0.275 0.615}        ;# VGND right
cuts pdiffc 0.175 {1.595 1.935}        ;# n1 left
cuts pdiffc 0.615 {1.935 2.275}        ;# VPWR, above n1's strap
cuts pdiffc 1.055 {1.595 1.935}        ;# n1 right
cuts pdiffc 1.525 {1.545 1.885}        ;# Y

# li1. Each contact has 0.08 of li1 on two opposite sides (li.5); where a column cannot take it
# above and below, the li1 widens sideways instead.
rect locali 0.175 -0.085 0.345 0.805   ;# VGND left
rect locali 0.095 0.635 0.425 0.805    ;#   upper cut, widened so A1's pad stays 0.19 away
rect locali 1.835 -0.085 2.005 0.865   ;# VGND right
rect locali 0.975 0.275 1.305 0.445    ;# Y lower cut, widened: its bottom is 0.19 above the strap
rect locali 1.055 0.275 1.225 0.785    ;# Y at the nfet
rect locali 0.975 0.615 1.645 0.785    ;# Y across gate B1, under the pads
rect locali 1.475 0.615 1.645 1.600    ;# Y up between the A2 and B1 pads
rect locali 1.525 1.465 1.695 2.135    ;# Y at the pfet
rect locali 0.175 1.515 0.345 2.185    ;# n1 left
rect locali 0.175 1.515 1.225 1.685    ;# n1 under VPWR's contacts
rect locali 1.055 1.515 1.225 2.185    ;# n1 right
rect locali 0.615 1.935 0.785 2.805    ;# VPWR
rect locali 0.535 1.935 0.865 2.105    ;#   lower cut, widened: the column starts 0.25 above n1
rect locali 0.155 0.995 0.325 1.325    ;# A1
rect locali 0.85 0.995 1.02 1.325      ;# A2
rect locali 0.605 1.075 1.02 1.245     ;#   out to the li1 track at x 0.69
rect locali 1.835 1.075 2.165 1.245    ;# B1

pin A1   locali 0.155 0.995 0.325 1.325    input  signal
pin A2   locali 0.605 1.075 1.02 1.245     input  signal
pin B1   locali 1.835 1.075 2.165 1.245    input  signal
pin Y    locali 1.475 0.615 1.645 1.600    output signal
pin VPWR metal1 0 2.48 2.30 2.96           inout  power
pin VGND metal1 0 -0.24 2.30 0.24          inout  ground
pin VPB  nwell  0.1 2.3 0.4 2.6            inout  power
pin VNB  pwell  0.1 0.1 0.4 0.4            inout  ground

# Implant edges as the hd cells and the tap cell have them (see nand2_1/layout.tcl).
finish {NSDM -0.19 1.015  PSDM 1.355 2.91  HVTP 1.25 2.72  NPC 0.975 1.345}
quit -noprompt
