# Design notes

Each failure met while designing eisvogel-front, with its cause and the fix taken, and each attempt
at a row that is still missed. Every figure names the run that gave it and says whether it comes
from the schematic or from extracted leaves. Runs named `signoff sim` were made on the working tree
while designing, one bench at a time.

## The pair's current floor

The self-biased pair's current follows vdd - V_Tn - abs(V_Tp) in weak inversion, while the code
stays at its trim from 1.2 V and 27 C. The rf bench at 1.14 V and 0 C with typical and with fast
transistors (the corners tt_cold_lo and ff_cold_lo of signoff/crossings/eisvogel.toml, `signoff sim
signoff/crossings/eisvogel.toml rf --corner CORNER --samples 0` on commit 0309430, RF leaves
extracted) gave these figures, against 152 uA and 4.79 dB at tt:

| crossing | code | pair current | NF | noise after the pair over the pair's own |
|---|---|---|---|---|
| tt, 1.14 V, 0 C | 12 | 36.8 uA | 6.135 dB | 1.59 |
| ff, 1.14 V, 0 C, res and cap low | 0, trim_reached = 0 | 57.4 uA | 5.618 dB | 0.95 |

Stage 1's gain fell by 7.2 dB at tt, so L3 and lna_gm2 gave most of F there (F = 4.11, of which
lna_gm2 1.12, L3 0.41 and the pair 1.02). The own row nf_cold_lo in the crossings' configuration now
judges both crossings, apart from the locked row's records at ss_cold.

### What the p-well could do

Hand runs of the rf bench's deck at tt, 1.14 V and 0 C (RF leaves extracted, commit 0309430), with
the p-well held by an ideal source in place of the follower and the code at 12, gave 46 uA and 6.01 dB at 0.40 V, 62 uA and 5.75 dB at
0.50 V, and 84 uA and 5.40 dB at 0.60 V. Even 0.6 V on MN1's body, beyond the specification's range,
leaves the row missed, because a quarter of a volt of body bias moves V_Tn by only about 60 mV. The
same runs with every pfet body of lna_in held below vdd gave 115 uA and 5.02 dB at 0.40 V of
forward bias on MP1's n-well. A fixed n-well bias would only move the trimmed code, so the bias has to
grow as the pair weakens.

### The floor

lna_in now holds MP1 in its own n-well nw. A slice of MP1 (7 of its 5 um fingers) sees the pair's
gate voltage through Rg and carries its current through a pfet cascode, whose gate on vss holds the
slice's drain near the pair's output voltage, into ib, where lna_bias sinks 10 uA. When the slice
carries less, ib falls and a pfet follower pulls nw down, forward biasing MP1 and the slice until the
slice carries 10 uA again. When the pair is stronger the follower is off and Ru (200 kohm) holds nw at
vdd. nw can fall no lower than one follower V_SG above ib's lowest level, which limits the forward
bias to about 0.4 V at 1.14 V and 0 C, where the junction carries well under 1 nA. A pull-up holds ib
at vdd with en low. lna_bias gained a fifth sink leg, drawn in its common-centroid row.

Two earlier forms of the floor failed on hand runs of the rf bench's extracted deck, with an ideal
10 uA sink:

- With the slice's drain on nw itself and no follower (6 fingers), its V_SD was the forward bias, a
  few tens of mV at 27 C. The slice ran in triode, so the floor stood at 155 uA at tt and 27 C, above
  the trimmed current (the trim fell to code 0), and at 94 uA at 1.14 V and 0 C.
- With the follower but the slice's drain on ib (4 fingers), its V_SD was about 1.0 V against MP1's
  0.64 V at 1.14 V and 0 C. DIBL made the slice stronger than its share, and the pair got 62 uA
  instead of about 120 uA. The cascode holds the slice's V_SD near MP1's, and with it the same slice
  held 173 uA at tt and 152 uA at 1.14 V and 0 C.

A follower of 2 um left nw 0.74 V above ib at 0 C, so the loop stood at its limit with 0.34 V of
forward bias and 78 uA in the pair (schematic, 7 fingers). At 20 um it reaches about 0.40 V.

The slice's size sets where the floor sits at 27 C. On the schematic at tt, 1.14 V and 0 C, 7 fingers
gave 97 uA and 4.54 dB, 10 fingers 82 uA and 4.71 dB, and 14 fingers 66 uA and 4.90 dB, while the code
trimmed at tt rose from 8 or 9 to 10 and 11. Seven fingers keep the most margin cold. The floor then
carries part of the bias at 27 C, so the trim spans less current (1.374 to 1.438 mA over the codes
at tt), which still reaches 1.40 mA in every sample.

The floor is a feedback loop, so the own row floor_overshoot judges nw's return after a 4 uA kick out
of ib, on lna_in with its chain loads (benches/floor_loop.sp). A capacitor on ib only slowed the loop
and deepened its overshoot (1 pF: 113 mV of kick and 24 mV of overshoot at tt, against 18 mV and none
without it, on the hand runs above with 2 uA for 0.1 us into nw), so ib carries only its route (68 fF).

### Figures

`signoff run signoff/eisvogel.toml` on commit ece38ea, RF leaves extracted with the drawn core's
wire loads, and `signoff sim signoff/crossings/eisvogel.toml rf --corner CORNER --samples 0` on the
same commit:

| where | code | pair current | NF | S11 | gain |
|---|---|---|---|---|---|
| tt | 9 | 138.9 uA | 4.710 dB | -13.28 dB | 35.69 dB |
| ss_cold | 15 | 61.7 uA | 5.487 dB | -11.81 dB | 28.61 dB |
| ff_hot | 0 | 835.1 uA | 3.461 dB | -11.57 dB | 39.77 dB |
| tt, 1.14 V, 0 C | 9 | 97.0 uA | 4.871 dB | -12.03 dB | 34.28 dB |
| ff, 1.14 V, 0 C | 0 | 126.8 uA | 4.477 dB | -12.21 dB | 33.18 dB |
| tt, 1.26 V, 0 C | 9 | 141.8 uA | 4.241 dB | -12.70 dB | 37.21 dB |
| tt, 1.14 V, 70 C | 9 | 218.0 uA | 4.817 dB | -13.81 dB | 35.75 dB |
| tt, 1.26 V, 70 C | 9 | 533.7 uA | 3.795 dB | -11.45 dB | 40.78 dB |
| ff, 1.26 V, 0 C | 0 | 215.9 uA | 3.724 dB | -13.33 dB | 36.81 dB |
| ff, 1.14 V, 70 C | 0 | 364.0 uA | 4.192 dB | -13.95 dB | 35.85 dB |

Before the floor the same bench gave 4.51, 4.79, 3.74 and 3.88 dB at the four crossings after the
first two. At tt, 1.14 V and 70 C the noise figure rose by 0.03 dB, because the trimmed code fell from
12 to 9. Over the 20 samples at tt the noise figure is 4.47 to 4.84 dB (4.61 to 4.97 dB before), and
every sample's trim now reaches 1.40 mA, so trim_reach_mismatch is met. At ss_cold the floor stands at
its limit and the pair carries 62 uA instead of 20 uA, which moves nf there from 6.72 to 5.49 dB. It
stays out of reach with its three records.

`make crossings` on the same commit held every row that held before. S11 now holds at the two
crossings where res and cap sit opposite to the process (-9.70 dB at ss with res and cap low, where
it was -7.15 dB, and -9.19 dB at ff with res and cap high), because the pair's input resistance no
longer climbs cold, so crossing_s11 left the pending list. The noise figure at ss and 1.26 V, 0 C
went from 5.48 to 4.59 dB. The current with en low rose from 50 to 114 nA at ff_hot, 63 nA of it the
floor's follower leaking with its gate and source at vdd (an operating-point run of lna_in's
schematic alone). The model still follows the chain within 0.14 dB in gain and 0.03% in supply
current, because it measures lna_in with its floor at each code.

### Open points

- tt at 1.14 V and 0 C meets 5.0 dB by 0.13 dB, at the floor's limit. A deeper limit (a wider
  follower or less current in Ru) would add current there and at ss_cold, at the cost of more forward
  bias on MP1's source junction wherever the loop stands at its limit.
- The floor's level depends on the slice's matching to MP1. Its spread over mismatch was not
  measured apart from the 20 samples of the chain at tt.

## The specification over mismatch

Twenty fixed-seed mismatch samples of the landed chain at tt (commit f7d8932, `signoff sim
signoff/eisvogel.toml rf --corner tt --samples 20`, each sample trimmed on its own transistors) gave
a noise figure of 4.64 to 5.27 dB, with 6 samples above 5.0 dB, and 8 samples ended at code 15 with
trim_reached = 0. The trim aims the whole supply current at 1.40 mA and the pair is the only branch
that moves with the code, so every error of the fixed branches lands in the pair. M2's mirror,
whose diode was 3 fingers of 3 by 0.15 um, spread 516 to 669 uA on lna_gm2 alone (sigma 5.9%) and
carried most of that error (design review, findings Y1 and Y2).

The rows over mismatch now sit in signoff/eisvogel.toml with `samples = 20`: nf_mismatch,
gain_mismatch, s11_mismatch and trim_reach_mismatch at tt, and idd_trim_mismatch_corners at the
slow and fast processes. signoff/lna_gm2.toml holds mirror_spread on the extracted cell.

### M2's mirror

A larger diode alone cannot reach 2%, because M2's own 8.55 um2 already gives about 1.5%. So M2
and its diode are degenerated: both are nfet_01v8_lvt, each finger has one 1.41 um res_high_po unit
of 34 um in its source (19 units on M2's source node s2, 3 on the diode's), and four 30 um MIM units
(about 7.3 pF, 9 ohm at 2.44 GHz) bypass s2. At 0.24 V across the units and gm/I of about 16 /V,
1 + gm R is about 4.9. The units keep the ratio by construction, and at 1.41 um they match to about
0.2%.

The degeneration lifts the diode's gate by the drop, and the lvt threshold gives back only about
70 mV at L = 0.15 um. With the diode's gate on ib, ib sat at 1.018 V at ss_cold and lna_bias's 2880
um output had 0.15 V of V_SD, so its error there was 8.31% against 5%. A pfet follower (MF, 160 um
in its own n-well) therefore drives the diode's gate gd from the sense node below Ri, and a weak
pull-up (MU, 1 by 3 um) biases it. ib then only has to clear the replica cascode, and it sits at
0.79 to 0.83 V over the corners, as the plain diode did. M2's cascode and the replica moved to lvt
as well, so that M2 keeps 0.15 V of V_DS at ss_cold.

| attempt | change | figures |
|---|---|---|
| landed | nfet_01v8 diode, 3 fingers | 516 to 669 uA, sigma 5.9% (extracted) |
| 1 | lvt, 0.20 V of degeneration, diode's gate on ib (schematic) | sigma 2.0%, ib 1.018 V at ss_cold, lna_bias 8.31% there |
| 2 | follower 20/0.15 with a 0.42/8 pull-up (schematic) | sigma 2.17%; with a 40 um follower lna_bias reached 5.23% at ff_hot, because ib fell to 0.5 V |
| 3 | Ri lifts ib by 0.14 V, 34 um units, first drawing | sigma 1.43% extracted, the chain's nf at tt 4.907 dB at code 11 |
| 4 | replica 49 um, follower 160 um, 7.3 pF bypass | sigma 1.69% extracted (554 to 585 uA), nf at tt 4.839 dB |

The figures of attempts 1 and 2 are from `signoff sim signoff/lna_gm2.toml mirror --corner tt
--samples 20 --schematic` and `signoff sim signoff/lna_bias.toml mirror --corner C`, those of 3 and
4 from `signoff run signoff/lna_gm2.toml` on the extracted cell and `signoff sim
signoff/eisvogel.toml rf --corner tt`. The spread of attempt 4 is higher than that of attempt 3
although the mirror's devices are the same size, because the redrawn cell lists its devices in
another order and so draws their mismatch in another order.

