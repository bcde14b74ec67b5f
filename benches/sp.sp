* eisvogel sp: two-port S-parameters from 0.1 to 10 GHz for K and Delta
.include ip/ind_q8.spice
.include ip/eisvogel.spice

.param code=8

Xdut rfin out iref vdd b3 b2 b1 b0 vdd vss eisvogel
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 10u
Cload out 0 200f

.include benches/code_pins.inc

* ports, port 2 blocked on the bench side to keep the follower bias
Vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Cblock out p2 10n
Vp2 p2 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
save i(vdd) v(out)

* idle point
tran 10p 4n
unlet idd vout_dc
meas tran idd avg i(vdd) from=2n to=4n
meas tran vout_dc avg v(out) from=2n to=4n
let idd_ma = -idd*1e3
let vout_dc_v = vout_dc
echo "idd_ma = $&idd_ma"
echo "vout_dc_v = $&vout_dc_v"

* The save list would drop the S vectors, so clear it first.
delete all
sp dec 50 100meg 10g
* wrs2p takes its reference impedance from a vector named Rbase, which sp does not make
let Rbase = 50
wrs2p rf.s2p
.endc
.end
