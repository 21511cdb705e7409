# Volterra predictor

The predictor gives the IM3 current of the core at 2f2 − f1 as a complex number, so that the optimiser
can find the null where the aux device's IM3 cancels the main device's. It follows the harmonic-input
analysis of *Highly Linear Low Noise Amplifier* (section 2.3 and Appendix A), derived again in sympy for
our circuit (`towline/volterra.py`). The coefficients come from the extraction (doc/extraction.md), and
`towline/predict.py` puts the two together for a design at a corner. The second predictor, the
weak-nonlinearity model of doc/wnl.md, keeps node X and every term, and it is the one that agrees with
the transients.

## The circuit

The model is the input side of the core down to node X. Node X, the source of the cascode, is taken as
AC ground, and the output is the current that the devices draw from it.

| element | from | to | value in the design |
|---|---|---|---|
| rs, C_BLOCK, L_G, R_LG | source EMF | RFIN | 50 Ω, 100 pF, 9.3 nH with ωL/Q |
| R_GA | RFIN | AC ground | res_xhigh_po at the corner's sheet resistance |
| C_EX, Cgs of M_A | RFIN | SA | cap_mim_m3_1 at the corner, Cgs from the extraction |
| Cgd + Cgb of M_A | RFIN | AC ground | cgg − cgs from the extraction |
| L_A, R_LA | SA | ground | 3.9 nH with ωL/Q, plus the SA pin wiring for the extracted block |
| C_C | SA | GB | cap_mim_m3_1 at the corner |
| R_GB | GB | AC ground | res_xhigh_po |
| Cgs of M_B | GB | SB | extraction |
| Cgd + Cgb of M_B | GB | AC ground | extraction |
| L_B, R_LB | SB | ground | 1.5 nH with ωL/Q, plus the SB pin wiring; absent with SB open |

Each device is i = g1 v + g2 v² + g3 v³ in its gate-source voltage, with the coefficients of one finger
times the finger count. Unlike the thesis we keep g1 and g2 of M_B, the bias resistors, C_EX and C_C, and
we evaluate the kernels at the exact frequencies (s2 − s1 at 10 MHz and 2s2), not with Δs = 0. The
first-order solve, the second-order currents g2 v1 v1 at s1 + s2 and the third-order currents
g3 v1 v1 v1 + (2/3) g2 Σ v1 v2 are written on the nodal matrix in sympy, and H1 and H3(s2, s2, −s1) are
lambdified once. For tones of EMF amplitude A the IM3 current is (3/4) A³ H3, and

    IIP3 = (4/3) |H1(f2)| / |H3| / (8 rs)   (per-tone available power)

`im3_parts` splits H3 into the parts made by each device's own third-order current, so that the two
predictors can be compared as complex IM3 currents.

The DC operating point is solved on the extracted V_GS by V_DS grid of each finger, with the inductor
resistances in the sources and V_X from a source sweep of one cascode finger. For given gate voltages
it agrees with an ngspice operating point of the schematic within 0.5 % in both currents and 2 mV in V_X
(`tests/test_predict.py::test_operating_point_against_ngspice`).

## Checks of the closed form

| check | result | test |
|---|---|---|
| aux path removed against the textbook degenerated stage, ε = g3 − (2/3) g2² [2 Ze A1(Δs) + Ze A1(2s)] | 2.2e-13 relative on H1 and H3 | `tests/test_volterra.py::test_textbook_stage` |
| H1 against a direct nodal solve | exact to rounding | `test_h1_against_nodal_solve` |
| IIP3 against the scipy harmonic balance of the same circuit (`towline/balance.py`), at three test points and at the three points of the comparison below | within 5e-5 dB | `tests/test_volterra.py::test_iip3_against_harmonic_balance` (0.2 dB limit), `make check-predictor` |
| harmonic balance against the textbook stage | within 2e-5 dB | `tests/test_balance.py` |
| H1 and H3 of both IM3 products against the harmonic balance at 1 mV of EMF, with node X and the cascode (table below) | within 1.7e-4 relative | `tests/test_volterra.py::test_cascode_kernels_against_harmonic_balance` (1e-3 limit) |
| IIP3 of both products against the harmonic balance, same circuits | within 2.8e-4 dB | `test_cascode_iip3_against_harmonic_balance` (0.01 dB limit) |
| one IIP3 evaluation after lambdify | 0.072 ms, mean of 1000 | `benches/predictor_speed.py` |

