* nand2 as Magic ext2spice writes it: no PININFO, lower-case w/l, continuation lines
.subckt nand2_ext A B VGND VPWR Y VPB VNB
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt
+ w=1 l=0.15
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 a_113_47# A Y VNB sky130_fd_pr__nfet_01v8 w=0.7
+ l=0.15
X3 VGND B a_113_47# VNB sky130_fd_pr__nfet_01v8 w=0.7 l=0.15
C0 Y VGND 0.1f
.ends
