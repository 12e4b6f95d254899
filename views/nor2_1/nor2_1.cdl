.subckt nor2_1 A B Y VPWR VGND VPB VNB
*.PININFO A:I B:I Y:O VPWR:B VGND:B VPB:B VNB:B
XMPA n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 m=1
XMPB Y B n1 VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 m=1
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
.ends
