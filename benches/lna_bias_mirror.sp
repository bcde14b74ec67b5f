* lna_bias alone: the five output currents into the chain's own loads, 10 uA into iref, en high
.include ip/lna_gm2.spice
.include ip/lna_buf.spice
.include ip/fbb_dac.spice
.include ip/fbb_amp.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Iref vdd iref 10u

Xbias iref ib_gm2 ib_buf ib_dac ib_amp ib_in en vdd vss lna_bias

* loads, each behind a 0 V source
* The diode legs of lna_gm2 and lna_buf, the DAC string's top and the op-amp's bias diode hold the
* outputs at the V_SD that they see in the chain. The tank sits at vdd, and the DAC is at code 8.
Vm_gm2 ib_gm2 n_gm2 0
Vm_buf ib_buf n_buf 0
Vm_dac ib_dac n_dac 0
Vm_amp ib_amp n_amp 0
Xgm2 vss vdd n_gm2 vdd vss lna_gm2
Xbuf vdd out n_buf vdd vss lna_buf
Xdac n_dac tap vdd vss vss vss vdd vss fbb_dac
Xamp tap pw pw n_amp en vdd vss fbb_amp

* lna_in's floor loop holds ib_in anywhere from about 0.2 to 1.1 V, so the sink sees a fixed 0.5 V.
Vm_in n_in ib_in 0
Vin n_in vss 0.5

.control
set num_threads=1
op
let i_gm2 = i(vm_gm2)*1e6
let i_buf = i(vm_buf)*1e6
let i_dac = i(vm_dac)*1e6
let i_amp = i(vm_amp)*1e6
let i_in = i(vm_in)*1e6
let vsd_gm2 = vdd - v(ib_gm2)
let vsd_buf = vdd - v(ib_buf)
let vsd_dac = vdd - v(ib_dac)
let vsd_amp = vdd - v(ib_amp)
let vds_in = v(ib_in) - v(vss)

* worst error against 90, 90, 10, 10 and 10 uA
let errors = vector(5)
let errors[0] = abs(i_gm2/90 - 1)
let errors[1] = abs(i_buf/90 - 1)
let errors[2] = abs(i_dac/10 - 1)
let errors[3] = abs(i_amp/10 - 1)
let errors[4] = abs(i_in/10 - 1)
let worst = vecmax(errors)*100

echo "ib_gm2_ua = $&i_gm2"
echo "ib_buf_ua = $&i_buf"
echo "ib_dac_ua = $&i_dac"
echo "ib_amp_ua = $&i_amp"
echo "ib_in_ua = $&i_in"
echo "vsd_gm2_v = $&vsd_gm2"
echo "vsd_buf_v = $&vsd_buf"
echo "vsd_dac_v = $&vsd_dac"
echo "vsd_amp_v = $&vsd_amp"
echo "vds_in_v = $&vds_in"
echo "error_pct = $&worst"
.endc
.end
