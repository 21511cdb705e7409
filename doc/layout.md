# Layout of lna_core and lna

`lna_core` is drawn by `towline/layout/cells.py` from the design file, on our own primitives in
`towline/layout/` (nfet and the cascode stack in `mos.py`, taps and the guard ring in `tap.py`, the MIM
capacitor in `mim.py`, res_xhigh_po in `resistor.py`, contacts and vias in `via.py`). No kit cell or
PCell is placed. `lna` holds one instance of `lna_core` and labels every port again at its own level.
Both cells are 112.8 × 64.4 µm (7264 µm²).

## Floorplan

The M_A/M_C stack sits at the origin, with M_B to its right so that the M_B drain strap lines up with
node X. C_EX lies directly under the stack, with its RFIN strap facing the gates of M_A, and C_C lies
under M_B with its bottom plates joined to those of C_EX on met3 (both are SA). R_GA stands upright on
the left of the stack, and R_GB lies above M_B. The supply decap C_DEC fills a column on the right,
with its VDD strap at the top and its VSS strap at the bottom. A p+ guard ring, 0.34 µm wide, runs
0.3 µm outside everything, resistor keepouts included, and meets C_DEC's bottom plate along its
bottom side.

| block | size (µm) | contents |
|---|---|---|
| M_A/M_C stack | 17.7 × 7.6 | 20 + 20 fingers of 5 µm, L 0.15 µm, order S gA X gC D gC X gA S ... |
| M_B | 26.3 × 11.1 | 60 fingers of 10 µm, mirrored, drain strap towards X |
| C_EX | 38.7 × 40.7 | 4 units of 18.6 µm as 2 × 2 |
| C_C | 22.3 × 47.5 | 2 units of 22 µm as 1 × 2 |
| R_GA, R_GB | 1.3 × 11.0, 17.4 × 1.3 | res_xhigh_po 0.69 µm wide |
| C_DEC | 47.5 × 57.5 | 4 units of 23 × 27 µm as 2 × 2, 5.0 pF, VDD on the top plates |

## Pins

| pin | edge | metal |
|---|---|---|
| RFIN | left | met2 |
| SA | left | met3 |
| VBM | left | met2 |
| OUT | top | met3, 5 µm trunk |
| VBA | top | met2 |
| SB | top | met2, 4 µm riser from the M_B source strap |
| VDD | right, on C_DEC's top strap | met4 |
| VSS | right, on C_DEC's bottom strap | met3 |

## The stack and node X

Node X is contacted in every finger pair, because M_B's drain current is summed there. In the stack,
the straps run from bottom to top as S, X, a VDD shield, and D. Each X and D stripe is contacted only
under its own strap, so X and D metal never run side by side over the fingers, and the VDD shield (the
cascode gate net, an AC ground) sits between the X and OUT met3 sheets. M_B's drain stripes are likewise
contacted only under the drain strap.

This arrangement came from the first extraction (`signoff run signoff/lna.toml -v` at commit 5e6bc82,
with capacitance only). With the drain and X stripes on met1 over the whole finger length, the block
had 25 fF from OUT to X, across the cascode, and read μ of 0.980 at 6 GHz at ss_hot (|S22| of 1.012).
Deleting only that capacitor from the extracted netlist of that ss_hot run and rerunning its deck in
ngspice gave μ of 1.0003, and deleting any other single wiring capacitor did not move it. The drawing above gives 2.9 fF from OUT to X and
35 fF from SB to X (from 131 fF), and the largest |S22| over 0.1 to 6 GHz is now 0.9997.

The price is resistance in li. Each drain stripe carries about 0.4 mA up past the X strap and the shield
to its met1, which is about 6 Ω in series with the drain of M_C. The earlier drawing (commit 5e6bc82), signed
off with the same rc extraction, gave 11.05 dB of S21 at tt against 10.96 dB now, so the change costs
about 0.1 dB.

## Supply decoupling

