* fbb_dac: 4-bit resistor-string DAC for the p-well voltage
.subckt fbb_dac itop vout b3 b2 b1 b0 vdd vss

* string, 2.5 kohm a segment at typical; tap k is k + 1 segments up
XR0 t0 vss vss sky130_fd_pr__res_high_po_0p69 l=4.2
XR1 t1 t0 vss sky130_fd_pr__res_high_po_0p69 l=4.2
XR2 t2 t1 vss sky130_fd_pr__res_high_po_0p69 l=4.2
XR3 t3 t2 vss sky130_fd_pr__res_high_po_0p69 l=4.2
XR4 t4 t3 vss sky130_fd_pr__res_high_po_0p69 l=4.2
XR5 t5 t4 vss sky130_fd_pr__res_high_po_0p69 l=4.2
XR6 t6 t5 vss sky130_fd_pr__res_high_po_0p69 l=4.2
XR7 t7 t6 vss sky130_fd_pr__res_high_po_0p69 l=4.2
XR8 t8 t7 vss sky130_fd_pr__res_high_po_0p69 l=4.2
XR9 t9 t8 vss sky130_fd_pr__res_high_po_0p69 l=4.2
XR10 t10 t9 vss sky130_fd_pr__res_high_po_0p69 l=4.2
XR11 t11 t10 vss sky130_fd_pr__res_high_po_0p69 l=4.2
XR12 t12 t11 vss sky130_fd_pr__res_high_po_0p69 l=4.2
XR13 t13 t12 vss sky130_fd_pr__res_high_po_0p69 l=4.2
XR14 t14 t13 vss sky130_fd_pr__res_high_po_0p69 l=4.2
XR15 itop t14 vss sky130_fd_pr__res_high_po_0p69 l=4.2
* dummy segments at both ends of the row, so that every segment sees the same neighbours
XRD0 vss vss vss sky130_fd_pr__res_high_po_0p69 l=4.2
XRD1 vss vss vss sky130_fd_pr__res_high_po_0p69 l=4.2

* complements
XI0P b0n b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI0N b0n b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI1P b1n b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1N b1n b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI2P b2n b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2N b2n b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI3P b3n b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI3N b3n b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pass-gate tree, b0 first
* At code 15 and ss_cold the top taps leave only about 0.69 V of V_GS. Gates 4 um wide keep the
* output near 0.1 Mohm there, so the op-amp input (about 1 pF) settles within a few us.
* Each pair shares its output diffusion, as drawn.
XS0A a0 b0n t0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=0.66 as=1.24 pd=4.33 ps=8.62
XS0B a0 b0 t1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=0.66 as=1.24 pd=4.33 ps=8.62
XS1A a1 b0n t2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=0.66 as=1.24 pd=4.33 ps=8.62
XS1B a1 b0 t3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=0.66 as=1.24 pd=4.33 ps=8.62
XS2A a2 b0n t4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=0.66 as=1.24 pd=4.33 ps=8.62
XS2B a2 b0 t5 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=0.66 as=1.24 pd=4.33 ps=8.62
XS3A a3 b0n t6 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=0.66 as=1.24 pd=4.33 ps=8.62
XS3B a3 b0 t7 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=0.66 as=1.24 pd=4.33 ps=8.62
XS4A a4 b0n t8 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=0.66 as=1.24 pd=4.33 ps=8.62
XS4B a4 b0 t9 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=0.66 as=1.24 pd=4.33 ps=8.62
XS5A a5 b0n t10 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=0.66 as=1.24 pd=4.33 ps=8.62
XS5B a5 b0 t11 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=0.66 as=1.24 pd=4.33 ps=8.62
XS6A a6 b0n t12 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=0.66 as=1.24 pd=4.33 ps=8.62
XS6B a6 b0 t13 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=0.66 as=1.24 pd=4.33 ps=8.62
XS7A a7 b0n t14 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=0.66 as=1.24 pd=4.33 ps=8.62
XS7B a7 b0 itop vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=0.66 as=1.24 pd=4.33 ps=8.62

XS8A c0 b1n a0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=0.66 as=1.24 pd=4.33 ps=8.62
XS8B c0 b1 a1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=0.66 as=1.24 pd=4.33 ps=8.62
XS9A c1 b1n a2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=0.66 as=1.24 pd=4.33 ps=8.62
XS9B c1 b1 a3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=0.66 as=1.24 pd=4.33 ps=8.62
XS10A c2 b1n a4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=0.66 as=1.24 pd=4.33 ps=8.62
XS10B c2 b1 a5 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=0.66 as=1.24 pd=4.33 ps=8.62
XS11A c3 b1n a6 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=0.66 as=1.24 pd=4.33 ps=8.62
XS11B c3 b1 a7 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=0.66 as=1.24 pd=4.33 ps=8.62

XS12A e0 b2n c0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=0.66 as=1.24 pd=4.33 ps=8.62
XS12B e0 b2 c1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=0.66 as=1.24 pd=4.33 ps=8.62
XS13A e1 b2n c2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=0.66 as=1.24 pd=4.33 ps=8.62
XS13B e1 b2 c3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=0.66 as=1.24 pd=4.33 ps=8.62

XS14A vout b3n e0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=0.66 as=1.24 pd=4.33 ps=8.62
XS14B vout b3 e1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=0.66 as=1.24 pd=4.33 ps=8.62
.ends fbb_dac
