# eisvogel-front datasheet

eisvogel-front is the 2.4 GHz low-noise amplifier of an always-on OOK wake-up receiver, a hard macro
on SKY130 for one 1.2 V rail. It takes the antenna from a 50 ohm port and drives the 200 fF input of
the envelope detector, with about 36 dB of gain at 2.44 GHz for 1.68 mW at typical. The input pair
is a current-reuse complementary stage, self-biased at its trip point by a shunt resistor. Its NMOS
(MN1, nfet_01v8_lvt) sits in an isolated p-well over deep n-well, and a 4-bit code on pins sets the
forward bias of that p-well. The body bias moves MN1's threshold and with it the pair's current, and
a production trim uses this to set the supply current of each part at 1.2 V and 27 C. The pair's
PMOS (MP1) sits in an n-well of its own, which a current floor forward biases whenever the pair
would carry less than about 48 / 7 x 10 uA, cold and at low supply.

## Block diagram

```
                                                              vdd
                                                               |
                                                             Ld 8.6 nH
                                                               |
  rfin --Cdc--Lg 10.6 nH--[ lna_in ]--L3 30 nH--[ lna_gm2 ]---+--[ lna_buf ]-- out
                               ^ pw (MN1 body, Cpw)                              200 fF
                               |
                          [ fbb_amp ]   two-stage follower
                               ^ tap, (code + 1) x 25 mV at typical
                               |
  b3 b2 b1 b0 ----------> [ fbb_dac ]   16-segment res_high_po string, pass-gate tree

  iref 10 uA ----> [ lna_bias ] --> ib_gm2 and ib_buf (90 uA each), ib_dac and ib_amp (10 uA each),
                                    ib_in (10 uA sink, lna_in's current floor on MP1's n-well)

  en -----------> lna_in's footer, lna_bias's switches, fbb_amp's hold (low: power-down)
```

Every leaf is drawn and signed off alone: lna_in (the MN1 and MP1 pair, Rf, the p-well decap Cpw
and the current floor), lna_gm2 (Cc, M2 with its cascode and degenerated mirror, and the tank capacitor Ct), lna_buf (an nfet
source follower), the DC block rf_dcblock, lna_bias, fbb_dac and fbb_amp. The DC block Cdc (six MIM
units, 6.16 pF on the schematic at tt by `signoff sim signoff/rf_dcblock.toml cs --corner tt
--schematic`, and 6.46 pF extracted in the CI run of commit 1555854) sits ahead of Lg with its bottom plates
on rfin, so that their capacitance to the substrate loads the 50 ohm side and not the pair's gate.
The leaves are joined into one drawn core, eisvogel_core, of 281 by 359 um. The three inductors are
lumped models with a Q of 8 at 2.44 GHz and are placed outside it, between the core's pins (Lg from
rfdc to gate, L3 from stage1 to inter, Ld from vdd to tank).

## Physical views

| view | file | contents |
|---|---|---|
| layout | build/layout/eisvogel_core.gds and .mag, from `make layout` | 281 by 359 um, 100880 um2, DRC clean, LVS matched |
| abstract | build/layout/eisvogel_core.lef, from `make layout` | CLASS BLOCK, 281 by 359 um, 15 pins, each only its 1 um shape at the edge on met3, met4 or met5 (vdd and vss at both ends of their rails), and the whole core obstructed on met1 to met5 |
| netlist stub | ip/eisvogel_core.v | a blackbox module with en and b3 to b0 as inputs and every other pin inout |
| schematic | `eisvogel_core` in ip/eisvogel.spice | the LVS reference, with the leaves in ip/ |

![The drawn core](eisvogel_core_layout.png)

The RF row runs along the top edge, so that rfdc, gate, stage1, inter and tank leave the core
beside their leaves. The bias leaves sit below the 3 um vdd and vss rails on met5, and fbb_amp lies
along the foot. Pin positions are in the project README, section Layout.

## Pins

