* eisvogel: 2.4 GHz LNA with forward body bias of the input NMOS

* the core with the follower's feedback open, for the loop bench
.subckt eisvogel_core_open rfin rfdc gate stage1 inter tank out iref en b3 b2 b1 b0 pw inn vdd vss

* gain chain
Xdcb rfin rfdc rf_dcblock
Xin gate stage1 pw ib_in en vdd vss lna_in
Xgm2 inter tank ib_gm2 vdd vss lna_gm2
Xbuf tank out ib_buf vdd vss lna_buf

* body-bias path
Xbias iref ib_gm2 ib_buf ib_dac ib_amp ib_in en vdd vss lna_bias
Xdac ib_dac tap b3 b2 b1 b0 vdd vss fbb_dac
Xamp tap inn pw ib_amp en vdd vss fbb_amp

* The drawn core's wiring is its metal, so this is empty in its LVS schematic. The chain, whose
* leaves are simulated one by one, fills it with the core's wire loads.
Xwiring rfin rfdc gate stage1 inter tank out iref en b3 b2 b1 b0 pw inn tap ib_gm2 ib_buf ib_dac ib_amp ib_in
+ vss
+ eisvogel_wiring
.ends eisvogel_core_open

* the drawn core: the follower's output wired back to its inverting input
.subckt eisvogel_core rfin rfdc gate stage1 inter tank out iref en b3 b2 b1 b0 vdd vss
Xopen rfin rfdc gate stage1 inter tank out iref en b3 b2 b1 b0 pw pw vdd vss eisvogel_core_open
.ends eisvogel_core

* the three inductors outside the core
.subckt eisvogel_inductors rfdc gate stage1 inter tank vdd
* Lg, less the DC block's reactance, resonates the extracted gate's 0.41 to 0.51 pF over the corners.
* 10.6 nH leaves S11 less margin at ss_cold than 10.8 nH (-8.39 against -8.92 dB) and more at ff_hot,
* and takes 0.05 dB off the noise figure of the worst mismatch sample at tt.
XLg rfdc gate ind_q8 l=10.6n
* L3 sits just below its series resonance with Cc and M2's gate, so the pair's current flows into
* M2's gate while the drain stays low (4.6 dB below the gate at tt). At ff_hot the drain swings 6 dB
* above the gate, and the match and K still hold there.
XL3 stage1 inter ind_q8 l=30n
* Ld tunes Ct, lna_buf's gate and the drawn core's 2.6 fF of tank route, so that the chain's gain
* peaks at 2.446 GHz at tt (8.5 nH peaked at 2.460 GHz once the core was drawn)
XLd vdd tank ind_q8 l=8.6n
.ends eisvogel_inductors

* the macro
.subckt eisvogel rfin out iref en b3 b2 b1 b0 vdd vss
Xcore rfin rfdc gate stage1 inter tank out iref en b3 b2 b1 b0 vdd vss eisvogel_core
Xind rfdc gate stage1 inter tank vdd eisvogel_inductors
.ends eisvogel

* the macro with the follower's feedback open, for the loop bench
.subckt eisvogel_open rfin out iref en b3 b2 b1 b0 pw inn vdd vss
Xcore rfin rfdc gate stage1 inter tank out iref en b3 b2 b1 b0 pw inn vdd vss eisvogel_core_open
Xind rfdc gate stage1 inter tank vdd eisvogel_inductors
.ends eisvogel_open
