* lna_bias: 10 uA reference mirrored to the gain stages' diodes, the DAC and the op-amp
.subckt lna_bias iref ib_gm2 ib_buf ib_dac ib_amp ib_in en vdd vss

* reference diode and sinks
* L = 8 for matching (about 0.26% of current a device) and small DIBL. Rn drops the diode's
* V_DS to near the sinks' (0.2 to 0.5 V).
XRn iref nsw vss sky130_fd_pr__res_high_po_0p35 l=19.1
XMNR nref iref vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* 10 uA for the small pfet mirror
XMNS pgate ngate vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* 10 uA sunk from lna_in's current floor
XMNF ib_in ngate vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* 20 uA for the large pfet mirror
XMNQ qgate ngate vss vss sky130_fd_pr__nfet_01v8 w=80 l=8 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

* power-down switches
* The diode's switch sits in its drain path, where the channel is near 0.45 V. Its drop lowers
* the diode's V_DS, and every mirror output rises by about 45 ppm a millivolt, so it is wide (2 mV
* at tt, 5 mV at ss_cold). The lvt device at L = 0.5 conducts more and leaks less than at 0.15.
XMSR nsw en nref vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
* The sinks' gate switch carries no current, but at 0.62 to 0.68 V with vdd on its gate it is
* barely on (about 30 kohm at ss_cold), and its width sets how fast the sinks follow after en rises.
* The diode keeps its gate on the pin, because the same switch inside the reference loop made it
* ring with the pin's capacitance.
XMSG iref en ngate vss sky130_fd_pr__nfet_01v8_lvt w=320 l=1 nf=40 ad=46.4 as=48.72 pd=331.6 ps=348.18

* small pfet mirror, 10 uA each to the DAC and the op-amp
* L = 0.5 holds the ratio against the outputs' 0.65 to 0.8 V of V_SD, and the width keeps V_SG
* near 0.93 V at ss_cold. Rp (about 13 kohm) sets the reference's V_SD between the two outputs'.
* Each keeps its 320 um for V_SG and matching, as 16 fingers of 20 um (see the large mirror).
XRp pdrain pgate vss sky130_fd_pr__res_high_po_0p35 l=12.4
XMPR pdrain pgate vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=16 ad=46.4 as=52.2 pd=324.64 ps=365.22
XMPD ib_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=16 ad=46.4 as=52.2 pd=324.64 ps=365.22
XMPA ib_amp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=16 ad=46.4 as=52.2 pd=324.64 ps=365.22

* large pfet mirror, 90 uA each into the diode legs of lna_gm2 and lna_buf
* Its error scales the whole 1 mA of the gain stages, so the reference is 640 um wide (sigma
* about 0.6% of current). Rq (about 21 kohm) sets the reference's V_SD to the outputs' 0.43 V.
* The widths hold V_SG and saturation at that V_SD, and the ratio's matching. Magic extracts every
* finger as a device, so the fingers are 20 um and not 5 um, which moves the outputs by at most 0.4%.
* Wider fingers would leave the middle of the diffusion more than 15 um from the n-well tap (LU.3).
XRq qdrain qgate vss sky130_fd_pr__res_high_po_0p35 l=20
XMPQ qdrain qgate vdd vdd sky130_fd_pr__pfet_01v8 w=640 l=0.5 nf=32 ad=92.8 as=98.6 pd=649.28 ps=689.86
XMPG ib_gm2 qgate vdd vdd sky130_fd_pr__pfet_01v8 w=2880 l=0.5 nf=144 ad=417.6 as=423.4 pd=2921.76 ps=2962.34
XMPB ib_buf qgate vdd vdd sky130_fd_pr__pfet_01v8 w=2880 l=0.5 nf=144 ad=417.6 as=423.4 pd=2921.76 ps=2962.34

* en inverter
XMIP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* power-down holds
* L = 0.5 keeps their leakage with en high in the picoamperes. They only hold nodes that carry
* leakage in power-down, so they can be small.
XMHN ngate enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHP pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHQ qgate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The large mirror's outputs leak into these and not into the diodes of lna_gm2 and lna_buf.
XMHG ib_gm2 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHB ib_buf enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends lna_bias
