# eisvogel-front

eisvogel-front is the 2.4 GHz low-noise amplifier of an always-on OOK wake-up receiver, a hard macro
on SKY130 for one 1.2 V rail. It takes the antenna from a 50 ohm port and drives the 200 fF input of
the envelope detector, with a production trim of its bias. Its one technique is forward body bias:
the input NMOS sits in an isolated p-well over deep n-well, and a trimmed p-well voltage lowers its
threshold. Because the complementary input pair is self-biased at its trip point, that threshold
sets the pair's current.

```
  rfin --Cdc--Lg--+                        L3                     vdd --Ld--+
  (50 ohm)        |  lna_in             +--ind--+    lna_gm2                |  lna_buf
                  +--[MN1 lvt / MP1]----+       +--Cc--[M2 + cascode]-------+--[source follower]-- out
                  |                     |                            Ct     |                     200 fF
                  +-------- Rf ---------+
                MN1 body = pw <-- fbb_amp follower <-- fbb_dac <-- b3 b2 b1 b0
                Cpw decap on pw                          ^
                         lna_bias: iref 10 uA --> ib_gm2 ib_buf (90 uA) ib_dac ib_amp (10 uA)
```

## Blocks

Every block is one hand-written SPICE subcircuit in ip/, with the reason for each size beside the
device. Only sky130_fd_pr__nfet_01v8_lvt, nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1 are
used. The three inductors (Lg, L3, Ld) are lumped models with a Q of 8 at 2.44 GHz (ip/ind_q8.spice)
and stay outside the drawn core.

| cell | ports, in order | contents |
|---|---|---|
| `eisvogel` | rfin out iref en b3 b2 b1 b0 vdd vss | `eisvogel_open` with the follower's output wired to its inverting input |
| `eisvogel_open` | rfin out iref en b3 b2 b1 b0 pw inn vdd vss | the leaves, the DC block `rf_dcblock` (six MIM units, 6.3 pF), Lg (10.8 nH), L3 (30 nH), Ld (8.5 nH), estimated wire loads of the undrawn parts |
| `lna_in` | in out pw en vdd vss | MN1 (nfet_01v8_lvt 120/0.25, body on pw), MP1 (240/0.15), Rf (20 kohm on a 0.35 um body), Cpw (four MIM units), the power-down footer (nfet_01v8 250/0.15) under MN1; in is the pair's gate; drawn |
| `lna_gm2` | in out ib vdd vss | Cc (1.6 pF), Rb, 90 uA mirror diode (3 fingers of 3 um) with a replica of the cascode, M2 (19 fingers of 3 um) with its cascode, Ct; drawn |
| `lna_buf` | in out ib vdd vss | nfet source follower, its 90 uA diode with a replica of the follower, and the mirror sink |
| `lna_bias` | iref ib_gm2 ib_buf ib_dac ib_amp en vdd vss | reference and sinks at L = 8, a pfet mirror of 90 uA legs and one of 10 uA legs, power-down switches and holds |
| `fbb_dac` | itop vout b3 b2 b1 b0 vdd vss | 16-segment res_high_po string, tap k at (k + 1) x 25 mV, nfet_01v8_lvt pass-gate tree |
| `fbb_amp` | inp inn out ib en vdd vss | two-stage Miller op-amp with an 800 um pfet input pair in its own n-well, a tap low-pass and a start-up hold that en sets |

The DC block sits ahead of Lg, in the top, with its bottom plates on rfin. There their capacitance
to the substrate loads the 50 ohm side, where it costs little, instead of the pair's gate. The
interstage inductor L3 runs from the pair's drain to lna_gm2's coupling capacitor, just below its
series resonance with Cc and M2's gate. The pair's current then flows into M2's gate while the drain
stays low (4.6 dB below the gate at tt), so Cgd is hardly multiplied. M2 is kept narrow (57 um),
because the voltage that the pair's current makes at its gate falls with the gate's capacitance. The
mirrors of lna_gm2 and lna_buf hold their ratio over process because a replica of the output device
holds each diode's drain at the output's V_DS, so the trim moves the pair and not the mirrors.

The pin en (static CMOS, high for on) powers the macro down. With en low the footer under MN1 is
off, lna_bias cuts its reference from iref and holds every mirror at its off rail, and fbb_amp's
start-up hold clamps the p-well to vss. en is also the power-up hold: it must stay low until vdd is
in range. When it rises, the bias returns, the hold bleeds down and the p-well rises to the tap
without overshoot. A weak pull-up sets the hold again whenever the op-amp's bias is missing, so a
reference that drops out with en high does not lift the p-well past the tap when it returns.

