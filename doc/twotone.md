# Two-tone and cancel benches

The two-tone bench (`benches/twotone.sp`) drives `lna` on the sign-off board with two tones 5 MHz under
and over the band centre from the 50 Ω port and reads both third-order products at the 50 Ω load, 15 MHz
under (2f1 − f2) and over (2f2 − f1) the centre. For the default input these are tones at 895 and 905 MHz
and products at 885 and 915 MHz. Sign-off runs it on the extracted block at every corner and on the 30 mismatch
samples, and its post (`benches/twotone_post.py`) prints `iip3_dbm`, the figure of the `iip3`,
`iip3_mismatch` and `iip3_target` rows. The cancel bench (`benches/cancel.sp`) runs the same tones at tt
with SB connected and with SB open, and its post prints `iip3_gain_db` for the `iip3_gain` row. Both
decks include `benches/tones.spice`, which holds the tones, the load, the window and the simulator
settings, so the two benches cannot drift apart.

## The deck

Each tone is `pin` dBm available from the source, and both are raised over the first 50 ns with a raised
cosine. A tone switched on at once kicks the gate-bias network (R_GA with C_BLOCK, about 2 µs), and that
slow settling is what sets the floor of a plain window (below). The deck saves the load voltage from
100 ns, and the post takes the design's coherent window (`twindow` in `benches/design.spice`, from the
input): the shortest window of at least 200 ns that holds whole periods of both tones. At 900 MHz it is
200 ns, 179 periods of 895 MHz and 181 of 905 MHz, so both tones and every product fall on the 5 MHz
bins. A centre of 868 MHz puts the tones on a 1 MHz grid and takes 1 µs, five times the run, and the
input's centre must lie on a 0.5 MHz grid, which bounds the window at 2 µs. ngspice's first saved point falls just after its
`tstart`, so the run saves from 0.1 ns early and the window starts at the first saved point at or after
100 ns. When ngspice never cuts a step in the window, as at the bench's settings, the samples are the
simulator's own points and no interpolation enters. Cut steps are put back on the grid by a cubic spline.

| setting | value | reason |
|---|---|---|
| time step | 4 ps maximum on the extracted block, 0.625 ps on the schematic, trapezoidal | the largest step whose halving moves every reading by under 0.2 dB (Step convergence) |
| reltol, abstol, vntol | 1e-5, 1e-12, 1e-9 | the cheapest setting that met the study's rule |
| solver | KLU | 5.6 times faster than Sparse 1.3 on the extracted netlist |
| settling | 100 ns, tones ramped over 50 ns | 50 or 70 ns moved a reading by 0.26 to 0.33 dB |
| window | 200 ns at 900 MHz, Hann, from 100 ns | coherent for both tones |
| levels | −60 dBm in sign-off, −60 and −50 dBm in `make check-twotone` | sign-off's time (Budget) |

## Reading a level

The spectrum is taken through a periodic Hann taper and scaled so that a line on a bin reads its
amplitude. A line on a bin reaches only its two neighbours under this taper, so the products at 885 and
915 MHz, two bins from the tones, see no leakage of a steady tone, while the slow drift of the bias
after the ramp falls off as the taper's side lobes (`tests/test_twotone.py` shows it on a tone that drifts
by 1e-4 over the window). A rectangular window reads that drift as leakage
that grows 2 dB a dB of level, −133 dBc at −50 dBm beside the tones on the extracted block, and it moved
the IM3 readings by about 0.4 dB against the Hann ones (study below).

Each product is read in dBc of its nearer tone. The floor of a level is the largest line between 700 and
1100 MHz on a bin that no product of order seven or below reaches, main lobe included, so the floor
bins run from 700 to 855 MHz and from 945 to 1100 MHz. A product is decided when it stands 10 dB or more
over the floor.

## Fitting

Each product is fitted on its own over its decided levels with the IM3 slope held at 3, which is the
mean of `pin − dBc/2` over those levels. Where two levels are decided the post prints the free slope
beside it as a diagnostic. A level that is not decided is printed as such and left out of the fit. The
lower of the two IIP3s is printed as `iip3_dbm` with its product (`iip3_product_mhz`).

