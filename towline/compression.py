"""Gain compression of one stepped tone: the gain at each level, the expansion and the 1 dB point."""

import dataclasses
import math
import re
from pathlib import Path

import numpy as np

from . import rawfile, twotone

SMALL_SIGNAL_DB = 0.05
# v(level) in a window against the setup's level
LEVEL_DB = 1e-3
POINTS_PER_PERIOD = 64
# a window this share off a whole number of periods still counts as whole
PERIOD_SHARE = 1e-5
MARGIN_POINTS = 16


class CompressionError(ValueError):
    pass


# setup line

SETUP = re.compile(r"^p1db_setup: tone (\S+) load (\S+) first (\S+) step (\S+) count (\S+) "
                   r"lead (\S+) dwell (\S+) window (\S+) tstep (\S+)$")
RAW = re.compile(r"^p1db_raw: (\S+)$")


@dataclasses.dataclass(frozen=True)
class Setup:
    tone_hz: float
    load_ohm: float
    first_dbm: float
    step_db: float
    count: int
    lead_s: float
    dwell_s: float
    window_s: float
    tstep_s: float

    @property
    def periods(self):
        return round(self.window_s * self.tone_hz)

    def input_dbm(self, index):
        return self.first_dbm + index * self.step_db

    def window(self, index):
        end = self.lead_s + (index + 1) * self.dwell_s
        return end - self.periods / self.tone_hz, end


def lines_of(text, name):
    found = [line.strip() for line in text.splitlines() if line.startswith(f"{name}:")]
    if len(found) != 1:
        raise CompressionError(f"the log holds {len(found)} {name} lines, not one")
    return found[0]