The harmonic balance (`towline/balance.py`) solves the same polynomial circuit with its own numpy nodal
matrix, written apart from the sympy network of the closed form. It takes every circuit that
`lumped.Circuit` can hold: RFIN, SA, GB and SB, plus X, OUT and p2 with a cascode, and each device as its
gm, gds and gmb with the bulk on ground, its 3x3 capacitance matrix, and a drain current from its whole
Taylor polynomial in v_gs, v_ds and v_bs. With SB open M_B carries no current, but its capacitances still
load GB and X. The unknowns are the devices' nonlinear drain currents at every mixing product of order
five or below on the 5 MHz grid. They give the node voltages through the inverse nodal matrix of each
bin, the polynomial and its three partial derivatives are taken in the time domain by a 4096-point FFT,
and scipy's root finder drives the currents to agree. A solve is accepted when the nodal residual is
under 1e-12 of the source current. Order seven and 8192 points change its phasors by less than the test
limit of 1e-9. Without a cascode the output is the current drawn from X, with one it is the voltage at p2,
and IIP3 is read at −60 dBm per tone from the ratio of the two lines. Unlike the closed form it refuses a
lossless L_A, L_B or L_D (rla, rlb or rld of zero), because that shorts its node at DC.

The closed form was checked against it on the Volterra cascode test case, with SB closed and open, and
with M_C taken out so that X is on AC ground while the devices keep gds, gmb, the 3x3 capacitances and
every term (`pytest -s tests/test_volterra.py -k harmonic_balance`, 2026-12-23):

| circuit | output | H3 error at 1 mV | IIP3 closed form less balance, 915 MHz | 885 MHz |
|---|---|---|---|---|
| cascode | voltage at p2 | 5.4e-5 | +5.3e-5 dB | +5.7e-5 dB |
| cascode, SB open | voltage at p2 | 1.1e-5 | +2.3e-5 dB | +2.3e-5 dB |
| X on AC ground | current drawn from X | 1.7e-4 | −2.6e-4 dB | −2.8e-4 dB |

The H3 error falls as the square of the drive (1.7e-6 at 0.1 mV for X on AC ground, same run), so it
is the fifth-order part of the line and not a difference of the models. One `iip3_dbm` call of the
harmonic balance takes 24 ms with the cascode and 8.8 ms at the aux-present test point, mean of 10
(`pytest -s tests/test_balance.py -k well_under`, 2026-12-23).

One IIP3 evaluation against one two-tone transient of the schematic (300 ns at 2.5 ps on one thread)
is 0.0719 ms against 65.0 s, a ratio of 9.0e5 (`benches/predictor_speed.py`, one run on 2026-12-23).

## First comparison with ngspice

`make compare` runs `benches/twotone_pre.sp` on the schematic at tt, with VBM and VBA from ideal sources
at the predictor's operating point. The main bias gives the design's 4.2 mA. The three points are the
aux path removed (SB open, as in the cancel bench), and VBA 50 mV either side of the predicted null.
Each point runs at −60, −55 and −50 dBm per tone, with tones at 895 and 905 MHz.

The deck settles for 100 ns and takes a coherent 200 ns window at 2.5 ps, with trapezoidal integration,
reltol 1e-6, abstol 1e-12 and vntol 1e-9. ngspice's points sit 0.7 ps off the window grid, and the offset
moves at each step that it cuts, so the samples are put on the grid by a cubic spline. Each tone is raised over the
first 50 ns, because a tone switched on at once kicks the slow gate-bias network (R_GA with C_BLOCK, about
2 µs), and its leakage read −110 dBc in the window. The floor of each level is the largest line between
700 and 1100 MHz where no product of order seven or below falls, and a level is decided when its IM3 line
is 10 dB or more above it.

