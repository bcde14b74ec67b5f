* eisvogel tone: whole chain in transient with a -40 dBm tone at 2.44 GHz
.include ip/ind_q8.spice
.include ip/eisvogel.spice

.param code=8

Xdut rfin out iref vdd b3 b2 b1 b0 vdd vss eisvogel
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 10u
Cload out 0 200f

.include benches/code_pins.inc

* -40 dBm available from 50 ohm, EMF amplitude sqrt(8 x 50 x 1e-7)
Vs src 0 dc 0 sin(0 6.325m 2.44e9)
Rs src rfin 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(src) v(out)
tran 2p 40n 0 2p
linearize v(src) v(out)
let vs = v(src)
let vout = v(out)
wrdata tone.dat vs vout
.endc
.end
