eisvogel production trim: the whole chain, driven step by step from eisvogel.benches
.include ip/ind_q8.spice
.include ip/eisvogel.spice
.param code=8
.param vtone=0

* supply, reference and RF source
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vs src 0 dc 0 sin(0 {vtone} 2.44e9)
Rs src rfin 50

.include benches/code_pins.inc

Xdut rfin out iref vdd b3 b2 b1 b0 vdd 0 eisvogel
Cload out 0 200f

* figures of the trim, and the branches beside the supply current
.save v(src) v(out) i(vdd)
* branch devices and the mismatch probe, found in the netlist by eisvogel.benches
{{branch_saves}}
.end
