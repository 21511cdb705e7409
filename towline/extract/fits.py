"""Local polynomial fits of the sweeps: Taylor coefficients of the drain current and of the gate charge."""

import dataclasses

import numpy as np

from .conditions import (BULK_WINDOW_V, CACHE, CHARGE_ORDER, CHARGE_WINDOW_V, DRAIN_WINDOW_V, ORDER, WINDOW_V, Device,
                         ExtractError, Span)
from .ngspice import across
from .sweeps import gate_column, gate_sweep, gate_sweep_line, grid, small_signal, source_sweep, terminal_grid

# largest gap between the fitted and the operating point's current
CURRENT_LIMIT = 1e-3


# two-terminal fits

def local_fit(voltage, current, centre, window, order):
    """Taylor coefficients c0..c_order of a polynomial fitted within centre +- window."""
    voltage, current = np.asarray(voltage, float), np.asarray(current, float)
    if window <= 0 or order < 1:
        raise ExtractError(f"window {window} V and order {order} do not make a fit")
    if centre - window < voltage.min() - 1e-12 or centre + window > voltage.max() + 1e-12:
        raise ExtractError(f"the window {centre - window:.4g} to {centre + window:.4g} V leaves the sweep")
    inside = np.abs(voltage - centre) <= window * (1 + 1e-9)
    if inside.sum() < order + 2:
        raise ExtractError(f"{inside.sum()} points within {window * 1e3:g} mV are too few for order {order}")
    scaled = np.polynomial.polynomial.polyfit((voltage[inside] - centre) / window, current[inside], order)
    return scaled / window ** np.arange(order + 1)


def local_fit_2d(surface, centre, window, order):
    """Taylor coefficients G[m, n] of I_D in v_gs^m v_ds^n, a total-order polynomial fitted on the grid."""
    gate_centre, drain_centre = centre
    gate_window, drain_window = window
    gate, drain = np.meshgrid(surface.vgs, surface.vds)
    inside = (np.abs(gate - gate_centre) <= gate_window * (1 + 1e-9)) & (np.abs(drain - drain_centre) <= drain_window * (1 + 1e-9))
    terms = [(m, total - m) for total in range(order + 1) for m in range(total, -1, -1)]
    if inside.sum() < 2 * len(terms):
        raise ExtractError(f"{inside.sum()} grid points are too few for a fit of order {order}")
    x = (gate[inside] - gate_centre) / gate_window
    y = (drain[inside] - drain_centre) / drain_window
    matrix = np.column_stack([x ** m * y ** n for m, n in terms])
    solution, *_ = np.linalg.lstsq(matrix, surface.current[inside], rcond=None)
    return {(m, n): value / (gate_window ** m * drain_window ** n) for (m, n), value in zip(terms, solution)}


def solve(voltage, current, target):
    """Voltage where the sweep carries target current, by a local cubic through the crossing."""
    voltage, current = np.asarray(voltage, float), np.asarray(current, float)
    if not target > 0:
        raise ExtractError(f"current {target} A is not positive")
    above = current > target
    crossings = np.flatnonzero(above[1:] != above[:-1])
    if crossings.size == 0:
        raise ExtractError(f"{target:.4g} A lies outside the sweep's {current.min():.4g} to {current.max():.4g} A")
    if crossings.size > 1:
        raise ExtractError(f"the sweep crosses {target:.4g} A {crossings.size} times")
    index = crossings[0]
    low, high = max(index - 3, 0), min(index + 5, voltage.size)
    centre = voltage[index]
    coefficients = np.polynomial.polynomial.polyfit(voltage[low:high] - centre, current[low:high] - target, min(3, high - low - 1))
    roots = np.polynomial.polynomial.polyroots(coefficients)
    step = voltage[index + 1] - voltage[index]
    found = [root.real + centre for root in roots if abs(root.imag) < 1e-12 and -1e-9 <= root.real / step <= 1 + 1e-9]
    if len(found) != 1:
        raise ExtractError(f"no single crossing of {target:.4g} A between {voltage[index]:.6g} and {voltage[index + 1]:.6g} V")
    return float(found[0])


@dataclasses.dataclass(frozen=True)
class Fit:
    id: float
    g1: float
    g2: float
    g3: float


