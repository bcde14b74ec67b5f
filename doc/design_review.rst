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
     - ``in_op`` prints id, gm/id and the input capacitance of MN1 and MP1 at codes 0, 8 and 15 at
       every corner; own row ``in_cin`` bounds the largest input capacitance.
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
     - The model bench will run the transistor trim first and compare at that code.
     - Not built yet: the model and its bench stand in signoff/pending. A planted one-code shift of
       the model must move gain_err_db.
   * - R12
     - Above about code 11 (res high) or 12 (tt) the body bias exceeds the 0.3 V to which the kit
       validates the nfet_01v8_lvt model.
     - moderate
     - The 0 to 0.4 V range stands. Figures that rest on body bias above 0.3 V say that the model is
       extrapolated there.
     - Not built yet: the datasheet's trim curve will mark the extrapolated codes.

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