| pin | direction | level |
|---|---|---|
| rfin | RF input | from a 50 ohm source, DC-blocked inside the macro by Cdc (about 6.2 pF, ahead of Lg) and tested with the source at 0 V |
| rfdc, gate | RF, to Lg | Lg (10.6 nH, Q 8 at 2.44 GHz) from rfdc, the DC block's far side, to gate, the pair's input; gate carries the match, so its route and Lg's must add as little as 10 fF |
| stage1, inter | RF, to L3 | L3 (30 nH) from stage1, the pair's output, to inter, lna_gm2's input |
| tank | RF, to Ld | Ld (8.6 nH) from vdd to tank, lna_gm2's output and lna_buf's input |
| out | RF output | drives the detector's 200 fF at a DC level of 0.40 V at tt, 0.30 V at ss_cold and 0.51 V at ff_hot |
| iref | current input | 10 uA into the pin from the SoC's reference, sunk by an nfet diode in lna_bias; with en low the pin draws at most 4.1 nA (ff_hot) and rises to the reference's rail |
| en | digital input | static CMOS, high for on; low powers the macro down and must stay low until vdd is in range (power-up hold); about 2.4 pF with en high and 1.1 pF with en low at 1 MHz (tt, code 11, lna_in and lna_gm2 extracted: an .ac run by hand on the idd_off deck of the CI run of commit d7b9ace, before the chain carried the 206 fF of the drawn core's wiring on en) |
| b3, b2, b1, b0 | digital inputs | static CMOS levels (0 V or vdd), b3 the MSB, held by the SoC at the trimmed code |
| vdd | supply | 1.14 to 1.26 V, the only rail, which also biases the deep n-well under MN1 |
| vss | ground | 0 V |

The macro has no clock and no state. The code pins drive inverters and the gates of the pass-gate
tree only, so they draw no static current, and they may stay at the trimmed code in power-down.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.14 | 1.20 | 1.26 | V |
| temperature | 0 | 27 | 70 | C |
| reference current into iref | | 10 | | uA |
| load on out | | 200 | | fF |
| source impedance at rfin | | 50 | | ohm |
| code on b3..b0 | 0 | trimmed (8 before trim) | 15 | |
| en | 0 (off) | | vdd (on) | V |

en must be held low from the start of the supply ramp until vdd is within 1.14 to 1.26 V. Tying en
to vdd is supported only for supply ramps of 1 us or faster (see Power-down and start-up).

The three corners are tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, 0 C, res and cap high) and ff_hot (ff,
1.26 V, 70 C, res and cap low). At every corner the code is the one that the production trim picks
at 1.2 V and 27 C for that corner's process and passives: 9 at tt, 15 at ss and 0 at ff.

## Electrical characteristics

Every figure comes from two runs on commit ece38ea: `signoff run signoff/eisvogel.toml` (the chain)
and `signoff run signoff/eisvogel_core.toml` (the core), named in the project README, section
Results. In the chain lna_in, lna_gm2, lna_buf and rf_dcblock are their extracted layouts
(capacitance only), lna_bias, fbb_dac and fbb_amp are schematics, and every net between leaves
carries the drawn core's wire load. We call this netlist "chain" below. The core's runs simulate the
whole drawn core as Magic extracts it. The inductors are Q = 8 models in both. The model's figures are
marked as such. Min and max are over the three corners and typ is tt, unless the row names mismatch
samples, where they are over the 20 samples.

