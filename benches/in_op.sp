* eisvogel in_op: input pair operating point and input capacitance at codes 0, 8 and 15
.include ip/ind_q8.spice
.include ip/eisvogel.spice

.param code=8

Vdd vdd 0 {vdd}
Vss vss 0 0

* 50 ohm source, the top's DC block and its three inductors
Vs src 0 dc 0 ac 1
Rs src rfin 50
Xdcb rfin rfdc rf_dcblock
Xind rfdc gate stage1 inter tank vdd eisvogel_inductors
Vmeas gate gin dc 0
Xin gin stage1 pw ib vdd vdd vss lna_in

* lna_bias's 10 uA sink on ib
.include benches/floor_sink.inc
Xsink ib vdd vss floor_sink

* p-well at the DAC tap (k + 1) x 25 mV
Vpw pwsrc 0 {(code+1)*25m}
Rpw pwsrc pw 1k

* next stage as the load, lna_gm2 fed by a bench 10 uA
Xgm2 inter tank ibg vdd vss lna_gm2
Ig vdd ibg 10u

.control
set num_threads=1
set cmax = 0
foreach k 0 8 15
  alterparam code=$k
  reset

  * idle currents
  save @m.xin.xmn1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xin.xmp1.msky130_fd_pr__pfet_01v8[id]
  tran 10p 3n
  unlet idn idp
  meas tran idn avg @m.xin.xmn1.msky130_fd_pr__nfet_01v8_lvt[id] from=2n to=3n
  meas tran idp avg @m.xin.xmp1.msky130_fd_pr__pfet_01v8[id] from=2n to=3n
  let id_mn1 = idn*1e6
  let id_mp1 = abs(idp)*1e6
  echo "id_mn1_ua_c$k = $&id_mn1"
  echo "id_mp1_ua_c$k = $&id_mp1"
  delete all

  * stage gain and gate-node admittance at the carrier
  ac lin 1 2.44e9 2.44e9
  let gain = mag(v(stage1)/v(gin))
  let cin = real(imag(i(vmeas)/v(gin))/(2*pi*2.44e9)*1e12)
  set gainv = "$&gain"
  set cinv = "$&cin"

  * device values of the pair, Miller from the stage gain above
  * The model reports cgs and cgd as dQg/dVs and dQg/dVd, so the capacitances are their negatives.
  op
  let gmid_n = @m.xin.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm]/@m.xin.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]
  let gmid_p = @m.xin.xmp1.msky130_fd_pr__pfet_01v8[gm]/abs(@m.xin.xmp1.msky130_fd_pr__pfet_01v8[id])
  let cin_n = -(@m.xin.xmn1.msky130_fd_pr__nfet_01v8_lvt[cgs] + @m.xin.xmn1.msky130_fd_pr__nfet_01v8_lvt[cgd]*(1 + $gainv))*1e15
  let cin_p = -(@m.xin.xmp1.msky130_fd_pr__pfet_01v8[cgs] + @m.xin.xmp1.msky130_fd_pr__pfet_01v8[cgd]*(1 + $gainv))*1e15
  echo "gmid_mn1_c$k = $&gmid_n"
  echo "gmid_mp1_c$k = $&gmid_p"
  echo "cin_mn1_ff_c$k = $&cin_n"
  echo "cin_mp1_ff_c$k = $&cin_p"
  echo "cin_pf_c$k = $cinv"
  if $cinv > $cmax
    set cmax = $cinv
  end
end
echo "cin_max_pf = $cmax"
.endc
.end
