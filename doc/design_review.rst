Design review
=============

The plan was reviewed before any design work by reading the specification, the architecture and the
locked rows, with hand calculation from the kit's model cards and e-test thresholds. Nothing was
simulated in the review itself. Each finding below names the failing case, how serious it is, what the
plan does about it, and the bench or later part that shows the fix. Benches named here run in
``signoff run signoff/eisvogel.toml`` unless the row says otherwise.

Findings on the first plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 36 9 28 22

   * - id
     - failing case
     - severity
     - fix taken
     - test or run
   * - R1
     - At tt and 1.2 V the thresholds add up to about 1.39 V, above the supply, so the pair is in weak
       inversion everywhere. Sized for 0.9 mA, MP1 would be about 2 mm wide and put 3 to 5 pF on the
       input, which a series gate inductor cannot match to 50 ohm.
     - serious
     - The pair is sized by the match (input capacitance with Miller at most about 1 pF), and its
       current follows from that size. lna_gm2 and lna_buf take the rest of the 1.40 mA.
     - ``in_op`` prints id, gm/id and the input capacitance of MN1 and MP1 at codes 0, 8 and 15 on
       the schematic (``make crossings``); own row ``in_cin`` bounds the gate capacitance at the
       trimmed code in ``rf``, and signoff/lna_in.toml bounds it on the extracted lna_in alone.
   * - R2
     - At ss and ff the thresholds move by about +93 and -91 mV, while the whole 0 to 0.4 V body range
       moves V_Tn by only 75 to 120 mV. The trim runs out of codes and would clamp silently.
     - serious
     - The trim never clamps silently. It reports trim_reached = 0 and the current at the end code, so
       ``idd_trim`` fails on the real current. Mid-scale balances the two residuals.
     - ``trim`` prints IDD at codes 0, 4, 12 and 15 beside idd_ma and trim_reached at every corner;
       tests/test_trim.py has targets beyond both end codes.
   * - R3
     - At ss_cold the code trimmed at 27 C leaves the pair 0.2 to 0.35 of its current, so noise figure,
       gain and S11 degrade there.
     - serious
     - Budgets at ss_cold assume that current, the match is centred on the ss_cold to ff_hot span of
       the input resistance, and ss_cold is simulated first.
     - ``rf`` prints the pair's idle current (i_pair_ua) beside its figures at every corner.
   * - R4
     - At ss_cold and code 15 the op-amp's pfet pair has about 0.59 V of V_SG against a threshold of
       about 0.86 V. Its tail starves, the loop is lost and the pull-up lifts the p-well.
     - serious
     - The input pair is wide, short and in deep weak inversion, in its own n-well tied to its common
       source. The follower must hold its error within 2 mV at every code and corner.
     - ``amp_dc`` sweeps codes 0 to 15 and prints the worst error and the tail's V_SD (own rows
       ``follower_error`` and ``follower_tail``); ``loop`` runs code 15 at every corner.
   * - R5
     - With code 0 tied to vss the follower's nfet output cannot sink its pull-up, the loop gain falls
       below one and the phase-margin measure finds no crossing. A failed measure would keep an old
       value.
     - serious
     - The string has a bottom segment, so tap k sits at (k + 1) x 25 mV. Every figure that rests on a
       crossing is guarded and fails when the crossing is missing.
     - ``loop`` at codes 0, 8 and 15 at every corner; tests/test_measure.py has loop gains that never
       cross 0 dB and must fail.
   * - R6
     - Port sources in the same netlist as .ac and .noise load the follower's output with 50 ohm, move
       the bias, measure the gain into 50 ohm and make the port a noise source at the corner
       temperature.
     - serious
     - Two netlists. rf.sp has only the 200 fF load and a 50 ohm source resistor at 290 K. sp.sp runs
       the .sp analysis with port 2 DC-blocked on the bench side.
     - ``rf`` prints DC v(out) and IDD from both netlists; own rows ``sp_bias_idd`` and
       ``sp_bias_vout`` bound their difference.
   * - R7
     - A trim deck and a measurement deck that differ by one device draw their mismatch in another
       order, so the part that is trimmed is not the part that is measured.
     - moderate
     - The trim bench is one ngspice run, stepped with alterparam and reset.
     - ``trim`` prints a mismatch-sensitive node voltage at its first and last step; own row
       ``trim_same_sample`` bounds their difference over the mismatch samples.
   * - R8
     - The nfet follower with its body at vss, into 240 fF, loses 3.5 to 4.6 dB at 0.24 mA, and its
       negative input conductance sharpens the tank so that the MIM corners detune it by about 2 dB.
     - moderate
     - lna_buf is budgeted at -4.5 dB with more current, gain is recovered in lna_gm2, and k_min is
       watched at ff_hot.
     - ``rf`` prints the per-stage gains and k_min at every corner.
   * - R9
     - M2's drain sits at vdd while its diode sits near 0.55 V, so at L = 0.15 um it carries 0.26 to
       0.33 mA instead of 0.20 mA, and the budget left out the diode and op-amp legs.
     - moderate
     - Mirrors are sized at their real V_DS and every leg is listed in the budget.
     - ``trim`` prints the branch currents at the trimmed code.
   * - R10
     - With a 10 uA output stage into 5.3 pF, the op-amp's second pole sits at 6 to 7.5 MHz, so a
       3 MHz unity-gain frequency leaves 53 to 60 deg. The worst forward p-well current (ss, res high,
       70 C, code 15) is about 20 times that at ff_hot.
     - moderate
     - Unity-gain frequency at most 1.5 MHz with a nulling resistor in series with the Miller
       capacitor, and the pull-up sized at the worst p-well current.
     - ``loop`` at every corner (own row ``opamp_ugf``); the crossing ss, 1.14 V, 70 C, res high is
       run once outside CI for ``startup`` and ``loop``.
   * - R11
     - A model bench that runs only block simulations compares at a code that the transistors never
       chose.
     - moderate
     - The model bench runs the transistor trim first, then the chain's .ac and .noise and the model
       at that code, and prints the model's own trimmed code beside it.
     - ``model`` at every corner (rows ``model_gain``, ``model_nf``, ``model_idd`` and own row
       ``model_code``); tests/test_model.py shifts the model by one code and checks that its gain
       moves by the gain of one code.
   * - R12
     - Above about code 11 (res high) or 12 (tt) the body bias exceeds the 0.3 V to which the kit
       validates the nfet_01v8_lvt model.
     - moderate
     - The 0 to 0.4 V range stands. Figures that rest on body bias above 0.3 V say that the model is
       extrapolated there.
     - doc/datasheet_idd.png shades codes 12 to 15, and the datasheet's code table marks them.

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 36 9 28 22

   * - id
     - failing case
     - severity
     - fix taken
     - test or run
   * - S1
     - Start-up was judged at code 8 alone, but slow parts ship near code 15. At ss, 1.14 V and 0 C
       with res high, the top tap sits near 0.45 V, so a standard-threshold nfet pass gate has only
       about 0.69 V of V_GS and the tree's resistance rises by about two orders of magnitude, which
       slows the settling of the op-amp's input.
     - moderate
     - The pass gates are nfet_01v8_lvt, sized for code 15 at ss_cold, and start-up is run at codes
       0, 8 and 15 with the slowest reported.
     - ``startup`` at codes 0, 8 and 15 at every corner (locked row ``startup`` on the slowest).

