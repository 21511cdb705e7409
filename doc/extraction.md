# Coefficient extraction

The predictors need the Taylor coefficients of one finger of M_A and of M_B at their bias, at every
corner. The `towline.extract` package runs ngspice on a single finger of the kit subcircuit
`sky130_fd_pr__nfet_01v8`, with source and bulk at 0 V and the model includes written exactly as sign-off
writes them for that corner. It then fits the drain current with local polynomials. `make extract` runs
`python -m towline.extract design/lna900/design.toml`, which does the main finger (5/0.15 µm at 0.21 mA)
and the aux finger (10/0.15 µm at 23.3 µA) at all seven corners and writes
`build/extract/coefficients.json`. V_DS of both fingers is the V_X of the cascode. It is solved from a
source sweep of one M_C finger with its gate and drain at VDD, carrying the main plus aux current over
20 fingers (0.28 mA). At tt that gives 0.790 V. Two runs of all seven corners on an empty cache (`make
extract`) took 3.9 and 4.5 s with three ngspice processes, and a second run read the cache in 0.1 s.

## Sweeps

| run | swept | settings | gives |
|---|---|---|---|
| gate sweep | V_GS from 0 to VDD at a fixed V_DS | 0.5 mV steps | V_GS at a current, g1, g2, g3 |
| local grid | V_GS ± 20 mV by V_DS ± 40 mV, nested `.dc` | 21 × 21 points | gds and the K terms |
| source sweep | V_S from 0 to VDD, gate and drain held, bulk at 0 V | 0.5 mV steps | V_X of a cascode finger |
| operating point | `.op`, then `.ac` at 1 MHz driven from the gate, drain and source in turn | | id, gm, gds, cgs, cgd, cgg |

Every run gets its own folder under `build/extract/runs/`, with `set num_threads=1` and the kit's
`.spiceinit`. Results are written as binary raw files, so they are read at full double precision. A
missing, truncated or garbled raw file, an error in the log, a NaN or a sweep of the wrong length raises
`ExtractError`. Each result is stored as `build/extract/<kind>-<hash>.npz`. The hash covers the corner, the
finger's deck line, the sweep settings, the kit path and the deck text, so any change of these runs
ngspice again.

`operating_point` solves V_GS on the gate sweep with a local cubic through the crossing, and then runs an
operating point at that V_GS, which must carry the wanted current within 0.1 %. `cascode_vx` solves V_X
the same way on the source sweep.

## Coefficients

Every value is per finger, in SI units. *A general weak nonlinearity model for LNAs* (section II,
equation 1) writes the resistive terms as G_mn0. Our names map onto it as follows.

