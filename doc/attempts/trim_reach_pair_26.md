# trim_reach_mismatch, attempt 2: the pair's share raised with a wider pair

With M2's mirror degenerated (attempt 1), 2 of 20 samples still asked for more than code 15. This
attempt raised the pair's share of the trimmed current and widened the pair, so that the nominal
code would stay inside the codes while the pair carried more current for the noise figure.

## What changed

lna_buf's sink went from 19 to 18 fingers (424 to 402 uA in the chain), MN1 and MP1 from 24 and 48 to
26 and 52 fingers of 5 um, and Lg from 10.8 to 10.1 nH for the larger gate (0.44 to 0.54 pF).

## Figures

Nominal, `signoff sim signoff/eisvogel.toml BENCH --corner C --samples 0` on the circuit of commit
fe089e3, which still had the landed lna_gm2: code 13 at tt with the pair at 174 uA and 4.80 dB, IDD after
trim 1.4867 mA at the ff process and 1.3133 mA at the ss process, S11 -9.66, -8.48 and -8.73 dB at
tt, ss_cold and ff_hot.

Over 20 samples at tt with the degenerated mirror (tree of commit e1b5134, `signoff sim
signoff/eisvogel.toml rf --corner tt --samples 20`):

| figure over the 20 samples | range |
|---|---|
| trimmed code | 9 to 15, 2 samples with trim_reached = 0 |
| pair current after trim | 141 to 201 uA (sigma 14.6 uA) |
| noise figure | 4.625 to 5.058 dB, 1 sample above 5.0 dB |

The wider pair raised the mean current but not the reach: the nominal code rose to 14 with the
new mirror, and the gate's extra capacitance cost more noise at a given current than the current
saved, so the worst sample got worse.