A product with no decided level gets only a bound, from the IM3 line and the floor added as amplitudes
at the highest level, printed as `iip3_<product>_dbm_at_least` and never used as a measured figure. The
post fails when neither product has a decided level, and when the lower figure is a bound, because the
lower IIP3 then lies somewhere between the bound and the other product's figure.

The cancel post reads both runs the same way and prints `iip3_gain_db`, the lower IIP3 with the aux path
less the lower IIP3 with SB open. When the aux run is not decided it prints the gain that the floor allows
as `iip3_gain_db_at_least` and fails, so the row is not counted as met. A run with SB open that is not
decided fails too.

| printed | meaning |
|---|---|
| `level ... decided` or `not decided` | tone, IM3 and floor of each product at each level |
| `iip3_915_dbm`, `iip3_885_dbm` | each product's held-slope IIP3 |
| `iip3_<product>_levels`, `iip3_<product>_free_slope` | decided levels, and the free slope over two or more |
| `iip3_<product>_dbm_at_least` | a bound, for a product with no decided level |
| `iip3_dbm`, `iip3_product_mhz` | the lower IIP3 and its product |
| `iip3_aux_dbm`, `iip3_open_dbm`, `iip3_gain_db` | the cancel bench |

## Cost study

`make twotone-study` has sign-off write the bench's deck on the extracted tt netlist of the committed
design (`signoff sim signoff/lna.toml twotone --corner tt --samples 0`), and `benches/twotone_study.py`
then runs that deck at −60 and −50 dBm under each setting, each level as its own ngspice process with one
thread, seven side by side. Every reading is held to the reference, which is the deck at 2.5 ps with
reltol 1e-6. A setting serves when both products at both levels read within 0.2 dB of the reference
through the Hann window, and when its Hann floor stands 10 dB under the IM3 of a +20 dBm IIP3 at each
level, which is −170 dBc at −60 dBm and −150 dBc at −50 dBm. The time is the sum of both levels' wall
times, and "off grid" is the share of window points that ngspice did not land on.

Run of 2026-12-24 (`python benches/twotone_study.py --jobs 7`, beside one sign-off simulation). The
rows "ramp 25 ns, start 50 ns, reltol 1e-5" and "start 70 ns, reltol 1e-5" were added after it and ran in
a second call on the same day, four runs side by side, so their times are a little short of the others':

