# Linear model: S11, S21 and noise figure

The optimiser reads S11, S21 and NF at the band centre from `towline/linear.py`. The model is the
network of the weak-nonlinearity predictor (*Weak-nonlinearity predictor*, "The network"), solved
once at the band centre: the node voltages per volt of source EMF give S11 and S21, and one solve of
the transposed nodal matrix gives the transfer from every node to the load, which carries every
noise source to the output. With `layout=True` it adds the gate resistances and pin wiring that the
extracted block holds.

```python
predictor = predict.Predictor(chosen, corner, wiring=True)
values = predictor.values_at(predictor.design_bias())
found = linear.figures(predictor, values, layout=True)
found.nf_db, found.shares["gate_main"]
```

`figures` returns floats for one point and arrays over a batch (the values of `Predictor.aux_values`).
A call takes about 5 ms once the gate heads of the design are counted.

| result | meaning |
|---|---|
| `s11_db` | 20 log |2 V(p1) − 1| with 1 V of EMF behind the 50 Ω source |
| `s21_db` | 20 log |2 V(p2) √(R_S/R_L)| |
| `nf_db` | 10 log of the whole output noise over the part that the source gives |
| `shares` | each contributor's part of the output noise, the source included, adding up to 1 |

## Noise sources

Every device carries its short-circuit drain current noise, which `extract.drain_noise` takes from
ngspice's `.noise` of one finger at its bias: all four terminals sit on voltage sources, and a CCVS of
1 Ω reads the current through the drain source. It holds BSIM4's channel and flicker noise and the
noise of the body and source and drain resistors as they reach the drain. The finger's value times the
finger count is `Values.noise` in A²/Hz, which `finger_values` fills at every bias and `aux_values`
interpolates between its capacitance points. `figures` refuses values without it.

Every series R of an element is a noise voltage 4kTR at the corner's temperature, put across its
element as the current 4kTR/|Z|². That covers R_GA, R_GB, the inductors' ωL/Q, the bond wires, the gate
resistances and the pin wiring. The source is at 290 K. The load's own noise is left out, so NF is the
noise figure of the two-port between 50 Ω terminations, as the noise bench has it.