The predicted powers at the load take the model's X current through the transimpedance from X to the
load, which the deck measures with an AC current out of X at each tone and product. That transimpedance
holds the current that X's capacitance and the drain conductances take from the cascode. Taken from OUT
instead, it read 1.0 dB high at the upper point, where M_B carries 3.4 mA.

`make check-predictor`, 2026-12-23, predicted null at VBA = 0.6571 V, VBM = 0.8966 V:

| point | VBA V | level dBm | fund sim dBm | fund predicted | IM3 sim dBm | IM3 predicted | difference dB | floor dBc | decided |
|---|---|---|---|---|---|---|---|---|---|
| removed | 0.6571 | −60 | −47.02 | −47.15 | −176.53 | −178.75 | −2.22 | −192.3 | yes |
| removed | 0.6571 | −55 | −42.02 | −42.15 | −162.68 | −163.75 | −1.08 | −145.2 | yes |
| removed | 0.6571 | −50 | −37.02 | −37.15 | −147.44 | −148.75 | −1.31 | −146.1 | yes |
| below | 0.6071 | −60 | −47.83 | −48.19 | −179.20 | −178.36 | +0.84 | −144.3 | yes |
| below | 0.6071 | −55 | −42.83 | −43.19 | −164.02 | −163.36 | +0.67 | −135.2 | yes |
| below | 0.6071 | −50 | −37.83 | −38.19 | −150.25 | −148.36 | +1.89 | −127.8 | yes |
| above | 0.7071 | −60 | −46.28 | −46.54 | −170.18 | −175.23 | −5.05 | −146.5 | yes |
| above | 0.7071 | −55 | −41.28 | −41.54 | −155.56 | −160.23 | −4.67 | −140.1 | yes |
| above | 0.7071 | −50 | −36.28 | −36.54 | −139.88 | −145.23 | −5.35 | −132.8 | yes |

| point | main mA sim | predicted | aux mA sim | predicted | IIP3 sim dBm | IM3 slope | IIP3 predicted dBm | IIP3 by harmonic balance |
|---|---|---|---|---|---|---|---|---|
| removed | 4.246 | 4.260 | 0 | 0 | 5.10 | 2.91 | 5.84 | 5.84 |
| below | 4.218 | 4.232 | 0.637 | 0.637 | 5.83 | 2.89 | 5.12 | 5.12 |
| above | 4.106 | 4.121 | 3.383 | 3.392 | 1.97 | 3.03 | 4.39 | 4.39 |

The simulated IIP3 is the held-slope fit over the decided levels. The fundamentals agree within 0.36 dB
and the currents within 0.4 %. Six of the nine IM3 readings are within 3 dB. The upper point misses by 4.7
to 5.4 dB at every level, and it is listed as a miss in `benches/twotone_pre_misses.toml`, which
`make check-predictor` reads. A scratch run that held node X at AC ground (a 1 µF and 0.1 Ω shunt on X,
its current copied into OUT) moved the upper point's difference at −50 dBm to −2.5 dB but the lower one's
to +4.5 dB, so node X explains part of the miss and not all of it. The model also leaves out the V_DS
terms of both devices, whose source SA swings. The weak-nonlinearity model (doc/wnl.md) carries both and
is within 0.94 dB of the transient at that point.

A sweep of VBA in 10 mV steps around the predicted null, at −50 dBm only, shows where the two disagree
(`python -m towline.compare --sweep`, 2026-12-23). The transients put the least IM3 at VBA = 0.6268 V
(M_B near 0.93 mA), 32 mV under the prediction's least at 0.6590 V (1.6 mA), and the best simulated IIP3
is +7.06 dBm against a predicted +6.79 dBm at the predicted null.

