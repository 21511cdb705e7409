# Input 1 dB compression

The p1db bench (`benches/p1db.sp`) drives `lna` on the sign-off board with one tone at the band centre,
900 MHz, from the 50 Ω port, and reads the tone at the 50 Ω load. The available input power is stepped
from −20 to +1 dBm in 1 dB steps inside one transient, and the post (`benches/p1db_post.py`) prints the
gain at each level and `ip1db_dbm`, the figure of the stretch row `ip1db` (at least −5 dBm). Sign-off runs
it on the extracted block at every corner.

## The deck

Each level is held for 10 periods of the tone. The step from one level to the next is a smooth rise in
dB over the first 2 periods of the hold, and the level is read over the last 5, so 3 periods are left for
the input and output networks to settle. The first level is raised over 30 ns and held to 60 ns.

| setting | value |
|---|---|
| levels | −20 to +1 dBm available, 1 dB steps, 22 levels |
| hold, rise, window | 10, 2 and 5 periods of 900 MHz |
| time step | 10 ps maximum, trapezoidal |
| reltol, abstol, vntol | 1e-4, 1e-12, 1e-9, KLU |
| run | 304 ns |

The deck writes the load voltage and the level (a B source that holds the level in dBm) to its raw file.
The post resamples the load voltage at 64 points a period over each window with a cubic spline and takes
the tone's amplitude from one DFT bin. The gain of a level is the tone's power in the load over the
available power, which is S21 squared for 50 Ω ports. The post also checks that the level source reads
the level that the setup line gives in every window, so a broken staircase fails the run.

## The 1 dB point

The gain of the first level is the small-signal gain. The first two levels must agree within 0.05 dB,
or the sweep does not start in small signal and the run fails. The 1 dB point is the first level whose
gain is 1 dB or more under the small-signal gain, and the input P1dB is found by linear interpolation of
the gain in dB against the input in dBm between that level and the one before it. A gain that rises
first (expansion) is allowed and printed as `expansion_db`, and a curve that dips past 1 dB and recovers
keeps its first crossing. When no level reaches the 1 dB drop, the post prints
`ip1db_dbm_at_least` with the top level and fails, so a bound is never read as the figure.

## Settings and their checks

Runs on the schematic at tt, 2026-12-24, through `signoff sim ... --schematic --at wiring=0` and
scratch copies of its deck:

| run | input P1dB | small-signal gain |
|---|---|---|
| −30 to +5 dBm, hold 16 periods, window 8, 10 ps | −3.525 dBm | 14.098 dB |
| the same at 5 ps | −3.524 dBm | 14.099 dB |
| −20 to +4 dBm, hold 12 periods, window 6, 10 ps | −3.542 dBm | 14.106 dB |
| the bench, −20 to +1 dBm, hold 10 periods, window 5 | −3.542 dBm | 14.106 dB |

Halving the step moves the figures by 0.002 dB, and the shorter hold by under 0.0001 dB. Starting at
−20 dBm in place of −30 dBm moves the reference gain by 0.008 dB and P1dB by 0.017 dB, which a stretch
figure can carry. A level held for 1 µs before its window, or started fresh 24 dB up with its own ramp,
read the same gain as in the stepped run within 0.0002 dB. So the gate-bias networks, whose time
constants are microseconds, carry nothing from one level into the next.

The small-signal gain is a second reading of S21. On the extracted block at tt the bench reads
13.248 dB and the sp bench's S21 is 13.263 dB, 0.015 dB apart, in the same sign-off run (below), where a
wrong load or a factor of 2 in amplitude would be 3 or 6 dB. `tests/test_compression.py` runs a memoryless cubic through the whole reading,
raw file and post included, and finds its P1dB within 0.002 dB of the closed form and 9.64 dB under its
IIP3.

## Results on the extracted block

Sign-off in the fresh-clone CI run of commit 711631f, 2026-12-24:

| corner | small-signal gain | input P1dB | output P1dB |
|---|---|---|---|
| tt | 13.25 dB | −3.70 dBm | +8.55 dBm |
| tt_cold | 13.78 dB | −3.63 dBm | +9.15 dBm |
| tt_hot | 12.58 dB | −3.49 dBm | +8.09 dBm |
| ss_cold | 13.17 dB | −3.97 dBm | +8.20 dBm |
| ss_hot | 12.07 dB | −4.03 dBm | +7.04 dBm |
| ff_cold | 14.62 dB | −5.67 dBm | +7.95 dBm |
| ff_hot | 12.83 dB | −4.62 dBm | +7.22 dBm |

No corner shows gain expansion on the extracted block. The stretch row (at least −5 dBm) is missed at
ff_cold, where the gain is highest, 1.4 dB over tt, and the output P1dB (+7.95 dBm) lies 0.6 dB under
tt's. The output P1dB spans +7.0 dBm (ss_hot) to +9.2 dBm (tt_cold).

## Against the two-tone IIP3

For a memoryless device whose only nonlinearity is a cubic term, the input P1dB lies 9.64 dB under
IIP3. At tt on the extracted block the two-tone bench reads +6.66 dBm and the p1db bench −3.70 dBm,
10.4 dB apart. On the schematic the two figures are +8.87 and −3.54 dBm, 12.4 dB apart.

The LNA differs for two reasons. First, IIP3 is read at −60 dBm, where the aux path cancels part of the
main device's third-order current, while the 1 dB point lies 56 dB higher, where the third-order terms
no longer describe the amplifier. At −3 dBm on the schematic the gate-to-source voltage of M_A swings
from 0.34 to 1.31 V about its 0.83 V bias, so M_A falls under threshold for part of each period, and the
supply current rises from 5.0 to 13.3 mA. At the other end of the swing the drain of M_C falls to 0.31 V
and node X to 0.17 V, which leaves M_A with 0.18 V and M_C with 0.14 V across them, so both leave
saturation. These are hard limits of the main path. Second, the
cancellation acts on the third-order term only. With SB open the schematic reads P1dB of −4.02 dBm
against −3.54 dBm with the aux path, while IIP3 moves from +3.06 to +8.87 dBm. The aux path buys 5.8 dB
of IIP3 and 0.5 dB of P1dB, so the ratio of the two is not that of a cubic device.

These swings come from a scratch run of the bench's deck on the schematic at tt with the node voltages
saved (2026-12-24, not kept).
