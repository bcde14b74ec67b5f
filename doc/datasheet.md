# eisvogel-front datasheet

eisvogel-front is the 2.4 GHz low-noise amplifier of an always-on OOK wake-up receiver, a hard macro
on SKY130 for one 1.2 V rail. It takes the antenna from a 50 ohm port and drives the 200 fF input of
the envelope detector, with about 34 dB of gain at 2.44 GHz for 1.68 mW at typical. The input pair
is a current-reuse complementary stage, self-biased at its trip point by a shunt resistor. Its NMOS
(MN1, nfet_01v8_lvt) sits in an isolated p-well over deep n-well, and a 4-bit code on pins sets the
forward bias of that p-well. The body bias moves MN1's threshold and with it the pair's current, and
a production trim uses this to set the supply current of each part at 1.2 V and 27 C.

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

  iref 10 uA ----> [ lna_bias ] --> ib_gm2 and ib_buf (90 uA each), ib_dac and ib_amp (10 uA each)

  en -----------> lna_in's footer, lna_bias's switches, fbb_amp's hold (low: power-down)
```

Every leaf is drawn and signed off alone: lna_in (the MN1 and MP1 pair, Rf and the p-well decap
Cpw), lna_gm2 (Cc, M2 with its cascode and degenerated mirror, and the tank capacitor Ct), lna_buf (an nfet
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
| layout | build/layout/eisvogel_core.gds and .mag, from `make layout` | 281 by 359 um, 100879 um2, DRC clean, LVS matched |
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
at 1.2 V and 27 C for that corner's process and passives: 12 at tt, 15 at ss and 0 at ff.

## Electrical characteristics

Every figure comes from two runs on commit 619d846: `signoff run signoff/eisvogel.toml` (the chain)
and `signoff run signoff/eisvogel_core.toml` (the core), named in the project README, section
Results. In the chain lna_in, lna_gm2, lna_buf and rf_dcblock are their extracted layouts
(capacitance only), lna_bias, fbb_dac and fbb_amp are schematics, and every net between leaves
carries the drawn core's wire load. We call this netlist "chain" below. The core's runs simulate the
whole drawn core as Magic extracts it. The inductors are Q = 8 models in both. The model's figures are
marked as such. Min and max are over the three corners and typ is tt, unless the row names mismatch
samples, where they are over the 20 samples.

| parameter | condition | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| gain, v(out) over half the source EMF | 2.44 GHz, .ac | 25.00 (ss_cold) | 35.85 | 40.16 (ff_hot) | dB | extracted core |
| gain, lowest in band | 2.40 to 2.48 GHz, .ac | 23.71 (ss_cold) | 34.87 | 38.55 (ff_hot) | dB | chain |
| gain of a -40 dBm tone | 2.44 GHz, transient | 24.56 (ss_cold) | 32.46 | 34.49 (ff_hot) | dB | chain |
| noise figure | 2.44 GHz, source at 290 K | 3.48 (ff_hot) | 4.78 | 6.72 (ss_cold) | dB | extracted core |
| noise figure over mismatch | 2.44 GHz, tt, 20 samples each trimmed on its own transistors | 4.61 | | 4.97 | dB | chain |
| gain over mismatch | 2.44 GHz, tt, 20 samples | 35.24 | | 36.42 | dB | chain |
| S11, worst in band | 2.40 to 2.48 GHz | -10.59 (ff_hot) | -10.48 | -8.39 (ss_cold) | dB | extracted core |
| S11 over mismatch, worst in band | tt, 20 samples | -10.55 | | -10.41 | dB | chain |
| input capacitance at the gate | 2.44 GHz, Miller included | 0.410 (ss_cold) | 0.451 | 0.485 (ff_hot) | pF | chain |
| IIP3 | two tones, code 8 | -38.1 (ff_hot) | -35.8 | -26.9 (ss_cold) | dBm | chain |
| input 1 dB compression point | 2.44 GHz tone, trimmed code | -48.1 (ff_hot) | -45.4 | -36.2 (ss_cold) | dBm | chain |
| Rollett K, least | 0.1 to 10 GHz | 28.7 (ff_hot) | 65.5 | 155 (ss_cold) | | extracted core |
| abs(Delta), largest | 0.1 to 10 GHz | 0.725 (ff_hot) | 0.726 | 0.733 (ss_cold) | | extracted core |
| supply current | at the corner | 1.224 (ss_cold) | 1.399 | 2.107 (ff_hot) | mA | chain |
| supply current after trim | 1.2 V, 27 C, corner's process | 1.328 (ss) | 1.399 | 1.483 (ff) | mA | chain |
| supply current after trim over mismatch | 1.2 V, 27 C, tt, 20 samples | 1.396 | | 1.408 | mA | chain |
| supply current after trim over mismatch | 1.2 V, 27 C, ss process with res and cap high, 20 samples | 1.306 | | 1.346 | mA | chain |
| supply current after trim over mismatch | 1.2 V, 27 C, ff process with res and cap low, 20 samples | 1.462 | | 1.505 | mA | chain |
| supply current at code 8, untrimmed | 1.2 V, 27 C, corner's process | 1.298 (ss) | 1.371 | 1.560 (ff) | mA | chain |
| power after trim | 1.2 V, 27 C, tt, body-bias path included | | 1.679 | | mW | chain |
| current with en low, from vdd and into iref | codes 0 and 15, reference still driven | 0.00023 (ss_cold) | 0.00095 | 0.050 (ff_hot) | uA | chain |
| wake-up from en, slowest of codes 0, 8, 15 | steady supply, or en raised after a 100 us ramp | 9.15 (ff_hot) | 10.16 | 11.35 (ss_cold) | us | chain |
| entry into power-down, slower of codes 0 and 15 | en falling until IDD stays under 1 uA | 0.82 (ff_hot) | 1.03 | 1.29 (ss_cold) | us | chain |
| follower phase margin, worst of codes 0, 8, 15 | into pw | 70.9 (ff_hot) | 73.4 | 75.6 (ss_cold) | deg | chain |
| follower unity-gain frequency, highest of codes 0, 8, 15 | into pw | 0.50 (ss_cold) | 0.61 | 0.71 (ff_hot) | MHz | chain |
| follower error abs(v(pw) - v(tap)), worst code | codes 0 to 15 | 0.42 (ss_cold) | 0.53 | 1.16 (ff_hot) | mV | chain |
| DAC step, least between codes | codes 0 to 15 | 23.0 (ff_hot) | 25.1 | 26.9 (ss_cold) | mV | chain |
| start-up with en tied high, slowest of codes 0, 8, 15 | 1 us supply ramp | 9.71 (ff_hot) | 10.77 | 12.08 (ss_cold) | us | chain |
| model gain error | 2.44 GHz, trimmed code | 0.089 (ss_cold) | 0.159 | 0.159 (tt) | dB | model against chain |
| model noise figure error | 2.44 GHz, trimmed code | 0.004 (ss_cold) | 0.018 | 0.039 (ff_hot) | dB | model against chain |
| trim yield, 200 draws | 1.2 V, 27 C, corner's process | 100 | 100 | 100 | % | model |

The chain and the extracted core give the same rf figures within 0.03 dB in gain, 0.003 dB in
noise figure and 0.01 dB in S11:

| figure | chain tt | core tt | chain ss_cold | core ss_cold | chain ff_hot | core ff_hot |
|---|---|---|---|---|---|---|
| gain (dB) | 35.83 | 35.85 | 24.98 | 25.00 | 40.14 | 40.16 |
| noise figure (dB) | 4.785 | 4.784 | 6.718 | 6.716 | 3.477 | 3.476 |
| S11, worst in band (dB) | -10.49 | -10.48 | -8.39 | -8.39 | -10.60 | -10.59 |
| Rollett K, least | 65.7 | 65.5 | 155.5 | 155.1 | 28.7 | 28.7 |
| abs(Delta), largest | 0.724 | 0.726 | 0.729 | 0.733 | 0.723 | 0.725 |

Every ss_cold figure rests on code 15, where the p-well sits at 0.43 V, beyond the 0.3 V to which
the kit validates the nfet_01v8_lvt model (see Body bias).

![Gain and noise figure against frequency at the three corners](datasheet_gain_nf.png)

![S11 against frequency at the three corners](datasheet_s11.png)

With Ld at 8.6 nH the gain peaks at 2.45 GHz at tt and stays within 1.06 dB across the band
there. With res and cap high it peaks at 2.375 GHz (ss_cold), and with them low at 2.575 GHz
(ff_hot), which costs up to 5.2 dB against the peak at one band edge (the chain's wide sweeps in the
run above). The match is centred near 2.38 GHz at tt, near 2.25 GHz at ff_hot and near 2.50 GHz at
ss_cold. Lg is set a little below the value that balances the two ends, because the smaller value
lowers the noise figure of every mismatch sample, and ss_cold keeps 0.39 dB of margin.

### Over mismatch

Each of the 20 fixed-seed samples is trimmed on its own transistors at 1.2 V and 27 C and then
measured at tt, so that the part measured is the part trimmed. The trim aims the whole supply
current, so a sample whose fixed branches draw more leaves less for the pair, and its noise figure
rises. The noise figure over the samples of the run above:

| noise figure at 2.44 GHz | 4.60 to 4.70 dB | 4.70 to 4.80 dB | 4.80 to 4.90 dB | 4.90 to 5.00 dB | above 5.00 dB |
|---|---|---|---|---|---|
| samples | 4 | 6 | 6 | 4 | 0 |

The pair then carries 132 to 177 uA and the codes run from 9 to 15. Two samples end at code 15 with
trim_reached = 0, although each draws more than 1.40 mA there (1.402 and 1.404 mA), because the
trim extrapolates log(IDD) above code 12 and overestimates the code. The project's row for the
trim's reach over the samples is therefore still missed (Rows not met).

## Trim

The trim runs on the tester at 1.2 V and 27 C, once for each part. The tester sets code 4 and then
code 12 and measures the supply current at each. It takes log(IDD) as linear in the code, and picks
the code nearest the 1.40 mA target. When the target lies beyond code 0 or code 15, it takes that
end code and reports trim_reached = 0. Last, a -40 dBm tone at 2.44 GHz checks that the gain at the
chosen code is at least 10 dB. The SoC then holds b3..b0 at that code. The procedure is in
eisvogel/trim.py, and the trim bench runs it on the whole chain in one ngspice run.

For example at tt the part draws 1.3492 mA at code 4 and 1.3991 mA at code 12. The line through
them puts 1.40 mA at code 12.14, so the trim picks code 12 and the part draws 1.399 mA.

| corner (trim at 1.2 V, 27 C) | IDD at code 4 | IDD at code 12 | code | trim_reached | IDD after trim | tone gain at the code |
|---|---|---|---|---|---|---|
| tt | 1.349 mA | 1.399 mA | 12 | 1 | 1.399 mA | 32.46 dB |
| ss_cold (ss, res and cap high) | 1.287 mA | 1.313 mA | 15 | 0 | 1.328 mA | 28.38 dB |
| ff_hot (ff, res and cap low) | 1.517 mA | 1.613 mA | 0 | 0 | 1.482 mA | 32.93 dB |

These come from the chain's run named above. The trim moves the supply current by only about
0.1 mA from code 0 to code 15, so the ss and ff processes end at an end code. Their current still
lands in the 1.26 to 1.54 mA window, because every mirror holds its current over the process and
only the pair's current moves. The tt part trims four codes above mid-scale, where code 8 gives
1.371 mA (2.1% under the target). Over the 20 fixed-seed mismatch samples at tt the trimmed code
spreads from 9 to 15 (2, 2, 6, 3, 3, 1 and 3 samples at codes 9 to 15), two of the three at code 15
with trim_reached = 0, and every sample lands between 1.396 and 1.408 mA. At the ss process the 20
samples land between 1.306 and 1.346 mA, and at the ff process between 1.462 and 1.505 mA, inside
the window at both. The fixed branches spread by about 11 uA (sigma) over the samples, after M2's
mirror was degenerated (design notes, section "The specification over mismatch").

![Supply current against trim code at 1.2 V and 27 C](datasheet_idd.png)

The dashed curves are the model of eisvogel/model.py at every code. It takes each block's two-port
and currents from the block's own simulation at the corner and solves the chain's nodal equations.
Against the whole chain at the trimmed code it is within 0.16 dB in gain, 0.04 dB in noise figure and
0.001% in supply current at every corner, and its own trim picks the same code as the transistors'.

The trim yield runs the same trim on the model over 200 draws (seed 2440) of the spread that 20
fixed-seed mismatch samples of lna_in and the other legs give. A draw passes when its current after
trim is within 10% of 1.40 mA and the gain check passes.

| process | IDD at code 8 before trim | IDD after trim | trim yield |
|---|---|---|---|
| tt | 1.338 to 1.402 mA (sigma 11.6 uA) | 1.393 to 1.411 mA (sigma 3.7 uA) | 100% |
| ss, res and cap high | 1.265 to 1.328 mA (sigma 11.2 uA) | 1.295 to 1.357 mA (sigma 11.3 uA) | 100% |
| ff, res and cap low | 1.530 to 1.591 mA (sigma 11.6 uA) | 1.453 to 1.514 mA (sigma 11.4 uA) | 100% |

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
0.485 V at ff and 1.26 V with cap high (startup_slow in `make crossings` on commit 619d846), and the
follower holds it within 0.66 and 0.88 mV of the tap there (amp_dc).

## Stability

The chain is unconditionally stable from 0.1 to 10 GHz at every corner, with K at least 28.7 and
abs(Delta) at most 0.729, and the extracted core with K at least 28.7 and abs(Delta) at most 0.733.
K fell from about 34 at ff_hot with M2's source bypass, whose capacitive source gives M2 a small
negative input resistance. The S-parameters come from an .sp analysis in its own netlist with port 2
DC-blocked on the bench side. L3 is kept below the series resonance of its branch, so the pair's
drain stays at a low impedance at tt. At ss_cold the gate's own conductance is slightly negative
(about -10 uS, against the 2.4 mS that the source gives there through Lg), which K covers. As a check
in the time domain, a 50 ps kick with no input leaves at most 0.009 mV peak-to-peak at out from 15
to 25 ns after it, at codes 0, 8 and 15 (the chain's run).

The body-bias follower drives Cpw (about 4 pF) and the well's junction. Its phase margin is at least
70.9 deg, and its unity-gain frequency at most 0.71 MHz, at codes 0, 8 and 15 at every corner.

## Power-down and start-up

With en low the macro is off. The footer under MN1 is off, lna_bias cuts its reference diode from
iref and holds every mirror at its off rail, lna_gm2 turns its follower's pull-up off and holds M2's
gate at vss, and fbb_amp's start-up hold clamps the p-well to vss.
The current from vdd and into iref together, with the 10 uA reference still driven through a source
that saturates at vdd, is:

| corner | code 0 | code 15 |
|---|---|---|
| tt | 0.66 nA | 0.95 nA |
| ss_cold | 0.23 nA | 0.23 nA |
| ff_hot | 22.1 nA | 49.9 nA |

At ff_hot and code 15 most of it is the leakage of the four code inverters of fbb_dac with their
pins high (design notes, section Power-down). The code pins may stay at the trimmed code in
power-down.

Power-up sequence:

1. Hold en low from the start of the supply ramp until vdd is within 1.14 to 1.26 V.
2. Set b3..b0 to the trimmed code, and drive 10 uA into iref.
3. Raise en. The supply current and the p-well are within 1% of their final values after at most
   10.16 us at tt, 11.35 us at ss_cold and 9.15 us at ff_hot (slowest of codes 0, 8 and 15, with
   the supply steady and with en raised 1 us after a 100 us supply ramp), and the p-well rises to
   its tap from 0 V with at most 0.007 mV of overshoot.

If iref drops out while en is high, a weak pull-up sets the start-up hold again, so the p-well is
clamped while the bias is missing and rises to its tap without overshoot when the reference returns
(at most 0.007 mV above its final value after a 100 us dropout, the chain's run named above). A shorter dropout re-arms the
hold only in part. Hand runs with 10 to 50 us dropouts (lna_in and lna_gm2 extracted, on the wake decks of the CI
run of commit 3c725d5, whose circuit is the same) gave at most 16.4 mV (10 us, tt, code 0),
inside the 25 mV of the wake_pw_overshoot row (design notes, section Power-down).

With en tied to vdd, a supply ramp of 1 us or faster lifts the start-up hold through a MIM capacitor:
it pre-charges the gate of the follower's output nfet, so that it conducts before the pull-up does,
and clamps the p-well and the filtered tap to 0 V until the loop has closed. The supply current and
the p-well then settle within 12.08 us at codes 0, 8 and 15 at every corner, and the p-well never
rises above its final value by more than 0.0004 mV (the chain's run). Tying en to vdd on a slower ramp is not
supported. With a 100 us ramp the p-well overshoots by 19.6 to 64.7 mV at code 0 (peak at most
0.089 V, below the body junction's turn-on) over the three corners (startup_slow on commit ff5a588)
and by 18.4 to 59.5 mV over the five crossings of the ranges (`make crossings` on commit 619d846),
listed as crossing_slow_ramp.

When en falls with the macro running, the supply current is under 1 uA after 1.03 us at tt,
1.29 us at ss_cold and 0.82 us at ff_hot (slower of codes 0 and 15, the project's row sleep_us,
at most 20 us), and the p-well falls to vss without going more than 0.96 mV below it. The wake
bench runs this case in Gear integration, because the trapezoidal rule rings by about 1 uA in the
supply current after the edge, the very level that the case times.

## Crossings of the ranges

Each block's shortest bench ran once outside CI at five crossings of the specification's ranges
(`make crossings` on commit 619d846, the RF leaves extracted, rf without its mismatch samples and
trim with its 20). in_op ran there too and has no row.

| crossing | missed | held |
|---|---|---|
| ss, 1.26 V, 0 C, res and cap high | NF 5.48 dB | S11 -10.46 dB, noise after the pair 0.95 of the pair's own, IDD after trim 1.328 mA and 1.306 to 1.346 mA over 20 samples, phase margin 75.7 deg, start-up 12.3 us |
| ff, 1.14 V, 70 C, res and cap low | | NF 4.29 dB, S11 -11.09 dB, IDD after trim 1.482 mA and 1.462 to 1.505 mA over 20 samples, follower error 1.21 mV, phase margin 70.8 deg, start-up 9.1 us |
| ss, 1.14 V, 0 C, res and cap low | NF 6.79 dB, S11 -7.15 dB, noise after the pair 4.17 | IDD after trim 1.301 mA and 1.279 to 1.323 mA over 20 samples, DAC step 20.4 mV, start-up 9.6 us |
| ff, 1.26 V, 70 C, res and cap high | | NF 3.46 dB, S11 -8.93 dB, IDD after trim 1.492 mA and 1.473 to 1.511 mA over 20 samples, follower error 0.88 mV, phase margin 74.4 deg, start-up 12.7 us |
| ss, 1.14 V, 70 C, res high | NF 5.77 dB | S11 -11.15 dB, noise after the pair 0.80, follower error 0.66 mV, phase margin 73.6 deg, start-up 12.2 us |
| 100 us supply ramp with en tied high (not supported), the five crossings | pw overshoots its final value by 18.4 to 59.5 mV at code 0 (peak at most 0.083 V) | codes 8 and 15 (below 0.2 mV) |

The trim window now holds in every sample at every crossing, where 3 of 20 samples were above
1.54 mA and 5 of 20 below 1.26 mA on commit d7b9ace, because the fixed branches spread about a third
as much with M2's mirror degenerated. S11 at the ss crossing with res and cap low got worse, from
-7.79 to -7.15 dB, since Lg moved to 10.6 nH, and the ff crossing with res and cap high now holds.

## Rows not met

Every row below stands in signoff/pending or is a missed stretch row. The figures are from the runs
named under Electrical characteristics unless the row names another run.

| row | figure | limit | reason |
|---|---|---|---|
| nf | 6.72 dB at ss_cold (4.78 dB at tt, 3.48 dB at ff_hot), in the chain and on the extracted core alike | at most 5.0 dB at every corner | Out of reach at ss_cold after three recorded attempts. There the pair carries about 20 uA at code 15, and Q = 8 inductors cannot give the stage-1 transimpedance that 5 dB needs without a resonant drain, which turns the input conductance negative at ff_hot. |
| nf_typ (stretch) | 4.78 dB at tt | at most 4.0 dB at tt | Missed. A stretch row gates nothing. |
| noise_after_pair (own row) | 3.39 at ss_cold | at most 1 | Out of reach with the same three records as nf, where stage 1 loses about 2 dB at 20 uA of pair current. |
| trim_reach_mismatch (own row) | 2 of 20 samples at tt end at code 15 with trim_reached = 0, drawing 1.402 and 1.404 mA there | trim_reached = 1 in every sample | Missed after three recorded attempts. The trim extrapolates log(IDD) above code 12 and overestimates the code, and a wider pair that lowers the nominal code costs more noise figure over the samples than the reach it gives. |
| iip3 (stretch) | -35.8 dBm at tt | at least -15 dBm at tt | Missed. A stretch row gates nothing. |
| crossing_s11 | -7.15 dB at ss, 1.14 V, 0 C with res and cap low (`make crossings` on commit 619d846); -8.93 dB at ff, 1.26 V, 70 C with res and cap high | at most -8 dB | Where res and cap sit opposite to the process the match moves beyond what one Lg covers, and Lg at 10.6 nH favours the ff end and the noise figure over mismatch. Not mended yet. |
| crossing_slow_ramp | with en tied high on a 100 us supply ramp, pw overshoots by 18.4 to 59.5 mV at code 0 (peak 0.083 V) at the crossings (`make crossings` on commit 619d846), and by 19.6 to 64.7 mV at the corners (startup_slow on commit ff5a588) | at most 25 mV | Not supported: en is the power-up hold and must stay low until vdd is in range, and en raised after a 100 us ramp meets the row at every corner (wake). With en tied high the hold is lifted only by the ramp's slope, which a 100 us ramp does not give. The peak stays far below the body junction's turn-on. |

The plots were made by doc/plot_datasheet.py from the rf, trim and model run folders of the chain's
run on commit 619d846, and `make datasheet` makes them again from a whole `signoff run
signoff/eisvogel.toml`.