| setting | s, all levels | floor dBc rect -60 | floor dBc rect -50 | floor dBc hann -60 | floor dBc hann -50 | 915 dBc -60 | 885 dBc -60 | 915 dBc -50 | 885 dBc -50 | worst dB rect | worst dB hann | off grid | serves |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| reference | 621 | -152.9 | -133.2 | -202.7 | -148.3 | -133.31 | -134.68 | -113.27 | -114.53 | 0.00 | 0.00 | 0.000 | no |
| reltol 1e-5 | 595 | -152.9 | -133.0 | -202.9 | -171.4 | -133.31 | -134.68 | -113.28 | -114.65 | 0.10 | 0.11 | 0.000 | yes |
| reltol 1e-4 | 614 | -152.9 | -133.0 | -202.9 | -181.8 | -133.31 | -134.68 | -113.31 | -114.68 | 0.14 | 0.15 | 0.000 | yes |
| abstol 1e-14 | 835 | -133.1 | -134.3 | -129.7 | -131.5 | -137.73 | -130.89 | -113.64 | -113.93 | 5.36 | 4.43 | 0.980 | no |
| start 70 ns | 560 | -150.3 | -130.6 | -206.9 | -148.3 | -133.29 | -134.89 | -113.25 | -114.74 | 0.71 | 0.21 | 0.000 | no |
| start 70 ns, reltol 1e-4 | 553 | -150.3 | -130.4 | -206.6 | -185.5 | -133.29 | -134.89 | -113.30 | -114.89 | 0.71 | 0.36 | 0.000 | no |
| ramp 25 ns, start 50 ns | 533 | -148.9 | -129.1 | -205.1 | -148.1 | -133.17 | -134.82 | -113.14 | -114.69 | 0.47 | 0.15 | 0.000 | no |
| ramp 25 ns, start 50 ns, reltol 1e-5 | 499 | -148.9 | -129.0 | -205.5 | -170.2 | -133.17 | -134.82 | -113.15 | -114.79 | 0.46 | 0.26 | 0.000 | no |
| start 70 ns, reltol 1e-5 | 530 | -150.3 | -130.4 | -206.4 | -171.4 | -133.29 | -134.89 | -113.27 | -114.86 | 0.71 | 0.33 | 0.000 | no |
| step 5 ps | 373 | -146.8 | -134.7 | -199.9 | -134.8 | -133.50 | -134.44 | -115.77 | -119.28 | 4.29 | 4.74 | 1.000 | no |
| step 10 ps | 217 | -113.0 | -124.6 | -113.0 | -124.5 | -105.92 | -106.24 | -115.57 | -118.30 | 28.73 | 28.44 | 1.000 | no |
| step 20 ps | 204 | -103.8 | -106.1 | -102.0 | -102.9 | -105.94 | -108.79 | -107.11 | -109.29 | 28.95 | 27.37 | 0.998 | no |
| step 5 ps, trtol 100 | 381 | -146.8 | -135.9 | -199.9 | -135.7 | -133.50 | -134.44 | -114.30 | -117.23 | 2.21 | 2.69 | 0.000 | no |
| step 5 ps, trtol 100, reltol 1e-4 | 357 | -146.8 | -128.9 | -199.4 | -141.7 | -133.50 | -134.44 | -114.87 | -116.84 | 2.48 | 2.31 | 0.000 | no |
| step 10 ps, trtol 100 | 215 | -144.3 | -135.9 | -143.0 | -135.9 | -121.56 | -122.12 | -113.21 | -115.12 | 13.35 | 12.56 | 0.000 | no |
| gear | 636 | -155.9 | -135.9 | -200.8 | -162.3 | -133.25 | -134.74 | -113.00 | -114.53 | 0.16 | 0.26 | 0.000 | no |
| gear, step 5 ps, trtol 100 | 346 | -149.3 | -143.1 | -197.8 | -143.2 | -133.38 | -134.55 | -113.71 | -116.23 | 1.31 | 1.70 | 0.000 | no |
| sparse, step 10 ps | 1218 | -112.9 | -124.6 | -112.9 | -123.7 | -106.18 | -106.52 | -115.71 | -117.80 | 28.59 | 28.15 | 0.999 | no |

The cheapest setting that serves is reltol 1e-5, and the bench uses it. Our findings from the table:

* **Time step.** Every step over 2.5 ps misses. At 5 ps the −60 dBm readings stay within 0.24 dB, but at
  −50 dBm they are off by 2 to 5 dB and the floor rises to −135 dBc. LTE cuts most steps at 5 ps and
  longer, and raising trtol to 100 keeps the steps whole without mending the readings, so the error is the
  integration itself. Gear was no better than trap at 5 ps. A run costs about 2.5 ms a step, so the step
  sets the time.
* **Tolerances.** reltol 1e-5 and 1e-4 lowered the Hann floor at −50 dBm from −148 to −171 and −182 dBc at
  the same cost, while abstol 1e-14 put the readings 4.4 dB off and took a third longer.
* **Settling.** Starting the window at 70 or 50 ns saves 10 to 16 % and moves a reading by 0.15 to 0.36 dB,
  over the rule with the bench's reltol.
* **Window.** The rectangular floor is −153 dBc at −60 dBm and −133 dBc at −50 dBm at every tolerance. It
  rises 2 dB a dB of level, as a bias still settling from the ramp would make it, and it puts the
  reference's readings 0.36 to 0.42 dB from the Hann ones. Through the Hann taper the floor at −60 dBm is
  −203 dBc.
* **Solver.** KLU took 217 s where Sparse 1.3 took 1218 s for the same deck at 10 ps.

No setting shortens a 300 ns run at 2.5 ps on this netlist, so the budget is met by the number of
levels (below) and by the step that sign-off's level allows (next).

## Step convergence

