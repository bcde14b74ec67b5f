* lna_bias's 10 uA sink for lna_in's ib, with its reference leg from the bench's own 10 uA
.subckt floor_sink ib vdd vss
Iref vdd ref 10u
XMref ref ref vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMsink ib ref vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
.ends floor_sink
