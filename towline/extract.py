"""Taylor coefficients of one nfet_01v8 finger, fitted to ngspice sweeps at every corner."""

import argparse
import concurrent.futures
import dataclasses
import hashlib
import json
import math
import re
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

from . import design, kit, rawfile, spec

NFET = "sky130_fd_pr__nfet_01v8"
# the BSIM4 instance inside the kit subcircuit of finger X1
INSTANCE = f"@m.x1.m{NFET}"

LIMITS = "signoff/lna.limits.toml"
DESIGN = "design/lna900/design.toml"
POLYNOMIAL = "tests/cases/extract/polynomial.toml"
TERMINAL_POLYNOMIAL = "tests/cases/extract/terminal_polynomial.toml"
CACHE = Path("build/extract")
FORMAT = 1

PROCESSES = 3
_slots = threading.BoundedSemaphore(PROCESSES)

# fit settings, chosen by the study in doc/extraction.md
WINDOW_V = 0.02
ORDER = 6
DRAIN_WINDOW_V = 0.04
# Keep the bulk window narrow. At tt the third derivative of I_D in v_bs jumps at 15 to 26 mV of
# forward bias, and a 40 mV window around -10 mV gives G003 of the wrong sign.
BULK_WINDOW_V = 0.01

# charge fit, from a window and order study at tt (5/0.15 um at 0.894 V and 10/0.15 um at 0.65 V,
# V_DS 0.78 V, V_BS -0.01 V)
# Order 6 over 50 mV gives Q[0,1] and Q[0,2] of a 10 mV window to five digits, where order 4 is up to 0.03 % off.
CHARGE_WINDOW_V = 0.05
CHARGE_POINTS = 10
CHARGE_ORDER = 6

# sweep settings
SWEEP_STEP_V = 0.5e-3
GRID_STEP_V = 0.01
LOCAL_POINTS = 10
AC_HZ = 1e6

# check limits
GM_LIMIT = 1e-3
POLYNOMIAL_LIMIT = 1e-2
CURRENT_LIMIT = 1e-3

# study settings
STUDY_WINDOWS_V = (0.005, 0.01, 0.02, 0.04, 0.08)
STUDY_ORDERS = (3, 4, 5, 6, 7)
STUDY_VDS_V = 0.78
STUDY_DRAIN_WINDOWS_V = (0.02, 0.04, 0.08)
FLAT = 1e-3

PROCESS_NAMES = ("tt", "ss", "ff")
PASSIVE_NAMES = ("typical", "high", "low")


class ExtractError(RuntimeError):
    pass


# corners

@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typical"
    cap: str = "typical"

    def includes(self, root):
        """Model includes of this corner, as sign-off writes them."""
        combined = Path(root) / "libs.tech/combined"
        parameter = {"typical": "nom", "high": "high", "low": "low"}
        files = [f"continuous/parameters_fet_{self.process}.spice",
                 f"continuous/parameters_res_{parameter[self.res]}.spice",
                 f"continuous/parameters_cap_{parameter[self.cap]}.spice"]
        files += [f"continuous/models_{part}.spice" for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
        files += [f"corners/{self.process}.spice", f"corners/{self.process}/specialized_cells.spice",
                  f"rescap/res_{self.res}__cap_{self.cap}.spice", f"rescap/res_{self.res}__cap_{self.cap}__lin.spice"]
        for name in files:
            if not (combined / name).is_file():
                raise ExtractError(f"corner {self.name}: the kit has no {combined / name}")
        lines = [f".param {name}={value}" for name, value in (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
                                                                ("process_mc_factor", 1), ("mismatch_factor", 1))]
        return lines + [f".include {combined / name}" for name in files]


def _corner(table, where):
    known = {field.name for field in dataclasses.fields(Corner)}
    if not isinstance(table, dict):
        raise ExtractError(f"{where}: a [[corner]] entry must be a table")
    if unknown := sorted(set(table) - known):
        raise ExtractError(f"{where}: unknown key corner.{unknown[0]}")
    for key in ("name", "process", "vdd", "temp"):
        if key not in table:
            raise ExtractError(f"{where}: a corner has no {key}")
    name = table["name"]
    if not isinstance(name, str) or not name:
        raise ExtractError(f"{where}: corner name {name!r} is not a string")
    if table["process"] not in PROCESS_NAMES:
        raise ExtractError(f"{where}: corner {name} has process {table['process']!r}, not one of {', '.join(PROCESS_NAMES)}")
    for key in ("vdd", "temp"):
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ExtractError(f"{where}: corner {name} has {key} = {value!r}, not a number")
    for key in ("res", "cap"):
        if table.get(key, "typical") not in PASSIVE_NAMES:
            raise ExtractError(f"{where}: corner {name} has {key} = {table[key]!r}, not high or low")
    return Corner(name=name, process=table["process"], vdd=float(table["vdd"]), temp=float(table["temp"]),
                  res=table.get("res", "typical"), cap=table.get("cap", "typical"))


def corners(path=LIMITS):
    """Corners of the specification, by name."""
    table = spec.load(path, "specification", ExtractError)
    entries = table.get("corner")
    if not isinstance(entries, list) or not entries:
        raise ExtractError(f"{path}: no [[corner]] tables")
    found = {}
    for entry in entries:
        read = _corner(entry, path)
        if read.name in found:
            raise ExtractError(f"{path}: corner {read.name} is given twice")
        found[read.name] = read
    return found


def corner(name, path=LIMITS):
    found = corners(path)
    if name not in found:
        raise ExtractError(f"{path}: no corner named {name!r} (known: {', '.join(found)})")
    return found[name]


# devices and sweep settings

@dataclasses.dataclass(frozen=True)
class Device:
    finger_width_um: float
    length_um: float

    @classmethod
    def of(cls, transistor):
        return cls(transistor.finger_width_um, transistor.length_um)

    def line(self):
        return f"X1 d g s b {NFET} W={self.finger_width_um:.12g} L={self.length_um:.12g}"

    def label(self):
        return f"{self.finger_width_um:g}/{self.length_um:g}"


@dataclasses.dataclass(frozen=True)
class Span:
    start: float
    stop: float
    step: float

    @classmethod
    def around(cls, centre, half_width, points=LOCAL_POINTS):
        return cls(centre - half_width, centre + half_width, half_width / points)

    def count(self):
        steps = (self.stop - self.start) / self.step
        if self.step <= 0 or steps < 1 or abs(steps - round(steps)) > 1e-6:
            raise ExtractError(f"sweep {self} is not a whole number of steps")
        return round(steps) + 1

    def dc(self, source):
        return f"{source} {self.start:.15g} {self.stop:.15g} {self.step:.15g}"


def _full(corner):
    return Span(0.0, corner.vdd, SWEEP_STEP_V)


# ngspice raw files

def read_raw(path):
    """Vectors of one binary ngspice raw file, by name; complex where the plot is complex."""
    try:
        return rawfile.read(path)
    except rawfile.RawError as error:
        raise ExtractError(str(error)) from None


def vector(table, name, where=""):
    """One vector, under its own name or as ngspice wraps a let vector, v(name) or i(name)."""
    for key in (name, f"v({name})", f"i({name})"):
        if key in table:
            return table[key]
    raise ExtractError(f"{where}: no vector {name}")


ERRORS = re.compile(r"(?im)^.*\b(error|aborted|singular matrix|iteration limit|timestep too small|no such vector)\b.*$")


def check_log(path):
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"{path}: ngspice wrote no log")
    text = path.read_text(errors="replace")
    if match := ERRORS.search(text):
        raise ExtractError(f"{path}: ngspice reported: {match[0].strip()}")
    return text


