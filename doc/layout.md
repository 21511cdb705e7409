# Layout of lna_core and lna

`lna_core` is drawn by `towline/layout/cells.py` from the design file, on our own primitives in
`towline/layout/` (nfet and the cascode stack in `mos.py`, taps and the guard ring in `tap.py`, the MIM
capacitor in `mim.py`, res_xhigh_po in `resistor.py`, contacts and vias in `via.py`). No kit cell or
PCell is placed. `lna` holds one instance of `lna_core` and labels every port again at its own level.
Both cells are 118.5 × 319.6 µm (37879 µm², `make layout` at 96220e8), the figure that sign-off's
area row reads for `lna`.

## Floorplan

The M_A/M_C stack sits at the origin, with M_B to its right so that the M_B drain strap lines up with
node X. C_EX lies under the left end of the stack, with its top plate strap (RFIN) under the gate drop
of M_A. C_C lies right of C_EX, under the stack and M_B, as one column of 13 units that runs 303 µm
down and sets the cell's height. Its bottom plates are joined to those of C_EX on met3 (both are SA).
R_GA stands upright on the left of the stack, and R_GB lies above M_B. The supply decap C_DEC sits at
the top right, with its VDD strap at the top and its VSS strap at the bottom. A p+ guard ring,
0.34 µm wide, runs 0.3 µm outside everything, resistor keepouts included. C_DEC's bottom plate
reaches the ring's bottom side through a met3 sheet as wide as C_DEC, down the right edge of the cell.

The contents follow the design file, and the sizes are the bounding boxes of the instances in the
drawing.

| block | size (µm) | contents |
|---|---|---|
| M_A/M_C stack | 32.7 × 7.6 | 37 + 37 fingers of 5 µm, L 0.15 µm, order S gA X gC D gC X gA S ... |
| M_B | 28.1 × 11.1 | 64 fingers of 10 µm, L 0.15 µm, mirrored, drain strap towards X |
| C_EX | 18.9 × 40.7 | 2 units of 18.6 µm in one column |
| C_C | 22.3 × 302.7 | 13 units of 22 µm in one column |
| R_GA, R_GB | 1.3 × 11.0, 17.4 × 1.3 | res_xhigh_po 0.69 µm wide, 6.4 and 12.8 µm long |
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

This arrangement came from the first extraction of the first design point (`signoff run
signoff/lna.toml -v` at commit 5e6bc82, with capacitance only). With the drain and X stripes on met1
over the whole finger length, the block had 25 fF from OUT to X, across the cascode, and read μ of
0.980 at 6 GHz at ss_hot (|S22| of 1.012). Deleting only that capacitor from the extracted netlist of
that ss_hot run and rerunning its deck in ngspice gave μ of 1.0003, and deleting any other single
wiring capacitor did not move it. At that point the drawing above gave 2.9 fF from OUT to X and 35 fF
from SB to X (from 131 fF). On the landed design the extraction gives 5.4 fF from OUT to X and 37.5 fF
from SB to X (`design/lna900/parasitics.toml`, which `make check-parasitics` holds to each sign-off).

The price is resistance in li. Each drain stripe carries about 0.4 mA up past the X strap and the shield
to its met1, which is about 6 Ω in series with the drain of M_C. The earlier drawing (commit
5e6bc82), signed off with the same rc extraction, gave 11.05 dB of S21 at tt against 10.96 dB with this
drawing at the same point, so the change costs about 0.1 dB.

## Supply decoupling

M_C's gate is the VDD pin, so the cascode is only as well grounded as VDD. The benches bond VDD and
VSS to the board through 1 nH and 0.1 Ω each (`benches/board.spice`), while L_D, L_A, L_B and the
ports sit on the board's own supply and ground. C_DEC bridges the two bond wires on the tile. The
VDD and VSS pins sit on its two straps, and a met4 run joins its VDD strap to the cascode gates over
the top of the devices. C_DEC was sized on the first design point. Bonded this way, that block held μ
above 1 even without C_DEC at tt, but not at ss_hot (0.9988 at 6 GHz). At ss_hot the least μ above
0.5 GHz was 0.994 with 1 pF, 1.005 with 2 pF, 1.008 with 5 pF and 1.009 with 20 pF, so 5 pF was taken.
A damping resistor in series with the capacitor gained under 0.002, and an RC filter from the VDD pin
to the cascode gates, with the capacitor on the gate side, made it worse (0.995 at 1 kΩ), so the plain
capacitor stays. These figures come from scratch ngspice runs of the extracted first point's sp decks
with an ideal capacitor between the pins (2026-12-23, not kept). On the landed design μ is under 1 at
every corner with C_DEC in place (Extracted figures).

