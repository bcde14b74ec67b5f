* lna_gm2 alone: M2's drain current with 90 uA into the mirror
.include ip/ind_q8.spice

Vdd vdd 0 {vdd}
Vss vss 0 0

* the tank inductor from vdd, with the stage's current measured in series
XLd vdd tank ind_q8 l=9n
Vmeas tank out dc 0
Xgm2 in out ib vdd vss lna_gm2

* lna_bias's 90 uA leg, and the interstage side of Cc held at ground
Ib vdd ib 90u
Rin in vss 50

.control
set num_threads=1
op
let id = i(vmeas) * 1e6
let vib = v(ib)
echo "m2_id_ua = $&id"
echo "ib_v = $&vib"
.endc
.end
