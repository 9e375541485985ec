v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output latch with Q driver, sg13_lv} 0 -420 0 0 0.4 0.4 {}
C {ipin.sym} -300 -360 0 0 {name=p1 lab=SL}
C {ipin.sym} -300 -330 0 0 {name=p2 lab=SLB}
C {ipin.sym} -300 -300 0 0 {name=p3 lab=RD}
C {opin.sym} -300 -270 0 0 {name=p4 lab=Q}
C {iopin.sym} -300 -240 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -210 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input inverter, low trip, the winning node dips to 0.6 V} 50 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SL}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=SLN}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input inverter, weak pull-down for the low trip} 370 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=SLN}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=SL}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=M3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input inverter, same as M1 so SL and SLB see equal loads} 690 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=SLB}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=SLBN}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input inverter, same as M2} 1010 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=SLBN}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=SLB}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M5 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {data 0 stack, about 3x the latch pull-up} 50 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=HOLD}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=SLN}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=FOOT0}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=M6 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {read enable, stack foot} 370 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 170 0 0 {name=l21 lab=FOOT0}
C {lab_pin.sym} 300 200 0 0 {name=l22 lab=RD}
C {lab_pin.sym} 340 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 340 200 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=M7 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {data 1 stack, same as M5} 690 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 170 0 0 {name=l25 lab=HOLDB}
C {lab_pin.sym} 620 200 0 0 {name=l26 lab=SLBN}
C {lab_pin.sym} 660 230 0 0 {name=l27 lab=FOOT1}
C {lab_pin.sym} 660 200 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 0 {name=M8 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {read enable, same as M6} 1010 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 170 0 0 {name=l29 lab=FOOT1}
C {lab_pin.sym} 940 200 0 0 {name=l30 lab=RD}
C {lab_pin.sym} 980 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 980 200 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {storage latch, pull-up small because a stack fights it on every read} 50 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=HOLD}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=HOLDB}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 400 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {storage latch} 370 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 370 0 0 {name=l37 lab=HOLDB}
C {lab_pin.sym} 300 400 0 0 {name=l38 lab=HOLD}
C {lab_pin.sym} 340 430 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 340 400 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 400 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {storage latch, same as M9} 690 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 370 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 620 400 0 0 {name=l42 lab=HOLDB}
C {lab_pin.sym} 660 430 0 0 {name=l43 lab=HOLD}
C {lab_pin.sym} 660 400 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 400 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {storage latch} 1010 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 370 0 0 {name=l45 lab=HOLD}
C {lab_pin.sym} 940 400 0 0 {name=l46 lab=HOLDB}
C {lab_pin.sym} 980 430 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 980 400 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M13 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Q driver, flip-flop D pin and 10 fF in 75 ps at tt} 50 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=HOLDB}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=Q}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 600 0 0 {name=M14 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Q driver} 370 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 570 0 0 {name=l53 lab=Q}
C {lab_pin.sym} 300 600 0 0 {name=l54 lab=HOLDB}
C {lab_pin.sym} 340 630 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 340 600 0 0 {name=l56 lab=VSS}