On the extracted cell M2 carries 570.2, 568.7 and 573.5 uA at tt, ss_cold and ff_hot (557 to 616),
ib sits at 0.790, 0.834 and 0.827 V, and M2's V_DS is 0.292, 0.150 and 0.447 V. lna_bias's own row
stays at 1.58, 4.85 and 3.62%, and its lna_gm2 leg improved from 85.66 to 86.18 uA at ss_cold.

### lna_gm2 in power-down

The first drawing of the follower left its pull-up MU with the gate on vss, so it stayed on with en
low. lna_bias holds ib_gm2 at vss in power-down, which puts sense and the follower's gate at vss, so
MU's current flowed through the follower and gd settled where the follower carried it (0.39 V at
tt, 0.48 V at ss_cold, 0.25 V at ff_hot). At ff_hot that let M2 and its diode conduct, and idd_off
rose from 0.033 to 3.36 uA (`signoff sim signoff/eisvogel.toml idd_off --corner ff_hot` on commit
e1b5134).

A small inverter on ib (pfet 1 by 8 um, nfet 1 by 0.5 um) now drives MU's gate, and an nfet (1 by
0.5 um) holds gd at vss with the inverter's output. With the stage on, ib sits at 0.79 to 0.83 V and
the output stays at vss, so MU works as before. In power-down the output rises to vdd, MU is off and
M2's gate is at vss. Because gd now wakes from vss, MU alone took 10.6 us at ss_cold to bring M2's
gate within 1% (hand runs of the wake deck of a run folder). A diode-connected lvt nfet (1 by
0.15 um) from sense to gd carries ib's current into gd while the diode is starved and brings that
to 7.0 us. With the stage on it is reverse-biased by 0.14 to 0.4 V, and M2's current does not move.
The wake figures stay where the p-well sets them.

### The pair's share

