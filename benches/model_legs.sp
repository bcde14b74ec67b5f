* eisvogel model: every leg beside the pair (bias, body-bias path, lna_gm2, lna_buf), stepped through the codes
.include ip/ind_q8.spice
.include ip/eisvogel.spice
.param code=8

Vdd vdd 0 {vdd}
Iref vdd iref 10u
.include benches/code_pins.inc

* bias and body-bias path, the follower closed on its output as in the top
Xbias iref ib_gm2_m ib_buf_m ib_dac ib_amp ib_in vdd vdd 0 lna_bias
* lna_in's floor sink, at 0.5 V
Vin_ib n_in ib_in 0
Vin n_in 0 0.5
Xdac ib_dac tap b3 b2 b1 b0 vdd 0 fbb_dac
Xamp tap pw pw ib_amp vdd vdd 0 fbb_amp

* gain stages at their DC loads; the ammeters read the mirror currents that the two-port decks use
Vgm2_ib ib_gm2_m ib_gm2 0
Vbuf_ib ib_buf_m ib_buf 0
Xgm2 gin tank ib_gm2 vdd 0 lna_gm2
Rgin gin 0 1g
XLd vdd tank ind_q8 l={{ld}}
Xbuf tank out ib_buf vdd 0 lna_buf
Cload out 0 200f

.save i(vdd) v(pw) v(tap) i(vgm2_ib) i(vbuf_ib)
.end