# runs and cache

# the kit's spinit, as sign-off's .spiceinit holds it
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"


def _deck(title, corner, line, sources, analysis):
    body = [f"* {title}; written by towline.extract"]
    try:
        body += corner.includes(kit.root())
    except kit.KitError as problem:
        raise ExtractError(str(problem)) from None
    body += [".option seed=1", f".temp {corner.temp:.12g}"]
    body += sources + [line, ".control", "set num_threads=1", "set filetype=binary"] + analysis + [".endc", ".end", ""]
    return "\n".join(body)


def _ngspice(folder):
    with _slots:
        done = subprocess.run(["ngspice", "-b", "-o", "run.log", "deck.sp"], cwd=folder, capture_output=True, text=True)
    check_log(Path(folder) / "run.log")
    if done.returncode != 0:
        raise ExtractError(f"{folder}: ngspice exited with {done.returncode}: {done.stderr.strip()[-300:]}")


def _key(kind, corner, what, settings, deck):
    try:
        root = str(kit.root())
    except kit.KitError as problem:
        raise ExtractError(str(problem)) from None
    key = {"format": FORMAT, "kind": kind, "corner": dataclasses.asdict(corner), "device": what,
           "settings": settings, "kit": root, "deck": deck}
    return hashlib.sha256(json.dumps(key, sort_keys=True).encode()).hexdigest()[:20]


def _run(kind, corner, what, settings, deck, outputs, cache):
    """Vectors of the named raw files, from the cache or from one ngspice run."""
    cache = Path(cache)
    digest = _key(kind, corner, what, settings, deck)
    stored = cache / f"{kind}-{digest}.npz"
    if stored.is_file():
        try:
            with np.load(stored) as archive:
                return {output: {name[len(output) + 1:]: archive[name] for name in archive.files if name.startswith(output + ":")}
                        for output in outputs}
        except (OSError, ValueError) as problem:
            raise ExtractError(f"{stored}: unreadable cache file ({problem}); delete it to run again") from None

    folder = cache / "runs" / f"{kind}-{digest}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck)
    _ngspice(folder)
    found = {output: read_raw(folder / output) for output in outputs}

    arrays = {f"{output}:{name}": values for output, table in found.items() for name, values in table.items()}
    arrays["about"] = np.array(f"generated by towline.extract from {folder / 'deck.sp'}")
    partial = stored.with_suffix(".part.npz")
    np.savez(partial, **arrays)
    partial.replace(stored)
    return found


# sweeps

@dataclasses.dataclass(frozen=True)
class Sweep:
    voltage: np.ndarray
    current: np.ndarray


@dataclasses.dataclass(frozen=True)
class Grid:
    vgs: np.ndarray
    vds: np.ndarray
    current: np.ndarray


def _sweep_vector(table, name, span, where):
    values = vector(table, name, where).real
    if values.size != span.count():
        raise ExtractError(f"{where}: {values.size} points where the sweep has {span.count()}")
    return values


def gate_sweep_line(corner, line, vds, span=None, cache=CACHE):
    """I_D against V_GS at one V_DS, for the finger (or any element) on the deck line."""
    span = span or _full(corner)
    settings = {"vds": vds, "span": dataclasses.asdict(span)}
    deck = _deck(f"towline.extract gate sweep at {corner.name}", corner, line,
                 [f"Vd d 0 {vds:.15g}", "Vg g 0 0", "Vs s 0 0", "Vb b 0 0"],
                 [f"dc {span.dc('Vg')}", "let drain = -i(vd)", "write sweep.raw v(g) drain"])
    table = _run("gate", corner, line, settings, deck, ["sweep.raw"], cache)["sweep.raw"]
    where = f"gate sweep at {corner.name}"
    return Sweep(_sweep_vector(table, "g", span, where), _sweep_vector(table, "drain", span, where))


def gate_sweep(corner, device, vds, span=None, cache=CACHE):
    return gate_sweep_line(corner, device.line(), vds, span, cache)


