* lna_buf: source follower into the detector input
.subckt lna_buf in out ib vdd vss

* follower, gate on the tank at vdd
XMF vdd in out vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=9.9 as=11.35 pd=63.96 ps=74.54

* sink mirror, 90 uA into the diode and 19 of its 5 um fingers in the sink for about 0.42 mA
* L = 1 for matching (sigma V_T about 0.8 mV in the diode) with V_DS down to 0.34 V.
* The mirror is drawn as single-finger islands, one per finger, so its junctions are not shared.
XMBD xb ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
* replica of the follower at its current density holds the diode's drain at v(out)
XMBC ib vdd xb vss sky130_fd_pr__nfet_01v8 w=13 l=0.15 nf=2 ad=2.145 as=4.03 pd=13.66 ps=27.24
XMB out ib vss vss sky130_fd_pr__nfet_01v8 w=95 l=1 nf=19 ad=27.55 as=27.55 pd=201.02 ps=201.02
.ends lna_buf
