# Volterra predictor

The predictor gives the IM3 of the LNA at 2f2 − f1 and at 2f1 − f2 as complex numbers, so that the
optimiser can find the null where the aux device's IM3 cancels the main path's. It follows the
harmonic-input analysis of *Highly Linear Low Noise Amplifier* (section 2.3 and Appendix A), derived
again in sympy for our circuit (`towline/volterra.py`), with node X, the cascode M_C, the output match
and the v_ds and v_bs terms of the devices added. The coefficients come from the extraction
(doc/extraction.md), and `towline/predict.py` puts the two together for a design at a corner. The
second predictor, the weak-nonlinearity model of doc/wnl.md, solves the same network by its own nodal
analysis and keeps the charges and the package as well.

## The circuit

The model runs from the source EMF to the 50 Ω load. M_C has its gate on AC ground and its source on
node X, where the drains of M_A and M_B meet.

| element | from | to | value in the design |
|---|---|---|---|
| rs, C_BLOCK, L_G, R_LG | source EMF | RFIN | 50 Ω, 100 pF, 9.3 nH with ωL/Q |
| R_GA | RFIN | AC ground | res_xhigh_po at the corner's sheet resistance |
| C_EX | RFIN | SA | cap_mim_m3_1 at the corner |
| L_A, R_LA | SA | ground | 3.9 nH with ωL/Q, plus the SA pin wiring for the extracted block |
| C_C | SA | GB | cap_mim_m3_1 at the corner |
| R_GB | GB | AC ground | res_xhigh_po |
| L_B, R_LB | SB | ground | 1.5 nH with ωL/Q, plus the SB pin wiring; absent with SB open |
| M_A, M_B, M_C | RFIN/X/SA, GB/X/SB, AC ground/OUT/X | bulk on ground | extracted, finger count times one finger |
| L_D, R_LD | OUT | AC ground | 20 nH with ωL/Q |
| C_OUT | OUT | p2 | 1.5 pF |
| load | p2 | ground | 50 Ω |

Each device is its gm, gds and gmb, ngspice's 3×3 capacitance matrix at its bias (overlap, junctions
and transcapacitances), and a drain current

    i_d = g2 v_gs² + g3 v_gs³ + Σ G_mnl v_gs^m v_ds^n v_bs^l

over the term groups that the term study of doc/wnl.md ("Which terms carry the main path's IM3") shows
moving their path's IM3 by more than 0.5 dB at tt. That keeps every group of M_A and M_B and the g2, g3
and v_ds terms of M_C. M_C's v_bs terms (0.04 and 0.06 dB), the charges' nonlinearity (0.01 dB on the
main path, 0.16 dB on the aux path) and the package (0.01 dB) are left out. The coefficients are the
terminal Taylor terms of `extract.terminal_taylor` and the capacitances those of `extract.admittance`,
the same data that the weak-nonlinearity model reads.

The node equations are written in sympy, solved in closed form for the node voltages per unit drive
(the EMF, a unit nonlinear current through each device, and a unit current drawn from X) and lambdified
once, which takes about 1.4 s. The nonlinear currents are derived in sympy from each device's polynomial
by the harmonic-input method: the first-order controls of three marked tones, and the second-order
controls of each pair, are put into the polynomial and the coefficient of the markers is kept. Numerically
the kernels are then composed in the usual order, first order at f2 and −f1, second order at 2f2 and
f2 − f1 from every device's second-order current, and third order at 2f2 − f1. We keep g1 and g2 of M_B,
the bias resistors, C_EX and C_C, and the exact mixing frequencies (s2 − s1 at 10 MHz, not Δs = 0). For
tones of EMF amplitude A the output at 2f2 − f1 is (3/4) A³ H3, and

    IIP3 = (4/3) |H1(f2)| / |H3| / (8 rs)   (per-tone available power)

with both kernels of the voltage at p2. The other product is the same kernel with the tones swapped, and
the predictor reports the lower IIP3 with its product named. `h1`, `h3` and `im3_parts` give the
kernels as the current drawn from node X that gives the same output (the output over the network's
transimpedance from X to p2), split into the main path (M_A and M_C) and the aux device, so that the two
predictors and the two-tone deck's transimpedance can be compared as currents at X. A circuit without a
cascode is the thesis's: node X on AC ground and the output the current drawn from it. The textbook
check and the harmonic balance use it.

