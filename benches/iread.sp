bitcell read current, stored 0 on the BL side
.param vdd=1.2

vdd vdd 0 {vdd}
vwl wl 0 {vdd}
vblb blb 0 {vdd}
vbl bl 0 {vdd}
xdut bl blb wl vdd 0 bitcell

* the state is set in hold and WL is raised by the sweep, so a read upset shows as q above vdd/2
.nodeset v(xdut.q)=0 v(xdut.qb)={vdd}
.dc vwl 0 {vdd} 10m

* both grow with WL, so their extremes are the values at WL = vdd, read without the fragile end point
.meas dc q_read max v(xdut.q)
.meas dc bl_current min i(vbl)
.meas dc read_current_ua param='q_read < vdd/2 ? -1e6*bl_current : 1/0'

.end
