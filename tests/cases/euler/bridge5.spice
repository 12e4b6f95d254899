* bridge5: Y = !(a.b + a.c.e + d.e + b.c.d).  Pull-down is the five-nfet bridge:
*   Y -a- n1 -b- VGND,  Y -d- n2 -e- VGND,  c joins n1 and n2.
*   Paths: a.b, d.e, a.c.e (Y-n1-n2-VGND), d.c.b (Y-n2-n1-VGND).
* Pull-up as a student derives it: the cuts of the bridge are a.d, b.e, a.c.e, b.c.d, so
*   !f = !a.(!d + !c.!e) + !b.(!e + !c.!d), drawn series-parallel with eight pfets.
.subckt bridge5 a b c d e Y VPWR VGND VPB VNB
*.PININFO a:I b:I c:I d:I e:I Y:O VPWR:B VGND:B VPB:B VNB:B
XMNA Y a n1 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMNB n1 b VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMND Y d n2 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMNE n2 e VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMNC n1 c n2 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMPA p1 a VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 m=1
XMPD1 Y d p1 VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 m=1
XMPC1 p2 c p1 VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 m=1
XMPE1 Y e p2 VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 m=1
XMPB p3 b VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 m=1
XMPE2 Y e p3 VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 m=1
XMPC2 p4 c p3 VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 m=1
XMPD2 Y d p4 VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 m=1
.ends