M_C's gate is the VDD pin, so the cascode is only as well grounded as VDD. The benches bond VDD and
VSS to the board through 1 nH and 0.1 Ω each (`benches/board.spice`), while L_D, L_A, L_B and the
ports sit on the board's own supply and ground. C_DEC bridges the two bond wires on the tile. The
VDD and VSS pins sit on its two straps, and a met4 run joins its VDD strap to the cascode gates over
the top of the devices. Bonded this way, the block held μ above 1 even without C_DEC at tt, but not
at ss_hot (0.9988 at 6 GHz). At ss_hot the least μ above 0.5 GHz was 0.994 with 1 pF, 1.005 with
2 pF, 1.008 with 5 pF and 1.009 with 20 pF, so 5 pF was taken. A damping resistor in series with the
capacitor gained under 0.002, and an RC filter from the VDD pin to the cascode gates, with the
capacitor on the gate side, made it worse (0.995 at 1 kΩ), so the plain capacitor stays. These
figures come from scratch ngspice runs of the extracted first point's sp decks with an ideal
capacitor between the pins (2026-12-23, not kept).

C_DEC was first drawn above the devices, with OUT's trunk running 58 µm beside its VSS plate. That
coupled OUT 11.2 fF to VSS and 9.6 fF to VDD, and with both supplies on bond wires, least μ fell to
0.985 at ss_cold and below 1 at five corners (`signoff sim signoff/lna.toml sp` on that layout,
2026-12-23, not committed). Deleting only the OUT to VSS capacitors from that extracted netlist
brought μ back to 1.0001. In the right-hand column OUT keeps its short trunk, and
`tests/test_layout_cells.py` keeps the two apart.

## Extracted figures

Sign-off extracts with `parasitics = "rc"`. The figures below come from
`signoff run signoff/lna.toml -v` on 2026-12-23, and the schematic column from
`signoff sim signoff/lna.toml op sp --schematic --at wiring=0` on the same day.

| figure | tt | ss_hot | schematic at tt |
|---|---|---|---|
| S11 at 900 MHz | −20.8 dB | −14.1 dB | −29.8 dB |
| S21 at 900 MHz | 11.11 dB | 9.61 dB | 12.26 dB |
| least μ, 0.1 to 6 GHz | 1.0003 | 1.0003 | 0.971 (6 GHz) |
| least μ, above 0.5 GHz | 1.0156 (3.26 GHz) | 1.0071 (2.95 GHz) | 0.971 (6 GHz) |
| idd | 5.83 mA | 5.81 mA | 5.85 mA |
| wiring capacitance | 664 fF | | |

The schematic misses μ with the package at six corners, while the extracted block holds at every
corner. Some damping in the extracted wiring carries the margin, and it has not been found yet
(design review L5). A gate resistance on M_C, the obvious candidate, did not lift the schematic.

Wire resistance costs about 1.4 dB of S21 at tt. Setting the extracted resistors of one net to 1 mΩ in
the extracted netlist of the first point's tt sp run, and rerunning its deck in ngspice, showed where
it goes (a scratch edit, not kept in the repository): RFIN gives back 0.60 dB and SA 0.72 dB, and every
other net less than 0.1 dB. The RFIN part is mostly the poly gate resistance of M_A, with 5 µm fingers
contacted at both ends. The SA part is the source stripes and their vias up to the met3 sheet that
joins C_EX. Narrower M_A fingers and more vias on SA would win this back, and the optimiser should
count both.

`make wiring` reads the DC resistance from the SA and SB pins to the sources of M_A and M_B off the
last sign-off's extracted netlist (`towline/wiring.py`, each source drawing an equal share). It gives
2.50 Ω for SA and 0.88 Ω for SB, which the bias replicas copy (doc/first-point.md).

The least μ over the whole sweep lies at 0.1 GHz in every corner. There the output sees only C_OUT in
series with L_D to the supply, so the port is nearly lossless and μ sits just above 1 for any passive
network. The sp post therefore prints the least μ above 0.5 GHz beside it.

## Crossings

