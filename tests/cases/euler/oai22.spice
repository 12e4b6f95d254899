* oai22: Y = !((A+B)(C+D)), the series-parallel form of a.c + a.d + b.c + b.d
.subckt oai22 A B C D Y VPWR VGND VPB VNB
*.PININFO A:I B:I C:I D:I Y:O VPWR:B VGND:B VPB:B VNB:B
XMPA p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 m=1
XMPB Y B p1 VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 m=1
XMPC p2 C VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 m=1
XMPD Y D p2 VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 m=1
XMNA Y A n1 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMNB Y B n1 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMNC n1 C VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMND n1 D VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
.ends
