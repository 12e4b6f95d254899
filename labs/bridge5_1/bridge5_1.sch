v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bridge5_1: Y = !(A.B + A.C.E + D.E + B.C.D). Pull-down: the five-nfet bridge (not series-parallel): Y-A-n1-B-VGND, Y-D-n2-E-VGND, C joins n1 and n2.} 0 -560 0 0 0.3 0.3 {}
T {Pull-up as a student derives it, !A.(!D + !C.!E) + !B.(!E + !C.!D), eight pfets: VPWR-A-p1, p1-D-Y, p1-C-p2-E-Y; VPWR-B-p3, p3-E-Y, p3-C-p4-D-Y.} 0 -520 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -300 -260 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -300 -220 0 0 {name=p3 lab=C}
C {devices/ipin.sym} -300 -180 0 0 {name=p4 lab=D}
C {devices/ipin.sym} -300 -140 0 0 {name=p5 lab=E}
C {devices/opin.sym} -200 -300 0 0 {name=p6 lab=Y}
C {devices/iopin.sym} -200 -220 0 0 {name=p7 lab=VPWR}
C {devices/iopin.sym} -200 -190 0 0 {name=p8 lab=VGND}
C {devices/iopin.sym} -200 -160 0 0 {name=p9 lab=VPB}
C {devices/iopin.sym} -200 -130 0 0 {name=p10 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -300 0 0 {name=MPA L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l2 lab=VPWR}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 lab=p1}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -300 0 0 {name=MPD1 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l5 lab=D}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l6 lab=p1}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l7 lab=Y}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l8 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -300 0 0 {name=MPC1 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l9 lab=C}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l10 lab=p1}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l11 lab=p2}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l12 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -300 0 0 {name=MPE1 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l13 lab=E}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l14 lab=p2}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l15 lab=Y}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l16 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 -300 0 0 {name=MPB L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l17 lab=B}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l18 lab=VPWR}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l19 lab=p3}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l20 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 -300 0 0 {name=MPE2 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l21 lab=E}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l22 lab=p3}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l23 lab=Y}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l24 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 -300 0 0 {name=MPC2 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l25 lab=C}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l26 lab=p3}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l27 lab=p4}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l28 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -300 0 0 {name=MPD2 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l29 lab=D}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l30 lab=p4}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l31 lab=Y}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l32 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 -120 0 0 {name=MNA L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l33 lab=A}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l34 lab=Y}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l35 lab=n1}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l36 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 200 -120 0 0 {name=MNB L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -120 0 0 {name=l37 lab=B}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l38 lab=n1}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l39 lab=VGND}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l40 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 400 -120 0 0 {name=MND L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -120 0 0 {name=l41 lab=D}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l42 lab=Y}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l43 lab=n2}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l44 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 600 -120 0 0 {name=MNE L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -120 0 0 {name=l45 lab=E}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l46 lab=n2}
C {devices/lab_pin.sym} 620 -90 0 1 {name=l47 lab=VGND}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l48 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 800 -120 0 0 {name=MNC L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -120 0 0 {name=l49 lab=C}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l50 lab=n1}
C {devices/lab_pin.sym} 820 -90 0 1 {name=l51 lab=n2}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l52 lab=VNB}
