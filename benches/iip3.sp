* eisvogel iip3: two tones 10 MHz apart around 2.44 GHz
.include ip/ind_q8.spice
.include ip/eisvogel.spice

.param code=8

Xdut rfin out iref vdd b3 b2 b1 b0 vdd vss eisvogel
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 10u
Cload out 0 200f

.include benches/code_pins.inc

* two tones of -45 dBm each, EMF amplitude sqrt(8 x 50 x 10^-7.5) each
Vs1 src mid dc 0 sin(0 3.557m 2.435e9)
Vs2 mid 0 dc 0 sin(0 3.557m 2.445e9)
Rs src rfin 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(src) v(out)
tran 5p 300n 0 5p
linearize v(src) v(out)
let vs = v(src)
let vout = v(out)
wrdata iip3.dat vs vout
.endc
.end
