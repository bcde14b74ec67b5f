* Lumped inductor, Q of 8 at 2.44 GHz
.subckt ind_q8 a b l=5n
* series loss sets Q = w L / R = 8 at the carrier
L1 a mid {l}
R1 mid b {2*3.14159265*2.44e9*l/8}
.ends ind_q8