C_DEC was first drawn above the devices, with OUT's trunk running 58 µm beside its VSS plate. That
coupled OUT 11.2 fF to VSS and 9.6 fF to VDD, and with both supplies on bond wires, least μ fell to
0.985 at ss_cold and below 1 at five corners (`signoff sim signoff/lna.toml sp` on that layout,
2026-12-23, not committed). Deleting only the OUT to VSS capacitors from that extracted netlist
brought μ back to 1.0001. In the right-hand column OUT keeps its short trunk, and
`tests/test_layout_cells.py` keeps the two apart.

## Extracted figures

Sign-off extracts with `parasitics = "rc"`. The extracted figures at tt and over the corners are in
the README's Results. The stability row fails at every corner, with the least μ at 6 GHz and lowest
at ss_hot (the 1 nH row of the bond-wire table under Crossings). The stability row of
`signoff/pending` names the damping network that lifts the block's network above 1, which is not
drawn yet.

The sp post prints the least μ over the whole sweep and the least above 0.5 GHz. Near 0.1 GHz the
output sees only C_OUT in series with L_D to the supply, so the port is nearly lossless and μ sits
just above 1 for any passive network. A least μ at 0.1 GHz therefore says little about the block.

At the first design point, wire resistance cost about 1.4 dB of S21 at tt. Setting the extracted
resistors of one net to 1 mΩ in the extracted netlist of that point's tt sp run, and rerunning its deck
in ngspice, showed where it goes (a scratch edit, not kept in the repository): RFIN gave back 0.60 dB
and SA 0.72 dB, and every other net less than 0.1 dB. The RFIN part is mostly the poly gate resistance
of M_A, with 5 µm fingers contacted at both ends. The SA part is the source stripes and their vias up
to the met3 sheet that joins C_EX. Narrower M_A fingers and more vias on SA would win this back. The
optimiser's linear model counts the gate resistance of each candidate's fingers (*Linear model: S11,
S21 and noise figure*).

`make wiring` reads the DC resistance from the SA and SB pins to the sources of M_A and M_B off the
last sign-off's extracted netlist (`towline/wiring.py`, each source drawing an equal share). On the
landed layout it gives 1.24 Ω for SA and 0.87 Ω for SB (`python -m towline.wiring` on the extraction
of the crossings run below). The bias replicas copy the design file's 1.61 Ω and 0.86 Ω, which came
from the first sized point (*The block's network and its layout parasitics*, The parasitics file).

## Crossings

The specification's corners pair each process extreme with its own supply end and passive corner. The
other crossings that the ranges allow were run once on the extracted `lna` at 96220e8, outside CI, with
op, sp and noise, from a scratch configuration that adds nine corners to `signoff/lna.toml`
(`signoff sim build/crossings/lna.toml op sp noise --corner ...`, 2026-12-25). The typical block with
inductor Q of 20 was run with the series resistors overridden (`signoff sim signoff/lna.toml op sp
noise --corner tt --at rlg=5.061105 --at rla=0.7068585 --at rlb=0.720996 --at rld=3.61911`, the same
day), which the replicas follow.

| crossing | S11 | S21 | NF | least μ, 0.1 to 6 GHz | idd |
|---|---|---|---|---|---|
| ss, −40 °C, 1.71 V, low R and C | −11.88 dB | 14.04 dB | 1.970 dB | 0.905 (6 GHz) | 5.11 mA |
| ss, −40 °C, 1.89 V, low R and C | −11.74 dB | 14.09 dB | 1.965 dB | 0.904 (6 GHz) | 5.11 mA |
| ss, 125 °C, 1.71 V, low R and C | −15.15 dB | 13.08 dB | 3.152 dB | 0.900 (6 GHz) | 5.06 mA |
| ss, 125 °C, 1.89 V, low R and C | −15.02 dB | 13.12 dB | 3.130 dB | 0.898 (6 GHz) | 5.06 mA |
| ff, −40 °C, 1.71 V, high R and C | −14.18 dB | 13.61 dB | 2.463 dB | 0.977 (6 GHz) | 5.21 mA |
| ff, −40 °C, 1.89 V, high R and C | −13.27 dB | 13.89 dB | 2.421 dB | 0.973 (6 GHz) | 5.22 mA |
| ff, 125 °C, 1.71 V, high R and C | −17.12 dB | 11.62 dB | 4.075 dB | 1.0013 (0.1 GHz) | 5.21 mA |
| ff, 125 °C, 1.89 V, high R and C | −17.02 dB | 11.85 dB | 4.002 dB | 1.0013 (0.1 GHz) | 5.22 mA |
| ff, 125 °C, 1.71 V, low R and C | −17.51 dB | 12.66 dB | 3.176 dB | 0.999 (6 GHz) | 5.21 mA |
| tt, Q of 20 | −15.01 dB | 12.97 dB | 2.916 dB | 0.952 (6 GHz) | 5.11 mA |

Two rows fail at the crossings. NF is over the 4 dB row at ff with high R and C at 125 °C, at both
supply ends, and at 1.71 V it is worse than the 4.057 dB of ss_hot. Least μ is under 1 at every
crossing but ff with high R and C at 125 °C, and lowest (0.898) at ss with low R and C at 125 °C and
1.89 V. S11, S21 and idd hold at every crossing. Both misses are named in the nf and
stability rows of `signoff/pending`.

The sp bench was also run with 2 nH bond wires at every corner (`signoff sim signoff/lna.toml sp --at
lpkg=2n` at 96220e8, 2026-12-25), beside the benches' 1 nH (`signoff sim signoff/lna.toml sp`, the
same day). S11 and S21 barely move, and μ falls at every corner, mostly near 3.1 to 3.5 GHz.

