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
| `eisvogel_open` | rfin out iref en b3 b2 b1 b0 pw inn vdd vss | the leaves, Lg (10.8 nH), L3 (30 nH), Ld (8.5 nH), and the wire loads of the leaves kept as schematics in the chain |
| `lna_in` | in out pw en vdd vss | MN1 (nfet_01v8_lvt 120/0.25, body on pw), MP1 (240/0.15), Rf (20 kohm on a 0.35 um body), Cpw (four MIM units), the power-down footer (nfet_01v8 250/0.15) under MN1; in is the pair's gate; drawn |
| `lna_gm2` | in out ib vdd vss | Cc (1.6 pF), Rb, 90 uA mirror diode (3 fingers of 3 um) with a replica of the cascode, M2 (19 fingers of 3 um) with its cascode, Ct; drawn |
| `rf_dcblock` | rfin out | the DC block, six MIM units of 22.5 um in parallel (6.16 pF on the schematic at tt, `signoff sim signoff/rf_dcblock.toml cs --corner tt --schematic` on commit 1555854), bottom plates on rfin; drawn |
| `lna_buf` | in out ib vdd vss | nfet source follower, its 90 uA diode with a replica of the follower, and the mirror sink; drawn |
| `lna_bias` | iref ib_gm2 ib_buf ib_dac ib_amp en vdd vss | reference and sinks at L = 8, a pfet mirror of 90 uA legs and one of 10 uA legs (20 um fingers), power-down switches and holds; drawn |
| `fbb_dac` | itop vout b3 b2 b1 b0 vdd vss | 16-segment res_high_po string with a dummy segment at each end, tap k at (k + 1) x 25 mV, nfet_01v8_lvt pass-gate tree; drawn |
| `fbb_amp` | inp inn out ib en vdd vss | two-stage Miller op-amp with an 800 um pfet input pair in its own n-well, a tap low-pass and a start-up hold that en sets; drawn |

The DC block sits ahead of Lg with its bottom plates on rfin. There their capacitance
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

Every leaf is drawn by one Magic script in layout/, which places the kit's generated devices and
joins them with straight metal. `make layout` builds build/layout/CELL.mag and CELL.gds, and `make
pictures` draws doc/CELL_layout.png with doc/plot_layout.py. The matching follows the circuit:

- lna_in: MN1 in its own p-well over deep n-well, with a closed p-well tie ring on pw and the deep
  n-well's ring on vdd.
- lna_gm2 and lna_buf: the mirror diode's fingers spread evenly through the output's, on one row
  with a dummy at each end.
- lna_bias: the nfet sinks (1:1:2) and both pfet mirrors (1:1:1 and 1:4.5:4.5) interdigitated, each
  in two equal rows with dummies at the row ends. The pfets have 20 um fingers, so the extracted
  cell has 470 devices instead of about 1500.
- fbb_dac: the 16 string segments in one row with a dummy at each end.
- fbb_amp: the input pair and its mirror load each in common centroid, the pair in its own n-well
  on the tail.

Each drawn leaf has a configuration of its own, signoff/CELL.toml, with DRC, LVS and one row on that
leaf alone at the three corners, simulated on its extracted netlist. The figures come from the CI run
named in the next section, and the device counts from the netlists that `signoff extract` writes.

| cell | area | extracted devices | DRC | LVS | own row, extracted (tt, ss_cold, ff_hot) |
|---|---|---|---|---|---|
| lna_in | 7534 um2 | 97 | clean | match | input capacitance at the gate, 0.442, 0.386 and 0.510 pF (at most 0.65) |
| lna_gm2 | 2792 um2 | 66 | clean | match | M2's current with 90 uA in, 573, 568 and 586 uA (557 to 616) |
| lna_buf | 1003 um2 | 39 | clean | match | gain from the tank into 200 fF at 2.44 GHz, -3.27, -3.39 and -3.31 dB (at least -4.5) |
| rf_dcblock | 3983 um2 | 6 | clean | match | series capacitance at 2.44 GHz, 6.46, 7.22 and 5.73 pF (5.0 to 7.7) |
| lna_bias | 21190 um2 | 470 | clean | match | worst error of the four output currents in their chain loads, 1.58, 4.85 and 3.62% (at most 5) |
| fbb_dac | 1122 um2 | 56 | clean | match | least tap step between codes, 25.0, 27.7 and 22.2 mV (at least 12) |
| fbb_amp | 23988 um2 | 431 | clean | match | follower error at the 16 taps, 0.64, 0.50 and 0.95 mV (at most 2) |

The chain's configuration simulates lna_in, lna_gm2, lna_buf and rf_dcblock from their extracted
layouts. lna_bias, fbb_dac and fbb_amp stay schematics there, because their extractions hold
several hundred devices each and would make every chain run far slower. The top carries their port
nets' capacitance from their own extractions as wire loads. The nets between leaves are not drawn
yet.

