# nf at ss_cold, attempt 3: MP1's n-well forward biased as well

After attempt 2 the stages after the pair still give most of F at ss_cold, and what would lower
their share is more current in the pair. The p-well of MN1 is already at the top of its range (code
15, 0.43 V at ss_cold with res high). The pair's other device, MP1, sits in an n-well tied to vdd,
and forward biasing that well lowers abs(V_Tp) in the same way, so the self-biased pair carries more
current at the same trip point. This attempt measured how much.

## What changed

Only MP1's n-well: in the extracted lna_in of the ss_cold rf deck, every pfet's body was moved from
vdd to a node held by an ideal source the given voltage below vdd. Nothing else in the deck changed,
so the code stayed 15 and nothing was retuned.

## Run and figures

`signoff sim signoff/eisvogel.toml rf --corner ss_cold` on commit 0da6fd9 (the circuit of the CI run
of commit cef48ba, lna_in and lna_gm2 extracted) gave the deck. Its rf.run.sp was then run again by
hand with ngspice on the edited cells.spice, once a voltage, with the start-up file that signoff
writes, and the noise figure was read from its noise output with eisvogel.measure. The first row is
that deck unedited, which gives the run's own figures again.

| MP1's n-well below vdd | pair current | NF at ss_cold | supply current | well current |
|---|---|---|---|---|
| 0 V (the circuit) | 19.9 uA | 6.78 dB | 1.223 mA | |
| 0.1 V | 25.5 uA | 6.73 dB | 1.228 mA | |
| 0.2 V | 33.7 uA | 6.62 dB | 1.237 mA | |
| 0.3 V | 46.3 uA | 6.40 dB | 1.249 mA | 0.6 pA |
| 0.4 V | 66.6 uA | 6.03 dB | 1.269 mA | 0.10 nA |
| 0.5 V | 101.4 uA | 5.49 dB | 1.304 mA | 2.2 nA |
| 0.6 V | 165.9 uA | 4.86 dB | 1.369 mA | 49 nA |

The figures equal those of design review finding X1, which came from the same kind of hand run.
Taking NF as linear in log(current) between the last two rows, 5 dB needs about 149 uA of pair
current at ss_cold, about 7.5 times what the circuit carries there. The well current is the
current of the ideal source that holds the n-well, averaged over the deck's idle transient, from a
second hand run of the same decks at 0.3 to 0.6 V with that source saved (the other figures of those
runs equal the table's). tt and ff_hot were not run, because the n-well bias was meant for ss_cold
alone.

## Why it was not kept

At 0.4 V, the top of the specification's 0 to 0.4 V body-bias range, the pair carries 66.6 uA and NF
is 6.03 dB. 5 dB takes about 0.58 V of forward bias on MP1's n-well, well beyond that range. At 0 C the
junction's own current is still small there (49 nA at 0.6 V), but it grows about tenfold for every
20 C, and the n-well would need a second DAC and follower as well. The 0 to 0.4 V body range stands,
no n-well bias was added, and nf at ss_cold stays out of reach at 6.78 dB (6.85 dB once the
power-down footer was added, CI run of commit d7b9ace).