def source_sweep(corner, device, gate_v, drain_v, span=None, cache=CACHE):
    """I_D against the source voltage, gate and drain held, bulk at 0 V."""
    # the sweep ends on its own grid, at or below the lower of gate and drain
    span = span or Span(0.0, math.floor(min(gate_v, drain_v) / SWEEP_STEP_V + 1e-9) * SWEEP_STEP_V, SWEEP_STEP_V)
    settings = {"gate": gate_v, "drain": drain_v, "span": dataclasses.asdict(span)}
    deck = _deck(f"towline.extract source sweep at {corner.name}", corner, device.line(),
                 [f"Vd d 0 {drain_v:.15g}", f"Vg g 0 {gate_v:.15g}", "Vs s 0 0", "Vb b 0 0"],
                 [f"dc {span.dc('Vs')}", "let drain = -i(vd)", "write sweep.raw v(s) drain"])
    table = _run("source", corner, device.line(), settings, deck, ["sweep.raw"], cache)["sweep.raw"]
    where = f"source sweep at {corner.name}"
    return Sweep(_sweep_vector(table, "s", span, where), _sweep_vector(table, "drain", span, where))


def grid_from_table(table, vgs_span, vds_span, where="grid"):
    """The V_GS by V_DS grid of a nested sweep, V_GS inner; a grid of the wrong size raises."""
    rows, columns = vds_span.count(), vgs_span.count()
    shaped = []
    for name in ("g", "d", "drain"):
        values = vector(table, name, where).real
        if values.size != rows * columns:
            raise ExtractError(f"{where}: {values.size} points where the grid has {columns} by {rows}")
        shaped.append(values.reshape(rows, columns))
    gate, drain_voltage, current = shaped
    if np.ptp(gate - gate[0], axis=0).max() > 1e-9 or np.ptp(drain_voltage, axis=1).max() > 1e-9:
        raise ExtractError(f"{where}: the sweep is not a V_GS by V_DS grid")
    return Grid(gate[0].copy(), drain_voltage[:, 0].copy(), current)


def grid(corner, device, vgs_span=None, vds_span=None, cache=CACHE):
    """I_D on a V_GS by V_DS grid (nested .dc, V_GS inner)."""
    vgs_span = vgs_span or Span(0.0, corner.vdd, GRID_STEP_V)
    vds_span = vds_span or Span(0.0, corner.vdd, GRID_STEP_V)
    settings = {"vgs": dataclasses.asdict(vgs_span), "vds": dataclasses.asdict(vds_span)}
    deck = _deck(f"towline.extract grid at {corner.name}", corner, device.line(),
                 ["Vd d 0 0", "Vg g 0 0", "Vs s 0 0", "Vb b 0 0"],
                 [f"dc {vgs_span.dc('Vg')} {vds_span.dc('Vd')}", "let drain = -i(vd)", "write grid.raw v(g) v(d) drain"])
    table = _run("grid", corner, device.line(), settings, deck, ["grid.raw"], cache)["grid.raw"]
    return grid_from_table(table, vgs_span, vds_span, f"grid at {corner.name}")


@dataclasses.dataclass(frozen=True)
class SmallSignal:
    """ngspice's own small-signal values at one bias, capacitances as positive physical values.

    gm, gds and the capacitances are the BSIM4 instance's, so gm excludes the source and
    drain resistance of the kit subcircuit. The *_ac values are the terminal values of
    an .ac run at AC_HZ, which include it.
    """
    vgs: float
    vds: float
    id: float
    gm: float
    gds: float
    gmbs: float
    cgg: float
    cgs: float
    cgd: float
    gm_ac: float
    gds_ac: float
    cgg_ac: float
    cgs_ac: float
    cgd_ac: float


INSTANCE_VALUES = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cgb", "cgso", "cgdo", "cgbo")


def small_signal_from_tables(tables, vgs, vds, where="op"):
    for output in ("op.raw", "gate.raw", "drain.raw", "source.raw"):
        if output not in tables:
            raise ExtractError(f"{where}: no {output}")
        for name, data in tables[output].items():
            if data.size != 1:
                raise ExtractError(f"{where}: {output} holds {data.size} points of {name}, not one")
    op, gate, drain, source = (tables[name] for name in ("op.raw", "gate.raw", "drain.raw", "source.raw"))
    instance = {name: float(vector(op, name, where).real[0]) for name in INSTANCE_VALUES}

    # BSIM4 gives cgs = dQg/dVs and cgd = dQg/dVd (negative for a physical capacitance) without
    # the overlap, which it reports as cgso, cgdo and cgbo
    return SmallSignal(
        vgs=vgs, vds=vds, id=instance["id"], gm=instance["gm"], gds=instance["gds"], gmbs=instance["gmbs"],
        cgg=instance["cgg"] + instance["cgso"] + instance["cgdo"] + instance["cgbo"],
        cgs=instance["cgso"] - instance["cgs"],
        cgd=instance["cgdo"] - instance["cgd"],
        gm_ac=float(vector(gate, "gm", where).real[0]),
        gds_ac=float(vector(drain, "gds", where).real[0]),
        cgg_ac=float(vector(gate, "cgg", where).real[0]),
        cgs_ac=float(vector(source, "cgs", where).real[0]),
        cgd_ac=float(vector(drain, "cgd", where).real[0]))


def small_signal(corner, device, vgs, vds, cache=CACHE):
    """Operating point of one finger, source and bulk at 0 V, with ngspice's gm, gds and capacitances."""
    settings = {"vgs": vgs, "vds": vds, "ac": AC_HZ}
    omega = f"{2 * math.pi * AC_HZ:.15g}"
    analysis = ["op"] + [f"let {name} = {INSTANCE}[{name}]" for name in INSTANCE_VALUES]
    analysis += [f"write op.raw {' '.join(INSTANCE_VALUES)}"]

    # drive gate, drain and source in turn; gate current over j omega gives the capacitance
    analysis += [f"ac lin 1 {AC_HZ:g} {AC_HZ:g}", "let gm = -real(i(vd))", f"let cgg = -imag(i(vg))/{omega}",
                 "write gate.raw gm cgg", "alter vg acmag=0", "alter vd acmag=1",
                 f"ac lin 1 {AC_HZ:g} {AC_HZ:g}", "let gds = -real(i(vd))", f"let cgd = imag(i(vg))/{omega}",
                 "write drain.raw gds cgd", "alter vd acmag=0", "alter vs acmag=1",
                 f"ac lin 1 {AC_HZ:g} {AC_HZ:g}", f"let cgs = imag(i(vg))/{omega}", "write source.raw cgs"]
    deck = _deck(f"towline.extract operating point at {corner.name}", corner, device.line(),
                 [f"Vd d 0 {vds:.15g} ac 0", f"Vg g 0 {vgs:.15g} ac 1", "Vs s 0 0 ac 0", "Vb b 0 0"], analysis)
    outputs = ["op.raw", "gate.raw", "drain.raw", "source.raw"]
    tables = _run("op", corner, device.line(), settings, deck, outputs, cache)
    return small_signal_from_tables(tables, vgs, vds, f"operating point at {corner.name}")


