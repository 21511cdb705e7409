"""Spectrum of a two-tone transient: tones, IM3, the measured floor and IIP3."""

import dataclasses
import math
import re
from pathlib import Path

import numpy as np
from scipy import interpolate

from . import rawfile

# products of this order or below are never read as floor
FLOOR_ORDER = 7
DECIDED_DB = 10.0


class TwoToneError(ValueError):
    pass


def read_raw(path):
    """Vectors of a binary ngspice raw file of one real plot."""
    try:
        found = rawfile.read(path)
    except rawfile.RawError as error:
        raise TwoToneError(str(error)) from None
    if any(np.iscomplexobj(values) for values in found.values()):
        raise TwoToneError(f"{path}: complex data, a transient was expected")
    return found


def uniform(time, value, start, step, count):
    """Samples on the grid start + k step, and the share of grid points that ngspice did not land on.

    ngspice's points sit off the grid (0.7 ps at 2.5 ps steps), and the offset moves at each step
    that it cuts, so a cubic spline puts them back on the grid.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.size < 4 or np.any(np.diff(time) <= 0):
        raise TwoToneError("time is not rising")
    grid = start + step * np.arange(count)
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise TwoToneError(f"window {grid[0]:.6g} to {grid[-1]:.6g} s is outside the run, {time[0]:.6g} to {time[-1]:.6g} s")
    # nearest saved point on either side, since one may sit a hair under its grid point
    index = np.clip(np.searchsorted(time, grid), 1, time.size - 1)
    nearest = np.minimum(np.abs(time[index] - grid), np.abs(time[index - 1] - grid))
    landed = nearest <= step / 1000
    samples = interpolate.CubicSpline(time, value)(grid)
    return samples, 1 - landed.mean()


def weights(count, window):
    if window == "rectangular":
        return np.ones(count)
    if window == "hann":
        # periodic: a line on a bin reaches its two neighbours at -6 dB and no other bin
        return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    raise TwoToneError(f"unknown window {window!r}")


def lines(samples, step, window="rectangular"):
    """Complex amplitude of each FFT bin, so a cosine of amplitude a on a bin reads a."""
    taper = weights(samples.size, window)
    spectrum = np.fft.rfft(samples * taper) * 2 / taper.sum()
    spectrum[0] /= 2
    return np.fft.rfftfreq(samples.size, step), spectrum


def product_frequencies(f1, f2, order=FLOOR_ORDER):
    found = set()
    for m in range(-order, order + 1):
        for n in range(-order, order + 1):
            if 0 < abs(m) + abs(n) <= order:
                found.add(abs(m * f1 + n * f2))
    return found


# bins either side of a line that its window's main lobe reaches
LOBE_BINS = {"rectangular": 0, "hann": 1}


# the floor's band reaches this far past either tone, 700 to 1100 MHz at a centre of 900 MHz
FLOOR_REACH_HZ = 195e6


def floor_bins(frequencies, f1, f2, low=None, high=None, order=FLOOR_ORDER, window="rectangular"):
    """Bins between low and high, by default FLOOR_REACH_HZ past the tones, that neither a product of
    order seven or below nor its main lobe reaches."""
    low = min(f1, f2) - FLOOR_REACH_HZ if low is None else low
    high = max(f1, f2) + FLOOR_REACH_HZ if high is None else high
    resolution = frequencies[1] - frequencies[0]
    products = product_frequencies(f1, f2, order)
    reach = (LOBE_BINS[window] + 0.5) * resolution
    chosen = [index for index, frequency in enumerate(frequencies)
              if low <= frequency <= high and all(abs(frequency - p) > reach for p in products)]
    if not chosen:
        raise TwoToneError("no bin is free of products for the floor")
    return np.array(chosen)


def mhz(frequency):
    """A frequency in MHz as the figures' names carry it; a figure's own name puts p for the point,
    so 853.5 MHz gives iip3_853p5_dbm and zt853p5."""
    return f"{frequency / 1e6:g}"


def tag(mhz_text):
    return mhz_text.replace(".", "p")


def dbm(amplitude_v, load_ohm):
    power = abs(amplitude_v) ** 2 / (2 * load_ohm)
    return 10 * math.log10(power / 1e-3) if power > 0 else -math.inf


@dataclasses.dataclass(frozen=True)
class Product:
    """One IM3 line of a level, in dBc of the tone it lies next to."""
    frequency: float
    tone_dbm: float
    im3_dbm: float
    floor_dbc: float

    @property
    def name(self):
        return f"{mhz(self.frequency)} MHz"

    @property
    def im3_dbc(self):
        return self.im3_dbm - self.tone_dbm

    @property
    def decided(self):
        return self.im3_dbc >= self.floor_dbc + DECIDED_DB


@dataclasses.dataclass(frozen=True)
class Level:
    """One level of the sweep: IM3 at 2 f2 - f1 and at 2 f1 - f2, each with its own tone."""
    pin_dbm: float
    products: tuple
    off_grid: float = 0.0

    def product(self, name):
        for one in self.products:
            if one.name == name:
                return one
        raise TwoToneError(f"the level at {self.pin_dbm:g} dBm holds no product at {name}")


def level(pin_dbm, time, value, f1, f2, start, window, step, load_ohm, taper="rectangular"):
    """Tones, both IM3 products and the floor at the load, for one level, through the window taper."""
    count = round(window / step)
    if abs(count * step - window) > step / 1000:
        raise TwoToneError(f"window {window:g} s is not a whole number of {step:g} s steps")
    samples, off_grid = uniform(time, value, start, step, count)
    frequencies, spectrum = lines(samples, step, taper)
    resolution = frequencies[1]
    for frequency in (f1, f2):
        if abs(frequency / resolution - round(frequency / resolution)) > 1e-6:
            raise TwoToneError(f"tone {frequency:g} Hz is not on the {resolution:g} Hz grid of the window")

    def at(frequency):
        return abs(spectrum[round(frequency / resolution)])

    floor = np.max(np.abs(spectrum[floor_bins(frequencies, f1, f2, window=taper)]))
    products = []
    # each product in dBc of its nearer tone, 2 f2 - f1 of f2 and 2 f1 - f2 of f1
    for tone, product in ((f2, 2 * f2 - f1), (f1, 2 * f1 - f2)):
        if not at(tone) > 0:
            raise TwoToneError(f"no tone at {tone:g} Hz in the window")
        floor_dbc = 20 * math.log10(floor / at(tone)) if floor > 0 else -math.inf
        products.append(Product(product, dbm(at(tone), load_ohm), dbm(at(product), load_ohm), floor_dbc))
    return Level(pin_dbm, tuple(products), off_grid)


@dataclasses.dataclass(frozen=True)
class Intercept:
    iip3_dbm: float
    slope: float
    decided: int
    slope_assumed: bool = False
    floor_limited: bool = False
    product: str = ""


def fit(levels, name):
    """IIP3 of one product over its decided levels, with the IM3 slope held at 3 and the free slope beside it."""
    if not levels:
        raise TwoToneError("no level")
    found = [one.product(name) for one in levels]
    pins = np.array([one.pin_dbm for one in levels])
    if len(set(pins)) != len(pins):
        raise TwoToneError(f"a level appears twice among {sorted(pins)} dBm")
    decided = [index for index, product in enumerate(found) if product.decided]
    if not decided:
        # lower bound: IM3 and floor added as amplitudes, at the highest level
        top = int(np.argmax(pins))
        bound_dbc = 20 * math.log10(10 ** (found[top].im3_dbc / 20) + 10 ** (found[top].floor_dbc / 20))
        return Intercept(float(pins[top] - bound_dbc / 2), math.nan, 0, floor_limited=True, product=name)
    held = float(np.mean([pins[index] - found[index].im3_dbc / 2 for index in decided]))
    if len(decided) == 1:
        return Intercept(held, 3.0, 1, slope_assumed=True, product=name)
    slope = float(np.polyfit(pins[decided], [found[index].im3_dbm for index in decided], 1)[0])
    return Intercept(held, slope, len(decided), product=name)


def fits(levels):
    """Fit of each product, in the order of the first level's products."""
    if not levels:
        raise TwoToneError("no level")
    names = [one.name for one in levels[0].products]
    if len(set(names)) != 2:
        raise TwoToneError(f"the level at {levels[0].pin_dbm:g} dBm holds {sorted(names)}, not the two IM3 products")
    for one in levels[1:]:
        if sorted(product.name for product in one.products) != sorted(names):
            raise TwoToneError(f"the levels hold different products: {sorted(names)} and "
                               f"{sorted(product.name for product in one.products)}")
    return [fit(levels, name) for name in names]


