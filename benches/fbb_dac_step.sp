fbb_dac alone: vout over the codes with 10 uA into the string

.param code=0
Vdd vdd 0 {vdd}
Vss vss 0 0
Itop vdd itop 10u

.include benches/code_pins.inc

Xdac itop vout b3 b2 b1 b0 vdd vss fbb_dac

.control
set num_threads=1
save v(vout)
let step_min = 1000
let step_max = 0
let vout_last = 0
let k = 0
while k < 16
  alterparam code=$&k
  reset
  op
  let vout_now = v(vout)
  if k > 0
    let step = 1000*(vout_now - vout_last)
    if step < step_min
      let step_min = step
    end
    if step > step_max
      let step_max = step
    end
  end
  let vout_last = vout_now
  let k = k + 1
end
let vout_c15 = vout_last
echo "step_min_mv = $&step_min"
echo "step_max_mv = $&step_max"
echo "vout_c15_v = $&vout_c15"
.endc
.end