# fits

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


# checks

def check_gm(g1, gm, limit=GM_LIMIT, where=""):
    difference = g1 / gm - 1
    if not abs(difference) <= limit:
        raise ExtractError(f"{where}: fitted g1 {g1:.6g} differs from ngspice's gm {gm:.6g} by {100 * difference:+.3f} %, "
                           f"outside {100 * limit:g} %")
    return difference


def polynomial_errors(found, expected, where=""):
    """Relative error of each of g1, g2, g3 of a fit against the known polynomial."""
    errors = {}
    for name in ("g1", "g2", "g3"):
        if not expected.get(name):
            raise ExtractError(f"{where}: the known {name} is zero or missing, so its error cannot be judged")
        errors[name] = getattr(found, name) / expected[name] - 1
    return errors


def check_polynomial(found, expected, limit=POLYNOMIAL_LIMIT, where=""):
    """Raise where one of g1, g2, g3 is further than limit from the known polynomial."""
    errors = polynomial_errors(found, expected, where)
    for name, error in errors.items():
        if not abs(error) <= limit:
            raise ExtractError(f"{where}: {name} comes back as {getattr(found, name):.6g} against {expected[name]:.6g} "
                               f"({100 * error:+.3f} %), outside {100 * limit:g} %")
    return errors


# known polynomial

@dataclasses.dataclass(frozen=True)
class Polynomial:
    centre: float
    vds: float
    terms: tuple

    def line(self):
        """Behavioural drain current of the polynomial, in place of the finger."""
        offset = f"(v(g)-{self.centre:.15g})"
        text = ""
        for power, value in enumerate(self.terms):
            if value:
                sign = ("-" if value < 0 else "") if not text else (" - " if value < 0 else " + ")
                text += sign + f"{abs(value):.15g}" + "".join(f"*{offset}" for _ in range(power))
        return "B1 d s I = " + (text or "0")

    def expected(self):
        return {f"g{power}": self.terms[power] if power < len(self.terms) else 0.0 for power in (1, 2, 3)}


def read_polynomial(path=POLYNOMIAL):
    table = spec.load(path, "polynomial case", ExtractError)
    powers = {}
    for key, value in table.items():
        if key in ("centre_v", "vds_v"):
            continue
        match = re.fullmatch(r"a(\d)", key)
        if not match:
            raise ExtractError(f"{path}: unknown key {key}")
        powers[int(match[1])] = value
    for key in ("centre_v", "vds_v"):
        if key not in table:
            raise ExtractError(f"{path}: missing key {key}")
    for key, value in [*powers.items(), *((key, table[key]) for key in ("centre_v", "vds_v"))]:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ExtractError(f"{path}: {key} = {value!r} is not a number")
    terms = tuple(float(powers.get(power, 0.0)) for power in range(max(powers, default=0) + 1))
    return Polynomial(float(table["centre_v"]), float(table["vds_v"]), terms)


# three-terminal model

TERMINALS = ("gate", "drain", "source")


@dataclasses.dataclass(frozen=True)
class Grid3:
    vgs: np.ndarray
    vds: np.ndarray
    vbs: np.ndarray
    current: np.ndarray

    def __post_init__(self):
        shape = (len(self.vbs), len(self.vds), len(self.vgs))
        if np.shape(self.current) != shape:
            raise ExtractError(f"a grid of {shape[2]} V_GS by {shape[1]} V_DS by {shape[0]} V_BS values holds "
                               f"currents of shape {np.shape(self.current)}")


def _bulk_voltages(span):
    return [span.start + index * span.step for index in range(span.count())]


def _bulk_outputs(span):
    return [f"bulk{index}.raw" for index in range(span.count())]


def grid3_from_tables(tables, vgs_span, vds_span, vbs_span, where="grid"):
    """The V_GS by V_DS by V_BS grid from one raw table per bulk voltage, in the order of the bulk sweep."""
    voltages = _bulk_voltages(vbs_span)
    if len(tables) != len(voltages):
        raise ExtractError(f"{where}: {len(tables)} raw tables where the bulk sweep has {len(voltages)} voltages")
    layers = []
    for table, bulk in zip(tables, voltages):
        layer = grid_from_table(table, vgs_span, vds_span, where)
        if np.abs(vector(table, "b", where).real - bulk).max() > 1e-9:
            raise ExtractError(f"{where}: the table for V_BS {bulk:.6g} V was run at another bulk voltage")
        if layers and (np.abs(layer.vgs - layers[0].vgs).max() > 1e-9 or np.abs(layer.vds - layers[0].vds).max() > 1e-9):
            raise ExtractError(f"{where}: the sweep at V_BS {bulk:.6g} V is not on the same V_GS by V_DS grid")
        layers.append(layer)
    return Grid3(layers[0].vgs, layers[0].vds, np.array(voltages), np.stack([layer.current for layer in layers]))


