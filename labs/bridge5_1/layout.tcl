# bridge5_1 reference layout, drawn on the dulab template (10 sites).
# Run by `make` in Magic: DULAB_OUT names the folder the .mag is written to.
#
# Gate order C E E C D D A B, one of euler.tcl's equal-cost common orders (1 break: pfet row none,
# nfet row one). The pfet row is a single strip; the nfet row is two islands under the columns
# that carry an nfet, with nothing under the first C, the first E and the first D:
#   pfet  p1 | C | p2 | E | Y    | E | p3 | C | p4 | D | Y  | D | p1 | A | VPWR | B | p3
#   nfet                  | VGND | E | n2 | C | n1 || n2 | D | Y  | A | n1   | B | VGND
# This order rather than euler.tcl's own (A B E D C E D C): there the three doubled gates C, D, E
# cross one another and each would need a strap. Here the two Es and the two Ds are neighbours
# joined by poly, and only C's two columns are apart, joined by li1 across the Es.
#
# Why 10 sites, not the 9 that eight pfet columns need (3.9 um):
#   - every nfet terminal takes two contacts (rules.tcl contacts_min), each with li1 0.08 past it on
#     two opposite sides (li.5). Stacked, that li1 runs 0.67 tall, but it has to stay 0.19 (rules.tcl
#     li_space_relaxed) from the VGND strap at y 0.085, which every placed neighbour row draws, and
#     from the pads' li1 at 1.075: 0.61 of room. So the lower contact of each n1, n2 and Y terminal
#     takes its li1 sideways, 0.33 wide, and two such terminals beside the A, C and D nfets are 0.52
#     apart (0.44 beside a VGND terminal) where a bare gate would put them 0.43 apart. With straight
#     gate columns no order of the eight columns then fits in less than 4.22 um, pads aside: more
#     than 9 sites (4.14);
#   - every poly contact of a column with both an nfet and a pfet sits in y 1.075..1.245 (licon.14
#     from the nfet, licon.9 + psdm.5a from the pfet), and a 0.27 pad keeps 0.25 from the next poly
#     of another net (rules.tcl poly_space_relaxed): hence the 0.31 gaps either side of A's pad;
#   - the nfet break between the C and D nfets needs its two contacts 0.52 apart (diff/tap.3 0.27
#     between the diffusions), with the first D's column over the gap.
# B's column stands 0.13 further right than the pitch asks (the cell had 0.18 left over), so that
# A's li1 can reach x 3.77 and a router's mcon on A lands 0.14 clear of Y's met1 drop.
#
# met1: five straps, each for a net that comes up at two places that li1 cannot join because
# another net's li1 lies between them. Over the nfets n1 lands low (mcon at y 0.41) and n2 high
# (0.695); over the pfets Y, p1 and p3 land at three heights (1.465, 1.835, 2.14) on the pfet
# terminals' li1 columns.
source [file join [file dirname [info script]] .. .. tcl cellgen.tcl]
namespace import cellgen::*

begin bridge5_1 10 $::env(DULAB_OUT)
rails
wells

#           C1   E2   E3   C4   D5   D6   A7   B8
set gates {0.40 0.80 1.34 1.78 2.30 2.82 3.34 3.99}
diff_row pdiff scpmoshvt 0.135 4.415 1.485 2.485 $gates              ;# W 1.00
diff_row ndiff scnmos    1.075 2.285 0.235 0.885 {1.34 1.78}         ;# E, C    W 0.65
diff_row ndiff scnmos    2.555 4.415 0.235 0.885 {2.82 3.34 3.99}    ;# D, A, B W 0.65

# Poly: gates run 0.13 past each diffusion, to 0.105 from the cell edge.
foreach g $gates {
    rect poly $g 2.485 [expr {$g + 0.15}] 2.615
}
foreach g {1.34 1.78 2.82 3.34 3.99} {
    set g2 [expr {$g + 0.15}]
    rect poly $g 0.105 $g2 0.235
    rect poly $g 0.885 $g2 1.485
}
# The columns with only a pfet stop at their pad or bar, except the first E, which runs down past
# the empty nfet row to E's pad, 0.125 from the VGND diffusion (poly.4 asks 0.075).
rect poly 0.40 0.995 0.55 1.485     ;# C (pfet only)
rect poly 0.80 0.30 0.95 1.485      ;# E (pfet only), down to E's pad
rect poly 2.30 0.995 2.45 1.485     ;# D (pfet only)
# Pads: 0.05 of poly beside each contact and 0.08 above and below (licon.8, licon.8a), each 0.25
# or more from the next poly of another net.
rect poly 0.28 0.995 0.55 1.325     ;# C: out to the left, 0.25 from the E column
rect polycont 0.33 1.075 0.50 1.245
rect poly 0.80 0.96 1.49 1.11       ;# E bar: joins the two Es, 0.075 above the VGND diffusion
rect poly 0.615 0.30 0.95 0.63      ;# E: below the C strap, where the nfet row is empty
rect polycont 0.665 0.38 0.835 0.55 ;#   0.24 from the VGND diffusion (licon.14 asks 0.19)
rect poly 1.78 0.995 2.05 1.325     ;# C: out to the right, 0.29 from the E column
rect polycont 1.83 1.075 2.00 1.245
rect poly 2.30 0.995 2.97 1.325     ;# D bar: joins the two Ds, contact over the n2/Y terminal
rect polycont 2.55 1.075 2.72 1.245
rect poly 3.28 0.995 3.55 1.325     ;# A: centred, 0.31 from D and from B's pad
rect polycont 3.33 1.075 3.50 1.245
rect poly 3.99 0.995 4.26 1.325     ;# B: out to the right
rect polycont 4.04 1.075 4.21 1.245