| parameter | condition | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| gain, v(out) over half the source EMF | 2.44 GHz, .ac | 28.63 (ss_cold) | 35.70 | 39.79 (ff_hot) | dB | extracted core |
| gain, lowest in band | 2.40 to 2.48 GHz, .ac | 27.25 (ss_cold) | 34.67 | 38.10 (ff_hot) | dB | chain |
| gain of a -40 dBm tone | 2.44 GHz, transient | 27.64 (ss_cold) | 32.40 | 34.40 (ff_hot) | dB | chain |
| noise figure | 2.44 GHz, source at 290 K | 3.46 (ff_hot) | 4.71 | 5.49 (ss_cold) | dB | extracted core |
| noise figure, typical and fast transistors at every end of supply and temperature | 2.44 GHz, code trimmed at 1.2 V and 27 C, `make crossings` on commit ece38ea | 3.46 (ff, 1.26 V, 70 C) | | 4.87 (tt, 1.14 V, 0 C) | dB | chain |
| noise figure over mismatch | 2.44 GHz, tt, 20 samples each trimmed on its own transistors | 4.47 | | 4.84 | dB | chain |
| gain over mismatch | 2.44 GHz, tt, 20 samples | 35.21 | | 36.51 | dB | chain |
| S11, worst in band | 2.40 to 2.48 GHz | -13.27 (tt) | -13.27 | -11.56 (ff_hot) | dB | extracted core |
| S11 over mismatch, worst in band | tt, 20 samples | -13.34 | | -13.06 | dB | chain |
| input capacitance at the gate | 2.44 GHz, Miller included | 0.424 (ss_cold) | 0.434 | 0.482 (ff_hot) | pF | chain |
| IIP3 | two tones, code 8 | -38.0 (ff_hot) | -36.2 | -29.9 (ss_cold) | dBm | chain |
| input 1 dB compression point | 2.44 GHz tone, trimmed code | -47.8 (ff_hot) | -45.3 | -39.9 (ss_cold) | dBm | chain |
| Rollett K, least | 0.1 to 10 GHz | 24.0 (ff_hot) | 51.7 | 93.4 (ss_cold) | | extracted core |
| abs(Delta), largest | 0.1 to 10 GHz | 0.724 (ff_hot) | 0.726 | 0.733 (ss_cold) | | extracted core |
| supply current | at the corner | 1.273 (ss_cold) | 1.396 | 2.131 (ff_hot) | mA | chain |
| supply current after trim | 1.2 V, 27 C, corner's process | 1.368 (ss) | 1.396 | 1.500 (ff) | mA | chain |
| supply current after trim over mismatch | 1.2 V, 27 C, tt, 20 samples | 1.394 | | 1.408 | mA | chain |
| supply current after trim over mismatch | 1.2 V, 27 C, ss process with res and cap high, 20 samples | 1.348 | | 1.386 | mA | chain |
| supply current after trim over mismatch | 1.2 V, 27 C, ff process with res and cap low, 20 samples | 1.475 | | 1.520 | mA | chain |
| supply current at code 8, untrimmed | 1.2 V, 27 C, corner's process | 1.356 (ss) | 1.392 | 1.574 (ff) | mA | chain |
| power after trim | 1.2 V, 27 C, tt, body-bias path included | | 1.675 | | mW | chain |
| current with en low, from vdd and into iref | codes 0 and 15, reference still driven | 0.00024 (ss_cold) | 0.0013 | 0.114 (ff_hot) | uA | chain |
| wake-up from en, slowest of codes 0, 8, 15 | steady supply, or en raised after a 100 us ramp | 9.22 (ff_hot) | 10.23 | 11.30 (ss_cold) | us | chain |
| entry into power-down, slower of codes 0 and 15 | en falling until IDD stays under 1 uA | 0.87 (ff_hot) | 1.04 | 1.26 (ss_cold) | us | chain |
| follower phase margin, worst of codes 0, 8, 15 | into pw | 70.9 (ff_hot) | 73.4 | 75.6 (ss_cold) | deg | chain |
| follower unity-gain frequency, highest of codes 0, 8, 15 | into pw | 0.50 (ss_cold) | 0.61 | 0.71 (ff_hot) | MHz | chain |
| follower error abs(v(pw) - v(tap)), worst code | codes 0 to 15 | 0.42 (ss_cold) | 0.53 | 1.16 (ff_hot) | mV | chain |
| DAC step, least between codes | codes 0 to 15 | 23.0 (ff_hot) | 25.1 | 26.9 (ss_cold) | mV | chain |
| current floor, nw's overshoot after a kick, worst of codes 0, 8, 15 | lna_in with its chain loads, 4 uA drawn from ib for 0.3 us | 0 (ff_hot) | 9.8 | 9.8 (tt) | % | chain |
| start-up with en tied high, slowest of codes 0, 8, 15 | 1 us supply ramp | 9.74 (ff_hot) | 10.80 | 12.00 (ss_cold) | us | chain |
| model gain error | 2.44 GHz, trimmed code | 0.072 (ss_cold) | 0.125 | 0.138 (ff_hot) | dB | model against chain |
| model noise figure error | 2.44 GHz, trimmed code | 0.011 (ss_cold) | 0.029 | 0.034 (ff_hot) | dB | model against chain |
| trim yield, 200 draws | 1.2 V, 27 C, corner's process | 100 | 100 | 100 | % | model |

