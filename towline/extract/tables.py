"""Tables of one finger over its gate voltage at one drain and bulk voltage, for the optimiser's search."""

import dataclasses
from pathlib import Path

import numpy as np
from scipy import interpolate

from .conditions import (AC_HZ, BULK_WINDOW_V, CACHE, DRAIN_WINDOW_V, LOCAL_POINTS, ORDER, WINDOW_V, ExtractError, Span)
from .fits import local_fit_3d
from . import sweeps
from .ngspice import build_deck, cache_key, run, writer
from .sweeps import TERMINALS, admittance_analysis, admittance_from_tables, terminal_grid

# fits every 5 mV, capacitances and noise every 25 mV
FIT_STEP_V = 5e-3
KNOT_STEP_V = 25e-3
INVERSE_STEP_V = 0.2e-3

# gate spans of each role, wide enough for every corner and current of the search
SPANS_V = {"main": (0.5, 1.25), "cascode": (0.55, 1.4), "aux": (0.3, 0.8)}


@dataclasses.dataclass(frozen=True)
class Table:
    """One finger's Taylor terms (order 0 to 3), 3x3 capacitance and drain noise over V_GS, per finger."""
    vgs: np.ndarray
    taylor: dict
    capacitance: np.ndarray
    noise: np.ndarray
    vds: float
    vbs: float

    def __post_init__(self):
        count = len(self.vgs)
        if count < 4 or np.any(np.diff(self.vgs) <= 0):
            raise ExtractError("a table needs four or more rising gate voltages")
        if np.shape(self.capacitance) != (count, 3, 3) or np.shape(self.noise) != (count,):
            raise ExtractError(f"a table of {count} gate voltages holds capacitances of shape "
                               f"{np.shape(self.capacitance)} and noise of shape {np.shape(self.noise)}")
        if any(np.shape(value) != (count,) for value in self.taylor.values()) or (0, 0, 0) not in self.taylor:
            raise ExtractError("a table's Taylor terms are not one value a gate voltage, or it has no current")
        keys = tuple(self.taylor)
        stacked = np.stack([self.taylor[key] for key in keys], axis=-1)
        splines = {"taylor": interpolate.CubicSpline(self.vgs, stacked, axis=0),
                   "capacitance": interpolate.CubicSpline(self.vgs, self.capacitance, axis=0),
                   "noise": interpolate.CubicSpline(self.vgs, np.log(self.noise))}
        # V_GS against log current on a dense grid, for the inverse
        dense = np.linspace(self.vgs[0], self.vgs[-1], round((self.vgs[-1] - self.vgs[0]) / INVERSE_STEP_V) + 1)
        current = splines["taylor"](dense)[:, keys.index((0, 0, 0))]
        object.__setattr__(self, "_keys", keys)
        object.__setattr__(self, "_splines", splines)
        object.__setattr__(self, "_inverse", (dense, current))

    @property
    def current(self):
        return self.taylor[(0, 0, 0)]

    def gate_for(self, current):
        """V_GS of one finger that carries current (a float or an array); the current must rise over the table."""
        dense, currents = self._inverse
        if np.any(np.diff(currents) <= 0) or np.any(currents <= 0):
            raise ExtractError("the table's current does not rise with V_GS")
        wanted = np.asarray(current, float)
        if np.any(wanted < currents[0]) or np.any(wanted > currents[-1]):
            raise ExtractError(f"{np.min(wanted) * 1e6:.4g} to {np.max(wanted) * 1e6:.4g} uA a finger leaves the table's "
                               f"{currents[0] * 1e6:.4g} to {currents[-1] * 1e6:.4g} uA")
        found = np.interp(np.log(wanted), np.log(currents), dense)
        return float(found) if np.ndim(current) == 0 else found

    def crossing(self):
        """Finger current where G300 turns from positive (weak inversion) to negative, the lowest such."""
        g3 = self.taylor[(3, 0, 0)]
        turns = np.nonzero((g3[:-1] > 0) & (g3[1:] <= 0))[0]
        if turns.size == 0:
            raise ExtractError("g3 does not cross zero within the table")
        index = int(turns[0])
        share = g3[index] / (g3[index] - g3[index + 1])
        gate = self.vgs[index] + share * (self.vgs[index + 1] - self.vgs[index])
        return float(self.at([gate])[0][(0, 0, 0)][0])

    def at(self, gates):
        """Taylor terms, capacitance and noise of one finger at an array of gate voltages, interpolated."""
        gates = np.asarray(gates, float)
        if np.any(gates < self.vgs[0]) or np.any(gates > self.vgs[-1]):
            raise ExtractError(f"V_GS {np.min(gates):.4g} to {np.max(gates):.4g} V leaves the table's "
                               f"{self.vgs[0]:.4g} to {self.vgs[-1]:.4g} V")
        stacked = self._splines["taylor"](gates)
        taylor = {key: stacked[..., index] for index, key in enumerate(self._keys)}
        return taylor, self._splines["capacitance"](gates), np.exp(self._splines["noise"](gates))


