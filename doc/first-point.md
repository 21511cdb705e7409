# First design point

The first design point keeps the devices, C_EX and L_B of the cancelled point of the first exploration,
and sets the board parts so that the block is matched at 900 MHz over the seven corners. Its currents are
those of that point cut by 7 %, so that the bias replicas and an allowance for the bias block fit the
6 mA budget. It is a starting point for the benches and the optimiser, not a sized design. NF and IIP3
have not been run on it yet.

## Values

| part | value |
|---|---|
| M_A, M_C | 20 fingers of 5 µm, L 0.15 µm |
| M_B | 60 fingers of 10 µm, L 0.15 µm |
| C_EX | 4 units of 18.6 × 18.6 µm, about 2.8 pF |
| C_C | 2 units of 22 × 22 µm |
| C_DEC | 4 units of 23 × 27 µm, about 5.0 pF, VDD to VSS |
| R_GA, R_GB | res_xhigh_po 0.69 µm wide, 6.4 µm and 12.8 µm long |
| L_G | 9.3 nH |
| L_A | 3.9 nH |
| L_B | 1.5 nH |
| L_D | 20 nH |
| C_OUT | 1.5 pF |
| DC block | 100 pF |
| main, aux current | 4.2 mA and 1.4 mA, set through unit-finger replicas |
| pin wiring copied by the replicas | 2.50 Ω on SA, 0.88 Ω on SB |

Every inductor has Q 30 at 900 MHz. C_C and the bias resistors were left as they were, because the match
and the gain did not need them.

The gate inductors were 30 nH and 2 nH before, which gave S11 of −1.5 dB at tt. Cgs and C_EX together
resonate with only about 13 nH at 900 MHz, so L_G + L_A is now 13.2 nH, well inside the 40 nH limit. L_A
sets the real part of the input, which is close to gm L_A / (Cgs + C_EX). The process corners pull it in
opposite directions. At ss_hot the gm is lowest and the input reads below 50 Ω, while at ff_cold it reads
above. L_A was therefore chosen where S11 is about equal at those two corners, not where tt is best, and
L_G was then trimmed for the same.

| L_A | S11 tt | S11 ss_hot | S11 ff_cold | S21 ss_hot |
|---|---|---|---|---|
| 3.5 nH | −21.3 dB | −13.0 dB | −15.9 dB | 11.0 dB |
| 3.9 nH | −29.4 dB | −14.7 dB | −14.7 dB | 10.7 dB |
| 4.3 nH | −31.6 dB | −16.1 dB | −13.3 dB | 10.4 dB |

Made on 2026-12-23 by `signoff sim signoff/lna.toml sp --schematic -j 3 --corner tt,ss_hot,ff_cold --at la=3.5n,3.9n,4.3n`.
The override changes L alone, so the series R stays at its 3.9 nH value in all three rows.

L_D and C_OUT form the L-match at the output. With L_D at 20 nH, a C_OUT of 1.5 pF gives the most gain
at 900 MHz, with the output peak close to the band centre, so the gain holds at the corners.

| C_OUT | S21 tt | S21 ss_hot |
|---|---|---|
| 1.2 pF | 11.3 dB | 9.5 dB |
| 1.5 pF | 12.4 dB | 10.7 dB |
| 1.8 pF | 11.9 dB | 10.3 dB |

Made on 2026-12-23 by `signoff sim signoff/lna.toml sp --schematic -j 3 --corner tt,ss_hot --at cout=1.2p,1.5p,1.8p`.

## Bias stand-in

Until `lna_bias` exists, `benches/standin.spice` holds the currents with a stand-in. Each replica is a unit
finger of its device and takes its current from an ideal source, and a servo of gain 1000 moves its gate
until the replica carries all of it. The main replica sits under a cascode replica whose width is cut to
M_C's current density (3.75 µm, since M_C also carries the aux current), so the node between them is a
copy of V_X, and the aux replica's drain is held at that copy. Each replica's source resistor is its
device's finger count times the series R of its inductor and the wiring from the pin to the device's
sources, so that a finger of the replica and a finger of the device see the same source drop.

