v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {6T bit cell, Q on the BL side} -700 -480 0 0 0.4 0.4 {}
T {sg13_lv devices on the logic rules} -700 -430 0 0 0.25 0.25 {}
C {iopin.sym} -880 -200 0 0 {name=p1 lab=BL}
C {iopin.sym} -880 -170 0 0 {name=p2 lab=BLB}
C {ipin.sym} -880 -140 0 0 {name=p3 lab=WL}
C {iopin.sym} -880 -110 0 0 {name=p4 lab=VDD}
C {iopin.sym} -880 -80 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 0 0 0 {name=M1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -30 0 1 {name=l1 lab=BL}
C {lab_pin.sym} -620 0 0 0 {name=l2 lab=WL}
C {lab_pin.sym} -580 30 0 1 {name=l3 lab=Q}
C {lab_pin.sym} -580 0 0 1 {name=l4 lab=VSS}
T {access, minimum, so the word line can end before the bitline reaches ground} -1000 45 0 0 0.18 0.18 {}
T {every NMOS at minimum length, since longer ones leak more in this kit} -1000 63 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -180 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -210 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -320 -180 0 0 {name=l6 lab=QB}
C {lab_pin.sym} -280 -150 0 1 {name=l7 lab=Q}
C {lab_pin.sym} -280 -180 0 1 {name=l8 lab=VDD}
T {pull-up, minimum, weaker than the access device so that a write wins} -380 -360 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 180 0 0 {name=M2 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 150 0 1 {name=l9 lab=Q}
C {lab_pin.sym} -320 180 0 0 {name=l10 lab=QB}
C {lab_pin.sym} -280 210 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -280 180 0 1 {name=l12 lab=VSS}
T {pull-down, 3.3 times the access device for read SNM} -380 240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -180 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -210 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 280 -180 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 320 -150 0 1 {name=l15 lab=QB}
C {lab_pin.sym} 320 -180 0 1 {name=l16 lab=VDD}
T {same as M3} 350 -140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 180 0 0 {name=M5 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 150 0 1 {name=l17 lab=QB}
C {lab_pin.sym} 280 180 0 0 {name=l18 lab=Q}
C {lab_pin.sym} 320 210 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 320 180 0 1 {name=l20 lab=VSS}
T {same as M2} 350 230 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l21 lab=BLB}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=WL}
C {lab_pin.sym} 620 30 0 1 {name=l23 lab=QB}
C {lab_pin.sym} 620 0 0 1 {name=l24 lab=VSS}
T {same as M1} 560 60 0 0 0.18 0.18 {}
