"""Tables of one finger over its gate voltage at one drain and bulk voltage, for the optimiser's search."""

import dataclasses
import math

import numpy as np
from scipy import interpolate

from .conditions import (AC_HZ, BULK_WINDOW_V, CACHE, DRAIN_WINDOW_V, LOCAL_POINTS, ORDER, WINDOW_V, ExtractError, Span)
from .fits import local_fit_3d
from .ngspice import build_deck, run
from .sweeps import TERMINALS, admittance_from_tables, terminal_grid

# fits every 5 mV, capacitances and noise every 25 mV
FIT_STEP_V = 5e-3
KNOT_STEP_V = 25e-3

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
        splines = {key: interpolate.CubicSpline(self.vgs, value) for key, value in self.taylor.items()}
        splines["capacitance"] = interpolate.CubicSpline(self.vgs, self.capacitance, axis=0)
        splines["noise"] = interpolate.CubicSpline(self.vgs, np.log(self.noise))
        object.__setattr__(self, "_splines", splines)

    @property
    def current(self):
        return self.taylor[(0, 0, 0)]

    def inside(self, vgs):
        return self.vgs[0] <= vgs <= self.vgs[-1]

    def gate_for(self, current):
        """V_GS of one finger that carries current; the current must rise over the table."""
        currents = self.current
        if np.any(np.diff(currents) <= 0):
            raise ExtractError("the table's current does not rise with V_GS")
        if not currents[0] <= current <= currents[-1]:
            raise ExtractError(f"{current * 1e6:.4g} uA a finger lies outside the table's "
                               f"{currents[0] * 1e6:.4g} to {currents[-1] * 1e6:.4g} uA")
        # log current is smooth in weak and strong inversion alike
        logs = np.log(currents)
        index = int(np.clip(np.searchsorted(logs, math.log(current)), 1, len(logs) - 1))
        low, high = self.vgs[index - 1], self.vgs[index]
        spline = self._splines[(0, 0, 0)]
        for _ in range(60):
            middle = 0.5 * (low + high)
            if spline(middle) < current:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def at(self, vgs):
        """Taylor terms, capacitance and noise of one finger at vgs, interpolated."""
        if not self.inside(vgs):
            raise ExtractError(f"V_GS {vgs:.4g} V lies outside the table's {self.vgs[0]:.4g} to {self.vgs[-1]:.4g} V")
        splines = self._splines
        taylor = {key: float(splines[key](vgs)) for key in self.taylor}
        return taylor, np.asarray(splines["capacitance"](vgs)), float(np.exp(splines["noise"](vgs)))


def _knots(start, stop, step):
    count = round((stop - start) / step)
    return [round(start + index * step, 9) for index in range(count + 1)]


def admittances(corner, device, gates, vds, vbs, cache=CACHE):
    """The 3x3 capacitance of one finger at each gate voltage, from one ngspice run of three .ac each."""
    sources = {"gate": "vg", "drain": "vd", "source": "vs"}
    analysis, outputs = [], []
    for index, gate in enumerate(gates):
        analysis += [f"alter vg dc={gate:.15g}", "alter vd acmag=0", "alter vs acmag=0", "alter vg acmag=1",
                     "op", f"write op{index}.raw v(g) v(d) v(s) v(b)"]
        outputs.append(f"op{index}.raw")
        previous = None
        for driven in TERMINALS:
            if previous:
                analysis += [f"alter {sources[previous]} acmag=0", f"alter {sources[driven]} acmag=1"]
            analysis += [f"ac lin 1 {AC_HZ:g} {AC_HZ:g}"]
            analysis += [f"let into_{terminal} = -i({sources[terminal]})" for terminal in TERMINALS]
            analysis += [f"write {driven}{index}.raw " + " ".join(f"into_{terminal}" for terminal in TERMINALS)]
            outputs.append(f"{driven}{index}.raw")
            previous = driven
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


def table(corner, device, role, vds, vbs, noise, cache=CACHE):
    """The finger's table over its role's gate span; noise(gates) gives the drain noise PSD at each knot."""
    if role not in SPANS_V:
        raise ExtractError(f"no gate span for role {role!r}")
    start, stop = SPANS_V[role]
    step = WINDOW_V / LOCAL_POINTS
    surface = terminal_grid(corner, device, Span(start - WINDOW_V - step, stop + WINDOW_V + step, step),
                            Span.around(vds, DRAIN_WINDOW_V), Span.around(vbs, BULK_WINDOW_V), cache=cache)
    gates = _knots(start, stop, FIT_STEP_V)
    windows = (WINDOW_V, DRAIN_WINDOW_V, BULK_WINDOW_V)
    fits = [local_fit_3d(surface, (gate, vds, vbs), windows, ORDER) for gate in gates]
    taylor = {key: np.array([fit[key] for fit in fits]) for key in fits[0] if sum(key) <= 3}

    knots = _knots(start, stop, KNOT_STEP_V)
    capacitance = interpolate.CubicSpline(knots, admittances(corner, device, knots, vds, vbs, cache), axis=0)(gates)
    drain_noise = np.asarray(noise(knots), float)
    if drain_noise.shape != (len(knots),) or not np.all(np.isfinite(drain_noise)) or np.any(drain_noise <= 0):
        raise ExtractError(f"{corner.name}: the drain noise of {device.label()} um is not one positive value a knot")
    logs = interpolate.CubicSpline(knots, np.log(drain_noise))(gates)
    return Table(vgs=np.array(gates), taylor=taylor, capacitance=capacitance, noise=np.exp(logs), vds=vds, vbs=vbs)