def terminal_grid_line(corner, line, vgs_span, vds_span, vbs_span, cache=CACHE):
    """I_D on a V_GS by V_DS by V_BS grid, source at 0 V, for the finger (or any element) on the deck line."""
    settings = {"vgs": dataclasses.asdict(vgs_span), "vds": dataclasses.asdict(vds_span), "vbs": dataclasses.asdict(vbs_span)}
    outputs = _bulk_outputs(vbs_span)

    # ngspice has no third sweep source, so each bulk voltage gets its own nested sweep
    analysis = []
    for bulk, output in zip(_bulk_voltages(vbs_span), outputs):
        analysis += [f"alter vb dc={bulk:.15g}", f"dc {vgs_span.dc('Vg')} {vds_span.dc('Vd')}", "let drain = -i(vd)",
                     f"write {output} v(g) v(d) v(b) drain"]
    deck = _deck(f"towline.extract terminal grid at {corner.name}", corner, line,
                 ["Vd d 0 0", "Vg g 0 0", "Vs s 0 0", "Vb b 0 0"], analysis)
    tables = _run("terminal", corner, line, settings, deck, outputs, cache)
    return grid3_from_tables([tables[output] for output in outputs], vgs_span, vds_span, vbs_span,
                             f"terminal grid at {corner.name}")


def terminal_grid(corner, device, vgs_span, vds_span, vbs_span, cache=CACHE):
    return terminal_grid_line(corner, device.line(), vgs_span, vds_span, vbs_span, cache)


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


@dataclasses.dataclass(frozen=True)
class Admittance:
    """Y = conductance + j omega capacitance of one finger, bulk as reference.

    Row k is the current into terminal k and column j the voltage of terminal j, both in the
    order gate, drain, source.
    """
    vgs: float
    vds: float
    vbs: float
    conductance: np.ndarray
    capacitance: np.ndarray


def _check_bias(table, vgs, vds, vbs, where):
    for name, wanted in (("g", vgs), ("d", vds), ("s", 0.0), ("b", vbs)):
        found = vector(table, name, where).real
        if found.size != 1:
            raise ExtractError(f"{where}: {found.size} points of v({name}) where the operating point has one")
        if abs(found[0] - wanted) > 1e-9:
            raise ExtractError(f"{where}: v({name}) is {found[0]:.6g} V where the bias asks for {wanted:.6g} V")


def admittance_from_tables(tables, vgs, vds, vbs, where="admittance"):
    for output in ("op.raw", *(f"{terminal}.raw" for terminal in TERMINALS)):
        if output not in tables:
            raise ExtractError(f"{where}: no {output}")
    _check_bias(tables["op.raw"], vgs, vds, vbs, where)
    matrix = np.zeros((3, 3), complex)
    for column, driven in enumerate(TERMINALS):
        table = tables[f"{driven}.raw"]
        for row, terminal in enumerate(TERMINALS):
            values = vector(table, f"into_{terminal}", where)
            if values.size != 1 or not np.iscomplexobj(values):
                raise ExtractError(f"{where}: {driven}.raw holds {values.size} {values.dtype} points of into_{terminal}, "
                                   f"not one complex point")
            matrix[row, column] = values[0]
    return Admittance(vgs, vds, vbs, matrix.real.copy(), matrix.imag / (2 * math.pi * AC_HZ))


def admittance(corner, device, vgs, vds, vbs, cache=CACHE):
    """The 3x3 admittance of one finger at AC_HZ, from three .ac runs that drive gate, drain and source in turn."""
    settings = {"vgs": vgs, "vds": vds, "vbs": vbs, "ac": AC_HZ}
    sources = {"gate": "vg", "drain": "vd", "source": "vs"}
    analysis = ["op", "write op.raw v(g) v(d) v(s) v(b)"]
    previous = None
    for driven in TERMINALS:
        if previous:
            analysis += [f"alter {sources[previous]} acmag=0", f"alter {sources[driven]} acmag=1"]
        analysis += [f"ac lin 1 {AC_HZ:g} {AC_HZ:g}"]
        analysis += [f"let into_{terminal} = -i({sources[terminal]})" for terminal in TERMINALS]
        analysis += [f"write {driven}.raw " + " ".join(f"into_{terminal}" for terminal in TERMINALS)]
        previous = driven
    deck = _deck(f"towline.extract admittance at {corner.name}", corner, device.line(),
                 [f"Vd d 0 {vds:.15g} ac 0", f"Vg g 0 {vgs:.15g} ac 1", "Vs s 0 0 ac 0", f"Vb b 0 {vbs:.15g}"], analysis)
    outputs = ["op.raw", *(f"{terminal}.raw" for terminal in TERMINALS)]
    tables = _run("admittance", corner, device.line(), settings, deck, outputs, cache)
    return admittance_from_tables(tables, vgs, vds, vbs, f"admittance at {corner.name}")


@dataclasses.dataclass(frozen=True)
class GateColumn:
    """C_gg, C_dg and C_sg (rows) at each gate voltage (columns), the gate column of the capacitance."""
    vgs: np.ndarray
    capacitance: np.ndarray

    def __post_init__(self):
        if np.shape(self.capacitance) != (3, len(self.vgs)):
            raise ExtractError(f"a gate column at {len(self.vgs)} gate voltages holds capacitances of shape {np.shape(self.capacitance)}")


def gate_column_from_tables(tables, voltages, vds, vbs, where="gate column"):
    columns = []
    for index, gate in enumerate(voltages):
        for output in (f"bias{index}.raw", f"charge{index}.raw"):
            if output not in tables:
                raise ExtractError(f"{where}: no {output}")
        _check_bias(tables[f"bias{index}.raw"], gate, vds, vbs, where)
        column = []
        for terminal in TERMINALS:
            values = vector(tables[f"charge{index}.raw"], f"c_{terminal}", where).real
            if values.size != 1:
                raise ExtractError(f"{where}: charge{index}.raw holds {values.size} points of c_{terminal}, not one")
            column.append(values[0])
        columns.append(column)
    return GateColumn(np.asarray(voltages, float), np.array(columns).T)


