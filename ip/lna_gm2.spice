* lna_gm2: cascoded common-source stage into the LC tank
.subckt lna_gm2 in out ib vdd vss

* coupling, about 0.8 pF, four times M2's gate
XCc in g2 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* mirror diode for the 90 uA from ib, 17 fingers of M2's 1 um finger (sigma V_T about 2 mV)
* Its drain sits at xd, held by a replica of the cascode near M2's drain voltage, so the ratio
* stays within 1% over the process corners.
XMD xd ib vss vss sky130_fd_pr__nfet_01v8 w=17 l=0.15 nf=17 ad=2.61 as=2.61 pd=23.22 ps=23.22
* replica of the cascode at M2's current density, gate on vdd like it
XMDC ib vdd xd vss sky130_fd_pr__nfet_01v8 w=35 l=0.15 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32
* gate feed, about 60 kohm, far above the stage1 node impedance
XRb ib g2 vss sky130_fd_pr__res_high_po_0p35 l=60

* M2 is 77 fingers of the diode's finger, for about 0.41 mA. L = 0.15 keeps its gate small for
* the input pair.
XM2 cas g2 vss vss sky130_fd_pr__nfet_01v8 w=77 l=0.15 nf=77 ad=11.31 as=11.31 pd=100.62 ps=100.62
* cascode with its gate on vdd, wide to lift cas and isolate the tank
XMC out vdd cas vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9

* tank capacitor, about 0.32 pF, with 9 nH and the buffer gate at 2.44 GHz
XCt out vdd sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
.ends lna_gm2
