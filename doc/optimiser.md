# Sizing the LNA

`python -m towline.optimise specs/lna900.toml` sizes the cancelled LNA for one input specification and
writes its design file. It searches the main path first and then the aux path and output match, holding
every binding row of the locked specification to the margin of review finding D5. The committed
`design/lna900/design.toml` is its output for the default input, and `make` reruns it and fails where the
file it writes differs from the committed one (`make design` writes the committed file).

## The search

Each stage is a differential evolution of scipy with a fixed seed (1), a population of six per variable
and a fixed number of generations (12 for the main path, 16 for the aux path), with no tolerance, so a run
always costs the same 624 and 612 candidates. Integer variables are searched as integers, and every other
variable is rounded to a grid (0.01 mA of main current, 0.005 mA of aux current, 0.1 nH of L_G, L_A and
L_D, 0.05 nH of L_B and 0.05 pF of C_OUT), so that a rerun writes the same file.

| stage | variable | range |
|---|---|---|
| main | M_A (and M_C) fingers | 10 to 40 |
| main | M_A finger width | 3 or 5 µm |
| main | main current | 2.5 to 4.8 mA |
| main | C_EX | 1 to 8 units of 18.6 × 18.6 µm |
| main | L_G, L_A | 1 to 39.5 nH, 0.5 to 10 nH, with L_G + L_A at most 40 nH |
| both | L_D, C_OUT | 5 to 40 nH, 0.3 to 5 pF |
| aux | M_B fingers | 20 to 66 |
| aux | M_B finger width | 5 or 10 µm |
| aux | L_B | 0.5 to 6 nH |
| aux | C_C | 2 to 16 units of 22 × 22 µm |

The main stage holds M_B at the study point of the predictor review (60 fingers of 10 µm, L_B 1.5 nH,
C_C of 8 units). The aux current is not a variable of either stage. For every candidate it is swept over 16
values from 0.2 to 1.6 mA and then 7 values 3 % apart around the best, and the candidate takes the current
of its best margins, since the null is too narrow for the evolution to find by itself. Where the least
margin ties (a row that the aux current does not move binds), the next least decides.

A generation's new candidates are evaluated together by four forked worker processes (fewer on a
smaller machine), which keep the models set up between generations. The candidates, their order and the
chosen point do not depend on the number of workers. The run of 2026-12-24 wrote the committed design
file again byte for byte, and in the fresh-clone CI run of that day its three stages took 86 s against
202 s on one process before.

The parts that are not searched keep the first point's values: C_DEC, R_GA and R_GB, C_block and the
lengths. The pin wiring that the bias replicas copy (1.61 Ω on SA and 0.86 Ω on SB) is the mean that
`make wiring` read off the extracted lna of the first sized point, and the RFIN route to C_EX (8.6 Ω) is
the one that `python -m towline.linearcheck --extracted` read off the first point. A new layout moves both
a little.

## Rows and margins

| row | figure of the search | limit | required margin | corners |
|---|---|---|---|---|
| s11 | linear model, layout | −10 dB | 1 dB | all |
| s21 | linear model, layout | 8 dB | 1 dB | all |
| nf | linear model, layout | 4 dB | 1 dB | all |
| idd | design currents with replicas and the 0.1 mA allowance, times the stand-in's ratio | 6 mA | 0.3 mA | all |
| iip3 | Volterra model, lower product | 5 dBm | 2 dB | all |
| iip3_gain | Volterra model, aux path over SB open | 10 dB | 3 dB | tt |
| iip3_mismatch | Volterra model with M_B's threshold 3σ up and down | 5 dBm | 2 dB | tt |
| main_density | M_A's current density over its g3 zero crossing | 1 | 0.2 | all |
| stability | least μ of the linear model, 0.5 to 6 GHz | 1 | none, not searched | all |

