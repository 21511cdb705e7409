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
| one IIP3 evaluation after lambdify, cascode test case | 1.6 ms, mean of 200, against the 1 ms budget; 100 circuits at once 34 ms | `tests/test_volterra.py::test_timing` (5 ms and 250 ms limits) |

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

The timing above is from `pytest -s tests/test_volterra.py -k timing` on 2026-12-23, while a CI run
shared the machine. One evaluation solves the network's closed form at five frequencies and the mixing
currents of three devices, so it is over the architecture's 1 ms budget for one IIP3 by about half. A
sweep costs 0.15 to 0.34 ms a circuit. Before node X was added one evaluation took 0.072 ms against
65.0 s for one two-tone transient of the schematic (`benches/predictor_speed.py`, one run on
2026-12-23); that bench was not run again.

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

Each point runs at −60, −55 and −50 dBm per tone, with the input's tones 5 MHz either side of the band
centre (895 and 905 MHz for the default), and both IM3 products are read, 915 MHz (2f2 − f1) in dBc of the
905 MHz tone and 885 MHz (2f1 − f2) in dBc of the 895 MHz tone. The Volterra model gives the lower product
with the tones swapped. `towline.compare` writes the tones and the window into each run's point file and
the deck's `.ac` measures at both tones and both products into its `run.sp`. Because the points do not move with a
model, a change of the Volterra or WNL code leaves every transient as it was. A run folder keeps its
transient when its deck, models include, cells, board files, point file and `.spiceinit` hash to the value
that its last good run wrote, and runs again when an input changed, an output is missing or the last run
failed its log check. `make check-predictor LEVELS=-50` runs the −50 dBm level only, and `make` runs it
so that the g3 fault finds the clean transients in its copies of the project.

| `make check-predictor LEVELS=-50 SPICE_JOBS=2`, 2026-12-23 | wall time |
|---|---|
| from an empty `build/predict/compare` (4 transients, 378.5 s of ngspice) | 3 min 20 s |
| again, every transient reused | 4.0 s |

The check reads the design's own list of misses, `compare_misses.toml` beside the design file, and a
design without one has none. Each listed product of one model at one point holds its state and a recorded
figure. A product that misses records its largest difference in dB, and a decided level past that figure
fails, as does a level that is not decided. A product that is not decided records the transient's lower
bound of IIP3 in dBm, and a run whose bound falls under it fails, while a decided level over 3 dB fails as
an unlisted one does. A listed product within 3 dB at every level fails too, so that it leaves the list.

The deck settles for 100 ns and takes the input's coherent window (200 ns at 900 MHz) at the schematic's step, 0.625 ps since the
step study of the two-tone note (2.5 ps in the runs of 2026-12-23 below), with trapezoidal integration,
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

`python -m towline.compare`, 2026-12-23, at the design (VBM 0.8966 V, VBA 0.6500 V). The differences are
each model's prediction less the transient:

