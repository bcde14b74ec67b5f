* lna_buf: source follower into the detector input
.subckt lna_buf in out ib vdd vss

* follower, gate on the tank at vdd
XMF vdd in out vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06

* sink mirror, 90 uA into the diode and 19 of its 5 um fingers in the sink for about 0.42 mA
* L = 1 for matching (sigma V_T about 0.8 mV in the diode) with V_DS down to 0.34 V.
XMBD xb ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* replica of the follower at its current density holds the diode's drain at v(out)
XMBC ib vdd xb vss sky130_fd_pr__nfet_01v8 w=13 l=0.15 nf=2 ad=1.885 as=3.77 pd=13.58 ps=27.16
XMB out ib vss vss sky130_fd_pr__nfet_01v8 w=95 l=1 nf=19 ad=14.5 as=14.5 pd=105.8 ps=105.8
.ends lna_buf