Findings on the revision after the first cut
--------------------------------------------

The first transistor cut missed the noise figure because the pair's drain drove a mostly capacitive
node, so stage 1 had almost no gain and M2 set much of the noise. The revision was reviewed in the same
way, by hand from the kit's model cards and the first cut's measured figures.
Figures in the fix column come from the CI run of commit 65f4d25, with lna_in and lna_gm2
extracted, unless they are marked as the schematic's. The change reviewed in the next section moved
several of them, and its own table gives the new figures.

.. list-table::
   :header-rows: 1
   :widths: 5 36 9 28 22

   * - id
     - failing case
     - severity
     - fix taken
     - test or run
   * - V1
     - A resonant load on the pair's drain multiplies Cgd by the stage-1 gain. At tt the 0.65 pF that
       Lg can match then allows a stage-1 gain of only about 1.8, which leaves NF near 5.4 dB.
     - serious
     - A third lumped inductor L3 (18 nH, Q of 8) runs from the pair's drain to lna_gm2's coupling
       capacitor, just below its series resonance with Cc and M2's gate. The drain then sees a low,
       slightly capacitive load (drain gain -9.5 dB at tt) while M2's gate swings, and the stage-1
       gain to lna_gm2's input is +2.1 dB at tt with the drawn cells (+3.4 dB on the schematic).
     - ``rf`` prints nf_db, the stage gains and the noise budget by block at every corner; own row
       ``in_cin`` bounds the gate capacitance at the trimmed code at 0.65 pF.
   * - V2
     - With a resonant drain load the stage-1 gain follows gm over the corners, so C_in and Rin spread
       too far for one Lg and S11 lands near -5 to -7 dB at both ends.
     - serious
     - The drain stays at a low impedance, so C_in spreads only from 0.43 pF (ss_cold) to 0.50 pF
       (ff_hot) with the drawn cells. Lg (9.4 nH) is centred between them. S11 still misses at
       ss_cold (-6.97 dB), where the input resistance is about 8.5 kohm, and stays pending with three
       recorded attempts.
     - ``rf`` prints s11_max_db, rin_ohm and cin_pf at every corner (locked row ``s11``).
   * - V3
     - Below its resonance an inductive drain load turns Cgd into a negative input conductance, so K
       can fall below 1 just under the band.
     - serious
     - L3 is kept below the series resonance of its branch, so the drain load is capacitive and the
       input conductance from Cgd is positive at every corner. Longer L3 values that gave more noise
       margin were refused for this reason (on the schematic, Rin turned negative at ff_hot with L3 of
       35 nH or more). With the narrower M2 of W3, L3 is 30 nH and the gate's conductance is slightly
       negative at ss_cold (W4).
     - ``rf`` prints k_min from 0.1 to 10 GHz at every corner; own row ``quiet``: a transient with no
       input after a 50 ps kick, whose output must ring down below 1 mV, at codes 0, 8 and 15.
   * - V4
     - At ff, 27 C and code 0 the first cut met the current window only because its mirrors fell 8%.
       With flat mirrors the pair's spread between its end codes uses most of the 0.28 mA window.
     - serious
     - Every mirror now holds within 1% over the process corners (replica cascodes on the diode side).
       The smaller pair (120 and 240 um) cuts the end-code spread to 0.15 mA (ff at code 0 less ss at
       code 15), and M2's share is set so that tt trims near mid-scale (code 9). The crossings still
       find samples outside the window at the ff process (listed in signoff/pending).
     - ``trim`` prints i_pair_code0_ma and i_pair_code15_ma at every process corner; the 20 mismatch
       samples are run once at the ff process with the crossings.
   * - V5
     - At ss_cold the noise figure is set by M2, Ld and lna_buf seen through a stage-1 loss, not by
       the pair's threshold excess.
     - moderate
     - The rf bench prints each block's part of F. The remaining miss at ss_cold is analysed from the
       transimpedance that Q = 8 inductors allow at the pair's current there (design notes).
     - ``rf`` at ss_cold; own row ``noise_after_pair`` (noise after the pair below the pair's own).
   * - V6
     - An open top with only inn as a new port leaves the p-well local, so inn floats and the pull-up
       drives MN1's body junction.
     - moderate
     - ``eisvogel_open`` has both pw and inn as ports, and ``eisvogel`` joins them. No bench copies the
       top.
     - ``amp_dc`` and ``startup`` through ``eisvogel``, ``loop`` through ``eisvogel_open``.
   * - V7
     - The current-fed string puts code 15 at about 0.46 V at res high and 0 C and 0.48 V at res high
       and 70 C, above the 0.45 V ceiling of the first cut's own start-up row.
     - moderate
     - Code 15 stays 0.40 V at typical. fbb_amp's input pair is 800 um wide for the higher taps, and a
       start-up hold keeps pw at 0 V until the loop has closed. The own row ``startup_pw_peak`` (a
       0.45 V ceiling that the specification's own range exceeds) is replaced by
       ``startup_pw_overshoot``, the rise of pw above its final value, at most 25 mV, because what
       matters is that the body junction never sees more than the code asks for.
     - ``amp_dc`` at ss_cold and at the ss, res high, 70 C crossing; ``startup`` at codes 0, 8 and
       15 at every corner.
   * - V8
     - Small mirror diodes spread M2's current by up to 0.6 mA over 20 samples, beyond the trim's reach.
     - moderate
     - Diode legs of 90 uA (lna_gm2: 17 fingers of 1 um at L = 0.15, lna_buf: 20/1) fed from one
       large pfet mirror in lna_bias. On the schematic the non-pair current spread -1.7% to +2.7% over
       20 samples. With lna_gm2 drawn, M2's current spreads more (0.50 to 0.71 mA), which the trim
       still absorbs at tt (1.361 to 1.485 mA).
     - ``trim`` with 20 samples (locked row ``idd_trim_mismatch``).

Findings on the input DC block and the narrower M2
--------------------------------------------------

With the whole specification built, nf at tt (5.61 dB) was taken up again. The change moves the DC
block out of lna_in into the top, ahead of Lg, with its bottom plates on rfin, narrows M2 to 19
fingers of 3 um with a diode of 3, puts Rf on a 0.35 um body, and retunes L3 (30 nH) and Lg (10.8 nH).
lna_in keeps its ports, and its input is now the pair's gate. The change was reviewed in the same way,
by hand from the what-if runs in the design notes. Figures in the fix column come from the CI run
named in the README, with lna_in and lna_gm2 extracted, unless they name a hand run of the design
notes or the CI run of commit 65f4d25.

.. list-table::
   :header-rows: 1
   :widths: 5 36 9 28 22

   * - id
     - failing case
     - severity
     - fix taken
     - test or run
   * - W1
     - Without the DC block inside lna_in, every bench that drives lna_in from a grounded source
       (the model's two-port and idle decks, in_op, lna_in_cin) shorts the gate to 0 V through Lg
       and the source, and the pair loses its bias.
     - serious
     - The DC block is the subcircuit ``rf_dcblock`` in ip/eisvogel.spice. The top, in_op and
       lna_in_cin put it ahead of Lg, the two-port deck drives each port through 1 uF, and the idle
       deck leaves the input open as the DC block does.
     - ``model`` (model_idd, model_nf), ``in_cin`` in signoff/lna_in.toml, ``in_op`` with the
       crossings.
   * - W2
     - The DC block's bottom plates (about 70 fF) now load rfin, across the 50 ohm source, and the
       model would miss both them and the block's reactance, which Lg must make up.
     - moderate
     - Cw_rfin (70 fF) and Cw_rfdc (10 fF) stand for them among the estimated wire loads, and the
       model solves rfin and rfdc as nodes, with the DC block's measured impedance in series before
       Lg. Lg is tuned with them: S11 is -10.40, -8.68 and -8.65 dB at tt, ss_cold and ff_hot.
     - ``rf`` (locked row ``s11``), ``model`` (model_gain, model_nf); tests/test_model.py for the
       DC block and the shunt at rfin.
   * - W3
     - A smaller M2 needs a smaller diode for the same ratio, and the mirror's mismatch then moves
       M2's current beyond the trim's reach (with 1 um fingers, halving both spreads M2 by 9 to 10%
       sigma over 20 seeds in the kit's model).
     - serious
     - Fingers of 3 um, which the kit's model spreads less than 1 um ones: 6.7% sigma over 60 seeds
       against 8.6% for the old cell (hand runs of the extracted cell, design notes). Over CI's 20 samples the trimmed current spans 1.352 to
       1.414 mA (it was 1.361 to 1.485 mA).
     - ``trim`` with 20 samples (locked row ``idd_trim_mismatch``); the mirror row of
       signoff/lna_gm2.toml; ``make sweeps``.
   * - W4
     - L3 at 30 nH sits closer to its branch's series resonance. At ff_hot the drain swings 5.9 dB
       above the gate, so Miller adds to C_in (0.498 pF), and at ss_cold the gate's conductance turns
       slightly negative (about -20 uS against the 2.4 mS that the source gives there through Lg).
     - moderate
     - Accepted. K stays above 1 from 0.1 to 10 GHz at every corner (35 at ff_hot, 306 at ss_cold) and
       abs(Delta) below 0.69, so the chain is unconditionally stable with any passive source and ideal
       rails. L3 at 34 nH was refused because S11 at ff_hot fell to -6.0 dB (hand run of the design
       notes).
     - ``rf`` (k_min, delta_max, s11) and own row ``quiet`` at codes 0, 8 and 15.
   * - W5
     - M2 draws a little less, so the tt trim moves from code 9 to code 11, three codes above
       mid-scale, and the ss process loses margin at code 15.
     - minor
     - Accepted, because the pair's extra current (146 uA against 131 uA) is part of the noise
       margin. At code 8 the tt part draws 1.377 mA, 1.6% under the target, and the ss process trims
       to 1.333 mA at code 15 against the window's 1.26 mA. Code 11 puts the p-well at 0.30 V at
       typical, the top of the range where the kit validates nfet_01v8_lvt, and tt parts with
       mismatch that trim higher rest on the extrapolated model, as the datasheet marks.
     - ``trim`` at every process corner (locked rows ``idd_trim``, ``idd_untrimmed``); trim_yield on
       the model.
   * - W6
     - The higher stage-1 gain lowers IIP3.
     - minor
     - Accepted. IIP3 at tt and code 8 falls from -30.5 dBm (CI run of commit 65f4d25) to -34.3 dBm. The stretch row was missed by
       more than 15 dB before.
     - ``iip3`` (stretch row).

Findings on the second revision: power-down and the whole macro drawn
---------------------------------------------------------------------

With nf at ss_cold the only locked row still missed, the second revision gives the macro a
power-down pin ``en``, measures its compression, and plans every leaf and the core drawn. X1 comes
from a hand run of the ss_cold rf deck with MP1's n-well held below vdd. X2 to X8 were found by
working the cases by hand from the netlists and the measured figures, and nothing was simulated in
that part of the review. Figures in the fix column come from the runs named in the README, section
Results, unless they name another run. X2 and part of X5 concern the drawn leaves, and X3, X4 and
the rest of X5 the drawn core. Both are built.

.. list-table::
   :header-rows: 1
   :widths: 5 36 9 28 22

   * - id
     - failing case
     - severity
     - fix taken
     - test or run
   * - X1
     - ss_cold, code 15: the pair carries 19.9 uA and NF is 6.78 dB. With MP1's n-well forward
       biased as well, the pair reaches 66.6 uA and 6.03 dB at 0.4 V and 166 uA and 4.86 dB at
       0.6 V. 5 dB takes about 150 uA there.
     - serious
     - nf at ss_cold is out of reach with three records of attempts, which the locked row and the
       own row noise_after_pair name. The 0 to 0.4 V body range stands, and no n-well bias is added.
       With the power-down footer nf at ss_cold is 6.83 dB.
     - The record "nf at ss_cold, attempt 3: MP1's n-well forward biased as well", run again by the
       project on the ss_cold deck of commit 0da6fd9 at 0 to 0.6 V (the figures equal X1's; 5 dB
       needs about 149 uA). ``rf`` prints nf at ss_cold as unmet.
   * - X2
     - Every leaf extracted in the chain would make lna_bias about 1500 devices and fbb_amp about
       480, and the iip3 and trim benches would pass CI's time.
     - serious
     - The chain extracts the RF leaves only (lna_in, lna_gm2, lna_buf, rf_dcblock), with wire
       loads of the other three from their own extractions. Drawn, lna_bias has 470 devices (its
       pfets in 20 um fingers) and fbb_amp 431.
     - One trim run at tt took 30.3 s against 26.0 s before lna_buf and rf_dcblock were extracted,
       and one iip3 run 60.4 s against 62.7 s (medians of three paired runs of ``signoff sim`` on
       commits 1555854 and b765595). lna_bias, fbb_dac and fbb_amp are signed off alone and inside
       the core (signoff/eisvogel_core.toml), whose rf runs on all 1165 devices took 84 s for the
       three corners. CI's wall time is in the README.
   * - X3
     - Chain rows on leaves alone never see the wiring between leaves: 10 fF at the gate moves
       abs(S11) by up to 0.03, about the whole margin at ss_cold and ff_hot.
     - serious
     - gain, nf, s11, k_min and delta_max on the extracted core in its own configuration, with the
       core's per-net wire loads in the chain (ip/eisvogel_wiring.spice, made by ``make wiring``)
       and the gate, stage1 and inter pins next to their leaves. The routes add 1.5, 2.1 and 0.2 fF.
     - ``rf`` in signoff/eisvogel_core.toml at the three corners: gain 34.57, 23.68 and 39.83 dB,
       nf 4.84, 6.88 and 3.50 dB, S11 -10.22, -8.94 and -8.89 dB (tt, ss_cold, ff_hot), within
       0.02 dB of the chain's figures, which the README prints beside them. nf at ss_cold stands
       pending there with the same three records.
   * - X4
     - The command benches find the branch devices through the subcircuit lna_in, which a flat,
       renumbered core netlist does not have.
     - moderate
     - Find the devices by model and by the nets on their gate and drain.
     - tests/test_spice.py looks devices and nets up in a flattened two-level netlist (nets named
       x1_n) and in the leaf's own subcircuit; ``rf`` on the core at every corner finds the pair's
       152, 20 and 821 uA there, as in the chain.
   * - X5
     - The open top for the loop bench cannot be built from a drawn core with the follower's
       feedback inside it, and rf_dcblock inside ip/eisvogel.spice has no schematic of its own.
     - moderate
     - An open core with pw and inn as ports, a closed core that joins them, one subcircuit of the
       three inductors, and rf_dcblock in its own file.
     - rf_dcblock is in its own file and signed off alone (signoff/rf_dcblock.toml).
       ``eisvogel_core_open``, ``eisvogel_core``, ``eisvogel_inductors`` and ``eisvogel`` are in
       ip/eisvogel.spice; ``loop`` runs through ``eisvogel_open`` and ``startup`` through
       ``eisvogel`` in signoff/eisvogel.toml, from the same files, at every corner. The planted
       fault core_feedback_open (the feedback jumper left out of the drawing) fails the core's LVS.
   * - X6
     - Power-up with en tied high on a 100 us ramp: the hold's supply-slope lift needs a ramp faster
       than about 4 us, so the p-well overshoots at code 0.
     - moderate
     - en is the power-up hold, and the datasheet requires en low until vdd is in range. The locked
       start-up row keeps its 1 us ramp with en tied high. With the new hold, en tied high on a
       100 us ramp still overshoots by 19.6 to 64.7 mV at code 0 (peak at most 0.089 V, hand runs of
       startup_slow on commit ff5a588 at the three corners and five crossings), and it stays listed
       as crossing_slow_ramp.
     - ``wake`` (own rows wake_us and wake_pw_overshoot): en raised 1 us after a 100 us supply ramp
       at every corner, codes 0, 8 and 15, settles within 11.34 us with at most 0.003 mV of
       overshoot.
   * - X7
     - iref drops out and returns with en high: nothing re-arms the hold, and on return the pull-up
       lifts the p-well before the tail recovers, as at the first cut's 0.62 V.
     - moderate
     - fbb_amp's hold has a weak pull-up (35 to 124 nA over the corners, a quarter of the bleed at
       most) that sets it again whenever ib is missing, so the clamp holds the p-well until the bias
       is back.
     - ``wake``: iref removed for 100 us with en high and restored, at codes 0, 8 and 15, printing
       the p-well's peak above its final value (own row wake_pw_overshoot, at most 0.003 mV). Hand
       runs of the same case with 10, 20 and 50 us dropouts gave at most 16.4 mV (design notes,
       section "Power-down").
   * - X8
     - A decap that shunts the footer at 2.44 GHz would need about 35 pF. Without one the footer
       adds about 0.02 dB at tt.
     - moderate
     - The footer is sized by its drop alone (250 um, 4.8 ohm at ff_hot) and has no decap. Its cost
       at tt is 0.048 dB, more than estimated, because its impedance in MN1's source also lowers
       the chain's gain by 0.10 dB, which weighs the stages after the pair more. It stays inside the
       0.05 dB budget, and its drop at ff_hot is 3.9 mV.
     - ``rf`` at tt with the footer and, by hand, with it shorted on the extracted lna_in (design
       notes, section "Power-down").

Findings on the third revision: the specification over mismatch, gain control and standby
-------------------------------------------------------------------------------------------

With the macro drawn, the third revision judges every row that a mismatch sample can move over 20
fixed-seed samples, then plans gain control and a standby mode. Y1 comes from runs of the landed
chain with the samples (seeds 1 to 20) of ``signoff sim ... --samples 20``. Y2 to Y7 were found by
hand calculation from the kit's model cards, the netlists and the measured figures, and nothing
else was simulated in that part of the review. Y1 and Y2 are built. Y3 to Y7 concern gain control and
standby, which are not built yet and stand in signoff/pending as gain_control and standby; their
last column names the run that is planned.

.. list-table::
   :header-rows: 1
   :widths: 5 36 9 28 22

   * - id
     - failing case
     - severity
     - fix taken
     - test or run
   * - Y1
     - tt, 20 samples, each trimmed on its own transistors: NF 4.64 to 5.27 dB (6 above 5.0), codes
       5 to 15 (8 not reached), because M2's mirror spread 516 to 669 uA (sigma 5.9%) and the trim,
       which aims the whole supply current, put that error into the pair. CI judged only IDD over
       mismatch.
     - serious
     - M2 and its diode degenerated on nfet_01v8_lvt with res_high_po units and a 7.3 pF MIM bypass,
       the diode's gate driven by a pfet follower, so that ib keeps its voltage for lna_bias. The
       rows of the specification that a sample moves are judged over 20 samples.
     - Own rows nf_mismatch, gain_mismatch, s11_mismatch, trim_reach_mismatch at tt and
       idd_trim_mismatch_corners at the ss and ff processes, 20 samples each, in
       signoff/eisvogel.toml; mirror_spread in signoff/lna_gm2.toml. In the signoff runs on commit
       619d846: nf 4.609 to 4.965 dB, gain 35.24 to 36.42 dB, S11 -10.55 to -10.41 dB, IDD 1.306 to
       1.346 mA (ss) and 1.462 to 1.505 mA (ff), mirror spread 1.42%, all met; 2 of 20 samples not
       reached at code 15, pending.
   * - Y2
     - tt: with the fixed branches at 10 uA sigma the worst of 20 samples still sits near 5.0 dB,
       degeneration lifts ib_gm2 towards lna_bias's output, and a larger diode alone stops near 1.5%.
     - serious
     - Degeneration only with lvt devices and a follower, which keeps ib at 0.79 to 0.83 V. Raising
       the pair's share was tried with wider pairs and a smaller lna_buf sink (three sample runs in
       the design notes, section "The pair's share"): the wider gate cost more noise than the
       current saved, so the pair stays as landed and Lg moves to 10.6 nH. trim_reach_mismatch stays
       missed with three records.
     - ``rf`` over 20 samples at tt for four configurations (design notes, section "The
       specification over mismatch"); lna_bias's own row with the new lna_gm2 as its load, 1.58,
       4.85 and 3.62% (signoff/lna_bias.toml on commit 619d846).
   * - Y3
     - Gain control by split cascodes alone gives exactly 18.06 dB and leaves the pair's and M2's
       swing unchanged, so the lowest setting compresses near the highest's input level.
     - serious
     - Not built yet. The plan names the node that limits the lowest setting at each corner and acts
       at or before M2 where that is M2's gate.
     - Planned: p1db in the lowest setting at every corner, printing the swing at the gate and at
       M2's gate (own row p1db_low).
   * - Y4
     - Standby with the footer alone lifts MN1's terminals by 0.5 to 0.8 V, and about 110 fC steps
       the p-well by about 25 mV, faster than the follower.
     - serious
     - Not built yet. MN1's terminals are to stay within about 60 mV of their bias in standby.
     - Planned: a chain transient toggling stby at codes 0 and 15 at ss_cold and ff_hot (own row
       standby_pw_shift).
   * - Y5
     - Standby current with only the two 90 uA legs cut is about 81 uA against 80 uA, and releasing
       the large mirror's gate costs about 0.9 us on wake.
     - serious
     - Not built yet. lna_gm2's new follower holds M2's gate at vss in power-down and wakes it on
       ib's current; standby must hold or restore it within the wake budget.
     - Planned: idd_standby and wake_standby_us at ss_cold and ff_hot, codes 0 and 15.
   * - Y6
     - S11 at the crossings misses at -7.79 dB (ss, res and cap low) and -7.99 dB (ff, res and cap
       high), at opposite ends of the match, so Lg alone trades one for the other.
     - moderate
     - Not built yet, with gain control. Lg at 10.6 nH moves the ss end
       further: -7.15 dB there and -8.93 dB at the ff crossing (``make crossings`` on commit 619d846).
     - ``make crossings`` in every gain setting (pending row crossing_s11).
   * - Y7
     - Settling judged with a 2.44 GHz tone for about 1.2 us an event would take 2 to 4 CPU hours.
     - moderate
     - Settling is to be judged on the bias nodes with a short tone burst. The en-falling case of
       the wake bench (own row sleep_us) already judges the supply current alone and runs in Gear
       for 5 us at codes 0 and 15.
     - Planned: one case of each mode timed at tt. sleep_us is 0.82 to 1.29 us over the corners
       (signoff run on commit 619d846), and its two runs add about 3 s to the 40 s wake bench at tt
       (hand runs of the deck).
   * - Y8
     - tt and ff, 1.14 V, 0 C: pair 37 and 57 uA, NF 6.14 and 5.62 dB at the trimmed code.
     - serious
     - A current floor forward biases MP1's own n-well.
     - Own rows nf_cold_lo (4.87 and 4.48 dB, ``make crossings`` on commit ece38ea) and
       floor_overshoot.
   * - Y9
     - The Stability figures hold with vdd and vss ideal; inductance in series with the rails lowers K.
     - moderate
     - The datasheet states that condition.
     - None: no K was computed with rail inductance.
