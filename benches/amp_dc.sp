amp_dc: p-well follower error over the codes, whole top
.include ip/ind_q8.spice
.include ip/eisvogel.spice

.param code=8
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 10u

.include benches/code_pins.inc

* RF port and detector load
Rs rfin 0 50
Cload out 0 200f

Xdut rfin out iref vdd b3 b2 b1 b0 vdd vss eisvogel

.control
set num_threads=1
save v(xdut.xcore.pw) v(xdut.xcore.xopen.tap) v(xdut.xcore.xopen.xamp.tail) v(vdd)
let err_max = 0
let tail_min = 10
let step_min = 1000
let tap_last = 0
let k = 0
while k < 16
  alterparam code=$&k
  reset
  op
  let err = 1000*abs(v(xdut.xcore.pw)-v(xdut.xcore.xopen.tap))
  let tail_vsd = v(vdd)-v(xdut.xcore.xopen.xamp.tail)
  echo "err_mv_c$&k = $&err"
  let tap_now = v(xdut.xcore.xopen.tap)
  if k > 0
    let step = 1000*(tap_now - tap_last)
    if step < step_min
      let step_min = step
    end
  end
  let tap_last = tap_now
  if err > err_max
    let err_max = err
  end
  if tail_vsd < tail_min
    let tail_min = tail_vsd
  end
  let k = k + 1
end
echo "err_max_mv = $&err_max"
echo "tail_vsd_min_v = $&tail_min"
echo "step_min_mv = $&step_min"
.endc
.end