The chain and the extracted core give the same rf figures within 0.03 dB in gain, 0.002 dB in
noise figure and 0.01 dB in S11:

| figure | chain tt | core tt | chain ss_cold | core ss_cold | chain ff_hot | core ff_hot |
|---|---|---|---|---|---|---|
| gain (dB) | 35.69 | 35.70 | 28.61 | 28.63 | 39.77 | 39.79 |
| noise figure (dB) | 4.710 | 4.709 | 5.487 | 5.486 | 3.461 | 3.460 |
| S11, worst in band (dB) | -13.28 | -13.27 | -11.81 | -11.82 | -11.57 | -11.56 |
| Rollett K, least | 52.0 | 51.7 | 93.6 | 93.4 | 24.2 | 24.0 |
| abs(Delta), largest | 0.723 | 0.726 | 0.729 | 0.733 | 0.722 | 0.724 |

Every ss_cold figure rests on code 15, where the p-well sits at 0.43 V, beyond the 0.3 V to which
the kit validates the nfet_01v8_lvt model (see Body bias).

![Gain and noise figure against frequency at the three corners](datasheet_gain_nf.png)

![S11 against frequency at the three corners](datasheet_s11.png)

With Ld at 8.6 nH the gain peaks at 2.45 GHz at tt and stays within 1.16 dB across the band
there. With res and cap high it peaks at 2.35 GHz (ss_cold), and with them low at 2.575 GHz
(ff_hot), which costs up to 5.5 dB against the peak at one band edge (the chain's wide sweeps in the
run above). The match is centred near 2.40 GHz at tt, near 2.25 GHz at ff_hot and near 2.45 GHz at
ss_cold. With the current floor the pair's input resistance no longer climbs cold, so every corner
keeps at least 3.5 dB of margin on S11.

### Over mismatch

Each of the 20 fixed-seed samples is trimmed on its own transistors at 1.2 V and 27 C and then
measured at tt, so that the part measured is the part trimmed. The trim aims the whole supply
current, so a sample whose fixed branches draw more leaves less for the pair, and its noise figure
rises. The noise figure over the samples of the run above:

| noise figure at 2.44 GHz | 4.40 to 4.60 dB | 4.60 to 4.70 dB | 4.70 to 4.80 dB | 4.80 to 4.90 dB | above 4.90 dB |
| samples | 2 | 8 | 7 | 3 | 0 |

The pair then carries 122 to 176 uA and the codes run from 4 to 14, and every sample's trim reaches
1.40 mA. The current floor carries part of the bias in the weaker samples, which narrows the spread
of the noise figure (4.61 to 4.97 dB before the floor).

## Trim

The trim runs on the tester at 1.2 V and 27 C, once for each part. The tester sets code 4 and then
code 12 and measures the supply current at each. It takes log(IDD) as linear in the code, and picks
the code nearest the 1.40 mA target. When the target lies beyond code 0 or code 15, it takes that
end code and reports trim_reached = 0. Last, a -40 dBm tone at 2.44 GHz checks that the gain at the
chosen code is at least 10 dB. The SoC then holds b3..b0 at that code. The procedure is in
eisvogel/trim.py, and the trim bench runs it on the whole chain in one ngspice run.

For example at tt the part draws 1.3816 mA at code 4 and 1.4133 mA at code 12. The line through
them puts 1.40 mA at code 8.6, so the trim picks code 9 and the part draws 1.396 mA.