Keeping those three as schematics holds the chain's run time. One trim run at tt took a median of
30.3 s with lna_buf and rf_dcblock extracted against 26.0 s before them (commit b765595), and one
iip3 run at tt 60.4 s against 62.7 s, over three paired whole-process runs of each `signoff sim
signoff/eisvogel.toml BENCH --corner tt`. The whole of CI took 7.1 minutes in the run named below.

## Results

The tables hold the figures of `bash .ci/run` in a clean clone of commit 1555854 with the shared
folder beside it and an empty HOME, on 2026-12-24. That run took 7.1 minutes, and pytest passed 224
tests with the one listed miss. Its verdicts were SIGNOFF OPEN for signoff/eisvogel.toml (29 of 31
spec items, all three planted faults caught) and SIGNOFF PASS for each of the seven leaves' own
configurations. In the chain's rows lna_in, lna_gm2, lna_buf and rf_dcblock are the extracted
layouts (capacitance only), and lna_bias, fbb_dac and fbb_amp are schematics with the wire loads of
their own extractions. signoff's own table calls every row of this configuration "on the
schematic", because its leaves are mixed. Each corner uses the code that the production trim picks
at 1.2 V and 27 C for that corner's process and passives: 12 at tt, 15 at ss and 0 at ff, both of
the last with trim_reached = 0.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| gain_typ, gain, gain at 2.44 GHz (dB) | >= 13 at tt, >= 10 | 34.43 | 24.47 | 39.03 | met |
| nf, noise figure at 2.44 GHz (dB) | <= 5.0 | 4.82 | 6.83 | 3.49 | missed at ss_cold, out of reach after three attempts, pending |
| nf_typ (stretch) (dB) | <= 4.0 at tt | 4.82 | | | missed |
| s11, worst from 2.40 to 2.48 GHz (dB) | <= -8 | -10.27 | -8.88 | -9.16 | met |
| k_min, 0.1 to 10 GHz | >= 1 | 87.8 | 265 | 30.8 | met |
| delta_max, 0.1 to 10 GHz | <= 1 | 0.723 | 0.728 | 0.722 | met |
| idd_trim, after trim at 1.2 V and 27 C (mA) | 1.26 to 1.54 | 1.402 | 1.328 | 1.490 | met |
| idd_trim_mismatch, 20 samples at tt (mA) | 1.26 to 1.54 | 1.366 to 1.410 | | | met |
| idd_untrimmed, code 8 at 1.2 V and 27 C (mA) | shown | 1.373 | 1.298 | 1.568 | shown |
| power at 1.2 V and 27 C (mW) | <= 3.4 at tt | 1.682 | | | met |
| function_typ, function, tone gain in transient (dB) | >= 13 at tt, >= 10 | 31.99 | 24.10 | 34.42 | met |
| opamp_pm, worst of codes 0, 8, 15 (deg) | >= 60 | 73.7 | 75.8 | 71.2 | met |
| startup, slowest of codes 0, 8, 15 (us) | <= 20 | 10.77 | 12.08 | 9.71 | met |
| model_gain, model against transistors at the trimmed code (dB) | <= 1 | 0.155 | 0.099 | 0.121 | met |
| trim_yield (stretch), model, 200 draws (%) | shown | 100 | 97.5 | 97 | shown |
| iip3 (stretch), code 8 (dBm) | >= -15 at tt | -34.9 | | | missed |

