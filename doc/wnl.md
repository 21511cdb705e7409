# Weak-nonlinearity predictor

The second predictor is the general weak-nonlinearity model of *A general weak nonlinearity model for
LNAs* (sections II and III), built on the whole LNA as it sits on the two-tone bench. Each transistor is
its linear admittance plus a drain current and terminal charges written as Taylor series in its
terminal voltages, and the distortion currents of every device are injected back into one linear
network. Unlike the Volterra model (doc/predictor.md) it keeps node X, the cascode M_C, the output
match and load, the package, and every second- and third-order term of the drain current. The code is
`towline/wnl.py`.

## The devices

Every nfet's bulk is on VSS, while the sources of M_A and M_B sit on inductors and the source of M_C is
node X, so v_bs is not zero and the paper's source-bulk simplification does not hold here. We keep the
bulk: the drain current of each device is

    i_d = Σ G_mnl v_gs^m v_ds^n v_bs^l,   m + n + l ≤ 3

with all 19 terms, fitted per finger by `extract.terminal_taylor` on a local V_GS × V_DS × V_BS grid of
ngspice (doc/extraction.md, "Three-terminal terms"), and multiplied by the finger count. The first-order
terms give the 3×3 conductance matrix (gm, gds and gmb, with no DC gate or bulk current). The 3×3
capacitance matrix is ngspice's own, from `.ac` runs at 1 MHz that drive the gate, drain and source of
the finger in turn at its operating point (`extract.admittance`), so it holds the overlap, the junctions
and the non-reciprocal transcapacitances. The charges' nonlinearity is kept in v_gs alone: the second-
and third-order coefficients of the gate, drain and source charges come from a polynomial fit of the
capacitance column of the gate over ±50 mV (`extract.charge_taylor`). The paper finds the drain-side
charge terms negligible for IM3, and so does our term study below.

The bias of each device is the predictor's DC solution (doc/predictor.md) at the given VBM and VBA. M_C
has its gate at VDD, its drain at VDD less the drop in L_D's resistance and its source at V_X. With SB
open, M_B is taken as off at v_gs = 0 with its source at V_BA.

## The network

| element | from | to | value |
|---|---|---|---|
| source | EMF | p1 | rs, 50 Ω |
| C_BLOCK, L_G, R_LG | p1 | RFIN | 100 pF, 9.3 nH with ωL/Q |
| R_GA | RFIN | AC ground | res_xhigh_po at the corner (VBM is an ideal source on the bench) |
| C_EX | RFIN | SA | cap_mim_m3_1 at the corner |
| L_A, R_LA | SA | ground | 3.9 nH with ωL/Q |
| C_C | SA | GB | cap_mim_m3_1 at the corner |
| R_GB | GB | AC ground | res_xhigh_po |
| L_B, R_LB | SB | ground | 1.5 nH with ωL/Q, or 1 TΩ with SB open as on the bench |
| M_A, M_B, M_C | RFIN/X/SA, GB/X/SB, VDD pin/OUT/X | bulk on the VSS pin | extracted |
| L_D, R_LD | OUT | AC ground | 20 nH with ωL/Q |
| C_OUT | OUT | p2 | 1.5 pF |
| load | p2 | ground | 50 Ω |
| bond wires | VDD pin, VSS pin | ground | lpkg and rpkg read from `benches/board.spice` (1 nH, 0.1 Ω) |
| C_DEC | VDD pin | VSS pin | cap_mim_m3_1 at the corner |

`lna` can also put a gate resistance between each device's gate net and a gate node of its own, and the
SA or SB wiring between the pin and the device sources, which the linear model of S11, S21 and NF uses
for the layout (*Linear model: S11, S21 and noise figure*, "What the layout adds"). Every element
carries a name, which the noise shares use.

Our own modified nodal analysis builds the matrix at any complex frequency, batched over a sweep with
numpy. The solve follows the paper's loop of figure 3, cut to the products that 2f2 − f1 needs:

1. the first-order node voltages per volt of EMF at f2 and at −f1,
2. the second-order currents of every device at 2f2 and at f2 − f1 from its first-order v_gs, v_ds
   and v_bs, injected to give the second-order node voltages,
3. the third-order currents at 2f2 − f1, which are the third-order terms on the first-order voltages
   and the second-order terms on one first-order and one second-order voltage, injected and read at p2.