def intercept(levels):
    """The lower IIP3 of the two products, with its product named.

    A floor-limited bound is a lower limit of its product's IIP3, so when it is the lowest figure the
    result is that bound, still flagged, and when a measured figure lies under it the measured one is
    the lower IIP3 for certain.
    """
    return lowest(fits(levels))


def lowest(found):
    """The lowest of the products' fits; a bound loses a tie to a measured figure."""
    return min(found, key=lambda one: (one.iip3_dbm, one.floor_limited))


# run folders of the two-tone and cancel benches

# The bench's taper. The rectangular window reads the slow gate-bias drift after the ramp as leakage
# of 2 dB a dB of level, -133 dBc at -50 dBm beside the tones on the extracted block (doc/twotone.md).
BENCH_WINDOW = "hann"
SETUP = re.compile(r"^twotone_setup: f1 (\S+) f2 (\S+) load (\S+) start (\S+) window (\S+) step (\S+)$")
LEVEL = re.compile(r"^twotone_level: pin (\S+) sbopen ([01]) raw (\S+)$")


@dataclasses.dataclass(frozen=True)
class Setup:
    f1: float
    f2: float
    load_ohm: float
    start_s: float
    window_s: float
    step_s: float


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise TwoToneError(f"{what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TwoToneError(f"{what} {text!r} is not a finite number")
    return value


def setup_of(text):
    """The deck's tones, load and window, from its one setup line."""
    lines = [line.strip() for line in text.splitlines() if line.startswith("twotone_setup:")]
    if len(lines) != 1:
        raise TwoToneError(f"the log holds {len(lines)} twotone_setup lines, not one")
    match = SETUP.match(lines[0])
    if not match:
        raise TwoToneError(f"unparsed line {lines[0]!r}")
    fields = ("f1", "f2", "load_ohm", "start_s", "window_s", "step_s")
    values = [number(value, name) for name, value in zip(fields, match.groups())]
    if not all(value > 0 for value in values):
        raise TwoToneError(f"a setup figure is not positive: {lines[0]!r}")
    return Setup(*values)


def level_lines(text):
    """(pin dBm, SB open, raw file name) of each level line, in the order the deck ran them."""
    found = []
    for line in text.splitlines():
        if not line.startswith("twotone_level:"):
            continue
        match = LEVEL.match(line.strip())
        if not match:
            raise TwoToneError(f"unparsed line {line.strip()!r}")
        found.append((number(match[1], "level"), match[2] == "1", match[3]))
    if not found:
        raise TwoToneError("the log holds no twotone_level line")
    return found


def sweeps(folder, log="run.log", taper=BENCH_WINDOW):
    """Levels of a run folder, by whether SB was open. Each window starts at the first saved point
    at or after the deck's start, so that a run whose steps never cut needs no interpolation."""
    folder = Path(folder)
    if not (folder / log).is_file():
        raise TwoToneError(f"{folder / log}: no such log")
    text = (folder / log).read_text(errors="replace")
    setup = setup_of(text)
    found = {}
    for pin_dbm, sbopen, name in level_lines(text):
        raw = read_raw(folder / name)
        if "time" not in raw or "v(p2)" not in raw:
            raise TwoToneError(f"{folder / name}: no time or v(p2)")
        time = raw["time"]
        after = np.flatnonzero(time >= setup.start_s * (1 - 1e-12))
        if after.size == 0:
            raise TwoToneError(f"{folder / name}: the run ends before the window's start")
        start = float(time[after[0]])
        found.setdefault(sbopen, []).append(
            level(pin_dbm, time, raw["v(p2)"], setup.f1, setup.f2, start, setup.window_s, setup.step_s, setup.load_ohm,
                  taper))
    return found


def lower(levels, need_one=True):
    """The lower IIP3 of the two products, and whether it is decided.

    No decided level at all is an error unless need_one is false. When the lowest figure is a floor
    bound, the lower IIP3 lies between that bound and the other product's figure, so it is not decided.
    """
    found = fits(levels)
    if need_one and all(one.floor_limited for one in found):
        raise TwoToneError("no level is decided for either product")
    least = lowest(found)
    return least, not least.floor_limited


def level_report(levels):
    """A line for each product at each level, saying whether it is decided."""
    lines = []
    for one in levels:
        for product in one.products:
            state = "decided" if product.decided else "not decided"
            lines.append(f"level {one.pin_dbm:g} dBm, {product.name}: tone {product.tone_dbm:.2f} dBm, "
                         f"IM3 {product.im3_dbm:.2f} dBm, {product.im3_dbc:.2f} dBc, floor {product.floor_dbc:.2f} dBc, {state}")
    return lines


def printed(levels, prefix="iip3"):
    """The level lines and each product's figures, as a post prints them."""
    return level_report(levels) + [f"{name} = {value:.6g}" for name, value in figures(levels, prefix).items()]


def figures(levels, prefix="iip3"):
    """Each product's IIP3, or its floor bound, and the free slope where two levels are decided."""
    values = {}
    for one in fits(levels):
        name = tag(one.product.split()[0])
        if one.floor_limited:
            values[f"{prefix}_{name}_dbm_at_least"] = one.iip3_dbm
            continue
        values[f"{prefix}_{name}_dbm"] = one.iip3_dbm
        values[f"{prefix}_{name}_levels"] = one.decided
        if not one.slope_assumed:
            values[f"{prefix}_{name}_free_slope"] = one.slope
    return values
