* bridge5 with the pull-up drawn as the exact dual bridge: pfets on the cuts a.d, b.e, a.c.e, b.c.d:
*   VPWR -a- p1 -d- Y,  VPWR -b- p2 -e- Y,  c joins p1 and p2.
.subckt bridge5_dual a b c d e Y VPWR VGND VPB VNB
*.PININFO a:I b:I c:I d:I e:I Y:O VPWR:B VGND:B VPB:B VNB:B
XMNA Y a n1 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMNB n1 b VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMND Y d n2 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMNE n2 e VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMNC n1 c n2 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMPA p1 a VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 m=1
XMPD Y d p1 VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 m=1
XMPB p2 b VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 m=1
XMPE Y e p2 VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 m=1
XMPC p1 c p2 VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 m=1
.ends