For tones of EMF amplitude A the output at 2f2 − f1 is (3/4) A³ H3, and IIP3 follows from H1(f2) and H3
as in the Volterra model. Step 3 is linear in the injected currents, so H3 splits exactly into parts by
device, by term and by path ("direct" for a third-order term, "2f" or "df" for a second-order term
mixing with the second-order voltages at 2f2 or f2 − f1). To compare with the Volterra model, which
gives the current drawn from node X, the output is divided by the network's transimpedance from X to p2
at 2f2 − f1.

## Checks

| check | result | test |
|---|---|---|
| the Volterra model's lumped circuit solved here (node X held by a 0 V ammeter, bulk on source) | H1, both parts of H3 and IIP3 within 1e-9 on four cases | `tests/test_wnl.py::test_lumped_circuit_gives_volterra_kernels` |
| a polynomial transconductor with a source resistor, against the hand series inversion a3 = [g3(1 + g1R) − 2g2²R]/(1 + g1R)⁵ | both models within 1e-6 | `test_degenerated_transconductor_in_both_models` |
| a transconductor into a 200 Ω load, against H3 = −R g3 | within 1e-6 | `test_transconductor_into_a_resistor_by_hand` |
| all 19 drain-current terms with a source and a load resistor, against a time-domain solve of the same circuit and an FFT at 1 mV | fundamental within 1e-4, IM3 within 1e-3 | `test_every_term_against_a_time_domain_solve` |
| a third-order source charge, against jω Q3 | within 1e-12 | `test_gate_charge_current_by_hand` |
| the fitted conductances against ngspice's `.ac` at every device's bias | within 1e-5 | `test_conductance_of_the_taylor_terms_is_ngspice_s` |
| the network's transimpedance from X to the load at 915 and 885 MHz against the two-tone deck's `.ac` | within 0.01 dB at the four points at tt, and at 915 MHz at ff_cold | `make check-predictor` |

## Against ngspice

