* eisvogel: 2.4 GHz LNA with forward body bias of the input NMOS

* the chain with the follower's feedback open, for the loop bench
.subckt eisvogel_open rfin out iref en b3 b2 b1 b0 pw inn vdd vss

* gain chain
* Lg, less the DC block's reactance, resonates the extracted gate's 0.41 to 0.51 pF over the corners,
* centred so that S11 holds at both ends
Xdcb rfin rfdc rf_dcblock
XLg rfdc gate ind_q8 l=10.8n
Xin gate stage1 pw en vdd vss lna_in
* L3 sits just below its series resonance with Cc and M2's gate, so the pair's current flows into
* M2's gate while the drain stays low (4.6 dB below the gate at tt). At ff_hot the drain swings 6 dB
* above the gate, and the match and K still hold there.
XL3 stage1 inter ind_q8 l=30n
Xgm2 inter tank ib_gm2 vdd vss lna_gm2
* Ld centres the tank (Ct, lna_buf's gate and the wiring) on 2.44 GHz at tt
XLd vdd tank ind_q8 l=8.5n
Xbuf tank out ib_buf vdd vss lna_buf

* body-bias path
Xbias iref ib_gm2 ib_buf ib_dac ib_amp en vdd vss lna_bias
Xdac ib_dac tap b3 b2 b1 b0 vdd vss fbb_dac
Xamp tap inn pw ib_amp en vdd vss fbb_amp

* estimated wire loads of the undrawn leaves, one line a net
* The DC block's bottom plates load rfin with about 11 fF a unit.
Cw_rfin rfin vss 70f
Cw_rfdc rfdc vss 10f
* lna_in and lna_gm2 are drawn, so their own nets (gate, stage1, inter) carry none here.
Cw_tank tank vss 15f
Cw_out out vss 10f
Cw_pw pw vss 50f
Cw_tap tap vss 10f
Cw_ib_gm2 ib_gm2 vss 5f
Cw_ib_buf ib_buf vss 5f
Cw_ib_dac ib_dac vss 5f
Cw_ib_amp ib_amp vss 5f
.ends eisvogel_open

* the macro: the follower's output wired back to its inverting input
.subckt eisvogel rfin out iref en b3 b2 b1 b0 vdd vss
Xcore rfin out iref en b3 b2 b1 b0 pw pw vdd vss eisvogel_open
.ends eisvogel
