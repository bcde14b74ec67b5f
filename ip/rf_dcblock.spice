* rf_dcblock: series DC block ahead of the gate inductor

* about 6.3 pF in six 22.5 um units, because a MIM side stops at 30 um in the kit's generator
* The bottom plates face rfin, where their load to the substrate sits across 50 ohm instead of
* across the gate.
.subckt rf_dcblock rfin out
XCdc1 out rfin sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XCdc2 out rfin sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XCdc3 out rfin sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XCdc4 out rfin sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XCdc5 out rfin sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XCdc6 out rfin sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
.ends rf_dcblock