A reading is only as good as the step that made it. Each deck takes the largest step whose halving
moves every decided reading by under 0.2 dB on the netlist that it runs on, and a level that shows no
such step is not used in a fit (review G2). `benches/step_study.py` runs the bench's deck at −60 and
−50 dBm on the design's schematic at tt and on sign-off's extracted tt netlist, at a ladder of steps
that halve, and prints how far each halving moves each product's IM3 through the bench's Hann window.

Run of 2026-12-24 (`python benches/step_study.py`, the extracted base from
`signoff sim signoff/lna.toml twotone --corner tt --samples 0` of the committed layout, eight runs side
by side):

| netlist | level dBm | step ps | 915 MHz dBc | 885 MHz dBc | 915 MHz move on halving dB | 885 MHz move on halving dB |
|---|---|---|---|---|---|---|
| extracted | −60 | 4 | −133.43 | −134.54 | 0.16 | 0.19 |
| extracted | −60 | 2 | −133.27 | −134.73 | | |
| extracted | −50 | 4 | −115.72 | −118.00 | 2.45 | 3.28 |
| extracted | −50 | 2 | −113.27 | −114.73 | | |
| schematic | −60 | 2.5 | −139.26 | −137.74 | 0.51 | 0.20 |
| schematic | −60 | 1.25 | −139.76 | −137.55 | 0.26 | 0.10 |
| schematic | −60 | 0.625 | −140.03 | −137.45 | 0.14 | 0.05 |
| schematic | −60 | 0.3125 | −140.16 | −137.39 | | |
| schematic | −50 | 2.5 | −128.61 | −120.76 | 4.43 | 2.03 |
| schematic | −50 | 1.25 | −124.18 | −118.73 | 0.36 | 0.14 |
| schematic | −50 | 0.625 | −123.82 | −118.87 | 0.18 | 0.07 |
| schematic | −50 | 0.3125 | −123.64 | −118.94 | | |

Every reading of the table is decided. What the table sets:

| deck | netlist | levels read | step |
|---|---|---|---|
| two-tone and cancel benches in sign-off | extracted, every corner and sample | −60 dBm | 4 ps |
| `make check-twotone` | schematic, tt | −60 and −50 dBm | 0.625 ps |
| `make check-predictor` and `make compare` | schematic, tt | −60, −55 and −50 dBm | 0.625 ps |

* **Extracted.** 4 ps holds at −60 dBm, with the 885 MHz product at 0.19 dB. At −50 dBm the 4 ps
  readings lie 2.5 and 3.3 dB from 2 ps, and no run finer than 2 ps was made, so the extracted block's
  −50 dBm is used in no fit. Sign-off reads −60 dBm alone.
* **Schematic.** Each halving moves the 915 MHz reading about half as much as the one before, so the
  error here falls as the step and not as its square, and the 0.625 ps reading still lies about 0.14 dB
  from where the ladder goes at −60 dBm. The schematic sits nearer the null than the extracted block
  (−140 against −133 dBc at −60 dBm), so a small error in either path's IM3 moves the sum further.
  2.5 ps, the schematic's step before this study, put the 915 MHz product 4.4 dB off at −50 dBm.