The specification's corners pair each process extreme with its own supply end and passive corner. The
other crossings that the ranges allow were run once on the extracted block, outside CI, with op and sp,
from a scratch configuration that adds four corners to `signoff/lna.toml`
(`signoff sim build/crossings/lna.toml op sp --corner ...`, 2026-12-23). The typical block with inductor
Q of 20 was run with the series resistors overridden (`signoff sim signoff/lna.toml op sp --corner tt
--at rlg=2.6295 --at rla=1.1027 --at rlb=0.4241 --at rld=5.6549`), which the replicas follow.

| crossing | S11 | S21 | least μ above 0.5 GHz | idd |
|---|---|---|---|---|
| ss, −40 °C, 1.71 V, low R and C | −22.9 dB | 12.36 dB | 1.0067 | 5.83 mA |
| ff, 125 °C, 1.71 V, low R and C | −26.2 dB | 9.71 dB | 1.0236 | 5.87 mA |
| ss, 125 °C, 1.71 V, low R and C | −29.3 dB | 11.01 dB | 1.0058 | 5.81 mA |
| ff, −40 °C, 1.89 V, high R and C | −19.3 dB | 11.78 dB | 1.0235 | 5.98 mA |
| tt, Q of 20 | −21.3 dB | 10.74 dB | 1.0172 | 5.83 mA |

No crossing breaks S11, S21, μ or idd. The least μ over the whole sweep is 1.0003 to 1.0005 at
0.1 GHz in each.

The sp bench was also run once with 2 nH bond wires (`signoff sim signoff/lna.toml sp --at lpkg=2n`
at every corner, 2026-12-23). S11 and S21 barely move, but μ misses.

| corner | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| least μ | 0.989 | 0.986 | 0.990 | 0.985 | 0.987 | 0.997 | 1.0004 |
| at | 3.64 GHz | 3.70 GHz | 3.58 GHz | 3.33 GHz | 3.27 GHz | 4.04 GHz | 0.1 GHz |

The block needs bond wires of about 1 nH on each supply, or two in parallel (design review L4).

## Guard-ring check

`make check-layout` runs `towline/layoutcheck.py` on both cells. It checks that the p+ ring is closed
(tap under psdm, a merged polygon with a hole, corners that only touch do not count), that every nfet
gate lies inside it, and that the ring reaches a VSS label and no other name through the contact and via
stack. A via3 over capm counts as landing on the MIM's top plate, not on the met3 below, so C_DEC's VDD
plates do not look shorted to the ring. The planted fault `guard_ring_deleted` draws the ring without
its p+ tap and implant, keeping its li and met1 so that the cell still builds, and the check fails on
all 100 gates.
Two cases that it passes wrongly stay in `tests/test_layoutcheck.py` as strict expected failures.

| known miss | why |
|---|---|
| a ring that carries its own VSS label but is not wired to the rest of VSS | a net is named by its labels |
| an n-diffusion that lost its nsdm, outside the ring | a gate counts as an nfet only under nsdm (DRC flags the missing implant) |

## Edits that the layout checks pass

A review of the landed block, in an earlier issue of this project, drew two sets of random edits on the
built `lna.gds` and ran each edited layout through DRC, LVS and `make check-layout`. The draws were run by
that review and have not been repeated here. The checks caught every shifted gate finger (2 of 2), every
swapped pin label (2 of 2) and every deleted contact or via array (8 of 8), and 2 of the 4 met1 or met2
bridges between neighbouring shapes. The edits below passed.

| known miss | edits | why |
|---|---|---|
| a single cut deleted from an array of mcon, licon, via1 or via2 | 8 | the rest of the array keeps the net connected, so LVS finds the netlists equal |
| a met1 or met2 bridge between neighbouring shapes | 2 | the bridge joins two pieces of one net, so LVS finds the netlists equal |

No check is added for these. A single missing cut in an array only adds resistance, and the rc
extraction already carries that resistance into the sign-off benches. A bridge inside one net leaves
the connectivity as it was.
