* lna_gm2: cascoded common-source stage into the LC tank
.subckt lna_gm2 in out ib vdd vss

* coupling, about 0.8 pF, four times M2's gate
XCc in g2 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* mirror diode for the 10 uA from ib, one 1 um finger
XMD ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gate feed, about 60 kohm, far above the stage1 node impedance
XRb ib g2 vss sky130_fd_pr__res_high_po_0p35 l=60

* M2 is 88 fingers of the diode's 1 um finger. The cascode holds M2's drain near 0.44 V against
* the diode's 0.79 V, so the mirror gives about 0.66 mA (0.75 of 88 x 10 uA) instead of the
* larger error of a drain at vdd. L = 0.15 keeps M2's gate small for the input pair.
XM2 cas g2 vss vss sky130_fd_pr__nfet_01v8 w=88 l=0.15 nf=88 ad=12.76 as=13.05 pd=113.5 ps=116.1
* cascode with its gate on vdd, wide to lift cas and isolate the tank
XMC out vdd cas vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9

* tank capacitor, about 0.32 pF, with 9 nH and the buffer gate at 2.44 GHz
XCt out vdd sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
.ends lna_gm2
