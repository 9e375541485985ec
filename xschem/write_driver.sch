v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stacked write driver} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=BL}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=BLB}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=WEN}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=DT}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=DF}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=BL}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=WEN}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=nbl}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {enable next to the bitline keeps the data device's junction off it} 80 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=nbl}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=DF}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {pulls BL to 0 V before the word line arrives} 480 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=WEN}
C {lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=nblb}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {as MN1} 880 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=nblb}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=DT}
C {lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {as MN2} 1280 40 0 0 0.2 0.2 {}
