* lna_bias: 10 uA reference mirrored to the gain stages, the DAC and the op-amp
.subckt lna_bias iref ib_gm2 ib_buf ib_dac ib_amp vdd vss

* reference diode and sink
* Rn drops the diode's V_DS to near the sink's (0.2 to 0.55 V), and L = 4 keeps DIBL small.
XRn iref nref vss sky130_fd_pr__res_high_po_0p35 l=19.1
XMNR nref iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XMNS pgate iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32

* pfet reference
* Long pfets need V_SG above 1.1 V here, so L = 0.35 and wide (V_SG about 0.92 V at ss_cold).
* Rp (20 kohm) sets the reference V_SD 0.2 V below V_SG, inside the outputs' 0.3 to 0.8 V.
XRp pdrain pgate vss sky130_fd_pr__res_high_po_0p35 l=19.1
XMPR pdrain pgate vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.35 nf=32 ad=46.4 as=46.4 pd=338.56 ps=338.56

* outputs, 10 uA each
XMPG ib_gm2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.35 nf=32 ad=46.4 as=46.4 pd=338.56 ps=338.56
XMPB ib_buf pgate vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.35 nf=32 ad=46.4 as=46.4 pd=338.56 ps=338.56
XMPD ib_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.35 nf=32 ad=46.4 as=46.4 pd=338.56 ps=338.56
XMPA ib_amp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.35 nf=32 ad=46.4 as=46.4 pd=338.56 ps=338.56
.ends lna_bias
