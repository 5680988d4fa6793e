bitcell read current against word-line and bit-line voltage, stored 0 on the BL side
.param vdd=1.2

vdd vdd 0 {vdd}
vwl wl 0 0
vbl bl 0 {vdd}
vblb blb 0 {vdd}
xdut bl blb wl vdd 0 bitcell

* q is set low in hold, so BL is the line that falls in a read; each point starts from the one before
.nodeset v(xdut.q)=0 v(xdut.qb)={vdd}
.options klu method=gear reltol=1e-4

* BL reaches above vdd because the precharge's gate charge lifts it, WL a little past both rails
.control
set wr_singlescale
set wr_vecnames
set numdgt=9
dc vbl 0 1.4 10m vwl -0.1 1.3 10m
wrdata read_sweep.txt v(wl) v(bl) i(vbl) v(xdut.q)
.endc

.end
