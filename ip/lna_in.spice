* lna_in: current-reuse input pair with resistive shunt feedback
.subckt lna_in in out pw vdd vss

* DC block, about 4.2 pF, small against the 0.4 pF input. A MIM side stops at 30 um in the
* kit's generator, so the 45 um square is four 22.5 um units.
XCdc1 in g sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XCdc2 in g sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XCdc3 in g sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XCdc4 in g sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5

* MN1 sits in the isolated p-well pw over deep n-well at vdd.
* L = 0.25 gives more body-bias reach than 0.15 at about the same current.
XMN1 out g vss pw sky130_fd_pr__nfet_01v8_lvt w=120 l=0.25 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5
* The pair's noise factor grows with its gate capacitance at a fixed current density, and Lg's loss
* falls with it. These widths (about 0.4 pF at the gate, 125 uA at code 8) sit near the optimum.
* MP1 stays at L = 0.15, because the pfet's threshold rises steeply with L.
XMP1 out g vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48 ad=34.8 as=36.25 pd=253.9 ps=264.5

* self-bias at the trip point, about 20 kohm, so that its noise stays a small part of F
XRf out g vss sky130_fd_pr__res_high_po_1p41 l=80

* p-well decap that the follower drives, about 4 pF, as four 22 um units
XCpw1 pw vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCpw2 pw vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCpw3 pw vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCpw4 pw vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends lna_in