The plan asked for about 25 uA more in the pair after trim at tt as well. lna_buf's sink at 18
fingers instead of 19 gives the trimmed pair 22 uA, but the landed pair then needs more than code 15
at tt, so the pair must widen. The pair's current after trim is the target less the fixed branches
whatever its width, so the width only moves the code, and at a given current its gate costs noise.
The nominal runs (`signoff sim signoff/eisvogel.toml BENCH --corner C --samples 0`, extracted RF
leaves, the landed lna_gm2, on the pair's branch while it was designed) gave:

| pair (MN1/MP1 fingers), sink, Lg | code at tt | pair after trim | nf at tt | IDD after trim, ff / ss process |
|---|---|---|---|---|
| 24/48, 19, 10.8 nH (landed) | 12 | 152 uA | 4.84 dB | 1.4898 / 1.3284 mA |
| 24/48, 18, 10.8 nH | 15, not reached | 180 uA | 4.64 dB | 1.4676 / 1.3063 mA |
| 26/52, 18, 10.1 nH | 13 | 174 uA | 4.80 dB | 1.4867 / 1.3133 mA |
| 27/54, 18, 9.9 nH | 12 | 171 uA | 4.93 dB | 1.4962 / 1.3168 mA |
| 28/56, 18, 9.5 nH | 11 | 168 uA | 4.98 dB | 1.5057 / 1.3203 mA |

Ratios of 40/40 and MN1 lengths of 0.18 and 0.35 um were worse. For a trim on code 11, IDD at the ff
process and code 0 comes to about 1.409 mA plus 0.573 times the pair's current at tt, whichever
fixed branch gives the current up.

With the degenerated mirror in place, 20 samples at tt (`signoff sim signoff/eisvogel.toml rf
--corner tt --samples 20`) decided it:

| configuration | nominal code, nf | nf over 20 samples | above 5.0 dB | code 15 not reached |
|---|---|---|---|---|
| landed pair, sink 19, Lg 10.8 nH (commit 0f6dee0) | 12, 4.839 dB | 4.648 to 4.996 dB | 0 | 2 |
| 26/52, sink 18, Lg 10.1 nH (commit e1b5134) | 14, 4.733 dB | 4.625 to 5.058 dB | 1 | 2 |
| 28/56, sink 18, Lg 9.5 nH | 12, 4.912 dB | 4.722 to 5.108 dB | 5 | 1 |
| landed pair, sink 19, Lg 10.6 nH (chosen, before lna_gm2's power-down devices) | 12, 4.785 dB | 4.591 to 4.945 dB | 0 | 2 |
| the same with them (`signoff run signoff/eisvogel.toml` on commit 619d846) | 12, 4.785 dB | 4.609 to 4.965 dB | 0 | 2 |

The pair and lna_buf therefore stay as landed, and Lg moves to 10.6 nH, which takes 0.05 dB off
every sample at the cost of S11 margin at ss_cold (-8.39 against -8.92 dB in `signoff sim
signoff/eisvogel.toml rf --corner ss_cold`; -10.66 dB at ff_hot). In the 20-sample trim bench on
commit e1b5134 (the 26/52 pair) the fixed branches spread by sigma 11.2 uA: M2 7.0, lna_buf's sink 4.9 and the rest
2.0 uA, with lna_buf and the rest correlated by 0.83. The common part is lna_bias's large mirror
reference, whose error moves both 90 uA legs, M2 and the sink together. The pair spreads by 14.8 uA,
more than the fixed branches, because the trim extrapolates log(IDD) beyond code 12, where the fixed
1.25 mA makes it flatter than the pair's own log, and it picks too high a code.

trim_reach_mismatch stays missed, with 2 of 20 samples ending at code 15 with trim_reached = 0, and
stands in signoff/pending with its three records ("trim_reach_mismatch, attempt 1: M2's mirror
degenerated", "attempt 2: the pair's share raised with a wider pair" and "attempt 3: a pair wide
enough for a nominal code of 12"). Both samples draw more than 1.40 mA at code 15, so the miss is the
trim's extrapolation and not the current. What remains is lna_bias's common reference error, about
a third of the fixed branches' spread, which needs a larger reference mirror than the cell holds now.

### Crossings

`make crossings` on commit 619d846 (rf at the crossings without its mismatch samples, since those
would be 20 runs a crossing; trim with its 20 samples) gave the trim window held in every sample at
every crossing: 1.279 to 1.323 mA at the ss process with res and cap low and 1.473 to 1.511 mA at the
ff process with res and cap high, where commit d7b9ace had 5 and 3 of 20 samples outside. The fixed
branches' smaller spread did that. S11 at the ss crossing with res and cap low moved from -7.79 to
-7.15 dB with Lg at 10.6 nH, while the ff crossing with res and cap high now holds at -8.93 dB, so
crossing_s11 stays pending with the gain-control work, which must hold -8 dB there in every setting.
The noise figure still misses at the three ss crossings (5.48, 6.79 and 5.77 dB), as at ss_cold.
The 100 us supply ramp with en tied high overshoots by 18.4 to 59.5 mV at code 0 at the crossings.

### Open points

- trim_reach_mismatch is met since the current floor (section "The pair's current floor"). The fixed
  branches' spread is unchanged, a third of it lna_bias's common reference error.
- S11 at ss_cold had 0.39 dB of margin with Lg at 10.6 nH. With the current floor it has 3.8 dB, and
  every crossing holds -8 dB (section "The pair's current floor").
- M2's source bypass lowered K at ff_hot from about 34 to 28.7.
- lna_gm2's follower wakes M2's gate from vss in about 7 us at ss_cold, inside the p-well's wake
  time. A standby that keeps the p-well must hold or restore that gate faster.

### The core re-placed

The new lna_gm2 is 97 by 110 um against 67 by 42 um. Its source bypass hangs 68 um below the mirror
row, and its follower block sits left of the ring, which the core mirrors to the right. The RF row
therefore stands 12 um above the tracks over the rails instead of 2 um, lna_buf moved right of the
follower block, and the core grew from 258 by 349 um to 281 by 359 um. lna_gm2's vdd and ib now drop
beside the bypass on m4, and its vss comes from the bypass's bottom-plate sheet. The first drawing
failed DRC twice, on an m3 pad under ib's stacked vias (met3.6) and on two via4 on the vdd rail
0.3 um apart (via4.2), where lna_buf's vdd drop landed next to the channel's. `make wiring` on the
re-placed layout then moved the tank's wire load from 2.6 to 5.2 fF, since the tank now runs over the
follower block to lna_buf, and the output's from 1.9 to 1.0 fF. With it the chain's gain peaks at
2.450 GHz at tt (wide sweep of the signoff run on commit 619d846), so Ld stays at 8.6 nH.

### The abstract and entering power-down

Magic's `lef write -hide` still gave each pin its whole straight run on its own layer (78 um for
rfin), and obstructed each layer only as far as its own paint, which left met4 open over fbb_amp.
`-pinonly` cuts each pin to its label, and the cell's OBS_BBOX property spreads the obstruction over
the whole cell on every metal. vdd and vss are labelled at both ends of their rails only. The LEF fell
from 11,092 lines (493 kB) to 193 lines (4.5 kB).

The wake bench gained en falling from the settled macro at codes 0 and 15. With the default
trapezoidal integration the supply current alternated in sign from one step to the next after the
edge, by about 1 uA at ss_cold, so ss_cold at code 15 never read under 1 uA and tt read 1.84 us. The
case now runs in Gear, where the decay is smooth and matches the trapezoidal run's average. The post
script also checks that the macro had settled before the edge and that the pins spell the code.

## The core drawn

layout/eisvogel_core.tcl places the seven drawn leaves as subcells and joins them with straight
metal. The RF row runs along the top edge, so that rfdc, gate, stage1, inter and tank leave the core
beside their leaves, and the bias leaves sit below the met5 supply rails with fbb_amp on its side at
the foot. The core is 258 by 349 um, or 90042 um2 against the leaves' 61612 um2, and extracts to
1165 devices with 5926 fF of wiring (`signoff run signoff/eisvogel_core.toml` on commit 6bdc1e6,
DRC clean and LVS matched).

### One schematic for the drawn core and the chain

The drawn cell's LVS schematic may hold no ideal element, while the chain, which still simulates
leaves one by one, needs the core's wiring as capacitors on nets inside the core. We therefore put
one instance of `eisvogel_wiring` inside `eisvogel_core_open`, on every net between leaves and every
pin. The core's configuration takes it from ip/eisvogel_wiring_drawn.spice, where it is empty
(its wiring is the layout's metal), and the chain's configuration includes ip/eisvogel_wiring.spice
through its [spice] section, where it carries the wire loads. `eisvogel` is the closed core with the
inductors in both configurations, and `eisvogel_open` is the open core with them for the loop bench.

In the core's runs the netlist defines the extracted `eisvogel_core`, and ip/eisvogel.spice defines
its schematic too. ngspice keeps the first definition and only warns about the second, so
eisvogel/spice.py writes the top into the command benches' decks without the subcircuits that the
netlist already holds.

### Wire loads from the core's extraction

`make wiring RUN="the layout of commit 2a56e0c"` extracted the core and the leaves and wrote
ip/eisvogel_wiring.spice. Each load is the net's capacitance in the core's extraction, to the rails
and every other net, less what the extracted rf_dcblock, lna_in, lna_gm2 and lna_buf already carry on
it in the chain. fbb_amp's inverting input keeps its own extracted capacitance (125.9 fF), and pw
the rest, because the loop bench opens the follower there.

| net | before (leaves' own extractions) | from the core | what it holds |
|---|---|---|---|
| gate, stage1, inter, tank | none | 1.48, 2.10, 0.16, 2.61 fF | the minimum-width routes to the pins |
| rfin, rfdc, out | none | 0.43, 0.28, 1.92 fF | the same |
| pw, inn | 106, 19 fF | 295.7, 125.9 fF | fbb_amp's trunks, the feedback jumper and the run to lna_in |
| tap | 5 fF | 27.6 fF | the run from fbb_dac to fbb_amp |
| ib_gm2, ib_buf | 454, 446 fF | 491.5, 490.3 fF | lna_bias's 20 um finger drains and the runs up to the RF row |
| ib_dac, ib_amp | 54, 101 fF | 65.3, 148.2 fF | the same for the 10 uA legs |
| iref, en | 137, 140 fF | 146.2, 206.3 fF | the pins' runs; en reaches three leaves |
| b3, b2, b1, b0 | 3, 3, 4, 6 fF | 8.3, 8.9, 9.9, 11.6 fF | the runs to the right edge |

The old loads of the bias leaves left out their couplings to their own signal nodes, and the new
ones count every coupling as a load to ground. That is why pw and inn rose most. Counting it so is
the heavier load for settling and for the follower's loop.

The RF routes came out far below the 10 fF at the gate that would take the whole S11 margin
(design review, finding X3), because the pins sit at the leaves' own trunks. With the new loads and
Ld still at 8.5 nH, hand runs of `signoff sim signoff/eisvogel.toml BENCH --corner tt` on the tree
of commit 2a56e0c plus the generated file moved gain from 34.43 to 34.42 dB, nf from 4.817 to
4.840 dB, S11 from -10.27 to -10.17 dB, the follower's phase margin from 73.70 to 73.41 deg and its
UGF from 0.6071 to 0.6065 MHz. wake_us (10.16 us) and startup (10.77 us) did not move in their printed
digits.

### Ld retuned

The tank route is 2.6 fF, not the 15 fF that Ld had been centred on. With 8.5 nH the chain's gain
peaked at 2.460 GHz at tt and varied by 1.10 dB over 2.40 to 2.48 GHz. Two hand runs of the rf
bench at tt on the same tree (peak and spread read from the .ac sweep of 2.38 to 2.50 GHz in 2 MHz
steps) gave:

| Ld | peak | spread in band | gain | nf | S11 |
|---|---|---|---|---|---|
| 8.5 nH | 2.460 GHz | 1.10 dB | 34.42 dB | 4.840 dB | -10.17 dB |
| 8.7 nH | 2.432 GHz | 0.75 dB | 34.54 dB | 4.841 dB | -10.30 dB |
| 8.6 nH | 2.446 GHz | 0.68 dB | 34.55 dB | 4.840 dB | -10.23 dB |

Ld is 8.6 nH from commit 6bdc1e6 on. In the signoff run of that commit S11 at ff_hot moved from
-9.16 to -8.91 dB against the CI run of commit 1555854, and gain at ss_cold from 24.47 to 23.66 dB,
because the tank now sits lower at both ends of the spread. Every row that was met is still met.

### The core against the chain

The core's configuration simulates the whole extracted core with the inductors in the bench, and
the rf bench finds the pair's, M2's and the sink's devices in it by model and by the flattened
names of the nets on their gate and drain (design review, finding X4). In the two runs on commit
6bdc1e6 the core and the chain agree within 0.02 dB in gain, 0.002 dB in nf and 0.02 dB in S11:

| figure | chain tt | core tt | chain ss_cold | core ss_cold | chain ff_hot | core ff_hot |
|---|---|---|---|---|---|---|
| gain (dB) | 34.55 | 34.57 | 23.66 | 23.68 | 39.81 | 39.83 |
| nf (dB) | 4.840 | 4.839 | 6.884 | 6.882 | 3.504 | 3.503 |
| s11 (dB) | -10.23 | -10.22 | -8.94 | -8.94 | -8.91 | -8.89 |
| k_min | 98.6 | 98.5 | 295.2 | 295.0 | 33.7 | 33.6 |
| delta_max | 0.724 | 0.727 | 0.730 | 0.733 | 0.723 | 0.725 |

So the chain with its generated wire loads stands for the drawn core, and the chain's other rows,
which the core's configuration does not repeat, see the same wiring. The core's spec group took 84 s
for its three corners, with one rf run a corner.

### Failures and fixes

- Magic wrote the core's FIXED_BBOX at twice its size, so the first LEF was 516 by 698 um. The
  script sets no FIXED_BBOX, and the LEF takes the layout's own bounding box.
- The LEF listed each pin's whole net, down to li1 inside the leaves, so it was about 490 kB.
  signoff's LEF check passed it (every piece of metal under a PIN or an OBS). It is now an abstract
  (section "The abstract and entering power-down").

### Open points

- The wire loads count couplings between nets as loads to ground. No run compared them with the
  couplings left in place.
- crossing_s11 was not run again on commit 6bdc1e6. At the locked corners S11 at ff_hot now has
  0.91 dB of margin against 1.16 dB before.
- The core leaves about a third of its area empty, mostly beside lna_bias and in fbb_amp's rows.

## Every leaf drawn

lna_buf, rf_dcblock, lna_bias, fbb_dac and fbb_amp now have layout scripts too, and each leaf is
signed off alone in signoff/CELL.toml. The chain simulates the four RF leaves (lna_in, lna_gm2,
lna_buf, rf_dcblock) from their extractions. lna_bias, fbb_dac and fbb_amp stay schematics there,
with the capacitance of their port nets from their own extractions as wire loads in the top. Unless
said otherwise, the figures below come from the CI run of commit 1555854 (`bash .ci/run` in a clean
clone, shared folder beside it, empty HOME). The device counts are the extracted netlists that
`signoff extract signoff/CELL.toml` writes for the same layouts.

### The leaves alone

| cell | extracted devices | area | own row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| lna_buf | 39 | 1003 um2 | buf_gain, in to out into 200 fF at 2.44 GHz (dB) | >= -4.5 | -3.27 | -3.39 | -3.31 |
| rf_dcblock | 6 | 3983 um2 | dcblock_cs, series capacitance at 2.44 GHz (pF) | 5.0 to 7.7 | 6.46 | 7.22 | 5.73 |
| lna_bias | 470 | 21190 um2 | bias_current_error, worst of the four outputs in their chain loads (%) | <= 5 | 1.58 | 4.85 | 3.62 |
| fbb_dac | 56 | 1122 um2 | dac_step, least rise between codes (mV) | >= 12 | 25.04 | 27.71 | 22.21 |
| fbb_amp | 431 | 23988 um2 | follower_error, worst abs(out - inp) at the 16 taps (mV) | <= 2 | 0.64 | 0.50 | 0.95 |

The limits come from what the chain needs. The buffer's budget is -3 to -4.5 dB into 200 fF. Lg is
centred with the DC block's schematic reactance (9.4 ohm at ss_cold to 12.0 ohm at ff_hot), and the
drawn block may move it by about 1 ohm, a third of the 10 fF at the gate that takes the whole S11
margin (design review, finding X3). lna_bias's error passes one to one into M2's current, the sink
and the DAC's taps, whose non-pair current the plan holds within 5%. The DAC and follower rows repeat
the chain's own rows on the leaf alone.

lna_bias's row has little margin at ss_cold (4.85%). It comes from the circuit and not the layout
(1.58% at tt on both, `signoff sim signoff/lna_bias.toml mirror --corner tt --schematic`). At ss_cold
the nfet sinks run at about 0.20 V of V_DS against the diode's 0.46 V (about -1.9%), and the pfet
outputs at 0.31 V of V_SD against the reference's 0.50 V (about -2.9%).

### What the drawing changed in the schematics

- lna_bias's pfets went from 5 um to 20 um fingers at the same total widths (XMPG and XMPB 576 to
  144 fingers, XMPQ 128 to 32, the small mirror 64 to 16). Hand runs of the chain's schematic at code
  8 before and after moved the four outputs by -0.16 to -0.39% over the corners, and idd_off at
  ff_hot from 33.44 to 33.48 nA (`signoff sim signoff/eisvogel.toml idd_off --corner ff_hot`).
- fbb_amp's RI is eight segments of 25 um, CI four units of 24.91 um and CC two of 30 by 18.05 um,
  because the kit's MIM generator stops at 30 um a side. XMN5 has 30 fingers of 20 um, and XMPB,
  XMPU and XMPT have 8 um fingers, so the mirror ratios hold. The input pair keeps its 5 um fingers
  (see the failures under Layout). On the chain at tt (`signoff sim signoff/eisvogel.toml loop` and
  `amp_dc`, before and after) the UGF moved from 0.6112 to 0.6072 MHz, the phase margin from 73.52
  to 73.79 degrees and the follower error from 0.541 to 0.532 mV.
- lna_buf's junction areas are the drawn ones, which lowered its schematic gain from -2.93, -3.05
  and -2.96 dB to -3.08, -3.22 and -3.10 dB (tt, ss_cold, ff_hot, `signoff sim
  signoff/lna_buf.toml gain --schematic`).
- fbb_dac has a dummy segment on vss at each end of the string, and each pass-gate pair shares its
  output diffusion, as drawn.
- rf_dcblock moved into its own file. It measures 6.16 pF on the schematic at tt (`signoff sim
  signoff/rf_dcblock.toml cs --corner tt --schematic`), not the 6.3 pF that the top's comment gave.

### What extraction of lna_buf and rf_dcblock moved in the chain

The same commit was run with lna_buf and rf_dcblock on their schematics and the top's former
estimates on their nets (rfin 70 fF, rfdc 10 fF, tank 15 fF, out 10 fF): `signoff run
signoff/eisvogel.toml --only spec` on a clone of commit 8e99d9a with those two cells' layout keys
removed and the four loads put back. Commit 1555854 differs from it only in the loop bench's
solver and the phase margin's checks.

| row | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain (dB) | 34.42 to 34.43 | 23.60 to 24.47 | 39.90 to 39.03 |
| nf (dB) | 4.813 to 4.817 | 6.856 to 6.832 | 3.485 to 3.493 |
| s11 (dB) | -10.60 to -10.27 | -8.78 to -8.88 | -9.21 to -9.16 |
| k_min | 104 to 88 | 314 to 265 | 35.7 to 30.8 |
| delta_max | 0.693 to 0.723 | 0.694 to 0.728 | 0.697 to 0.722 |
| function, tone gain (dB) | 32.13 to 31.99 | 23.33 to 24.10 | 34.89 to 34.42 |
| idd_trim (mA) | 1.401 to 1.401 | 1.329 to 1.328 | 1.489 to 1.490 |
| iip3_corners (dBm) | -34.54 to -34.93 | -26.96 to -27.77 | -37.84 to -37.70 |
| p1db_corners (dBm) | -43.50 to -43.71 | -34.88 to -36.02 | -47.23 to -46.72 |
| model_gain (dB) | 0.123 to 0.155 | 0.092 to 0.099 | 0.109 to 0.121 |
| noise_after_pair | 0.514 to 0.512 | 3.59 to 3.56 | 0.221 to 0.221 |
| in_cin (pF) | 0.449 to 0.450 | 0.407 to 0.406 | 0.490 to 0.491 |

The drawn buffer adds about 6 fF at the tank against its schematic (49.3 against 43.3 fF at tt,
`signoff sim signoff/lna_buf.toml gain --corner tt` and with `--schematic`), less than the 15 fF
estimate that it replaces, so the tank's centre rose a little. That costs gain at ff_hot and gives
it at ss_cold, where the tank sat on opposite sides of 2.44 GHz. The drawn DC block is 0.3 pF larger
than its schematic, of which 0.299 pF is Magic's metal4 over metal3 inside the MIM units (below), so
its reactance is about 0.5 ohm lower and S11 at tt moved by 0.33 dB. Every row that was met is still
met at every corner. The rows of the body-bias path (follower_error, dac_step, opamp_pm, startup,
wake_us, idd_off) moved by less than their printed digits or by picoamperes, apart from opamp_ugf
at ff_hot, which the broken solve of the loop bench showed as 0.909 MHz before it was mended.

### Run time

lna_bias and fbb_amp extract to 470 and 431 devices, so the chain keeps them as schematics (design
review, finding X2). With lna_buf and rf_dcblock extracted, one trim run at tt took 30.3 s against
26.0 s before (commit b765595, lna_in and lna_gm2 extracted), and one iip3 run at tt 60.4 s against
62.7 s. These are medians of three paired whole-process runs of `signoff sim signoff/eisvogel.toml
trim --corner tt` and `iip3 --corner tt` on both commits, taken in turn on this machine (ratios 1.15
and 1.01). The whole of CI, with the seven configurations, took 7.1 minutes in the CI run of
commit 1555854, against 5.3 minutes for the two drawn leaves in the CI run of commit d7b9ace.

### Open points

- Magic adds 84 aF/um2 of metal4 over metal3 between the plates of every MIM unit, on top of the
  kit's MIM model, because the kit's extraction rules do not let the capm layer shield the two
  metals. That is about 45 fF a 22.5 um unit, 0.299 pF (4.6%) in rf_dcblock, about 69 fF on
  lna_gm2's Cc and 18 fF on Ct. The capm plate sits on the top plate's potential, so we expect it to
  be counted twice, but no measurement or field solution was run. Every row is met with it, and it
  is listed in signoff/pending.
- lna_bias leaves about 28% of its area empty beside the small devices, and fbb_amp's MIM units sit
  in a column of their own rather than over the devices. Both can shrink when the core is placed.
- The nets between leaves carried no wiring at this stage. The core's extraction gave it (section
  The core drawn).
- The tank now peaks at 2.48 GHz at tt against 2.45 GHz with the 15 fF estimate, so the gain varies
  by 1.30 dB across the band at tt (0.60 dB before) and falls 5.1 dB below the peak at one band edge
  at ff_hot (4.1 dB before), from the rf benches' wide sweeps of the two runs above. Ld stays at
  8.5 nH until the core's extraction gives the tank's wiring between lna_gm2, lna_buf and Ld's pin.
  It became 8.6 nH once it did (section The core drawn).
- The model's trim yield at ff_hot is 97% in this run against 77.5% in the CI run of commit d7b9ace,
  and its spread of IDD at code 8 before trim fell from a sigma of 44 to 45 uA to 31 to 32 uA over
  the three processes.
  The run with lna_buf and rf_dcblock on their schematics gives 97% too, so the change came with the
  schematic changes above or the new wire loads. lna_bias's wider fingers are the likely cause,
  because the kit's mismatch model spreads narrow fingers more than one device of the same area (see
  the mismatch study in the record of attempt 2 at nf at ss_cold), but no run has isolated it.


## Power-down

The second revision adds the pin en (static CMOS, high for on), which the SoC holds low while the
main radio runs and until vdd is in range at power-up. Three cells use it, each with its own
inverter where it needs en's complement.

| cell | with en low |
|---|---|
| lna_in | a 250 um nfet_01v8 footer under MN1's sources is off, so the pair and Rf carry no current (MP1 pulls out and, through Rf, the gate to vdd) |
| lna_bias | a switch in the reference diode's drain opens, so iref draws nothing and rises to vdd; the sinks' gates are cut from the pin and held at vss, the pfet mirrors' gates at vdd, and ib_gm2 and ib_buf are pulled to vss |
| fbb_amp | the start-up hold is set, so the p-well is clamped to vss; the op-amp's pfet diode is pulled to vdd; the d1 pre-charge is opened, because a pre-charged d1 lets the input pair conduct |

When en rises, lna_bias's currents return within about 1.4 us (ss_cold), the bleed lets the hold
fall over a few us, the pre-charged d1 turns on the output nfet before the pull-up, and the p-well
rises from 0 V to the tap. A weak pull-up on the hold (a 0.42/20 pfet, 35 to 124 nA over the
corners) sets it again whenever ib is missing (these two figures from hand runs of lna_bias and
fbb_amp alone on their schematics while designing, on the cells of commit ff5a588, unchanged since), so a reference that drops out with en high cannot
lift the p-well past the tap when it returns (review finding X7).

### Footer cost

The footer sits in the stage that sets the noise, so it was sized by its drop alone and its cost
was measured on the chain with lna_in and lna_gm2 extracted (`signoff sim signoff/eisvogel.toml rf`
on the working tree of commit ff5a588, then the tt deck of that run folder rerun by hand with one
line, a 0 V source from the footer's drain net to vss, added to the extracted lna_in):

| footer | NF at tt | gain at tt | S11 at tt |
|---|---|---|---|
| 250 um, 4.8 ohm at ff_hot (kept) | 4.877 dB | 34.26 dB | -10.64 dB |
| shorted | 4.829 dB | 34.36 dB | -10.39 dB |

The footer costs 0.048 dB, inside the 0.05 dB allowed for it but more than the 0.02 dB that design
review finding X8 estimated. Its own noise is only about 0.006 of F. The larger part is its
impedance in MN1's source at 2.44 GHz, which lowers the chain's gain by 0.10 dB, so the stages
after the pair weigh more (F rises from 3.040 to 3.074). A decap does not help here, since even
10 pF is 6.5 ohm at 2.44 GHz beside the footer's 4.8 ohm, so none was added. Its drop is 0.73 mV at
tt (144.7 uA, code 11) and 3.92 mV at ff_hot's 0.82 mA (code 0), against the 5 mV allowed (operating
points by hand on the idd_off decks of the CI run of commit d7b9ace with en high, lna_in extracted). The rf bench
counts the footer's noise in the pair's part of F, because the extraction renumbers its devices.

### Power-down and wake-up figures

From the CI run of commit d7b9ace (lna_in and lna_gm2 extracted, the other leaves schematics), each
row at the trimmed code or at the codes that it names:

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| idd_off, from vdd and into iref, worst of codes 0 and 15 | at most 1 uA | 0.74 nA | 0.18 nA | 33.4 nA |
| wake_us, slowest of codes 0, 8 and 15, steady supply or after a 100 us ramp | at most 20 us | 10.03 us (code 0) | 11.13 us (code 15) | 9.03 us (code 0) |
| wake_pw_overshoot, after en rises and after a 100 us dropout of iref | at most 25 mV | 0.001 mV | 0.003 mV | 0.0004 mV |
| p1db_corners, input 1 dB compression point (stretch, shown) | none | -42.6 dBm | -34.4 dBm | -46.6 dBm |
| iip3_corners, code 8 (stretch, shown) | none | -34.2 dBm | -26.7 dBm | -37.7 dBm |

At ff_hot the off current is almost all at code 15, where the pfets of fbb_dac's four code
inverters, off with their pins high, leak 7.0 nA each (29.3 nA from vdd against 1.5 nA at code 0,
and 4.1 nA into iref at both codes; a hand operating point of the idd_off deck of that run at ff_hot
listing every device's current). Waking up after a 100 us ramp takes the same time as from a steady
supply within 0.07 us, since en is raised with vdd already in range.

With en low lna_bias alone draws 4.3 nA at ff_hot (0.11 nA from vdd and 4.15 nA into iref, most of
it the off leakage of its two low-threshold switches), and the 2880 um pfet outputs leak only about
15 pA each at L = 0.5, far less than the review feared. fbb_amp draws 0.09 nA (hand runs of lna_bias
alone and of the idd_off decks with fbb_amp's pins moved onto their own sources, schematic, on the
cells of commit ff5a588, unchanged since).

The wake bench drops the reference for 100 us. The weak pull-up needs about 100 us to bring the hold
to the rail at ss_cold, so shorter dropouts re-arm it only partly. The iref case of the wake deck was
rerun by hand with dropouts of 10, 20 and 50 us, on the wake run folders of the CI run of commit
3c725d5 (lna_in and lna_gm2 extracted) with the code pins mended as in the last failure under
Benches and measurement. The p-well's peak above its final value after the reference returns:

| dropout | code | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 10 us | 0 | 16.4 mV | 9.1 mV | 0.02 mV |
| 10 us | 8 | 9.9 mV | below 0.01 mV | 0.03 mV |
| 20 us | 0 | 1.3 mV | 11.7 mV | 0.02 mV |
| 20 us | 8 | 0.02 mV | below 0.01 mV | 0.03 mV |
| 50 us | 0 and 8 | 0.02 mV at most | below 0.01 mV | 0.03 mV at most |

Code 15 stayed below 0.03 mV at every length and corner, so every case stays inside 25 mV. A first
set of these runs, on the schematic before the pins were mended, gave the same figures at code 0.

en tied high on a slow supply ramp is not supported, because the hold's supply-slope lift needs a
ramp faster than about 4 us (review finding X6). `signoff sim signoff/crossings/eisvogel.toml
startup_slow` on commit ff5a588 at the three corners and the five crossings, with lna_in and
lna_gm2 extracted, gives an overshoot of 19.6 to 64.7 mV at code 0 (peak 0.049 to 0.089 V) and under
0.1 mV at codes 8 and 15. The new hold lowered it from the 58 to 157 mV of the previous one
(make crossings on commit 2a693de). It stays listed as crossing_slow_ramp.

### Compression

The p1db bench steps a 2.44 GHz tone from -64 to -28 dBm in 2 dB steps within one transient at the
trimmed code, 40 ns for the first step and 15 ns for each one after, and measures each step over its
last 20 periods. A step of 15 ns is short against the bias networks' time constants (about 100 ns
at M2's gate), so the stepped levels were checked against long single tones. On the schematic at
tt (code 11, `signoff sim signoff/eisvogel.toml p1db --corner tt --schematic` on the working tree
of commit ff5a588, then that run folder's deck rerun by hand with a constant tone for 200 ns), the
gain of a steady tone at -42 dBm settles to 32.894 dB against 32.875 dB in the stepped run, and at
-38 dBm to 31.353 against 31.334 dB, so the short steps read the compression within 0.02 dB. That run
gave P1dB = -41.2 dBm. The output then swings about 118 mV, close to the 137 mV by which the
buffer's 0.42 mA sink can pull the 200 fF load down at 2.44 GHz, so the sink sets the compression,
as the plan expected. With lna_in and lna_gm2 extracted (CI run of commit d7b9ace) P1dB is -42.6 dBm
at tt, -34.4 dBm at ss_cold and -46.6 dBm at ff_hot, 7.7 to 8.9 dB below IIP3 (taken at code 8). The
output then swings about 108, 84 and 131 mV (the source's half EMF at P1dB times the small-signal
gain less 1 dB). Compression is set at the output, so the corner with the most gain compresses first.

## Revision after the first cut

The revision adds the interstage inductor L3 between the pair's drain and lna_gm2, shrinks the pair
to 120 and 240 um with a 20 kohm Rf, gives the mirrors of lna_gm2 and lna_buf 90 uA diode legs with
replica cascodes, adds a start-up hold to fbb_amp, and draws lna_in and lna_gm2. The rf bench now
prints each block's part of the noise factor, so every run shows where the noise comes from.

### Schematic at the corners

With the chain tuned on its schematic (Lg 10.8 nH, L3 23 nH), `signoff sim signoff/eisvogel.toml rf`
on commit 20c1bc0 gave:

| corner | code | pair current | gain | NF | S11 | C_in |
|---|---|---|---|---|---|---|
| tt | 9 | 131 uA | 33.3 dB | 4.89 dB | -10.5 dB | 0.40 pF |
| ss_cold | 15 | 20.5 uA | 23.0 dB | 7.14 dB | -8.38 dB | 0.37 pF |
| ff_hot | 0 | 830 uA | 40.5 dB | 3.38 dB | -8.94 dB | 0.44 pF |

So on the schematic nf was met at tt and ff_hot and s11 at every corner. The floor at tt is about
4.9 dB. With the pair's size near its optimum, the pair (about 1.05 of F) and Lg's loss (0.4) are
fixed by the Q of 8 and the trimmed current at mid-scale, and what follows the pair adds about 0.4.

### What extraction moved

This table is for the circuit before the DC block moved ahead of Lg. The section "nf at tt: the DC
block moved ahead of Lg and M2 narrowed" below gives the same comparison for the present circuit.

The same circuit (Lg 9.4 nH, L3 18 nH) on the schematic (`signoff sim signoff/eisvogel.toml rf
--schematic` on commit ce32943) and with lna_in and lna_gm2 extracted (the CI run of commit 65f4d25):

| corner | NF | S11 | C_in | stage-1 gain | pair's part of F | lna_gm2's part of F |
|---|---|---|---|---|---|---|
| tt | 4.87 to 5.62 dB | -7.32 to -8.45 dB | 0.381 to 0.458 pF | 3.4 to 2.1 dB | 1.03 to 1.21 | 0.48 to 0.79 |
| ss_cold | 7.82 to 8.82 dB | -4.19 to -6.97 dB | 0.349 to 0.426 pF | -5.2 to -5.9 dB | 0.98 to 0.88 | 2.88 to 4.11 |
| ff_hot | 3.09 to 3.41 dB | -17.3 to -8.05 dB | 0.421 to 0.499 pF | 14.8 to 13.2 dB | 0.48 to 0.60 | 0.06 to 0.09 |

The drawn cells add about 0.08 pF at the gate, of which about 44 fF is Cdc's bottom plate over the
substrate, and capacitance on the pair's drain and the interstage. The first lowers the match's
voltage step-up, so the pair's part of F grows, and the second lowers the stage-1 gain, so M2's
noise counts more. Lg and L3 were retuned for the extracted cells, which is why the schematic column
misses S11 at tt.

The drawn lna_gm2 also spreads M2's current more over the 20 mismatch samples: 0.50 to 0.71 mA in
the CI run, against 0.52 to 0.62 mA on the schematic of the same circuit (`signoff sim
signoff/eisvogel.toml trim --corner tt --schematic`). The trim absorbs it
(idd_trim_mismatch 1.361 to 1.485 mA), but 9 of the 20 samples trim to an end code. A check of four
separate 1 um fingers showed independent mismatch draws, so the cause was not found then. The
mismatch study in the record of attempt 2 at nf at ss_cold shows that the kit's mismatch model
spreads separate 1 um fingers more than one device of the same area.

### Noise figure and match: attempts

nf at ss_cold has its own records, one attempt each, named in the locked nf row and in the
noise_after_pair row: "nf at ss_cold, attempt 1: L3 toward its series resonance", "attempt 2: the DC
block ahead of Lg and a narrower M2" and "attempt 3: MP1's n-well forward biased as well". The
first holds the analysis of the stage-1 transimpedance that Q = 8 inductors
allow at ss_cold's pair current.

nf at tt and s11, with lna_in and lna_gm2 extracted, `signoff sim signoff/eisvogel.toml rf`:

| attempt | change | tt NF / S11 | ss_cold NF / S11 | ff_hot NF / S11 |
|---|---|---|---|---|
| 1 | Lg and L3 retuned for the first drawn cells (commit 94d9e27): Lg 8.7 nH, L3 21 nH | 5.62 / -7.38 dB | 8.72 / -6.07 dB | 3.34 / -6.28 dB |
| 2 | the wiring parasitics cut (commit a0213c0): out 87 to 33 fF, cas to out 33 to 12 fF, Cc's bottom plate moved to the interstage side; Lg 9.2 nH, L3 20 nH | 5.45 / -8.03 dB | 8.46 / -6.62 dB | 3.34 / -7.13 dB |
| 3 | Rf 10 kohm to lower the input resistance (not kept) | 5.59 / -8.49 dB | 8.59 / -6.81 dB | 3.44 / -7.73 dB |
| kept | Rf 20 kohm, Lg 9.4 nH, L3 18 nH (commit bf99fe5) | 5.62 / -8.45 dB | 8.82 / -6.97 dB | 3.41 / -8.05 dB |

At tt the schematic of the same circuit reaches 4.87 dB, and the drawn cells cost about 0.75 dB
(the bottom plate of the on-chip DC block at the gate and the interstage wiring), which no retune
recovers. To see which wiring capacitance costs the most, the tt deck of `signoff sim
signoff/eisvogel.toml rf --corner tt` on commit 1e5ae01 (the circuit of the CI run) was run again by
hand in ngspice with groups of the extracted cells' wire capacitors left out and nothing retuned:

| left out | NF at tt |
|---|---|
| nothing | 5.62 dB |
| the gate's 65 fF to vdd and vss, most of it Cdc's bottom plate | 5.16 dB |
| the pair's drain, 33 fF | 5.52 dB |
| lna_gm2's cascode node, 68 fF | 5.55 dB |
| every wire capacitor of lna_gm2 | 5.45 dB |
| every wire capacitor of both cells | 4.80 dB |

So even a drawn core without wiring capacitance would meet nf at tt by only 0.2 dB. The gate's
bottom plate is the largest single part, and the pair's own noise (1.0 of F with every wire
capacitor gone) and Lg's loss (0.37) leave little room with the pair at 131 uA. For S11 the
gate's capacitance spreads by about 8% either side of tt over the corners while the input resistance
at ss_cold is about 8.5 kohm, so the reactance alone moves S11 past -8 dB at one end. Lowering Rf
helps S11 at ss_cold only a little, because the input resistance there is not set by Rf alone, and
costs noise at tt. Both rows stayed in signoff/pending with these figures until the change of the
next section met nf at tt and s11 at every corner. nf at ss_cold stays pending with its three
records.

### nf at tt: the DC block moved ahead of Lg and M2 narrowed

The change is recorded whole, with the hand runs that chose it, the mismatch study of the narrower
M2 and the Lg sweep, as attempt 2 at nf at ss_cold ("nf at ss_cold, attempt 2: the DC block ahead of
Lg and a narrower M2"). In short, the DC block moved out of lna_in into the top ahead of Lg, with
its bottom plates on rfin, M2 became 19 fingers of 3 um with a diode of 3, Rf moved to a 0.35 um
body, L3 went to 30 nH and Lg to 10.8 nH (commit 2a693de). The 3 um fingers also match better than
the old 1 um ones in the kit's mismatch model (6.7% against 8.6% sigma of M2's current over 60
seeds, by hand on the extracted cell).
Lg at 10.8 nH centres the match between ss_cold and ff_hot, so s11 is met at every corner, and nf
keeps 0.18 dB of margin at tt. The CI run named in the README gives at tt F = 3.03, of which the
source gives 1, the pair 1.02, Lg's loss 0.43, Rf 0.05, L3 0.15, lna_gm2 0.34, Ld and lna_buf 0.04,
with the stage-1 gain to lna_gm2's input at +7.3 dB (it was +2.1 dB).

What extraction moves now, from `signoff sim signoff/eisvogel.toml rf --schematic` at each corner on
the tree of commit e4848c2 against the CI run:

| corner | NF, schematic / extracted | S11, schematic / extracted | C_in, schematic / extracted | stage-1 gain, schematic / extracted |
|---|---|---|---|---|
| tt | 4.50 / 4.82 dB | -16.60 / -10.40 dB | 0.414 / 0.449 pF | 7.9 / 7.3 dB |
| ss_cold | 6.47 / 6.78 dB | -6.97 / -8.68 dB | 0.375 / 0.407 pF | -1.7 / -1.8 dB |
| ff_hot | 3.30 / 3.43 dB | -11.16 / -8.65 dB | 0.478 / 0.498 pF | 18.7 / 18.2 dB |

Lg is tuned for the extracted cells, which is why the schematic column misses S11 at ss_cold.

The change costs three things, all read from the CI runs of commits 65f4d25 and cef48ba with lna_in
and lna_gm2 extracted. IIP3 at tt and code 8 fell from -30.5 to -34.3 dBm, because the stage-1 gain
rose by 5 dB. At ss_cold the gate's conductance is now slightly negative (Rin about
-50 kohm, -20 uS against the 2.4 mS that the source presents there through Lg), while K stays above
300 over 0.1 to 10 GHz. The tt trim sits at code 11, three codes above mid-scale (code 8 gives
1.377 mA, 1.6% under the target). The design review records the change and these findings (W1 to
W6). nf at ss_cold is still 6.78 dB and stays in signoff/pending with the analysis above.

### Crossings

`make crossings` on commit 2a693de (the circuit of the CI run of commit cef48ba, before the power-down
footer) ran in_op
(schematic), amp_dc, loop, startup, startup_slow, trim (with 20 samples), rf and quiet at five
crossings, with lna_in and lna_gm2 extracted, and the trim's 20 samples once more at the ff process.
The corners are in signoff/crossings/eisvogel.toml.

| crossing | what missed | what held |
|---|---|---|
| ss, 1.26 V, 0 C, res and cap high | nf 5.55 dB, noise_after_pair 1.01, idd_trim_mismatch at the ss process: 1 of 20 samples below 1.26 mA (1.252 mA) | s11 -10.42 dB, idd_trim 1.333 mA, loop 75.7 deg, startup 11.1 us |
| ff, 1.14 V, 70 C, res and cap low | idd_trim_mismatch at the ff process: 2 of 20 samples above 1.54 mA (up to 1.571 mA) | nf 4.20 dB, s11 -9.81 dB, follower error 1.21 mV, loop 71.1 deg |
| ss, 1.14 V, 0 C, res and cap low | nf 6.93 dB, s11 -7.57 dB, noise_after_pair 4.54, idd_trim_mismatch 4 of 20 below 1.26 mA (down to 1.211 mA) | idd_trim 1.291 mA, DAC step 20.5 mV, startup 8.2 us |
| ff, 1.26 V, 70 C, res and cap high | s11 -7.70 dB, idd_trim_mismatch 5 of 20 above 1.54 mA (up to 1.602 mA) | nf 3.41 dB, idd_trim 1.525 mA, tap 15 at 0.486 V held within 0.93 mV |
| ss, 1.14 V, 70 C, res high | nf 5.67 dB, idd_trim_mismatch at the ss process: 1 of 20 below 1.26 mA | s11 -11.03 dB, noise_after_pair 0.76, follower error 0.67 mV, loop 73.6 deg, startup 11.5 us |
| 100 us supply ramp, every corner | the p-well overshoots its final value by 58 to 157 mV at code 0 (peak 0.18 V) | codes 8 and 15 (below 11 mV) |

The nf misses at ss are the ones analysed above. S11 misses at the two crossings where res and cap
sit opposite to the process (ss with them low, ff with them high), because the match is centred on
the locked corners, where they move together. The trim's current window is the tightest of the rest.
At the ff process the pair's current at code 0 sits near the top of the window, and with res high
lna_bias's 90 uA legs rise about 2.4%, because its references' V_SD is set by a resistor. The smaller
M2 draws a little less than before, which moved the ff samples down (2 of 20 above the window where
8 of 20 were on commit 51aea93) and the ss samples toward the lower edge. Both are listed in
signoff/pending. The slow ramp misses because the start-up hold is lifted by the ramp's slope, which
a 100 us ramp does not give. The overshoot stays far below the body junction's turn-on, and it is
listed too.

The trim with 20 samples ran again on commit d7b9ace, the circuit with power-down, with lna_in and
lna_gm2 extracted (`signoff sim signoff/crossings/eisvogel.toml trim --corner C -j 3` at ff_hot_lo,
ff_hot_rchigh, ss_cold_hi and ss_cold_rclow, and `signoff sim signoff/eisvogel.toml trim --corner
ff_hot --samples 20 -j 3` and the same at ss_cold). The trim runs at 1.2 V and 27 C, so only the
process and the passives set it:

| process, res and cap | samples outside 1.26 to 1.54 mA | current after trim |
|---|---|---|
| ff, low (ff_hot and ff_hot_lo) | none of 20 | 1.431 to 1.529 mA |
| ff, high (ff_hot_rchigh) | 3 of 20 above | 1.461 to 1.560 mA |
| ss, high (ss_cold and ss_cold_hi) | none of 20 | 1.274 to 1.368 mA |
| ss, low (ss_cold_rclow) | 5 of 20 below | 1.234 to 1.326 mA |

Where res and cap move with the process the samples now stay inside the window, and where they sit
opposite to it the misses remain, so crossing_trim_window stays listed with these figures. rf ran
again at the two crossings that missed S11 (`signoff sim signoff/crossings/eisvogel.toml rf --corner
C` on commit d7b9ace): at ss, 1.14 V, 0 C with res and cap low S11 is -7.67 dB (NF 7.00 dB,
noise_after_pair 4.55), still a miss, and at ff, 1.26 V, 70 C with res and cap high it is -8.22 dB
(NF 3.47 dB), met now that the footer sits in MN1's source. The other crossings were not run again
on this commit.

### Sweeps

`make sweeps` runs what is too long for CI. It repeats the production trim over 150 mismatch
samples with each corner's process and passives (always at 1.2 V and 27 C), and then runs the
two-tone IIP3 bench at each corner at codes 0 and 15 and at that corner's trimmed code. The run
recorded here is `make sweeps` on commit 2a693de (the circuit of the CI run of commit cef48ba, before
the power-down footer),
with lna_in and lna_gm2 extracted as in CI. It took 1955 s of wall time (33 minutes), with
`make crossings` running beside it for its first part. Its logs and summary went to build/sweeps/ of
the tree it ran in, which is not committed.
The run before it, on commit bd35961 (the circuit before the DC block moved and M2 narrowed), is
given for comparison where it differs.

Each corner is one pipeline, the trim and then IIP3, and every `signoff sim` in it gets `-j 1`.
Without `-j`, `signoff sim signoff/eisvogel.toml trim --corner tt --samples 3` started four trim
processes at once (the nominal run and the three samples), as ps showed. The trim bench runs ngspice
as a shared library inside its Python process, so each of those processes is one simulation. With
`-j 1` ps showed exactly one trim process or one ngspice per pipeline, so the target never has more
than three simulations running. N was chosen from a timing run. The nominal run and two samples at
each corner, all three corners at once with `-j 1`, took 39 to 41 s, about 13 s per trim run, and
one IIP3 run took 107 s at tt, 124 s at ss_cold and 137 s at ff_hot. The tt pipeline is the longest
(N + 1 trim runs and three IIP3 runs), and N = 150 puts it near 40 minutes. In the run on commit
bd35961 a trim run took about 12.3 s, the trims ended after 31 minutes and the IIP3 runs after 36.

The trim, over 150 samples a corner (sigma is the sample standard deviation):

| process and passives | nominal code | IDD after trim | sigma | samples 1 to 20 | below 1.26 mA | above 1.54 mA | code | code sigma | at an end code |
|---|---|---|---|---|---|---|---|---|---|
| tt | 11 | 1.344 to 1.459 mA | 0.012 mA | 1.352 to 1.414 mA | 0 | 0 | 0 to 15 | 4.84 | 41 |
| ss, res and cap high (ss_cold) | 15 | 1.243 to 1.407 mA | 0.036 mA | 1.252 to 1.406 mA | 3 | 0 | 1 to 15 | 1.34 | 143 |
| ff, res and cap low (ff_hot) | 0 | 1.409 to 1.619 mA | 0.040 mA | 1.409 to 1.571 mA | 0 | 23 | 0 to 1 | 0.08 | 148 |

Every sample ran. Samples 1 to 20 are the same draws as CI's, and at tt they give CI's 1.352 to
1.414 mA again. The samples that leave the window are those with the largest error in M2's mirror.
Reading i_gm2_ma, idd_code0_ma and idd_code15_ma from the same logs, M2's current spreads from 0.48
to 0.69 mA at tt (sigma 0.039 mA, against 0.052 mA on commit bd35961), and about as much at ss and
ff, while codes 0 to 15 move the supply current by only 0.096 mA at tt, 0.050 mA at ss and 0.183 mA
at ff on average. At ss and ff the nominal trim already sits at an end code, so M2's error reaches
the supply current untrimmed. The 23 samples above the window at ff have M2 at 0.62 to 0.70 mA, the
3 below it at ss have M2 at 0.48 to 0.49 mA, and the supply current follows M2's current with a
correlation of 0.99 at ff and 0.98 at ss.

The IIP3 bench takes its code from `--at code=...`, and the p-well voltage in each run's log shows
that the requested code took effect. At ss_cold and ff_hot the trimmed code is an end code, so those
corners have two runs.

| corner | code | p-well at the start | IIP3 |
|---|---|---|---|
| tt | 0 | 0.026 V | -32.8 dBm |
| tt | 11 (trimmed) | 0.302 V | -34.9 dBm |
| tt | 15 | 0.402 V | -35.6 dBm |
| ss_cold | 0 | 0.027 V | -26.6 dBm |
| ss_cold | 15 (trimmed) | 0.431 V | -26.7 dBm |
| ff_hot | 0 (trimmed) | 0.024 V | -37.6 dBm |
| ff_hot | 15 | 0.369 V | -37.9 dBm |

The code moves IIP3 by 2.8 dB at tt and by less than 0.5 dB at ss_cold and ff_hot, and the CI run's
figures at code 8 fall within the span of the end codes at every corner. The higher stage-1 gain
of the present circuit costs up to 5.5 dB at tt, about 3 dB at ss_cold and less than 0.5 dB at
ff_hot against the run on commit bd35961, and the stretch row's -15 dBm at tt is missed at every
code by more than 17 dB.

For idd_trim_mismatch, which CI judges on 20 samples at tt, the 150 samples at tt all hold, with
about 0.08 mA of margin at either edge (it was 0.04 mA), and 41 of them trim to an end code. For
crossing_trim_window in signoff/pending the sweep confirms the miss with more samples, though
smaller than before. At the ff process 23 of 150 (15%) are above 1.54 mA, up to 1.619 mA (46 of 150
on commit bd35961), and at the ss process with res and cap high 3 of 150 are below 1.26 mA, down to
1.243 mA (6 of 150). That row stays open until M2's mirror spreads less or the trim reaches further.
The share inside the window on transistors (100%, 98% and 85% at tt, ss and ff) is close to the
model's trim yield over 200 draws (100%, 97% and 85.5%, section "Trim yield on the model"), which
rests on only 20 samples of the blocks.

## The model

eisvogel/model.py solves the chain as nodal equations at 2.44 GHz. Every block enters as the
two-port that its own simulation measured, so the model reads like the block diagram.

| element | from | enters the model as |
|---|---|---|
| lna_in | benches/model_in.sp at codes 0, 4, 8, 12 and 15, the p-well held at the follower's voltage for that code | Y matrix, short-circuit noise currents S1, S2 and their correlation, between gate and stage1 |
| pair and well current | benches/model_in_idle.sp, the same codes, a transient | log-linear in the code |
| lna_gm2, lna_buf | benches/model_stages.sp, fed the mirror currents that the legs deck measured | Y matrix and noise, between inter and tank, and tank and out |
| every other leg | benches/model_legs.sp at all 16 codes (lna_bias, fbb_dac, fbb_amp, lna_gm2 and lna_buf at DC) | supply current and p-well voltage against the code |
| the DC block, Lg, L3, Ld and the wire loads | read from ip/eisvogel.spice, the DC block and each inductor simulated alone for its impedance | series branches (the DC block from rfin to rfdc, Lg from rfdc to the gate), Ld to AC ground, shunt capacitors |

The gain is v(out) over half the source EMF. The noise factor adds each source's output density
through the same matrix, with the source at 290 K and the blocks at the corner's temperature. Between
the measured codes lna_in's admittances are interpolated linearly and its currents log-linearly.
The imaginary part of each block's noise correlation is not measured (ngspice gives no cross
spectrum) and is taken as zero, because only the difference of the two port currents is measured.
On the circuit of commit 65f4d25 at tt, leaving lna_in's measured correlation out moved F from 3.674 to 3.654, so the unmeasured part is small, and the model's noise budget (pair with Rf 1.27, Lg 0.37, L3 0.11, lna_gm2 0.81, Ld 0.06, lna_buf 0.05) agreed with the chain's .noise contributions block by block.

