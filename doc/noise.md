# Noise bench

The noise bench (`benches/noise.sp`) drives `lna` on the sign-off board from a 50 Ω source and reads its
noise figure at the band centre of 900 MHz (`fcentre`). The figure is the standard two-port one: the
total output noise over the output noise due to the source at 290 K. The bench prints `nf_db`, which is
the figure of the specification's `nf` row, and sign-off runs it on the extracted block at every corner.

The source, the load and the figure are kept in one include (`benches/noisefigure.spice`), which the
bench and its attenuator check both read, so a change of either reaches both.

## Source and load

The source resistor is noiseless (`noisy=0`), and the figure adds its noise at 290 K as 4kTR. One
`.noise` run gives the input-referred noise, which is the output noise of everything else over the gain
from the source's EMF. The source's own noise voltage sits in series with that EMF and has the same gain,
so

    F = 1 + v_in^2 / (4 k 290 R_S)

with v_in the input-referred noise density (`inoise_spectrum`). This holds the source at 290 K at every
corner, whatever temperature sign-off sets and whatever TNOM is.

The load resistor is noiseless too. The noise of the output termination is not part of a two-port's noise
figure, and on this block it would add only 0.004 dB at tt (extracted, scratch run with a noisy load).

We did not keep the source as a noisy ngspice resistor, because ngspice 45 has no instance setting that
holds one at 290 K for any TNOM. A lone 50 Ω resistor, read by `.noise` at 900 MHz and converted with
v² = 4kTR, gave these noise temperatures (`ngspice -b`, ngspice 45, 2026-12-23, scratch decks not kept):

| instance setting | −40 °C | 27 °C | 125 °C |
|---|---|---|---|
| none | 233.15 K | 300.15 K | 398.15 K |
| `temp=16.85` | 317.00 K | 317.00 K | 317.00 K |
| `temp=-10.15` | 290.00 K | 290.00 K | 290.00 K |
| `temp=-10.15` with TNOM of 30 °C | 293.00 K | 293.00 K | 293.00 K |
| `dtemp=-10` | 223.15 K | 290.15 K | 388.15 K |
| `dtemp={16.85-temper}` | no noise | no noise | no noise |
| `noisy=0` | no noise | no noise | no noise |

An instance temperature X thus gives TNOM + X in kelvin, so `temp=-10.15` holds only while TNOM stays at
27 °C, and `dtemp` adds to the circuit's temperature, so it would need a value for each corner.

## Attenuator check

`make check-noise` (`python -m towline.noisefigure`) puts a matched pi pad of 10 dB in place of the block
(`benches/noise_check.sp`), with the same include, and runs it at the temperatures of tt_cold, tt and tt_hot
(−40, 27 and 125 °C) in `build/noise/CORNER`, with the corner's models as the project's other run folders
have them. A matched attenuator at temperature T has

    F = 1 + (L − 1) T / 290

and the check fails, printing "the attenuator misses" with both figures, when the pad's figure is more than
0.001 dB from it. An error of the check itself (a missing kit, an ngspice error, a missing or garbled
`nf_db`) exits 2 with `error:` and never prints that phrase.

The tolerance follows from what must be caught and what the arithmetic leaves. A source at the corner
temperature in place of 290 K makes the pad read exactly L, which is off by −0.135 dB at 27 °C, +0.843 dB at
−40 °C and −1.257 dB at 125 °C. On the other side, the pad read within 3e-6 dB of the formula at all three
temperatures, the rounding of the printed figure. 0.001 dB is a source off 290 K by 0.07 to 0.08 K at these
temperatures, so it sits 135 times under the least shift to catch and over 300 times over the rounding.

| corner | pad's NF | formula | difference |
|---|---|---|---|
| tt_cold (−40 °C) | 9.157000 dB | 9.157000 dB | 0 |
| tt (27 °C) | 10.134690 dB | 10.134692 dB | −2e-6 dB |
| tt_hot (125 °C) | 11.256890 dB | 11.256887 dB | +3e-6 dB |

These come from `make check-noise` on 2026-12-23. The planted fault `source_at_corner_temperature` takes
the source's noise at the resistor's own temperature, the corner's, and the check then reads 10.000000 dB
at every corner and fails at all three.

## Second computation

`python -m towline.noisefigure --second RUN` takes a run folder of the bench, makes the source noisy
at the circuit's temperature, and computes F again from ngspice's own share of the source in the total
output noise, scaled to 290 K. It shares no arithmetic with the bench's figure but the 290.

| run | bench | second computation |
|---|---|---|
| extracted, tt | 8.094713 dB | 8.094713 dB |
| 10 dB pad, 27 °C | 10.134690 dB | 10.134692 dB |
| 10 dB pad, −40 °C | 9.157000 dB | 9.157000 dB |
| 10 dB pad, 125 °C | 11.256890 dB | 11.256887 dB |

## Figures

The block misses the 4 dB row at every corner on the extracted netlist, and everywhere but ff_cold on the
schematic. The figures come from `signoff sim signoff/lna.toml noise --corner CORNER` and, for the schematic,
the same with `--schematic --at wiring=0`, on 2026-12-23, on the design of commit aa77b7d.

| corner | extracted | schematic |
|---|---|---|
| tt | 8.09 dB | 5.74 dB |
| tt_cold | 6.88 dB | 4.59 dB |
| tt_hot | 9.58 dB | 7.21 dB |
| ss_cold | 7.96 dB | 5.61 dB |
| ss_hot | 10.73 dB | 8.37 dB |
| ff_cold | 6.10 dB | 3.97 dB |
| ff_hot | 8.80 dB | 6.53 dB |

The review of the landed block read 6.0 dB on the schematic and 8.4 dB extracted at tt, at the currents
of the old bias stand-in (3.81 mA in M_A, 1.61 mA in M_B). With the replica currents set to give those
currents again (`--at irep_main=0.1905m --at irep_aux=0.0268333m`) the bench reads 6.04 dB on the schematic
and 8.38 dB extracted, so the lower figures now come from the currents of the repaired stand-in. The
extracted block loses 2.35 dB to the schematic at tt. The review found the RFIN wiring carrying 17 % of
its output noise (design review, row E6), so the optimiser must hold the wiring in its noise model.