| corner (trim at 1.2 V, 27 C) | IDD at code 4 | IDD at code 12 | code | trim_reached | IDD after trim | tone gain at the code |
|---|---|---|---|---|---|---|
| tt | 1.382 mA | 1.413 mA | 9 | 1 | 1.396 mA | 32.40 dB |
| ss_cold (ss, res and cap high) | 1.351 mA | 1.362 mA | 15 | 0 | 1.368 mA | 29.64 dB |
| ff_hot (ff, res and cap low) | 1.532 mA | 1.625 mA | 0 | 0 | 1.500 mA | 33.03 dB |

These come from the chain's run named above. The trim moves the supply current by only 0.06 mA
from code 0 to code 15 at tt, because lna_in's current floor holds the pair at about 116 uA at the
low codes (181 uA at code 15), so the ss and ff processes end at an end code. Their current still
lands in the 1.26 to 1.54 mA window, because every mirror holds its current over the process and
only the pair's current moves. Over the 20 fixed-seed mismatch samples at tt the trimmed code
spreads from 4 to 14, every sample reaches its target, and every sample lands between 1.394 and
1.408 mA. At the ss process the 20 samples land between 1.348 and 1.386 mA, and at the ff process
between 1.475 and 1.520 mA, inside the window at both. The fixed branches spread by about 11 uA
(sigma) over the samples, after M2's mirror was degenerated (design notes, section "The
specification over mismatch").

![Supply current against trim code at 1.2 V and 27 C](datasheet_idd.png)

The dashed curves are the model of eisvogel/model.py at every code. It takes each block's two-port
and currents from the block's own simulation at the corner and solves the chain's nodal equations.
Against the whole chain at the trimmed code it is within 0.14 dB in gain, 0.04 dB in noise figure and
0.03% in supply current at every corner, and its own trim picks the same code as the transistors'.

The trim yield runs the same trim on the model over 200 draws (seed 2440) of the spread that 20
fixed-seed mismatch samples of lna_in and the other legs give. A draw passes when its current after
trim is within 10% of 1.40 mA and the gain check passes.

| process | IDD at code 8 before trim | IDD after trim | trim yield |
|---|---|---|---|
| tt | 1.371 to 1.411 mA (sigma 8.6 uA) | 1.393 to 1.406 mA (sigma 2.2 uA) | 100% |
| ss, res and cap high | 1.332 to 1.376 mA (sigma 8.9 uA) | 1.343 to 1.388 mA (sigma 9.1 uA) | 100% |
| ff, res and cap low | 1.557 to 1.594 mA (sigma 7.8 uA) | 1.482 to 1.518 mA (sigma 8.0 uA) | 100% |

## Body bias

fbb_dac feeds the mirrored 10 uA through 16 res_high_po segments of 2.5 kohm. Tap k sits k + 1
segments up, so code 0 gives 25 mV and code 15 gives 0.40 V at typical. The pass-gate tree selects
the tap, and fbb_amp holds the p-well at the tap within 2 mV. Codes whose body bias is above 0.3 V
(marked) are beyond the range where the kit validates the nfet_01v8_lvt model, so figures there rest
on an extrapolated model.

| code | b3 b2 b1 b0 | tap at typical (V) | | code | b3 b2 b1 b0 | tap at typical (V) |
|---|---|---|---|---|---|---|
| 0 | 0 0 0 0 | 0.025 | | 8 | 1 0 0 0 | 0.225 |
| 1 | 0 0 0 1 | 0.050 | | 9 | 1 0 0 1 | 0.250 |
| 2 | 0 0 1 0 | 0.075 | | 10 | 1 0 1 0 | 0.275 |
| 3 | 0 0 1 1 | 0.100 | | 11 | 1 0 1 1 | 0.300 |
| 4 | 0 1 0 0 | 0.125 | | 12 | 1 1 0 0 | 0.325, above 0.3 V |
| 5 | 0 1 0 1 | 0.150 | | 13 | 1 1 0 1 | 0.350, above 0.3 V |
| 6 | 0 1 1 0 | 0.175 | | 14 | 1 1 1 0 | 0.375, above 0.3 V |
| 7 | 0 1 1 1 | 0.200 | | 15 | 1 1 1 1 | 0.400, above 0.3 V |

