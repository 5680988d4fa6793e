bitcell write trip, slow transient ramp of BL against a stored 1
.param vdd=1.2

vdd vdd 0 {vdd}
vwl wl 0 {vdd}
vblb blb 0 {vdd}
* 1 mV/ns, slow against the flip of the cell
vbl bl 0 pwl(0 {vdd} 10n {vdd} {10n + vdd*1u} 0)
xdut bl blb wl vdd 0 bitcell

.ic v(xdut.q)={vdd} v(xdut.qb)=0
.tran 1n 1250n 0 1n

.meas tran ramp_trip_v find v(bl) when v(xdut.q)={vdd/2} fall=1
.meas tran ramp_trip_mv param='1000*ramp_trip_v'

.end
