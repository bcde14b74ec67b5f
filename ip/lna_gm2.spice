* lna_gm2: cascoded common-source stage into the LC tank
.subckt lna_gm2 in out ib vdd vss

* coupling, about 1.6 pF, so that M2's gate takes most of the interstage swing
* The top plate is on g2, so the bottom plate's load to the substrate falls on the driven side.
XCc g2 in sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* mirror input
* The 90 uA from ib passes Ri and the replica cascode into the diode's drain (xd). The diode's
* gate (gd) sits about 0.25 V above its degenerated source, too high for lna_bias's output, so a
* pfet follower from the sense node drives it, and ib only has to clear xd.
* Ri (about 1.6 kohm) lifts ib by 0.14 V to 0.79 to 0.83 V over the corners, near the plain
* diode's 0.73 to 0.83 V. Lower, lna_bias's output DIBL put 5.2% on the leg at ff_hot.
XRi ib sense vss sky130_fd_pr__res_high_po_0p35 l=0.6
* replica of the cascode, gate on vdd like it, so xd follows cas
* At 35 um xd sat 20 mV under cas, because the cascode's drain at vdd lowers its threshold, and
* M2 ran 3 uA high. At 49 um xd is within 2 mV of cas at tt.
XMDC sense vdd xd vss sky130_fd_pr__nfet_01v8_lvt w=49 l=0.15 nf=7 ad=8.12 as=8.12 pd=58.32 ps=58.32
* mirror diode, 3 fingers of M2's 3 um finger on the same degeneration
XMD xd gd sd vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=3 ad=1.305 as=1.305 pd=9.87 ps=9.87
XRD1 sd vss vss sky130_fd_pr__res_high_po_1p41 l=34
XRD2 sd vss vss sky130_fd_pr__res_high_po_1p41 l=34
XRD3 sd vss vss sky130_fd_pr__res_high_po_1p41 l=34
* follower, in its own n-well on gd
* Wide, so that its V_SG stays near 0.3 V and sense keeps the replica saturated. It carries only
* the pull-up's current.
XMF vss sense gd gd sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9
* pull-up, 0.15 uA at ss_cold (in triode, gd 60 mV under vdd), 0.65 uA at tt, 1.5 uA at ff_hot
* Its gate is the power-down inverter's output, at vss with the stage on.
XMU gd off vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down
* lna_bias holds ib at vss with en low. The inverter then lifts off, which turns the pull-up off
* and holds gd, and so M2's gate, at vss.
* With the stage on the pfet's gate sits only 0.31 to 0.47 V under vdd, so it is long (a few pA).
* Against the strong nfet the trip point is 0.35 to 0.39 V, well under ib's 0.79 V.
XMXP off ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nfet at L = 0.5, so that it leaks little with ib at vss and still overrides the pfet
XMXN off ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* hold, regular threshold at L = 0.5, so that it leaks 1 to 3 pA with the stage on, far under the
* pull-up's 0.15 uA
XMH gd off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wake boost, diode-connected from sense to gd
* On wake gd starts at vss, the diode takes none of ib's current and sense rises towards vdd, so this
* lifts gd to within a threshold of sense at ib's current instead of the pull-up's. With the stage on,
* sense sits 0.14 to 0.4 V under gd and it is off. Low threshold, so that gd gets further before
* the pull-up takes over (M2's gate within 1% in 7.0 us at ss_cold, against 10.6 us without it).
XMB gd sense sense vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate feed, about 60 kohm, far above the stage1 node impedance
XRb gd g2 vss sky130_fd_pr__res_high_po_0p35 l=60

* M2 is 19 fingers of the diode's finger, for about 0.57 mA, the rest of the 1.40 mA after the
* pair's 0.13 mA at mid-scale. The interstage puts the pair's current into M2's gate capacitance,
* so M2's noise referred to the input grows with the square of that capacitance and falls only
* with gm. L = 0.15 and 57 um keep the gate near 0.1 pF.
XM2 cas g2 s2 vss sky130_fd_pr__nfet_01v8_lvt w=57 l=0.15 nf=19 ad=8.265 as=8.265 pd=62.51 ps=62.51
* cascode with its gate on vdd, wide to lift cas and isolate the tank
* Low threshold, so that M2 keeps 0.15 V of V_DS at ss_cold (0.04 V above V_DSAT).
XMC out vdd cas vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9

* source degeneration, one unit a finger of M2 and of the diode
* The threshold mismatch of a 1.35 um2 diode spread M2's current by 5.9%. About 0.25 V across
* these units divides it by 1 + gm R, about 5 at M2's gm/I of 16 /V. The units are 1.41 um
* wide and 34 um long, so the ratio holds within 0.2% over mismatch.
XRS1 s2 vss vss sky130_fd_pr__res_high_po_1p41 l=34
XRS2 s2 vss vss sky130_fd_pr__res_high_po_1p41 l=34
XRS3 s2 vss vss sky130_fd_pr__res_high_po_1p41 l=34
XRS4 s2 vss vss sky130_fd_pr__res_high_po_1p41 l=34
XRS5 s2 vss vss sky130_fd_pr__res_high_po_1p41 l=34
XRS6 s2 vss vss sky130_fd_pr__res_high_po_1p41 l=34
XRS7 s2 vss vss sky130_fd_pr__res_high_po_1p41 l=34
XRS8 s2 vss vss sky130_fd_pr__res_high_po_1p41 l=34
XRS9 s2 vss vss sky130_fd_pr__res_high_po_1p41 l=34
XRS10 s2 vss vss sky130_fd_pr__res_high_po_1p41 l=34
XRS11 s2 vss vss sky130_fd_pr__res_high_po_1p41 l=34
XRS12 s2 vss vss sky130_fd_pr__res_high_po_1p41 l=34
XRS13 s2 vss vss sky130_fd_pr__res_high_po_1p41 l=34
XRS14 s2 vss vss sky130_fd_pr__res_high_po_1p41 l=34
XRS15 s2 vss vss sky130_fd_pr__res_high_po_1p41 l=34
XRS16 s2 vss vss sky130_fd_pr__res_high_po_1p41 l=34
XRS17 s2 vss vss sky130_fd_pr__res_high_po_1p41 l=34
XRS18 s2 vss vss sky130_fd_pr__res_high_po_1p41 l=34
XRS19 s2 vss vss sky130_fd_pr__res_high_po_1p41 l=34
* bypass of M2's source, about 7.3 pF (9 ohm at 2.44 GHz against M2's 1/gm of about 110 ohm)
* With 5.4 pF the chain's noise figure at tt was 0.004 dB above the undegenerated stage's.
XCs1 s2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCs2 s2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCs3 s2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCs4 s2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* tank capacitor, about 0.32 pF, with 9 nH and the buffer gate at 2.44 GHz
XCt out vdd sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
.ends lna_gm2