The code pins are static CMOS levels and the pass-gate tree is the decoder. The macro has no clocked
logic, so trim storage belongs to the SoC, and the logic rows of the sign-off (a reset test in
Icarus, the OpenROAD flow, its slack and a logic fault) do not apply.

## Layout

lna_in and lna_gm2 are drawn by layout/lna_in.tcl and layout/lna_gm2.tcl, which place the kit's
generated devices in Magic and wire them. MN1 sits in its own p-well over deep n-well, with a closed
p-well tie ring on pw and the deep n-well's ring on vdd. lna_gm2's diode fingers are spread through
M2's on one row with a dummy at each end, so the ratio holds. `make layout` builds build/layout/*.mag,
and `make pictures` draws doc/lna_in_layout.png and doc/lna_gm2_layout.png with doc/plot_layout.py.

The figures come from the CI run named in the next section.

| cell | area | DRC | LVS | own row, extracted (tt, ss_cold, ff_hot) |
|---|---|---|---|---|
| lna_in | 7534 um2 | clean | match | input capacitance at the gate, 0.442, 0.386 and 0.510 pF (at most 0.65) |
| lna_gm2 | 2792 um2 | clean | match | M2's current with 90 uA in, 573, 568 and 586 uA (557 to 616) |

## Results

The tables hold the figures of `bash .ci/run` in a clean clone of commit d7b9ace with the shared
folder beside it and an empty HOME, on 2026-12-24. That run took 5.3 minutes, and pytest passed 221
tests with the one listed miss. Its verdicts were SIGNOFF OPEN for signoff/eisvogel.toml (29 of 31
spec items, all three planted faults caught) and SIGNOFF PASS for signoff/lna_in.toml and
signoff/lna_gm2.toml. In the chain's rows lna_in and lna_gm2 are the extracted layouts (capacitance
only) and the other four leaves are schematics. signoff's own table calls every row of this
configuration "on the schematic", because its leaves are mixed. Each corner uses the code that the
production trim picks at 1.2 V and 27 C for that corner's process and passives: 11 at tt, 15 at ss
and 0 at ff, both of the last with trim_reached = 0.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| gain_typ, gain, gain at 2.44 GHz (dB) | >= 13 at tt, >= 10 | 34.26 | 23.83 | 39.95 | met |
| nf, noise figure at 2.44 GHz (dB) | <= 5.0 | 4.88 | 6.85 | 3.48 | missed at ss_cold, out of reach after three attempts, pending |
| nf_typ (stretch) (dB) | <= 4.0 at tt | 4.88 | | | missed |
| s11, worst from 2.40 to 2.48 GHz (dB) | <= -8 | -10.64 | -8.79 | -9.23 | met |
| k_min, 0.1 to 10 GHz | >= 1 | 106 | 314 | 35.6 | met |
| delta_max, 0.1 to 10 GHz | <= 1 | 0.682 | 0.682 | 0.687 | met |
| idd_trim, after trim at 1.2 V and 27 C (mA) | 1.26 to 1.54 | 1.397 | 1.332 | 1.492 | met |
| idd_trim_mismatch, 20 samples at tt (mA) | 1.26 to 1.54 | 1.370 to 1.406 | | | met |
| idd_untrimmed, code 8 at 1.2 V and 27 C (mA) | shown | 1.376 | 1.302 | 1.570 | shown |
| power at 1.2 V and 27 C (mW) | <= 3.4 at tt | 1.676 | | | met |
| function_typ, function, tone gain in transient (dB) | >= 13 at tt, >= 10 | 32.38 | 23.60 | 35.33 | met |
| opamp_pm, worst of codes 0, 8, 15 (deg) | >= 60 | 73.5 | 75.6 | 71.1 | met |
| startup, slowest of codes 0, 8, 15 (us) | <= 20 | 10.63 | 11.85 | 9.58 | met |
| model_gain, model against transistors at the trimmed code (dB) | <= 1 | 0.085 | 0.079 | 0.093 | met |
| trim_yield (stretch), model, 200 draws (%) | shown | 100 | 96 | 77.5 | shown |
| iip3 (stretch), code 8 (dBm) | >= -15 at tt | -34.2 | | | missed |

