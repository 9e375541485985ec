v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Latch sense amplifier with p-channel decoupling, sg13_lv} 0 -420 0 0 0.4 0.4 {}
C {iopin.sym} -300 -360 0 0 {name=p1 lab=BL}
C {iopin.sym} -300 -330 0 0 {name=p2 lab=BLB}
C {ipin.sym} -300 -300 0 0 {name=p3 lab=SET}
C {opin.sym} -300 -270 0 0 {name=p4 lab=SL}
C {opin.sym} -300 -240 0 0 {name=p5 lab=SLB}
C {iopin.sym} -300 -210 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.25u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch pair, sized for the offset} 50 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=SL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SLB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2 l=0.25u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch pair, same as M1} 370 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=SLB}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=SL}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M3 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail, small because SET charges 16 of them every read} 690 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=TAIL}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=SET}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=M4 l=0.25u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {load, off until a node falls, L 0.25 for matching} 1010 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=SLB}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=SL}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M5 l=0.25u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {load, same as M4} 50 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=SL}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=SLB}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 200 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {decoupling, small gate on SET, off before the latch swings} 370 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 170 0 0 {name=l21 lab=BL}
C {lab_pin.sym} 300 200 0 0 {name=l22 lab=SET}
C {lab_pin.sym} 340 230 0 0 {name=l23 lab=SL}
C {lab_pin.sym} 340 200 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 200 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {decoupling, same as M6} 690 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 170 0 0 {name=l25 lab=BLB}
C {lab_pin.sym} 620 200 0 0 {name=l26 lab=SET}
C {lab_pin.sym} 660 230 0 0 {name=l27 lab=SLB}
C {lab_pin.sym} 660 200 0 0 {name=l28 lab=VDD}
