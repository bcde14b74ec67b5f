* eisvogel model: lna_gm2 and lna_buf alone as two-ports at 2.44 GHz, fed their mirror currents
.include ip/ind_q8.spice
.include ip/eisvogel.spice
.param ib_gm2=90u
.param ib_buf=90u

Vdd vdd 0 {vdd}

* lna_gm2: copy a drives its input, copy b its tank; the tank's DC comes through a choke
Xga ga_in ga_out ga_ib vdd 0 lna_gm2
Iga vdd ga_ib {ib_gm2}
Lga vdd ga_out 1
V1ga ga_in 0 dc 0 ac 1
C2ga ga_out ga_p2 1u
V2ga ga_p2 0 dc 0 ac 0
Xgb gb_in gb_out gb_ib vdd 0 lna_gm2
Igb vdd gb_ib {ib_gm2}
Lgb vdd gb_out 1
V1gb gb_in 0 dc 0 ac 0
C2gb gb_out gb_p2 1u
V2gb gb_p2 0 dc 0 ac 1
H1g g_n1 0 V1ga 1
H2g g_n2 0 V2ga 1

* lna_buf: its gate sits at vdd through a choke, as on the tank
Xba ba_in ba_out ba_ib vdd 0 lna_buf
Iba vdd ba_ib {ib_buf}
Lba vdd ba_in 1
C1ba ba_in ba_p1 1u
V1ba ba_p1 0 dc 0 ac 1
C2ba ba_out ba_p2 1u
V2ba ba_p2 0 dc 0 ac 0
Xbb bb_in bb_out bb_ib vdd 0 lna_buf
Ibb vdd bb_ib {ib_buf}
Lbb vdd bb_in 1
C1bb bb_in bb_p1 1u
V1bb bb_p1 0 dc 0 ac 0
C2bb bb_out bb_p2 1u
V2bb bb_p2 0 dc 0 ac 1
H1b b_n1 0 V1ba 1
H2b b_n2 0 V2ba 1

.control
set num_threads=1
{{runs}}
.endc
.end
