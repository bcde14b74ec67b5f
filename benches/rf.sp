* eisvogel rf: gain, input impedance and noise at 2.44 GHz with the 200 fF load
.include ip/ind_q8.spice
.include ip/eisvogel.spice

.param code=8

Xdut rfin out iref vdd b3 b2 b1 b0 vdd vss eisvogel
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 10u
Cload out 0 200f

.include benches/code_pins.inc

* source held at 290 K at every corner, so the noise figure has the standard source
* ngspice-45 takes a resistor's temp= as an offset on tnom for noise (16.85 gives 317 K), so the
* source is set by dtemp, 16.85 C less the run's temperature; eisvogel.benches sets it per corner.
.param rs_dtemp=-10.15
Vs src 0 dc 0 ac 1
Rs src rfin 50 dtemp={rs_dtemp}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdd) v(out) v(src) v(rfin) v(xdut.gate) v(xdut.stage1) v(xdut.inter) v(xdut.tank) {{pair_saves}}

* idle point
tran 10p 4n
unlet idd vout_dc ipair ipair_t
meas tran idd avg i(vdd) from=2n to=4n
meas tran vout_dc avg v(out) from=2n to=4n
let ipair_t = {{pair_current}}
meas tran ipair avg ipair_t from=2n to=4n
let idd_ma = -idd*1e3
let vout_dc_v = vout_dc
let i_pair_ua = ipair*1e6
echo "idd_ma = $&idd_ma"
echo "vout_dc_v = $&vout_dc_v"
echo "i_pair_ua = $&i_pair_ua"

* gain and input impedance
ac lin 61 2.38e9 2.50e9
let zin = v(rfin)*50/(v(src)-v(rfin))
let out_re = real(v(out))
let out_im = imag(v(out))
let zin_re = real(zin)
let zin_im = imag(zin)
let gate_re = real(v(xdut.gate))
let gate_im = imag(v(xdut.gate))
let stage1_re = real(v(xdut.stage1))
let stage1_im = imag(v(xdut.stage1))
let inter_re = real(v(xdut.inter))
let inter_im = imag(v(xdut.inter))
let tank_re = real(v(xdut.tank))
let tank_im = imag(v(xdut.tank))
wrdata rf_ac.dat out_re out_im zin_re zin_im gate_re gate_im stage1_re stage1_im inter_re inter_im tank_re tank_im

* gain and input impedance over 1.5 to 3.5 GHz, for the datasheet's curves
ac lin 81 1.5e9 3.5e9
let zin = v(rfin)*50/(v(src)-v(rfin))
let out_re = real(v(out))
let out_im = imag(v(out))
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata rf_wide.dat out_re out_im zin_re zin_im

* noise referred to the source EMF, Rs included
* The save list above would drop the noise vectors, so clear it first.
delete all
* the last argument asks for each device's contribution
noise v(out) Vs lin 3 2.43e9 2.45e9 1
* noise leaves its integrated plot current; the densities are the one before it
setplot previous
set filetype=ascii
write rf_noise.raw

* the same over 1.5 to 3.5 GHz, without the contributions, for the datasheet's curves
noise v(out) Vs lin 21 1.5e9 3.5e9
setplot previous
write rf_noise_wide.raw inoise_spectrum onoise_spectrum
.endc
.end
