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

Until `lna_bias` exists, `benches/board.spice` holds the currents with a stand-in. Each replica is a unit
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

## Corners

The extracted block, from `signoff run signoff/lna.toml -v` on 2026-12-23:

| corner | s11_db | s21_db | least μ above 0.5 GHz | idd_ma | main_ma | aux_ma | aux_ratio | vx |
|---|---|---|---|---|---|---|---|---|
| tt | −20.75 | 11.11 | 1.0156 | 5.83 | 4.207 | 1.395 | 0.332 | 0.787 |
| tt_cold | −21.35 | 11.95 | 1.0150 | 5.87 | 4.226 | 1.406 | 0.333 | 0.783 |
| tt_hot | −18.88 | 10.30 | 1.0142 | 5.82 | 4.196 | 1.389 | 0.331 | 0.793 |
| ss_cold | −16.43 | 11.17 | 1.0082 | 5.83 | 4.206 | 1.395 | 0.332 | 0.642 |
| ss_hot | −14.13 | 9.61 | 1.0071 | 5.81 | 4.178 | 1.395 | 0.334 | 0.664 |
| ff_cold | −19.04 | 12.83 | 1.0237 | 5.98 | 4.334 | 1.416 | 0.327 | 0.943 |
| ff_hot | −29.62 | 10.09 | 1.0233 | 5.88 | 4.270 | 1.375 | 0.322 | 0.927 |

S11 and S21 hold at every corner, with at least 4.1 dB of margin on S11 and 1.6 dB on S21. The least μ
over the whole sweep is 1.0003 or 1.0004 at 0.1 GHz in every corner. At tt the currents are 0.16 % and
−0.36 % off the design. ff_cold is the worst corner for current, at +3.2 % in M_A, because there the
replica's copy of V_X sits 18 mV below the block's.

On the schematic (`signoff sim signoff/lna.toml op sp --schematic --at wiring=0`, same day) S11 and S21
hold at every corner, the currents are within 0.4 % at tt, and idd reaches 6.02 mA at ff_cold, just
over the row. μ misses
with the package at six corners, down to 0.961 at 6 GHz at ss_cold, while the extracted block holds. The
design review lists this as L5.

## Supply current

idd_ma is the whole current drawn from the supply. It holds the core current through L_D, the VDD pin of
`lna` (the cascode gates and C_DEC, which draw none) and the two replica currents of 0.21 mA and 23 µA.
The design's budget check counts the same currents and adds 0.1 mA for the reference and mirror branches
of `lna_bias`, which gives 5.93 mA. The first point's 4.5 and 1.5 mA used the whole budget in the core,
so they were cut to 4.2 and 1.4 mA, keeping the aux to main ratio of 1/3.

The stand-in holds the currents at every corner, so idd lies between 5.81 and 5.98 mA and the row is met.
The bench's idd leaves out the 0.1 mA of `lna_bias`, and a real reference will spread the currents over
the corners, so this margin is the bias block's to keep.

## Stability

The least μ over the sweep lies at 0.1 GHz in every corner. There S12 is below −100 dB, so μ is close to
1/|S22|, and the output sees only C_OUT in series with L_D to the supply. μ is above 1 there only through
the loss of L_D, so its margin of 3e-4 is that of a lossless high-pass, not of the active device. The sp
post prints the least μ above 0.5 GHz beside it, which lies between 1.007 and 1.024. A resistive path at
OUT for low frequencies on the board would raise the figure at 0.1 GHz if the row is to carry a margin.

## Benches

Every deck includes `benches/board.spice`, which holds the supply with its 1 nH bond wires, the bias
stand-in and the board parts, and leaves the two port nodes to the deck. The sp deck sweeps 0.1 to 6 GHz
in 10 MHz steps, so 900 MHz is a point of the grid, and writes `lna.s2p` with `wrs2p`, which takes the
reference impedance of the file from a vector named `rbase`. It then switches its ports to 1 GΩ and runs
`.ac` twice on terminations of its own, forward and reverse, from the specification's source and load
resistance. `benches/sp_post.py` renormalises the Touchstone data to those resistances, prints `mu_min`,
and stops with an error where S21, S11 or S22 of the two analyses differ by more than 0.05 dB at 900 MHz
or at either least-μ frequency. `benches/op_post.py` prints the aux to main ratio and each current's
error against the design.