| contributor | element |
|---|---|
| `main`, `aux`, `cascode` | drain noise of M_A, M_B, M_C |
| `source` | the 50 Ω source at 290 K |
| `l_g`, `l_a`, `l_b`, `l_d` | ωL/Q of each inductor (with SB open, L_B's 1 TΩ stand-in) |
| `r_ga`, `r_gb` | bias resistors, whole value |
| `package` | rpkg on VDD and on VSS |
| `gate_main`, `gate_aux`, `gate_cascode` | gate resistance of each device (layout) |
| `sa_wiring`, `sb_wiring` | pin to device sources (layout) |
| `c_ex` | RFIN route from the pin to C_EX, when given (layout) |

Note that the kit's res_xhigh_po is two head resistors around a behavioural body, and ngspice gives
the body no noise. ngspice therefore sees only the heads of R_GA and R_GB (under 1 % of their value),
while the model takes 4kT/R of the whole. That is 0.14 % and 0.08 % of the output noise at the design
point, and the model keeps the physical value.

## What the layout adds

The layout's gate resistance sits between the gate's net and the device's own gate node, so that C_EX
and R_GA stay on the RFIN side and C_C and R_GB on the GB side, as the extraction shows them. The SA and
SB wiring (`main_wiring_ohm` and `aux_wiring_ohm` of the design) sits between the pin, where C_EX, C_C
and L_A meet, and the device sources. In the extracted netlist of the current design the C_EX and C_C
plates are 0.03 Ω from the SA pin and the M_A sources 2.50 Ω from it, so C_EX's current does not cross
the wiring.

The gate of each finger is a poly line of R_sheet W/L contacted at both ends (the heads above and below
every row, *Layout of lna_core and lna*, "The stack and node X"). A distributed line of that kind acts as a lumped twelfth of
its resistance, a third from one end. Each end adds the narrow poly from the diffusion to the head and
the head's licons:

    R_G = [R_sheet W / (12 L) + (R_sheet e / L + R_licon / n) / 2] / fingers

R_sheet is the kit's `sw_rp1` and R_licon its `sw_rcp1`, both at the corner's resistor corner (48.2
Ω/sq and 145 Ω at typical). n, the licons of one end over the gates, and e, the narrow poly, are counted
on the cell that the layout generator draws for the design's fingers (`linear.drawn_heads`):

| device | cell | n | e |
|---|---|---|---|
| M_A and M_C, 20 × 5 µm | `cascode_stack` | 1.05 | 0.22 µm |
| M_B, 60 × 10 µm | `nfet` | 1.25 | 0.22 µm |

That gives 11.9 Ω for M_A and M_C and 6.0 Ω for M_B at tt. The met1 and met2 bars and the route to the
pin are left out.

Magic does not extract the gate that way. It puts each device's gate node in the middle of its finger,
so the extracted netlist holds R_sheet W/(4L) of channel poly, three times the distributed value. On the
current design every M_A finger reads 489 Ω alone from RFIN (485 Ω of its own), against 503 Ω from the
R/4 formula with the heads, and every M_B finger 865 Ω against 893 Ω. `channel="extracted"` takes the
quarter, so that the figures follow the sign-off's extracted netlist, at 25.3 Ω for M_A and 14.9 Ω for
M_B. The default is the distributed gate of the silicon.

The route from the RFIN pin to the C_EX plates is in series with C_EX, whose current is the input
loop's, so it costs more than its size suggests. It cannot be drawn from the devices, and the model
takes it as `c_ex_ohm` (0 Ω unless given). In the extracted netlist of the current design it is 8.6 Ω.

## Against ngspice

`python -m towline.linearcheck` writes `benches/noise_pre.sp` into `build/linear/check`, with the design's
netlists (or an extracted lna with `--extracted`), the board, ideal VBM and VBA at the predictor's
operating point for the design's currents, the source resistor at 290 K by `temp=-10.15` and the load
with `noisy=0`. It reads S11 and S21 from one `.ac` point, and the output noise and every generator's
part of it from `.noise` at the band centre. The parts are summed by device, by board resistor and, on
an extracted netlist, by the net of each wiring resistor.

On this ngspice an instance `temp=-10.15` gave 290.0 K of noise temperature at −40, 27 and 125 °C and
`temp=16.85` gave 317.0 K (`tests/test_linear.py::test_ngspice_resistor_noise_temperature`). The
offset holds only while TNOM is 27 °C.

### Schematic

At tt on 2026-12-23 (`python -m towline.linearcheck`, and with `--sb-open`):

| point | | S11 dB | S21 dB | NF dB |
|---|---|---|---|---|
| aux path on | model | −29.542 | 12.245 | 5.753 |
| | ngspice | −29.545 | 12.245 | 5.746 |
| SB open | model | −25.361 | 12.982 | 2.834 |
| | ngspice | −25.387 | 12.981 | 2.823 |

| share of the output noise, aux path on | model | ngspice |
|---|---|---|
| M_A | 37.22 % | 37.31 % |
| M_B | 33.31 % | 33.39 % |
| source | 26.59 % | 26.63 % |
| L_G | 0.97 % | 0.97 % |
| M_C | 0.78 % | 0.78 % |
| L_D | 0.41 % | 0.41 % |
| L_A, L_B | 0.26 %, 0.24 % | 0.26 %, 0.24 % |
| R_GA, R_GB | 0.14 %, 0.08 % | heads only, 0.001 % and 0.000 % |
| package | 0.015 % | 0.015 % |

The model's operating point carries 4.200 mA in M_A where ngspice's carries 4.185 mA, which accounts for
the 0.01 dB of NF. `tests/test_linear.py::test_schematic_against_ngspice` runs both points live (about a
second of ngspice each) and holds S11 within 0.1 dB, S21 within 0.02 dB, NF within 0.05 dB and every
share over 0.1 % within 3 % of ngspice's, with R_GA and R_GB compared on their heads. A factor of 2 in
any source, a source at the wrong temperature or swapped ports fails it.

### Extracted

The same deck on the extracted lna of the last sign-off (`python -m towline.linearcheck --extracted
NETLIST`, with `--channel extracted --c-ex-wiring` for the last rows, NETLIST a copy of
`build/signoff/lna/netlists/lna.spice` of the current design), at tt on 2026-12-23, with the predictor's operating point including the SA and SB wiring:

| point | | S11 dB | S21 dB | NF dB |
|---|---|---|---|---|
| aux path on | ngspice | −20.67 | 11.07 | 8.11 |
| | model, distributed gates | −22.56 | 11.74 | 6.41 |
| | model, extracted gates and C_EX route | −22.59 | 11.23 | 7.63 |
| SB open | ngspice | −19.58 | 11.64 | 5.19 |
| | model, distributed gates | −20.56 | 12.55 | 3.29 |
| | model, extracted gates and C_EX route | −21.62 | 11.83 | 4.77 |

| share of the output noise, aux path on | ngspice | model, distributed | model, extracted gates and C_EX route |
|---|---|---|---|
| M_A | 29.9 % | 32.7 % | 29.7 % |
| M_B | 24.1 % | 30.9 % | 25.9 % |
| RFIN wiring (M_A gates and the C_EX route) | 18.4 % | 5.9 % | 17.7 % |
| source | 15.4 % | 22.9 % | 17.2 % |
| GB wiring (M_B gates) | 6.0 % | 2.3 % | 4.7 % |
| SA wiring | 1.7 % | 1.9 % | 1.8 % |
| VSS wiring | 1.2 % | not modelled | not modelled |
| M_C | 0.9 % | 0.7 % | 0.7 % |
| VDD wiring (M_C gates) | 0.6 % | 0.2 % | 0.3 % |

The extracted NF of 8.1 dB and its split agree with those of the first point after extraction
(*towline-sizer architecture*, "The first point after extraction"). The model with the distributed
gate is 1.7 dB under it (1.9 dB with SB open), for two reasons that together give 1.2 dB. The
extraction holds three times the distributed channel poly, and the C_EX route of 8.6 Ω is not in the
default model. With both, the model is 0.48 dB under ngspice (0.42 dB with SB open). The rest was traced
on copies of the extracted netlist: without its 136 coupling capacitors S21 rises by 0.25 dB, the bars
and routes that the model leaves out add 2.9 Ω to M_A's gate and 5.0 Ω to M_B's, and the VSS wiring,
which the model does not hold, carries 1.2 % of the noise.

So the sign-off's NF follows the extracted gate (R/4), while the silicon's follows the distributed one
(R/12). Sizing against sign-off needs `channel="extracted"` and a C_EX route, and then still reads about
0.5 dB low.

## Tests

| test | checks |
|---|---|
| `test_gate_resistance_of_both_ends_by_hand`, `..._of_one_end_and_of_the_heads_by_hand`, `..._follows_the_resistor_corner` | the gate formula against a hand calculation at tt and ss_cold |
| `test_drawn_heads_count_both_ends` | the licon and extension counts of the drawn cells |
| `test_values_without_noise_fail`, `test_garbled_noise_values_fail`, `test_layout_needs_a_predictor_with_wiring` | refused inputs |
| `test_garbled_drain_noise_fails`, `test_drain_noise_of_another_bias_fails`, `test_missing_drain_noise_output_fails` | a garbled, misplaced or missing drain noise output |
| `test_drain_noise_over_gate_voltages_in_one_run` | one cached run over a list of gate voltages equals the single run |
| `test_source_alone_gives_0_db`, `test_matched_attenuator_gives_its_loss_scaled_by_temperature`, `test_device_noise_reaches_the_output_by_hand` | NF and noise transfer by hand: 0 dB, 1 + (L − 1) T/290 at 290 and 398 K |
| `test_wiring_of_a_micro_ohm_leaves_the_schematic_figures` | the layout network reduces to the schematic's |
| `test_schematic_against_ngspice` | the comparison above, live, with SB closed and open |
| `test_ngspice_resistor_noise_temperature` | the source's temp=-10.15 |

The figures of this note were made on the first point (now `tests/cases/design_first_point.toml`), before the optimiser wrote the design file, unless a run names the sized point.