The limits come from the locked specification. `main_density` is the design's own rule from review
finding D1, because at the crossing M_A's IM3 turns with V_DS and M_B has nothing to cancel. The first
search without it settled at 0.85 of the crossing at tt_hot. Each margin is counted in units of its
required margin, so that NF 1 dB past its margin and IIP3 2 dB past its margin weigh the same, and the
objective is the least of them over every row and corner, maximised.

The 3σ threshold shift is that of M_B against its replica, one finger of the same size, because the
replica sets VBA. It comes from the kit's mismatch term of nfet_01v8 (3.356 mV·µm over √(WL) times the
geometric factor of its `delvto`), with every finger independent, and is 11.7 mV for 66 fingers of 10 µm.

Stability is figured at the chosen point and printed, but not searched on. In two runs that searched it,
no point reached μ of 1 (best 0.985 with a required margin of 0.02, and 0.961 with none), and S11, NF and
IIP3 were given up for it. It needs a change to the circuit rather than to its sizes, and it stays open in
`signoff/pending`.

## Device values

Candidates are judged on tables of one finger of each width at every corner (`towline/extract/tables.py`):
the Taylor terms to third order fitted every 5 mV of V_GS on one terminal grid, the 3×3 capacitance at
25 mV steps from looped `.ac` runs, and the drain noise from `extract.drain_noise`. The tables sit at
the V_X of a reference cascode finger (56 µA/µm), so they are the specification's and not a design's. The
chosen point is then figured again on the predictors at its own bias (`Predictor.values_at`), and that is
what the design file holds. The run prints both side by side.

The search's noise is the extracted block's: each gate's poly is taken as Magic extracts it (R/4 of the
finger, not the distributed R/12), with the RFIN route to C_EX (doc/linear.md).

The corner currents are those of the benches' bias stand-in, since lna_bias is not built yet. The op bench
runs on the schematic of the seed (the middle of the search range) at every corner, and its main, aux and
supply currents over the design's scale every candidate's currents. The chosen point's op bench gives the
currents of its figures. `currents.at_corners(design, corners, source="lna_bias")` is the hook for the
operating point of lna_bias, and it refuses until the block exists.

## Output

The design file names its generator, holds every predicted figure by row and corner under
`[predicted]`, and the worst corner of each row with its figure and margin under `[margin]`. The run
prints the same table and names each row that misses its limit. An input whose least currents do not fit
its budget (a 1 mA budget, for example) is refused as infeasible, and no file is written.

## The sized point

The committed design is the run of 2026-12-23 (`python -m towline.optimise`, 5 min 5 s on one process
with the finger tables cached). Its least margin is −1.60 of a required margin, and it misses the limits
of S11 at ff_cold (−9.26 dB predicted), of the cancellation gain at tt (7.78 dB) and of stability (0.91).
The search's tables and the predictors at the chosen point agree within 0.14 dB on S11, S21 and NF and
within 0.75 dB on IIP3 and the gain.

Its NF was checked once against the extracted block (`signoff run signoff/lna.toml -v`, 2026-12-23):

| corner | predicted | extracted | difference |
|---|---|---|---|
| tt | 2.49 dB | 2.75 dB | 0.25 dB |
| ss_hot | 3.75 dB | 4.06 dB | 0.31 dB |

Both are within the 0.5 dB allowed, so there is no listed miss. Sign-off reads S11 of −10.24 dB at
ff_cold where the model gives −9.26 dB, and least μ of 0.927 to 0.992 where the model gives 0.91 to 0.95.

## The trade

The optimiser has to trade the noise figure against the cancellation gain, and the input Q is what sets the
terms of that trade. The plot below shows it at tt for the sized point in design/lna900/design.toml
(M_A and M_C 37 × 5 µm at 4.49 mA, M_B 64 × 10 µm, L_D 12.8 nH, C_OUT 3.65 pF). Each of these stays fixed,
and C_EX sets the input Q.

![NF against cancellation gain at tt](trade.svg)

