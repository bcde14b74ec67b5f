* Matched 3 dB T pad between 50 ohm terminations, for the noise-figure known answer
.temp 27
.param tckt=27
.param tsrc=16.85
.param tpad=16.85
.param loss_db=3.0
.param kpad={exp(loss_db/20*ln(10))}
.param rseries={50*(kpad-1)/(kpad+1)}
.param rshunt={2*50*kpad/(kpad*kpad-1)}

* Temperatures are set by dtemp, because ngspice-45 runs a resistor with an instance temp= at that
* temperature plus tnom (27 K too hot here) in .noise.
V1 emf 0 dc 0 ac 1
Rs emf in 50 dtemp={tsrc-tckt}
R1 in mid {rseries} dtemp={tpad-tckt}
R2 mid 0 {rshunt} dtemp={tpad-tckt}
R3 mid out {rseries} dtemp={tpad-tckt}

* The load belongs to the next stage, so its own noise stays out of this NF.
RL out 0 50 dtemp={tsrc-tckt} noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) V1 dec 5 1e8 1e10
setplot noise1
wrdata pad_noise.dat inoise_spectrum
.endc
.end
