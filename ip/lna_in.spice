* lna_in: current-reuse input pair with resistive shunt feedback
.subckt lna_in in out pw en vdd vss

* The input is the pair's gate. The DC block sits in the top ahead of Lg, where its bottom plate
* loads the 50 ohm side instead of the gate.

* MN1 sits in the isolated p-well pw over deep n-well at vdd.
* L = 0.25 gives more body-bias reach than 0.15 at about the same current.
XMN1 out in tail pw sky130_fd_pr__nfet_01v8_lvt w=120 l=0.25 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5
* The pair's noise factor grows with its gate capacitance at a fixed current density, and Lg's loss
* falls with it. These widths (about 0.4 pF at the gate, 125 uA at code 8) sit near the optimum.
* MP1 stays at L = 0.15, because the pfet's threshold rises steeply with L.
XMP1 out in vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48 ad=34.8 as=36.25 pd=253.9 ps=264.5

* power-down footer under MN1's sources, in the substrate
* Sized by its drop alone: 4.8 ohm at ff_hot keeps the drop under 5 mV up to 1 mA of pair current.
* It has no decap, because shunting it at 2.44 GHz would take about 35 pF.
Xfooter tail en vss vss sky130_fd_pr__nfet_01v8 w=250 l=0.15 nf=20 ad=39.875 as=36.25 pd=281.38 ps=255.8

* self-bias at the trip point, about 20 kohm, so that its noise stays a small part of F
* The 0.35 um body is a sixteenth of a 1.41 um one's area, so it adds little to the gate and drain.
XRf out in vss sky130_fd_pr__res_high_po_0p35 l=20

* p-well decap that the follower drives, about 4 pF, as four 22 um units
XCpw1 pw vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCpw2 pw vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCpw3 pw vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCpw4 pw vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends lna_in
