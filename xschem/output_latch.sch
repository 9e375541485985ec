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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input inverter, low trip, so a node that follows its bitline before SET stays unseen} 50 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SL}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=SLN}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=SLN}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=SL}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as MP1} 690 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=SLB}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=SLBN}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=SLBN}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=SLB}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {read gate, so a write's sense nodes never reach the latch; 0.3 um, while the set-reset pair keeps 0.45 um for the drawn latch's wiring (design notes, Read energy)} 50 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=SLBN}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=SETN}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 200 0 0 {name=MP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 170 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 300 200 0 0 {name=l22 lab=RD}
C {lab_pin.sym} 340 230 0 0 {name=l23 lab=SETN}
C {lab_pin.sym} 340 200 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {two in series} 690 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 170 0 0 {name=l25 lab=SETN}
C {lab_pin.sym} 620 200 0 0 {name=l26 lab=SLBN}
C {lab_pin.sym} 660 230 0 0 {name=l27 lab=n3}
C {lab_pin.sym} 660 200 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 0 {name=l29 lab=n3}
C {lab_pin.sym} 940 200 0 0 {name=l30 lab=RD}
C {lab_pin.sym} 980 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 980 200 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as MP3} 50 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=SLN}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=RSTN}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 400 0 0 {name=MP6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 370 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 300 400 0 0 {name=l38 lab=RD}
C {lab_pin.sym} 340 430 0 0 {name=l39 lab=RSTN}
C {lab_pin.sym} 340 400 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 400 0 0 {name=MN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {two in series} 690 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 370 0 0 {name=l41 lab=RSTN}
C {lab_pin.sym} 620 400 0 0 {name=l42 lab=SLN}
C {lab_pin.sym} 660 430 0 0 {name=l43 lab=n5}
C {lab_pin.sym} 660 400 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 400 0 0 {name=MN6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 370 0 0 {name=l45 lab=n5}
C {lab_pin.sym} 940 400 0 0 {name=l46 lab=RD}
C {lab_pin.sym} 980 430 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 980 400 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP7 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {set-reset NAND pair, no ratioed fight} 50 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=SETN}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=HOLD}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 600 0 0 {name=MP8 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 570 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 300 600 0 0 {name=l54 lab=HOLDB}
C {lab_pin.sym} 340 630 0 0 {name=l55 lab=HOLD}
C {lab_pin.sym} 340 600 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 600 0 0 {name=MN7 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {two in series} 690 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 570 0 0 {name=l57 lab=HOLD}
C {lab_pin.sym} 620 600 0 0 {name=l58 lab=HOLDB}
C {lab_pin.sym} 660 630 0 0 {name=l59 lab=n7}
C {lab_pin.sym} 660 600 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 600 0 0 {name=MN8 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 570 0 0 {name=l61 lab=n7}
C {lab_pin.sym} 940 600 0 0 {name=l62 lab=SETN}
C {lab_pin.sym} 980 630 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 980 600 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MP9 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as MP7} 50 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 770 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=RSTN}
C {lab_pin.sym} 20 830 0 0 {name=l67 lab=HOLDB}
C {lab_pin.sym} 20 800 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 800 0 0 {name=MP10 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 770 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 300 800 0 0 {name=l70 lab=HOLD}
C {lab_pin.sym} 340 830 0 0 {name=l71 lab=HOLDB}
C {lab_pin.sym} 340 800 0 0 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 800 0 0 {name=MN9 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {two in series} 690 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 770 0 0 {name=l73 lab=HOLDB}
C {lab_pin.sym} 620 800 0 0 {name=l74 lab=HOLD}
C {lab_pin.sym} 660 830 0 0 {name=l75 lab=n9}
C {lab_pin.sym} 660 800 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 800 0 0 {name=MN10 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 770 0 0 {name=l77 lab=n9}
C {lab_pin.sym} 940 800 0 0 {name=l78 lab=RSTN}
C {lab_pin.sym} 980 830 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 980 800 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MP11 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Q driver, flip-flop D pin and 10 fF} 50 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 970 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l82 lab=HOLDB}
C {lab_pin.sym} 20 1030 0 0 {name=l83 lab=Q}
C {lab_pin.sym} 20 1000 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1000 0 0 {name=MN11 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 970 0 0 {name=l85 lab=Q}
C {lab_pin.sym} 300 1000 0 0 {name=l86 lab=HOLDB}
C {lab_pin.sym} 340 1030 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 340 1000 0 0 {name=l88 lab=VSS}
