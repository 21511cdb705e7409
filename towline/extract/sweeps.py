"""Sweeps and small-signal runs of one finger: gate and source sweeps, grids, admittance and gate column."""

import dataclasses
import math

import numpy as np

from .conditions import (AC_HZ, CACHE, CHARGE_POINTS, CHARGE_WINDOW_V, GRID_STEP_V, NFET, NOISE_HZ, SWEEP_STEP_V,
                         ExtractError, Span)
from .ngspice import build_deck, run, vector

# the BSIM4 instance inside the kit subcircuit of finger X1
INSTANCE = f"@m.x1.m{NFET}"

TERMINALS = ("gate", "drain", "source")


def _full(corner):
    return Span(0.0, corner.vdd, SWEEP_STEP_V)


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
    deck = build_deck(f"towline.extract gate sweep at {corner.name}", corner, line,
                      [f"Vd d 0 {vds:.15g}", "Vg g 0 0", "Vs s 0 0", "Vb b 0 0"],
                      [f"dc {span.dc('Vg')}", "let drain = -i(vd)", "write sweep.raw v(g) drain"])
    table = run("gate", corner, line, settings, deck, ["sweep.raw"], cache)["sweep.raw"]
    where = f"gate sweep at {corner.name}"
    return Sweep(_sweep_vector(table, "g", span, where), _sweep_vector(table, "drain", span, where))


def gate_sweep(corner, device, vds, span=None, cache=CACHE):
    return gate_sweep_line(corner, device.line(), vds, span, cache)


def source_sweep(corner, device, gate_v, drain_v, span=None, cache=CACHE):
    """I_D against the source voltage, gate and drain held, bulk at 0 V."""
    # the sweep ends on its own grid, at or below the lower of gate and drain
    span = span or Span(0.0, math.floor(min(gate_v, drain_v) / SWEEP_STEP_V + 1e-9) * SWEEP_STEP_V, SWEEP_STEP_V)
    settings = {"gate": gate_v, "drain": drain_v, "span": dataclasses.asdict(span)}
    deck = build_deck(f"towline.extract source sweep at {corner.name}", corner, device.line(),
                      [f"Vd d 0 {drain_v:.15g}", f"Vg g 0 {gate_v:.15g}", "Vs s 0 0", "Vb b 0 0"],
                      [f"dc {span.dc('Vs')}", "let drain = -i(vd)", "write sweep.raw v(s) drain"])
    table = run("source", corner, device.line(), settings, deck, ["sweep.raw"], cache)["sweep.raw"]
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
    deck = build_deck(f"towline.extract grid at {corner.name}", corner, device.line(),
                      ["Vd d 0 0", "Vg g 0 0", "Vs s 0 0", "Vb b 0 0"],
                      [f"dc {vgs_span.dc('Vg')} {vds_span.dc('Vd')}", "let drain = -i(vd)", "write grid.raw v(g) v(d) drain"])
    table = run("grid", corner, device.line(), settings, deck, ["grid.raw"], cache)["grid.raw"]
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
    deck = build_deck(f"towline.extract operating point at {corner.name}", corner, device.line(),
                      [f"Vd d 0 {vds:.15g} ac 0", f"Vg g 0 {vgs:.15g} ac 1", "Vs s 0 0 ac 0", "Vb b 0 0"], analysis)
    outputs = ["op.raw", "gate.raw", "drain.raw", "source.raw"]
    tables = run("op", corner, device.line(), settings, deck, outputs, cache)
    return small_signal_from_tables(tables, vgs, vds, f"operating point at {corner.name}")


# three-terminal grid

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
    deck = build_deck(f"towline.extract terminal grid at {corner.name}", corner, line,
                      ["Vd d 0 0", "Vg g 0 0", "Vs s 0 0", "Vb b 0 0"], analysis)
    tables = run("terminal", corner, line, settings, deck, outputs, cache)
    return grid3_from_tables([tables[output] for output in outputs], vgs_span, vds_span, vbs_span,
                             f"terminal grid at {corner.name}")


def terminal_grid(corner, device, vgs_span, vds_span, vbs_span, cache=CACHE):
    return terminal_grid_line(corner, device.line(), vgs_span, vds_span, vbs_span, cache)


# admittance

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


ADMITTANCE_SOURCES = {"gate": "vg", "drain": "vd", "source": "vs"}


def admittance_analysis(suffix=""):
    """Three .ac runs that drive gate, drain and source in turn, the gate's drive on at the start."""
    sources, analysis, previous = ADMITTANCE_SOURCES, [], None
    for driven in TERMINALS:
        if previous:
            analysis += [f"alter {sources[previous]} acmag=0", f"alter {sources[driven]} acmag=1"]
        analysis += [f"ac lin 1 {AC_HZ:g} {AC_HZ:g}"]
        analysis += [f"let into_{terminal} = -i({sources[terminal]})" for terminal in TERMINALS]
        analysis += [f"write {driven}{suffix}.raw " + " ".join(f"into_{terminal}" for terminal in TERMINALS)]
        previous = driven
    return analysis