The project's own rows, from the same run:

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| in_cin, gate capacitance at the trimmed code (pF) | <= 0.65 | 0.447 | 0.407 | 0.490 | met |
| noise_after_pair, noise after the pair over the pair's own | <= 1 | 0.53 | 3.57 | 0.22 | missed at ss_cold, out of reach with the same three attempts, pending |
| quiet, ringing 15 to 25 ns after a kick with no input (mV) | <= 1 | 0.012 | 0.005 | 0.010 | met |
| follower_error, worst abs(v(pw) - v(tap)) (mV) | <= 2 | 0.54 | 0.43 | 1.16 | met |
| dac_step, least tap step between codes (mV) | >= 12 | 25.2 | 27.0 | 23.1 | met |
| follower_tail (stretch), least tail V_SD (V) | >= 0.1 | 0.281 | 0.101 | 0.506 | met |
| opamp_ugf (MHz) | <= 1.5 | 0.61 | 0.51 | 0.71 | met |
| startup_pw_overshoot, p-well above its final value (mV) | <= 25 | 5.3e-4 | 1.6e-5 | 4.1e-6 | met |
| sp_bias_idd, sp_bias_vout (%, mV) | <= 1, <= 1 | 0, 0 | 0, 0 | 0, 0 | met |
| trim_same_sample, 20 samples (uV) | <= 10 | below 1.2e-5 | | | met |
| model_nf, model against transistors (dB) | <= 0.5 | 0.017 | 0.013 | 0.038 | met |
| model_idd, model against transistors (%) | <= 2 | 0.013 | 0.0002 | 0.0001 | met |
| model_code, model's trimmed code against the transistors' | <= 1 | 0 | 0 | 0 | met |
| trim_yield_typ, model, 200 draws (%) | >= 90 at tt | 100 | | | met |
| idd_off, en low, from vdd and into iref, worst of codes 0 and 15 (uA) | <= 1 | 0.00074 | 0.00018 | 0.033 | met |
| wake_us, en rising to settled, slowest of codes 0, 8, 15, steady supply and after a 100 us ramp (us) | <= 20 | 10.03 | 11.13 | 9.03 | met |
| wake_pw_overshoot, after en rises and after a 100 us dropout of iref (mV) | <= 25 | 0.001 | 0.003 | 0.0004 | met |
| iip3_corners (stretch), code 8 (dBm) | shown | -34.2 | -26.7 | -37.7 | shown |
| p1db_corners (stretch), input 1 dB compression point at the trimmed code (dBm) | shown | -42.6 | -34.4 | -46.6 | shown |

The rf bench also prints each block's part of the noise factor F. At tt F = 3.07, of which the source
gives 1, the pair 1.04 (the power-down footer's noise included), Lg's loss 0.43, Rf 0.05, L3 0.15,
lna_gm2 0.36, Ld and lna_buf 0.04. The schematic of the same circuit gives 4.55 dB at tt (`signoff sim
signoff/eisvogel.toml rf --corner tt --schematic` on commit d7b9ace). doc/design_notes.md records
what extraction moved, the attempts at nf and s11, the change that met nf at tt, the footer's cost,
and the crossings of the ranges.

## Model

eisvogel/model.py predicts gain, noise figure and supply current against the trim code at any corner.
It solves the chain's nodal equations at 2.44 GHz with each block as the two-port that its own
simulation measured: lna_in alone at codes 0, 4, 8, 12 and 15, lna_gm2 and lna_buf alone, the
DC block and the inductors alone, and every leg beside the pair (bias, DAC, follower, gain stages at DC) at all 16 codes
for the supply current and the p-well voltage. The `model` bench runs those block simulations
through signoff's header and netlist at the corner, runs the transistor trim first, and compares the
model with the whole chain at the code that the transistors chose (gain_err_db, nf_err_db,
idd_err_pct, and the model's own trimmed code). It then runs the production trim of eisvogel/trim.py
on the model over 200 draws of the blocks' mismatch spread (20 fixed-seed samples of lna_in and the
legs) and prints trim_yield_pct with the supply current's spread before and after trim.
doc/design_notes.md gives the equations' sources and the figures.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands in signoff/pending with its reason. There are three configurations:

| configuration | kind | what it judges |
|---|---|---|
| signoff/eisvogel.toml | models | the whole chain at the three corners of the specification, with 20 fixed-seed mismatch samples for the trimmed current, against the locked rows of signoff/eisvogel.limits.toml and the project's own rows; lna_in and lna_gm2 from their extracted layouts; the planted DAC fault, bias-sink fault and power-down fault (lna_bias's reference switch with its gate on vdd) |
| signoff/lna_in.toml | analog | DRC, LVS and the input capacitance of extracted lna_in alone; the planted layout fault (the deep n-well left out) |
| signoff/lna_gm2.toml | analog | DRC, LVS and the mirror current of extracted lna_gm2 alone |

Run everything as CI does:

```
make test        # pytest, then the layouts, then signoff run on each configuration, then the pending list
make demo        # the whole chain at typical: gain, NF, S11 and supply current after the trim
make crossings   # each block's shortest bench at the crossings of the ranges, outside CI
make sweeps      # runs too long for CI, outside CI; results in doc/design_notes.md
make pictures    # the layout pictures in doc/, with $PYTHON_EXE (it has the klayout module)
make datasheet   # the datasheet's plots in doc/ from the last whole signoff run
```