| replica | current | source resistor |
|---|---|---|
| main, W 5 µm | 0.21 mA | 20 × (0.735 + 2.50) Ω |
| aux, W 10 µm | 23.3 µA | 60 × (0.283 + 0.88) Ω |
| cascode, W 3.75 µm | 0.21 mA | none |

The wiring figures come from `make wiring` on the extracted `lna` of the sign-off run below. The
schematic has no pin wiring, so runs on it take `--at wiring=0`. Without the wiring copy the extracted
block drew 3.79 mA in M_A (−10 %), and with a cascode replica of full finger width, whose copy of V_X sat
25 mV high, the aux current was 6 % low (scratch runs of the op deck on the extracted first point,
2026-12-23, not kept).

The first stand-in fed diode-connected replicas and gave 3.81 mA and 1.61 mA at tt on the extracted
block, for design currents of 4.5 and 1.5 mA. The op post now prints the ratio and each current's error,
and fails at tt when either current is more than 3 % off.

The stand-in also draws the design's allowance for the reference and mirror branches of `lna_bias`, 0.1 mA
(`iallowance` in `benches/design.spice`), as a current source from the VDD pin to the VSS pin, where the
block will draw it. The op bench's idd_ma therefore counts it. The servos draw no supply current.

### Servo loops

A servo of gain 1000 straight onto its gate has no pole of its own, so the loop is far faster than any
time step, and every transient of the board stopped at about 30 ps. Each servo now drives its gate through
1 kΩ into 1 µF, which puts the dominant pole of its loop at 160 Hz. Neither part carries DC, so the
operating point is the one of the servos without a pole to four digits, and at 900 MHz the gates sit on
1 µF as on a decoupled bias. The servo outputs are held between 0 and VDD. Without that limit and with
1 MΩ in place of 1 kΩ, the op of the extracted block at ss_hot settled on a false point with VBM at 40 kV,
where the replica conducts nothing, while with the limit the same network found the right point at every
corner.

Each loop was broken at its servo's output with the other loop closed, on the replicas of the schematic,
over the seven corners (scratch `.ac` runs, 2026-12-23, not kept).

| loop | DC gain | crossover | phase margin | loop gain at 900 MHz |
|---|---|---|---|---|
| main | 101 to 114 dB | 19 to 77 MHz | 73° (ss_hot) to 89° | −31 to −36 dB |
| aux | 85 to 87 dB | 2.8 to 3.6 MHz | 89.6° to 89.8° | −51 to −53 dB |

`benches/board_transient.sp` runs the board for 2 ns at 2.5 ps with two tones of −30 dBm 5 MHz either side
of the band centre (895 and 905 MHz), raised over the first 0.5 ns, at tt. `python -m towline.transient` runs it and fails where ngspice
reports an error or an abort, or where the run stops short of 2 ns or saves fewer than 800 points.

| stand-in | schematic | extracted `lna` |
|---|---|---|
| servos without a pole | stops at 30.1 ps, timestep too small at `evba#branch` | stops at 33.7 ps, timestep too small at `pkgdd` |
| servos through 1 kΩ into 1 µF | 2 ns in 810 points | 2 ns in 810 points |

Made on 2026-12-23 by `python -m towline.transient`, with `--cells build/signoff/lna/netlists/lna.spice
--wiring 1` for the extracted block of the sign-off run below, and with `--standin
tests/cases/standin_no_pole.spice` for the first row. The old stand-in therefore stops on the schematic as
well, not only on the extracted block. With the pole, VBM and VBA stay within 0.03 µV of their operating
point over the run. `tests/test_standin.py` runs both rows on the schematic.

## Corners

The extracted block, from `signoff run signoff/lna.toml -v` on 2026-12-23 with the stand-in whose servos
have a pole and which draws the allowance. Against the run before that change, idd rose by 0.100 mA at
every corner, S11 and S21 moved by less than 1e-4 dB, and μ did not move in its fifth digit.

