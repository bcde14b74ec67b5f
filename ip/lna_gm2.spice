* lna_gm2: cascoded common-source stage into the LC tank
.subckt lna_gm2 in out ib vdd vss

* coupling, about 1.6 pF, so that M2's gate takes most of the interstage swing
* The top plate is on g2, so the bottom plate's load to the substrate falls on the driven side.
XCc g2 in sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* mirror diode for the 90 uA from ib, 3 fingers of M2's 3 um finger
* Its drain sits at xd, held by a replica of the cascode near M2's drain voltage, so the ratio
* stays within 1% over the process corners. Drawn as separate fingers, 3 um ones match better
* than 1 um ones in the kit's mismatch model (about 6.7% against 8.6% of M2's current over 60
* samples of the extracted cell).
XMD xd ib vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=3 ad=1.305 as=1.305 pd=9.87 ps=9.87
* replica of the cascode, gate on vdd like it (M2's current moves by 0.5% over the process corners)
XMDC ib vdd xd vss sky130_fd_pr__nfet_01v8 w=35 l=0.15 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32
* gate feed, about 60 kohm, far above the stage1 node impedance
XRb ib g2 vss sky130_fd_pr__res_high_po_0p35 l=60

* M2 is 19 fingers of the diode's finger, for about 0.57 mA, the rest of the 1.40 mA after the
* pair's 0.13 mA at mid-scale. The interstage puts the pair's current into M2's gate capacitance,
* so M2's noise referred to the input grows with the square of that capacitance and falls only
* with gm. L = 0.15 and 57 um keep the gate near 0.1 pF.
XM2 cas g2 vss vss sky130_fd_pr__nfet_01v8 w=57 l=0.15 nf=19 ad=8.265 as=8.265 pd=62.51 ps=62.51
* cascode with its gate on vdd, wide to lift cas and isolate the tank
XMC out vdd cas vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9

* tank capacitor, about 0.32 pF, with 9 nH and the buffer gate at 2.44 GHz
XCt out vdd sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
.ends lna_gm2