def setup_of(text):
    """The deck's tone, load, levels and timing, from its one setup line."""
    line = lines_of(text, "p1db_setup")
    match = SETUP.match(line)
    if not match:
        raise CompressionError(f"unparsed line {line!r}")
    try:
        values = [float(value) for value in match.groups()]
    except ValueError:
        raise CompressionError(f"a setup figure is not a number in {line!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise CompressionError(f"a setup figure is not finite in {line!r}")
    if not all(value > 0 for index, value in enumerate(values) if index != 2):
        raise CompressionError(f"a setup figure other than the first level is not positive in {line!r}")
    count = values[4]
    if count != int(count) or count < 3:
        raise CompressionError(f"count {count:g} is not a whole number of 3 or more in {line!r}")
    values[4] = int(count)
    setup = Setup(*values)

    # The deck prints six digits, so its 5-period window reads 5.000004 periods
    periods = setup.window_s * setup.tone_hz
    if setup.periods < 1 or abs(periods - setup.periods) > PERIOD_SHARE * setup.periods:
        raise CompressionError(f"window of {periods:.9g} periods is not a whole number of periods in {line!r}")
    if setup.window_s > setup.dwell_s:
        raise CompressionError(f"window is longer than the dwell in {line!r}")
    return setup


def raw_name(text):
    line = lines_of(text, "p1db_raw")
    match = RAW.match(line)
    if not match:
        raise CompressionError(f"unparsed line {line!r}")
    return match[1]


# levels of a run

def read_raw(path):
    try:
        found = rawfile.read(path)
    except rawfile.RawError as error:
        raise CompressionError(str(error)) from None
    if any(np.iscomplexobj(values) for values in found.values()):
        raise CompressionError(f"{path}: complex data, a transient was expected")
    missing = [name for name in ("time", "v(p2)", "v(level)") if name not in found]
    if missing:
        raise CompressionError(f"{path}: no {', '.join(missing)}")
    if np.any(np.diff(found["time"]) <= 0):
        raise CompressionError(f"{path}: time is not rising")
    return found


@dataclasses.dataclass(frozen=True)
class Level:
    input_dbm: float
    output_dbm: float

    @property
    def gain_db(self):
        return self.output_dbm - self.input_dbm


def amplitude(time, value, frequency, start, periods):
    """Amplitude of the tone over whole periods from start, by one DFT bin."""
    step = 1 / (POINTS_PER_PERIOD * frequency)
    count = POINTS_PER_PERIOD * periods

    # A spline through the whole run at every level is slow. The ends' pull on a spline dies off by
    # about 4 a point, so 16 saved points either side of the window leave its samples as they were.
    low = max(np.searchsorted(time, start) - MARGIN_POINTS, 0)
    high = np.searchsorted(time, start + count * step) + MARGIN_POINTS
    try:
        samples, _ = twotone.uniform(time[low:high], value[low:high], start, step, count)
    except twotone.TwoToneError as error:
        raise CompressionError(str(error)) from None
    grid = start + step * np.arange(count)
    return 2 / count * abs(np.sum(samples * np.exp(-2j * np.pi * frequency * grid)))


def sweep(folder, log="run.log"):
    """The levels of a run folder, each checked against the level the setup gives."""
    folder = Path(folder)
    if not (folder / log).is_file():
        raise CompressionError(f"{folder / log}: no such log")
    text = (folder / log).read_text(errors="replace")
    setup = setup_of(text)
    raw = read_raw(folder / raw_name(text))
    time = raw["time"]

    levels = []
    for index in range(setup.count):
        input_dbm = setup.input_dbm(index)
        start, end = setup.window(index)
        found = amplitude(time, raw["v(p2)"], setup.tone_hz, start, setup.periods)

        inside = raw["v(level)"][(time >= start) & (time <= end)]
        if inside.size == 0:
            raise CompressionError(f"no saved point in the window of the level at {input_dbm:g} dBm")
        worst = float(np.max(np.abs(inside - input_dbm)))
        if worst > LEVEL_DB:
            raise CompressionError(f"v(level) is {worst:.4g} dB off the level at {input_dbm:g} dBm in its window")

        power = found ** 2 / (2 * setup.load_ohm)
        if not power > 0:
            raise CompressionError(f"no tone at the load at {input_dbm:g} dBm")
        levels.append(Level(input_dbm, 10 * math.log10(power / 1e-3)))
    return levels


def gains(levels):
    return [(one.input_dbm, one.gain_db) for one in levels]


# 1 dB point

@dataclasses.dataclass(frozen=True)
class Compression:
    """The 1 dB point, or when the gain never falls by 1 dB, the top level as a lower bound."""
    gain_db: float
    expansion_db: float
    ip1db_dbm: float = math.nan
    at_least_dbm: float = math.nan

    @property
    def found(self):
        return math.isfinite(self.ip1db_dbm)

    @property
    def op1db_dbm(self):
        return self.ip1db_dbm + self.gain_db - 1


def search(levels):
    """The first level whose gain is 1 dB under the first level's, from (input dBm, gain dB) in rising input."""
    levels = [(float(input_dbm), float(gain_db)) for input_dbm, gain_db in levels]
    if len(levels) < 3:
        raise CompressionError(f"{len(levels)} levels, 3 or more are needed")
    if not all(math.isfinite(value) for level in levels for value in level):
        raise CompressionError("a level's input or gain is not a finite number")
    inputs = [input_dbm for input_dbm, _ in levels]
    if any(later <= earlier for earlier, later in zip(inputs, inputs[1:])):
        raise CompressionError(f"the inputs {inputs} dBm do not rise")

    small = levels[0][1]
    if abs(levels[1][1] - small) > SMALL_SIGNAL_DB:
        raise CompressionError(f"the sweep does not start in small signal: the gain moves "
                               f"{levels[1][1] - small:+.4f} dB from {inputs[0]:g} to {inputs[1]:g} dBm")
    target = small - 1

    crossing = next((index for index, (_, gain) in enumerate(levels) if gain <= target), None)
    before = levels if crossing is None else levels[:crossing]
    expansion = max(0.0, max(gain for _, gain in before) - small)
    if crossing is None:
        return Compression(small, expansion, at_least_dbm=inputs[-1])

    (low_input, low_gain), (high_input, high_gain) = levels[crossing - 1], levels[crossing]
    ip1db = low_input + (high_input - low_input) * (low_gain - target) / (low_gain - high_gain)
    return Compression(small, expansion, ip1db_dbm=ip1db)


def figures(found):
    values = {"gain_db": found.gain_db, "expansion_db": found.expansion_db}
    if found.found:
        values["ip1db_dbm"] = found.ip1db_dbm
        values["op1db_dbm"] = found.op1db_dbm
    else:
        values["ip1db_dbm_at_least"] = found.at_least_dbm
    return values


def printed(levels, found):
    """A line for each level and the figures, as the post prints them."""
    lines = [f"level {one.input_dbm:g} dBm: output {one.output_dbm:.6g} dBm, gain {one.gain_db:.6g} dB, "
             f"change {one.gain_db - found.gain_db:+.4f} dB" for one in levels]
    return lines + [f"{name} = {value:.6g}" for name, value in figures(found).items()]
