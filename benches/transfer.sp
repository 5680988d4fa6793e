dac6 transfer, every code by DC into 1 pF
.param vdd=1.2 vrefh=1.2 vrefl=0.6

vrefh vrefh 0 {vrefh}
vrefl vrefl 0 {vrefl}
xdut d5 d4 d3 d2 d1 d0 vout vrefh vrefl 0 dac6
cload vout 0 1p

* the code is swept as a voltage and each bit taken from it at 0 or vdd
vcode code 0 0
bd0 d0 0 v={vdd}*(floor((v(code)+0.5)/1)-2*floor((v(code)+0.5)/2))
bd1 d1 0 v={vdd}*(floor((v(code)+0.5)/2)-2*floor((v(code)+0.5)/4))
bd2 d2 0 v={vdd}*(floor((v(code)+0.5)/4)-2*floor((v(code)+0.5)/8))
bd3 d3 0 v={vdd}*(floor((v(code)+0.5)/8)-2*floor((v(code)+0.5)/16))
bd4 d4 0 v={vdd}*(floor((v(code)+0.5)/16)-2*floor((v(code)+0.5)/32))
bd5 d5 0 v={vdd}*(floor((v(code)+0.5)/32)-2*floor((v(code)+0.5)/64))

* the default reltol stops each point within some 0.6 mV of its answer, which showed as 0.04 LSB of DNL
.options reltol=1e-5

.control
set wr_singlescale
set wr_vecnames
set numdgt=9
dc vcode 0 63 1
wrdata transfer.txt v(code) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vout) v(vrefh) v(vrefl)
.endc

.end