Each curve is one C_EX. We first retune L_G and L_A for the least S11 at tt (differential evolution over
the optimiser's ranges, seed 1, 16 members and 20 generations). L_A also sets the drive at SA, so the
least-S11 L_A can lose a null that a slightly worse match keeps. For this reason L_A is then set to 0.6,
0.8, 1, 1.25 and 1.6 times that value, with L_G retuned on its 0.1 nH grid. Every L_A that still gives
an S11 of −11 dB or less (the row's limit less its required margin) joins the search. At each of eight
aux currents from 0.2 to 1.6 mA, the point of the largest cancellation gain is then taken over L_A, C_C
and L_B. C_C takes eleven values from 1 to 16 units. L_B is stepped from 0.5 to 6 nH in 0.5 nH, and then
in 0.05 nH within 0.5 nH of each current's best. Points with S11 above −11 dB are left out. C_C starts
at one unit, below the optimiser's two, because at low Q the best point often lies there.

NF comes from the linear model with the layout's gate and pin wiring, as the optimiser evaluates it.
IIP3 comes from the Volterra model. Both use the optimiser's finger tables at the design currents, not the
bias stand-in's. The cancellation gain is the IIP3 with the aux path over the IIP3 with SB open. The
right panel shows the same points with M_B's threshold 3σ off its replica's, taking the lower of the two
signs. The points are not picked again for that panel.

The input Q of a curve is the reactance of C_GS + C_EX at 900 MHz over the series resistance of the input
loop, at the least-S11 match. That resistance is the source's 50 Ω plus the real part of the impedance
into the RFIN port. At 2 units, for example, C_EX is 1.406 pF, M_A's C_GS is 0.119 pF and the port
presents 49.9 Ω, which gives Q = 1 / (2π · 900 MHz · 1.525 pF · 99.9 Ω) = 1.16.

| C_EX | input Q | NF | gain | gain at 3σ |
|---|---|---|---|---|
| 2 units (1.41 pF) | 1.14 | 2.43 to 3.18 dB | 7.21 to 11.93 dB | 4.93 to 6.84 dB |
| 4 units (2.81 pF) | 0.60 | 4.42 to 5.77 dB | 8.62 to 13.76 dB | 3.95 to 5.29 dB |
| 6 units (4.22 pF) | 0.41 | 6.11 to 8.00 dB | 2.79 to 12.96 dB | 1.56 to 3.44 dB |
| 8 units (5.63 pF) | 0.31 | 7.62 to 9.46 dB | 0.93 to 11.71 dB | 0.43 to 2.30 dB |

What the input Q buys is NF. Only the 2-unit curve stays under the 4 dB row, and every halving of Q costs
2 to 4 dB more. A lower Q does not buy a deeper null, since the largest gain stays between 11.7 and
13.8 dB. It does make the null narrower in M_B's bias, so that under 3σ of mismatch the best points keep
5 to 7 dB at Q 1.14 and under 3.5 dB at Q 0.41 and below.

The sized point is marked three times. The star gives the figures that its generator (`python -m
towline.optimise specs/lna900.toml`) wrote into the file at the stand-in's currents (NF 2.49 dB, gain
7.78 dB), and the cross this run's models at the design currents. The filled cross is the extracted check
at tt from `signoff run signoff/lna.toml -v`, NF of 2.75 dB (2026-12-23) and a cancellation gain of 3.82 dB
from the cancel bench (2026-12-24, doc/twotone.md), well under the prediction. The sized point lies
under the 2-unit curve's gain, since its C_C, L_B and aux current were chosen for the least margin over
every row and corner and not for the gain at tt alone.

The plot and its points (doc/trade.csv, with the L_G, L_A, L_B and C_C of every point and the ends of the
ranges that it reached) were made by `make trade`, that is `python -m towline.trade design/lna900/design.toml
--out doc/trade.svg` with the extracted check's flags, at commit ac382dd on one process in 59 s. As a check of the search's steps, a
scratch run on an earlier optimiser point at 4 units used 0.1 nH steps of L_B and every C_C from 1 to 16
units, in four times the time. It found the same best at seven of the eight currents and 0.5 dB more at
the eighth. That run was not kept.
