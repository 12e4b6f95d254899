# nand2_1 reference layout, drawn on the dulab template (3 sites).
# Run by `make` in Magic: DULAB_OUT names the folder the .mag is written to.
# Columns, left to right: VGND/VPWR contacts | gate B | Y (pfet) / n1 (nfet) | gate A | Y (nfet) / VPWR.
# The li1 between the planes holds B's pad, Y's drop and A's pad, each 0.19 um from the next,
# the relaxed li1 spacing of rules.tcl.
source [file join [file dirname [info script]] .. .. tcl cellgen.tcl]
namespace import cellgen::*

begin nand2_1 3 $::env(DULAB_OUT)
rails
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
rect poly 0.115 0.995 0.42 1.325   ;# B pad
rect polycont 0.165 1.075 0.335 1.245
rect poly 0.95 0.995 1.22 1.325    ;# A pad
rect polycont 1.0 1.075 1.17 1.245

# Diffusion contacts: two on every nfet terminal, up to three on the pfet's.
cuts ndiffc 0.175 {0.295 0.635}        ;# VGND
cuts ndiffc 1.035 {0.295 0.635}        ;# Y
cuts pdiffc 0.175 {1.545 1.885 2.225}  ;# VPWR
cuts pdiffc 0.605 {1.545 1.885}        ;# Y
cuts pdiffc 1.035 {1.595 1.935}        ;# VPWR, kept clear of A's pad

# li1
rect locali 0.095 -0.085 0.425 0.805   ;# VGND
rect locali 0.175 1.465 0.345 2.805    ;# VPWR left
rect locali 1.035 1.515 1.205 2.805    ;# VPWR right
rect locali 0.955 0.295 1.285 0.805    ;# Y at the nfet
rect locali 0.615 0.465 1.285 0.635    ;# Y across gate A
rect locali 0.615 0.465 0.785 1.465    ;# Y down between the pads
rect locali 0.605 1.465 0.785 2.135    ;# Y at the pfet
rect locali 0.085 1.075 0.415 1.245    ;# B
rect locali 1.0 0.995 1.17 1.325       ;# A

pin A    locali 1.0 0.995 1.17 1.325       input  signal
pin B    locali 0.085 1.075 0.415 1.245    input  signal
pin Y    locali 0.615 0.465 0.785 1.465    output signal
pin VPWR metal1 0 2.48 1.38 2.96           inout  power
pin VGND metal1 0 -0.24 1.38 0.24          inout  ground
pin VPB  nwell  0.1 2.3 0.4 2.6            inout  power
pin VNB  pwell  0.1 0.1 0.4 0.4            inout  ground

# Implant edges as the hd cells and the tap cell have them: a corner 0.375 um from the tap's
# opposite implant fails nsdm.1/psdm.1 in the kit's KLayout deck.
finish {NSDM -0.19 1.015  PSDM 1.355 2.91  HVTP 1.25 2.72  NPC 0.975 1.345}
quit -noprompt
