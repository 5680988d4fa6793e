bitcell static noise margin, hold and read butterflies
.param vdd=1.2
.param vcell={vdd}
.param vwl={vdd}

vdd vdd 0 {vcell}
vwl wl 0 {vwl}
vbl bl 0 {vcell}
vblb blb 0 {vcell}
xdut bl blb wl vdd 0 bitcell

* each storage node is forced through its own switch resistor, opened while the other one is swept
vq force_q 0 0
rq force_q xdut.q 1e-3
vqb force_qb 0 0
rqb force_qb xdut.qb 1e-3

.control
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]
let level = @vwl[dc]

* the post takes the sweeps' end from here, since the cell supply may differ from vdd
echo "vcell = $&supply" > supply.txt
echo "vwl = $&level" >> supply.txt

* read, WL at vwl
alter rqb resistance = 1e12
dc vq 0 $&supply 1m
wrdata read_q.txt v(xdut.q) v(xdut.qb)
alter rqb resistance = 1e-3
alter rq resistance = 1e12
dc vqb 0 $&supply 1m
wrdata read_qb.txt v(xdut.qb) v(xdut.q)

* hold, WL at 0
alter vwl dc = 0
dc vqb 0 $&supply 1m
wrdata hold_qb.txt v(xdut.qb) v(xdut.q)
alter rq resistance = 1e-3
alter rqb resistance = 1e12
dc vq 0 $&supply 1m
wrdata hold_q.txt v(xdut.q) v(xdut.qb)
.endc

.end
