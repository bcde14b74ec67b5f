# trim_reach_mismatch, attempt 1: M2's mirror degenerated

Twenty fixed-seed samples of the landed chain at tt (commit f7d8932, each trimmed on its own
transistors) ended at codes 5 to 15, and 8 of them at code 15 with trim_reached = 0. The trim aims
the whole supply current at 1.40 mA, so each sample's error in the fixed branches moves the pair's
current and with it the code. M2's mirror in lna_gm2 carried most of that error (516 to 669 uA with
90 uA in, sigma 5.9%).

## What changed

lna_gm2's M2 and diode moved to nfet_01v8_lvt with one 1.41 um res_high_po unit in the source of
each finger (0.24 V at tt), a pfet follower driving the diode's gate and a 7.3 pF MIM bypass of
M2's source. The pair, lna_buf and Lg (10.8 nH) stayed as landed.

## Figures

`signoff sim signoff/lna_gm2.toml mirror --corner tt --samples 20` on the extracted cell: M2's
current 554 to 585 uA, sigma over mean 1.69%.

`signoff sim signoff/eisvogel.toml rf --corner tt --samples 20` with the extracted RF leaves, on the
tree of commit 0f6dee0:

| figure over the 20 samples | range |
|---|---|
| trimmed code | 9 to 15, 2 samples with trim_reached = 0 |
| pair current after trim | 134 to 180 uA (sigma 14.8 uA) |
| noise figure | 4.648 to 4.996 dB |

The 20-sample trim bench on commit e1b5134 (the same mirror, with the pair of attempt 2) put the fixed branches at sigma 11.2 uA: M2 7.0 uA,
lna_buf's sink 4.9 uA and the rest (mostly lna_bias's 90 uA legs) 2.0 uA, with lna_buf and the rest
correlated by 0.83. The common part comes from lna_bias's large mirror reference, whose error moves
both 90 uA legs and so M2 and lna_buf's sink together.

Both samples that miss end at code 15 although their current there is above 1.40 mA: the trim
extrapolates log(IDD) beyond code 12, where the fixed 1.25 mA makes it flatter than the pair's own
log, and it overestimates the code.