| corner | s11_db | s21_db | least μ above 0.5 GHz | idd_ma | main_ma | aux_ma | aux_ratio | vx |
|---|---|---|---|---|---|---|---|---|
| tt | −20.75 | 11.11 | 1.0156 | 5.93 | 4.207 | 1.395 | 0.332 | 0.787 |
| tt_cold | −21.35 | 11.95 | 1.0150 | 5.97 | 4.226 | 1.406 | 0.333 | 0.783 |
| tt_hot | −18.88 | 10.30 | 1.0142 | 5.92 | 4.196 | 1.389 | 0.331 | 0.793 |
| ss_cold | −16.43 | 11.17 | 1.0082 | 5.93 | 4.206 | 1.395 | 0.332 | 0.642 |
| ss_hot | −14.13 | 9.61 | 1.0071 | 5.91 | 4.178 | 1.395 | 0.334 | 0.664 |
| ff_cold | −19.04 | 12.83 | 1.0237 | 6.08 | 4.334 | 1.416 | 0.327 | 0.943 |
| ff_hot | −29.62 | 10.09 | 1.0233 | 5.98 | 4.270 | 1.375 | 0.322 | 0.927 |

S11 and S21 hold at every corner, with at least 4.1 dB of margin on S11 and 1.6 dB on S21. The least μ
over the whole sweep is 1.0003 or 1.0004 at 0.1 GHz in every corner. At tt the currents are 0.16 % and
−0.36 % off the design. ff_cold is the worst corner for current, at +3.2 % in M_A, because there the
replica's copy of V_X sits 18 mV below the block's.

On the schematic (`signoff sim signoff/lna.toml op sp --schematic --at wiring=0`, same day, with the
stand-in that draws the allowance) S11 and S21 hold at every corner, the currents are within 0.4 % at tt,
and idd reaches 6.12 mA at ff_cold and 6.0008 mA at ff_hot, both over the row. μ misses
with the package at six corners, down to 0.961 at 6 GHz at ss_cold, while the extracted block holds. The
design review lists this as L5.

## Supply current

idd_ma is the whole current drawn from the supply. It holds the core current through L_D, the VDD pin of
`lna` (the cascode gates and C_DEC, which draw none), the two replica currents of 0.21 mA and 23 µA, and
the stand-in's 0.1 mA for the reference and mirror branches of `lna_bias`. The design's budget check
counts the same currents, which gives 5.93 mA. The first point's 4.5 and 1.5 mA used the whole budget in
the core, so they were cut to 4.2 and 1.4 mA, keeping the aux to main ratio of 1/3.

The stand-in holds the currents at every corner, so idd lies between 5.91 and 6.08 mA. The row is missed
at ff_cold, where M_A runs 3.2 % over its design current, and it stands in the pending list until the
optimiser sizes the currents with the allowance. Before the stand-in drew the allowance, the bench read
5.81 to 5.98 mA and the row passed by leaving out the bias block's current. A real reference will also
spread the currents over the corners, which takes more margin still.

## Stability

The least μ over the sweep lies at 0.1 GHz in every corner. There S12 is below −100 dB, so μ is close to
1/|S22|, and the output sees only C_OUT in series with L_D to the supply. μ is above 1 there only through
the loss of L_D, so its margin of 3e-4 is that of a lossless high-pass, not of the active device. The sp
post prints the least μ above 0.5 GHz beside it, which lies between 1.007 and 1.024. A resistive path at
OUT for low frequencies on the board would raise the figure at 0.1 GHz if the row is to carry a margin.

## Benches

Every deck includes `benches/board.spice`, which holds the supply with its 1 nH bond wires and the board
parts, and `benches/standin.spice`, the bias stand-in, and leaves the two port nodes to the deck. The sp deck sweeps 0.1 to 6 GHz
in 10 MHz steps, so 900 MHz is a point of the grid, and writes `lna.s2p` with `wrs2p`, which takes the
reference impedance of the file from a vector named `rbase`. It then switches its ports to 1 GΩ and runs
`.ac` twice on terminations of its own, forward and reverse, from the specification's source and load
resistance. `benches/sp_post.py` renormalises the Touchstone data to those resistances, prints `mu_min`,
and stops with an error where S21, S11 or S22 of the two analyses differ by more than 0.05 dB at 900 MHz
or at either least-μ frequency. `benches/op_post.py` prints the aux to main ratio and each current's
error against the design.
