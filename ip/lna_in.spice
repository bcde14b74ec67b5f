* lna_in: current-reuse input pair with resistive shunt feedback
.subckt lna_in in out pw en vdd vss

* The input is the pair's gate. The DC block sits in the top ahead of Lg, where its bottom plate
* loads the 50 ohm side instead of the gate.

* MN1 sits in the isolated p-well pw over deep n-well at vdd.
* L = 0.25 gives more body-bias reach than 0.15 at about the same current.
XMN1 out in tail pw sky130_fd_pr__nfet_01v8_lvt w=130 l=0.25 nf=26 ad=18.85 as=20.3 pd=137.54 ps=148.12
* 26 and 52 fingers, 8% wider than the first cut, so that the tt trim still finds its code (13 of 15)
* with the pair's share raised to about 175 uA. Wider reaches lower codes but costs more noise in gate
* capacitance than its current saves (28 and 56 fingers gave 4.98 dB at tt), and it lifts IDD at the
* ff process and code 0 towards 1.54 mA.
* MP1 stays at L = 0.15, because the pfet's threshold rises steeply with L.
XMP1 out in vdd vdd sky130_fd_pr__pfet_01v8 w=260 l=0.15 nf=52 ad=37.7 as=39.15 pd=275.08 ps=285.66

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
