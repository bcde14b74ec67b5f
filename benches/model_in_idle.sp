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
.include benches/floor_sink.inc
Xsink ib vdd 0 floor_sink

.save vddi#branch vpwi#branch
.end