`bash .ci/run` checks for ngspice, Magic, Netgen, KLayout and signoff and for the kit under PDK_ROOT,
installs the pinned Python packages of requirements.txt, and calls `make test`.

## Benches

| bench | form | prints |
|---|---|---|
| `rf` | trim, then benches/rf.sp (.ac, .noise) and benches/sp.sp (.sp) | gain_db, nf_db, s11_max_db, k_min, delta_max, stage gains, rin_ohm and cin_pf at the gate, i_pair_ua, each block's part of F, DC v(out) and IDD of both netlists |
| `trim` | the tester's trim at 1.2 V and 27 C in one ngspice run | idd_ma, idd_mid_ma, p_mw, code, trim_reached, gain_check_db, IDD at codes 0, 4, 12 and 15, the pair's current at codes 0 and 15, branch currents |
| `tone` | trim, then benches/tone.sp, a -40 dBm tone in transient | gain_db |
| `loop` | benches/loop.sp through `eisvogel_open`, loop gain at codes 0, 8 and 15 | pm_deg, ugf_mhz |
| `startup` | benches/startup.sp, a 1 us supply ramp at codes 0, 8 and 15 | settle_us, vpw_peak_v, vpw_overshoot_mv |
| `iip3` | benches/iip3.sp, two tones at the nominal code 8 | iip3_dbm |
| `p1db` | trim, then benches/p1db.sp, one 2.44 GHz tone stepped from -64 to -28 dBm in 2 dB steps | p1db_dbm, the gain at each level |
| `idd_off` | benches/idd_off.sp, en low at codes 0 and 15, the reference driven through a source that saturates at vdd | idd_off_ua (from vdd and into iref), the pin's and the p-well's voltage |
| `wake` | benches/wake.sp, en rising into a steady supply and after a 100 us supply ramp, and the reference dropped for 100 us with en high, at codes 0, 8 and 15 | wake_us, pw_overshoot_mv, each case's final IDD and p-well; refuses a case whose code pins do not spell its code |
| `amp_dc` | benches/amp_dc.sp, codes 0 to 15 | worst abs(v(pw) - v(tap)), the tail's least V_SD, the least tap step |
| `quiet` | benches/quiet.sp, a 50 ps kick with no input at codes 0, 8 and 15 | ring_mv |
| `lna_in_cin` | benches/lna_in_cin.sp, lna_in alone (signoff/lna_in.toml) | cin_pf |
| `mirror` | benches/lna_gm2_mirror.sp, lna_gm2 alone (signoff/lna_gm2.toml) | m2_id_ua |
| `in_op` | benches/in_op.sp, lna_in on its schematic at codes 0, 8 and 15 (crossings only) | id, gm/id and input capacitance of MN1 and MP1 |
| `startup_slow` | benches/startup_slow.sp, a 100 us supply ramp (crossings only) | as `startup` |
| `model` | trim, then benches/rf.sp and the block decks benches/model_legs.sp, model_in.sp, model_in_idle.sp and model_stages.sp; 20 mismatch samples of the legs and lna_in | gain_err_db, nf_err_db, idd_err_pct, code and model_code, trim_yield_pct, IDD's spread before and after trim; model_idd.csv with the model against the code |

The command benches live in eisvogel/benches.py. They find the pair's, M2's and the sink's devices
in the netlist that signoff hands them, because an extracted cell splits and renames its devices.
The measurements (noise figure with the source at 290 K, each block's part of F, worst S11 in band,
Rollett K and Delta from Touchstone, tone gain, IIP3, the 1 dB compression point, phase margin and
settling) are in
eisvogel/measure.py on numpy and scikit-rf, and the trim procedure is eisvogel/trim.py. Their tests
are in tests/, and the planted faults are patches in tests/faults/.

## Listed misses

A test case that fails stays in the suite as an expected miss and does not fail CI.

| test | what fails |
|---|---|
| tests/test_cases.py::test_pad_with_instance_temperature | ngspice-45 makes the noise of a resistor given `temp=16.85` at 16.85 C plus tnom (317 K), so a matched 3 dB pad reads 3.39 dB; rf.sp sets its source temperature with dtemp instead |

## Documents

doc/datasheet.md is the macro's datasheet, with its plots made by doc/plot_datasheet.py from the run
folders of a whole signoff run. doc/design_review.rst tables the faults found in the plan and in its
revision, and the bench that covers each. doc/design_notes.md keeps every design failure met so far with its cause and fix, the
attempts at the rows still missed, what extraction moved and the crossings of the ranges. What is not
met or not built yet is listed in signoff/pending.
