loop: p-well follower loop gain, broken at inn, at codes 0, 8 and 15
.include ip/ind_q8.spice

.param code=8
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 10u

.include benches/code_pins.inc

* the top cell written out, with the follower's feedback wire opened; keep it equal to the top
Rs rfin 0 50
XLg rfin gate ind_q8 l=8n
Xin gate stage1 pw vdd vss lna_in
Xgm2 stage1 tank ib_gm2 vdd vss lna_gm2
XLd vdd tank ind_q8 l=9n
Xbuf tank out ib_buf vdd vss lna_buf
Cload out 0 200f
Xbias iref ib_gm2 ib_buf ib_dac ib_amp vdd vss lna_bias
Xdac ib_dac tap b3 b2 b1 b0 vdd vss fbb_dac
Xamp tap inn pw ib_amp vdd vss fbb_amp
Cw_gate gate vss 15f
Cw_stage1 stage1 vss 10f
Cw_tank tank vss 15f
Cw_out out vss 10f
Cw_pw pw vss 50f
Cw_tap tap vss 10f
Cw_ib_gm2 ib_gm2 vss 5f
Cw_ib_buf ib_buf vss 5f
Cw_ib_dac ib_dac vss 5f
Cw_ib_amp ib_amp vss 5f

* loop probe: closed at DC, open from well below 1 Hz
Lprobe pw inn 1e6
Cprobe inn drive 1e3
Vprobe drive 0 dc 0 ac 1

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
