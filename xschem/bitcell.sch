v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {6T SRAM bit cell, sg13_lv only, logic design rules (no bitcell rules). Storage nodes: Q on the BL side, QB on the BLB side.} -700 -420 0 0 0.4 0.4 {}
T {Sized from benches/ioff.sp (tt and ff_hot). In sg13_lv nmos the off current rises with L (reverse short-channel effect: at ff_hot W=0.2u} -700 -380 0 0 0.25 0.25 {}
T {leaks 0.87 nA at L=0.13u, 2.3 nA at 0.18u, 7.8 nA at 0.35u), and W=0.2-0.3u leaks less than W=0.15u (narrow-width effect), so every nmos is at L=0.13u.} -700 -355 0 0 0.25 0.25 {}
T {Cell at ff_hot, storing either value, WL=0, BL=BLB=VDD: 4.4 nA (budget 6 nA). Read SNM >= 178 mV at all five corners (fs_hot worst).} -700 -330 0 0 0.25 0.25 {}
C {iopin.sym} -880 -200 0 0 {name=p1 lab=BL}
C {iopin.sym} -880 -170 0 0 {name=p2 lab=BLB}
C {ipin.sym} -880 -140 0 0 {name=p3 lab=WL}
C {iopin.sym} -880 -110 0 0 {name=p4 lab=VDD}
C {iopin.sym} -880 -80 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 0 0 0 {name=M1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -30 0 1 {name=l1 lab=BL}
C {lab_pin.sym} -620 0 0 0 {name=l2 lab=WL}
C {lab_pin.sym} -580 30 0 1 {name=l3 lab=Q}
C {lab_pin.sym} -580 0 0 1 {name=l4 lab=VSS}
T {access, W=0.30u L=0.13u: minimum L, the least-leaking nmos length (ff_hot 1.07 nA at W=0.3u);} -700 60 0 0 0.18 0.18 {}
T {widest access that keeps the cell in its 6 nA budget with PD:AX >= 1.5, for read current} -700 78 0 0 0.18 0.18 {}
T {(77 uA at tt, 42 uA at ss_cold); W=0.15u would leak more (1.1 nA) for 30% less current} -700 96 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -180 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -210 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -320 -180 0 0 {name=l6 lab=QB}
C {lab_pin.sym} -280 -150 0 1 {name=l7 lab=Q}
C {lab_pin.sym} -280 -180 0 1 {name=l8 lab=VDD}
T {pull-up, W=0.15u L=0.13u: minimum width, on current 48 uA at tt, weaker than the access (117 uA),} -380 -260 0 0 0.18 0.18 {}
T {so a write flips the cell in 40 ps at sf_cold; L=0.13u rather than longer keeps read SNM up at} -380 -242 0 0 0.18 0.18 {}
T {ff_hot and fs_hot (a trial with L=0.25u cut ff_hot SNM from 195 to 143 mV) for 0.8 nA more leakage} -380 -224 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 180 0 0 {name=M2 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 150 0 1 {name=l9 lab=Q}
C {lab_pin.sym} -320 180 0 0 {name=l10 lab=QB}
C {lab_pin.sym} -280 210 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -280 180 0 1 {name=l12 lab=VSS}
T {pull-down, W=0.50u L=0.13u: PD:AX = 1.67 in W, 1.64 in on current (191 vs 117 uA at tt),} -380 240 0 0 0.18 0.18 {}
T {holds the read-disturbed low node at 0.13 V (tt), 0.19 V (ff_hot); minimum L for least leakage} -380 258 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -180 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -210 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 280 -180 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 320 -150 0 1 {name=l15 lab=QB}
C {lab_pin.sym} 320 -180 0 1 {name=l16 lab=VDD}
T {pull-up, QB side, W=0.15u L=0.13u: the cell is symmetric;} 350 -140 0 0 0.18 0.18 {}
T {same size and reasons as M3} 350 -122 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 180 0 0 {name=M5 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 150 0 1 {name=l17 lab=QB}
C {lab_pin.sym} 280 180 0 0 {name=l18 lab=Q}
C {lab_pin.sym} 320 210 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 320 180 0 1 {name=l20 lab=VSS}
T {pull-down, QB side, W=0.50u L=0.13u: the cell is symmetric;} 350 230 0 0 0.18 0.18 {}
T {same size and reasons as M2} 350 248 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M4 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l21 lab=BLB}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=WL}
C {lab_pin.sym} 620 30 0 1 {name=l23 lab=QB}
C {lab_pin.sym} 620 0 0 1 {name=l24 lab=VSS}
T {access, BLB side, W=0.30u L=0.13u: the cell is symmetric;} 560 60 0 0 0.18 0.18 {}
T {same size and reasons as M1} 560 78 0 0 0.18 0.18 {}