* **Predictor comparison.** `towline.compare` runs its own deck (`benches/twotone_pre.sp`, ideal bias
  voltages, reltol 1e-6, a rectangular window), which this study did not halve on its own. It takes the
  schematic's 0.625 ps from `towline.benchrun`. At that step the sized point's −50 dBm readings are
  decided where at 2.5 ps they were not, and the 915 MHz product misses both models by over 5 dB of IM3
  (listed in the design's `compare_misses.toml`).

At 0.625 ps a schematic run costs four times one at 2.5 ps, 424 to 431 s with ten side by side in
this study. `make check-twotone` runs its two levels side by side.

The extracted 4 ps was first set against 2.5 ps at every corner. The deck was run at 5 and 4 ps on
sign-off's extracted netlists of the committed design, in a scratch copy of the project with only the
step changed (`signoff sim signoff/lna.toml twotone`, every corner and sample 1, 2026-12-24), and each
reading was held to the same run of the CI of c204427 at 2.5 ps. No run cut a step in the window, and
every reading was decided.

| corner | 915 MHz, 2.5 ps | 885 MHz, 2.5 ps | 915 MHz, 5 ps | 885 MHz, 5 ps | 915 MHz, 4 ps | 885 MHz, 4 ps | floor at 4 ps |
|---|---|---|---|---|---|---|---|
| tt | +6.66 dBm | +7.34 dBm | +0.095 dB | −0.117 dB | +0.058 dB | −0.070 dB | −199.7 dBc |
| tt_cold | +8.81 dBm | +10.92 dBm | −0.017 dB | −0.284 dB | −0.001 dB | −0.158 dB | −196.3 dBc |
| tt_hot | +7.01 dBm | +7.55 dBm | | | +0.042 dB | −0.040 dB | −203.3 dBc |
| ss_cold | +6.47 dBm | +7.35 dBm | +0.064 dB | −0.102 dB | +0.039 dB | −0.060 dB | −198.3 dBc |
| ss_hot | +4.85 dBm | +5.16 dBm | +0.043 dB | −0.027 dB | +0.028 dB | −0.014 dB | −201.0 dBc |
| ff_cold | +5.21 dBm | +5.14 dBm | +0.227 dB | −0.246 dB | +0.133 dB | −0.154 dB | −195.0 dBc |
| ff_hot | +4.17 dBm | +4.33 dBm | +0.054 dB | −0.043 dB | +0.034 dB | −0.025 dB | −202.3 dBc |
| tt, sample 1 | +6.75 dBm | +7.48 dBm | +0.093 dB | −0.119 dB | +0.058 dB | −0.070 dB | −200.0 dBc |

The tt_hot run at 5 ps was stopped before it ended. On the extracted block the change grows as the
square of the step, as trapezoidal integration's does: at tt_cold the 885 MHz reading moves 0.158 dB at
4 ps and 0.284 dB at 5 ps, against 0.158 × (25 − 6.25)/(16 − 6.25) = 0.30 dB from the square law.

### Cost of an extracted run

The extracted netlist of the sized point holds 1611 equations, 138 transistor fingers and 5530
resistors. One 4 ps run at tt alone took 431 s (`rusage all`, 2026-12-24): 75,021 steps of two Newton
iterations, 211 s of factoring, 151 s of device loading and 18 s of solving. Sign-off's netlist is
already reduced (`_fewer` in sign-off removes inner nodes), and dropping every resistor over 100 kΩ
from a scratch copy left the factoring time within 6 %, so the fill comes from the fingers' own nodes
and the meshes between them. `.options bypass=1` took 55 % more iterations on a 20 ns run, and Sparse 1.3
took four times KLU's time there. Fewer, wider fingers would cut both the devices and the meshes, and
that is a change of the layout, not made here.

## Budget

Sign-off runs the two-tone deck once at each of the seven corners and once for each of the 30 mismatch
samples of the `iip3_mismatch` row, and the cancel deck once at tt, as many runs side by side as the
machine has cores. Each run of the two-tone deck holds one transient and the cancel run two, so sign-off
makes 39 extracted transients at 4 ps. One took 431 s alone in the cost study (Cost of an extracted run),
and 178 to 263 CPU seconds each in the CI below. Two levels
would double that, so sign-off's short form takes −60 dBm alone, where the sized point's IM3 stands 59 to
80 dB over the floor in every run. Each product is then fitted with the slope held at 3 from one level,
and the free slope is read on the schematic by `make check-twotone`, at −60 and −50 dBm.

Sign-off needs only the netlists and the layouts, so `.ci/run` builds those and then runs `make test` and
`make` beside it, each into a log that it prints when the job ends. In `make` the two schematic checks at
0.625 ps run side by side, `make check-twotone` with its two levels and `make check-predictor LEVELS=-50`
with its four transients. The extraction cache takes two writers of one entry, each in its own run folder.

| fresh-clone CI of 98a0f59 with an empty HOME, 2026-12-25, 8 cores | wall time |
|---|---|
| whole | 33 min 4 s |
| `make venv netlists layout` | 36 s |
| `make test`, beside sign-off | 8 min 24 s of pytest |
| `make`, beside sign-off | 18 min 3 s |
| its four `check-predictor` transients | 2110 s of ngspice, 528 s each |
| sign-off's spec check | 30 min 52 s |
| sign-off's faults check | 1 min 35 s |

In that run sign-off's ngspice runs took 179 CPU minutes in all, read off each process every 2 s. The
37 extracted two-tone transients took 134 CPU minutes (178 to 263 s each, 180 to 429 s of wall time) and
the cancel bench's two 7.3, so the 39 transients of the two-tone and cancel benches took 141 CPU
minutes. The p1db runs took 18, the sp runs 14, the noise runs 3 and the op runs 2.5. A machine of two
cores would need at least 90 minutes for those runs alone, so CI would not hold its 60 minutes there.
The first fresh-clone CI of this change (b750f14) took 50 min 46 s, with other runs of 2026-12-25 on the
same cores. The fresh-clone CI of b0b48f3, the same code with only docs and comments changed, took
44 min 17 s alone on the machine, and its sign-off runs took 226 CPU minutes against 179, so the
machine's own pace moved by a quarter between the two runs.

## Results on the extracted block

Fresh-clone CI of b750f14, 2026-12-25, −60 dBm a tone at 4 ps (the CI of 98a0f59 read every figure
within 0.003 dB of it):

| corner | IIP3 at 915 MHz | IIP3 at 885 MHz | lower IIP3 | floor |
|---|---|---|---|---|
| tt | +6.71 dBm | +7.27 dBm | +6.71 dBm | −200.0 dBc |
| tt_cold | +8.81 dBm | +10.77 dBm | +8.81 dBm | −197.4 dBc |
| tt_hot | +7.05 dBm | +7.51 dBm | +7.05 dBm | −201.8 dBc |
| ss_cold | +6.51 dBm | +7.30 dBm | +6.51 dBm | −197.8 dBc |
| ss_hot | +4.88 dBm | +5.15 dBm | +4.88 dBm | −203.0 dBc |
| ff_cold | +5.34 dBm | +4.99 dBm | +4.99 dBm | −192.6 dBc |
| ff_hot | +4.21 dBm | +4.30 dBm | +4.21 dBm | −202.9 dBc |

The floor is the higher of the two products'. The `iip3` row (at least +5 dBm) misses at ss_hot, ff_hot
and, by 0.01 dB, at ff_cold, and stays in `signoff/pending`. At 2.5 ps (`signoff run signoff/lna.toml
-v`, 2026-12-24) ff_cold read +5.13 dBm, and the step table above puts 0.154 dB of that move on the
step. The 30 mismatch samples at tt read +6.09 to +7.48 dBm (mean +6.72 dBm, standard deviation
0.35 dB), so the `iip3_mismatch` row is met. The stretch target of +15 dBm at tt is missed.

The cancel bench reads +6.71 dBm with the aux path and +2.84 dBm with SB open at tt, a gain of 3.88 dB
against the row's 10 dB. The optimiser predicted +10.26 dBm and 7.78 dB with the layout's pin wiring, and
the schematic reads +8.72 dBm at 0.625 ps (`make check-twotone` in the same CI) and a gain of 5.81 dB
(below, at 2.5 ps), so most of the loss comes with the extracted layout. Every reading of this run is
decided.

## Mismatch

The `iip3_mismatch` row runs the two-tone deck on the 30 fixed-seed mismatch samples of sign-off at tt on
the extracted block, in the short form above (−60 dBm). Sign-off draws each sample from the kit's `tt_mm`
models, where every device carries its own draw. In nfet_01v8 that draw is the threshold alone. The deck
prints the main and aux currents of its operating point (`main_ma`, `aux_ma`) beside the figures, so the
spread of the currents comes from the same runs.

Sign-off's 30 samples in the fresh-clone CI run of commit 711631f (2026-12-24):

| figure | mean | σ | least | greatest |
|---|---|---|---|---|
| IIP3, lower product | +6.66 dBm | 0.34 dB | +6.05 dBm (sample 6) | +7.40 dBm (sample 10) |
| aux current | 0.323 mA | 0.020 mA | 0.288 mA (sample 26) | 0.356 mA (sample 24) |
| main current | 4.59 mA | 0.19 mA | 4.25 mA (sample 25) | 4.94 mA (sample 10) |

The nominal tt run reads +6.66 dBm at 0.319 and 4.570 mA. The aux current spreads by 6.2 % (σ) because
the stand-in sets VBA on a replica of one finger, and the IIP3 of a sample falls as its aux current rises
(correlation −0.46, −0.008 dB a µA), so the aux current carries about a fifth of the IIP3 variance. The
rest was not split by device. The row's limit is +5 dBm, 1.05 dB under the least
sample.

M_B's own threshold is a small part of this. `benches/mismatch_study.py` (`make mismatch-study`) runs
the same deck with nominal models and an offset on each of M_B's 64 fingers alone, drawn with the kit's
sigma of one finger, 3.99 mV, which is 0.50 mV for the whole device. The kit's threshold term cannot be
set on an instance (ngspice keeps the model's own), so the offset is a DC source in series with each
finger's gate, which `tests/test_mismatch.py` holds to the kit's own threshold shift within 3 % of the
current's change. The aux replica of the stand-in is one finger of M_B, so it carries 3.99 mV against
M_B's 0.50 mV, and it is the replica that moves the aux current of a sample.

The study ran on the schematic at tt (`--base` of a `signoff sim ... --schematic --at wiring=0` run,
2026-12-24), where a run costs a quarter of an extracted one, beside sign-off's own 30 samples on the
same schematic:

| mismatch | IIP3 mean | IIP3 σ | IIP3 range | aux current σ |
|---|---|---|---|---|
| M_B alone | +8.88 dBm | 0.020 dB | +8.83 to +8.90 dBm | 0.004 mA |
| every device | +8.64 dBm | 0.252 dB | +8.14 to +8.96 dBm | 0.021 mA |

M_B's own threshold carries 0.6 % of the IIP3 variance and 3.0 % of the aux current's. Four samples of
the same study on the extracted tt netlist read +6.64 to +6.66 dBm and 0.318 to 0.322 mA. The spread of
the cancellation therefore comes from the replica that sets VBA and from the main path, which the bias
block decides: a replica of several fingers of M_B would shrink the aux current's spread by the root of
their number.

## Second readings

**Recomputed from the printed levels.** `python -m towline.twotonecheck --printed POST_LOG` computes each
product's IIP3 again from the post's own printed lines with the hand formula `pin + (tone − IM3)/2` in dBm,
averaged over the decided levels, and fails over 0.01 dB.
On sign-off's tt run (`build/signoff/lna/spec/twotone/tt/post.log`, 2026-12-24) it gives +6.660 and
+7.340 dBm against the printed +6.658 and +7.341 dBm.
`tests/test_twotonecheck.py` holds the same on a committed post output, and a figure off by the factor of
the slope fails it.

**Against the predictors.** `make check-twotone` runs the two-tone deck on the design's schematic at tt
at −60 and −50 dBm and holds each product's IIP3 at its lowest decided level to both models at the design
currents, within 0.9 dB. The models are third-order, and near the null the fifth order bends the IM3 line
by −50 dBm, so a fit over both levels would not be a fair test (review T4). The run of 2026-12-24:

| product | schematic, −60 dBm | Volterra | difference | WNL | difference | post's fit over −60 and −50 dBm |
|---|---|---|---|---|---|---|
| 915 MHz | +9.63 dBm | +10.35 dBm | +0.72 dB | +10.06 dBm | +0.43 dB | +11.97 dBm |
| 885 MHz | +8.87 dBm | +8.58 dBm | −0.29 dB | +8.62 dBm | −0.26 dB | +9.62 dBm |

On the schematic the floor at −50 dBm is −138.6 dBc, so the 915 MHz line there is decided by only
0.03 dB and its free slope of 2.06 says little. Swapping the products puts a reading 1.19 to 1.48 dB off
each model, and a slope of 2 in place of 3 moves a figure by tens of dB, so both are caught. The cancel deck on the schematic at tt read +8.87 dBm with
the aux path and +3.06 dBm with SB open, 5.81 dB of gain, against 5.42 dB from the Volterra model
(scratch run of `benches/cancel.sp` through `towline.benchrun`, 2026-12-24, not kept). An earlier
scratch run at reltol 1e-4 read the same within 0.001 dB.