| corner | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| least μ, 1 nH | 0.938 | 0.935 | 0.939 | 0.934 | 0.927 | 0.950 | 0.992 |
| least μ, 2 nH | 0.917 | 0.909 | 0.927 | 0.925 | 0.922 | 0.882 | 0.936 |
| at, 2 nH | 3.29 GHz | 3.31 GHz | 3.27 GHz | 3.09 GHz | 6 GHz | 3.52 GHz | 3.47 GHz |

Longer bond wires cost stability, so each supply needs 1 nH or less, or two bond wires in parallel
(design review L4). The block misses the row even at 1 nH.

## Guard-ring check

`make check-layout` runs `towline/layoutcheck.py` on both cells. It checks that the p+ ring is closed
(tap under psdm, a merged polygon with a hole, corners that only touch do not count), that every nfet
gate lies inside it, and that the ring reaches a VSS label and no other name through the contact and via
stack. A via3 over capm counts as landing on the MIM's top plate, not on the met3 below, so C_DEC's VDD
plates do not look shorted to the ring. The planted fault `guard_ring_deleted` draws the ring without
its p+ tap and implant, keeping its li and met1 so that the cell still builds, and the check fails on
all 138 gates (the patched copy at 96220e8, 2026-12-25). Two cases that it passes wrongly stay in
`tests/test_layoutcheck.py` as strict expected failures.

| known miss | why |
|---|---|
| a ring that carries its own VSS label but is not wired to the rest of VSS | a net is named by its labels |
| an n-diffusion that lost its nsdm, outside the ring | a gate counts as an nfet only under nsdm (DRC flags the missing implant) |

## Edits that the layout checks pass

A review of the first design point's block drew two sets of random edits on its built `lna.gds` and
ran each edited layout through DRC, LVS and `make check-layout`. The draws were run by that review and
have not been repeated on the landed drawing. The checks caught every shifted gate finger (2 of 2), every
swapped pin label (2 of 2) and every deleted contact or via array (8 of 8), and 2 of the 4 met1 or met2
bridges between neighbouring shapes. The edits below passed.

| known miss | edits | why |
|---|---|---|
| a single cut deleted from an array of mcon, licon, via1 or via2 | 8 | the rest of the array keeps the net connected, so LVS finds the netlists equal |
| a met1 or met2 bridge between neighbouring shapes | 2 | the bridge joins two pieces of one net, so LVS finds the netlists equal |

No check is added for these. A single missing cut in an array only adds resistance, and the rc
extraction already carries that resistance into the sign-off benches. A bridge inside one net leaves
the connectivity as it was.
