v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2-to-4 predecoder with word-line enable} 0 -300 0 0 0.4 0.4 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=AT0}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=AF0}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=AT1}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=AF1}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=WLEN}
C {opin.sym} -300 -50 0 0 {name=p6 lab=P0}
C {opin.sym} -300 -20 0 0 {name=p7 lab=P1}
C {opin.sym} -300 10 0 0 {name=p8 lab=P2}
C {opin.sym} -300 40 0 0 {name=p9 lab=P3}
C {iopin.sym} -300 70 0 0 {name=p10 lab=VDD}
C {iopin.sym} -300 100 0 0 {name=p11 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP0a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=AF0}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=PB0}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {WLEN ends the word line directly, four gates after SET} 80 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP0b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=AF1}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=PB0}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {NAND pull-up} 480 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP0c l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=PB0}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {NAND pull-up} 880 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN0a l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=PB0}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=AF1}
C {lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=n0a}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {three in series, the late rails at the top} 1280 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN0b l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=n0a}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=AF0}
C {lab_pin.sym} 1620 30 0 0 {name=l19 sig_type=std_logic lab=n0b}
C {lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {NAND pull-down} 1680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MN0c l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 sig_type=std_logic lab=n0b}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 2020 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {NAND pull-down} 2080 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP0d l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=PB0}
C {lab_pin.sym} 20 230 0 0 {name=l27 sig_type=std_logic lab=P0}
C {lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {four word-line NAND gates and the column wire} 80 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MN0d l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l29 sig_type=std_logic lab=P0}
C {lab_pin.sym} 380 200 0 0 {name=l30 sig_type=std_logic lab=PB0}
C {lab_pin.sym} 420 230 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {pull-down} 480 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MP1a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 200 0 0 {name=l34 sig_type=std_logic lab=AT0}
C {lab_pin.sym} 820 230 0 0 {name=l35 sig_type=std_logic lab=PB1}
C {lab_pin.sym} 820 200 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {NAND pull-up} 880 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MP1b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 200 0 0 {name=l38 sig_type=std_logic lab=AF1}
C {lab_pin.sym} 1220 230 0 0 {name=l39 sig_type=std_logic lab=PB1}
C {lab_pin.sym} 1220 200 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {NAND pull-up} 1280 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MP1c l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 200 0 0 {name=l42 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 1620 230 0 0 {name=l43 sig_type=std_logic lab=PB1}
C {lab_pin.sym} 1620 200 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {NAND pull-up} 1680 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MN1a l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l45 sig_type=std_logic lab=PB1}
C {lab_pin.sym} 1980 200 0 0 {name=l46 sig_type=std_logic lab=AF1}
C {lab_pin.sym} 2020 230 0 0 {name=l47 sig_type=std_logic lab=n1a}
C {lab_pin.sym} 2020 200 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {three in series, the late rails at the top} 2080 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MN1b l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l49 sig_type=std_logic lab=n1a}
C {lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=AT0}
C {lab_pin.sym} 20 430 0 0 {name=l51 sig_type=std_logic lab=n1b}
C {lab_pin.sym} 20 400 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {NAND pull-down} 80 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MN1c l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l53 sig_type=std_logic lab=n1b}
C {lab_pin.sym} 380 400 0 0 {name=l54 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 420 430 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {NAND pull-down} 480 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MP1d l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 400 0 0 {name=l58 sig_type=std_logic lab=PB1}
C {lab_pin.sym} 820 430 0 0 {name=l59 sig_type=std_logic lab=P1}
C {lab_pin.sym} 820 400 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {four word-line NAND gates and the column wire} 880 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MN1d l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l61 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1180 400 0 0 {name=l62 sig_type=std_logic lab=PB1}
C {lab_pin.sym} 1220 430 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 400 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {pull-down} 1280 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=MP2a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 400 0 0 {name=l66 sig_type=std_logic lab=AF0}
C {lab_pin.sym} 1620 430 0 0 {name=l67 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 1620 400 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {NAND pull-up} 1680 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=MP2b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 400 0 0 {name=l70 sig_type=std_logic lab=AT1}
C {lab_pin.sym} 2020 430 0 0 {name=l71 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 2020 400 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {NAND pull-up} 2080 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP2c l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l74 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 20 630 0 0 {name=l75 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 20 600 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {NAND pull-up} 80 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MN2a l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l77 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 380 600 0 0 {name=l78 sig_type=std_logic lab=AT1}
C {lab_pin.sym} 420 630 0 0 {name=l79 sig_type=std_logic lab=n2a}
C {lab_pin.sym} 420 600 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {three in series, the late rails at the top} 480 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MN2b l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l81 sig_type=std_logic lab=n2a}
C {lab_pin.sym} 780 600 0 0 {name=l82 sig_type=std_logic lab=AF0}
C {lab_pin.sym} 820 630 0 0 {name=l83 sig_type=std_logic lab=n2b}
C {lab_pin.sym} 820 600 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {NAND pull-down} 880 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MN2c l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l85 sig_type=std_logic lab=n2b}
C {lab_pin.sym} 1180 600 0 0 {name=l86 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 1220 630 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {NAND pull-down} 1280 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MP2d l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 600 0 0 {name=l90 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 1620 630 0 0 {name=l91 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1620 600 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {four word-line NAND gates and the column wire} 1680 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MN2d l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l93 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1980 600 0 0 {name=l94 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 2020 630 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 600 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {pull-down} 2080 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MP3a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l98 sig_type=std_logic lab=AT0}
C {lab_pin.sym} 20 830 0 0 {name=l99 sig_type=std_logic lab=PB3}
C {lab_pin.sym} 20 800 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {NAND pull-up} 80 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MP3b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 800 0 0 {name=l102 sig_type=std_logic lab=AT1}
C {lab_pin.sym} 420 830 0 0 {name=l103 sig_type=std_logic lab=PB3}
C {lab_pin.sym} 420 800 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {NAND pull-up} 480 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MP3c l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 800 0 0 {name=l106 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 820 830 0 0 {name=l107 sig_type=std_logic lab=PB3}
C {lab_pin.sym} 820 800 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {NAND pull-up} 880 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MN3a l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l109 sig_type=std_logic lab=PB3}
C {lab_pin.sym} 1180 800 0 0 {name=l110 sig_type=std_logic lab=AT1}
C {lab_pin.sym} 1220 830 0 0 {name=l111 sig_type=std_logic lab=n3a}
C {lab_pin.sym} 1220 800 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {three in series, the late rails at the top} 1280 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MN3b l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l113 sig_type=std_logic lab=n3a}
C {lab_pin.sym} 1580 800 0 0 {name=l114 sig_type=std_logic lab=AT0}
C {lab_pin.sym} 1620 830 0 0 {name=l115 sig_type=std_logic lab=n3b}
C {lab_pin.sym} 1620 800 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {NAND pull-down} 1680 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=MN3c l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l117 sig_type=std_logic lab=n3b}
C {lab_pin.sym} 1980 800 0 0 {name=l118 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 2020 830 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 800 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {NAND pull-down} 2080 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MP3d l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l122 sig_type=std_logic lab=PB3}
C {lab_pin.sym} 20 1030 0 0 {name=l123 sig_type=std_logic lab=P3}
C {lab_pin.sym} 20 1000 0 0 {name=l124 sig_type=std_logic lab=VDD}
T {four word-line NAND gates and the column wire} 80 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MN3d l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l125 sig_type=std_logic lab=P3}
C {lab_pin.sym} 380 1000 0 0 {name=l126 sig_type=std_logic lab=PB3}
C {lab_pin.sym} 420 1030 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1000 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {pull-down} 480 1040 0 0 0.2 0.2 {}