def gate_column(corner, device, vgs, vds, vbs, window=CHARGE_WINDOW_V, points=CHARGE_POINTS, cache=CACHE):
    """The gate column of the capacitance at 2 points + 1 gate voltages evenly over vgs +- window."""
    voltages = [vgs + window * step / points for step in range(-points, points + 1)]
    settings = {"vgs": vgs, "vds": vds, "vbs": vbs, "window": window, "points": points, "ac": AC_HZ}
    omega = f"{2 * math.pi * AC_HZ:.15g}"

    # gate current over j omega, with the gate driven, is dQ_k/dV_G for every terminal k
    analysis = []
    for index, gate in enumerate(voltages):
        analysis += [f"alter vg dc={gate:.15g}", "op", f"write bias{index}.raw v(g) v(d) v(s) v(b)", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}"]
        analysis += [f"let c_{terminal} = imag(-i({source}))/{omega}" for terminal, source in zip(TERMINALS, ("vg", "vd", "vs"))]
        analysis += [f"write charge{index}.raw " + " ".join(f"c_{terminal}" for terminal in TERMINALS)]
    deck = _deck(f"towline.extract gate column at {corner.name}", corner, device.line(),
                 [f"Vd d 0 {vds:.15g} ac 0", f"Vg g 0 {vgs:.15g} ac 1", "Vs s 0 0 ac 0", f"Vb b 0 {vbs:.15g}"], analysis)
    outputs = [f"{kind}{index}.raw" for index in range(len(voltages)) for kind in ("bias", "charge")]
    tables = _run("charge", corner, device.line(), settings, deck, outputs, cache)
    return gate_column_from_tables(tables, voltages, vds, vbs, f"gate column at {corner.name}")


def charge_fit(column, centre, window, order):
    """Q[k, m-1] of Q_k = sum Q[k, m-1] v_gs^m from a polynomial of the given order fitted to C_kg."""
    if order < 2 or window <= 0:
        raise ExtractError(f"window {window} V and order {order} do not give the third-order charge")
    return np.array([local_fit(column.vgs, row, centre, window, order)[:3] / np.arange(1, 4) for row in column.capacitance])


def charge_taylor(corner, device, vgs, vds, vbs, cache=CACHE):
    """Taylor coefficients Q[k, m-1] of the gate, drain and source charge in v_gs alone (C^k_m00)."""
    column = gate_column(corner, device, vgs, vds, vbs, cache=cache)
    return charge_fit(column, vgs, CHARGE_WINDOW_V, CHARGE_ORDER)


# known polynomial of three voltages

@dataclasses.dataclass(frozen=True)
class TerminalPolynomial:
    centre: tuple
    terms: dict

    def line(self):
        """Behavioural drain current in v(g), v(d) and v(b), in place of the finger."""
        offsets = [f"(v({node})-({middle:.15g}))" for node, middle in zip("gdb", self.centre)]
        text = ""
        for exponents, value in sorted(self.terms.items(), key=lambda item: (sum(item[0]), [-power for power in item[0]])):
            if value:
                sign = ("-" if value < 0 else "") if not text else (" - " if value < 0 else " + ")
                factors = "".join(f"*{offset}" for offset, power in zip(offsets, exponents) for _ in range(power))
                text += sign + f"{abs(value):.15g}" + factors
        return "B1 d s I = " + (text or "0")

    def expected(self, order=3):
        return {term: self.terms.get(term, 0.0) for term in terminal_terms(order)}


def read_terminal_polynomial(path=TERMINAL_POLYNOMIAL):
    """A known polynomial in v_gs, v_ds and v_bs; every term up to third order must be given."""
    table = spec.load(path, "terminal polynomial case", ExtractError)
    centre_keys = ("vgs_v", "vds_v", "vbs_v")
    terms = {}
    for key, value in table.items():
        if key in centre_keys:
            continue
        match = re.fullmatch(r"g(\d)(\d)(\d)", key)
        if not match:
            raise ExtractError(f"{path}: unknown key {key}")
        terms[tuple(int(digit) for digit in match.groups())] = value
    for key in [*centre_keys, *(f"g{m}{n}{l}" for m, n, l in terminal_terms(3))]:
        if key not in table:
            raise ExtractError(f"{path}: missing key {key}")
    for key, value in table.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ExtractError(f"{path}: {key} = {value!r} is not a number")
    return TerminalPolynomial(tuple(float(table[key]) for key in centre_keys),
                              {term: float(value) for term, value in terms.items()})


# parallel corners

def across(corners, task):
    """task(corner) for every corner, at most PROCESSES at a time, in the order given."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        return list(pool.map(task, corners))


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


def gm_points(chosen):
    """Bias points of the gm check: both finger widths at about 0.1, 2.3 and 40 uA/um."""
    points = []
    for transistor in (chosen.main, chosen.aux):
        device = Device.of(transistor)
        for density in (0.1e-6, 2.3e-6, 40e-6):
            points.append((device, density * device.finger_width_um))
    return points


def gm_check(corner, points, vds=STUDY_VDS_V, cache=CACHE):
    """Fitted g1 against ngspice's terminal (.ac) and instance gm at each point."""
    rows = []
    for device, current in points:
        vgs = operating_point(corner, device, current, vds, cache)
        found = fit_sweep(corner, device.line(), vds, vgs, cache=cache)
        point = small_signal(corner, device, vgs, vds, cache)
        rows.append({"device": device, "current": current, "vgs": vgs, "g1": found.g1, "gm_ac": point.gm_ac,
                     "gm": point.gm, "gm_over_id": found.g1 / current})
    for row in rows:
        row["difference"] = row["g1"] / row["gm_ac"] - 1
        row["instance_difference"] = row["g1"] / row["gm"] - 1
    return rows


def check_gm_rows(rows, where=""):
    for row in rows:
        check_gm(row["g1"], row["gm_ac"], where=f"{where} {row['device'].label()} at {row['current']:.4g} A")


def polynomial_check(corner, polynomial, window=WINDOW_V, order=ORDER, cache=CACHE):
    """g1, g2 and g3 of the known polynomial through the same sweep and fit as a finger."""
    return fit_sweep(corner, polynomial.line(), polynomial.vds, polynomial.centre, window, order, cache=cache)


