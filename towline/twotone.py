"""Spectrum of a two-tone transient: tones, IM3, the measured floor and IIP3."""

import dataclasses
import math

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
    index = np.clip(np.searchsorted(time, grid), 0, time.size - 1)
    landed = np.abs(time[index] - grid) <= step / 1000
    samples = interpolate.CubicSpline(time, value)(grid)
    return samples, 1 - landed.mean()


def lines(samples, step):
    """Complex amplitude of each FFT bin, so a cosine of amplitude a reads a."""
    spectrum = np.fft.rfft(samples) * 2 / samples.size
    spectrum[0] /= 2
    return np.fft.rfftfreq(samples.size, step), spectrum


def product_frequencies(f1, f2, order=FLOOR_ORDER):
    found = set()
    for m in range(-order, order + 1):
        for n in range(-order, order + 1):
            if 0 < abs(m) + abs(n) <= order:
                found.add(abs(m * f1 + n * f2))
    return found


def floor_bins(frequencies, f1, f2, low=700e6, high=1100e6, order=FLOOR_ORDER):
    """Bins between low and high where no product of order seven or below falls."""
    resolution = frequencies[1] - frequencies[0]
    products = product_frequencies(f1, f2, order)
    chosen = [index for index, frequency in enumerate(frequencies)
              if low <= frequency <= high and all(abs(frequency - p) > resolution / 2 for p in products)]
    if not chosen:
        raise TwoToneError("no bin is free of products for the floor")
    return np.array(chosen)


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
        return f"{self.frequency / 1e6:g} MHz"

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


def level(pin_dbm, time, value, f1, f2, start, window, step, load_ohm):
    """Tones, both IM3 products and the floor at the load, for one level."""
    count = round(window / step)
    if abs(count * step - window) > step / 1000:
        raise TwoToneError(f"window {window:g} s is not a whole number of {step:g} s steps")
    samples, off_grid = uniform(time, value, start, step, count)
    frequencies, spectrum = lines(samples, step)
    resolution = frequencies[1]
    for frequency in (f1, f2):
        if abs(frequency / resolution - round(frequency / resolution)) > 1e-6:
            raise TwoToneError(f"tone {frequency:g} Hz is not on the {resolution:g} Hz grid of the window")

    def at(frequency):
        return abs(spectrum[round(frequency / resolution)])

    floor = np.max(np.abs(spectrum[floor_bins(frequencies, f1, f2)]))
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
    return min(fits(levels), key=lambda one: (one.iip3_dbm, one.floor_limited))