def fit_sweep(corner, line, vds, centre, window=WINDOW_V, order=ORDER, span=None, cache=CACHE):
    """g1, g2 and g3 of the element on the deck line, from the gate sweep and the local fit."""
    sweep = gate_sweep_line(corner, line, vds, span, cache)
    found = local_fit(sweep.voltage, sweep.current, centre, window, order)
    return Fit(*(float(value) for value in found[:4]))


@dataclasses.dataclass(frozen=True)
class Coefficients:
    """Per-finger coefficients at one bias, SI units.

    g1, g2 and g3 are the Taylor terms of I_D in v_gs alone (i = g1 v + g2 v^2 + g3 v^3).
    gds and the K terms come from the two-dimensional fit and are, in the G_mn0 notation of
    *A general weak nonlinearity model for LNAs* (section II, equation 1), gds = G010,
    K2gm = G200, K2gd = G020, K2x = G110, K3gm = G300, K3gd = G030, K3x1 = G210, K3x2 = G120.
    cgs, cgd and cgg are the operating point's, overlap included.
    """
    vgs: float
    vds: float
    id: float
    g1: float
    g2: float
    g3: float
    gds: float
    K2gm: float
    K2gd: float
    K2x: float
    K3gm: float
    K3gd: float
    K3x1: float
    K3x2: float
    cgs: float
    cgd: float
    cgg: float


def coefficients(corner, device, vgs, vds, window=WINDOW_V, order=ORDER, drain_window=DRAIN_WINDOW_V, cache=CACHE):
    found = fit_sweep(corner, device.line(), vds, vgs, window, order, cache=cache)

    # two-dimensional terms on a fine local grid
    surface = grid(corner, device, Span.around(vgs, window), Span.around(vds, drain_window), cache)
    terms = local_fit_2d(surface, (vgs, vds), (window, drain_window), order)

    point = small_signal(corner, device, vgs, vds, cache)
    if abs(found.id / point.id - 1) > CURRENT_LIMIT:
        raise ExtractError(f"{corner.name}: the fit gives {found.id:.6g} A at {vgs:.6g} V where the operating point gives {point.id:.6g} A")
    return Coefficients(vgs=vgs, vds=vds, id=point.id, g1=found.g1, g2=found.g2, g3=found.g3, gds=float(terms[0, 1]),
                        K2gm=float(terms[2, 0]), K2gd=float(terms[0, 2]), K2x=float(terms[1, 1]),
                        K3gm=float(terms[3, 0]), K3gd=float(terms[0, 3]), K3x1=float(terms[2, 1]), K3x2=float(terms[1, 2]),
                        cgs=point.cgs, cgd=point.cgd, cgg=point.cgg)


def operating_point(corner, device, current, vds, cache=CACHE):
    """V_GS of one finger carrying current at vds, confirmed by an ngspice operating point."""
    sweep = gate_sweep(corner, device, vds, cache=cache)
    vgs = solve(sweep.voltage, sweep.current, current)
    point = small_signal(corner, device, vgs, vds, cache)
    if abs(point.id / current - 1) > CURRENT_LIMIT:
        raise ExtractError(f"{corner.name}: {vgs:.6g} V gives {point.id:.6g} A, not {current:.6g} A")
    return vgs


def cascode_vx(corner, device, current, vdd, drain_v=None, cache=CACHE):
    """Source voltage of a cascode finger, gate at vdd and bulk at 0 V, that carries current."""
    drain_v = vdd if drain_v is None else drain_v
    sweep = source_sweep(corner, device, vdd, drain_v, cache=cache)
    return solve(sweep.voltage, sweep.current, current)


# three-terminal fits

def terminal_terms(order):
    """Exponents (m, n, l) of v_gs, v_ds and v_bs of every term up to the total order."""
    return [(m, n, total - m - n) for total in range(order + 1) for m in range(total, -1, -1) for n in range(total - m, -1, -1)]


