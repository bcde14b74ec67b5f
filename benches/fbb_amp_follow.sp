fbb_amp alone: follower error at the DAC's tap voltages, with and without the p-well's current

.param tap=0 load=0
Vdd vdd 0 {vdd}
Vss vss 0 0
Vtap inp 0 {tap}
Iib vdd ib 10u
Iwell out 0 {load}

* out tied back to inn, en high
Xamp inp out out ib vdd vdd vss fbb_amp

.control
set num_threads=1
save v(inp) v(out)
let err_max = 0
let k = 0
while k < 16
  let tap_now = 0.025*(k + 1)
  alterparam tap=$&tap_now
  alterparam load=0
  reset
  op
  let err = 1000*abs(v(out)-v(inp))
  echo "err_mv_c$&k = $&err"
  if err > err_max
    let err_max = err
  end
  alterparam load=1.4u
  reset
  op
  let err_load = 1000*abs(v(out)-v(inp))
  echo "err_load_mv_c$&k = $&err_load"
  if err_load > err_max
    let err_max = err_load
  end
  let k = k + 1
end
echo "err_max_mv = $&err_max"
.endc
.end
