* read static noise margin of the 6T cell, butterfly method, nominal devices
* Read condition: WL, BL and BLB at vdd.
* One forced storage node breaks each cell's loop. xc1 gives half A (Q in, QB out),
* xc2 gives half B (QB in, Q out). Both inputs sweep 0..vdd as s sweeps 0..1.
* A forcing source carries the current of the inverter that drives that node,
* which takes that inverter out of the loop.
* benches/snm.py reads snm_curves.txt from the run folder and prints read_snm_mv.
Xc1 BL BLB WL VDD 0 bitcell
Xc2 BL BLB WL VDD 0 bitcell
Vdd VDD 0 {vdd}
Vbl BL 0 {vdd}
Vblb BLB 0 {vdd}
Vwl WL 0 {vdd}
Vs s 0 0
Eq xc1.q 0 s 0 {vdd}
Eqb xc2.qb 0 s 0 {vdd}
.control
dc vs 0 1 0.001
set wr_singlescale
set wr_vecnames
let a_in = v(xc1.q)
let a_out = v(xc1.qb)
let b_in = v(xc2.qb)
let b_out = v(xc2.q)
wrdata snm_curves.txt a_in a_out b_in b_out
quit
.endc
.end