The null search sweeps VBA over ±100 mV of the design's in 5 mV steps, then over ±10 mV of the least in
0.5 mV steps, and minimises the larger of the two products over its own fundamental. Every point of a
sweep has its own three-terminal fit of M_B with V_DS and V_BS held at the middle point's, and its
capacitances are interpolated between seven operating points.

The DC operating point is solved on the extracted V_GS by V_DS grid of each finger, with the inductor
resistances in the sources and V_X from a source sweep of one cascode finger. For given gate voltages
it agrees with an ngspice operating point of the schematic within 0.5 % in both currents and 2 mV in V_X
(`tests/test_predict.py::test_operating_point_against_ngspice`).

## Checks of the closed form

| check | result | test |
|---|---|---|
| aux path removed against the textbook degenerated stage, ε = g3 − (2/3) g2² [2 Ze A1(Δs) + Ze A1(2s)] | 2.2e-13 relative on H1 and H3 | `tests/test_volterra.py::test_textbook_stage` |
| H1 against a direct nodal solve | exact to rounding | `test_h1_against_nodal_solve` |
| IIP3 against the scipy harmonic balance of the same circuit (`towline/balance.py`), at three test points, and at the four points of the comparison below at both products | within 5e-5 dB at the test points, equal to 0.01 dB at the comparison's | `tests/test_volterra.py::test_iip3_against_harmonic_balance` (0.2 dB limit), `make check-predictor` |
| harmonic balance against the textbook stage | within 2e-5 dB | `tests/test_balance.py` |
| H1 and H3 of both IM3 products against the harmonic balance at 1 mV of EMF, with node X and the cascode (table below) | within 1.7e-4 relative | `tests/test_volterra.py::test_cascode_kernels_against_harmonic_balance` (1e-3 limit) |
| IIP3 of both products against the harmonic balance, same circuits | within 2.8e-4 dB | `test_cascode_iip3_against_harmonic_balance` (0.01 dB limit) |
| the cascode test case, SB closed and open, solved by the weak-nonlinearity model's own nodal analysis (`wnl.from_lumped`) | H1 and every device's part of H3 within 1e-9, both products | `tests/test_volterra.py::test_cascode_kernels_against_the_network_solve` |
| a cascode of 1000 S with no capacitance or terms, against the same circuit with X on AC ground | within 1e-4 | `test_ideal_cascode_reduces_to_node_x_at_ground` |
| the design at tt, against the weak-nonlinearity model with the charges, the package and M_C's v_bs terms cut | 1.8e-9 of the main path's IM3 at tt and ff_cold over the 101-point VBA sweep | `tests/test_wnl.py::test_both_models_on_the_same_terms_agree` (1e-6 limit) |
| one IIP3 evaluation after lambdify | see below | `benches/predictor_speed.py` |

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
at the predictor's operating point for the design's currents (4.2 and 1.4 mA). The four points follow the
design's aux bias, not either model.

| point | VBM | VBA | SB |
|---|---|---|---|
| removed | the design's | the design's | open, as in the cancel bench |
| below | the design's | the design's − 50 mV | connected |
| sized | the design's | the design's | connected |
| above | the design's | the design's + 50 mV | connected |

Each point runs at −60, −55 and −50 dBm per tone, with tones at 895 and 905 MHz, and both IM3 products are
read, 915 MHz (2f2 − f1) in dBc of the 905 MHz tone and 885 MHz (2f1 − f2) in dBc of the 895 MHz tone. The
Volterra model gives the 885 MHz product with the tones swapped. Because the points do not move with a
model, a change of the Volterra or WNL code leaves every transient as it was. A run folder keeps its
transient when its deck, models include, cells, board files, point file and `.spiceinit` hash to the value
that its last good run wrote, and runs again when an input changed, an output is missing or the last run
failed its log check. `make check-predictor LEVELS=-50` runs the −50 dBm level only, and `make` runs it
so that the g3 fault finds the clean transients in its copies of the project.

| `make check-predictor LEVELS=-50 SPICE_JOBS=2`, 2026-12-23 | wall time |
|---|---|
| from an empty `build/predict/compare` (4 transients, 378.5 s of ngspice) | 3 min 20 s |
| again, every transient reused | 4.0 s |

