* lna_in alone: input capacitance at the gate node at 2.44 GHz
.include ip/ind_q8.spice
.include ip/rf_dcblock.spice
.include ip/eisvogel.spice

Vdd vdd 0 {vdd}
Vss vss 0 0

* 50 ohm source, the top's DC block and its inductors (Ld hangs from vdd and loads nothing here)
Vs src 0 dc 0 ac 1
Rs src rfin 50
Xdcb rfin rfdc rf_dcblock
Xind rfdc gate stage1 inter tank vdd eisvogel_inductors
Vmeas gate gin dc 0
Xin gin stage1 pw ib vdd vdd vss lna_in

* lna_bias's 10 uA sink on ib
.include benches/floor_sink.inc
Xsink ib vdd vss floor_sink

* p-well at code 8's DAC tap, 0.225 V
Vpw pwsrc 0 0.225
Rpw pwsrc pw 1k

* L3 into lna_gm2's input, Cc of 1.6 pF in series with M2's gate and wiring
* (0.106 pF at 2.44 GHz in the model's two-port of extracted lna_gm2 at every corner)
Cload inter vss 106f

.control
set num_threads=1
ac lin 1 2.44e9 2.44e9
let cin = real(imag(i(vmeas)/v(gin))/(2*pi*2.44e9)*1e12)
let gain = mag(v(stage1)/v(gin))
echo "cin_pf = $&cin"
echo "stage_gain = $&gain"
.endc
.end