| VBA offset from the null | −40 mV | −30 mV | −20 mV | −10 mV | 0 | +10 mV | +20 mV | +30 mV | +40 mV |
|---|---|---|---|---|---|---|---|---|---|
| aux mA | 0.773 | 0.932 | 1.117 | 1.330 | 1.575 | 1.855 | 2.173 | 2.532 | 2.934 |
| IM3 sim dBm | −151.38 | −152.00 | −151.29 | −149.39 | −147.11 | −145.06 | −143.37 | −141.96 | −140.81 |
| IM3 predicted dBm | −148.88 | −149.53 | −150.30 | −151.07 | −151.56 | −151.34 | −150.23 | −148.58 | −146.83 |
| difference dB | +2.51 | +2.47 | +0.99 | −1.68 | −4.45 | −6.28 | −6.86 | −6.62 | −6.02 |
| IIP3 sim dBm | 6.76 | 7.06 | 6.72 | 5.80 | 4.73 | 3.80 | 3.07 | 2.51 | 2.09 |
| IIP3 predicted dBm | 5.36 | 5.67 | 6.06 | 6.48 | 6.79 | 6.78 | 6.35 | 5.68 | 4.99 |

The Volterra model therefore places the aux bias of least IM3 about 30 mV too high on this design, which
the optimiser cannot take as it is. The difference grows with the aux current, as in the three-point
comparison.

Two things in these runs matter for the two-tone bench. The design point is not at a null: at the
predicted null the aux IM3 is 1.6 times the main path's and 172° from it, so the predicted IIP3 there is
only +6.8 dBm against +5.8 dBm with the aux path removed. And the floor of free bins does not bound the
error at the product bins. At −60 dBm the removed point reads a floor of −192 dBc, while its IM3 slope
from −60 to −55 dBm is 2.77 and from −55 to −50 dBm is 3.05.

## Prediction at the design currents

`make predict` (which runs `make extract` first) prints the prediction at the design currents at every
corner, with the pin wiring in the source resistances, and the Volterra null of VBA within 150 mV of the
design's. It prints the weak-nonlinearity model (doc/wnl.md) beside the Volterra model. From the run of
2026-12-23:

| corner | VBM V | VBA V | IIP3 dBm | SB open dBm | aux/main | phase | WNL IIP3 dBm | WNL SB open dBm | WNL aux/main | WNL phase | null VBA V | IIP3 at null dBm |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.9077 | 0.6513 | 7.37 | 5.66 | 1.507 | −169.1° | 4.82 | 4.62 | 0.437 | 133.1° | 0.6605 | 7.70 |
| tt_cold | 0.9170 | 0.7058 | 2.79 | 5.73 | 2.614 | −168.6° | 6.27 | 4.88 | 0.721 | 144.2° | at the edge | |
| tt_hot | 0.8933 | 0.5819 | 11.42 | 5.68 | 1.010 | −167.5° | 4.35 | 4.48 | 0.326 | 130.9° | 0.5959 | 21.19 |
| ss_cold | 0.9705 | 0.7450 | 3.75 | 6.38 | 2.497 | −171.5° | 6.31 | 5.20 | 0.734 | 143.0° | at the edge | |
| ss_hot | 0.9353 | 0.6315 | 9.31 | 5.99 | 1.061 | −159.1° | 4.85 | 4.56 | 0.302 | 153.2° | 0.6514 | 17.98 |
| ff_cold | 0.8270 | 0.6583 | 0.65 | 4.47 | 3.010 | −168.0° | 0.02 | 1.40 | 0.274 | 85.1° | at the edge | |
| ff_hot | 0.8380 | 0.5348 | 11.09 | 5.64 | 0.967 | −166.5° | 2.60 | 3.30 | 0.210 | 94.0° | 0.5520 | 21.13 |

By the Volterra model the aux IM3 grows from about 1.0 times the main path's when hot to 2.5 to 3.0 times
when cold at a fixed aux current, because g3 of M_B in weak inversion rises as the temperature falls.
The weak-nonlinearity model, which agrees with the transients where both were run, gives a different
picture: the aux IM3 is 0.21 to 0.73 of the main path's and 85 to 153° from it, so the design point
cancels little at any corner (review row W5). "At the edge" means that the least |H3| lies at the low end
of the sweep, so there is no Volterra null within 150 mV.