# study

def worst_error(fitted, expected):
    """Largest relative error of g1, g2 and g3 among Taylor coefficients c0, c1, ..."""
    return max(abs(fitted[power] / expected[f"g{power}"] - 1) for power in (1, 2, 3))


def study_table(corner, cases, polynomial, cache=CACHE):
    """g1, g2, g3 of each case against window and order, and the error on the known polynomial."""
    sweeps = {name: gate_sweep(corner, device, vds, cache=cache) for name, (device, vgs, vds) in cases.items()}
    known = gate_sweep_line(corner, polynomial.line(), polynomial.vds, cache=cache)
    expected = polynomial.expected()
    table = {}
    for order in STUDY_ORDERS:
        for window in STUDY_WINDOWS_V:
            cell = {}
            for name, (device, vgs, vds) in cases.items():
                cell[name] = local_fit(sweeps[name].voltage, sweeps[name].current, vgs, window, order)[1:4]
            fitted = local_fit(known.voltage, known.current, polynomial.centre, window, order)
            cell["polynomial"] = worst_error(fitted, expected)
            table[window, order] = cell
    return table


def pick(table, names, flat=FLAT, limit=POLYNOMIAL_LIMIT):
    """Widest window, then lowest order, whose g3 is within flat of all four neighbours for every case."""
    windows = sorted({window for window, _ in table})
    orders = sorted({order for _, order in table})
    chosen = None
    for order in orders[1:-1]:
        for window in windows[1:-1]:
            here = table[window, order]
            place, level = windows.index(window), orders.index(order)
            neighbours = [table[windows[place - 1], order], table[windows[place + 1], order],
                          table[window, orders[level - 1]], table[window, orders[level + 1]]]
            steady = all(abs(other[name][2] / here[name][2] - 1) <= flat for name in names for other in neighbours)
            if steady and here["polynomial"] <= limit:
                if chosen is None or window > chosen[0] or (window == chosen[0] and order < chosen[1]):
                    chosen = (window, order)
    if chosen is None:
        raise ExtractError(f"no window and order keep g3 within {100 * flat:g} % of its neighbours")
    return chosen


def drain_window_table(corner, cases, window, order, cache=CACHE):
    """Coefficients of each case against the drain half-width of the local grid."""
    return {(name, drain_window): coefficients(corner, device, vgs, vds, window, order, drain_window, cache)
            for name, (device, vgs, vds) in cases.items() for drain_window in STUDY_DRAIN_WINDOWS_V}


def study(chosen, corner_name="tt", path=LIMITS, polynomial_path=POLYNOMIAL, vds=STUDY_VDS_V, cache=CACHE):
    each = corner(corner_name, path)
    cases = {}
    for role in ("main", "aux"):
        transistor = getattr(chosen, role)
        device = Device.of(transistor)
        current = getattr(chosen.bias, f"{role}_ma") * 1e-3 / transistor.fingers
        cases[role] = (device, operating_point(each, device, current, vds, cache), vds)
    table = study_table(each, cases, read_polynomial(polynomial_path), cache)
    return cases, table, pick(table, list(cases))


# command line