def _knots(start, stop, step):
    count = round((stop - start) / step)
    return [round(start + index * step, 9) for index in range(count + 1)]


def admittances(corner, device, gates, vds, vbs, cache=CACHE):
    """The 3x3 capacitance of one finger at each gate voltage, from one ngspice run of three .ac each."""
    analysis, outputs = [], []
    for index, gate in enumerate(gates):
        analysis += [f"alter vg dc={gate:.15g}", "alter vd acmag=0", "alter vs acmag=0", "alter vg acmag=1",
                     "op", f"write op{index}.raw v(g) v(d) v(s) v(b)"] + admittance_analysis(str(index))
        outputs += [f"op{index}.raw"] + [f"{driven}{index}.raw" for driven in TERMINALS]
    settings = {"gates": list(gates), "vds": vds, "vbs": vbs, "ac": AC_HZ}
    deck = build_deck(f"towline.extract admittance table at {corner.name}", corner, device.line(),
                      [f"Vd d 0 {vds:.15g} ac 0", f"Vg g 0 {gates[0]:.15g} ac 1", "Vs s 0 0 ac 0", f"Vb b 0 {vbs:.15g}"],
                      analysis)
    tables = run("admittance-table", corner, device.line(), settings, deck, outputs, cache)
    found = []
    for index, gate in enumerate(gates):
        named = {"op.raw": tables[f"op{index}.raw"], **{f"{terminal}.raw": tables[f"{terminal}{index}.raw"]
                                                        for terminal in TERMINALS}}
        found.append(admittance_from_tables(named, gate, vds, vbs, f"admittance table at {corner.name}").capacitance)
    return np.array(found)


def table(corner, device, role, vds, vbs, frequency, cache=CACHE):
    """The finger's table over its role's gate span, with the drain noise at frequency; cached once fitted."""
    if role not in SPANS_V:
        raise ExtractError(f"no gate span for role {role!r}")
    start, stop = SPANS_V[role]
    settings = {"span": [start, stop], "vds": vds, "vbs": vbs, "frequency": frequency, "fit": FIT_STEP_V,
                "knot": KNOT_STEP_V, "windows": [WINDOW_V, DRAIN_WINDOW_V, BULK_WINDOW_V], "order": ORDER}
    stored = Path(cache) / f"table-{cache_key('table', corner, device.line(), settings, '')}.npz"
    if stored.is_file():
        try:
            with np.load(stored) as archive:
                keys = [tuple(int(power) for power in key) for key in archive["keys"]]
                return Table(vgs=archive["vgs"], taylor=dict(zip(keys, archive["taylor"])),
                             capacitance=archive["capacitance"], noise=archive["noise"], vds=vds, vbs=vbs)
        except (OSError, ValueError, KeyError) as problem:
            raise ExtractError(f"{stored}: unreadable cache file ({problem}); delete it to fit again") from None

    step = WINDOW_V / LOCAL_POINTS
    surface = terminal_grid(corner, device, Span(start - WINDOW_V - step, stop + WINDOW_V + step, step),
                            Span.around(vds, DRAIN_WINDOW_V), Span.around(vbs, BULK_WINDOW_V), cache=cache)
    gates = _knots(start, stop, FIT_STEP_V)
    windows = (WINDOW_V, DRAIN_WINDOW_V, BULK_WINDOW_V)
    fits = [local_fit_3d(surface, (gate, vds, vbs), windows, ORDER) for gate in gates]
    taylor = {key: np.array([fit[key] for fit in fits]) for key in fits[0] if sum(key) <= 3}

    knots = _knots(start, stop, KNOT_STEP_V)
    capacitance = interpolate.CubicSpline(knots, admittances(corner, device, knots, vds, vbs, cache), axis=0)(gates)
    drain_noise = np.asarray(sweeps.drain_noise(corner, device, knots, vds, vbs, frequency=frequency, cache=cache), float)
    if drain_noise.shape != (len(knots),) or not np.all(np.isfinite(drain_noise)) or np.any(drain_noise <= 0):
        raise ExtractError(f"{corner.name}: the drain noise of {device.label()} um is not one positive value a knot")
    logs = interpolate.CubicSpline(knots, np.log(drain_noise))(gates)
    found = Table(vgs=np.array(gates), taylor=taylor, capacitance=capacitance, noise=np.exp(logs), vds=vds, vbs=vbs)

    partial = stored.with_suffix(f".{writer()}.part.npz")
    np.savez(partial, vgs=found.vgs, keys=np.array(list(taylor)), taylor=np.array(list(taylor.values())),
             capacitance=found.capacitance, noise=found.noise,
             about=np.array(f"fitted by towline.extract.tables from the runs of {corner.name}"))
    partial.replace(stored)
    return found
