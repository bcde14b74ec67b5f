# nf at ss_cold, attempt 2: the DC block ahead of Lg and a narrower M2

With the whole specification built, the noise figure was taken up again at tt (5.61 dB extracted)
and at ss_cold (8.82 dB extracted). The budget of the CI run of commit f501582 at tt (F = 3.64)
showed two parts that the circuit, not the kit, set. The gate carried 65 fF of wiring, 44 fF of it
the bottom plate of the DC block over the substrate, and everything after the pair gave 0.99 of F,
of which M2 gave 0.63. Because L3 runs near its series resonance, the pair's current flows into M2's
gate capacitance C2, so v(g2) is about i / (w C2) and M2's noise referred to the input grows with C2
squared while it falls only with M2's gm. M2 was 110 um wide, most of C2. The same reasoning holds
at ss_cold, where lna_gm2 gave most of F, so this attempt aimed at both corners.

## What changed

The tt, ss_cold and ff_hot decks of that CI run were first run again by hand in ngspice, at that
run's codes (9, 15 and 0), with the extracted netlists and the top edited as the table says:

| change | NF at tt | S11 at tt / ss_cold / ff_hot |
|---|---|---|
| none | 5.61 dB | -8.32 / -6.98 / -8.13 dB |
| Cdc ahead of Lg with its bottom plates (44 fF) on rfin, Lg 10.2 nH | 5.34 dB | -9.58 / -7.14 / -9.12 dB |
| and M2 at 55 of its 110 fingers with 9 of the diode's 17, L3 30 nH | 5.01 dB | -9.37 / -7.44 / -7.36 dB |
| and instead M2 as 19 fingers of 3 um with a diode of 3, its cascode-node and gate wiring halved, L3 30 nH | 4.94 dB | -10.01 / -7.34 / -8.60 dB |
| the same with L3 34 nH | 4.84 dB | -9.03 / -7.67 / -6.03 dB |

L3 closer to resonance helps NF but moves the drain up in impedance, and at ff_hot Miller then pulls
S11 past -8 dB, so L3 stays at 30 nH.

M2 at half its width spreads its mirror more. A deck of lna_gm2 alone, fed 90 uA with its output
held at vdd, was run by hand at tt over the mismatch seeds of the trim bench's sample header.
Separate fingers of 1 um spread more in the kit's mismatch model than one device of the same area.
Over seeds 1 to 20 the extracted cell of commit f501582 gave sigma 7.7% of M2's current, the same
netlist with the diode's 17 fingers merged into one device 5.6%, and the schematic 5.6%. The table
writes M2 and the diode out as separate fingers in that extracted netlist, with its wiring, over
seeds 1 to 60. With wider fingers the smaller mirror spreads less than the old one:

| M2 and diode fingers | sigma of M2's current, 60 seeds |
|---|---|
| 110 and 17 of 1 um (the old cell) | 8.6% |
| 19 and 3 of 2 um | 7.7% |
| 13 and 2 of 3 um | 7.0% |
| 19 and 3 of 3 um (taken) | 6.7% |

So the circuit changed in four ways (commit 2a693de). The DC block left lna_in and sits in the top
ahead of Lg as six 22.5 um MIM units with their bottom plates on rfin (6.3 pF, estimated 70 fF to
the substrate). M2 is 19 fingers of 3 um and the diode 3 of 3 um. Rf moved to a 0.35 um res_high_po
body 20 um long, which has a sixteenth of the old body's area beside the gate and drain. L3 is 30 nH.
The tt trim now picks code 11 (the pair at 146 uA instead of 131 uA), because M2 draws a little
less. With both cells redrawn and extracted, Lg was swept with `signoff sim signoff/eisvogel.toml rf`
at each corner on that tree:

| Lg | NF at tt | S11 at tt / ss_cold / ff_hot |
|---|---|---|
| 9.8 nH | 4.63 dB | -10.73 / -6.07 / -12.01 dB |
| 10.2 nH | 4.69 dB | -11.42 / -7.06 / -10.56 dB |
| 10.6 nH | 4.77 dB | -10.85 / -8.14 / -9.24 dB |
| 10.8 nH (taken) | 4.82 dB | -10.40 / -8.68 / -8.65 dB |

Lg at 10.8 nH centres the match between ss_cold and ff_hot, so s11 is met at every corner.

## Figures

From the CI run of commit cef48ba, with lna_in and lna_gm2 extracted, against the CI run of commit
65f4d25 before the change:

| corner | NF before / after | S11 after | stage-1 gain to lna_gm2's input, after |
|---|---|---|---|
| tt | 5.62 / 4.82 dB | -10.40 dB | +7.3 dB |
| ss_cold | 8.82 / 6.78 dB | -8.68 dB | -1.8 dB |
| ff_hot | 3.41 / 3.43 dB | -8.65 dB | +18.2 dB |

The noise budget at ss_cold, each source's part of F from the rf bench (`signoff sim
signoff/eisvogel.toml rf --corner ss_cold` on commit 0da6fd9, the circuit of that CI run, extracted
lna_in and lna_gm2, code 15): F = 4.77, of which the source gives 1, the pair 0.72, Rf 0.07, Lg's loss
0.39, L3 0.57, lna_gm2 1.75, Ld 0.13 and lna_buf 0.13. The pair carries 19.9 uA. The schematic of the
same circuit gives 6.47 dB at ss_cold.

## Why it was not enough

The change met nf at tt (4.82 dB) and s11 at every corner, and cut 2 dB at ss_cold, so it was kept.
At ss_cold the stages after the pair still give 2.58 of F, 3.6 times the pair's own, because stage 1
loses 1.8 dB at 20 uA of pair current. lna_gm2 alone gives more than the pair, and its share falls
only with the pair's current or with more transimpedance into M2's gate, which attempt 1 showed the
match cannot afford.
