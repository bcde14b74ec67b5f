# eisvogel-front

eisvogel-front is the 2.4 GHz low-noise amplifier of an always-on OOK wake-up receiver, a hard macro
on SKY130 for one 1.2 V rail. It takes the antenna from a 50 ohm port and drives the 200 fF input of
the envelope detector, with a production trim of its bias. Its one technique is forward body bias:
the input NMOS sits in an isolated p-well over deep n-well, and a trimmed p-well voltage lowers its
threshold. Because the complementary input pair is self-biased at its trip point, that threshold
sets the pair's current.

```
  rfin --Lg--+                                          vdd --Ld--+
  (50 ohm)   |  lna_in                          lna_gm2           |  lna_buf
             +--Cdc--+--[MN1 lvt / MP1]--+--Cc--[M2 + cascode]----+--[source follower]-- out
                     |                   |                   Ct   |                     200 fF
                     +-------- Rf -------+
                MN1 body = pw <-- fbb_amp follower <-- fbb_dac <-- b3 b2 b1 b0
                Cpw decap on pw                          ^
                         lna_bias: iref 10 uA --> ib_gm2 ib_buf ib_dac ib_amp
```

## Blocks

Every block is one hand-written SPICE subcircuit in ip/, with the reason for each size beside the
device. Only sky130_fd_pr__nfet_01v8_lvt, nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1 are
used. The two inductors are lumped models with a Q of 8 at 2.44 GHz (ip/ind_q8.spice) and stay
outside the drawn core.

| cell | ports, in order | contents |
|---|---|---|
| `eisvogel` | rfin out iref b3 b2 b1 b0 vdd vss | the leaves, Lg and Ld, the follower's feedback wire, estimated wire loads |
| `lna_in` | in out pw vdd vss | Cdc, MN1 (nfet_01v8_lvt, body on pw), MP1, Rf, Cpw |
| `lna_gm2` | in out ib vdd vss | Cc, Rb, mirror diode, M2 with a cascode, Ct |
| `lna_buf` | in out ib vdd vss | nfet source follower and its mirror sink |
| `lna_bias` | iref ib_gm2 ib_buf ib_dac ib_amp vdd vss | reference diode, pfet mirrors of 10 uA each |
| `fbb_dac` | itop vout b3 b2 b1 b0 vdd vss | 16-segment res_high_po string, tap k at (k + 1) x 25 mV, nfet_01v8_lvt pass-gate tree |
| `fbb_amp` | inp inn out ib vdd vss | two-stage Miller op-amp with a pfet input pair in its own n-well |

The code pins are static CMOS levels and the pass-gate tree is the decoder. The macro has no clocked
logic, so trim storage belongs to the SoC, and the logic rows of the sign-off (a reset test in
Icarus, the OpenROAD flow, its slack and a logic fault) do not apply.

## Results

The table holds the figures of `signoff run signoff/eisvogel.toml` on the schematic of every block
(no block is drawn yet, so rows that name extracted transistors are judged on the schematic with
estimated wire loads). Each corner uses the code that the production trim picks at 1.2 V and 27 C
for that corner's process and passives. The run is named below the table.

Run: `signoff run signoff/eisvogel.toml` in a clean clone of commit c11cfed, 2026-12-23, verdict
SIGNOFF OPEN. Every figure below comes from the schematic. The trimmed codes were 9 (tt), 7 (ss) and
0 (ff, with trim_reached = 0).

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| gain_typ, gain at 2.44 GHz (dB) | >= 13 at tt, >= 10 | 27.9 | 18.1 | 32.6 | met |
| nf, noise figure at 2.44 GHz (dB) | <= 5.0 | 6.23 | 10.07 | 3.86 | missed, pending |
| nf_typ (stretch) (dB) | <= 4.0 at tt | 6.23 | | | missed |
| s11, worst from 2.40 to 2.48 GHz (dB) | <= -8 | -13.6 | -5.97 | -11.4 | missed, pending |
| k_min, 0.1 to 10 GHz | >= 1 | 439 | 953 | 239 | met |
| delta_max, 0.1 to 10 GHz | <= 1 | 0.643 | 0.644 | 0.643 | met |
| idd_trim, after trim at 1.2 V and 27 C (mA) | 1.26 to 1.54 | 1.391 | 1.398 | 1.428 | met |
| idd_trim_mismatch, 20 samples at tt (mA) | 1.26 to 1.54 | 1.292 to 1.884 | | | missed (5 of 20), pending |
| idd_untrimmed, code 8 at 1.2 V and 27 C (mA) | shown | 1.381 | 1.402 | 1.544 | shown |
| power at 1.2 V and 27 C (mW) | <= 3.4 at tt | 1.669 | | | met |
| function_typ, function, tone gain in transient (dB) | >= 13 at tt, >= 10 | 27.7 | 18.1 | 32.2 | met |
| opamp_pm, worst of codes 0, 8, 15 (deg) | >= 60 | 74.7 | 76.3 | 72.8 | met |
| startup, slowest of codes 0, 8, 15 (us) | <= 20 | 5.77 | 6.75 | 5.08 | met |
| model_gain, trim_yield | | | | | not built, pending |
| iip3 (stretch), code 8 (dBm) | >= -15 at tt | -25.8 | -18.2 | -30.4 | missed |

