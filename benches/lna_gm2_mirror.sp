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
save i(vmeas) v(ib) v(xgm2.cas) v(xgm2.s2)
tran 10p 3n
unlet idm vibm
meas tran idm avg i(vmeas) from=2n to=3n
meas tran vibm avg v(ib) from=2n to=3n
meas tran vcasm avg v(xgm2.cas) from=2n to=3n
meas tran vsm avg v(xgm2.s2) from=2n to=3n
let vds = vcasm - vsm
let id = idm * 1e6
echo "m2_id_ua = $&id"
echo "ib_v = $&vibm"
echo "m2_vds_v = $&vds"
echo "m2_source_v = $&vsm"
.endc
.end
