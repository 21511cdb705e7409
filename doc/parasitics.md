# The block's network and its layout parasitics

The linear model and both IM3 models solve one small-signal network of the block
(`towline/block.py`). It is the weak-nonlinearity model's network of the two-tone bench
(`wnl.lna`), with what the extracted lna holds between the pins and the devices:

| part | between | value |
|---|---|---|
| gate resistance of M_A, M_B, M_C | RFIN, GB, VDD pin and each device's own gate node | gate model of the drawn heads (channel as Magic extracts it) plus the route of the parasitics file |
| SA wiring | SA pin and M_A's sources | `sa_main` |
| SB wiring | SB pin and M_B's sources | `sb_aux` |
| C_EX route | RFIN pin and C_EX's plate | `c_ex` |
| net capacitance | every pair of RFIN, SA, GB, SB, X, OUT, VDD, VSS | summed over Magic's subnodes |

C_EX and C_C stay on the SA pin, and L_A with its series R sits from the SA pin to ground. VBM and VBA
are ideal sources on the benches, so a capacitance to them goes to ground. The Volterra model keeps
its own device terms (g1 to g3, the v_ds and v_bs groups of `predict.GROUPS`, no charge terms) and is
solved on this network by the same nodal solver, so the two models differ only in their devices.
The closed-form Volterra circuit stays for the schematic comparison of `make compare`, which has no
wiring.

Before this change the IM3 models added the SA wiring to R_LA, so C_EX, C_C and L_A all sat on M_A's
source. `tests/test_block.py::test_wiring_in_r_la_moves_the_gain` moves the wiring back there and reads
the WNL gain at tt move from 4.25 dB to 4.71 dB.

## The parasitics file

`make parasitics` reads the extracted lna of the last sign-off (`build/signoff/lna/netlists/lna.spice`)
into `design/lna900/parasitics.toml`, which the models load. CI runs `make check-parasitics` after
sign-off, which reads the same netlist again and fails where the committed file differs, so the file
always belongs to the committed layout.