The CI run named in the README (`bash .ci/run` on commit d7b9ace, lna_in and lna_gm2 extracted)
compared the model with the chain at the code that the transistor trim picked:

| corner | code (chain, model) | gain, chain / model | NF, chain / model | IDD, chain / model |
|---|---|---|---|---|
| tt | 11, 11 | 34.26 / 34.17 dB | 4.88 / 4.86 dB | 1.3966 / 1.3968 mA |
| ss_cold | 15, 15 | 23.83 / 23.76 dB | 6.85 / 6.87 dB | 1.2230 / 1.2230 mA |
| ff_hot | 0, 0 | 39.95 / 39.86 dB | 3.48 / 3.45 dB | 2.1324 / 2.1324 mA |

So model_gain is met with a 0.09 dB worst error against its 1 dB limit. Before the power-down footer,
the same comparison (CI run of commit cef48ba) gave errors of at most 0.09 dB in gain and 0.02 dB in
noise figure, and before the DC block moved (CI run of commit 65f4d25) at most 0.09 dB and 0.10 dB.

### Trim yield on the model

The spread comes from 20 fixed-seed mismatch samples of the blocks at 1.2 V and 27 C. Each sample
runs the legs deck and lna_in alone at codes 4 and 12, and gives three figures: the shift of the legs'
current and the log shift of the pair's current at each of the two codes. The 200 draws (seed 2440)
are normal with the samples' mean and covariance. For each draw the production trim of
eisvogel/trim.py runs on the model, with the pair's mismatch entered as a shift of its code for the
gain check. A draw passes when the trimmed current is within 10% of 1.40 mA and the gain check
passes. The CI run of commit d7b9ace gave:

