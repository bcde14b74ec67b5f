* rf_dcblock alone: series capacitance between rfin and out at 2.44 GHz
* A second copy, driven from out, gives out's own load to the substrate.
Vs rfin 0 dc 0 ac 1
Xdcb rfin out rf_dcblock
Vmeas out 0 dc 0

Vr out2 0 dc 0 ac 1
Xrev rfin2 out2 rf_dcblock
Vmeas2 rfin2 0 dc 0

.control
set num_threads=1
save i(vs) i(vmeas) i(vr)
ac lin 1 2.44e9 2.44e9
let w = 2 * pi * 2.44e9
let x = imag(1 / i(vmeas))
let cs = -1 / (w * x) * 1e12
let crfin = imag(-i(vs)) / w * 1e15 - cs * 1e3
let cout = imag(-i(vr)) / w * 1e15 - cs * 1e3
echo "cs_pf = $&cs"
echo "x_ohm = $&x"
echo "rfin_shunt_ff = $&crfin"
echo "out_shunt_ff = $&cout"
.endc
.end