The resistor corners scale the whole range, because the string carries a mirrored current. The
p-well at codes 0, 8 and 15 after start-up (startup bench of the chain's run named above) is given
below. The other codes follow code 15 along the string, which gives the last column.

| corner | code 0 | code 8 | code 15 | codes above 0.3 V |
|---|---|---|---|---|
| tt | 0.026 V | 0.226 V | 0.402 V | 12 to 15 (code 11 at 0.30 V) |
| ss_cold (res high) | 0.027 V | 0.242 V | 0.430 V | 11 to 15 |
| ff_hot (res low) | 0.024 V | 0.207 V | 0.368 V | 13 to 15 (code 12 at 0.30 V) |

At the crossings with res high and 70 C, the p-well at code 15 reaches 0.458 V at ss and 1.14 V and
0.485 V at ff and 1.26 V with cap high (startup_slow in `make crossings` on commit ece38ea), and the
follower holds it within 0.66 and 0.88 mV of the tap there (amp_dc).

MP1's n-well nw is the other body that the macro biases, and it needs no pin. lna_in compares a
slice of MP1 (7 of its 48 fingers) on the pair's gate voltage with 10 uA that lna_bias sinks. While
the pair carries more than about 48 / 7 x 10 uA, a 200 kohm resistor holds nw at vdd. Below that, a
follower pulls nw down and forward biases MP1 until the pair carries that current, or until nw is
one pfet V_SG above vss, which allows about 0.4 V of forward bias at 1.14 V and 0 C. At 1.2 V and
27 C the floor holds the typical pair at about 116 uA at the low codes, so it takes part in the
trim there. In the chain's run named above nw settles at vdd at every code at ff_hot, and the floor
stands at its limit at ss_cold, where the pair carries 62 uA instead of the 20 uA it carried
without the floor.

## Stability

The chain is unconditionally stable from 0.1 to 10 GHz at every corner, with K at least 24.2 and
abs(Delta) at most 0.729, and the extracted core with K at least 24.0 and abs(Delta) at most 0.733.
These figures hold with vdd and vss ideal at the macro's pins. No K was computed with inductance in
series with either rail, which lowers it. K fell from about 34 at ff_hot with M2's source bypass,
whose capacitive source gives M2 a small negative input resistance. The S-parameters come from an
.sp analysis in its own netlist with port 2 DC-blocked on the bench side. L3 is kept below the
series resonance of its branch, so the pair's drain stays at a low impedance at tt. At ss_cold the
gate's own conductance is slightly negative (about -10 uS, against the 2.4 mS that the source gives
there through Lg), which K covers. As a check in the time domain, a 50 ps kick with no input leaves
at most 0.011 mV peak-to-peak at out from 15 to 25 ns after it, at codes 0, 8 and 15 (the chain's
run).

The body-bias follower drives Cpw (about 4 pF) and the well's junction. Its phase margin is at least
70.9 deg, and its unity-gain frequency at most 0.71 MHz, at codes 0, 8 and 15 at every corner.

The current floor on MP1's n-well is a loop too. Drawing 4 uA more from ib for 0.3 us pulls nw
down by 107 to 110 mV at tt, and nw returns with at most 9.8% of that as overshoot (code 0, where
the floor holds the pair), and 0.5% at code 8 (the floor_loop bench, lna_in with its chain loads).
At ss_cold the floor stands at its limit and at ff_hot nw stays at vdd, so the kick leaves no
overshoot there.

## Power-down and start-up

With en low the macro is off. The footer under MN1 is off, lna_bias cuts its reference diode from
iref and holds every mirror at its off rail, lna_gm2 turns its follower's pull-up off and holds M2's
gate at vss, lna_in pulls ib to vdd so that MP1's n-well returns to vdd, and fbb_amp's start-up
hold clamps the p-well to vss.
The current from vdd and into iref together, with the 10 uA reference still driven through a source
that saturates at vdd, is:

