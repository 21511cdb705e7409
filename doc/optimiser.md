# Optimiser

## The trade

The optimiser has to trade the noise figure against the cancellation gain, and the input Q is what sets the
terms of that trade. The plot below shows it at tt for the sized point in design/lna900/design.toml
(M_A and M_C 30 × 5 µm at 3.57 mA, M_B 66 × 10 µm, L_D 36.7 nH, C_OUT 3.95 pF). Each of these stays fixed,
and C_EX sets the input Q.

![NF against cancellation gain at tt](trade.svg)

Each curve is one C_EX. We first retune L_G and L_A for the least S11 at tt (differential evolution over
the optimiser's ranges, seed 1, 16 members and 20 generations). L_A also sets the drive at SA, so the
least-S11 L_A can lose a null that a slightly worse match keeps. For this reason L_A is then set to 0.6,
0.8, 1, 1.25 and 1.6 times that value, with L_G retuned on its 0.1 nH grid. Every L_A that still gives
an S11 of −11 dB or less (the row's limit less its required margin) joins the search. At each of eight
aux currents from 0.2 to 1.6 mA, the point of the largest cancellation gain is then taken over L_A, C_C
and L_B. C_C takes eleven values from 1 to 16 units. L_B is stepped from 0.5 to 6 nH in 0.5 nH, and then
in 0.05 nH within 0.5 nH of each current's best. Points with S11 above −11 dB are left out. C_C starts
at one unit, below the optimiser's two, because at low Q the best point often lies there.

NF comes from the linear model with the layout's gate and pin wiring, as the optimiser evaluates it.
IIP3 comes from the Volterra model. Both use the optimiser's finger tables at the design currents, not the
bias stand-in's. The cancellation gain is the IIP3 with the aux path over the IIP3 with SB open. The
right panel shows the same points with M_B's threshold 3σ off its replica's, taking the lower of the two
signs. The points are not picked again for that panel.

The input Q of a curve is the reactance of C_GS + C_EX at 900 MHz over the series resistance of the input
loop, at the least-S11 match. That resistance is the source's 50 Ω plus the real part of the impedance
into the RFIN port. At 2 units, for example, C_EX is 1.406 pF, M_A's C_GS is 0.119 pF and the port
presents 49.9 Ω, which gives Q = 1 / (2π · 900 MHz · 1.525 pF · 99.9 Ω) = 1.16.

| C_EX | input Q | NF | gain | gain at 3σ |
|---|---|---|---|---|
| 2 units (1.41 pF) | 1.16 | 2.73 to 3.97 dB | 4.65 to 12.68 dB | 2.91 to 6.96 dB |
| 4 units (2.81 pF) | 0.61 | 4.88 to 7.31 dB | 5.76 to 13.94 dB | 3.40 to 5.31 dB |
| 6 units (4.22 pF) | 0.41 | 6.85 to 9.67 dB | 2.07 to 13.86 dB | 0.82 to 2.74 dB |
| 8 units (5.63 pF) | 0.31 | 8.44 to 10.64 dB | 0.48 to 14.00 dB | −0.16 to 1.60 dB |

What the input Q buys is NF. Only the 2-unit curve stays under the 4 dB row, and every halving of Q costs
2 to 4 dB more. A lower Q does not buy a deeper null, since the largest gain rises only from 12.7 to
14.0 dB.
It does make the null narrower in M_B's bias, so that under 3σ of mismatch the best points keep 3 to 7 dB
at Q 1.16 and under 3 dB at Q 0.41 and below.

The sized point is marked twice. The star gives the figures that its generator (`python -m towline.optimise
specs/lna900.toml`) wrote into the file at the stand-in's currents (NF 2.85 dB, gain 11.52 dB). The cross
gives this run's models at the design currents (NF 2.85 dB, gain 11.33 dB). Its own L_A of 2.8 nH lies
above the least-S11 match, so its input Q is 0.97 rather than 1.16. No extracted check is marked, because
no sign-off run has measured this point's noise figure after extraction yet. `make trade TRADE_FLAGS='--extracted
NF_DB --extracted-gain DB --extracted-run "RUN"'` adds one.

The plot and its points (doc/trade.csv, with the L_G, L_A, L_B and C_C of every point and the ends of the
ranges that it reached) were made by `make trade`, that is `python -m towline.trade design/lna900/design.toml
--out doc/trade.svg`, at commit 77fecac on one process in 1 min 52 s. As a check of the search's steps, a
scratch run on an earlier optimiser point at 4 units used 0.1 nH steps of L_B and every C_C from 1 to 16
units, in four times the time. It found the same best at seven of the eight currents and 0.5 dB more at
the eighth. That run was not kept.
