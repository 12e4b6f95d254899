v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nor3_1: Y = !(A | B | C). Pull-up VPWR-A-p1-B-p2-C-Y in series (A next to VPWR, as the kit's nor3_1),
pull-down A || B || C from Y to VGND.} 0 -460 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -300 -260 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -300 -220 0 0 {name=p3 lab=C}
C {devices/opin.sym} -200 -300 0 0 {name=p4 lab=Y}
C {devices/iopin.sym} -200 -220 0 0 {name=p5 lab=VPWR}
C {devices/iopin.sym} -200 -190 0 0 {name=p6 lab=VGND}
C {devices/iopin.sym} -200 -160 0 0 {name=p7 lab=VPB}
C {devices/iopin.sym} -200 -130 0 0 {name=p8 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -300 0 0 {name=MPA L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l2 lab=VPWR}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 lab=p1}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -300 0 0 {name=MPB L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l5 lab=B}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l6 lab=p1}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l7 lab=p2}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l8 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -300 0 0 {name=MPC L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l9 lab=C}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l10 lab=p2}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l11 lab=Y}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l12 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MNA L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l13 lab=A}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l14 lab=Y}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l15 lab=VGND}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l16 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MNB L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l17 lab=B}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l18 lab=Y}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l19 lab=VGND}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l20 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MNC L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l21 lab=C}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l22 lab=Y}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l23 lab=VGND}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l24 lab=VNB}