| point | VBA V | level dBm | product | tone sim dBm | IM3 sim dBm | Volterra | diff dB | WNL | diff dB | floor dBc | decided |
|---|---|---|---|---|---|---|---|---|---|---|---|
| removed | 0.6500 | −60 | 915 MHz | −47.02 | −176.54 | −176.59 | −0.05 | −176.55 | −0.01 | −192.4 | yes |
| removed | 0.6500 | −60 | 885 MHz | −47.03 | −177.03 | −177.05 | −0.02 | −177.01 | +0.02 | −192.4 | yes |
| removed | 0.6500 | −55 | 915 MHz | −42.02 | −162.68 | −161.59 | +1.09 | −161.55 | +1.13 | −145.1 | yes |
| removed | 0.6500 | −55 | 885 MHz | −42.03 | −162.77 | −162.05 | +0.72 | −162.01 | +0.76 | −145.1 | yes |
| removed | 0.6500 | −50 | 915 MHz | −37.02 | −147.44 | −146.59 | +0.85 | −146.55 | +0.89 | −145.9 | yes |
| removed | 0.6500 | −50 | 885 MHz | −37.03 | −148.02 | −147.05 | +0.97 | −147.01 | +1.01 | −145.9 | yes |
| below | 0.6000 | −60 | 915 MHz | −47.79 | −178.48 | −178.08 | +0.40 | −178.30 | +0.18 | −145.0 | yes |
| below | 0.6000 | −60 | 885 MHz | −47.79 | −178.45 | −178.22 | +0.23 | −178.36 | +0.09 | −145.0 | yes |
| below | 0.6000 | −55 | 915 MHz | −42.79 | −163.21 | −163.08 | +0.13 | −163.30 | −0.09 | −135.8 | yes |
| below | 0.6000 | −55 | 885 MHz | −42.79 | −163.08 | −163.22 | −0.15 | −163.36 | −0.28 | −135.8 | yes |
| below | 0.6000 | −50 | 915 MHz | −37.79 | −149.46 | −148.08 | +1.38 | −148.30 | +1.16 | −128.4 | yes |
| below | 0.6000 | −50 | 885 MHz | −37.79 | −149.97 | −148.22 | +1.75 | −148.36 | +1.61 | −128.4 | yes |
| sized | 0.6500 | −60 | 915 MHz | −47.75 | −178.27 | −178.54 | −0.27 | −178.44 | −0.17 | −142.3 | yes |
| sized | 0.6500 | −60 | 885 MHz | −47.76 | −178.65 | −178.93 | −0.28 | −178.76 | −0.11 | −142.3 | yes |
| sized | 0.6500 | −55 | 915 MHz | −42.75 | −165.37 | −163.54 | +1.83 | −163.44 | +1.93 | −133.9 | yes |
| sized | 0.6500 | −55 | 885 MHz | −42.76 | −165.96 | −163.93 | +2.03 | −163.76 | +2.20 | −133.9 | yes |
| sized | 0.6500 | −50 | 915 MHz | −37.75 | −148.73 | −148.54 | +0.19 | −148.44 | +0.29 | −126.3 | yes |
| sized | 0.6500 | −50 | 885 MHz | −37.76 | −149.68 | −148.93 | +0.75 | −148.76 | +0.92 | −126.3 | yes |
| above | 0.7000 | −60 | 915 MHz | −46.52 | −170.67 | −170.20 | +0.46 | −170.29 | +0.38 | −145.3 | yes |
| above | 0.7000 | −60 | 885 MHz | −46.57 | −171.23 | −170.62 | +0.61 | −170.70 | +0.53 | −145.3 | yes |
| above | 0.7000 | −55 | 915 MHz | −41.52 | −156.27 | −155.20 | +1.07 | −155.29 | +0.99 | −138.8 | yes |
| above | 0.7000 | −55 | 885 MHz | −41.57 | −156.80 | −155.62 | +1.18 | −155.70 | +1.10 | −138.7 | yes |
| above | 0.7000 | −50 | 915 MHz | −36.52 | −140.52 | −140.20 | +0.32 | −140.29 | +0.23 | −131.7 | yes |
| above | 0.7000 | −50 | 885 MHz | −36.57 | −141.06 | −140.62 | +0.44 | −140.70 | +0.36 | −131.6 | yes |

| point | product | IIP3 sim dBm | IM3 slope | fit | Volterra | by harmonic balance | WNL |
|---|---|---|---|---|---|---|---|
| removed | 915 MHz | 5.10 | 2.91 | 3 levels | 4.79 | 4.79 | 4.77 |
| removed | 885 MHz | 5.29 | 2.90 | 3 levels | 5.01 | 5.01 | 4.99 |
| below | 915 MHz | 5.46 | 2.90 | 3 levels | 5.14 | 5.14 | 5.25 |
| below | 885 MHz | 5.52 | 2.85 | 3 levels | 5.21 | 5.21 | 5.28 |
| sized | 915 MHz | 5.68 | 2.95 | 3 levels | 5.39 | 5.39 | 5.34 |
| sized | 885 MHz | 6.00 | 2.90 | 3 levels | 5.58 | 5.58 | 5.50 |
| above | 915 MHz | 2.15 | 3.01 | 3 levels | 1.84 | 1.84 | 1.88 |
| above | 885 MHz | 2.40 | 3.02 | 3 levels | 2.03 | 2.03 | 2.06 |

