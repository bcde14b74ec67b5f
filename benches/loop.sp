loop: p-well follower loop gain, broken at inn, at codes 0, 8 and 15
.include ip/ind_q8.spice
.include ip/eisvogel.spice

.param code=8
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 10u

.include benches/code_pins.inc

* RF port and detector load
Rs rfin 0 50
Cload out 0 200f

Xdut rfin out iref vdd b3 b2 b1 b0 pw inn vdd vss eisvogel_open

* loop probe: closed at DC, open from well below 1 Hz
Lprobe pw inn 1e6
Cprobe inn drive 1e3
Vprobe drive 0 dc 0 ac 1

* KLU, because Sparse 1.3 mis-pivoted the probe's 1e6 H and 1e3 F at code 15 and ff_hot with the
* RF leaves extracted, and left the loop gain above 1 again from 0.9 MHz up
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pw) v(inn)
alterparam code=0
reset
ac dec 50 1 1g
let gain = -v(pw)/v(inn)
let lg_re = real(gain)
let lg_im = imag(gain)
wrdata loop_c0.dat lg_re lg_im

alterparam code=8
reset
ac dec 50 1 1g
let gain = -v(pw)/v(inn)
let lg_re = real(gain)
let lg_im = imag(gain)
wrdata loop_c8.dat lg_re lg_im

alterparam code=15
reset
ac dec 50 1 1g
let gain = -v(pw)/v(inn)
let lg_re = real(gain)
let lg_im = imag(gain)
wrdata loop_c15.dat lg_re lg_im
.endc
.end
