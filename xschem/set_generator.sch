v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {set-signal generator} 0 -300 0 0 0.4 0.4 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=WL}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=FS}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=SET}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=WLF}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=WL}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {small, balanced trip near VDD/2} 80 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=A}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=WL}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {first gate on the far-end word line, kept small} 480 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=A}
C {lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=SET}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {slow set, starts the tails gently before the fast set} 880 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=A}
C {lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=B}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {drives the word-line-off pull-down} 1280 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=B}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=A}
C {lab_pin.sym} 1620 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {drives the word-line-off pull-down} 1680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MNA0 l=0.13u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 sig_type=std_logic lab=FS}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=WL}
C {lab_pin.sym} 2020 30 0 0 {name=l23 sig_type=std_logic lab=s0}
C {lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {copy of the cell's access device, 2 fingers of 0.15 um on a shared drain to keep FS light} 2080 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MND0 l=0.13u w=1.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 sig_type=std_logic lab=s0}
C {lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 230 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {copy of the cell's pull-down, gate held high as a stored 1} 80 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MNA1 l=0.13u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l29 sig_type=std_logic lab=FS}
C {lab_pin.sym} 380 200 0 0 {name=l30 sig_type=std_logic lab=WL}
C {lab_pin.sym} 420 230 0 0 {name=l31 sig_type=std_logic lab=s1}
C {lab_pin.sym} 420 200 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {access copy} 480 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MND1 l=0.13u w=1.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l33 sig_type=std_logic lab=s1}
C {lab_pin.sym} 780 200 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 230 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {pull-down copy} 880 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MNA2 l=0.13u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l37 sig_type=std_logic lab=FS}
C {lab_pin.sym} 1180 200 0 0 {name=l38 sig_type=std_logic lab=WL}
C {lab_pin.sym} 1220 230 0 0 {name=l39 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1220 200 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {access copy} 1280 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MND2 l=0.13u w=1.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l41 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1580 200 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 230 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 200 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {pull-down copy} 1680 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MNF l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l45 sig_type=std_logic lab=WLF}
C {lab_pin.sym} 1980 200 0 0 {name=l46 sig_type=std_logic lab=B}
C {lab_pin.sym} 2020 230 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 200 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {pulls the shared word-line-off line low against its weak pull-up} 2080 240 0 0 0.2 0.2 {}
