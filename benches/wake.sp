wake: en rising and the reference dropping out at codes 0, 8 and 15, and en falling at codes 0 and 15
.include ip/ind_q8.spice
.include ip/eisvogel.spice

* Each case is set by its times: the supply ramp (from v0 times vdd to vdd over t_ramp), en's edge at t_en from
* en0 to en1, and the reference's dropout from t_drop to t_back.
.param code=8
.param v0=0 t_ramp=100u en0=0 en1=1 t_en=101u t_drop=1 t_back=2

Vdd vdd 0 pwl(0 {v0*vdd} {t_ramp} {vdd})
Vss vss 0 0

* en and the code pins follow the supply. A braced expression goes into a B-source's expression as text,
* so each bit sits in parentheses of its own.
Venc enc 0 pwl(0 {en0} {t_en} {en0} {t_en + 1e-8} {en1})
Ben en 0 v = v(vdd)*v(enc)
Bb3 b3 0 v = v(vdd)*({floor(code/8)})
Bb2 b2 0 v = v(vdd)*({floor(code/4) - 2*floor(code/8)})
Bb1 b1 0 v = v(vdd)*({floor(code/2) - 2*floor(code/4)})
Bb0 b0 0 v = v(vdd)*({code - 2*floor(code/2)})

* reference from the supply, saturating at vdd, switched off from t_drop to t_back
Vrefc refc 0 pwl(0 1 {t_drop} 1 {t_drop + 1e-8} 0 {t_back} 0 {t_back + 1e-8} 1)
Bref vdd iref i = 10u*v(refc)*(1 - exp(-max(v(vdd) - v(iref), 0)/50m))

* RF port and detector load
Rs rfin 0 50
Cload out 0 200f

Xdut rfin out iref en b3 b2 b1 b0 vdd vss eisvogel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdd) v(xdut.xcore.pw) v(vdd) v(b3) v(b2) v(b1) v(b0)
foreach k 0 8 15
  alterparam code=$k

  * en rises 1 us into a steady supply
  alterparam v0=1
  alterparam t_ramp=1n
  alterparam en0=0
  alterparam t_en=1u
  alterparam t_drop=1
  alterparam t_back=2
  reset
  tran 10n 41u 0 20n
  let idd = -i(vdd)
  let vpw = v(xdut.xcore.pw)
  * the code that the pins spell, and the sum of x(1 - x) over the pins as fractions x of vdd, which is 0
  * only with every pin at a rail; the pins are the same sources in every case of a code, so this case
  * alone records them
  let x3 = v(b3)/(v(vdd) + 1e-12)
  let x2 = v(b2)/(v(vdd) + 1e-12)
  let x1 = v(b1)/(v(vdd) + 1e-12)
  let x0 = v(b0)/(v(vdd) + 1e-12)
  let pins = 8*x3 + 4*x2 + 2*x1 + x0
  let pin_off = abs(x3*(1 - x3)) + abs(x2*(1 - x2)) + abs(x1*(1 - x1)) + abs(x0*(1 - x0))
  set record = "wake_steady_c{$k}.dat"
  wrdata $record idd vpw pins pin_off

  * en rises 1 us after a 100 us supply ramp from zero
  alterparam v0=0
  alterparam t_ramp=100u
  alterparam t_en=101u
  reset
  tran 20n 141u 0 50n
  let idd = -i(vdd)
  let vpw = v(xdut.xcore.pw)
  set record = "wake_ramp_c{$k}.dat"
  wrdata $record idd vpw

  * en high throughout, the reference gone from 5 us to 105 us
  alterparam v0=1
  alterparam t_ramp=1n
  alterparam en0=1
  alterparam t_en=1u
  alterparam t_drop=5u
  alterparam t_back=105u
  reset
  tran 20n 145u 0 50n
  let idd = -i(vdd)
  let vpw = v(xdut.xcore.pw)
  set record = "wake_iref_c{$k}.dat"
  wrdata $record idd vpw
end

* en falls 1 us into a steady supply, from the operating point with en high
foreach k 0 15
  alterparam code=$k
  alterparam v0=1
  alterparam t_ramp=1n
  alterparam en0=1
  alterparam en1=0
  alterparam t_en=1u
  alterparam t_drop=1
  alterparam t_back=2
  reset
  * Gear, because the trapezoidal rule rings from step to step in i(vdd) after the edge, by about 1 uA at
  * ss_cold, which is the very level that this case times.
  option method=gear
  tran 10n 5u 0 20n
  let idd = -i(vdd)
  let vpw = v(xdut.xcore.pw)
  * the code pins again, so that a stale plot of the other code is caught
  let x3 = v(b3)/(v(vdd) + 1e-12)
  let x2 = v(b2)/(v(vdd) + 1e-12)
  let x1 = v(b1)/(v(vdd) + 1e-12)
  let x0 = v(b0)/(v(vdd) + 1e-12)
  let pins = 8*x3 + 4*x2 + 2*x1 + x0
  let pin_off = abs(x3*(1 - x3)) + abs(x2*(1 - x2)) + abs(x1*(1 - x1)) + abs(x0*(1 - x0))
  set record = "wake_sleep_c{$k}.dat"
  wrdata $record idd vpw pins pin_off
end
.endc
.end
