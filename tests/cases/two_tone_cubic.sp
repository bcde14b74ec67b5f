* Two tones through 50 ohm into a cubic VCVS, for the IIP3 known answer
.param a1=5
.param a3=-50
.param amp=0.02

* the source EMF is the sum of two series sines
V1 mid 0 dc 0 sin(0 {amp} 2.435g)
V2 emf mid dc 0 sin(0 {amp} 2.445g 0 0 40)
Rs emf in 50
Rin in 0 50
Ecubic out 0 poly(1) in 0 0 {a1} 0 {a3}
RL out 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 260n 0 2p
let vs = v(emf)
let vout = v(out)
wrdata iip3.dat vs vout
.endc
.end
