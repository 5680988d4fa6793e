bitcell write trip, BL swept down against a stored 1
.param vdd=1.2

vdd vdd 0 {vdd}
vwl wl 0 {vdd}
vblb blb 0 {vdd}
vbl bl 0 {vdd}
xdut bl blb wl vdd 0 bitcell

.nodeset v(xdut.q)={vdd} v(xdut.qb)=0
.dc vbl {vdd} 0 -1m

* find at the first point of a falling sweep fails for some vdd, so the start is read one percent in
* a cell that does not start at q = 1 has no falling crossing, and the ternary voids the figure should one appear
.meas dc q_start find v(xdut.q) at={0.99*vdd}
.meas dc trip_v when v(xdut.q)={vdd/2} fall=1
.meas dc write_trip_mv param='q_start > vdd/2 ? 1000*trip_v : 1/0'

.end
