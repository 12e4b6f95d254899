* Inputs for the error paths.
.subckt nofets A Y VPWR VGND
R1 A Y 1k
.ends
.subckt noout A B Y Z VPWR VGND VPB VNB
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0
XN1 Z B VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
.ends
.subckt twoout A Y Z VPWR VGND VPB VNB
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0
XP2 Z A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
XN2 Z A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
.ends
