* lna_in: current-reuse input pair with resistive shunt feedback
.subckt lna_in in out pw ib en vdd vss

* The input is the pair's gate. The DC block sits in the top ahead of Lg, where its bottom plate
* loads the 50 ohm side instead of the gate.

* MN1 sits in the isolated p-well pw over deep n-well at vdd.
* L = 0.25 gives more body-bias reach than 0.15 at about the same current.
XMN1 out in tail pw sky130_fd_pr__nfet_01v8_lvt w=120 l=0.25 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5
* The pair's noise factor grows with its gate capacitance at a fixed current density, and Lg's loss
* falls with it. These widths (about 0.4 pF at the gate, 125 uA at code 8) sit near the optimum.
* MP1 stays at L = 0.15, because the pfet's threshold rises steeply with L.
* Its n-well nw is its own, held by the floor loop below.
XMP1 out in vdd nw sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48 ad=34.8 as=36.25 pd=253.9 ps=264.5

* current floor on MP1's n-well
* At a fixed code the pair's current falls about fourfold from 1.2 V and 27 C to 1.14 V and 0 C.
* A 7-finger slice of MP1 on the pair's gate voltage is compared with the 10 uA that lna_bias sinks
* from ib. Once the slice carries less, ib falls, the follower pulls nw down and forward biases
* MP1 and the slice, which holds the pair near 48 / 7 x 10 uA. Above that the slice pulls ib up,
* the follower is off and Ru holds nw at vdd. At 27 C the floor props up the low codes only, so
* the trim still reaches 1.40 mA at tt.
XMPR rd rg vdd nw sky130_fd_pr__pfet_01v8 w=35 l=0.15 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32
* The slice's drain sits one pfet V_SG above vss, near the pair's output, so that DIBL does not
* set the ratio to MP1.
XMPC ib vss rd nw sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* Rg keeps the slice's gate off the RF gate node, about 60 kohm.
XRg in rg vss sky130_fd_pr__res_high_po_0p35 l=60
* nw can fall no lower than one V_SG above ib, about 0.4 V of forward bias at 1.14 V and 0 C,
* where the junction still carries well under 1 nA. At 2 um the limit was 0.34 V.
XMPF vss ib nw nw sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* Ru, 200 um in all, is drawn as four segments beside the vdd trunk.
XRu1 vdd ru1 vss sky130_fd_pr__res_high_po_0p35 l=50
XRu2 ru1 ru2 vss sky130_fd_pr__res_high_po_0p35 l=50
XRu3 ru2 ru3 vss sky130_fd_pr__res_high_po_0p35 l=50
XRu4 ru3 nw vss sky130_fd_pr__res_high_po_0p35 l=50
* ib to vdd with en low, when lna_bias's sink is off and the pair floats
XMPH ib en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
