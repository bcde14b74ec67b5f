* lna_buf: source follower into the detector input
.subckt lna_buf in out ib vdd vss

* follower, gate on the tank at vdd
XMF vdd in out vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06

* sink mirror, 58 fingers of the diode for about 0.55 mA, L = 0.5 to hold the ratio at 0.39 V
XMBD ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB out ib vss vss sky130_fd_pr__nfet_01v8 w=116 l=0.5 nf=58 ad=16.82 as=17.4 pd=132.8 ps=137.4
.ends lna_buf