| corner | code 0 | code 15 |
|---|---|---|
| tt | 1.02 nA | 1.32 nA |
| ss_cold | 0.23 nA | 0.24 nA |
| ff_hot | 86.1 nA | 113.9 nA |

At ff_hot most of it is the off-state leakage of the current floor's 20 um follower, whose gate and
source sit at vdd with en low (63 nA in an operating-point run of lna_in's schematic alone), and at code 15 the four code inverters of fbb_dac with their pins
high add about 28 nA (design notes, section Power-down). The code pins may stay at the trimmed code in
power-down.

Power-up sequence:

1. Hold en low from the start of the supply ramp until vdd is within 1.14 to 1.26 V.
2. Set b3..b0 to the trimmed code, and drive 10 uA into iref.
3. Raise en. The supply current and the p-well are within 1% of their final values after at most
   10.23 us at tt, 11.30 us at ss_cold and 9.22 us at ff_hot (slowest of codes 0, 8 and 15, with
   the supply steady and with en raised 1 us after a 100 us supply ramp), and the p-well rises to
   its tap from 0 V with at most 0.003 mV of overshoot.

If iref drops out while en is high, a weak pull-up sets the start-up hold again, so the p-well is
clamped while the bias is missing and rises to its tap without overshoot when the reference returns
(at most 0.003 mV above its final value after a 100 us dropout, the chain's run named above). A shorter dropout re-arms the
hold only in part. Hand runs with 10 to 50 us dropouts (lna_in and lna_gm2 extracted, on the wake decks of the CI
run of commit 3c725d5, whose circuit is the same) gave at most 16.4 mV (10 us, tt, code 0),
inside the 25 mV of the wake_pw_overshoot row (design notes, section Power-down).

With en tied to vdd, a supply ramp of 1 us or faster lifts the start-up hold through a MIM capacitor:
it pre-charges the gate of the follower's output nfet, so that it conducts before the pull-up does,
and clamps the p-well and the filtered tap to 0 V until the loop has closed. The supply current and
the p-well then settle within 12.00 us at codes 0, 8 and 15 at every corner, and the p-well never
rises above its final value by more than 0.0006 mV (the chain's run). Tying en to vdd on a slower ramp is not
supported. With a 100 us ramp the p-well overshoots by 19.6 to 64.7 mV at code 0 (peak at most
0.089 V, below the body junction's turn-on) over the three corners (startup_slow on commit ff5a588)
and by 8.9 to 46.9 mV over the five crossings of the ranges (`make crossings` on commit ece38ea),
listed as crossing_slow_ramp.

When en falls with the macro running, the supply current is under 1 uA after 1.04 us at tt,
1.26 us at ss_cold and 0.87 us at ff_hot (slower of codes 0 and 15, the project's row sleep_us,
at most 20 us), and the p-well falls to vss without going more than 0.94 mV below it. The wake
bench runs this case in Gear integration, because the trapezoidal rule rings by about 1 uA in the
supply current after the edge, the very level that the case times.

## Crossings of the ranges

Each block's shortest bench ran once outside CI at five crossings of the specification's ranges
(`make crossings` on commit ece38ea, the RF leaves extracted, rf without its mismatch samples and
trim with its 20). in_op ran there too and has no row.

| crossing | missed | held |
|---|---|---|
| ss, 1.26 V, 0 C, res and cap high | | NF 4.59 dB, S11 -13.36 dB, noise after the pair 0.66 of the pair's own, IDD after trim 1.368 mA and 1.348 to 1.386 mA over 20 samples, phase margin 75.7 deg, start-up 12.4 us |
| ff, 1.14 V, 70 C, res and cap low | | NF 4.19 dB, S11 -13.95 dB, IDD after trim 1.500 mA and 1.475 to 1.520 mA over 20 samples, follower error 1.21 mV, phase margin 70.8 deg, start-up 9.1 us |
| ss, 1.14 V, 0 C, res and cap low | NF 5.68 dB, noise after the pair 1.44 | S11 -9.70 dB, IDD after trim 1.353 mA and 1.330 to 1.373 mA over 20 samples, DAC step 20.4 mV, start-up 9.8 us |
| ff, 1.26 V, 70 C, res and cap high | | NF 3.43 dB, S11 -9.19 dB, IDD after trim 1.511 mA and 1.489 to 1.529 mA over 20 samples, follower error 0.88 mV, phase margin 74.4 deg, start-up 12.8 us |
| ss, 1.14 V, 70 C, res high | NF 5.54 dB | S11 -14.05 dB, noise after the pair 0.86, follower error 0.66 mV, phase margin 73.6 deg, start-up 12.2 us |
| 100 us supply ramp with en tied high (not supported), the five crossings | pw overshoots its final value by 8.9 to 46.9 mV at code 0 (peak at most 0.071 V) | codes 8 and 15 (below 0.6 mV) |

The rf bench also ran with typical and fast transistors at every end of supply and temperature.
Before the current floor it gave 6.14 dB (tt) and 5.62 dB (ff) at 1.14 V and 0 C, with the pair at
37 and 57 uA. The own row nf_cold_lo now holds both:

| process | 1.14 V, 0 C | 1.26 V, 0 C | 1.14 V, 70 C | 1.26 V, 70 C |
|---|---|---|---|---|
| tt, res and cap nominal | NF 4.87 dB, S11 -12.03 dB, pair 97 uA | NF 4.24 dB, S11 -12.70 dB | NF 4.82 dB, S11 -13.81 dB | NF 3.79 dB, S11 -11.45 dB |
| ff, res and cap low | NF 4.48 dB, S11 -12.21 dB, pair 127 uA | NF 3.72 dB, S11 -13.33 dB | NF 4.19 dB, S11 -13.95 dB | NF 3.46 dB (ff_hot) |

The trim window holds in every sample at every crossing, and S11 now holds -8 dB at every crossing,
with its least margin at the ff crossing with res and cap high (-9.19 dB). K is at least 27.2 at
every crossing.

## Rows not met

Every row below stands in signoff/pending or is a missed stretch row. The figures are from the runs
named under Electrical characteristics unless the row names another run.

| row | figure | limit | reason |
|---|---|---|---|
| nf | 5.49 dB at ss_cold (4.71 dB at tt, 3.46 dB at ff_hot), in the chain and on the extracted core alike; 5.68 and 5.54 dB at the ss crossings at 1.14 V (`make crossings` on commit ece38ea) | at most 5.0 dB at every corner | Out of reach at ss_cold after three recorded attempts. The current floor stands at its limit of about 0.4 V of forward bias on MP1's n-well there, and the pair carries 62 uA at code 15 where 5 dB takes about 150 uA. Typical and fast transistors meet it at every end of supply and temperature. |
| nf_typ (stretch) | 4.71 dB at tt | at most 4.0 dB at tt | Missed. A stretch row gates nothing. |
| noise_after_pair (own row) | 1.19 at ss_cold | at most 1 | Out of reach with the same three records as nf, where stage 1 still loses gain at 62 uA of pair current. |
| iip3 (stretch) | -36.2 dBm at tt | at least -15 dBm at tt | Missed. A stretch row gates nothing. |
| crossing_slow_ramp | with en tied high on a 100 us supply ramp, pw overshoots by 8.9 to 46.9 mV at code 0 (peak 0.071 V) at the crossings (`make crossings` on commit ece38ea), and by 19.6 to 64.7 mV at the corners (startup_slow on commit ff5a588) | at most 25 mV | Not supported: en is the power-up hold and must stay low until vdd is in range, and en raised after a 100 us ramp meets the row at every corner (wake). With en tied high the hold is lifted only by the ramp's slope, which a 100 us ramp does not give. The peak stays far below the body junction's turn-on. |

The plots were made by doc/plot_datasheet.py from the rf, trim and model run folders of the chain's
run on commit ece38ea, and `make datasheet` makes them again from a whole `signoff run
signoff/eisvogel.toml`.
