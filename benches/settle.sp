dac6 settling of code steps into 1 pF
* written by kelbit/dac/settle.py (python3 -m kelbit.dac.settle deck) from the schedule that its post reads
.param vdd=1.2 vrefh=1.2 vrefl=0.6

vrefh vrefh 0 {vrefh}
vrefl vrefl 0 {vrefl}
xdut d5 d4 d3 d2 d1 d0 vout vrefh vrefl 0 dac6
cload vout 0 1p

* code 31, then 32, 31, 0, 63 and 0, each held 1000 ns
vd5 d5 0 pwl(0n 0 10n 0 10.05n {vdd} 1010n {vdd} 1010.05n 0 3010n 0 3010.05n {vdd} 4010n {vdd} 4010.05n 0)
vd4 d4 0 pwl(0n {vdd} 10n {vdd} 10.05n 0 1010n 0 1010.05n {vdd} 2010n {vdd} 2010.05n 0 3010n 0 3010.05n {vdd} 4010n {vdd} 4010.05n 0)
vd3 d3 0 pwl(0n {vdd} 10n {vdd} 10.05n 0 1010n 0 1010.05n {vdd} 2010n {vdd} 2010.05n 0 3010n 0 3010.05n {vdd} 4010n {vdd} 4010.05n 0)
vd2 d2 0 pwl(0n {vdd} 10n {vdd} 10.05n 0 1010n 0 1010.05n {vdd} 2010n {vdd} 2010.05n 0 3010n 0 3010.05n {vdd} 4010n {vdd} 4010.05n 0)
vd1 d1 0 pwl(0n {vdd} 10n {vdd} 10.05n 0 1010n 0 1010.05n {vdd} 2010n {vdd} 2010.05n 0 3010n 0 3010.05n {vdd} 4010n {vdd} 4010.05n 0)
vd0 d0 0 pwl(0n {vdd} 10n {vdd} 10.05n 0 1010n 0 1010.05n {vdd} 2010n {vdd} 2010.05n 0 3010n 0 3010.05n {vdd} 4010n {vdd} 4010.05n 0)

* as tight as the transfer bench's, so that a step's final value is the one it settles to
.options reltol=1e-5

.control
set wr_singlescale
set wr_vecnames
set numdgt=9
tran 0.05n 5010n 0 1n
wrdata settle.txt v(vout) v(vrefh) v(vrefl) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc

.end