Every reading is decided, and every reading of both models is within 3 dB: the Volterra model within
2.03 dB and the WNL model within 2.20 dB, at both products. The simulated IIP3 is the held-slope fit
over the decided levels, and the lower one is at 915 MHz at every point. The fundamentals agree within
0.01 dB and the currents within 0.4 %. Both models sit 0.3 to 0.4 dB under the transients' IIP3 at every
point, so what is left is common to the two and not a term that one of them lacks. The upper point,
which the earlier model with node X at AC ground missed by 5.1 to 5.9 dB, is now within 1.18 dB, and
the design's list of misses (`design/lna900/compare_misses.toml`) held no miss.

The same comparison at the study point of the review, the landed design with C_C of 8 units and M_B at
0.93 mA (`design/studies/cc8.toml`), shows the null (`python -m towline.compare --folder
build/predict/compare_cc8 design/studies/cc8.toml`, 2026-12-23, VBM 0.8959 V, VBA 0.6269 V):

| point | VBA V | level dBm | product | tone sim dBm | IM3 sim dBm | Volterra | diff dB | WNL | diff dB | floor dBc | decided |
|---|---|---|---|---|---|---|---|---|---|---|---|
| removed | 0.6269 | −60 | 915 MHz | −47.03 | −176.55 | −176.61 | −0.06 | −176.57 | −0.01 | −192.7 | yes |
| removed | 0.6269 | −60 | 885 MHz | −47.04 | −177.05 | −177.07 | −0.02 | −177.03 | +0.02 | −192.7 | yes |
| removed | 0.6269 | −55 | 915 MHz | −42.03 | −162.69 | −161.61 | +1.08 | −161.57 | +1.13 | −145.3 | yes |
| removed | 0.6269 | −55 | 885 MHz | −42.04 | −162.79 | −162.07 | +0.72 | −162.03 | +0.75 | −145.2 | yes |
| removed | 0.6269 | −50 | 915 MHz | −37.03 | −147.45 | −146.61 | +0.84 | −146.57 | +0.88 | −146.2 | yes |
| removed | 0.6269 | −50 | 885 MHz | −37.04 | −148.03 | −147.07 | +0.96 | −147.03 | +1.00 | −146.2 | yes |
| below | 0.5769 | −60 | 915 MHz | −47.58 | −175.90 | −175.71 | +0.18 | −175.87 | +0.03 | −146.0 | yes |
| below | 0.5769 | −60 | 885 MHz | −47.58 | −176.50 | −175.98 | +0.53 | −176.11 | +0.39 | −146.0 | yes |
| below | 0.5769 | −55 | 915 MHz | −42.58 | −159.87 | −160.71 | −0.84 | −160.87 | −0.99 | −136.9 | yes |
| below | 0.5769 | −55 | 885 MHz | −42.58 | −160.18 | −160.98 | −0.80 | −161.11 | −0.93 | −136.9 | yes |
| below | 0.5769 | −50 | 915 MHz | −37.58 | −146.64 | −145.71 | +0.93 | −145.87 | +0.77 | −130.6 | yes |
| below | 0.5769 | −50 | 885 MHz | −37.58 | −147.12 | −145.98 | +1.15 | −146.11 | +1.01 | −130.6 | yes |
| sized | 0.6269 | −60 | 915 MHz | −47.56 | −193.86 | −193.21 | +0.65 | −194.73 | −0.87 | −141.5 | no |
| sized | 0.6269 | −60 | 885 MHz | −47.57 | −195.73 | −192.29 | +3.44 | −192.89 | +2.85 | −141.5 | no |
| sized | 0.6269 | −55 | 915 MHz | −42.56 | −173.25 | −178.21 | −4.96 | −179.73 | −6.48 | −133.0 | no |
| sized | 0.6269 | −55 | 885 MHz | −42.57 | −172.47 | −177.29 | −4.83 | −177.89 | −5.42 | −132.9 | no |
| sized | 0.6269 | −50 | 915 MHz | −37.56 | −167.94 | −163.21 | +4.73 | −164.73 | +3.21 | −126.9 | no |
| sized | 0.6269 | −50 | 885 MHz | −37.57 | −160.98 | −162.29 | −1.31 | −162.89 | −1.90 | −126.9 | no |
| above | 0.6769 | −60 | 915 MHz | −46.19 | −170.66 | −170.48 | +0.18 | −170.58 | +0.08 | −142.8 | yes |
| above | 0.6769 | −60 | 885 MHz | −46.24 | −171.24 | −171.04 | +0.20 | −171.16 | +0.08 | −142.7 | yes |
| above | 0.6769 | −55 | 915 MHz | −41.19 | −156.16 | −155.48 | +0.68 | −155.58 | +0.58 | −135.9 | yes |
| above | 0.6769 | −55 | 885 MHz | −41.24 | −156.69 | −156.04 | +0.65 | −156.16 | +0.54 | −135.9 | yes |
| above | 0.6769 | −50 | 915 MHz | −36.19 | −140.68 | −140.48 | +0.20 | −140.58 | +0.09 | −132.0 | yes |
| above | 0.6769 | −50 | 885 MHz | −36.24 | −141.23 | −141.04 | +0.19 | −141.16 | +0.07 | −132.0 | yes |

