* eisvogel model: lna_in alone as a two-port at 2.44 GHz, its p-well held at the follower's voltage
.include ip/ind_q8.spice
.include ip/eisvogel.spice
.param pw_v=0.2

Vdd vdd 0 {vdd}
Vpw pw 0 {pw_v}

* copy a drives port 1 and copy b port 2, each port through 1 uF that leaves the DC free; the other
* port is an AC short
Xa ina outa pw iba vdd vdd 0 lna_in
C1a ina p1a 1u
V1a p1a 0 dc 0 ac 1
C2a outa p2a 1u
V2a p2a 0 dc 0 ac 0
Xb inb outb pw ibb vdd vdd 0 lna_in
C1b inb p1b 1u
V1b p1b 0 dc 0 ac 0
C2b outb p2b 1u
V2b p2b 0 dc 0 ac 1

* lna_bias's 10 uA sink, one for each copy's ib
.include benches/floor_sink.inc
Xsinka iba vdd 0 floor_sink
Xsinkb ibb vdd 0 floor_sink

* short-circuit noise currents of copy a, as voltages across 1 ohm without noise
H1 n1 0 V1a 1
H2 n2 0 V2a 1

* the top's DC block and inductors, each alone, for their impedance at the carrier
* The DC block's far side is shorted through a source, which takes the series current alone, and a
* reversed copy gives the shunt at its out side.
Xdcb dcb dcbo rf_dcblock
VDcb dcb 0 dc 0 ac 1
VDcbo dcbo 0 dc 0
Xdcr dcro dcr rf_dcblock
VDcr dcr 0 dc 0 ac 1
VDcro dcro 0 dc 0
XLg lg 0 ind_q8 l={{lg}}
VLg lg 0 dc 0 ac 1
XL3 l3 0 ind_q8 l={{l3}}
VL3 l3 0 dc 0 ac 1
XLd ld 0 ind_q8 l={{ld}}
VLd ld 0 dc 0 ac 1

.control
set num_threads=1
{{runs}}
.endc
.end
