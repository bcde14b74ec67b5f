idd_off: supply and reference current in power-down, at codes 0 and 15
.include ip/ind_q8.spice
.include ip/eisvogel.spice

.param code=0
Vdd vdd 0 {vdd}
Vss vss 0 0

* The reference stays driven while en is low. Like a real mirror output it cannot lift iref above
* its own rail, so its current falls to zero as the pin rises to vdd.
Vref vref 0 {vdd}
Bref vref iref i = 10u*(1 - exp(-max(v(vref) - v(iref), 0)/50m))

.include benches/code_pins.inc

* RF port and detector load
Rs rfin 0 50
Cload out 0 200f

Xdut rfin out iref 0 b3 b2 b1 b0 vdd vss eisvogel

.control
set num_threads=1
save i(vdd) i(vref) v(iref) v(xdut.xcore.pw)
let worst = 0
foreach k 0 15
  alterparam code=$k
  reset
  tran 10n 2u
  unlet supply_avg ref_avg pin_max pw_max
  meas tran supply_avg avg i(vdd) from=1u to=2u
  meas tran ref_avg avg i(vref) from=1u to=2u
  meas tran pin_max max v(iref) from=1u to=2u
  meas tran pw_max max v(xdut.xcore.pw) from=1u to=2u
  let vdd_ua = abs(supply_avg)*1e6
  let iref_ua = abs(ref_avg)*1e6
  let total = vdd_ua + iref_ua
  echo "idd_vdd_ua_c$k = $&vdd_ua"
  echo "idd_iref_ua_c$k = $&iref_ua"
  echo "iref_pin_v_c$k = $&pin_max"
  echo "pw_off_v_c$k = $&pw_max"
  if total > worst
    let worst = total
  end
end
echo "idd_off_ua = $&worst"
.endc
.end