| process | IDD at code 8 before trim | IDD after trim | trim yield |
|---|---|---|---|
| tt | 1.276 to 1.497 mA (sigma 45 uA) | 1.332 to 1.460 mA (sigma 16 uA) | 100% |
| ss | 1.204 to 1.422 mA (sigma 44 uA) | 1.235 to 1.404 mA (sigma 41 uA) | 96% |
| ff | 1.468 to 1.688 mA (sigma 45 uA) | 1.405 to 1.613 mA (sigma 45 uA) | 77.5% |

Before the power-down mode (CI run of commit cef48ba) the same draws gave 100%, 97% and 85.5%, with
a sigma of 38 uA before trim at each process. To see what moved, the model bench ran at ff_hot on
commits 0da6fd9 and d7b9ace, each in a clone of its own with one added line that prints the spread
of the 20 samples (`signoff sim signoff/eisvogel.toml model --corner ff_hot`). The legs' current
(everything beside the pair) spread more and shifted up with power-down, sigma 39.1 to 42.5 uA and
mean shift +1.9 to +6.5 uA, while the pair's log current spread less (sigma 1.20 to 0.92% at code 4,
1.39 to 1.05% at code 12). At the ff process the part already sits at code 0 near the top of the
window, so the legs' shift costs yield there. The legs' growth was not broken down by device; the
devices that power-down added to them are lna_bias's switches and fbb_amp's hold.

