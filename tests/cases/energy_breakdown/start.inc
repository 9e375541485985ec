* start state of the small energy bench
.ic v(xdut.xctl.cycbi)={vdd} v(xdut.xcol1.xcell0.q)=0 v(xdut.xcol1.xcell0.qb)={vdd}
.ic v(csb)={vdd}