| point | product | IIP3 sim dBm | IM3 slope | fit | Volterra | by harmonic balance | WNL |
|---|---|---|---|---|---|---|---|
| removed | 915 MHz | 5.10 | 2.91 | 3 levels | 4.79 | 4.79 | 4.77 |
| removed | 885 MHz | 5.29 | 2.90 | 3 levels | 5.02 | 5.02 | 5.00 |
| below | 915 MHz | 4.11 | 2.93 | 3 levels | 4.06 | 4.06 | 4.14 |
| below | 885 MHz | 4.34 | 2.94 | 3 levels | 4.20 | 4.20 | 4.26 |
| sized | 915 MHz | 11.21 |  | bound from the floor | 12.82 | 12.82 | 13.58 |
| sized | 885 MHz | 9.47 |  | bound from the floor | 12.36 | 12.36 | 12.66 |
| above | 915 MHz | 2.32 | 3.00 | 3 levels | 2.15 | 2.15 | 2.20 |
| above | 885 MHz | 2.58 | 3.00 | 3 levels | 2.40 | 2.40 | 2.46 |

Away from the null every reading is decided and both models are within 1.15 dB. At the sized point the
IM3 lines lie at −156 to −135 dBc against a floor of −141.5 to −126.9 dBc, so no level is decided. Those
six readings are not counted as agreement, and the transients give only lower bounds of +11.21 dBm at
915 MHz and +9.47 dBm at 885 MHz, against +12.36 to +13.58 dBm predicted. The floor that the two-tone
bench must reach to decide this point is the subject of its own issue (open as `lna:spec:iip3`).

The g3 fault flips the sign of g3 of every device in the Volterra model's mixing currents. Sign-off runs
`make check-predictor LEVELS=-50` on a clean and on a patched copy of the project, and both find the
transients that `make` left in the build. A patched copy run that way on 2026-12-23 reused all four
transients and read, at −50 dBm:

| point | product | difference, clean dB | difference, g3 flipped dB |
|---|---|---|---|
| removed | 915 MHz | +0.85 | −1.93 |
| removed | 885 MHz | +0.97 | −1.84 |
| below | 915 MHz | +1.38 | +7.44 |
| below | 885 MHz | +1.75 | +7.64 |
| sized | 915 MHz | +0.19 | +10.04 |
| sized | 885 MHz | +0.75 | +10.69 |
| above | 915 MHz | +0.32 | +1.48 |
| above | 885 MHz | +0.44 | +1.78 |

so the check fails at the below and sized points and prints "the prediction fails".

The sweeps of VBA below (`--sweep`, `--dense`) were run with the earlier Volterra model, which held node
X at AC ground, and read at 915 MHz only. They are kept because they show why node X was added, and they
were not run again with the present model. The transients put the least IM3 at VBA = 0.6268 V (M_B near
0.93 mA), 32 mV under that model's least at 0.6590 V (1.6 mA). The present model, with the pin wiring
in its sources, puts its null at 0.6258 V at tt (`make predict`, below); the schematic sweep was not run
against it.

