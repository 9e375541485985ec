v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {self-timed control} 0 -300 0 0 0.4 0.4 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=CSB}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=SET}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=WLF}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=FSLOW}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=LWE}
C {ipin.sym} -300 -50 0 0 {name=p6 lab=WEF}
C {opin.sym} -300 -20 0 0 {name=p7 lab=CYC}
C {opin.sym} -300 10 0 0 {name=p8 lab=CYCB}
C {opin.sym} -300 40 0 0 {name=p9 lab=RELB}
C {opin.sym} -300 70 0 0 {name=p10 lab=PREB}
C {opin.sym} -300 100 0 0 {name=p11 lab=WEN}
C {opin.sym} -300 130 0 0 {name=p12 lab=RD}
C {opin.sym} -300 160 0 0 {name=p13 lab=READY}
C {opin.sym} -300 190 0 0 {name=p14 lab=DONE}
C {iopin.sym} -300 220 0 0 {name=p15 lab=VDD}
C {iopin.sym} -300 250 0 0 {name=p16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CSB}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=CSBB}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {pull-up} 80 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=CSBB}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=CSB}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {pull-down} 480 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP1a l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=CSB}
C {lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=p1}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {arm latch, set by CSB high} 880 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP1b l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {NOR pull-up} 1280 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN1a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=CSB}
C {lab_pin.sym} 1620 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {NOR pull-down} 1680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MN1b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 2020 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {NOR pull-down} 2080 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP2a l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=CYC}
C {lab_pin.sym} 20 230 0 0 {name=l27 sig_type=std_logic lab=p2}
C {lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {arm latch, cleared while a cycle runs} 80 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MP2b l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l29 sig_type=std_logic lab=p2}
C {lab_pin.sym} 380 200 0 0 {name=l30 sig_type=std_logic lab=N1}
C {lab_pin.sym} 420 230 0 0 {name=l31 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 420 200 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {NOR pull-up} 480 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MN2a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l33 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 780 200 0 0 {name=l34 sig_type=std_logic lab=CYC}
C {lab_pin.sym} 820 230 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {NOR pull-down} 880 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MN2b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l37 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 1180 200 0 0 {name=l38 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1220 230 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {NOR pull-down} 1280 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MP3a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 200 0 0 {name=l42 sig_type=std_logic lab=CSBB}
C {lab_pin.sym} 1620 230 0 0 {name=l43 sig_type=std_logic lab=STARTB}
C {lab_pin.sym} 1620 200 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {NAND pull-up} 1680 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MP3b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 200 0 0 {name=l46 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 2020 230 0 0 {name=l47 sig_type=std_logic lab=STARTB}
C {lab_pin.sym} 2020 200 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {NAND pull-up} 2080 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP3c l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=READY}
C {lab_pin.sym} 20 430 0 0 {name=l51 sig_type=std_logic lab=STARTB}
C {lab_pin.sym} 20 400 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {NAND pull-up} 80 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MN3a l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l53 sig_type=std_logic lab=STARTB}
C {lab_pin.sym} 380 400 0 0 {name=l54 sig_type=std_logic lab=CSBB}
C {lab_pin.sym} 420 430 0 0 {name=l55 sig_type=std_logic lab=n31}
C {lab_pin.sym} 420 400 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {three in series} 480 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MN3b l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l57 sig_type=std_logic lab=n31}
C {lab_pin.sym} 780 400 0 0 {name=l58 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 820 430 0 0 {name=l59 sig_type=std_logic lab=n32}
C {lab_pin.sym} 820 400 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {three in series} 880 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MN3c l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l61 sig_type=std_logic lab=n32}
C {lab_pin.sym} 1180 400 0 0 {name=l62 sig_type=std_logic lab=READY}
C {lab_pin.sym} 1220 430 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 400 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {three in series} 1280 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=MP4a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 400 0 0 {name=l66 sig_type=std_logic lab=STARTB}
C {lab_pin.sym} 1620 430 0 0 {name=l67 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1620 400 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {cycle latch, set by STARTB low} 1680 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=MP4b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 400 0 0 {name=l70 sig_type=std_logic lab=CYCBI}
C {lab_pin.sym} 2020 430 0 0 {name=l71 sig_type=std_logic lab=N3}
C {lab_pin.sym} 2020 400 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {NAND pull-up} 2080 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN4a l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l73 sig_type=std_logic lab=N3}
C {lab_pin.sym} -20 600 0 0 {name=l74 sig_type=std_logic lab=STARTB}
C {lab_pin.sym} 20 630 0 0 {name=l75 sig_type=std_logic lab=n4}
C {lab_pin.sym} 20 600 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {two in series, so twice the inverter width} 80 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MN4b l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l77 sig_type=std_logic lab=n4}
C {lab_pin.sym} 380 600 0 0 {name=l78 sig_type=std_logic lab=CYCBI}
C {lab_pin.sym} 420 630 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 600 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {NAND pull-down} 480 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MP5a l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 600 0 0 {name=l82 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 820 630 0 0 {name=l83 sig_type=std_logic lab=CYCBI}
C {lab_pin.sym} 820 600 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {cycle latch, reset by DONEB low} 880 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MP5b l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=l86 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1220 630 0 0 {name=l87 sig_type=std_logic lab=CYCBI}
C {lab_pin.sym} 1220 600 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {NAND pull-up} 1280 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MN5a l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l89 sig_type=std_logic lab=CYCBI}
C {lab_pin.sym} 1580 600 0 0 {name=l90 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 1620 630 0 0 {name=l91 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1620 600 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {two in series, so twice the inverter width} 1680 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MN5b l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l93 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1980 600 0 0 {name=l94 sig_type=std_logic lab=N3}
C {lab_pin.sym} 2020 630 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 600 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {NAND pull-down} 2080 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MP6 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l98 sig_type=std_logic lab=CYCBI}
C {lab_pin.sym} 20 830 0 0 {name=l99 sig_type=std_logic lab=CYC}
C {lab_pin.sym} 20 800 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {21 latch clocks, the control gates and the latch-row wire} 80 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MN6 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l101 sig_type=std_logic lab=CYC}
C {lab_pin.sym} 380 800 0 0 {name=l102 sig_type=std_logic lab=CYCBI}
C {lab_pin.sym} 420 830 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 800 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {pull-down} 480 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MP7 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 800 0 0 {name=l106 sig_type=std_logic lab=CYC}
C {lab_pin.sym} 820 830 0 0 {name=l107 sig_type=std_logic lab=CYCB}
C {lab_pin.sym} 820 800 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {21 latch clocks and the latch-row wire} 880 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MN7 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l109 sig_type=std_logic lab=CYCB}
C {lab_pin.sym} 1180 800 0 0 {name=l110 sig_type=std_logic lab=CYC}
C {lab_pin.sym} 1220 830 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 800 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {pull-down} 1280 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=MP8a l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 800 0 0 {name=l114 sig_type=std_logic lab=SET}
C {lab_pin.sym} 1620 830 0 0 {name=l115 sig_type=std_logic lab=p8}
C {lab_pin.sym} 1620 800 0 0 {name=l116 sig_type=std_logic lab=VDD}
T {word-line end latch, set by SET} 1680 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 800 0 0 {name=MP8b l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l117 sig_type=std_logic lab=p8}
C {lab_pin.sym} 1980 800 0 0 {name=l118 sig_type=std_logic lab=WLEND}
C {lab_pin.sym} 2020 830 0 0 {name=l119 sig_type=std_logic lab=N2}
C {lab_pin.sym} 2020 800 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {NOR pull-up} 2080 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MN8a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l121 sig_type=std_logic lab=N2}
C {lab_pin.sym} -20 1000 0 0 {name=l122 sig_type=std_logic lab=SET}
C {lab_pin.sym} 20 1030 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1000 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {NOR pull-down} 80 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MN8b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l125 sig_type=std_logic lab=N2}
C {lab_pin.sym} 380 1000 0 0 {name=l126 sig_type=std_logic lab=WLEND}
C {lab_pin.sym} 420 1030 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1000 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {NOR pull-down} 480 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MP9a l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 1000 0 0 {name=l130 sig_type=std_logic lab=CYCB}
C {lab_pin.sym} 820 1030 0 0 {name=l131 sig_type=std_logic lab=p9}
C {lab_pin.sym} 820 1000 0 0 {name=l132 sig_type=std_logic lab=VDD}
T {cleared only when the cycle ends, so one word-line pulse a cycle} 880 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MP9b l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l133 sig_type=std_logic lab=p9}
C {lab_pin.sym} 1180 1000 0 0 {name=l134 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1220 1030 0 0 {name=l135 sig_type=std_logic lab=WLEND}
C {lab_pin.sym} 1220 1000 0 0 {name=l136 sig_type=std_logic lab=VDD}
T {NOR pull-up} 1280 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=MN9a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l137 sig_type=std_logic lab=WLEND}
C {lab_pin.sym} 1580 1000 0 0 {name=l138 sig_type=std_logic lab=CYCB}
C {lab_pin.sym} 1620 1030 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1000 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {NOR pull-down} 1680 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=MN9b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 0 {name=l141 sig_type=std_logic lab=WLEND}
C {lab_pin.sym} 1980 1000 0 0 {name=l142 sig_type=std_logic lab=N2}
C {lab_pin.sym} 2020 1030 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1000 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {NOR pull-down} 2080 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MP10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l146 sig_type=std_logic lab=WLEND}
C {lab_pin.sym} 20 1230 0 0 {name=l147 sig_type=std_logic lab=WLENDB}
C {lab_pin.sym} 20 1200 0 0 {name=l148 sig_type=std_logic lab=VDD}
T {pull-up} 80 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MN10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l149 sig_type=std_logic lab=WLENDB}
C {lab_pin.sym} 380 1200 0 0 {name=l150 sig_type=std_logic lab=WLEND}
C {lab_pin.sym} 420 1230 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1200 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {pull-down} 480 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MP11a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l153 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 1200 0 0 {name=l154 sig_type=std_logic lab=CYC}
C {lab_pin.sym} 820 1230 0 0 {name=l155 sig_type=std_logic lab=RELN}
C {lab_pin.sym} 820 1200 0 0 {name=l156 sig_type=std_logic lab=VDD}
T {release while the cycle runs and SET has not fired} 880 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MP11b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l157 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 1200 0 0 {name=l158 sig_type=std_logic lab=WLENDB}
C {lab_pin.sym} 1220 1230 0 0 {name=l159 sig_type=std_logic lab=RELN}
C {lab_pin.sym} 1220 1200 0 0 {name=l160 sig_type=std_logic lab=VDD}
T {NAND pull-up} 1280 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MN11a l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l161 sig_type=std_logic lab=RELN}
C {lab_pin.sym} 1580 1200 0 0 {name=l162 sig_type=std_logic lab=CYC}
C {lab_pin.sym} 1620 1230 0 0 {name=l163 sig_type=std_logic lab=n11}
C {lab_pin.sym} 1620 1200 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {two in series, so twice the inverter width} 1680 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MN11b l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l165 sig_type=std_logic lab=n11}
C {lab_pin.sym} 1980 1200 0 0 {name=l166 sig_type=std_logic lab=WLENDB}
C {lab_pin.sym} 2020 1230 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1200 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {NAND pull-down} 2080 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MP12 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l169 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1400 0 0 {name=l170 sig_type=std_logic lab=RELN}
C {lab_pin.sym} 20 1430 0 0 {name=l171 sig_type=std_logic lab=REL1}
C {lab_pin.sym} 20 1400 0 0 {name=l172 sig_type=std_logic lab=VDD}
T {pull-up} 80 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=MN12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=l173 sig_type=std_logic lab=REL1}
C {lab_pin.sym} 380 1400 0 0 {name=l174 sig_type=std_logic lab=RELN}
C {lab_pin.sym} 420 1430 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1400 0 0 {name=l176 sig_type=std_logic lab=VSS}
T {pull-down} 480 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1400 0 0 {name=MP13 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 0 {name=l177 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 1400 0 0 {name=l178 sig_type=std_logic lab=REL1}
C {lab_pin.sym} 820 1430 0 0 {name=l179 sig_type=std_logic lab=RELB}
C {lab_pin.sym} 820 1400 0 0 {name=l180 sig_type=std_logic lab=VDD}
T {21 NOR pairs of the rails and the wire} 880 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=MN13 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l181 sig_type=std_logic lab=RELB}
C {lab_pin.sym} 1180 1400 0 0 {name=l182 sig_type=std_logic lab=REL1}
C {lab_pin.sym} 1220 1430 0 0 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1400 0 0 {name=l184 sig_type=std_logic lab=VSS}
T {pull-down} 1280 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1400 0 0 {name=MPW l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 0 {name=l185 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 1400 0 0 {name=l186 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1430 0 0 {name=l187 sig_type=std_logic lab=WLF}
C {lab_pin.sym} 1620 1400 0 0 {name=l188 sig_type=std_logic lab=VDD}
T {weak pull-up of the word-line-off line, only fights while a word line is high} 1680 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1400 0 0 {name=MP14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 0 {name=l189 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 1400 0 0 {name=l190 sig_type=std_logic lab=WLF}
C {lab_pin.sym} 2020 1430 0 0 {name=l191 sig_type=std_logic lab=W1}
C {lab_pin.sym} 2020 1400 0 0 {name=l192 sig_type=std_logic lab=VDD}
T {pull-up} 2080 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MN14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l193 sig_type=std_logic lab=W1}
C {lab_pin.sym} -20 1600 0 0 {name=l194 sig_type=std_logic lab=WLF}
C {lab_pin.sym} 20 1630 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1600 0 0 {name=l196 sig_type=std_logic lab=VSS}
T {pull-down} 80 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=MP15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l197 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 1600 0 0 {name=l198 sig_type=std_logic lab=W1}
C {lab_pin.sym} 420 1630 0 0 {name=l199 sig_type=std_logic lab=WLOFF}
C {lab_pin.sym} 420 1600 0 0 {name=l200 sig_type=std_logic lab=VDD}
T {pull-up} 480 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1600 0 0 {name=MN15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=l201 sig_type=std_logic lab=WLOFF}
C {lab_pin.sym} 780 1600 0 0 {name=l202 sig_type=std_logic lab=W1}
C {lab_pin.sym} 820 1630 0 0 {name=l203 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1600 0 0 {name=l204 sig_type=std_logic lab=VSS}
T {pull-down} 880 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1600 0 0 {name=MP16a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l205 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 1600 0 0 {name=l206 sig_type=std_logic lab=WLEND}
C {lab_pin.sym} 1220 1630 0 0 {name=l207 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1220 1600 0 0 {name=l208 sig_type=std_logic lab=VDD}
T {precharge back on once SET fired and the word line is off at its far end} 1280 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1600 0 0 {name=MP16b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 0 {name=l209 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 1600 0 0 {name=l210 sig_type=std_logic lab=WLOFF}
C {lab_pin.sym} 1620 1630 0 0 {name=l211 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1620 1600 0 0 {name=l212 sig_type=std_logic lab=VDD}
T {NAND pull-up} 1680 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1600 0 0 {name=MN16a l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 0 {name=l213 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1980 1600 0 0 {name=l214 sig_type=std_logic lab=WLEND}
C {lab_pin.sym} 2020 1630 0 0 {name=l215 sig_type=std_logic lab=n16}
C {lab_pin.sym} 2020 1600 0 0 {name=l216 sig_type=std_logic lab=VSS}
T {two in series, so twice the inverter width} 2080 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MN16b l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l217 sig_type=std_logic lab=n16}
C {lab_pin.sym} -20 1800 0 0 {name=l218 sig_type=std_logic lab=WLOFF}
C {lab_pin.sym} 20 1830 0 0 {name=l219 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1800 0 0 {name=l220 sig_type=std_logic lab=VSS}
T {NAND pull-down} 80 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=MP17a l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l221 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 1800 0 0 {name=l222 sig_type=std_logic lab=CYC}
C {lab_pin.sym} 420 1830 0 0 {name=l223 sig_type=std_logic lab=PN}
C {lab_pin.sym} 420 1800 0 0 {name=l224 sig_type=std_logic lab=VDD}
T {NAND pull-up} 480 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1800 0 0 {name=MP17b l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 0 {name=l225 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 1800 0 0 {name=l226 sig_type=std_logic lab=T1}
C {lab_pin.sym} 820 1830 0 0 {name=l227 sig_type=std_logic lab=PN}
C {lab_pin.sym} 820 1800 0 0 {name=l228 sig_type=std_logic lab=VDD}
T {NAND pull-up} 880 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=MN17a l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l229 sig_type=std_logic lab=PN}
C {lab_pin.sym} 1180 1800 0 0 {name=l230 sig_type=std_logic lab=CYC}
C {lab_pin.sym} 1220 1830 0 0 {name=l231 sig_type=std_logic lab=n17}
C {lab_pin.sym} 1220 1800 0 0 {name=l232 sig_type=std_logic lab=VSS}
T {two in series, so twice the inverter width} 1280 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=MN17b l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 0 {name=l233 sig_type=std_logic lab=n17}
C {lab_pin.sym} 1580 1800 0 0 {name=l234 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1620 1830 0 0 {name=l235 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1800 0 0 {name=l236 sig_type=std_logic lab=VSS}
T {NAND pull-down} 1680 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1800 0 0 {name=MP18 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 0 {name=l237 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 1800 0 0 {name=l238 sig_type=std_logic lab=PN}
C {lab_pin.sym} 2020 1830 0 0 {name=l239 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 2020 1800 0 0 {name=l240 sig_type=std_logic lab=VDD}
T {17 precharge cells, the fast set and the wire} 2080 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MN18 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l241 sig_type=std_logic lab=PREB}
C {lab_pin.sym} -20 2000 0 0 {name=l242 sig_type=std_logic lab=PN}
C {lab_pin.sym} 20 2030 0 0 {name=l243 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2000 0 0 {name=l244 sig_type=std_logic lab=VSS}
T {pull-down} 80 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2000 0 0 {name=MP19 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1970 0 0 {name=l245 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 2000 0 0 {name=l246 sig_type=std_logic lab=WEF}
C {lab_pin.sym} 420 2030 0 0 {name=l247 sig_type=std_logic lab=E1}
C {lab_pin.sym} 420 2000 0 0 {name=l248 sig_type=std_logic lab=VDD}
T {pull-up} 480 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2000 0 0 {name=MN19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1970 0 0 {name=l249 sig_type=std_logic lab=E1}
C {lab_pin.sym} 780 2000 0 0 {name=l250 sig_type=std_logic lab=WEF}
C {lab_pin.sym} 820 2030 0 0 {name=l251 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 2000 0 0 {name=l252 sig_type=std_logic lab=VSS}
T {pull-down} 880 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2000 0 0 {name=MP20 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 0 {name=l253 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 2000 0 0 {name=l254 sig_type=std_logic lab=E1}
C {lab_pin.sym} 1220 2030 0 0 {name=l255 sig_type=std_logic lab=WEN}
C {lab_pin.sym} 1220 2000 0 0 {name=l256 sig_type=std_logic lab=VDD}
T {32 write-driver enables and the wire} 1280 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2000 0 0 {name=MN20 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1970 0 0 {name=l257 sig_type=std_logic lab=WEN}
C {lab_pin.sym} 1580 2000 0 0 {name=l258 sig_type=std_logic lab=E1}
C {lab_pin.sym} 1620 2030 0 0 {name=l259 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 2000 0 0 {name=l260 sig_type=std_logic lab=VSS}
T {pull-down} 1680 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2000 0 0 {name=MP21a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1970 0 0 {name=l261 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 2000 0 0 {name=l262 sig_type=std_logic lab=CYC}
C {lab_pin.sym} 2020 2030 0 0 {name=l263 sig_type=std_logic lab=R1}
C {lab_pin.sym} 2020 2000 0 0 {name=l264 sig_type=std_logic lab=VDD}
T {read enable for the whole read cycle} 2080 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MP21b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l265 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2200 0 0 {name=l266 sig_type=std_logic lab=LWE}
C {lab_pin.sym} 20 2230 0 0 {name=l267 sig_type=std_logic lab=R1}
C {lab_pin.sym} 20 2200 0 0 {name=l268 sig_type=std_logic lab=VDD}
T {NAND pull-up} 80 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2200 0 0 {name=MN21a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2170 0 0 {name=l269 sig_type=std_logic lab=R1}
C {lab_pin.sym} 380 2200 0 0 {name=l270 sig_type=std_logic lab=CYC}
C {lab_pin.sym} 420 2230 0 0 {name=l271 sig_type=std_logic lab=n21}
C {lab_pin.sym} 420 2200 0 0 {name=l272 sig_type=std_logic lab=VSS}
T {two in series, so twice the inverter width} 480 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2200 0 0 {name=MN21b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2170 0 0 {name=l273 sig_type=std_logic lab=n21}
C {lab_pin.sym} 780 2200 0 0 {name=l274 sig_type=std_logic lab=LWE}
C {lab_pin.sym} 820 2230 0 0 {name=l275 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 2200 0 0 {name=l276 sig_type=std_logic lab=VSS}
T {NAND pull-down} 880 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2200 0 0 {name=MP22 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2170 0 0 {name=l277 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 2200 0 0 {name=l278 sig_type=std_logic lab=R1}
C {lab_pin.sym} 1220 2230 0 0 {name=l279 sig_type=std_logic lab=RD}
C {lab_pin.sym} 1220 2200 0 0 {name=l280 sig_type=std_logic lab=VDD}
T {32 output-latch stacks and the wire} 1280 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2200 0 0 {name=MN22 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2170 0 0 {name=l281 sig_type=std_logic lab=RD}
C {lab_pin.sym} 1580 2200 0 0 {name=l282 sig_type=std_logic lab=R1}
C {lab_pin.sym} 1620 2230 0 0 {name=l283 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 2200 0 0 {name=l284 sig_type=std_logic lab=VSS}
T {pull-down} 1680 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2200 0 0 {name=MPD0 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2170 0 0 {name=l285 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 2200 0 0 {name=l286 sig_type=std_logic lab=WLEND}
C {lab_pin.sym} 2020 2230 0 0 {name=l287 sig_type=std_logic lab=DW1}
C {lab_pin.sym} 2020 2200 0 0 {name=l288 sig_type=std_logic lab=VDD}
T {pull-up} 2080 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MND0 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l289 sig_type=std_logic lab=DW1}
C {lab_pin.sym} -20 2400 0 0 {name=l290 sig_type=std_logic lab=WLEND}
C {lab_pin.sym} 20 2430 0 0 {name=l291 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2400 0 0 {name=l292 sig_type=std_logic lab=VSS}
T {delay line, covers sensing and the output latch} 80 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2400 0 0 {name=MPD1 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2370 0 0 {name=l293 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 2400 0 0 {name=l294 sig_type=std_logic lab=DW1}
C {lab_pin.sym} 420 2430 0 0 {name=l295 sig_type=std_logic lab=DW2}
C {lab_pin.sym} 420 2400 0 0 {name=l296 sig_type=std_logic lab=VDD}
T {pull-up} 480 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2400 0 0 {name=MND1 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2370 0 0 {name=l297 sig_type=std_logic lab=DW2}
C {lab_pin.sym} 780 2400 0 0 {name=l298 sig_type=std_logic lab=DW1}
C {lab_pin.sym} 820 2430 0 0 {name=l299 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 2400 0 0 {name=l300 sig_type=std_logic lab=VSS}
T {delay line, covers sensing and the output latch} 880 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2400 0 0 {name=MPD2 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 0 {name=l301 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 2400 0 0 {name=l302 sig_type=std_logic lab=DW2}
C {lab_pin.sym} 1220 2430 0 0 {name=l303 sig_type=std_logic lab=DW3}
C {lab_pin.sym} 1220 2400 0 0 {name=l304 sig_type=std_logic lab=VDD}
T {pull-up} 1280 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2400 0 0 {name=MND2 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 0 {name=l305 sig_type=std_logic lab=DW3}
C {lab_pin.sym} 1580 2400 0 0 {name=l306 sig_type=std_logic lab=DW2}
C {lab_pin.sym} 1620 2430 0 0 {name=l307 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 2400 0 0 {name=l308 sig_type=std_logic lab=VSS}
T {delay line, covers sensing and the output latch} 1680 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2400 0 0 {name=MPD3 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 0 {name=l309 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 2400 0 0 {name=l310 sig_type=std_logic lab=DW3}
C {lab_pin.sym} 2020 2430 0 0 {name=l311 sig_type=std_logic lab=DW4}
C {lab_pin.sym} 2020 2400 0 0 {name=l312 sig_type=std_logic lab=VDD}
T {pull-up} 2080 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MND3 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l313 sig_type=std_logic lab=DW4}
C {lab_pin.sym} -20 2600 0 0 {name=l314 sig_type=std_logic lab=DW3}
C {lab_pin.sym} 20 2630 0 0 {name=l315 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2600 0 0 {name=l316 sig_type=std_logic lab=VSS}
T {delay line, covers sensing and the output latch} 80 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2600 0 0 {name=MPD4 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2570 0 0 {name=l317 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 2600 0 0 {name=l318 sig_type=std_logic lab=DW4}
C {lab_pin.sym} 420 2630 0 0 {name=l319 sig_type=std_logic lab=DW5}
C {lab_pin.sym} 420 2600 0 0 {name=l320 sig_type=std_logic lab=VDD}
T {pull-up} 480 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2600 0 0 {name=MND4 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2570 0 0 {name=l321 sig_type=std_logic lab=DW5}
C {lab_pin.sym} 780 2600 0 0 {name=l322 sig_type=std_logic lab=DW4}
C {lab_pin.sym} 820 2630 0 0 {name=l323 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 2600 0 0 {name=l324 sig_type=std_logic lab=VSS}
T {delay line, covers sensing and the output latch} 880 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2600 0 0 {name=MPD5 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2570 0 0 {name=l325 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 2600 0 0 {name=l326 sig_type=std_logic lab=DW5}
C {lab_pin.sym} 1220 2630 0 0 {name=l327 sig_type=std_logic lab=DW6}
C {lab_pin.sym} 1220 2600 0 0 {name=l328 sig_type=std_logic lab=VDD}
T {pull-up} 1280 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2600 0 0 {name=MND5 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2570 0 0 {name=l329 sig_type=std_logic lab=DW6}
C {lab_pin.sym} 1580 2600 0 0 {name=l330 sig_type=std_logic lab=DW5}
C {lab_pin.sym} 1620 2630 0 0 {name=l331 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 2600 0 0 {name=l332 sig_type=std_logic lab=VSS}
T {delay line, covers sensing and the output latch} 1680 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2600 0 0 {name=MP23a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2570 0 0 {name=l333 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 2600 0 0 {name=l334 sig_type=std_logic lab=WLEND}
C {lab_pin.sym} 2020 2630 0 0 {name=l335 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 2020 2600 0 0 {name=l336 sig_type=std_logic lab=VDD}
T {DONE after the delay, cleared as soon as WLEND falls} 2080 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=MP23b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=l337 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2800 0 0 {name=l338 sig_type=std_logic lab=DW6}
C {lab_pin.sym} 20 2830 0 0 {name=l339 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 20 2800 0 0 {name=l340 sig_type=std_logic lab=VDD}
T {NAND pull-up} 80 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2800 0 0 {name=MN23a l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2770 0 0 {name=l341 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 380 2800 0 0 {name=l342 sig_type=std_logic lab=WLEND}
C {lab_pin.sym} 420 2830 0 0 {name=l343 sig_type=std_logic lab=n23}
C {lab_pin.sym} 420 2800 0 0 {name=l344 sig_type=std_logic lab=VSS}
T {two in series, so twice the inverter width} 480 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2800 0 0 {name=MN23b l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2770 0 0 {name=l345 sig_type=std_logic lab=n23}
C {lab_pin.sym} 780 2800 0 0 {name=l346 sig_type=std_logic lab=DW6}
C {lab_pin.sym} 820 2830 0 0 {name=l347 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 2800 0 0 {name=l348 sig_type=std_logic lab=VSS}
T {NAND pull-down} 880 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2800 0 0 {name=MP24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2770 0 0 {name=l349 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 2800 0 0 {name=l350 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 1220 2830 0 0 {name=l351 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 1220 2800 0 0 {name=l352 sig_type=std_logic lab=VDD}
T {pull-up} 1280 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2800 0 0 {name=MN24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2770 0 0 {name=l353 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 1580 2800 0 0 {name=l354 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 1620 2830 0 0 {name=l355 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 2800 0 0 {name=l356 sig_type=std_logic lab=VSS}
T {pull-down} 1680 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2800 0 0 {name=MPP0 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2770 0 0 {name=l357 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 2800 0 0 {name=l358 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 2020 2830 0 0 {name=l359 sig_type=std_logic lab=DP1}
C {lab_pin.sym} 2020 2800 0 0 {name=l360 sig_type=std_logic lab=VDD}
T {pull-up} 2080 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MNP0 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 0 {name=l361 sig_type=std_logic lab=DP1}
C {lab_pin.sym} -20 3000 0 0 {name=l362 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 20 3030 0 0 {name=l363 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3000 0 0 {name=l364 sig_type=std_logic lab=VSS}
T {delay line, lets a written bitline recover} 80 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3000 0 0 {name=MPP1 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2970 0 0 {name=l365 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 3000 0 0 {name=l366 sig_type=std_logic lab=DP1}
C {lab_pin.sym} 420 3030 0 0 {name=l367 sig_type=std_logic lab=DP2}
C {lab_pin.sym} 420 3000 0 0 {name=l368 sig_type=std_logic lab=VDD}
T {pull-up} 480 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3000 0 0 {name=MNP1 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2970 0 0 {name=l369 sig_type=std_logic lab=DP2}
C {lab_pin.sym} 780 3000 0 0 {name=l370 sig_type=std_logic lab=DP1}
C {lab_pin.sym} 820 3030 0 0 {name=l371 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 3000 0 0 {name=l372 sig_type=std_logic lab=VSS}
T {delay line, lets a written bitline recover} 880 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3000 0 0 {name=MPP2 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2970 0 0 {name=l373 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 3000 0 0 {name=l374 sig_type=std_logic lab=DP2}
C {lab_pin.sym} 1220 3030 0 0 {name=l375 sig_type=std_logic lab=DP3}
C {lab_pin.sym} 1220 3000 0 0 {name=l376 sig_type=std_logic lab=VDD}
T {pull-up} 1280 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3000 0 0 {name=MNP2 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2970 0 0 {name=l377 sig_type=std_logic lab=DP3}
C {lab_pin.sym} 1580 3000 0 0 {name=l378 sig_type=std_logic lab=DP2}
C {lab_pin.sym} 1620 3030 0 0 {name=l379 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 3000 0 0 {name=l380 sig_type=std_logic lab=VSS}
T {delay line, lets a written bitline recover} 1680 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3000 0 0 {name=MPP3 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2970 0 0 {name=l381 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 3000 0 0 {name=l382 sig_type=std_logic lab=DP3}
C {lab_pin.sym} 2020 3030 0 0 {name=l383 sig_type=std_logic lab=DP4}
C {lab_pin.sym} 2020 3000 0 0 {name=l384 sig_type=std_logic lab=VDD}
T {pull-up} 2080 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=MNP3 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 0 {name=l385 sig_type=std_logic lab=DP4}
C {lab_pin.sym} -20 3200 0 0 {name=l386 sig_type=std_logic lab=DP3}
C {lab_pin.sym} 20 3230 0 0 {name=l387 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3200 0 0 {name=l388 sig_type=std_logic lab=VSS}
T {delay line, lets a written bitline recover} 80 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3200 0 0 {name=MPP4 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 3170 0 0 {name=l389 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 3200 0 0 {name=l390 sig_type=std_logic lab=DP4}
C {lab_pin.sym} 420 3230 0 0 {name=l391 sig_type=std_logic lab=PREBDELB}
C {lab_pin.sym} 420 3200 0 0 {name=l392 sig_type=std_logic lab=VDD}
T {pull-up} 480 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3200 0 0 {name=MNP4 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3170 0 0 {name=l393 sig_type=std_logic lab=PREBDELB}
C {lab_pin.sym} 780 3200 0 0 {name=l394 sig_type=std_logic lab=DP4}
C {lab_pin.sym} 820 3230 0 0 {name=l395 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 3200 0 0 {name=l396 sig_type=std_logic lab=VSS}
T {delay line, lets a written bitline recover} 880 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3200 0 0 {name=MP25a l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3170 0 0 {name=l397 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 3200 0 0 {name=l398 sig_type=std_logic lab=FSLOW}
C {lab_pin.sym} 1220 3230 0 0 {name=l399 sig_type=std_logic lab=p25}
C {lab_pin.sym} 1220 3200 0 0 {name=l400 sig_type=std_logic lab=VDD}
T {FS restored and SET low} 1280 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3200 0 0 {name=MP25b l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 3170 0 0 {name=l401 sig_type=std_logic lab=p25}
C {lab_pin.sym} 1580 3200 0 0 {name=l402 sig_type=std_logic lab=SET}
C {lab_pin.sym} 1620 3230 0 0 {name=l403 sig_type=std_logic lab=RA}
C {lab_pin.sym} 1620 3200 0 0 {name=l404 sig_type=std_logic lab=VDD}
T {NOR pull-up} 1680 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3200 0 0 {name=MN25a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3170 0 0 {name=l405 sig_type=std_logic lab=RA}
C {lab_pin.sym} 1980 3200 0 0 {name=l406 sig_type=std_logic lab=FSLOW}
C {lab_pin.sym} 2020 3230 0 0 {name=l407 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 3200 0 0 {name=l408 sig_type=std_logic lab=VSS}
T {NOR pull-down} 2080 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3400 0 0 {name=MN25b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3370 0 0 {name=l409 sig_type=std_logic lab=RA}
C {lab_pin.sym} -20 3400 0 0 {name=l410 sig_type=std_logic lab=SET}
C {lab_pin.sym} 20 3430 0 0 {name=l411 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3400 0 0 {name=l412 sig_type=std_logic lab=VSS}
T {NOR pull-down} 80 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3400 0 0 {name=MP26a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 3370 0 0 {name=l413 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 3400 0 0 {name=l414 sig_type=std_logic lab=RA}
C {lab_pin.sym} 420 3430 0 0 {name=l415 sig_type=std_logic lab=READYB}
C {lab_pin.sym} 420 3400 0 0 {name=l416 sig_type=std_logic lab=VDD}
T {NAND pull-up} 480 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3400 0 0 {name=MP26b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 3370 0 0 {name=l417 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 3400 0 0 {name=l418 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 820 3430 0 0 {name=l419 sig_type=std_logic lab=READYB}
C {lab_pin.sym} 820 3400 0 0 {name=l420 sig_type=std_logic lab=VDD}
T {NAND pull-up} 880 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3400 0 0 {name=MP26c l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3370 0 0 {name=l421 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 3400 0 0 {name=l422 sig_type=std_logic lab=PREBDELB}
C {lab_pin.sym} 1220 3430 0 0 {name=l423 sig_type=std_logic lab=READYB}
C {lab_pin.sym} 1220 3400 0 0 {name=l424 sig_type=std_logic lab=VDD}
T {NAND pull-up} 1280 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3400 0 0 {name=MN26a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3370 0 0 {name=l425 sig_type=std_logic lab=READYB}
C {lab_pin.sym} 1580 3400 0 0 {name=l426 sig_type=std_logic lab=RA}
C {lab_pin.sym} 1620 3430 0 0 {name=l427 sig_type=std_logic lab=n261}
C {lab_pin.sym} 1620 3400 0 0 {name=l428 sig_type=std_logic lab=VSS}
T {three in series} 1680 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3400 0 0 {name=MN26b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3370 0 0 {name=l429 sig_type=std_logic lab=n261}
C {lab_pin.sym} 1980 3400 0 0 {name=l430 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 2020 3430 0 0 {name=l431 sig_type=std_logic lab=n262}
C {lab_pin.sym} 2020 3400 0 0 {name=l432 sig_type=std_logic lab=VSS}
T {three in series} 2080 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3600 0 0 {name=MN26c l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3570 0 0 {name=l433 sig_type=std_logic lab=n262}
C {lab_pin.sym} -20 3600 0 0 {name=l434 sig_type=std_logic lab=PREBDELB}
C {lab_pin.sym} 20 3630 0 0 {name=l435 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3600 0 0 {name=l436 sig_type=std_logic lab=VSS}
T {three in series} 80 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3600 0 0 {name=MP27 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 3570 0 0 {name=l437 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 3600 0 0 {name=l438 sig_type=std_logic lab=READYB}
C {lab_pin.sym} 420 3630 0 0 {name=l439 sig_type=std_logic lab=READY}
C {lab_pin.sym} 420 3600 0 0 {name=l440 sig_type=std_logic lab=VDD}
T {pull-up} 480 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3600 0 0 {name=MN27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3570 0 0 {name=l441 sig_type=std_logic lab=READY}
C {lab_pin.sym} 780 3600 0 0 {name=l442 sig_type=std_logic lab=READYB}
C {lab_pin.sym} 820 3630 0 0 {name=l443 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 3600 0 0 {name=l444 sig_type=std_logic lab=VSS}
T {pull-down} 880 3640 0 0 0.2 0.2 {}
