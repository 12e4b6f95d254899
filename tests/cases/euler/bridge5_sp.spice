* bridge5_sp: the bridge5 function built series-parallel.
*   Pull-down f = a.(b + c.e) + d.(e + c.b):  Y -a- n1, n1 -b- VGND, n1 -c- n2 -e- VGND,
*                                             Y -d- n3, n3 -e- VGND, n3 -c- n4 -b- VGND.
*   Pull-up, its dual: (a || b.(c||e)) . (d || e.(c||b)):
*     VPWR -a- p1, VPWR -b- p2, p2 -c- p1, p2 -e- p1;  p1 -d- Y, p1 -e- p3, p3 -c- Y, p3 -b- Y.
.subckt bridge5_sp a b c d e Y VPWR VGND VPB VNB
*.PININFO a:I b:I c:I d:I e:I Y:O VPWR:B VGND:B VPB:B VNB:B
XMNA Y a n1 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMNB1 n1 b VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMNC1 n1 c n2 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMNE1 n2 e VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMND Y d n3 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMNE2 n3 e VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMNC2 n3 c n4 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMNB2 n4 b VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMPA p1 a VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 m=1
XMPB1 p2 b VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 m=1
XMPC1 p1 c p2 VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 m=1
XMPE1 p1 e p2 VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 m=1
XMPD Y d p1 VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 m=1
XMPE2 p3 e p1 VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 m=1
XMPC2 Y c p3 VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 m=1
XMPB2 Y b p3 VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 m=1
.ends