# Diffusion contacts: two on every terminal. The lower nfet cut sits 0.06 above the diffusion edge
# and the lower pfet cut 0.06 above its own (licon.5c at the row ends).
foreach x {1.115 1.555 2.075 2.595 3.115 3.635 4.205} { cuts ndiffc $x {0.295 0.635} }
foreach x {0.175 1.035 1.555 2.55 3.115 3.635 4.205} { cuts pdiffc $x {1.545 1.885} }

# li1: nfet terminals. VGND's run down into the strap. The others take their lower contact's li1
# sideways (see the head of this file), 0.21 above the strap and 0.19 from each other.
proc nterm {x} {
    rect locali [expr {$x - 0.08}] 0.295 [expr {$x + 0.25}] 0.465
    rect locali $x 0.295 [expr {$x + 0.17}] 0.885
}
rect locali 1.115 -0.085 1.285 0.885   ;# VGND
nterm 1.555                            ;# n2
nterm 2.075                            ;# n1
nterm 2.595                            ;# n2
nterm 3.115                            ;# Y
nterm 3.635                            ;# n1
rect locali 4.205 -0.085 4.375 0.885   ;# VGND
# li1: pfet terminals; p3's columns reach up to their strap's mcons at y 2.14.
rect locali 0.175 1.465 0.345 2.135    ;# p1
rect locali 1.035 1.465 1.205 2.135    ;# Y
rect locali 1.555 1.465 1.725 2.31     ;# p3
rect locali 2.55 1.465 2.72 2.135      ;# Y
rect locali 3.115 1.465 3.285 2.135    ;# p1
rect locali 3.635 1.465 3.805 2.805    ;# VPWR
rect locali 4.205 1.465 4.375 2.31     ;# p3
# li1 between the rows, 0.19 from the terminals' li1 above and below.
rect locali 0.25 1.075 2.08 1.245      ;# C: joins its two columns across the Es
rect locali 0.665 0.30 0.835 0.63      ;# E
rect locali 2.47 1.075 2.80 1.245      ;# D
rect locali 3.25 1.075 3.77 1.245      ;# A: on to x 3.77, so a router mcon at x 3.68 lands 0.14 clear of Y's drop
rect locali 3.96 1.075 4.40 1.245      ;# B: on over track x 4.37

# met1 straps. Each mcon has 0.03 of met1 above and below and 0.06 beside it (ct.4).
proc strap {args} {
    foreach {x y} $args {
        rect viali $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
        rect metal1 [expr {$x - 0.06}] [expr {$y - 0.03}] [expr {$x + 0.23}] [expr {$y + 0.20}]
    }
}
# n1 (third and sixth nfet terminal): the break, n2's terminal and Y's lie between them.
strap 2.075 0.41  3.635 0.41
rect metal1 2.015 0.38 3.865 0.52
# n2 (second and fourth nfet terminal, either side of n1's): it runs 0.14 above n1's mcon.
strap 1.555 0.695  2.595 0.695
rect metal1 1.495 0.75 2.825 0.89
# Y: its two pfet terminals have p3's between them, and its nfet terminal lies under p1's; the
# strap drops to the nfet terminal 0.14 below p1's landing and 0.145 above n1's strap.
strap 1.035 1.465  2.55 1.465  3.115 0.695
rect metal1 0.975 1.435 3.345 1.575
rect metal1 3.055 0.665 3.345 1.665
# p1 (first and fifth pfet terminal): Y's and p3's terminals lie between them.
strap 0.175 1.835  3.115 1.835
rect metal1 0.115 1.805 3.345 1.945
# p3 (third and last pfet terminal): Y's, p1's and VPWR's lie between them.
strap 1.555 2.14  4.205 2.14
rect metal1 1.495 2.20 4.435 2.34

pin A    locali 3.25 1.075 3.77 1.245      input  signal
pin B    locali 3.96 1.075 4.40 1.245      input  signal
pin C    locali 0.25 1.075 2.08 1.245      input  signal
pin D    locali 2.47 1.075 2.80 1.245      input  signal
pin E    locali 0.665 0.30 0.835 0.63      input  signal
pin Y    locali 1.035 1.465 1.205 2.135    output signal
pin VPWR metal1 0 2.48 4.60 2.96           inout  power
pin VGND metal1 0 -0.24 4.60 0.24          inout  ground
pin VPB  nwell  0.1 2.3 0.4 2.6            inout  power
pin VNB  pwell  0.1 0.1 0.4 0.4            inout  ground

# Implant edges as the hd cells and the tap cell have them (see nand2_1/layout.tcl).
finish {NSDM -0.19 1.015  PSDM 1.355 2.91  HVTP 1.25 2.72  NPC 0.975 1.345}
quit -noprompt