The deck settles for 100 ns and takes a coherent 200 ns window at 2.5 ps, with trapezoidal integration,
reltol 1e-6, abstol 1e-12 and vntol 1e-9. ngspice's points sit 0.7 ps off the window grid, and the offset
moves at each step that it cuts, so the samples are put on the grid by a cubic spline. Each tone is raised over the
first 50 ns, because a tone switched on at once kicks the slow gate-bias network (R_GA with C_BLOCK, about
2 µs), and its leakage read −110 dBc in the window. The floor of each level is the largest line between
700 and 1100 MHz where no product of order seven or below falls. Each product is decided on its own when
its line is 10 dB or more above the floor, and each is fitted over its own decided levels. The IIP3 of a
point is the lower of the two, with its product named.

The predicted powers at the load take the model's X current through the transimpedance from X to the
load, which the deck measures with an AC current out of X at both tones and both products. That
transimpedance holds the current that X's capacitance and the drain conductances take from the cascode.
Taken from OUT instead, it read 1.0 dB high at the upper point of an earlier run, where M_B carried 3.4 mA.

`make check-predictor`, 2026-12-23, design's VBA = 0.6500 V, VBM = 0.8966 V (difference is the Volterra
prediction less the transient):

| point | VBA V | level dBm | product | tone sim dBm | tone predicted | IM3 sim dBm | IM3 predicted | difference dB | floor dBc |
|---|---|---|---|---|---|---|---|---|---|
| removed | 0.6500 | −60 | 915 MHz | −47.02 | −47.15 | −176.54 | −178.75 | −2.22 | −192.4 |
| removed | 0.6500 | −60 | 885 MHz | −47.03 | −47.15 | −177.03 | −179.06 | −2.03 | −192.4 |
| removed | 0.6500 | −55 | 915 MHz | −42.02 | −42.15 | −162.68 | −163.75 | −1.08 | −145.1 |
| removed | 0.6500 | −55 | 885 MHz | −42.03 | −42.15 | −162.77 | −164.06 | −1.29 | −145.1 |
| removed | 0.6500 | −50 | 915 MHz | −37.02 | −37.15 | −147.44 | −148.75 | −1.31 | −145.9 |
| removed | 0.6500 | −50 | 885 MHz | −37.03 | −37.15 | −148.02 | −149.06 | −1.04 | −145.9 |
| below | 0.6000 | −60 | 915 MHz | −47.79 | −48.14 | −178.48 | −178.07 | +0.41 | −145.0 |
| below | 0.6000 | −60 | 885 MHz | −47.79 | −48.12 | −178.45 | −178.12 | +0.33 | −145.0 |
| below | 0.6000 | −55 | 915 MHz | −42.79 | −43.14 | −163.21 | −163.07 | +0.14 | −135.8 |
| below | 0.6000 | −55 | 885 MHz | −42.79 | −43.12 | −163.08 | −163.12 | −0.04 | −135.8 |
| below | 0.6000 | −50 | 915 MHz | −37.79 | −38.14 | −149.46 | −148.07 | +1.39 | −128.4 |
| below | 0.6000 | −50 | 885 MHz | −37.79 | −38.12 | −149.97 | −148.12 | +1.85 | −128.4 |
| sized | 0.6500 | −60 | 915 MHz | −47.75 | −48.16 | −178.27 | −181.26 | −2.99 | −142.3 |
| sized | 0.6500 | −60 | 885 MHz | −47.76 | −48.15 | −178.65 | −180.93 | −2.29 | −142.3 |
| sized | 0.6500 | −55 | 915 MHz | −42.75 | −43.16 | −165.37 | −166.26 | −0.90 | −133.9 |
| sized | 0.6500 | −55 | 885 MHz | −42.76 | −43.15 | −165.96 | −165.93 | +0.02 | −133.9 |
| sized | 0.6500 | −50 | 915 MHz | −37.75 | −38.16 | −148.73 | −151.26 | −2.54 | −126.3 |
| sized | 0.6500 | −50 | 885 MHz | −37.76 | −38.15 | −149.68 | −150.93 | −1.26 | −126.3 |
| above | 0.7000 | −60 | 915 MHz | −46.52 | −46.82 | −170.67 | −176.34 | −5.67 | −145.3 |
| above | 0.7000 | −60 | 885 MHz | −46.57 | −46.86 | −171.23 | −176.91 | −5.68 | −145.3 |
| above | 0.7000 | −55 | 915 MHz | −41.52 | −41.82 | −156.27 | −161.34 | −5.06 | −138.8 |
| above | 0.7000 | −55 | 885 MHz | −41.57 | −41.86 | −156.80 | −161.91 | −5.11 | −138.7 |
| above | 0.7000 | −50 | 915 MHz | −36.52 | −36.82 | −140.52 | −146.34 | −5.82 | −131.7 |
| above | 0.7000 | −50 | 885 MHz | −36.57 | −36.86 | −141.06 | −146.91 | −5.85 | −131.6 |

