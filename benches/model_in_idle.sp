* eisvogel model: lna_in alone at its idle point, p-well held at the follower's voltage
.include ip/ind_q8.spice
.include ip/eisvogel.spice
.param pw_v=0.2

Vdd vdd 0 {vdd}
Vpw pw 0 {pw_v}

* input and output open at DC, as behind the DC block and behind L3 and Cc
Xin in out pwi ib vddi vddi 0 lna_in
* ammeters for the pair's current and the forward-biased well's, both paid from vdd in the top
Vddi vdd vddi 0
Vpwi pw pwi 0

* lna_bias's 10 uA sink on ib, its reference leg on vdd so that vddi reads lna_in alone
Iref vdd ref 10u
XMref ref ref 0 0 sky130_fd_pr__nfet_01v8 w=40 l=8 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMsink ib ref 0 0 sky130_fd_pr__nfet_01v8 w=40 l=8 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

.save vddi#branch vpwi#branch
.end
