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
side, and every level of every product is decided. From the run of 2026-12-23 (VBM 0.8966 V, the
design's VBA 0.6500 V):

| point | VBA V | level dBm | product | tone sim dBm | WNL | IM3 sim dBm | Volterra | diff dB | WNL | diff dB | floor dBc |
|---|---|---|---|---|---|---|---|---|---|---|---|
| removed | 0.6500 | −60 | 915 MHz | −47.02 | −47.01 | −176.54 | −178.75 | −2.22 | −176.55 | −0.01 | −192.4 |
| removed | 0.6500 | −60 | 885 MHz | −47.03 | −47.03 | −177.03 | −179.06 | −2.03 | −177.01 | +0.02 | −192.4 |
| removed | 0.6500 | −55 | 915 MHz | −42.02 | −42.01 | −162.68 | −163.75 | −1.08 | −161.55 | +1.13 | −145.1 |
| removed | 0.6500 | −55 | 885 MHz | −42.03 | −42.03 | −162.77 | −164.06 | −1.29 | −162.01 | +0.76 | −145.1 |
| removed | 0.6500 | −50 | 915 MHz | −37.02 | −37.01 | −147.44 | −148.75 | −1.31 | −146.55 | +0.89 | −145.9 |
| removed | 0.6500 | −50 | 885 MHz | −37.03 | −37.03 | −148.02 | −149.06 | −1.04 | −147.01 | +1.01 | −145.9 |
| below | 0.6000 | −60 | 915 MHz | −47.79 | −47.79 | −178.48 | −178.07 | +0.41 | −178.30 | +0.18 | −145.0 |
| below | 0.6000 | −60 | 885 MHz | −47.79 | −47.79 | −178.45 | −178.12 | +0.33 | −178.36 | +0.09 | −145.0 |
| below | 0.6000 | −55 | 915 MHz | −42.79 | −42.79 | −163.21 | −163.07 | +0.14 | −163.30 | −0.09 | −135.8 |
| below | 0.6000 | −55 | 885 MHz | −42.79 | −42.79 | −163.08 | −163.12 | −0.04 | −163.36 | −0.28 | −135.8 |
| below | 0.6000 | −50 | 915 MHz | −37.79 | −37.79 | −149.46 | −148.07 | +1.39 | −148.30 | +1.16 | −128.4 |
| below | 0.6000 | −50 | 885 MHz | −37.79 | −37.79 | −149.97 | −148.12 | +1.85 | −148.36 | +1.61 | −128.4 |
| sized | 0.6500 | −60 | 915 MHz | −47.75 | −47.75 | −178.27 | −181.26 | −2.99 | −178.44 | −0.17 | −142.3 |
| sized | 0.6500 | −60 | 885 MHz | −47.76 | −47.76 | −178.65 | −180.93 | −2.29 | −178.76 | −0.11 | −142.3 |
| sized | 0.6500 | −55 | 915 MHz | −42.75 | −42.75 | −165.37 | −166.26 | −0.90 | −163.44 | +1.93 | −133.9 |
| sized | 0.6500 | −55 | 885 MHz | −42.76 | −42.76 | −165.96 | −165.93 | +0.02 | −163.76 | +2.20 | −133.9 |
| sized | 0.6500 | −50 | 915 MHz | −37.75 | −37.75 | −148.73 | −151.26 | −2.54 | −148.44 | +0.29 | −126.3 |
| sized | 0.6500 | −50 | 885 MHz | −37.76 | −37.76 | −149.68 | −150.93 | −1.26 | −148.76 | +0.92 | −126.3 |
| above | 0.7000 | −60 | 915 MHz | −46.52 | −46.52 | −170.67 | −176.34 | −5.67 | −170.29 | +0.38 | −145.3 |
| above | 0.7000 | −60 | 885 MHz | −46.57 | −46.57 | −171.23 | −176.91 | −5.68 | −170.70 | +0.53 | −145.3 |
| above | 0.7000 | −55 | 915 MHz | −41.52 | −41.52 | −156.27 | −161.34 | −5.06 | −155.29 | +0.99 | −138.8 |
| above | 0.7000 | −55 | 885 MHz | −41.57 | −41.57 | −156.80 | −161.91 | −5.11 | −155.70 | +1.10 | −138.7 |
| above | 0.7000 | −50 | 915 MHz | −36.52 | −36.52 | −140.52 | −146.34 | −5.82 | −140.29 | +0.23 | −131.7 |
| above | 0.7000 | −50 | 885 MHz | −36.57 | −36.57 | −141.06 | −146.91 | −5.85 | −140.70 | +0.36 | −131.6 |

| point | product | IIP3 sim dBm | IM3 slope | Volterra | WNL |
|---|---|---|---|---|---|
| removed | 915 MHz | 5.10 | 2.91 | 5.84 | 4.77 |
| removed | 885 MHz | 5.29 | 2.90 | 5.89 | 4.99 |
| below | 915 MHz | 5.46 | 2.90 | 5.00 | 5.25 |
| below | 885 MHz | 5.52 | 2.85 | 4.93 | 5.28 |
| sized | 915 MHz | 5.68 | 2.95 | 6.60 | 5.34 |
| sized | 885 MHz | 6.00 | 2.90 | 6.33 | 5.50 |
| above | 915 MHz | 2.15 | 3.01 | 4.80 | 1.88 |
| above | 885 MHz | 2.40 | 3.02 | 4.96 | 2.06 |

Every WNL reading is within 2.20 dB and its IIP3 within 0.50 dB of the transient's, and the network's
transimpedance from X to the load matches the deck's `.ac` within 0.03 Ω at both products. The lower
IIP3 of the transients is at 915 MHz at every point. The Volterra model's listed misses 50 mV over the
design's VBA are misses of that model alone, so the WNL model has no listed miss.

The same bench at ff_cold, the corner where the two models differ most, was run with
`python -m towline.compare --corner ff_cold --folder build/predict/compare_ff_cold` on 2026-12-23, before
the 885 MHz product was read, so its figures are at 915 MHz. That corner has no Volterra null, so its
points sat around the design's VBA of 0.6570 V, as every corner's do now.

| point | IIP3 sim dBm | IM3 slope | Volterra | WNL | WNL IM3 difference at −60/−55/−50 dBm |
|---|---|---|---|---|---|
| removed | 1.37 | 3.00 | 4.67 | 1.27 | +0.15 / +0.37 / +0.10 dB |
| below | 1.25 | 2.92 | 1.39 | 1.28 | −0.68 / +0.38 / +0.10 dB |
| above | −2.30 | 3.03 | 0.99 | −2.38 | +0.35 / +0.13 / +0.04 dB |
| sized | 0.62 | 3.08 | −0.15 | 0.52 | +0.70 / +0.01 / −0.12 dB |

There the Volterra model is 6.2 to 6.7 dB under the transient with the aux path removed and over the
null, and the WNL model is within 0.70 dB at every level.

## Agreement with the Volterra model

`make agree` (`python -m towline.agree --check`) sets the two models side by side at every corner of the
specification, on the schematic. The aux gate bias is swept over ±50 mV around the Volterra null in
1 mV steps (101 points), with the bias held as in the Volterra model's own sweep (M_A and M_C at the
middle point, the aux V_DS held). L_B is swept from 0.5 to 2 times the design's 1.5 nH in 31 steps at
the middle's bias, its resistance following ωL/Q. Where the Volterra model has no null within 150 mV
(the cold corners) the design's VBA stands in as the middle. Both models give the complex IM3 current
drawn from node X, and their difference is put on the scale of the Volterra model's main-path IM3 at
the same point. A point is near the null when either model cancels more than half of its own main
path's IM3, and a point away from it whose IIP3 differ by more than 1 dB is a miss.

