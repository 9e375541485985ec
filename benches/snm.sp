* read static noise margin of the 6T cell, butterfly method, nominal devices
* Read condition: word line and both bitlines at VDD. The loop is broken by forcing one storage
* node of each of two cells: in xc1, Q is forced and QB follows through its inverter and access
* device (half A, input Q, output QB); in xc2, QB is forced and Q follows (half B, input QB,
* output Q). The forcing sources only supply the current of the opposite inverter, which is
* thereby out of the loop. Both inputs sweep 0..vdd together (s sweeps 0..1).
* Writes snm_curves.txt (columns a_in a_out b_in b_out, header line) in the run folder;
* benches/snm.py computes the largest square in each lobe and prints read_snm_mv.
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
.endc
.end
