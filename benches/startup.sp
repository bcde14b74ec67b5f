startup: whole top from a 1 us supply ramp, at codes 0, 8 and 15
.include ip/ind_q8.spice
.include ip/eisvogel.spice

.param code=8
Vdd vdd 0 pwl(0 0 1u {vdd})
Vss vss 0 0
Iref vdd iref pwl(0 0 1u 10u)

* code pins, ramping with the supply
Vb3 p3 0 pwl(0 0 1u {vdd*floor(code/8)})
Vb2 p2 0 pwl(0 0 1u {vdd*(floor(code/4)-2*floor(code/8))})
Vb1 p1 0 pwl(0 0 1u {vdd*(floor(code/2)-2*floor(code/4))})
Vb0 p0 0 pwl(0 0 1u {vdd*(code-2*floor(code/2))})
Rb3 p3 b3 1k
Rb2 p2 b2 1k
Rb1 p1 b1 1k
Rb0 p0 b0 1k

* RF port and detector load
Rs rfin 0 50
Cload out 0 200f

Xdut rfin out iref vdd b3 b2 b1 b0 vdd vss eisvogel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdd) v(xdut.xcore.pw)

alterparam code=0
reset
tran 10n 40u 0 20n uic
let idd = -i(vdd)
let vpw = v(xdut.xcore.pw)
wrdata startup_c0.dat idd vpw

alterparam code=8
reset
tran 10n 40u 0 20n uic
let idd = -i(vdd)
let vpw = v(xdut.xcore.pw)
wrdata startup_c8.dat idd vpw

alterparam code=15
reset
tran 10n 40u 0 20n uic
let idd = -i(vdd)
let vpw = v(xdut.xcore.pw)
wrdata startup_c15.dat idd vpw
.endc
.end
