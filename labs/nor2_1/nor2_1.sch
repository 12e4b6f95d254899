v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nor2_1: Y = !(A | B). Pull-up VPWR-A-n1-B-Y, pull-down A || B to VGND.} 0 -420 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -300 -260 0 0 {name=p2 lab=B}
C {devices/opin.sym} -200 -300 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -200 -220 0 0 {name=p4 lab=VPWR}
C {devices/iopin.sym} -200 -190 0 0 {name=p5 lab=VGND}
C {devices/iopin.sym} -200 -160 0 0 {name=p6 lab=VPB}
C {devices/iopin.sym} -200 -130 0 0 {name=p7 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -300 0 0 {name=MPA L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l2 lab=VPWR}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 lab=n1}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -150 0 0 {name=MPB L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l5 lab=B}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l6 lab=n1}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l7 lab=Y}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l8 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNA L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l9 lab=A}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l10 lab=Y}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 lab=VGND}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNB L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l13 lab=B}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l14 lab=Y}
C {devices/lab_pin.sym} 220 30 0 1 {name=l15 lab=VGND}
C {devices/lab_pin.sym} 220 0 0 1 {name=l16 lab=VNB}
