* eisvogel_wiring in the drawn core's LVS schematic: the layout's metal is the wiring
.subckt eisvogel_wiring rfin rfdc gate stage1 inter tank out iref en b3 b2 b1 b0 pw inn tap ib_gm2 ib_buf
+ ib_dac ib_amp ib_in vss
.ends eisvogel_wiring
