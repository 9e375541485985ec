* model: cell read current and replica stack current against the falling line
.include "@HEADER@"
.include "@NETLIST@"
.option klu

Vdd vdd 0 {vdd}
Vwl wl 0 {vdd}

* accessed cell storing 0, so it pulls BL down
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}
Xcell bl blb wl vdd 0 bitcell
.nodeset v(xcell.q)=0 v(xcell.qb)={vdd}

* one row's set generator with its stacks on FS
Vfs fs 0 {vdd}
Vset set 0 0
Vwlf wlf 0 {vdd}
Xgen wl fs set wlf vdd 0 set_generator

.control
set wr_singlescale
set wr_vecnames
dc vbl @LOW@ @VDD@ 0.005
wrdata cell.txt i(vbl)
dc vfs @LOW@ @VDD@ 0.005
wrdata stack.txt i(vfs)
quit
.endc
.end