def _print_study(chosen, arguments):
    cases, table, (window, order) = study(chosen, arguments.corner, arguments.limits, cache=arguments.cache)
    print(f"study at {arguments.corner}, V_DS {STUDY_VDS_V:g} V; g1 in mS, g2 in mA/V^2, g3 in mA/V^3 per finger")
    names = list(cases)
    print("| order | window mV | " + " | ".join(f"{name} g1 | {name} g2 | {name} g3" for name in names) + " | polynomial error % |")
    print("|---|---|" + "---|" * (3 * len(names) + 1))
    for (each_window, each_order), cell in table.items():
        values = " | ".join(" | ".join(f"{value * 1e3:.6g}" for value in cell[name]) for name in names)
        print(f"| {each_order} | {each_window * 1e3:g} | {values} | {100 * cell['polynomial']:.2g} |")
    print(f"chosen: window {window * 1e3:g} mV, order {order}")

    terms = ("gds", "K2gm", "K2gd", "K2x", "K3gm", "K3gd", "K3x1", "K3x2")
    print(f"two-dimensional terms against the drain half-width, gate window {window * 1e3:g} mV, order {order}")
    print("| finger | drain window mV | " + " | ".join(terms) + " |")
    print("|---|---|" + "---|" * len(terms))
    each = corner(arguments.corner, arguments.limits)
    for (name, drain_window), found in drain_window_table(each, cases, window, order, arguments.cache).items():
        print(f"| {name} | {drain_window * 1e3:g} | " + " | ".join(f"{getattr(found, term):.5g}" for term in terms) + " |")

    print(f"coefficients at the chosen settings (window {window * 1e3:g} mV, order {order}, drain window {DRAIN_WINDOW_V * 1e3:g} mV)")
    print("| finger | W/L um | I_D uA | V_GS V | g1 mS | g2 mA/V^2 | g3 mA/V^3 | gds uS | cgs fF | cgd fF | cgg fF |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for name, (device, vgs, vds) in cases.items():
        found = coefficients(each, device, vgs, vds, window, order, cache=arguments.cache)
        print(f"| {name} | {device.label()} | {found.id * 1e6:.4g} | {vgs:.5f} | {found.g1 * 1e3:.5g} | {found.g2 * 1e3:.5g} | "
              f"{found.g3 * 1e3:.5g} | {found.gds * 1e6:.5g} | {found.cgs * 1e15:.4g} | {found.cgd * 1e15:.4g} | {found.cgg * 1e15:.4g} |")
    _print_terminal_study(each, cases, arguments.cache)


STUDY_VBS_V = -0.01
STUDY_BULK_WINDOWS_V = (0.005, 0.01, 0.02, 0.04)
STUDY_CHARGE_WINDOWS_V = (0.01, 0.02, 0.05, 0.1, 0.2)
STUDY_CHARGE_ORDERS = (2, 4, 6)


def _print_terminal_study(each, cases, cache):
    """Bulk terms against the bulk half-width, and the gate-charge terms against window and order."""
    terms = ((0, 0, 1), (0, 0, 2), (0, 0, 3), (1, 0, 1), (1, 0, 2), (2, 0, 1))
    print(f"bulk terms against the bulk half-width, V_BS {STUDY_VBS_V:g} V, gate and drain windows "
          f"{WINDOW_V * 1e3:g} and {DRAIN_WINDOW_V * 1e3:g} mV, order {ORDER}")
    print("| finger | bulk window mV | " + " | ".join("G" + "".join(map(str, term)) for term in terms) + " |")
    print("|---|---|" + "---|" * len(terms))
    for name, (device, vgs, vds) in cases.items():
        for bulk_window in STUDY_BULK_WINDOWS_V:
            centre, windows = (vgs, vds, STUDY_VBS_V), (WINDOW_V, DRAIN_WINDOW_V, bulk_window)
            spans = [Span.around(middle, window) for middle, window in zip(centre, windows)]
            found = local_fit_3d(terminal_grid(each, device, *spans, cache=cache), centre, windows, ORDER)
            print(f"| {name} | {bulk_window * 1e3:g} | " + " | ".join(f"{found[term]:.4g}" for term in terms) + " |")

    print(f"gate-charge terms Q[0,1] in fF/V and Q[0,2] in fF/V^2 against window and order, "
          f"{CHARGE_POINTS} points a side, V_BS {STUDY_VBS_V:g} V")
    print("| finger | window mV | " + " | ".join(f"order {order}" for order in STUDY_CHARGE_ORDERS) + " |")
    print("|---|---|" + "---|" * len(STUDY_CHARGE_ORDERS))
    for name, (device, vgs, vds) in cases.items():
        for window in STUDY_CHARGE_WINDOWS_V:
            column = gate_column(each, device, vgs, vds, STUDY_VBS_V, window, CHARGE_POINTS, cache)
            cells = []
            for order in STUDY_CHARGE_ORDERS:
                found = charge_fit(column, vgs, window, order)
                cells.append(f"{found[0, 1] * 1e15:.5g} / {found[0, 2] * 1e15:.5g}")
            print(f"| {name} | {window * 1e3:g} | " + " | ".join(cells) + " |")


def _print_check(chosen, arguments):
    each = corner(arguments.corner, arguments.limits)
    rows = gm_check(each, gm_points(chosen), cache=arguments.cache)
    print(f"gm check at {each.name}, V_DS {STUDY_VDS_V:g} V, window {WINDOW_V * 1e3:g} mV, order {ORDER}, limit {100 * GM_LIMIT:g} %")
    print("| finger W/L um | I_D uA | gm/I_D 1/V | g1 mS | gm (ac) mS | g1/gm - 1 | gm (instance) mS | g1/gm - 1 |")
    print("|---|---|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['device'].label()} | {row['current'] * 1e6:.4g} | {row['gm_over_id']:.3g} | {row['g1'] * 1e3:.6g} | "
              f"{row['gm_ac'] * 1e3:.6g} | {row['difference']:+.2e} | {row['gm'] * 1e3:.6g} | {row['instance_difference']:+.2e} |")
    polynomial = read_polynomial(arguments.polynomial)
    found = polynomial_check(each, polynomial, cache=arguments.cache)
    errors = polynomial_errors(found, polynomial.expected())
    print(f"polynomial check, {arguments.polynomial}, limit {100 * POLYNOMIAL_LIMIT:g} %")
    print("| term | known | fitted | error |")
    print("|---|---|---|---|")
    for name, want in polynomial.expected().items():
        print(f"| {name} | {want:.6g} | {getattr(found, name):.10g} | {errors[name]:+.2e} |")
    check_gm_rows(rows, each.name)
    check_polynomial(found, polynomial.expected(), where=f"{each.name} polynomial")


def _print_extract(chosen, arguments):
    found = corners(arguments.limits)
    start = time.monotonic()
    rows = extract_design(chosen, found, arguments.cache)
    for row in rows:
        value = row.coefficients
        print(f"{row.corner:8s} {row.role:4s} {row.device.label():>7s} um  I_D {row.current * 1e6:7.2f} uA  V_DS {row.vx:.4f} V  "
              f"V_GS {value.vgs:.4f} V  g1 {value.g1:.4e}  g2 {value.g2:+.4e}  g3 {value.g3:+.4e}  gds {value.gds:.4e}  "
              f"cgs {value.cgs * 1e15:.3f} fF  cgd {value.cgd * 1e15:.3f} fF")
    table = [{"corner": row.corner, "role": row.role, "finger_width_um": row.device.finger_width_um,
              "length_um": row.device.length_um, "current": row.current, **dataclasses.asdict(row.coefficients)} for row in rows]
    out = Path(arguments.cache) / "coefficients.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"about": f"generated by python -m towline.extract {arguments.design}; per finger, SI units",
                               "rows": table}, indent=1) + "\n")
    print(f"wrote {out} in {time.monotonic() - start:.1f} s")


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    command = argv.pop(0) if argv and argv[0] in ("study", "check") else "extract"
    parser = argparse.ArgumentParser(prog=f"python -m towline.extract{'' if command == 'extract' else ' ' + command}",
                                     epilog="python -m towline.extract study|check [DESIGN] runs the fit study or the checks at one corner")
    parser.add_argument("design", nargs="?", default=DESIGN)
    parser.add_argument("--limits", default=LIMITS, help="specification that holds the [[corner]] tables")
    parser.add_argument("--cache", default=CACHE, type=Path)
    if command != "extract":
        parser.add_argument("--corner", default="tt")
        parser.add_argument("--polynomial", default=POLYNOMIAL)
    arguments = parser.parse_args(argv)

    try:
        chosen = design.read(arguments.design)
        {"study": _print_study, "check": _print_check, "extract": _print_extract}[command](chosen, arguments)
    except (ExtractError, design.DesignError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
