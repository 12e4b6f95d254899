* Not a real gate: the pull-down is K3,3 on {Y n2 n3} x {VGND n1 n4} less the edge Y-VGND,
* which the planarity check adds back, so the closed pull-down is non-planar.
.subckt k33 a b c d e f g h Y VPWR VGND VPB VNB
*.PININFO a:I b:I c:I d:I e:I f:I g:I h:I Y:O VPWR:B VGND:B VPB:B VNB:B
XN1 Y a n1 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
XN2 Y b n4 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
XN3 n2 c VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
XN4 n2 d n1 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
XN5 n2 e n4 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
XN6 n3 f VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
XN7 n3 g n1 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
XN8 n3 h n4 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
XP1 Y a VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0
.ends
