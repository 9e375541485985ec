v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {6T SRAM bit cell. Q is on the BL side, QB on the BLB side.} -700 -480 0 0 0.4 0.4 {}
T {sg13_lv devices on logic design rules (no bitcell rules).} -700 -430 0 0 0.25 0.25 {}
T {Leakage at ff_hot, either value stored, WL=0, BL=BLB=VDD: 4.43 nA per bit, budget 6 nA (leakage bench).} -700 -405 0 0 0.25 0.25 {}
T {Read SNM: at least 194 mV at all five corners, fs_hot worst (snm bench).} -700 -380 0 0 0.25 0.25 {}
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
T {M1 access, W=0.15u L=0.13u.} -1000 45 0 0 0.18 0.18 {}
T {L: sg13_lv nmos leaks more when longer (reverse short-channel effect).} -1000 63 0 0 0.18 0.18 {}
T {At ff_hot, W=0.2u: 0.87 nA at L=0.13u, 2.3 nA at 0.18u, 7.8 nA at 0.35u} -1000 81 0 0 0.18 0.18 {}
T {(ioff bench). So every nmos in the cell is at L=0.13u.} -1000 99 0 0 0.18 0.18 {}
T {W: minimum. Less read current lets the word line end before the bitline reaches ground,} -1000 117 0 0 0.18 0.18 {}
T {which is most of the read energy. PD:AX = 3.3 in W, so the read SNM rose from 178 mV.} -1000 135 0 0 0.18 0.18 {}
T {The narrow device leaks a little more (narrow-width effect): 4.43 against 4.39 nA per bit.} -1000 153 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -180 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -210 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -320 -180 0 0 {name=l6 lab=QB}
C {lab_pin.sym} -280 -150 0 1 {name=l7 lab=Q}
C {lab_pin.sym} -280 -180 0 1 {name=l8 lab=VDD}
T {M3 pull-up, W=0.15u L=0.13u.} -380 -360 0 0 0.18 0.18 {}
T {W: minimum, weaker than the access device, so the access device wins} -380 -342 0 0 0.18 0.18 {}
T {in a write (pattern bench at sf_cold, the write-margin corner).} -380 -324 0 0 0.18 0.18 {}
T {L: 0.13u keeps read SNM up at ff_hot and fs_hot. A trial at L=0.25u} -380 -306 0 0 0.18 0.18 {}
T {cut ff_hot SNM from 195 to 143 mV. The cost is 0.8 nA more leakage.} -380 -288 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 180 0 0 {name=M2 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 150 0 1 {name=l9 lab=Q}
C {lab_pin.sym} -320 180 0 0 {name=l10 lab=QB}
C {lab_pin.sym} -280 210 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -280 180 0 1 {name=l12 lab=VSS}
T {M2 pull-down, W=0.50u L=0.13u.} -380 240 0 0 0.18 0.18 {}
T {W: PD:AX = 3.3 in W against the 0.15 um access device.} -380 258 0 0 0.18 0.18 {}
T {It holds the read-disturbed low node down, which sets the read SNM.} -380 276 0 0 0.18 0.18 {}
T {L: 0.13u for least leakage, as M1.} -380 294 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -180 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -210 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 280 -180 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 320 -150 0 1 {name=l15 lab=QB}
C {lab_pin.sym} 320 -180 0 1 {name=l16 lab=VDD}
T {M6 pull-up, QB side, W=0.15u L=0.13u.} 350 -140 0 0 0.18 0.18 {}
T {Same size and reasons as M3: the cell is symmetric.} 350 -122 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 180 0 0 {name=M5 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 150 0 1 {name=l17 lab=QB}
C {lab_pin.sym} 280 180 0 0 {name=l18 lab=Q}
C {lab_pin.sym} 320 210 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 320 180 0 1 {name=l20 lab=VSS}
T {M5 pull-down, QB side, W=0.50u L=0.13u.} 350 230 0 0 0.18 0.18 {}
T {Same size and reasons as M2: the cell is symmetric.} 350 248 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l21 lab=BLB}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=WL}
C {lab_pin.sym} 620 30 0 1 {name=l23 lab=QB}
C {lab_pin.sym} 620 0 0 1 {name=l24 lab=VSS}
T {M4 access, BLB side, W=0.15u L=0.13u.} 560 60 0 0 0.18 0.18 {}
T {Same size and reasons as M1: the cell is symmetric.} 560 78 0 0 0.18 0.18 {}
