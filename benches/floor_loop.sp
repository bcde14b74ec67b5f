* eisvogel floor_loop: lna_in's current floor after a kick into ib, at codes 0, 8 and 15
.include ip/ind_q8.spice
.include ip/eisvogel.spice

.param code=8

Vdd vdd 0 {vdd}
Vss vss 0 0

* 50 ohm source, the top's DC block and its three inductors
Rs rfin 0 50
Xdcb rfin rfdc rf_dcblock
Xind rfdc gate stage1 inter tank vdd eisvogel_inductors
Xin gate stage1 pw ib vdd vdd vss lna_in

* p-well at the DAC tap (k + 1) x 25 mV
Vpw pwsrc 0 {(code+1)*25m}
Rpw pwsrc pw 1k

* lna_bias's 10 uA sink
.include benches/floor_sink.inc
Xsink ib vdd vss floor_sink
* the chain's route from lna_bias, about 0.15 pF
Cib ib 0 150f

* 4 uA more out of ib from 20 to 20.3 us, once the loop has settled
* The kick pulls ib and nw down whether or not the floor is holding the pair, and Ru or the loop
* brings nw back.
Ikick ib 0 pulse(0 4u 20u 10n 10n 300n 1)

Xgm2 inter tank ibg vdd vss lna_gm2
Ig vdd ibg 10u

.control
set num_threads=1
let worst = 0
foreach k 0 8 15
  alterparam code=$k
  reset
  save v(xin.nw) v(ib)
  tran 5n 26u 0 5n
  unlet x0 xk xhigh xend
  meas tran x0 avg v(xin.nw) from=19u to=20u
  meas tran xk find v(xin.nw) at=20.31u
  meas tran xhigh max v(xin.nw) from=20.31u to=26u
  meas tran xend avg v(xin.nw) from=25u to=26u
  let kick = 1000*(x0 - xk)
  let over = 1000*(xhigh - x0)
  let ratio = 100*over/kick
  let drift = 1000*abs(xend - x0)
  echo "nw_v_c$k = $&x0"
  echo "kick_mv_c$k = $&kick"
  echo "overshoot_mv_c$k = $&over"
  echo "overshoot_pct_c$k = $&ratio"
  echo "drift_mv_c$k = $&drift"
  if ratio > worst
    let worst = ratio
  end
  delete all
end
echo "overshoot_pct = $&worst"
.endc
.end
