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
