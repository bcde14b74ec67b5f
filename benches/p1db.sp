* eisvogel p1db: a 2.44 GHz tone stepped through its levels in one transient
.include ip/ind_q8.spice
.include ip/eisvogel.spice

.param code=8

Xdut rfin out iref vdd b3 b2 b1 b0 vdd vss eisvogel
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 10u
Cload out 0 200f

.include benches/code_pins.inc

* EMF amplitude of each step, from eisvogel.benches
Vamp amp 0 pwl({{steps}})
Bs src 0 v = v(amp)*sin(6.283185307*2.44e9*time)
Rs src rfin 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(src) v(out)
tran 2p {{stop}} 0 2p
linearize v(src) v(out)
let vs = v(src)
let vout = v(out)
wrdata p1db.dat vs vout
.endc
.end
