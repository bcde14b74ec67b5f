* fbb_amp: two-stage Miller op-amp, used as the p-well follower
.subckt fbb_amp inp inn out ib en vdd vss

* bias: ib into an nfet diode, mirrored to a pfet diode
XMNB ib ib vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XMNS pbias ib vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
* L = 0.35, because longer pfets need more V_SG than the 1.14 V supply leaves
* XMPB, XMPT and XMPU all have 8 um fingers, so that the mirror ratios hold
XMPB pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.35 nf=20 ad=23.2 as=25.52 pd=165.8 ps=182.38
* mirror off with en low, even if ib is still there (pbias within 15 mV of vdd against MNS)
XMPO pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail, 1 uA (one tenth of the pfet diode)
XMPT tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* input pair in its own n-well, tied to the common source
* 800 um wide, so that the tail keeps 0.1 V of V_SD under the top tap at ss_cold. L = 0.25 for gain.
* The fingers stay 5 um wide. 20 um fingers fall in the kit's next width bin, and the tail's V_SD
* at ss_cold then drops by about 7 mV, below 0.1 V.
XMP1 d1 inf tail tail sky130_fd_pr__pfet_01v8 w=800 l=0.25 nf=160 ad=116 as=117.45 pd=846.4 ps=856.98
XMP2 d2 inn tail tail sky130_fd_pr__pfet_01v8 w=800 l=0.25 nf=160 ad=116 as=117.45 pd=846.4 ps=856.98

* mirror load, low-threshold so the pair keeps its V_SD at code 0
* Drawn as one common-centroid row d2 vss d1 vss d2, so the sources are shared.
XMN3 d2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=2.9 pd=41.16 ps=20.58
XMN4 d1 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* start-up hold
* hold is set while en is low, and CH lifts it with the supply ramp when en is tied high. While hold
* is high, MNP charges d1 so that MN5 is on before the pull-up, and the clamps keep pw and the
* filtered tap near 0 V. Once ib flows, the bleed lets hold fall within a few us, so the loop closes
* at 0 V and pw only tracks the tap upwards. Without this the pull-up lifted pw to about 0.6 V
* before MN5 came on.
XCH hold vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* set with en low, far stronger than the bleed
XMPH hold en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The weak pull-up sets hold again whenever ib is missing, such as a reference that drops out with
* en high. It gives 35 to 125 nA over the corners, a quarter of the bleed at most, so hold still
* falls once ib is back. At ss_cold it takes about 100 us to reach the rail.
XMPW hold vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bleed, one twentieth of MNB
XMNH hold ib vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* d1 pre-charge, off once hold falls below d1 plus V_T
* Low-threshold, so that d1 starts above the 0.43 V that MN5 needs at code 0 and ss_cold. With
* nfet_01v8 the pre-charge stopped near 0.37 V there, and pw came within 2 to 5 mV of its final
* value when the clamp let go.
XMNP pre hold d1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Open with en low, because a pre-charged d1 pulls tail up through MP1 while both inputs sit at 0 V,
* and the pair then draws about 3 uA into MN3. A pfet keeps MNP's drain at vdd during the 1 us ramp.
* L = 0.5 keeps its leakage near 0.1 nA at ff_hot, where L = 0.15 leaked 7 nA.
XMPE pre en_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* en inverter, long for low leakage
XMPI en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNI en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clamps
XMCL out hold vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* L = 1 keeps its leakage through RI far below a millivolt at 70 C
XMCI inf hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tap low-pass, about 1 us
* RI is 200 um of res_high_po_0p35 in eight segments, and CI four equal units of 2.5 pF, because
* the kit's MIM generator draws at most 30 um a side.
XRI1 inp ri1 vss sky130_fd_pr__res_high_po_0p35 l=25
XRI2 ri1 ri2 vss sky130_fd_pr__res_high_po_0p35 l=25
XRI3 ri2 ri3 vss sky130_fd_pr__res_high_po_0p35 l=25
XRI4 ri3 ri4 vss sky130_fd_pr__res_high_po_0p35 l=25
XRI5 ri4 ri5 vss sky130_fd_pr__res_high_po_0p35 l=25
XRI6 ri5 ri6 vss sky130_fd_pr__res_high_po_0p35 l=25
XRI7 ri6 ri7 vss sky130_fd_pr__res_high_po_0p35 l=25
XRI8 ri7 inf vss sky130_fd_pr__res_high_po_0p35 l=25
XCI1 inf vss sky130_fd_pr__cap_mim_m3_1 w=24.91 l=24.91
XCI2 inf vss sky130_fd_pr__cap_mim_m3_1 w=24.91 l=24.91
XCI3 inf vss sky130_fd_pr__cap_mim_m3_1 w=24.91 l=24.91
XCI4 inf vss sky130_fd_pr__cap_mim_m3_1 w=24.91 l=24.91

* output stage, 10 uA
* The output nfet carries 20 times the load's current on 30 times its width. The extra width
* lets it sink the pull-up at code 0, where it runs in triode at 25 mV. 20 um fingers stay in the
* kit's widest bin.
XMN5 out d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=600 l=1 nf=30 ad=87 as=92.8 pd=608.7 ps=649.28
* about 10 uA, seven times the p-well's forward current at ss, 70 C and code 15 (1.4 uA)
XMPU out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.35 nf=20 ad=23.2 as=25.52 pd=165.8 ps=182.38

* compensation
* Cc of about 2.2 pF puts the unity-gain frequency at 0.45 to 0.75 MHz into the p-well, and
* Rz of about 5 kohm moves the zero into the left half-plane.
XRZ d1 nz vss sky130_fd_pr__res_high_po_0p69 l=9.5
* Cc in two equal units of 30 x 18.05 um, the same 2.2 pF as one of 33 x 33 um
XCC1 nz out sky130_fd_pr__cap_mim_m3_1 w=30 l=18.05
XCC2 nz out sky130_fd_pr__cap_mim_m3_1 w=30 l=18.05
.ends fbb_amp
