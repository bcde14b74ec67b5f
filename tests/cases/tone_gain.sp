* A 2.44 GHz tone through 50 ohm into a gain of 4 and an RC pole at the carrier
.param fc=2.44g
.param rpole=1k
.param cpole={1/(2*3.14159265358979*fc*rpole)}

V1 emf 0 dc 0 sin(0 0.02 {fc})
Rs emf in 50
Rin in 0 50
Egain amp 0 in 0 4
Rpole amp out {rpole}
Cpole out 0 {cpole}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 20n 0 2p
let vs = v(emf)
let vout = v(out)
wrdata tone.dat vs vout
.endc
.end
