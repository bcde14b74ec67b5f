quiet: whole chain with no input after a short kick, at codes 0, 8 and 15
.include ip/ind_q8.spice
.include ip/eisvogel.spice

.param code=8
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 10u

.include benches/code_pins.inc

* a 50 ps, 10 mV kick through the 50 ohm source, then nothing
Vs src 0 dc 0 pulse(0 10m 0.5n 10p 10p 50p 1)
Rs src rfin 50
Cload out 0 200f

Xdut rfin out iref vdd b3 b2 b1 b0 vdd vss eisvogel

.control
set num_threads=1
save v(out)
let worst = 0
foreach k 0 8 15
  alterparam code=$k
  reset
  tran 2p 25n 0 2p
  unlet kmax kmin vmax vmin
  meas tran kmax max v(out) from=0.5n to=5n
  meas tran kmin min v(out) from=0.5n to=5n
  meas tran vmax max v(out) from=15n to=25n
  meas tran vmin min v(out) from=15n to=25n
  let kick = 1000*(kmax - kmin)
  let ring = 1000*(vmax - vmin)
  echo "kick_mv_c$k = $&kick"
  echo "ring_mv_c$k = $&ring"
  if ring > worst
    let worst = ring
  end
end
echo "ring_mv = $&worst"
.endc
.end
