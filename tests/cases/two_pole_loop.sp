* Two transconductance stages with RC loads, a loop gain of 1e4 with poles at 100 Hz and 1 MHz
.param r1=10k
.param r2=10k
.param c1={1/(2*3.14159265358979*100*r1)}
.param c2={1/(2*3.14159265358979*1e6*r2)}

Vin in 0 dc 0 ac 1
G1 0 n1 in 0 10m
R1 n1 0 {r1}
C1 n1 0 {c1}
G2 0 n2 n1 0 10m
R2 n2 0 {r2}
C2 n2 0 {c2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 50 1 1g
let lg_re = real(v(n2))
let lg_im = imag(v(n2))
wrdata loop.dat lg_re lg_im
.endc
.end