`make check-predictor` runs the two-tone deck of the Volterra comparison on the schematic at tt and sets
both predictions beside it, at both IM3 products (915 MHz against the 905 MHz tone, 885 MHz against the
895 MHz tone). The WNL model gives the powers at the load from its own network, without the deck's
transimpedance, and the 885 MHz product from the same solve with the tones swapped. The four points are
the aux path removed, the sized point (the design's 4.2 and 1.4 mA) and the design's VBA 50 mV either
side. The readings of both models at the design and at the study point with C_C of 8 units are tabled
once, in the Volterra note (doc/predictor.md, "First comparison with ngspice"). At the design every
WNL reading is within 2.20 dB and its IIP3 within 0.50 dB of the transient's, and the network's
transimpedance from X to the load matches the deck's `.ac` within 0.03 Ω at both products. At the study
point every decided WNL reading is within 1.13 dB, and the six readings at its null are not decided.

The same bench at ff_cold, the corner where the earlier models differed most, was run with
`python -m towline.compare --corner ff_cold --folder build/predict/compare_ff_cold` on 2026-12-23, before
the 885 MHz product was read, so its figures are at 915 MHz. That corner has no Volterra null, so its
points sat around the design's VBA of 0.6570 V, as every corner's do now.

| point | IIP3 sim dBm | IM3 slope | Volterra | WNL | WNL IM3 difference at −60/−55/−50 dBm |
|---|---|---|---|---|---|
| removed | 1.37 | 3.00 | 4.67 | 1.27 | +0.15 / +0.37 / +0.10 dB |
| below | 1.25 | 2.92 | 1.39 | 1.28 | −0.68 / +0.38 / +0.10 dB |
| above | −2.30 | 3.03 | 0.99 | −2.38 | +0.35 / +0.13 / +0.04 dB |
| sized | 0.62 | 3.08 | −0.15 | 0.52 | +0.70 / +0.01 / −0.12 dB |

There the earlier Volterra model, with node X at AC ground, was 6.2 to 6.7 dB under the transient with
the aux path removed and over the null, and the WNL model is within 0.70 dB at every level. This corner
was not run again with the present Volterra model, which `make predict` puts within 0.11 dB of the WNL
model's IIP3 there.

## Agreement with the Volterra model

`make agree` (`python -m towline.agree --check`) sets the two models side by side at every corner of the
specification. It ran on the schematic until 2026-12-24 and now runs on the block's network with the
layout's parasitics (doc/parasitics.md), where the Volterra model is solved by the same nodal solver
with its own device terms, and the middle of the sweeps is that network's null. The aux gate bias is swept over ±50 mV around the Volterra null in
1 mV steps (101 points), M_A and M_C held at the middle point and the aux V_DS and V_BS held, and L_B is
swept from 0.5 to 2 times the design's 1.5 nH in 31 steps at the middle's bias, its resistance following
ωL/Q. Both models read the same device values at every point, and both give the complex IM3 current
drawn from node X at 915 and 885 MHz.

Every point is judged, near the null as well as away from it, on

    d = |I_WNL − I_Volterra| / |I_main,WNL|

taken at the product where it is larger, with I_main the main path's (M_A and M_C) IM3. Scaled so, d
stays finite at the null, and it says directly what an error does there. The iip3_gain row asks for 10
dB of IIP3 over the aux path removed, which is an IM3 of 0.1 of the removed one, about 0.1 of the main
path's. If the prediction says 0.1 and the truth is 0.1 + d, the gain is off by 10 log((0.1 + d)/0.1) dB
of IIP3. We hold that to 1 dB, the rule that the models held away from the null before, which gives
d ≤ 0.026, and we take the limit as d ≤ 0.025. Away from the null the same d moves IM3 by at most
0.22 dB, so the limit is far tighter there than the 1 dB of IIP3.

A sweep with points over the limit is listed in `benches/wnl_misses.toml` with its recorded worst d,
and `make agree` fails on a sweep over the limit that is not listed, on a listed sweep that is over its
recorded worst, and on a listed sweep that is within the limit everywhere. From the run of 2026-12-23
(largest is d, main is the WNL main-path IM3 over the Volterra model's in dB, IIP3 the lower product's,
least the VBA or L_B of the least larger product):

| corner | sweep | middle V | largest | at | main dB | IIP3 Volterra dBm | IIP3 WNL dBm | over | least Volterra | least WNL |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | VBA | 0.6323 | 0.0363 | 0.5933 V | −0.06 to −0.02 | 2.65 to 6.45 | 2.65 to 6.45 | 57 of 101 | 0.6313 V | 0.6302 V |
| tt | L_B | 0.6323 | 0.0368 | 0.750 nH | −0.06 to −0.05 | 4.81 to 6.51 | 4.76 to 6.48 | 19 of 31 | 1.700 nH | 1.670 nH |
| tt_cold | VBA | 0.6937 | 0.0507 | 0.6527 V | −0.15 to −0.12 | 1.53 to 11.66 | 1.60 to 11.53 | 65 of 101 | 0.6937 V | 0.6930 V |
| tt_cold | L_B | 0.6937 | 0.0475 | 0.750 nH | −0.14 to −0.12 | 4.59 to 11.66 | 4.58 to 11.51 | 20 of 31 | 1.522 nH | 1.493 nH |
| tt_hot | VBA | 0.5595 | 0.0314 | 0.5235 V | +0.01 to +0.06 | 3.13 to 5.31 | 3.07 to 5.27 | 67 of 101 | 0.5589 V | 0.5573 V |
| tt_hot | L_B | 0.5595 | 0.0318 | 0.750 nH | +0.01 to +0.03 | 4.53 to 5.47 | 4.54 to 5.39 | 23 of 31 | 1.909 nH | 1.872 nH |
| ss_cold | VBA | 0.7319 | 0.0516 | 0.6869 V | −0.04 to +0.05 | 1.85 to 14.09 | 1.85 to 13.75 | 61 of 101 | 0.7319 V | 0.7313 V |
| ss_cold | L_B | 0.7319 | 0.0449 | 0.750 nH | −0.04 to −0.03 | 4.66 to 14.09 | 4.59 to 13.60 | 23 of 31 | 1.502 nH | 1.480 nH |
| ss_hot | VBA | 0.6204 | 0.0308 | 0.5714 V | +0.02 to +0.07 | 2.83 to 5.53 | 2.77 to 5.49 | 58 of 101 | 0.6196 V | 0.6183 V |
| ss_hot | L_B | 0.6204 | 0.0299 | 0.750 nH | +0.01 to +0.04 | 4.46 to 5.63 | 4.49 to 5.57 | 19 of 31 | 1.742 nH | 1.707 nH |
| ff_cold | VBA | 0.6352 | 0.0530 | 0.6252 V | +0.04 to +0.18 | −2.35 to 1.86 | −2.44 to 1.74 | 101 of 101 | 0.6332 V | 0.6311 V |
| ff_cold | L_B | 0.6352 | 0.0592 | 0.750 nH | +0.07 to +0.08 | 1.00 to 2.00 | 0.98 to 1.83 | 31 of 31 | 1.800 nH | 1.739 nH |
| ff_hot | VBA | 0.5036 | 0.0276 | 0.4876 V | −0.02 to +0.01 | 2.07 to 3.18 | 2.03 to 3.15 | 67 of 101 | 0.5014 V | 0.4989 V |
| ff_hot | L_B | 0.5036 | 0.0302 | 0.750 nH | −0.02 to −0.01 | 2.75 to 3.44 | 2.76 to 3.38 | 20 of 31 | 2.312 nH | 2.266 nH |

Every sweep is over the limit somewhere, with a worst d of 0.028 to 0.059, and all 14 are listed. On the sized point the worst d was 0.042 to 0.073 on the schematic (`make agree`, 2026-12-23) and is 0.038 to 0.072 on the block's network (`make agree`, 2026-12-24), and the recorded worst figures of `benches/wnl_misses.toml` are now the network's. The
models differ only by what the Volterra model leaves out by the 0.5 dB rule of its term groups (doc/predictor.md,
"The circuit"): the charges' nonlinearity, the package and M_C's v_bs terms. With those cut from the WNL
model as well, the two agree within 1e-6 of the main path's IM3 at the design point at tt
(`tests/test_wnl.py::test_both_models_on_the_same_terms_agree`), and within 2e-9 over the VBA sweeps at
tt and ff_cold in a scratch run of the same cut. The charges alone take d from 0.036 to 0.017 at tt and
from 0.053 to 0.025 at ff_cold in that run. Their nulls lie within 2.5 mV of VBA and 0.07 nH of L_B of
each other. The pending row `towline:predictor:agreement` stays open while the Volterra model leaves the
charges out.

## Which terms carry the main path's IM3

Because step 3 of the solve is linear in the injected currents, the output IM3 splits exactly into
parts by device, term group and path. The groups are g3 (G300), g2 (G200), the v_ds terms (every term
with n > 0 and l = 0, so gds's nonlinearity and the cross terms G110, G210 and G120), the v_bs terms
(every term with l > 0) and the charges. `make terms` (`python -m towline.terms`) prints the parts at
tt with the aux path removed and at the sized point, as |share| and phase against the main path's sum.
From the run of 2026-12-23, aux path removed (WNL IIP3 4.80 dBm):

| device | group | direct | at f2 − f1 | at 2f2 | all |
|---|---|---|---|---|---|
| M_A | g3 | 0.704 ∠+1° | | | 0.704 ∠+1° |
| M_A | g2 | | 0.013 ∠+18° | 0.084 ∠−88° | 0.081 ∠−79° |
| M_A | v_ds | 0.002 ∠+84° | 0.067 ∠−1° | 0.061 ∠+26° | 0.126 ∠+13° |
| M_A | v_bs | 0.100 ∠−47° | 0.008 ∠−55° | 0.048 ∠+62° | 0.103 ∠−21° |
| M_A | charge | 0.003 | 0.000 | 0.001 | 0.003 |
| M_C | g3 | 0.142 ∠+51° | | | 0.142 ∠+51° |
| M_C | g2 | | 0.066 ∠−130° | 0.033 ∠−125° | 0.099 ∠−128° |
| M_C | v_ds | 0.015 ∠−145° | 0.046 ∠+68° | 0.032 ∠+22° | 0.057 ∠+54° |
| M_C | v_bs | 0.018 ∠+49° | 0.011 ∠−132° | 0.005 ∠−117° | 0.003 |
| M_C | charge | 0.003 | 0.003 | 0.001 | 0.001 |

The same run cuts one group at a time from M_A and M_C, everywhere in the solve, and prints the change
of the main path's IM3:

| cut | aux path removed | sized point |
|---|---|---|
| g3 | −12.41 dB | −13.89 dB |
| g2 | +0.40 dB | +0.64 dB |
| v_ds terms | −0.48 dB | −0.60 dB |
| v_bs terms | −0.76 dB | −0.68 dB |
| charges | +0.01 dB | +0.01 dB |
| all of M_C's terms | −0.95 dB | −0.76 dB |
| node X held at AC ground | −1.94 dB | −2.00 dB |
| the bond wires of VDD and VSS shorted | +0.00 dB | −0.01 dB |
| the Volterra model instead | +0.06 dB | +0.07 dB |

The Volterra model now keeps node X and M_C; before, with X at AC ground, it read −2.00 and −2.29 dB.
To choose its terms the run also cuts one group of one device at a time and prints the change of that
device's own path's IM3 (the main path for M_A and M_C, the aux path for M_B):

| device | point | g3 | g2 | v_ds | v_bs | charge |
|---|---|---|---|---|---|---|
| M_A | aux path removed | −10.57 dB | −0.75 dB | −0.98 dB | −0.79 dB | +0.01 dB |
| M_C | aux path removed | −0.74 dB | +1.36 dB | −0.68 dB | +0.04 dB | +0.00 dB |
| M_A | sized point | −10.08 dB | −0.65 dB | −1.22 dB | −0.74 dB | +0.01 dB |
| M_B | sized point | +8.26 dB | +5.57 dB | +1.51 dB | −1.70 dB | −0.16 dB |
| M_C | sized point | −1.23 dB | +1.81 dB | −0.17 dB | +0.06 dB | +0.00 dB |

The groups over 0.5 dB at either point are the ones the Volterra model keeps: every group of M_A and
M_B but the charges, and g3, g2 and v_ds of M_C.

So the main path's IM3 is M_A's g3 for about 70 %, and the rest comes in with other phases: M_C's own g3
(14 % at +51°), the second-order terms of both devices mixing through the source and gate impedances at
2f2 and f2 − f1 (g2 at 2f2 at −88° on M_A, and at both frequencies on M_C), the bulk terms of M_A, whose
source swings on L_A (10 %, mostly its direct third-order cross terms) and the v_ds terms through the swing of node
X. The charges' nonlinearity is below 0.5 % and changes IM3 by 0.01 dB, as the paper finds. Holding node
X at AC ground alone takes 1.9 to 2.0 dB off the main path, which is nearly all of the Volterra model's
shortfall at tt. The aux device must therefore cancel an IM3 that is about 2 dB larger than M_A's g3 term
and rotated by the cascode.

At the sized point the aux device's own IM3 is not its g3 alone. Its g3 part (2.04 of the aux sum at
+112°) is largely cancelled by its g2 mixing with the second-order voltages at 2f2 (1.83 at −33°), so the
aux path's IM3 depends as much on the gate and source impedances of M_B at 1.81 GHz (C_C, L_B) as on its
bias. Its v_ds terms add 0.60 at −102°.

## The aux-bias sweep against ngspice

`python -m towline.compare --dense` runs the two-tone deck at −50 dBm a tone at 101 values of VBA, the
Volterra null ±50 mV in 1 mV steps, and `benches/dense_models.py` puts both models' sweeps beside it
(run of 2026-12-23, every level decided, at 915 MHz only and with the earlier Volterra model that held
node X at AC ground; not run again since). Every fifth point:

| VBA offset mV | −50 | −40 | −30 | −20 | −10 | 0 | +10 | +20 | +30 | +40 | +50 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| IM3 sim dBm | −150.25 | −151.38 | −152.00 | −151.29 | −149.39 | −147.11 | −145.06 | −143.37 | −141.96 | −140.81 | −139.88 |
| Volterra − sim dB | +1.84 | +2.45 | +2.41 | +0.94 | −1.73 | −4.45 | −6.17 | −6.63 | −6.29 | −5.66 | −4.98 |
| WNL − sim dB | +1.39 | +1.49 | +1.36 | +0.88 | +0.37 | +0.10 | +0.07 | +0.17 | +0.28 | +0.38 | +0.48 |

| | largest difference | rms | beyond 3 dB | least IM3 at VBA |
|---|---|---|---|---|
| transients | | | | 0.6272 V |
| Volterra model | −6.63 dB | 4.51 dB | 56 of 101 | 0.6586 V |
| WNL model | +1.49 dB | 0.80 dB | 0 of 101 | 0.6305 V |

The WNL model places the least IM3 3.3 mV from the transients' and the Volterra model 31 mV, so the
optimiser should place the null with the WNL model. Both models' sweeps hold the aux V_DS at the middle
point's value, which the transients do not.

## Speed

`benches/sweep_speed.py` times both models on the same 101-point sweep at tt once the coefficients are
fitted, as the mean of 20, and sets them against the dense sweep's transients (one run, 2026-12-23):

| model | 101-point sweep | fits before it | ratio to the transients |
|---|---|---|---|
| Volterra | 4.46 ms | 0.06 s | 1.4e6 |
| WNL | 9.20 ms | 4.06 s | 6.7e5 |
| ngspice | 101 transients, 6201 s on one thread each | | |

Both are well inside 50 ms a sweep, and the bench fails above it. These figures are of the earlier
Volterra model, which took its coefficients from one gate sweep; the present one reads the same
three-terminal fits as the WNL model, from `Predictor.aux_values`, and the bench was not run again
because it needs the dense sweep's transients. The WNL model's fits are the
three-terminal grid over the whole sweep and its local fit at every point, plus the admittance and
charge runs at seven points. The ngspice runs behind them are cached by the extraction, and the fits are
made again for every sweep.

The figures of this note were made on the first point (now `tests/cases/design_first_point.toml`), before the optimiser wrote the design file, unless a run names the sized point.