| field | meaning | from |
|---|---|---|
| id | drain current | operating point |
| g1, g2, g3 | I_D = g1 v + g2 v² + g3 v³ in v_gs (g2 = I''/2, g3 = I'''/6) | gate sweep, local fit |
| gds | G010 | local grid |
| K2gm, K2gd, K2x | G200, G020 (v_ds²), G110 (v_gs v_ds) | local grid |
| K3gm, K3gd, K3x1, K3x2 | G300, G030, G210 (v_gs² v_ds), G120 (v_gs v_ds²) | local grid |
| cgs, cgd, cgg | gate capacitances, overlap included, positive | operating point |

BSIM4 reports cgs and cgd as dQg/dVs and dQg/dVd, which are negative for a physical capacitance, and it
reports the overlap separately as cgso, cgdo and cgbo. We therefore give cgs = cgso − cgs(BSIM4), cgd =
cgdo − cgd(BSIM4) and cgg = cgg(BSIM4) + cgso + cgdo + cgbo. The test
`test_capacitances_agree_with_an_ac_run` compares them with the gate current of the `.ac` runs. They agree
within 0.2 % in moderate inversion and within 1 % in triode, where cgd is mostly intrinsic.

Note that g1 is the transconductance at the terminals of the kit subcircuit. The subcircuit puts
rsh·nrs in series with the source and the drain (rsh = 89.1·nf/W + 443.5 Ω and nrs = 0.14/W in
`models_fet.spice`, about 12.9 Ω on a 5 µm finger). BSIM4's instance gm sits behind that resistance, so in
strong inversion it is 2.6 to 2.7 % above g1. The `.ac` runs see the whole subcircuit, and the gm check
below compares g1 with them.

## Window and order

The study fits the gate sweeps of both fingers at their design currents, at tt and V_DS 0.78 V, with
every window half-width and order. It also fits a behavioural current of known coefficients
(`tests/cases/extract/polynomial.toml`, a0 + a1 v + a2 v² + a3 v³ + a5 v⁵ around 0.9 V, with magnitudes
like those of the main finger) through the same sweep and fit. The last column gives the largest error of
g1, g2 and g3 on that polynomial. The table was printed by `.venv/bin/python -m towline.extract study`.

| order | window mV | main g1 mS | main g2 mA/V² | main g3 mA/V³ | aux g1 mS | aux g2 mA/V² | aux g3 mA/V³ | polynomial error % |
|---|---|---|---|---|---|---|---|---|
| 3 | 5 | 1.64716 | 2.64644 | -6.28985 | 0.411442 | 3.0308 | 11.4838 | 0.024 |
| 3 | 10 | 1.64716 | 2.64658 | -6.28537 | 0.411442 | 3.03201 | 11.4804 | 0.092 |
| 3 | 20 | 1.64715 | 2.6471 | -6.26743 | 0.411442 | 3.0368 | 11.4668 | 0.36 |
| 3 | 40 | 1.64712 | 2.64896 | -6.19572 | 0.41146 | 3.05543 | 11.4105 | 1.4 |
| 3 | 80 | 1.64664 | 2.65272 | -5.91038 | 0.411869 | 3.12219 | 11.1614 | 5.7 |
| 4 | 5 | 1.64716 | 2.6464 | -6.2893 | 0.411442 | 3.03041 | 11.4708 | 0.024 |
| 4 | 10 | 1.64716 | 2.6464 | -6.28482 | 0.411443 | 3.03041 | 11.4674 | 0.092 |
| 4 | 20 | 1.64715 | 2.64642 | -6.26691 | 0.411444 | 3.03045 | 11.4539 | 0.36 |
| 4 | 40 | 1.64712 | 2.64664 | -6.19527 | 0.411468 | 3.03091 | 11.3981 | 1.4 |
| 4 | 80 | 1.64664 | 2.6497 | -5.91024 | 0.411899 | 3.03749 | 11.1507 | 5.7 |
| 5 | 5 | 1.64716 | 2.6464 | -6.29077 | 0.411442 | 3.03041 | 11.4719 | 7.5e-08 |
| 5 | 10 | 1.64716 | 2.6464 | -6.29077 | 0.411442 | 3.03041 | 11.4719 | 1.7e-08 |
| 5 | 20 | 1.64716 | 2.64641 | -6.29079 | 0.411442 | 3.03044 | 11.4721 | 7.8e-10 |
| 5 | 40 | 1.64716 | 2.64662 | -6.29084 | 0.411442 | 3.03087 | 11.4742 | 3.5e-11 |
| 5 | 80 | 1.64715 | 2.64963 | -6.28921 | 0.411425 | 3.03731 | 11.4961 | 1.2e-11 |
| 6 | 5 | 1.64716 | 2.6464 | -6.29077 | 0.411442 | 3.03041 | 11.4719 | 7.5e-08 |
| 6 | 10 | 1.64716 | 2.6464 | -6.29077 | 0.411442 | 3.03041 | 11.4719 | 1.8e-08 |
| 6 | 20 | 1.64716 | 2.6464 | -6.29077 | 0.411442 | 3.03041 | 11.472 | 7.7e-10 |
| 6 | 40 | 1.64716 | 2.6464 | -6.29074 | 0.411442 | 3.03041 | 11.4736 | 2.6e-11 |
| 6 | 80 | 1.64715 | 2.64651 | -6.28883 | 0.411427 | 3.0306 | 11.4939 | 9.3e-12 |
| 7 | 5 | 1.64716 | 2.6464 | -6.29076 | 0.411442 | 3.03041 | 11.4718 | 1.2e-07 |
| 7 | 10 | 1.64716 | 2.6464 | -6.29077 | 0.411442 | 3.03041 | 11.4719 | 4.2e-08 |
| 7 | 20 | 1.64716 | 2.6464 | -6.29077 | 0.411442 | 3.03041 | 11.4719 | 6.4e-10 |
| 7 | 40 | 1.64716 | 2.6464 | -6.29078 | 0.411442 | 3.03041 | 11.4719 | 1.3e-10 |
| 7 | 80 | 1.64716 | 2.64651 | -6.29139 | 0.411441 | 3.03061 | 11.4743 | 5.4e-11 |

At orders 3 and 4 g3 drifts with the window (by 6 % at 80 mV on the main finger), because the fifth-order
part of the current leaks into the cubic term. The polynomial shows the same drift, and its error exceeds 1 %
from 40 mV. From order 5 up, g3 holds to five digits up to 20 mV, and only at 80 mV does the window reach far
enough into the curve to move it, by up to 0.2 % on the aux finger. The ngspice solution itself adds no
visible noise even at 5 mV (21 points).

The rule that the command applies is this. A cell qualifies when its g3 is within 0.1 % of all four
neighbours (the next window each side and the next order each side) for both fingers, and its polynomial
error is within 1 %. Of those, the widest window is taken, then the lowest order, because the widest window
averages the most points. That gives **a half-width of 20 mV and order 6** (81 points of the sweep). Order 5
at 20 mV misses because its neighbour at order 4 is 0.16 % off on the aux finger, and 40 mV misses because
80 mV is 0.18 % off.

The local grid for the two-dimensional terms uses the same half-width and order in V_GS. Its V_DS
half-width was set to 40 mV from the table below, printed by the same command. Every term at 40 mV is within
0.03 % of its value at 20 mV. K3gd of the aux finger, the smallest term, moves by 0.13 % at 80 mV. K2gm and
K3gm of the grid agree with g2 and g3 of the gate sweep to the five digits printed.

| finger | V_DS half-width mV | gds | K2gm | K2gd | K2x | K3gm | K3gd | K3x1 | K3x2 |
|---|---|---|---|---|---|---|---|---|---|
| main | 20 | 9.7318e-05 | 0.0026464 | -8.1069e-06 | 0.00049669 | -0.0062908 | 7.8397e-06 | -9.996e-05 | -7.8176e-05 |
| main | 40 | 9.7318e-05 | 0.0026464 | -8.1069e-06 | 0.00049669 | -0.0062908 | 7.8394e-06 | -9.996e-05 | -7.8176e-05 |
| main | 80 | 9.7318e-05 | 0.0026464 | -8.1069e-06 | 0.00049669 | -0.0062908 | 7.8375e-06 | -9.997e-05 | -7.8169e-05 |
| aux | 20 | 2.1e-05 | 0.0030304 | 7.6983e-07 | 0.00033956 | 0.011472 | 7.6837e-08 | 0.002043 | 6.3596e-06 |
| aux | 40 | 2.1e-05 | 0.0030304 | 7.6983e-07 | 0.00033956 | 0.011472 | 7.6819e-08 | 0.002043 | 6.3597e-06 |
| aux | 80 | 2.1e-05 | 0.0030304 | 7.6983e-07 | 0.00033956 | 0.011472 | 7.6734e-08 | 0.002043 | 6.3605e-06 |

## Checks

`.venv/bin/python -m towline.extract check` compares g1 with ngspice's gm at tt and V_DS 0.78 V, on both
finger widths at about 0.1, 2.3 and 40 µA/µm. That spans weak inversion (gm/I_D 23 to 26 /V), moderate
inversion (18 /V) and strong inversion (8 /V).

| finger W/L µm | I_D µA | gm/I_D 1/V | g1 mS | gm, .ac, mS | g1/gm − 1 | gm, BSIM4 instance, mS | g1/gm − 1 |
|---|---|---|---|---|---|---|---|
| 5/0.15 | 0.5 | 23 | 0.0114765 | 0.0114765 | -5.82e-10 | 0.0114787 | -1.91e-04 |
| 5/0.15 | 11.5 | 18.4 | 0.211879 | 0.211879 | -8.35e-09 | 0.212617 | -3.47e-03 |
| 5/0.15 | 200 | 8.07 | 1.61399 | 1.61399 | -3.92e-10 | 1.65802 | -2.66e-02 |
| 10/0.15 | 1 | 26.1 | 0.0260882 | 0.0260882 | -1.86e-08 | 0.0260936 | -2.08e-04 |
| 10/0.15 | 23 | 17.7 | 0.406525 | 0.406525 | -1.27e-08 | 0.40787 | -3.30e-03 |
| 10/0.15 | 400 | 7.66 | 3.0645 | 3.0645 | +2.69e-10 | 3.14336 | -2.51e-02 |

The check requires g1 within 0.1 % of the `.ac` gm. A g1 that is 0.1 % off moves the gain by 0.009 dB,
which is invisible against the 1 dB margins that the optimiser holds on S21 and NF, and the limit is ten
times tighter than the polynomial check. The differences found are below 2e-8. The instance gm column is
printed to show the series resistance described above, and it is not checked.

The same command runs the known polynomial through the product's sweep and fit at the chosen settings. The
check requires g1, g2 and g3 within 1 %.

| term | known | fitted | error |
|---|---|---|---|
| g1 | 0.00165 | 0.00165 | +3.33e-15 |
| g2 | 0.0026 | 0.0026 | +2.00e-14 |
| g3 | -0.0063 | -0.0063 | +7.68e-12 |

## Three-terminal terms

The weak-nonlinearity model (doc/wnl.md) needs the drain current of a finger as a Taylor series in
v_gs, v_ds and v_bs, because the bulk of every device is on VSS while its source moves. `terminal_grid`
sweeps V_GS (inner) and V_DS with a nested `.dc` once for each bulk voltage, written out as unrolled
`alter` lines that each write their own raw file, and `local_fit_3d` fits a polynomial of total order 6
on the points within ±20 mV of V_GS, ±40 mV of V_DS and ±10 mV of V_BS. `terminal_taylor` gives the 19
terms up to third order. `admittance` gives the finger's 3×3 conductance and capacitance matrices from
an `.op` and three `.ac` runs at 1 MHz, and `charge_taylor` gives the gate-voltage terms of the gate,
drain and source charges from the gate column of the capacitance at 21 gate voltages over ±50 mV,
fitted to order 6.

The bulk window is narrow for a reason. At tt the third derivative of I_D in v_bs jumps at 15 to 26 mV of
forward bias, so a 40 mV window around v_bs = −10 mV reaches past it and gives G003 of the wrong sign.
From `.venv/bin/python -m towline.extract study`, 2026-12-23, at the design point (V_DS 0.78 V):

| finger | bulk window mV | G001 | G002 | G003 | G101 | G102 | G201 |
|---|---|---|---|---|---|---|---|
| main | 5, 10, 20 | 0.0002554 | 0.0001629 | 6.494e-05 | 0.0008026 | −6.651e-05 | −0.002777 |
| main | 40 | 0.0002555 | 0.0001407 | −0.0007165 | 0.0008051 | −0.0002024 | −0.002762 |
| aux | 5, 10, 20 | 7.067e-05 | 0.0001279 | 0.0001724 | 0.001036 | 0.001534 | 0.005802 |
| aux | 40 | 7.053e-05 | 0.0001043 | 0.0003484 | 0.001034 | 0.001339 | 0.005768 |

The same run prints the gate-charge terms against window and order (Q[0,1] in fF/V and Q[0,2] in
fF/V², 10 points a side). Order 6 holds both to four digits up to a 100 mV window, where order 2 is off
by 3 % at 100 mV, and we take 50 mV.

| finger | window mV | order 2 | order 4 | order 6 |
|---|---|---|---|---|
| main | 10 | 0.73548 / −1.1809 | 0.73526 / −1.1804 | 0.73526 / −1.1804 |
| main | 50 | 0.74081 / −1.1915 | 0.73524 / −1.1806 | 0.73526 / −1.1804 |
| main | 100 | 0.75772 / −1.2221 | 0.7351 / −1.1828 | 0.73522 / −1.1804 |
| main | 200 | 0.82353 / −1.2987 | 0.73765 / −1.2199 | 0.73397 / −1.1817 |
| aux | 10 | 5.3004 / −4.7213 | 5.3023 / −4.7273 | 5.3023 / −4.7273 |
| aux | 50 | 5.2541 / −4.5804 | 5.3021 / −4.7257 | 5.3023 / −4.7273 |
| aux | 100 | 5.1144 / −4.1696 | 5.2987 / −4.7028 | 5.3023 / −4.727 |
| aux | 200 | 4.628 / −2.9178 | 5.2479 / −4.4046 | 5.3003 / −4.6989 |

Checks in `tests/test_extract.py`:

| check | result |
|---|---|
| a behavioural drain current of a known polynomial in v(g), v(d) and v(b), 20 terms and one of fifth order | every term to third order within 1e-6 |
| G100, G200, G300, G010, G110, G020 against the gate sweep and two-dimensional fit at v_bs = 0 | within 1e-5 |
| the admittance against `small_signal` at the same bias | within 1e-6 |
| G001 against the terminal gmb of the admittance | within 1e-4 |
| G001 against BSIM4's instance gmbs | 2.7 % low, behind the subcircuit's source resistance as for gm (P1), kept as a strict xfail |
| bulk terms of the 10 mV window against a 5 mV one | within 1e-3 |

Most of the time of `terminal_taylor` is the least-squares fit on 9261 points. In one timing on a loaded
machine it ran 3.5 times slower with OpenBLAS's own threads than with one, so the Makefile sets one.

## Values at tt

These are the coefficients at the chosen settings, at V_DS 0.78 V, printed by
`.venv/bin/python -m towline.extract study`.

| finger | W/L µm | I_D µA | V_GS V | g1 mS | g2 mA/V² | g3 mA/V³ | gds µS | cgs fF | cgd fF | cgg fF |
|---|---|---|---|---|---|---|---|---|---|---|
| main | 5/0.15 | 210 | 0.89382 | 1.6472 | 2.6464 | -6.2908 | 97.318 | 4.171 | 1.229 | 6.368 |
| aux | 10/0.15 | 23.33 | 0.65008 | 0.41144 | 3.0304 | 11.472 | 21 | 6.352 | 2.454 | 11.22 |

g3 is negative on the main finger and positive on the aux finger, as the cancellation needs.

## Code

The package in `towline/extract/` has one module per step. Each module imports only those above it in
the table, and the package itself re-exports the names that the predictors, benches and tests call, so
they keep writing `extract.coefficients(...)`.

| module | holds |
|---|---|
| `conditions.py` | `ExtractError`, the corners read from the limits file, `Device`, `Span`, fit and sweep settings |
| `ngspice.py` | deck text, the ngspice call and its log check, the cache and its keys, raw files, `across` |
| `sweeps.py` | gate and source sweeps, V_GS by V_DS grids, the three-terminal grid, operating point, admittance, gate column |
| `fits.py` | local fits in one, two and three voltages, `solve`, `coefficients`, `terminal_taylor`, charge fits, `extract_design` |
| `checks.py` | the gm check, the known polynomials and their checks |
| `studies.py` | the window and order studies and their tables |
| `command.py` | the command line behind `python -m towline.extract`, which `__main__.py` calls |

A test that replaces a name for one call patches it in the module that looks it up, for example
`sweeps.INSTANCE` or `ngspice.simulate`. `test_cache_keys_are_unchanged` holds the cache key of one run
of each kind, with the kit path replaced, so a change of deck text or key shows up before it makes the
cache in `build/extract` run again.