def admittance(corner, device, vgs, vds, vbs, cache=CACHE):
    """The 3x3 admittance of one finger at AC_HZ, from three .ac runs that drive gate, drain and source in turn."""
    settings = {"vgs": vgs, "vds": vds, "vbs": vbs, "ac": AC_HZ}
    analysis = ["op", "write op.raw v(g) v(d) v(s) v(b)"] + admittance_analysis()
    deck = build_deck(f"towline.extract admittance at {corner.name}", corner, device.line(),
                      [f"Vd d 0 {vds:.15g} ac 0", f"Vg g 0 {vgs:.15g} ac 1", "Vs s 0 0 ac 0", f"Vb b 0 {vbs:.15g}"], analysis)
    outputs = ["op.raw", *(f"{terminal}.raw" for terminal in TERMINALS)]
    tables = run("admittance", corner, device.line(), settings, deck, outputs, cache)
    return admittance_from_tables(tables, vgs, vds, vbs, f"admittance at {corner.name}")


# gate column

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
    deck = build_deck(f"towline.extract gate column at {corner.name}", corner, device.line(),
                      [f"Vd d 0 {vds:.15g} ac 0", f"Vg g 0 {vgs:.15g} ac 1", "Vs s 0 0 ac 0", f"Vb b 0 {vbs:.15g}"], analysis)
    outputs = [f"{kind}{index}.raw" for index in range(len(voltages)) for kind in ("bias", "charge")]
    tables = run("charge", corner, device.line(), settings, deck, outputs, cache)
    return gate_column_from_tables(tables, voltages, vds, vbs, f"gate column at {corner.name}")


# drain noise

def drain_noise_from_tables(tables, voltages, vds, vbs, where="drain noise"):
    """Drain current noise in A^2/Hz at each gate voltage, from the bias and noise tables of each."""
    found = []
    for index, gate in enumerate(voltages):
        for output in (f"bias{index}.raw", f"noise{index}.raw"):
            if output not in tables:
                raise ExtractError(f"{where}: no {output}")
        _check_bias(tables[f"bias{index}.raw"], gate, vds, vbs, where)
        density = vector(tables[f"noise{index}.raw"], "onoise_spectrum", where)
        if density.size != 1 or np.iscomplexobj(density):
            raise ExtractError(f"{where}: noise{index}.raw holds {density.size} {density.dtype} points of "
                               f"onoise_spectrum, not one real point")
        value = float(density[0])
        if not math.isfinite(value) or value < 0:
            raise ExtractError(f"{where}: the noise density at V_GS {gate:.6g} V is {value!r}")
        found.append(value ** 2)
    return np.array(found)


def drain_noise(corner, device, vgs, vds, vbs, frequency=NOISE_HZ, cache=CACHE):
    """Short-circuit drain current noise of one finger in A^2/Hz at frequency, at one or more gate voltages.

    Every terminal sits on a voltage source, so the noise is the current through the drain source,
    which a CCVS of 1 ohm turns into the output voltage of ngspice's .noise.
    """
    single = np.ndim(vgs) == 0
    voltages = [float(vgs)] if single else [float(value) for value in vgs]
    if not voltages:
        raise ExtractError("drain noise: no gate voltages")
    if isinstance(frequency, bool) or not isinstance(frequency, (int, float)) or not 0 < frequency < math.inf:
        raise ExtractError(f"drain noise: {frequency!r} is not a positive frequency")
    settings = {"vgs": voltages, "vds": vds, "vbs": vbs, "frequency": frequency}

    # .noise needs an input source with an AC value, though only the output density is read
    analysis = []
    for index, gate in enumerate(voltages):
        analysis += [f"alter vg dc={gate:.15g}", "op", f"write bias{index}.raw v(g) v(d) v(s) v(b)",
                     f"noise v(sense) vg dec 1 {frequency:.12g} {frequency:.12g}", f"write noise{index}.raw onoise_spectrum"]
    deck = build_deck(f"towline.extract drain noise at {corner.name}", corner, device.line(),
                      [f"Vd d 0 {vds:.15g}", f"Vg g 0 {voltages[0]:.15g} ac 1", "Vs s 0 0", f"Vb b 0 {vbs:.15g}",
                       "Hsense sense 0 Vd 1"], analysis)
    outputs = [f"{kind}{index}.raw" for index in range(len(voltages)) for kind in ("bias", "noise")]
    tables = run("noise", corner, device.line(), settings, deck, outputs, cache)
    found = drain_noise_from_tables(tables, voltages, vds, vbs, f"drain noise at {corner.name}")
    return float(found[0]) if single else found