The project's own rows for the design review, from the same run:

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| in_cin, largest input capacitance of lna_in (pF) | <= 1.0 | 0.570 | 0.504 | 0.747 | met |
| follower_error, worst abs(v(pw) - v(tap)) (mV) | <= 2 | 0.525 | 0.451 | 0.816 | met |
| follower_tail (stretch), least tail V_SD (V) | >= 0.1 | 0.241 | 0.074 | 0.453 | missed at ss_cold |
| opamp_ugf (MHz) | <= 1.5 | 0.611 | 0.484 | 0.754 | met |
| startup_pw_peak, highest p-well voltage (V) | <= 0.45 | 0.580 | 0.620 | 0.507 | missed, pending |
| sp_bias_idd, sp_bias_vout (%, mV) | <= 1, <= 1 | 0, 0 | 0, 0 | 0, 0 | met |
| trim_same_sample, 20 samples (uV) | <= 10 | below 1.4e-6 | | | met |

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It runs
every bench at the three corners of the specification, with 20 fixed-seed mismatch samples for the
trimmed current, and holds each figure to the locked rows in signoff/eisvogel.limits.toml and to the
project's own rows in signoff/eisvogel.toml. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

Run everything as CI does:

```
make test        # pytest, then signoff run on each configuration, then the pending list
make demo        # the whole chain at typical: gain, NF, S11 and supply current after the trim
```

`bash .ci/run` installs the pinned Python packages of requirements.txt and calls `make test`.

## Benches

| bench | form | prints |
|---|---|---|
| `rf` | trim, then benches/rf.sp (.ac, .noise) and benches/sp.sp (.sp) | gain_db, nf_db, s11_max_db, k_min, delta_max, per-stage gains, i_pair_ua, DC v(out) and IDD of both netlists |
| `trim` | the tester's trim at 1.2 V and 27 C in one ngspice run | idd_ma, idd_mid_ma, p_mw, code, trim_reached, gain_check_db, IDD at codes 0, 4, 12 and 15, branch currents |
| `tone` | trim, then benches/tone.sp, a -40 dBm tone in transient | gain_db |
| `loop` | benches/loop.sp, loop gain at codes 0, 8 and 15 | pm_deg, ugf_mhz |
| `startup` | benches/startup.sp, supply ramp at codes 0, 8 and 15 | settle_us, vpw_peak_v |
| `iip3` | benches/iip3.sp, two tones at the nominal code 8 | iip3_dbm |
| `in_op` | benches/in_op.sp, lna_in alone at codes 0, 8 and 15 | id, gm/id and input capacitance of MN1 and MP1 |
| `amp_dc` | benches/amp_dc.sp, codes 0 to 15 | worst abs(v(pw) - v(tap)), the tail's least V_SD |

The command benches live in eisvogel/benches.py. The measurements (noise figure with the source at
290 K, worst S11 in band, Rollett K and Delta from Touchstone, tone gain, IIP3, phase margin and
settling) are in eisvogel/measure.py on numpy and scikit-rf, and the trim procedure is
eisvogel/trim.py. Their tests are in tests/.

## Listed misses

A test case that fails stays in the suite as an expected miss and does not fail CI.

| test | what fails |
|---|---|
| tests/test_cases.py::test_pad_with_instance_temperature | ngspice-45 makes the noise of a resistor given `temp=16.85` at 16.85 C plus tnom (317 K), so a matched 3 dB pad reads 3.39 dB; rf.sp sets its source temperature with dtemp instead |

## Documents

doc/design_review.rst tables the faults found in the plan and the bench that covers each.
doc/design_notes.md keeps every design failure met so far with its cause and fix, and what the first
cut gave at the corners. What is not met or not built yet is listed in signoff/pending.