def local_fit_3d(surface, centre, windows, order):
    """Taylor coefficients G[m, n, l] of I_D in v_gs^m v_ds^n v_bs^l, a total-order polynomial fitted on the grid."""
    if order < 1 or min(windows) <= 0:
        raise ExtractError(f"windows {windows} V and order {order} do not make a fit")
    axes = (surface.vgs, surface.vds, surface.vbs)
    inside = []
    for name, axis, middle, window in zip(("V_GS", "V_DS", "V_BS"), axes, centre, windows):
        axis = np.asarray(axis, float)
        if middle - window < axis.min() - 1e-12 or middle + window > axis.max() + 1e-12:
            raise ExtractError(f"the {name} window {middle - window:.4g} to {middle + window:.4g} V leaves the grid")
        kept = np.abs(axis - middle) <= window * (1 + 1e-9)
        if kept.sum() < order + 2:
            raise ExtractError(f"{kept.sum()} {name} values within {window * 1e3:g} mV are too few for order {order}")
        inside.append(kept)

    bulk, drain, gate = np.meshgrid(surface.vbs[inside[2]], surface.vds[inside[1]], surface.vgs[inside[0]], indexing="ij")
    current = surface.current[np.ix_(inside[2], inside[1], inside[0])].ravel()
    scaled = [((values - middle) / window).ravel() for values, middle, window in zip((gate, drain, bulk), centre, windows)]
    terms = terminal_terms(order)
    matrix = np.column_stack([scaled[0] ** m * scaled[1] ** n * scaled[2] ** l for m, n, l in terms])
    solution, _, rank, _ = np.linalg.lstsq(matrix, current, rcond=None)
    if rank < len(terms):
        raise ExtractError(f"the grid determines {rank} of the {len(terms)} terms of order {order}")
    gate_window, drain_window, bulk_window = windows
    return {(m, n, l): float(value) / (gate_window ** m * drain_window ** n * bulk_window ** l)
            for (m, n, l), value in zip(terms, solution)}


def terminal_taylor(corner, device, vgs, vds, vbs, cache=CACHE):
    """G_mnl of one finger up to total order 3, from a local grid around the bias."""
    centre = (vgs, vds, vbs)
    windows = (WINDOW_V, DRAIN_WINDOW_V, BULK_WINDOW_V)
    spans = [Span.around(middle, window) for middle, window in zip(centre, windows)]
    found = local_fit_3d(terminal_grid(corner, device, *spans, cache=cache), centre, windows, ORDER)
    return {term: value for term, value in found.items() if sum(term) <= 3}


# charge fits

def charge_fit(column, centre, window, order):
    """Q[k, m-1] of Q_k = sum Q[k, m-1] v_gs^m from a polynomial of the given order fitted to C_kg."""
    if order < 2 or window <= 0:
        raise ExtractError(f"window {window} V and order {order} do not give the third-order charge")
    return np.array([local_fit(column.vgs, row, centre, window, order)[:3] / np.arange(1, 4) for row in column.capacitance])


def charge_taylor(corner, device, vgs, vds, vbs, cache=CACHE):
    """Taylor coefficients Q[k, m-1] of the gate, drain and source charge in v_gs alone (C^k_m00)."""
    column = gate_column(corner, device, vgs, vds, vbs, cache=cache)
    return charge_fit(column, vgs, CHARGE_WINDOW_V, CHARGE_ORDER)


# whole design

@dataclasses.dataclass(frozen=True)
class Row:
    corner: str
    role: str
    device: Device
    current: float
    vx: float
    coefficients: Coefficients


def extract_design(chosen, found, cache=CACHE):
    """Coefficients of the main and aux fingers of a design at each corner, V_DS at the cascode's V_X."""
    main, aux, cascode = Device.of(chosen.main), Device.of(chosen.aux), Device.of(chosen.cascode)
    main_current = chosen.bias.main_ma * 1e-3 / chosen.main.fingers
    aux_current = chosen.bias.aux_ma * 1e-3 / chosen.aux.fingers
    cascode_current = (chosen.bias.main_ma + chosen.bias.aux_ma) * 1e-3 / chosen.cascode.fingers

    def task(each):
        vx = cascode_vx(each, cascode, cascode_current, each.vdd, cache=cache)
        rows = []
        for role, device, current in (("main", main, main_current), ("aux", aux, aux_current)):
            vgs = operating_point(each, device, current, vx, cache)
            rows.append(Row(each.name, role, device, current, vx, coefficients(each, device, vgs, vx, cache=cache)))
        return rows

    return [row for rows in across(list(found.values()), task) for row in rows]