The model's draws now spread more than the transistors' own mismatch samples. At tt the 20 samples
of the trim in the CI run of commit d7b9ace give a sigma of 29.7 uA at code 8 and 9.0 uA after trim,
against 45 and 16 uA for the model's draws, and at the ff process all 20 transistor samples trim
inside the window (trim at ff_hot with 20 samples on commit d7b9ace, section Crossings) while the
model passes 77.5% of its draws. The model's yield is therefore pessimistic on this circuit. Its
samples were not compared with the chain's one by one, so the cause is not found yet.

At ss and ff the nominal part already trims to an end code, so the trim takes little of the
spread out there, and the sigma after trim is nearly the sigma before.
Before power-down, the ff figure of 85.5% agreed with the 18 of 20 transistor samples inside the
window at the ff process in the crossings run of commit 2a693de (crossing_trim_window in
signoff/pending), which was not run again on the circuit with power-down. The own row
trim_yield_typ asks for 90% at the typical process, and the planted fault bias_sink_half (the large mirror's reference sink drawn at the size of
the 10 uA sink beside it) takes it to 0%, because the gain stages then run at about half their
current and no code brings the supply current back to the window.

### Model failures and fixes

- The first lna_in two-port deck took its idle current from a transient of the same netlist that
  holds the 1 F port capacitors. At ss, sample 18, code 12 that transient crawled for minutes. The
  idle current now comes from benches/model_in_idle.sp, lna_in with its output open, and the port
  capacitors of the two-port decks are 1 uF.