From the run of 2026-12-23 (largest is |I_WNL − I_Volterra| / |I_main,Volterra|, main is the WNL
main-path IM3 over the Volterra model's, least is the VBA or L_B of the least |IM3|):

| corner | sweep | middle V | largest | at | main dB | IIP3 Volterra dBm | IIP3 WNL dBm | misses | worst dB | least Volterra | least WNL |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | VBA | 0.6571 | 1.87 | 0.6901 V | +2.1 to +3.3 | 4.31 to 6.82 | 1.63 to 6.40 | 60 of 101 | −3.26 | 0.6574 V | 0.6297 V |
| tt | L_B | 0.6571 | 1.65 | 1.500 nH | +2.1 to +2.7 | 4.99 to 7.13 | 2.98 to 5.28 | 21 of 31 | −3.32 | 1.832 nH | 0.849 nH |
| tt_cold | VBA | 0.7045 | 2.78 | 0.7315 V | +1.6 to +2.9 | 2.12 to 3.17 | 1.21 to 12.27 | 42 of 101 | +4.81 | edge | 0.6918 V |
| tt_cold | L_B | 0.7045 | 2.42 | 1.247 nH | +1.7 to +2.3 | 1.21 to 3.71 | 3.37 to 10.52 | 9 of 31 | +4.63 | edge | 1.003 nH |
| tt_hot | VBA | 0.5951 | 1.49 | 0.6411 V | +2.5 to +3.6 | 5.34 to 17.14 | 1.71 to 5.20 | 43 of 101 | −5.16 | 0.5955 V | 0.5571 V |
| tt_hot | L_B | 0.5951 | 1.31 | 1.890 nH | +2.4 to +3.2 | 6.59 to 17.14 | 2.80 to 4.16 | 4 of 31 | −4.55 | 1.514 nH | edge |
| ss_cold | VBA | 0.7437 | 2.61 | 0.7687 V | +2.4 to +4.4 | 2.79 to 3.29 | 1.40 to 14.01 | 54 of 101 | +4.71 | edge | 0.7304 V |
| ss_cold | L_B | 0.7437 | 2.32 | 1.723 nH | +2.6 to +3.3 | 1.92 to 4.26 | 3.40 to 11.49 | 8 of 31 | +4.25 | edge | 1.009 nH |
| ss_hot | VBA | 0.6524 | 1.58 | 0.6934 V | +3.0 to +4.5 | 4.80 to 15.45 | 1.49 to 5.37 | 45 of 101 | −5.33 | 0.6529 V | 0.6181 V |
| ss_hot | L_B | 0.6524 | 1.42 | 1.890 nH | +3.0 to +3.8 | 6.22 to 15.43 | 2.71 to 4.31 | 9 of 31 | −4.83 | 1.515 nH | 0.789 nH |
| ff_cold | VBA | 0.6570 | 5.30 | 0.6850 V | +6.1 to +9.6 | −0.15 to 1.47 | −3.19 to 2.08 | 70 of 101 | −4.20 | edge | 0.6335 V |
| ff_cold | L_B | 0.6570 | 4.56 | 1.191 nH | +6.2 to +7.7 | −1.17 to 2.18 | −0.85 to 1.05 | 22 of 31 | −3.02 | edge | edge |
| ff_hot | VBA | 0.5504 | 1.97 | 0.5914 V | +4.3 to +4.8 | 5.77 to 21.28 | 0.85 to 3.23 | 34 of 101 | −6.22 | 0.5508 V | 0.5026 V |
| ff_hot | L_B | 0.5504 | 1.79 | 1.890 nH | +4.0 to +5.0 | 6.76 to 21.28 | 1.65 to 2.37 | 4 of 31 | −5.95 | 1.509 nH | edge |

The models do not agree. The WNL model's main-path IM3 is 1.6 to 9.6 dB larger than the Volterra
model's at every point, and the two put their nulls in different places: 28 mV apart at tt, and the
WNL model finds a null at each cold corner where the Volterra model has none and none near the Volterra
model's deep nulls at the hot corners. Every one of the 14 sweeps has misses, and each is listed with
its figures in `benches/wnl_misses.toml`, which `make agree` reads. It fails on a sweep with misses
that the list does not hold, and on a listed sweep that agrees everywhere. The points themselves are
in `build/predict/agreement.txt`. Where the transients have been run (tt and ff_cold above, and the
dense sweep below) they side with the WNL model, so these misses are the Volterra model's.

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
| the Volterra model instead | −2.00 dB | −2.29 dB |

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
(run of 2026-12-23, every level decided). Every fifth point:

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

Both are well inside 50 ms a sweep, and the bench fails above it. The WNL model's fits are the
three-terminal grid over the whole sweep and its local fit at every point, plus the admittance and
charge runs at seven points. The ngspice runs behind them are cached by the extraction, and the fits are
made again for every sweep.