The wiring comes from a DC solve of each net's resistors (`towline/wiring.py`). A gate's route is its
extracted wiring less the gate model at tt, so a candidate of other fingers takes its own poly and
this route. The file of the sized point (sign-off's extraction of 2026-12-24):

| wiring | extracted Ω | gate model at tt Ω | route Ω |
|---|---|---|---|
| SA pin to M_A's sources | 1.24 | | |
| SB pin to M_B's sources | 0.87 | | |
| RFIN pin to C_EX | 8.59 | | |
| RFIN to M_A's gates | 16.79 | 13.72 | 3.07 |
| C_C's plate to M_B's gates | 22.82 | 14.01 | 8.81 |
| VDD pin to M_C's gates | 24.78 | 13.72 | 11.06 |

The design file still holds 1.61 Ω of SA wiring, from the first sized point, and the predictor's DC
solution takes that. The network takes the file's 1.24 Ω.

| group | capacitors | fF |
|---|---|---|
| X | every capacitor on X | 90.7 |
| SA | the rest on SA (GB to SA is 565.6) | 776.7 |
| GB | the rest on M_B's gate | 54.5 |
| SB | the rest on SB | 5.0 |
| OUT | the rest on OUT | 20.6 |
| RFIN | the rest on RFIN (to VDD 21.2, to VSS 13.0) | 34.5 |
| rest | VDD to VSS (243.9) and the bias pins | 245.8 |

A capacitor goes to the first group in this order that it touches, so the groups add up to the whole
extraction. GB to SA lies beside C_C's 13 pF and SA to VSS is mostly the plates' bottom side.

## Predictions against the extracted block

`make predict` on the network, against sign-off of the same design (fresh-clone CI of 711631f,
2026-12-24, extracted netlists). The last column is the design file's figure, from the closed-form
Volterra model with the wiring in R_LA.

| corner | extracted, dBm | Volterra on the network | WNL on the network | design file |
|---|---|---|---|---|
| tt | +6.66 | +7.40 | +7.17 | +10.26 |
| tt_cold | +8.81 | +10.07 | +9.46 | +5.92 |
| tt_hot | +7.01 | +8.15 | +7.77 | +10.07 |
| ss_cold | +6.47 | +6.93 | +6.59 | +9.72 |
| ss_hot | +4.85 | +5.31 | +5.10 | +6.59 |
| ff_cold | +5.13 | +5.51 | +5.65 | +5.78 |
| ff_hot | +4.17 | +4.52 | +4.47 | +5.77 |

The WNL model is now within 0.65 dB of the extracted block at every corner and the Volterra model
within 1.26 dB, both always high. At tt, by product (`python -m towline.block` against the cancel
bench's post of the same sign-off):

| at tt, dBm | extracted | WNL | Volterra |
|---|---|---|---|
| aux path, 915 MHz | +6.66 | +7.17 | +7.40 |
| aux path, 885 MHz | +7.34 | +8.28 | +8.45 |
| SB open, 915 MHz | +2.84 | +2.91 | +2.96 |
| SB open, 885 MHz | +2.97 | +3.02 | +3.06 |
| gain | 3.82 dB | 4.25 dB | 4.44 dB |

One figure is over the 1 dB that the sizing issue asks for: the Volterra model's 885 MHz product with
the aux path, 1.11 dB high. It stays a listed miss until the sizing passes. With SB open both models
are within 0.1 dB, so what is left lies in the aux path.

`make agree` now compares the two models on this network. Every sweep still differs by 0.038 to 0.072
of the main path's IM3, over the 0.025 that the 10 dB cancel row allows, and each stays listed in
`benches/wnl_misses.toml` with its new worst figure.

## Where the cancellation goes

`python -m towline.block` adds the parasitics to the models in turn at tt and the design currents.
The wiring step puts in the gate resistances, the SA and SB wiring and the C_EX route.

| step | WNL gain, dB | Volterra gain, dB | WNL aux 915 / 885 MHz, dBm |
|---|---|---|---|
| schematic | 5.48 | 5.32 | +10.06 / +8.62 |
| + wiring | 5.57 | 5.52 | +8.46 / +9.09 |
| + X | 5.44 | 5.47 | +8.32 / +9.02 |
| + SA | 5.11 | 5.27 | +8.10 / +9.23 |
| + GB | 5.10 | 5.29 | +8.10 / +9.34 |
| + SB | 5.10 | 5.29 | +8.10 / +9.33 |
| + OUT | 5.00 | 5.18 | +8.01 / +9.21 |
| + RFIN | 4.27 | 4.46 | +7.19 / +8.31 |
| + rest | 4.25 | 4.44 | +7.17 / +8.28 |

The same study on the schematic's cancel bench at tt, −60 dBm a tone (`make parasitic-study`, which
runs `benches/parasitic_study.py`, 2026-12-24). Its wiring step puts in the SA and SB wiring, the C_EX
route and M_B's gate route as resistors, and M_A's and M_C's gate wiring come as a later step, since
the schematic's nfet has no gate resistance. The last step gives each finger the drain and source
areas of the extraction. The schematic step runs the bench's replicas without pin wiring, as the
project's own schematic runs do, and every later step with it, as the extracted run does. The stand-in's
replicas copy the design file's 1.61 Ω of SA wiring against the 1.24 Ω put in, so from the wiring step
on M_A carries 4.57 mA against 4.49 mA.

| step | aux path, dBm | SB open, dBm | gain, dB | change, dB |
|---|---|---|---|---|
| schematic | +8.87 | +3.06 | 5.81 | |
| + SA, SB, C_EX and M_B gate wiring | +8.61 | +2.87 | 5.74 | −0.07 |
| + X | +8.61 | +2.85 | 5.77 | +0.02 |
| + SA | +8.72 | +2.95 | 5.77 | 0.00 |
| + GB | +8.76 | +2.97 | 5.79 | +0.02 |
| + SB | +8.75 | +2.97 | 5.79 | −0.01 |
| + OUT | +8.65 | +2.98 | 5.68 | −0.11 |
| + RFIN | +7.81 | +2.88 | 4.93 | −0.74 |
| + rest | +7.79 | +2.87 | 4.91 | −0.02 |
| + M_A and M_C gate wiring | +7.46 | +2.89 | 4.56 | −0.35 |
| + drain and source areas | +7.11 | +2.84 | 4.28 | −0.29 |
| extracted block (sign-off) | +6.66 | +2.84 | 3.82 | −0.46 |

So the 2 dB from the schematic to the extracted block splits into 0.74 dB for the capacitance on RFIN,
0.35 dB for M_A's and M_C's gate wiring, 0.29 dB for the diffusion areas, 0.11 dB for OUT, and 0.46 dB
that this study does not place (the distributed wiring of the nets, which it lumps). The models'
wiring step holds every gate resistance, so their last step (4.25 dB WNL, 4.44 dB Volterra) stands
against the schematic's step with all gate wiring (4.56 dB), 0.31 and 0.12 dB under. On the bare
schematic they read 5.48 and 5.32 dB against 5.81 dB, and both place the RFIN group's cost within
0.02 dB of the schematic. Neither the models' device
tables nor this study's earlier steps hold the diffusion areas (review N2).

Three things stand out. The wiring alone does not cost the gain at the design currents, once it sits
where the layout has it, but it swaps which product is the lower. The 34.5 fF on RFIN costs the most,
0.73 dB: it detunes the input, which turns the drive at SA against M_A's gate-source voltage, and the
null is narrow in that phase. The SA group costs 0.33 dB. On the network, the null of the aux bias at
tt is only +7.42 dBm (`make predict`), 0.02 dB over the design point, because the aux IM3 sits
15 to 17° from antiphase (aux over main 0.73 at 165°). No aux current reaches the 10 dB row on this
layout. The fix is a sizing on the network. A scratch scan on the WNL network at tt (not committed,
2026-12-24), with the aux bias swept at each point and every other part as sized, shows where it
points. Less L_B and more C_C both deepen the null:

| C_C units | L_B 0.5 nH | L_B 1.0 nH | L_B 2.55 nH (sized) |
|---|---|---|---|
| 13 (sized) | | 6.06 dB | 4.34 dB |
| 16 | 7.56 dB | 6.44 dB | 4.55 dB |
| 24 | 8.51 dB | 7.16 dB | |

Taking C_C from M_A's source strap rather than the SA pin adds 0.5 dB at the sized point in the same
scan (4.76 against 4.25 dB). So the search on the network has to move L_B to the bottom of its range
and beyond this C_C, or find the phase elsewhere (M_B's fingers, C_EX, L_A).

## Stability

`make stability` prints the least μ of the network at every corner, 700 points from 0.1 to 20 GHz.
The sized point as it is (`build/stability/none.txt`, 2026-12-24):

| corner | least 0.1 to 6 GHz | at GHz | least 6 to 20 GHz | at GHz |
|---|---|---|---|---|
| tt | 0.885 | 5.27 | 0.868 | 8.43 |
| tt_cold | 0.879 | 5.27 | 0.857 | 8.62 |
| tt_hot | 0.891 | 5.23 | 0.875 | 8.18 |
| ss_cold | 0.888 | 5.07 | 0.844 | 8.82 |
| ss_hot | 0.891 | 5.99 | 0.852 | 8.56 |
| ff_cold | 0.870 | 5.43 | 0.875 | 8.62 |
| ff_hot | 0.911 | 5.43 | 0.922 | 6.04 |

The least μ over 20 GHz at tt lies at 8.4 GHz. The network is pessimistic against the extracted
block: `signoff sim signoff/lna.toml sp --corner tt` on the extracted netlist (2026-12-24) reads
0.938 at 6 GHz where the network reads 0.893.

Two things pull μ down. Above 5 GHz the cascode's gate, on the VDD pin behind its bond wire, lets
the output drive the input. Near 1.5 GHz the two 1 nH bond wires resonate with C_DEC, and the cascode
gate rides on that resonance. The extracted block reads μ of 1.011 there at tt, the network 0.957.
Trial damping networks on the network, each a run of `make stability` with its flags into
`build/stability/` (2026-12-24):

| trial (flags) | least 0.5 to 6 GHz | least 6 to 20 GHz | S21 at ss_hot | NF at ss_hot |
|---|---|---|---|---|
| none | 0.870 (ff_cold, 5.4 GHz) | 0.844 (ss_cold) | 12.15 dB | 4.00 dB |
| 600 Ω with 0.5 pF from OUT to VDD (`--snubber-ohm 600 --snubber-pf 0.5`) | 0.738 (ss_cold, 1.4 GHz) | 1.029 | 11.40 dB | 4.06 dB |
| the same and 5 Ω in series with C_DEC (`--decoupling-ohm 5`) | 1.065 (ff_cold, 5.2 GHz) | 1.011 | 11.40 dB | 4.06 dB |
| 1 kΩ from VDD to M_C's gate with 2 pF to VSS (`--gate-ohm 1000 --gate-pf 2`) | 0.913 (ff_cold, 5.6 GHz) | 0.888 | 12.14 dB | 4.01 dB |

An RC across the load holds μ above 1 from 6 to 20 GHz, but it deepens the supply resonance, and
only damping C_DEC as well lifts the whole band. A series resistor in the cascode's gate alone does
not reach 1. The 5 Ω in series with C_DEC cannot be one res_xhigh_po device, whose least body is
about 250 Ω at 5.73 µm, so the damping needs a lower-sheet resistor or several in parallel. Below
0.5 GHz μ tends to 1/|S22|, which is 1.001 at 0.1 GHz with any of these networks, so the margin is
taken above 0.5 GHz, as `sp_post.py` also prints it.

None of these is in the circuit yet. The change, μ as a searched row, and the sizing passes on the
network stay open in `signoff/pending`.
