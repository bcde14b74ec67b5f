# nf at ss_cold, attempt 1: L3 toward its series resonance

At ss_cold the trim made at 1.2 V and 27 C leaves the self-biased pair at code 15 with about 20 uA,
so its gm is about 0.83 mS. Without the stages after it, F would be about 2.3 there. For 5 dB the
stages after the pair must add less than about 0.8 to F, which takes about 1.9 times the stage-1
gain, a transimpedance from the pair to M2's gate of about 1.4 kohm. The interstage inductor L3 runs
from the pair's drain to lna_gm2's coupling capacitor, and moving it toward its series resonance
with Cc and M2's gate raises that transimpedance. This attempt did that.

## What changed

L3 was raised from 23 nH (the design then) to 28 nH and 33 nH, with nothing else changed.

## Run and figures

`signoff sim signoff/eisvogel.toml rf` at each corner on the tree of commit 6927819, on the
schematic, each with the real trim (codes 9, 15 and 0 at tt, ss_cold and ff_hot):

| L3 | tt NF / S11 | ss_cold NF / S11 | ss_cold stage-1 gain | ff_hot NF / S11 |
|---|---|---|---|---|
| 23 nH (the design) | 4.89 / -10.5 dB | 7.14 / -8.38 dB | -4.25 dB | 3.38 / -8.94 dB |
| 28 nH | 4.76 / -8.97 dB | 6.66 / -8.66 dB | -2.81 dB | 3.36 / -6.09 dB |
| 33 nH | 4.66 / -7.50 dB | 6.24 / -9.16 dB | -1.14 dB | 3.35 / -3.79 dB |

## Why it was not kept

Each step toward resonance buys about 0.45 dB at ss_cold, but it puts the pair's drain at a higher
real impedance. That multiplies the pair's Cgd (about 70 fF) by Miller, and at ff_hot, where the pair
carries about 0.83 mA and has the most gain, the input conductance falls until S11 misses: -6.09 dB
at 28 nH and -3.79 dB at 33 nH. Q = 8 inductors allow at most Q / (w C) at the two interstage nodes
(about 0.37 pF together), about 1.4 kohm, and only with the drain at resonance, which design review
findings V1 to V3 rule out for the same reason. Even 33 nH leaves ss_cold at 6.24 dB. L3 was kept
near 23 nH then, and the later circuit (attempt 2) runs it at 30 nH.
