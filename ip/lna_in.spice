* lna_in: current-reuse input pair with resistive shunt feedback
.subckt lna_in in out pw vdd vss

* DC block, about 4.2 pF, small against the 0.3 pF input. A MIM side stops at 30 um in the
* kit's generator, so the 45 um square is four 22.5 um units.
XCdc1 in g sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XCdc2 in g sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XCdc3 in g sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XCdc4 in g sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5

* MN1 sits in the isolated p-well pw over deep n-well at vdd.
* L = 0.25 gives more weak-inversion current per um and more body-bias reach than 0.15.
XMN1 out g vss pw sky130_fd_pr__nfet_01v8_lvt w=170 l=0.25 nf=34 ad=24.65 as=26.1 pd=179.9 ps=190.4
* twice MN1's width, near the best current for the gate area; short L keeps |V_T| low
XMP1 out g vdd vdd sky130_fd_pr__pfet_01v8 w=340 l=0.15 nf=68 ad=49.3 as=50.75 pd=359.7 ps=370.3

* self-bias at the trip point, about 4.9 kohm, sets Rin with the stage gain
XRf out g vss sky130_fd_pr__res_high_po_1p41 l=20

* p-well decap that the follower drives, about 4 pF, as four 22 um units
XCpw1 pw vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCpw2 pw vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCpw3 pw vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCpw4 pw vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends lna_in