| VBA offset from the earlier null | −40 mV | −30 mV | −20 mV | −10 mV | 0 | +10 mV | +20 mV | +30 mV | +40 mV |
|---|---|---|---|---|---|---|---|---|---|
| aux mA | 0.773 | 0.932 | 1.117 | 1.330 | 1.575 | 1.855 | 2.173 | 2.532 | 2.934 |
| IM3 sim dBm | −151.38 | −152.00 | −151.29 | −149.39 | −147.11 | −145.06 | −143.37 | −141.96 | −140.81 |
| IM3 by the earlier model dBm | −148.88 | −149.53 | −150.30 | −151.07 | −151.56 | −151.34 | −150.23 | −148.58 | −146.83 |
| difference dB | +2.51 | +2.47 | +0.99 | −1.68 | −4.45 | −6.28 | −6.86 | −6.62 | −6.02 |

The floor of free bins does not bound the error at the product bins. At −60 dBm the removed point reads
a floor of −192 dBc, while its IM3 slope from −60 to −55 dBm is 2.77 and from −55 to −50 dBm is 3.05.

## Prediction at the design currents

`make predict` (which runs `make extract` first) prints both models at the design currents at every
corner, with the pin wiring in the source resistances, and the Volterra null of VBA within 100 mV of the
design's. IIP3 is the lower of the two products, named by its frequency in MHz, and the aux-to-main
ratio and its phase are at 915 MHz. From the run of 2026-12-23 (59 s with the extraction cached):

| corner | VBM V | VBA V | IIP3 dBm | SB open dBm | aux/main | phase | WNL IIP3 dBm | WNL SB open dBm | WNL aux/main | WNL phase | null VBA V | IIP3 at null dBm |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.9077 | 0.6513 | 4.85 at 915 | 4.60 at 915 | 0.426 | 135.0° | 4.82 at 915 | 4.62 at 915 | 0.437 | 133.1° | 0.6258 | 5.92 at 915 |
| tt_cold | 0.9170 | 0.7058 | 6.27 at 915 | 4.83 at 915 | 0.701 | 145.3° | 6.27 at 915 | 4.88 at 915 | 0.721 | 144.2° | 0.6890 | 9.27 at 915 |
| tt_hot | 0.8933 | 0.5819 | 4.42 at 915 | 4.48 at 915 | 0.322 | 133.1° | 4.35 at 915 | 4.48 at 915 | 0.326 | 130.9° | 0.5535 | 5.07 at 915 |
| ss_cold | 0.9705 | 0.7450 | 6.41 at 915 | 5.19 at 915 | 0.723 | 144.3° | 6.31 at 915 | 5.20 at 915 | 0.734 | 143.0° | 0.7273 | 10.38 at 915 |
| ss_hot | 0.9353 | 0.6315 | 4.91 at 915 | 4.58 at 915 | 0.302 | 155.9° | 4.85 at 915 | 4.56 at 915 | 0.302 | 153.2° | 0.6145 | 5.27 at 915 |
| ff_cold | 0.8270 | 0.6583 | 0.13 at 915 | 1.41 at 915 | 0.258 | 88.2° | 0.02 at 915 | 1.40 at 915 | 0.274 | 85.1° | 0.6257 | 1.64 at 885 |
| ff_hot | 0.8380 | 0.5348 | 2.63 at 915 | 3.29 at 915 | 0.197 | 96.2° | 2.60 at 915 | 3.30 at 915 | 0.210 | 94.0° | 0.4908 | 3.13 at 915 |

The two models now agree within 0.11 dB of IIP3 at every corner, with the aux path and without it, and
within 0.02 and 3.1° on the aux-to-main ratio. The aux IM3 is 0.20 to 0.72 of the main path's and 88 to
156° from it, so the design point cancels little at any corner (review row W5). Each corner has a null
within the sweep, but at the design's main bias it gains only 0.4 to 4.0 dB of IIP3 over the design's
aux bias, because the aux IM3 is not in antiphase. The lower product is at 915 MHz everywhere but at
ff_cold's null.

The figures of this note were made on the first point (now `tests/cases/design_first_point.toml`), before the optimiser wrote the design file, unless a run names the sized point.
