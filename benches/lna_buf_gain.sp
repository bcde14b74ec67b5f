* lna_buf alone: follower gain from the tank node into the detector's 200 fF at 2.44 GHz
.include ip/ind_q8.spice

Vdd vdd 0 {vdd}
Vss vss 0 0

* the tank inductor from vdd with the drive in series, and the current into in measured
Vdrive vdd feed dc 0 ac 1
XLd feed tank ind_q8 l=8.5n
Vmeas tank in dc 0
Xbuf in out ib vdd vss lna_buf
Cdet out vss 200f

* lna_bias's 90 uA leg
Ib vdd ib 90u

.control
set num_threads=1
save v(in) v(out) i(vmeas) i(vdd)
op
let vout_dc = v(out)
let isink = (-i(vdd) - 90e-6) * 1e6
ac lin 1 2.44e9 2.44e9
let gain = db(v(out) / v(in))
let cin = imag(i(vmeas) / v(in)) / (2 * pi * 2.44e9) * 1e15
echo "gain_db = $&gain"
echo "cin_ff = $&cin"
echo "out_v = $&op1.vout_dc"
echo "sink_ua = $&op1.isink"
.endc
.end
