# trim_reach_mismatch, attempt 3: a pair wide enough for a nominal code of 12

Attempt 2 left the nominal code at 14. This attempt widened the pair until the tt trim landed two
codes lower, leaving room for the samples' spread of about two codes either side.

## What changed

MN1 and MP1 at 28 and 56 fingers of 5 um, lna_buf's sink at 18 fingers and Lg at 9.5 nH for the
0.47 to 0.58 pF gate.

## Figures

Nominal, with the old lna_gm2 (commit 428e254): code 11 at tt with the pair at 168 uA and 4.98 dB,
IDD after trim 1.5057 mA at the ff process (27 C, 1.2 V, code 0) and 1.3203 mA at the ss process,
S11 -9.26, -8.06 and -8.54 dB at tt, ss_cold and ff_hot.

Over 20 samples at tt with the degenerated mirror (commit 428e254's pair, lna_buf and Lg on the
tree of commit e1b5134, `signoff sim signoff/eisvogel.toml rf --corner tt --samples 20`):

| figure over the 20 samples | range |
|---|---|
| trimmed code | 9 to 15 (nominal 12), 1 sample with trim_reached = 0 |
| pair current after trim | 153 to 209 uA (sigma 17.1 uA) |
| noise figure | 4.722 to 5.108 dB, 5 samples above 5.0 dB |

## What the three attempts show

The pair's current after trim is the target less the fixed branches, whatever its width, so a wider
pair only moves the code down, and its gate capacitance raises the noise figure by about 0.05 dB a
finger pair at a given current. The trim's reach over the samples is then bought with the noise
figure over the samples: no width met both rows. The fixed branches' spread (sigma 11.2 uA, a third
of it lna_bias's common reference error) and the trim's extrapolation above code 12 are what is
left. The design keeps the landed pair with Lg at 10.6 nH, where every sample meets 5.0 dB and 2 of
20 end at code 15 with trim_reached = 0.