- Moving the DC block out of lna_in would have left the two-port deck driving the gate from a
  grounded source and the idle deck holding it at 0 V through 50 ohm. Each port is now driven through
  1 uF and the idle deck leaves the input open, as the DC block does in the top.
- ngspice's `noise` with one point returns scalars that cannot be indexed, so every noise run takes
  two points and reads the first.

## First cut at the corners

The first transistor cut was judged by `signoff run signoff/eisvogel.toml` on the schematic, the run
that the README recorded then. The trim runs at 1.2 V and 27 C with the corner's process and passives, and
every corner row uses that code. The reach is the supply current from code 0 to code 15 at 1.2 V and
27 C.

| process (trim) | reach, code 0 to 15 | code | trim_reached | IDD after trim | pair current at 27 C |
|---|---|---|---|---|---|
| tt | 1.324 to 1.466 mA | 9 | 1 | 1.391 mA | 189 uA |
| ss | 1.374 to 1.449 mA | 7 | 1 | 1.398 mA | 75 uA |
| ff | 1.428 to 1.697 mA | 0 | 0 | 1.428 mA | 323 uA |

| corner | pair current | IDD | gain | NF | S11, worst in band |
|---|---|---|---|---|---|
| tt | 189 uA | 1.391 mA | 27.9 dB | 6.23 dB | -13.6 dB |
| ss_cold | 16 uA | 1.209 mA | 18.1 dB | 10.07 dB | -5.97 dB |
| ff_hot | 1177 uA | 2.426 mA | 32.6 dB | 3.86 dB | -11.4 dB |

What the next work has to close:

- The trim moves the supply current by only about 0.15 mA over its 16 codes, so it meets idd_trim
  at every process corner but cannot absorb mismatch in the other legs (idd_trim_mismatch reaches
  1.88 mA in one of 20 samples).
- At ss the trim settles on code 7, not near 15 as planned. lna_gm2's mirror gives 0.72 mA at ss
  against 0.61 mA at tt, so a trim of the total current takes the difference out of the pair (the
  hazard of finding R9). The pair then starves at ss_cold (16 uA), which costs noise figure, gain
  and match.
- At ff_hot the pair runs at 1.18 mA and the total at 2.43 mA. The self-biased pair is in weak
  inversion, so the 60 mV of extra supply and the hot threshold both raise its current
  exponentially.
- The noise figure misses 5 dB at tt as well. The first stage gains only about 2 dB into the
  input capacitance of lna_gm2, so M2 sets about a quarter of the output noise, the pair about a
  third and the loss of Lg most of the rest.

## Failures and fixes

Figures in this section come from `signoff sim signoff/eisvogel.toml BENCH` runs of one bench on the
schematic while designing, unless a bullet names another run or the extracted cells.

### lna_in
- The first pair was sized for 0.30 mA (290 and 580 um wide) and gave a first-stage gain of -1.7 to
  +1.6 dB and an NF of 9.5 dB. Its own output capacitance is about 0.33 pF, mostly overlap. We
  shrank the pair to 170 and 340 um (about 0.18 mA), which also gives the input match more voltage
  step-up.
- Full-area drain figures (0.29 um times the whole width) overstated the drain capacitance of the
  many-finger devices. Every multi-finger device now gives shared-diffusion ad, as, pd and ps.
- MN1 at L = 0.15 had less body-effect reach than at 0.25 (I(0.4 V) / I(0.025 V) of 1.77 against
  2.10), so MN1 is drawn at L = 0.25.

- The interstage inductor cut the noise of everything after the pair, and the pair then set about
  half of F at tt. At a fixed current density the pair's part of F grows with its gate capacitance,
  while Lg's loss falls with it, and the sum was flat between 0.6 and 0.8 of the 170 and 340 um
  pair. We took 120 and 240 um, which also narrows the pair's current spread between its end codes.
  With the code held at 10 by a local edit of the bench (not committed), tt went from 5.05 to
  4.83 dB (`signoff sim signoff/eisvogel.toml rf`, schematic).
- MN1 at L = 0.15 carried less current than at 0.25 (121 against 141 uA at code 10, tt), because
  the low-threshold nfet's threshold rises at its shortest length. MP1 at L = 0.2 carried a quarter
  of its current at 0.15 (`in_op` at tt, schematic). Both stay as they are.
- Rf of 6.9 kohm set 0.19 of F at tt. It is now 20 kohm (0.06 of F), which raises the input
  resistance at ss_cold and narrows S11's margin there.
- The power-down footer was first sized at 220 um on the kit's binned ff models, which give about
  15% less on-resistance than the models in signoff's header. On signoff's models it dropped 4.9 mV
  at 0.9 mA, so it went to 250 um (3.9 mV at ff_hot's 0.82 mA, extracted).

### Interstage and match
- L3 at 40 nH, near the resonance of the drain's capacitance with M2's gate, gave 5.07 dB at tt but
  S11 of -7.6 dB at tt and -5.0 dB at ff_hot, because at ff_hot the drain saw a high real impedance
  (drain gain +7 dB) and Miller moved C_in to 0.65 pF. L3 is now below the series resonance of its
  branch, so the drain load stays low and slightly capacitive.
- L3 of 35 nH or more gave a negative input resistance at ff_hot (the inductive drain load of review
  finding V3), so longer L3 values that gave more noise margin at tt are refused.
- With M2 at 110 fingers the branch's capacitance grew, and L3 of 25 nH already left S11 at ff_hot
  at -5.9 dB. L3 was shortened to 23 nH on the schematic and 18 nH with the drawn cells.

### lna_gm2 and lna_buf
- M2 built of 2 um fingers at L = 0.3 loaded the stage1 node and set 53% of the output noise. It is
  now built of 1 um fingers at L = 0.15 with a cascode, and carries more current.
- M2's drain at vdd against its diode at 0.79 V broke the mirror ratio. The cascode (gate at vdd)
  holds M2's drain near 0.44 V, and the real current (about 0.75 of the nominal ratio) is listed.
  The ratio still moves with process (0.61 mA at tt, 0.72 mA at ss), which is open.
- The mirror diodes of lna_gm2 (1 by 0.15 um) and lna_buf (2 by 0.5 um) are small, and their
  threshold mismatch spreads M2's current from 0.45 to 1.06 mA over 20 samples. This is why
  idd_trim_mismatch fails, and larger diodes are the next fix.
- The tank peaked at 2.50 GHz with a 12 um MIM square and at 2.38 GHz with 13 um. It is tuned with
  12.5 um, peaking at 2.448 GHz.
- The supply current at code 8 was 1.276 mA, which would have sent the typical trim to code 15.
  M2 went from 80 to 88 fingers and the buffer's sink from 52 to 58, for 1.381 mA.

- Mirror diodes at 10 uA cannot match within 5%, so each gain stage now has a 90 uA diode leg:
  lna_gm2's diode is 17 fingers of M2's 1 um finger, and lna_buf's is 20/1. A replica of the cascode
  (lna_gm2) or of the follower (lna_buf) holds each diode's drain at its output's V_DS, so the ratio
  no longer moves with process (i_gm2 0.415, 0.414 and 0.417 mA at the tt, ss and ff processes,
  `signoff sim signoff/eisvogel.toml trim`, schematic, before M2 was widened).
- With the smaller pair and M2 at 77 fingers the non-pair current was 1.10 mA, so the tt trim ran
  to code 15 and the ss process missed idd_trim (1.222 mA). M2 is now 110 fingers, which puts the
  tt trim at code 9.
- The tank was centred on 2.38 GHz at tt, so the gain fell by 2.1 dB across 2.40 to 2.48 GHz, and
  on 2.28 GHz at ss_cold. Ld went from 9 to 8.5 nH (`signoff sim signoff/eisvogel.toml rf` on commit
  fc5dba1 with the change, lna_in and lna_gm2 extracted): the tank now peaks at 2.45 GHz at tt with 0.42 dB across the band, and
  the gain at 2.44 GHz rose from 17.6 to 19.8 dB at ss_cold and from 28.98 to 30.01 dB at tt
  (ff_hot 39.71 to 37.80 dB). S11 moved from -8.45 to -8.32 dB at tt and from -8.05 to -8.13 dB at
  ff_hot, and k_min stays above 38. 8.2 nH would centre ss_cold better but moves tt off centre again.

### lna_bias
- Long-L pfet mirrors need more than 1.1 V of V_SG at ss_cold, and at L = 0.15 drain-induced
  barrier lowering moved the output current by 0.8 to 2.7 times. The mirrors are L = 0.35 and wide,
  with 20 kohm from the reference's drain to its gate so that its V_SD sits near the outputs'.
- The nfet sink ran at 0.22 V of V_DS against its diode's 0.70 V and lost 3 to 5%. It is L = 4,
  with 20 kohm in series with the diode's drain.
- The gain stages' diodes sit at 0.72 to 0.83 V, not 0.5 to 0.6 V, which leaves the output pfets
  0.31 V of V_SD at ss_cold, and ib_gm2 is 14% low there. Replaced by the mirror below.
- The two 90 uA legs come from one pfet mirror at L = 0.5 with a 640 um reference, 2880 um outputs
  and a 21 kohm resistor that sets the reference's V_SD near the outputs'. The small mirror for the
  DAC and the op-amp is separate. The references' sinks are L = 8 for matching.
- A power-down switch in series with iref, which carries the 10 uA at 0.62 to 0.68 V, found no
  device that conducts well there at ss_cold. A pfet lifted the pin by 250 to 450 mV. The current
  is now switched lower down, in the diode's drain path, where the channel sits near 0.45 V.
- With the diode's own gate behind a switch too, the pin became a high-impedance node inside the
  reference loop, and a 1% step of the reference overshot by 2.8% with 5 fF on the pin, 65% with
  1 pF and 158% with 5 pF at ss_cold, and wake-up took 12 us. The diode now keeps its gate on the
  pin, and only the sinks' gates are switched.
- The sinks' gate switch at 8 um (about 1.2 Mohm at ss_cold, where its gate sees only 0.5 V of
  drive) let the sinks' gates creep toward the pin for 17 us after en rose. It is 320 um (about
  30 kohm).
- The diode's switch as a 2/0.15 nfet_01v8 dropped 186 mV at ss_cold, and every mirror output rose
  by 1%. It is a 64/0.5 nfet_01v8_lvt, which drops 1.9 mV at tt and 5.0 mV at ss_cold. In this kit
  the low-threshold nfet at L = 0.5 both conducts more and leaks less a micrometre than at 0.15.
  With en high the trimmed current moved by less than 0.01% at every corner (`signoff sim
  signoff/eisvogel.toml trim --schematic` before and after).

### fbb_amp
- The first op-amp (pair 200 by 0.15 um, 0.5 uA tail) collapsed the pair's V_SD to 8 mV at ff_hot
  and code 0, for 89 mV of error, because the pair's V_SG at ff is far below the load's V_GS. The
  pair is now longer and the load is a wide low-threshold mirror.
- With the pair at L = 0.18 the first stage gained only about 10, and the systematic offset gave
  6 to 9 mV of error. The pair went to L = 0.25, load and output to L = 1, with a 1 uA tail.
- At code 0 (25 mV) the output nfet is in triode with a gain near 1, so the loop gain fell to
  about 11 and the error to 2.2 mV at ff_hot. The output nfet is 1.5 times wider than a matched
  ratio, which balances the offset at code 0 against code 15.
