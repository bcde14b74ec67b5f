* eisvogel_wiring for the chain: the core's wire loads, one line a net

* Each is the net's capacitance in the leaf's own extraction, to the rails and to the leaf's bias
* nodes, for the leaves kept as schematics in the chain. Couplings to the leaf's own signal nodes
* stay out, and the nets between leaves are not drawn yet. The RF leaves are simulated from their
* extractions, so rfin, rfdc, gate, stage1, inter, tank and out carry none here.
.subckt eisvogel_wiring rfin rfdc gate stage1 inter tank out iref en b3 b2 b1 b0 pw inn tap ib_gm2 ib_buf
+ ib_dac ib_amp vss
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
.ends eisvogel_wiring
