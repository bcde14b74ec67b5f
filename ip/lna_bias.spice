* lna_bias: 10 uA reference mirrored to the gain stages' diodes, the DAC and the op-amp
.subckt lna_bias iref ib_gm2 ib_buf ib_dac ib_amp vdd vss

* reference diode and sinks
* L = 8 for matching (about 0.26% of current a device) and small DIBL. Rn drops the diode's
* V_DS to near the sinks' (0.2 to 0.5 V).
XRn iref nref vss sky130_fd_pr__res_high_po_0p35 l=19.1
XMNR nref iref vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* 10 uA for the small pfet mirror
XMNS pgate iref vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* 20 uA for the large pfet mirror
XMNQ qgate iref vss vss sky130_fd_pr__nfet_01v8 w=80 l=8 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

* small pfet mirror, 10 uA each to the DAC and the op-amp
* L = 0.5 holds the ratio against the outputs' 0.65 to 0.8 V of V_SD, and the width keeps V_SG
* near 0.93 V at ss_cold. Rp (about 13 kohm) sets the reference's V_SD between the two outputs'.
XRp pdrain pgate vss sky130_fd_pr__res_high_po_0p35 l=12.4
XMPR pdrain pgate vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=64 ad=46.4 as=47.85 pd=338.56 ps=349.14
XMPD ib_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=64 ad=46.4 as=47.85 pd=338.56 ps=349.14
XMPA ib_amp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=64 ad=46.4 as=47.85 pd=338.56 ps=349.14

* large pfet mirror, 90 uA each into the diode legs of lna_gm2 and lna_buf
* Its error scales the whole 1 mA of the gain stages, so the reference is 640 um wide (sigma
* about 0.6% of current). Rq (about 21 kohm) sets the reference's V_SD to the outputs' 0.43 V.
XRq qdrain qgate vss sky130_fd_pr__res_high_po_0p35 l=20
XMPQ qdrain qgate vdd vdd sky130_fd_pr__pfet_01v8 w=640 l=0.5 nf=128 ad=92.8 as=94.25 pd=677.12 ps=687.7
XMPG ib_gm2 qgate vdd vdd sky130_fd_pr__pfet_01v8 w=2880 l=0.5 nf=576 ad=417.6 as=419.05 pd=3047.04 ps=3057.62
XMPB ib_buf qgate vdd vdd sky130_fd_pr__pfet_01v8 w=2880 l=0.5 nf=576 ad=417.6 as=419.05 pd=3047.04 ps=3057.62
.ends lna_bias
