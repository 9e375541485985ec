v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input latch with dual-rail release} 0 -300 0 0 0.4 0.4 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=D}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=CYC}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=CYCB}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=RELB}
C {opin.sym} -300 -80 0 0 {name=p5 lab=T}
C {opin.sym} -300 -50 0 0 {name=p6 lab=F}
C {opin.sym} -300 -20 0 0 {name=p7 lab=L}
C {iopin.sym} -300 10 0 0 {name=p8 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=D}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CYCB}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=M}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {transparent in standby} 80 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=M}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=CYC}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=D}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {transparent in standby} 480 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=M}
C {lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=LB}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {pull-up} 880 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=LB}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=M}
C {lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {pull-down} 1280 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=LB}
C {lab_pin.sym} 1620 30 0 0 {name=l19 sig_type=std_logic lab=L}
C {lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {pull-up} 1680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 sig_type=std_logic lab=L}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=LB}
C {lab_pin.sym} 2020 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {pull-down} 2080 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNK l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 sig_type=std_logic lab=L}
C {lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=CYC}
C {lab_pin.sym} 20 230 0 0 {name=l27 sig_type=std_logic lab=M}
C {lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {feedback, closed while CYC is high} 80 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MPK l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l29 sig_type=std_logic lab=M}
C {lab_pin.sym} 380 200 0 0 {name=l30 sig_type=std_logic lab=CYCB}
C {lab_pin.sym} 420 230 0 0 {name=l31 sig_type=std_logic lab=L}
C {lab_pin.sym} 420 200 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {feedback, closed while CYC is high} 480 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MPTa l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 200 0 0 {name=l34 sig_type=std_logic lab=LB}
C {lab_pin.sym} 820 230 0 0 {name=l35 sig_type=std_logic lab=pT}
C {lab_pin.sym} 820 200 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {two in series, so about three times the NMOS width} 880 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MPTb l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l37 sig_type=std_logic lab=pT}
C {lab_pin.sym} 1180 200 0 0 {name=l38 sig_type=std_logic lab=RELB}
C {lab_pin.sym} 1220 230 0 0 {name=l39 sig_type=std_logic lab=T}
C {lab_pin.sym} 1220 200 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {NOR pull-up} 1280 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MNTa l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l41 sig_type=std_logic lab=T}
C {lab_pin.sym} 1580 200 0 0 {name=l42 sig_type=std_logic lab=LB}
C {lab_pin.sym} 1620 230 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 200 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {NOR pull-down} 1680 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MNTb l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l45 sig_type=std_logic lab=T}
C {lab_pin.sym} 1980 200 0 0 {name=l46 sig_type=std_logic lab=RELB}
C {lab_pin.sym} 2020 230 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 200 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {NOR pull-down} 2080 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPFa l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=L}
C {lab_pin.sym} 20 430 0 0 {name=l51 sig_type=std_logic lab=pF}
C {lab_pin.sym} 20 400 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {two in series, so about three times the NMOS width} 80 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MPFb l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l53 sig_type=std_logic lab=pF}
C {lab_pin.sym} 380 400 0 0 {name=l54 sig_type=std_logic lab=RELB}
C {lab_pin.sym} 420 430 0 0 {name=l55 sig_type=std_logic lab=F}
C {lab_pin.sym} 420 400 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {NOR pull-up} 480 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MNFa l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l57 sig_type=std_logic lab=F}
C {lab_pin.sym} 780 400 0 0 {name=l58 sig_type=std_logic lab=L}
C {lab_pin.sym} 820 430 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 400 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {NOR pull-down} 880 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MNFb l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l61 sig_type=std_logic lab=F}
C {lab_pin.sym} 1180 400 0 0 {name=l62 sig_type=std_logic lab=RELB}
C {lab_pin.sym} 1220 430 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 400 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {NOR pull-down} 1280 440 0 0 0.2 0.2 {}