Every reading is decided.

| point | main mA sim | predicted | aux mA sim | predicted | product | IIP3 sim dBm | IM3 slope | IIP3 predicted dBm | by harmonic balance |
|---|---|---|---|---|---|---|---|---|---|
| removed | 4.246 | 4.260 | 0 | 0 | 915 MHz | 5.10 | 2.91 | 5.84 | 5.84 |
| removed | | | | | 885 MHz | 5.29 | 2.90 | 5.89 | 5.89 |
| below | 4.221 | 4.236 | 0.554 | 0.554 | 915 MHz | 5.46 | 2.90 | 5.00 | 5.00 |
| below | | | | | 885 MHz | 5.52 | 2.85 | 4.93 | 4.93 |
| sized | 4.185 | 4.200 | 1.399 | 1.400 | 915 MHz | 5.68 | 2.95 | 6.60 | 6.60 |
| sized | | | | | 885 MHz | 6.00 | 2.90 | 6.33 | 6.33 |
| above | 4.119 | 4.134 | 3.061 | 3.068 | 915 MHz | 2.15 | 3.01 | 4.80 | 4.80 |
| above | | | | | 885 MHz | 2.40 | 3.02 | 4.96 | 4.96 |

The simulated IIP3 is the held-slope fit over the decided levels, and at every point the lower one is at
915 MHz, by 0.06 to 0.32 dB. The fundamentals agree within 0.41 dB and the currents within 0.4 %. Eighteen
of the 24 IM3 readings are within 3 dB, the sized point's 915 MHz reading at −60 dBm by only 0.01 dB. The
upper point misses by 5.1 to 5.9 dB at every level and at both products, and both are listed as misses in
`benches/twotone_pre_misses.toml`, which `make check-predictor` reads. A scratch run on an earlier upper
point (VBA 0.7071 V) that held node X at AC ground (a 1 µF and 0.1 Ω shunt on X, its current copied into
OUT) moved its difference at −50 dBm to −2.5 dB but the lower point's to +4.5 dB, so node X explains part of
the miss and not all of it. The model also leaves out the V_DS terms of both devices, whose source SA
swings. The weak-nonlinearity model (doc/wnl.md) carries both and is within 1.10 dB of the transient at
the upper point.

The g3 fault flips the sign of g3 in the Volterra model. Sign-off runs `make check-predictor LEVELS=-50`
on a clean and on a patched copy of the project, and both find the transients that `make` left in the
build. In `signoff run signoff/lna.toml -v` (2026-12-23) the two commands reused all four transients and
took 7.8 and 7.2 s, and the fault step of all four faults took 121 s. The patched copy reads:

| point | product | difference, clean dB | difference, g3 flipped dB |
|---|---|---|---|
| removed | 915 MHz | −1.31 | −3.18 |
| removed | 885 MHz | −1.04 | −2.94 |
| below | 915 MHz | +1.39 | +8.67 |
| below | 885 MHz | +1.85 | +8.93 |
| sized | 915 MHz | −2.54 | +11.15 |
| sized | 885 MHz | −1.26 | +11.85 |
| above | 915 MHz | −5.82, listed | +3.64, listed |
| above | 885 MHz | −5.85, listed | +3.97, listed |

A sweep of VBA in 10 mV steps around the predicted null, at −50 dBm only, shows where the two disagree
(`python -m towline.compare --sweep`, 2026-12-23, read at 915 MHz only, before the 885 MHz product was read).
The sweeps keep the Volterra null as their middle. The transients put the least IM3 at VBA = 0.6268 V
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
the optimiser cannot take as it is. The difference grows with the aux current, as in the comparison above.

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