The project's own rows, from the same run:

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| in_cin, gate capacitance at the trimmed code (pF) | <= 0.65 | 0.450 | 0.406 | 0.491 | met |
| noise_after_pair, noise after the pair over the pair's own | <= 1 | 0.51 | 3.56 | 0.22 | missed at ss_cold, out of reach with the same three attempts, pending |
| quiet, ringing 15 to 25 ns after a kick with no input (mV) | <= 1 | 0.012 | 0.005 | 0.012 | met |
| follower_error, worst abs(v(pw) - v(tap)) (mV) | <= 2 | 0.53 | 0.42 | 1.16 | met |
| dac_step, least tap step between codes (mV) | >= 12 | 25.1 | 26.9 | 23.0 | met |
| follower_tail (stretch), least tail V_SD (V) | >= 0.1 | 0.283 | 0.103 | 0.508 | met |
| opamp_ugf (MHz) | <= 1.5 | 0.61 | 0.50 | 0.71 | met |
| startup_pw_overshoot, p-well above its final value (mV) | <= 25 | 4.8e-4 | 9.4e-5 | 3.1e-6 | met |
| sp_bias_idd, sp_bias_vout (%, mV) | <= 1, <= 1 | 0, 0 | 0, 0 | 0, 0 | met |
| trim_same_sample, 20 samples (uV) | <= 10 | below 1.2e-5 | | | met |
| model_nf, model against transistors (dB) | <= 0.5 | 0.012 | 0.014 | 0.038 | met |
| model_idd, model against transistors (%) | <= 2 | 0.0003 | 0.0005 | 0.0002 | met |
| model_code, model's trimmed code against the transistors' | <= 1 | 0 | 0 | 0 | met |
| trim_yield_typ, model, 200 draws (%) | >= 90 at tt | 100 | | | met |
| idd_off, en low, from vdd and into iref, worst of codes 0 and 15 (uA) | <= 1 | 0.00079 | 0.00022 | 0.033 | met |
| wake_us, en rising to settled, slowest of codes 0, 8, 15, steady supply and after a 100 us ramp (us) | <= 20 | 10.16 | 11.35 | 9.15 | met |
| wake_pw_overshoot, after en rises and after a 100 us dropout of iref (mV) | <= 25 | 0.001 | 0.003 | 0.002 | met |
| iip3_corners (stretch), code 8 (dBm) | shown | -34.9 | -27.8 | -37.7 | shown |
| p1db_corners (stretch), input 1 dB compression point at the trimmed code (dBm) | shown | -43.7 | -36.0 | -46.7 | shown |

The rf bench also prints each block's part of the noise factor F. At tt F = 3.03, of which the source
gives 1, the pair 1.02 (the power-down footer's noise included), Lg's loss 0.43, Rf 0.05, L3 0.15,
lna_gm2 0.34, Ld and lna_buf 0.04. Every leaf on its schematic gives 4.49 dB at tt (`signoff sim
signoff/eisvogel.toml rf --corner tt --schematic` on commit 1555854). doc/design_notes.md records
what extraction moved, the attempts at nf and s11, the change that met nf at tt, the footer's cost,
and the crossings of the ranges.

## Model

eisvogel/model.py predicts gain, noise figure and supply current against the trim code at any corner.
It solves the chain's nodal equations at 2.44 GHz with each block as the two-port that its own
simulation measured: lna_in alone at codes 0, 4, 8, 12 and 15, lna_gm2 and lna_buf alone, the
DC block (its series part and its plates' load at each side) and the inductors alone, and every leg beside the pair (bias, DAC, follower, gain stages at DC) at all 16 codes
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
that failed stands in signoff/pending with its reason. There are eight configurations:

| configuration | kind | what it judges |
|---|---|---|
| signoff/eisvogel.toml | models | the whole chain at the three corners of the specification, with 20 fixed-seed mismatch samples for the trimmed current, against the locked rows of signoff/eisvogel.limits.toml and the project's own rows; lna_in, lna_gm2, lna_buf and rf_dcblock from their extracted layouts; the planted DAC fault, bias-sink fault and power-down fault (lna_bias's reference switch with its gate on vdd) |
| signoff/lna_in.toml | analog | DRC, LVS and the input capacitance of extracted lna_in alone; the planted layout fault (the deep n-well left out) |
| signoff/lna_gm2.toml | analog | DRC, LVS and the mirror current of extracted lna_gm2 alone |
| signoff/lna_buf.toml | analog | DRC, LVS and the follower's gain into 200 fF of extracted lna_buf alone |
| signoff/rf_dcblock.toml | analog | DRC, LVS and the series capacitance of extracted rf_dcblock alone |
| signoff/lna_bias.toml | analog | DRC, LVS and the output currents of extracted lna_bias in the chain's own leaf cells as loads |
| signoff/fbb_dac.toml | analog | DRC, LVS and the least tap step of extracted fbb_dac alone |
| signoff/fbb_amp.toml | analog | DRC, LVS and the follower error of extracted fbb_amp alone |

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
| `gain` | benches/lna_buf_gain.sp, lna_buf alone from the tank into 200 fF (signoff/lna_buf.toml) | gain_db, cin_ff, out_v, sink_ua |
| `cs` | benches/rf_dcblock_cs.sp, rf_dcblock alone (signoff/rf_dcblock.toml) | cs_pf, x_ohm, rfin_shunt_ff, out_shunt_ff |
| `mirror` | benches/lna_bias_mirror.sp, lna_bias into lna_gm2, lna_buf, fbb_dac at code 8 and fbb_amp (signoff/lna_bias.toml) | the four currents and their V_SD, error_pct |
| `step` | benches/fbb_dac_step.sp, fbb_dac alone over codes 0 to 15 (signoff/fbb_dac.toml) | step_min_mv, step_max_mv, vout_c15_v |
| `follow` | benches/fbb_amp_follow.sp, fbb_amp as a follower at the 16 taps, with and without 1.4 uA on out (signoff/fbb_amp.toml) | err_max_mv and each tap's error |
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
