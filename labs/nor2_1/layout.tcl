# nor2_1 reference layout, drawn on the dulab template (4 sites), nand2_1's dual.
# Run by `make` in Magic: DULAB_OUT names the folder the .mag is written to.
# Columns, left to right: VGND/VPWR contacts | gate A | Y (nfet) / n1 (pfet) | gate B | VGND / Y.
# A's pfet sits on VPWR and B's on Y, as in the schematic (MPA VPWR-n1, MPB n1-Y), so LVS pairs
# the series stack without a permutation. n1 needs no contact: it only joins the two pfets.
#
# Why 4 sites and not the kit's 3: the nfet row holds three contacted terminals (VGND | Y | VGND),
# two contacts each, and Y's li1 is a different net from the VGND rail strap that every cell draws
# full width along y 0.085 (the course's 0.19 um li1 margin holds against it).
#  - Y's li1 enclosed above and below (li.5, 0.08) must start at y 0.275, so its upper contact ends
#    at 0.865 and the diffusion must reach 0.905 (licon.5a); the nfet is 0.235..0.885 (W 0.65).
#    Raising the whole row leaves the poly-contact window 0.155 um tall (licon.14 to ndiff 0.19,
#    licon.9 + psdm.5a to pdiff 0.235 from the pfet at the hd nwell edge), too short for a 0.17 cut;
#    raising Y's diffusion alone (a dogbone) stands 0.02 um or less from the gate endcaps (poly.4
#    0.075, which Magic's full deck reports): the gates would need 0.40 um between them, 3 sites
#    leave at most 0.29.
#  - Y's li1 enclosed left and right (0.33 wide) needs 0.19 to each VGND li1 column: a contact
#    pitch of 0.44, so the row is 0.135+0.04+0.17+0.19+0.33+0.19+0.17+0.04+0.135 = 1.40 um > 1.38.
#    The VGND contacts cannot dodge it in height: two cuts fill the diffusion's contactable 0.57.
#  - The other order (Y | VGND | Y) puts Y's two terminals under the pads against the same strap;
#    enclosed left and right they leave the middle VGND li1 a 0.15 um slot, under li.1's 0.17.
# So the drawing needs 1.40 um and takes the 1.84 um of 4 sites. The spare 0.44 um is left empty at
# the right rather than spread: wider columns would only add diffusion to Y or to the rails.
#
# Delay. A->Y rise is the slow arc: A's pfet, on VPWR, charges n1 and Y through B's. Against the kit
# layout's 0.2129 ns (tt, same extraction and bench) the first drawing gave 0.2131; Y is kept small:
#  - the gates stand 0.27 apart (0.05 from Y's nfet contacts), so Y's nfet piece and n1 are 0.27 wide;
#  - Y's lower nfet contact is enclosed left and right, its upper one above and below by Y's 0.17 um
#    drop, so Y's nfet li1 is 0.17 wide from y 0.465 up;
#  - Y's pfet terminal has two contacts at the bottom of the diffusion, its li1 ending at 2.055, away
#    from the VPWR rail (the third contact near the rail cost 1.2 ps), and Y's pin is there, at the
#    pull-up's end of Y.
source [file join [file dirname [info script]] .. .. tcl cellgen.tcl]
namespace import cellgen::*

begin nor2_1 4 $::env(DULAB_OUT)
rails
wells

set gates {0.415 0.835}
diff_row ndiff scnmos    0.135 1.265 0.235 0.885 $gates  ;# W 0.65
diff_row pdiff scpmoshvt 0.135 1.265 1.485 2.485 $gates  ;# W 1.00

# Poly: gates run 0.13 past each diffusion, to 0.105 from the cell edge.
foreach g $gates {
    set g2 [expr {$g + 0.15}]
    rect poly $g 0.105 $g2 0.235
    rect poly $g 0.885 $g2 1.485
    rect poly $g 2.485 $g2 2.615
}
# Pads in the window between the planes (polycont 0.19 from ndiff, 0.24 from pdiff). Their li1 is
# 0.17 tall (enclosed left and right), so the nfet li1 below may rise to 0.885 and the pfet li1
# above start at 1.435. Each pad stands 0.42 from the other gate (relaxed poly 0.25).
rect poly 0.115 0.995 0.415 1.325   ;# A pad
rect polycont 0.165 1.075 0.335 1.245
rect poly 0.985 0.995 1.305 1.325   ;# B pad
rect polycont 1.055 1.075 1.225 1.245

# Diffusion contacts: two on every nfet terminal and on Y's pfet terminal, three on VPWR's.
cuts ndiffc 0.175 {0.295 0.635}        ;# VGND
cuts ndiffc 0.615 {0.295 0.635}        ;# Y, 0.05 from each gate
cuts ndiffc 1.055 {0.295 0.635}        ;# VGND
cuts pdiffc 0.175 {1.545 1.885 2.225}  ;# VPWR
cuts pdiffc 1.055 {1.545 1.885}        ;# Y

# li1. Y's lower nfet contact is enclosed left and right (0.535..0.865), 0.19 from each VGND column
# and 0.21 above the strap; its upper one is enclosed above and below by Y's drop. The VGND columns
# are enclosed above and below and join the strap.
# Between the pads the row is pad 0.33 | 0.20 | Y 0.17 | 0.19 | pad 0.33.
rect locali 0.175 -0.085 0.345 0.885   ;# VGND left
rect locali 1.055 -0.085 1.225 0.885   ;# VGND right
rect locali 0.535 0.295 0.865 0.465    ;# Y at the nfet's lower contact
rect locali 0.615 0.295 0.785 1.605    ;# Y up between the pads
rect locali 0.615 1.435 1.305 1.605    ;# Y over gate B
rect locali 0.975 1.435 1.305 2.055    ;# Y at the pfet, enclosed left and right
rect locali 0.175 1.465 0.345 2.805    ;# VPWR
rect locali 0.085 1.075 0.415 1.245    ;# A
rect locali 0.975 1.075 1.305 1.245    ;# B

pin A    locali 0.085 1.075 0.415 1.245    input  signal
pin B    locali 0.975 1.075 1.305 1.245    input  signal
pin Y    locali 0.975 1.435 1.305 2.055    output signal
pin VPWR metal1 0 2.48 1.84 2.96           inout  power
pin VGND metal1 0 -0.24 1.84 0.24          inout  ground
pin VPB  nwell  0.1 2.3 0.4 2.6            inout  power
pin VNB  pwell  0.1 0.1 0.4 0.4            inout  ground

# Implant edges as the hd cells and the tap cell have them, so abutted neighbours merge.
finish {NSDM -0.19 1.015  PSDM 1.355 2.91  HVTP 1.25 2.72  NPC 0.975 1.345}
quit -noprompt
