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
* Ld centred the tank (Ct, lna_buf's gate and 15 fF of estimated wiring) on 2.44 GHz at tt. With the
* drawn buffer and no wiring between leaves yet it peaks at 2.48 GHz, and it is left until the core
* gives that wiring.
XLd vdd tank ind_q8 l=8.5n
Xbuf tank out ib_buf vdd vss lna_buf

* body-bias path
Xbias iref ib_gm2 ib_buf ib_dac ib_amp en vdd vss lna_bias
Xdac ib_dac tap b3 b2 b1 b0 vdd vss fbb_dac
Xamp tap inn pw ib_amp en vdd vss fbb_amp

* wire loads of the leaves kept as schematics, one line a net
* Each is the net's capacitance in the leaf's own extraction, to the rails and to the leaf's bias
* nodes. Couplings to the leaf's own signal nodes stay out, and the nets between leaves are not
* drawn yet. The RF leaves are simulated from their extractions, so rfin, rfdc, gate, stage1, inter,
* tank and out carry none here.
Cw_pw pw vss 106f
Cw_inn inn vss 19f
Cw_tap tap vss 5f
Cw_ib_gm2 ib_gm2 vss 454f
Cw_ib_buf ib_buf vss 446f
Cw_ib_dac ib_dac vss 54f
Cw_ib_amp ib_amp vss 101f
Cw_iref iref vss 137f
Cw_en en vss 140f
Cw_b3 b3 vss 3f
Cw_b2 b2 vss 3f
Cw_b1 b1 vss 4f
Cw_b0 b0 vss 6f
.ends eisvogel_open

* the macro: the follower's output wired back to its inverting input
.subckt eisvogel rfin out iref en b3 b2 b1 b0 vdd vss
Xcore rfin out iref en b3 b2 b1 b0 pw pw vdd vss eisvogel_open
.ends eisvogel
