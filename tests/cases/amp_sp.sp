* Two-port of transconductances between 100 ohm shunts, for the Touchstone reader
.param gforward=20m
.param greverse=1m

V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
R1 p1 0 100
R2 p2 0 100
Gforward p2 0 p1 0 {gforward}
Greverse p1 0 p2 0 {greverse}

.control
set num_threads=1
sp dec 10 1e8 1e10
* wrs2p in ngspice-45 stops with 'No Rbase vector given' unless the plot has one.
let Rbase = 50
wrs2p amp_sp.s2p
.endc
.end