- With the pair at 150 um the tail had 45 mV of V_SD at ss_cold and code 15. The pair is 400 um,
  which gives 74 mV. That is still below the 0.1 V that keeps the tail saturated (its current falls
  to about 55%), although the error stays at 0.45 mV. The pair is now 800 um (below).
- During start-up the pull-up comes up before the loop closes, and the p-well reaches 0.58 to
  0.62 V for a few microseconds, forward-biasing MN1's body junction. Fixed by the start-up hold
  (below), and judged by the row startup_pw_overshoot.
- At the crossing ss, 1.14 V, 70 C, res high (run once outside CI on a copy of the ss_cold decks),
  tap 15 sits at 0.471 V, above the 0.45 V that the body bias should not exceed. The specification's
  own 0 to 0.4 V range puts it there (review finding V7), so the ceiling was dropped. With the new
  bias mirror tap 15 sits at 0.459 V there, and the follower holds it within 0.71 mV
  (`signoff sim signoff/eisvogel.toml amp_dc --corner ss_cold --at temp=70`, schematic).

### fbb_amp at power-up
- A delayed pull-up and a tap low-pass alone cut the code-0 peak from 0.57 to 0.13 V, because d1
  starts at 0 V and the first stage charges MN5's gate slowly, so Cc lifts pw while MN5 is off.
- A capacitor from d1 to vdd gave a 108 mV bump during the ramp, and clamps alone let pw reach 0.20 V
  when they released. The fix is a hold node lifted by the ramp through a MIM: while hold is high,
  MNP pre-charges d1 so that MN5 is on before the pull-up, and clamps keep pw and the filtered tap at
  0 V. A 0.5 uA bleed releases hold within a few microseconds. The overshoot is now below 1 uV on the
  1 us ramp of the startup bench.
- Cutting the tail to 0.75 uA for headroom raised the code-0 error at ff_hot to 2.27 mV. The input
  pair was widened to 800 um instead, which gives the tail 0.101 V at ss_cold.
- With d1 pre-charged whenever hold was high, fbb_amp drew 3.25 uA in power-down at ff_hot, because
  d1 pulls the tail up through MP1 while both inputs sit at 0 V and the pair then conducts into MN3.
  MNP's drain is now fed through a pfet switch that is on only while en is high.
- An nfet in that place (gate on en) left d1 short of its pre-charge during the 1 us ramp, and
  startup at ss_cold overshot by 1.5 mV. The switch is a pfet, driven from the cell's own inverter.
- With that switch and the inverter at L = 0.15, fbb_amp leaked 4.7 to 7.4 nA at ff_hot in
  power-down. At L = 0.5 it leaks 0.09 nA.
- A 1/0.5 pfet switch slowed the pre-charge enough that startup at ss_cold and code 0 overshot by
  16.2 mV. The root cause was already in the previous cell: MNP as an nfet_01v8 brought d1 only to
  about 0.37 V at ss_cold, while MN5 needs 0.43 V at code 0, so the p-well came within 1.6 to
  3.5 mV of its final value when the clamp let go. MNP is now low-threshold, d1 starts near 0.56 V,
  and the p-well's highest point while the clamp lets go fell from 21.2, 23.9 and 22.7 mV to 13.8,
  17.5 and 20.7 mV at tt, ss_cold and ff_hot, against final values of 25.7, 27.4 and 24.3 mV at code
  0 (startup, schematic).
- A 1 uA bleed with a stronger pull-up (0.42/10) re-armed the hold faster, but startup at ss_cold
  then overshot by 59 mV. The 0.5 uA bleed and the 0.42/20 pull-up were kept.

### Layout
- Magic waits on its console after a script error, so `make layout` closes its input and checks that
  the .mag appeared. A label counts as a port only after `port make`.
- `save` of a subcell renamed the top cell, so the scripts use `writeall force`.
- The kit's MIM generator stops at 30 um a side, so Cpw is four equal units in both the script and
  the schematic, and the DC block in the top is six.
- lna_gm2's diode and M2 have odd finger counts, so they cannot share drain columns without joining
  xd to cas. Every finger is a device of its own on one row, interdigitated with a shorted dummy at
  each end (centroids 0.04 um apart).
- LVS found Rf's ends open (wrong pad offset, 1.91 um), M2's drains open (the cas track stopped
  short) and a floating dummy. DRC found m1 spacing at the dummies' gate vias, fixed with the kit's
  via1 drawing routine.
- `$side / 2` is integer division in Tcl when the side is a whole number, which offset a stub when a
  MIM side was changed. Every halving uses `/ 2.0`.
- When M2 shrank to 19 fingers of 3 um, the mirror row became shorter than the cascodes above it.
  LVS then found cas split in two, because the m3 bar over M2's drains stopped before the cascode's
  strap, and Rb measured 0.17 by 0.455 um, because the substrate ring, sized to the row, ran across
  it. The bar now reaches the strap, and the ring spans the row or Rb, whichever is longer.
- Rf on a 0.35 um body has a 1.08 um head where the 1.41 um body had 1.91 um, so the offsets to its
  contacts are one variable.
- lna_buf's first mirror row had via1 columns over the whole height of every finger, so each drain
  column ran beside a source column. out carried 34 fF to vss and the extracted gain was -3.44 dB
  against -2.93 dB on the schematic. The fingers are now drawn with `viasrc -30 viadrn +30` and short
  via pads, which leaves 13.5 fF on out and -3.27 dB.
- lna_buf's mirror is one island a finger, as lna_gm2's is, so the sink's drain junction doubled
  (27.55 against 14.5 um2). The schematic now carries the drawn areas, which costs 0.14 dB of the
  buffer's gain at tt.
- A 0.3 um m3 bar over lna_buf's sink drains left a notch against a via2 pad (met3.2). The bar is
  0.4 um and covers the pads.
- signoff refused rf_dcblock's deck because it never uses {vdd}. The row says why in its reason,
  since the block has no supply.
- 40 um pfet fingers in lna_bias failed LU.3, because the middle of the diffusion lay more than 15 um
  from the n-well tap. The fingers are 20 um, in two rows a mirror.
- At l = 0.15 the unused gate contact of a generated finger is 0.067 um2 of m1 (m1.6), in lna_bias,
  fbb_dac and fbb_amp. Each gets an m1 patch, or an m1 bar runs over the row's lower contacts.
- A 0.29 um m1 gate bar over an nfet's contacts left 0.13 um to the drain strips (m1.2). The bar is
  0.23 um, the height of the gate contact.
- Two m2 runs met a trunk's via2 0.025 um apart at lna_bias's inverter, and 0.115 um apart at
  fbb_amp's 0.42 um nfets (m2.2). The drain taps moved down and the runs and vias were resized.
- Magic moved a port label placed on a via2 onto the via. The trunks reach below their lowest tap
  and carry the label there.
- fbb_dac's pass-gate tree, drawn without guard rings, had n-diffusion more than 15 um from a p-tap
  (LU.2). A substrate ring on the vss trunk now surrounds it.
- fbb_amp's pair in 20 um fingers falls into the kit's next width bin, and the tail's V_SD at
  ss_cold fell to 0.096 V, below the follower_tail row's 0.1 V. The pair keeps 5 um fingers.

### Benches and measurement
- The pair's probe looked for MN1 with its gate on g, which no longer exists once lna_in's input is
  the gate itself, so the rf bench stopped. The probe now looks for the gate on in.
- An extracted cell has its devices split into fingers and renamed, so the benches' probes of MN1,
  M2 and the buffer's sink broke. The trim and rf benches now find the devices in the netlist by
  model, gate net and drain net, and add up the fingers. ngspice gives each finger's id in its
  conducting direction, so fingers that the extraction drew with drain and source swapped add with
  the same sign (a signed sum came out at zero).
- The in_op bench names the schematic's devices, so it now runs in `make crossings` with
  `--schematic`. The input capacitance of the extracted lna_in is the own row of
  signoff/lna_in.toml.
- ngspice's ASCII raw file has a blank line after each point, which the reader skips.
- In ngspice-45 a resistor given `temp=16.85` makes its noise at 16.85 plus tnom, 317 K, so a
  matched 3 dB pad read 3.39 dB. The source resistor of rf.sp is set with dtemp, 16.85 C less the
  run's temperature, and the case stays in the tests as an expected miss.
- A `save` list dropped inoise_spectrum and the S-parameter vectors. The decks run `delete all`
  before .noise and .sp.
- wrs2p stops with "No Rbase vector given" after an .sp analysis. sp.sp sets `let Rbase = 50`.
- The kit reports cgs and cgd as dQg/dV with a negative sign, so in_op negates them.
- In the trim, which runs through the shared library, device currents were vectors of length one
  because a transient saves only nodes and sources by default. trim.sp names them in `.save`.
- Kit subcircuit lines with braced sizes (`w={wn}`), and our own parameters named rn, ln or wn,
  broke the kit's `swx_nrds` expressions. Every device line carries literal sizes.
- The same composed deck gave 1.70 mA instead of 1.28 mA when ngspice ran without signoff's
  .spiceinit (ngbehavior=hsa). The trim's shared library is started with the same settings, and
  batch runs inherit signoff's SPICE_USERINIT_DIR.
- Batch ngspice exits 0 after failed measures, missing vectors or an unknown variable, and the
  shared library returns 0 for an unknown command. Both runners read the output for these.
- A Touchstone file cut inside its last number still had nine values on its last line and was read
  silently. The reader refuses a file that lacks its final newline.
- In the first idd_off deck the measures were named like the nets they read (iref, vref), and
  ngspice then printed the measure's value in place of the vector, so the pin read 0 V. The
  measures now have names of their own.
- `wrdata wake_steady_c$k.dat` stopped with "k.dat: no such variable", because ngspice takes the dot
  as part of the variable's name. The wake deck writes the name into a variable first, with `{$k}`.
- A deck of lna_bias alone with the body net vss tied to nothing gave no error, and the nfets looked
  about 40 times too strong. Every deck ties each body net to a source.
- The first p1db windows were cut from the points inside each step's last periods, which span a
  little less than the window on a 2 ps grid, so the window check refused them. Each piece now
  starts at the last point at or before the window's start.
- The wake deck set the code pins with B-sources of the form `v(vdd)*{floor(code/4) - ...}`. ngspice
  puts a braced expression into a B-source's expression as text, not as one number, so the product
  bound to the first term only. Code 0 came out right, code 15 put b0 at 4 V and b1 at 2.4 V (still
  decoded as 15), and code 8 put b2, b1 and b0 at 0.4, 0.8 and 1.6 V, which the tree read as about
  code 11 at tt (p-well 0.30 V against 0.23 V in the startup bench). Found by reading the final
  p-well of each case in the wake figures of the CI run of commit 3c725d5. Each bit now sits in
  parentheses, the deck records the code that the pins spell and how far they sit from the rails, and
  eisvogel.post wake refuses a case whose pins do not spell its code at a rail.
- The loop bench's probe (1e6 H and 1e3 F) left ngspice's default solver, Sparse 1.3, mis-pivoted
  at code 15 and ff_hot once lna_buf and rf_dcblock were extracted. The loop gain came back above 1
  from 0.9 MHz up, and the phase margin read 884 degrees, which the bench's minimum over the codes
  hid (opamp_pm 71.2 degrees from code 8). Replacing either leaf by its schematic, or running KLU,
  gave the clean curve (71.3 degrees and 0.686 MHz), so the deck runs KLU, and the phase margin
  refuses a loop gain that rises through 1 again or a margin past 180 degrees. Found by comparing
  the chain's figures before and after extraction.
- fbb_amp's follower bench first stepped inp from 0 V and read 4 to 10 mV of error there. That is
  MN5's triode drop against the 10 uA pull-up, and 0 V is not a tap, since tap k sits k + 1
  segments up. The bench uses the 16 tap voltages, as the chain does.
- After `reset` and a new `op`, ngspice drops the previous operating point's vectors, so a figure
  computed from them stopped with "no such variable". The bench prints each figure right after its
  own op.
