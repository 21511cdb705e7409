"""Sizing of the LNA on the predictors: the main path for match and noise, then the aux path and output match."""

import argparse
import dataclasses
import functools
import math
import multiprocessing
import os
import re
import sys
import time
from pathlib import Path

import numpy as np
from scipy import optimize

from . import currents as biases
from . import design as designs
from . import extract, kit, linear, lumped, predict, spec, twoport, volterra
from .extract import tables

LIMITS = "signoff/lna.limits.toml"
SPEC = "specs/lna900.toml"
OUT = "build/optimise/design.toml"
TYPICAL = "tt"

# required margin of each row over its limit (review finding D5), in the row's unit
MARGINS = {"s11": 1.0, "s21": 1.0, "nf": 1.0, "idd": 0.3, "iip3": 2.0, "iip3_gain": 3.0, "iip3_mismatch": 2.0,
           "stability": 0.0}

# Least mu of the linear model over these frequencies. Its mu sat 0.02 to 0.035 under sign-off's on
# the first point and within 0.001 of it on the first sized point (ss_cold, 6 GHz), so the row takes
# no margin, and a shortfall counts in units of 0.02.
STABILITY_HZ = (0.5e9, 1e9, 2e9, 3e9, 4e9, 5e9, 6e9)
SCALES = {"stability": 0.02}

# Stability is figured at the chosen point but not searched on. Searched on, it bound every run and
# no point reached mu of 1 (best 0.985 with a margin of 0.02 and 0.961 without, at the cost of S11,
# NF and IIP3; doc/optimiser.md), so it needs a change to the circuit rather than to its sizes.
UNSEARCHED = ("stability",)

# The design's own rule: M_A's current density over the density where its g3 crosses zero, at every
# corner (review finding D1). At the crossing M_A's IM3 turns with V_DS and M_B has nothing to cancel.
DENSITY = "main_density"
DENSITY_MARGIN = 0.2
ROWS = tuple(MARGINS) + (DENSITY,)

# finger widths that the search may pick, each a table of its own at every corner
MAIN_WIDTHS_UM = (3.0, 5.0)
AUX_WIDTHS_UM = (5.0, 10.0)
LENGTH_UM = 0.15

# Parts that the search does not size, as the first point has them. The pin wiring is the mean of
# make wiring on the extracted lna of the first sized point (30 M_A and 66 M_B fingers), and a new
# layout moves it a little.
C_EX_UNIT_UM = 18.6
C_C_UNIT_UM = 22.0
FIXED = {
    "c_dec": designs.Capacitor(units=4, width_um=23.0, length_um=27.0),
    "r_ga": designs.Resistor(width_um=0.69, length_um=6.4),
    "r_gb": designs.Resistor(width_um=0.69, length_um=12.8),
}
C_BLOCK_PF = 100.0

# Noise as sign-off measures it: Magic puts each gate's node at the middle of its finger (R/4 of the
# poly, not the distributed R/12), and the RFIN route to C_EX was 8.6 ohm in the first point's
# extracted lna (python -m towline.linearcheck, doc/linear.md).
LAYOUT = {"channel": "extracted", "c_ex_ohm": 8.6}
MAIN_WIRING_OHM = 1.61
AUX_WIRING_OHM = 0.86

# the tables' drain and bulk voltages: V_X of a reference cascode finger at each corner
REFERENCE_FINGER = extract.Device(5.0, LENGTH_UM)
REFERENCE_DENSITY_A_PER_UM = 56e-6
MAIN_SOURCE_V = 0.014

# The counts are fixed, so a run always costs the same.
SEED = 1
POPULATION = 6
# processes that evaluate a generation; the result does not depend on the count
JOBS = min(4, len(os.sched_getaffinity(0)))
GENERATIONS = {"main": 12, "aux": 16, "joint": 6}

# the grids that the variables are rounded to, so that a rerun writes the same file
STEPS = {"main_ma": 0.01, "aux_ma": 0.005, "l_g_nh": 0.1, "l_a_nh": 0.1, "l_b_nh": 0.05, "l_d_nh": 0.1, "c_out_pf": 0.05}

# M_B's gate 3 sigma below or above its replica's, that is a threshold 3 sigma higher or lower
SHIFTS = {-1: "vth_plus_3sigma", 1: "vth_minus_3sigma"}

# aux currents of each candidate: a sweep over the search range, then a finer one around its best
AUX_POINTS = 16
REFINE_POINTS = 7
REFINE_SHARE = 0.03

# stands in for a figure that the models cannot give (no bias point, no intercept)
FAILED = -1e3


class OptimiseError(RuntimeError):
    pass


# the specification's rows

@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    limit: float
    sense: str
    corners: tuple
    margin: float

    @property
    def scale(self):
        """What a margin is counted in: the required margin, or the row's own scale where it has none."""
        return self.margin or SCALES[self.name]

    def slack(self, value):
        return value - self.limit if self.sense == "min" else self.limit - value

    def meets(self, value):
        return self.slack(value) >= 0

    def worst(self, by_corner):
        """(corner, figure) of the least slack."""
        return min(by_corner.items(), key=lambda pair: self.slack(pair[1]))


def rows(path=LIMITS):
    """The binding rows that the search holds, from the locked specification."""
    table = spec.load(path, "specification", OptimiseError)
    corners = tuple(entry["name"] for entry in table.get("corner", []))
    found = {}
    for entry in table.get("spec", []):
        name = entry.get("name")
        if name not in MARGINS or entry.get("stretch"):
            continue
        senses = [sense for sense in ("min", "max") if sense in entry]
        if len(senses) != 1:
            raise OptimiseError(f"{path}: row {name} needs exactly one of min and max")
        found[name] = Row(name, float(entry[senses[0]]), senses[0], tuple(entry.get("corners", corners)), MARGINS[name])
    if missing := [name for name in MARGINS if name not in found]:
        raise OptimiseError(f"{path}: no row {missing[0]}")
    found[DENSITY] = Row(DENSITY, 1.0, "min", corners, DENSITY_MARGIN)
    return found


def within_budget(table, chosen_spec):
    """The rows with the idd limit at the input's current budget where that is the lower."""
    idd = table["idd"]
    return dict(table, idd=dataclasses.replace(idd, limit=min(idd.limit, chosen_spec.current_budget_ma)))


# mismatch of M_B

@functools.lru_cache(maxsize=None)
def threshold_sigma_v(transistor, root=None):
    """Standard deviation of V_TH of a whole device from the kit's mismatch terms, fingers independent."""
    base = Path(root) if root else kit.root()
    combined = base / "libs.tech/combined/continuous"
    found = re.search(r"sw_mm_vth0_sky130_fd_pr__nfet_01v8\s*=\s*([-+0-9.eE]+)", (combined / "models_global.spice").read_text())
    text = (combined / "models_fet.spice").read_text()
    body = re.search(r"(?ms)^\.subckt\s+sky130_fd_pr__nfet_01v8\s.*?^\.ends", text)
    if not found or not body:
        raise OptimiseError("the kit has no V_TH mismatch term of nfet_01v8")
    shaped = re.search(r"delvto\s*=\s*\{swx_vth\*([^}]*)\}", body[0])
    if not shaped or not re.fullmatch(r"[-+*/().0-9 lw]+", shaped[1]):
        raise OptimiseError("the kit's delvto of nfet_01v8 is not the product that this reads")
    width, length = transistor.finger_width_um, transistor.length_um
    factor = eval(shaped[1], {"__builtins__": {}}, {"l": length, "w": width})
    finger = float(found[1]) / math.sqrt(length * width) * factor
    return finger / math.sqrt(transistor.fingers)


def shift_sigma_v(transistor, root=None):
    """V_TH mismatch of M_B against its replica, one finger of the same size."""
    finger = dataclasses.replace(transistor, fingers=1)
    return math.hypot(threshold_sigma_v(transistor, root), threshold_sigma_v(finger, root))


# candidates

@dataclasses.dataclass(frozen=True)
class Candidate:
    main_fingers: int
    main_width: int
    main_ma: float
    c_ex_units: int
    l_g_nh: float
    l_a_nh: float
    l_d_nh: float
    c_out_pf: float
    aux_fingers: int
    aux_width: int
    aux_ma: float
    l_b_nh: float
    c_c_units: int

    def rounded(self):
        values = dataclasses.asdict(self)
        for name, step in STEPS.items():
            values[name] = round(round(values[name] / step) * step, 6)
        return Candidate(**values)


# The study point of the predictor review (the first point with C_C of 8 units and M_B at 0.93 mA)
# joins the first population of each stage, and the seed of the stand-in's currents takes its M_B at
# 0.9 mA.
STUDY_POINT = Candidate(main_fingers=20, main_width=1, main_ma=4.2, c_ex_units=4, l_g_nh=9.3, l_a_nh=3.9, l_d_nh=20.0,
                        c_out_pf=1.5, aux_fingers=60, aux_width=1, aux_ma=0.93, l_b_nh=1.5, c_c_units=8)
SEED_AUX_MA = 0.9

MAIN = ("main_fingers", "main_width", "main_ma", "c_ex_units", "l_g_nh", "l_a_nh", "l_d_nh", "c_out_pf")
AUX = ("aux_fingers", "aux_width", "l_b_nh", "c_c_units", "l_d_nh", "c_out_pf")
INTEGERS = {"main_fingers", "main_width", "c_ex_units", "aux_fingers", "aux_width", "c_c_units"}


def bounds(chosen_spec):
    """Search range of each variable, within the input's largest inductance and capacitance."""
    largest_l, largest_c = chosen_spec.max_inductance_nh, chosen_spec.max_capacitance_pf
    most_fingers = math.floor(1 / designs.LVS_FINGER_SHARE)
    return {
        "main_fingers": (10, 40), "main_width": (0, len(MAIN_WIDTHS_UM) - 1), "main_ma": (2.5, 4.8),
        "c_ex_units": (1, 8), "l_g_nh": (1.0, largest_l - 0.5), "l_a_nh": (0.5, min(10.0, largest_l - 1.0)),
        "l_d_nh": (5.0, largest_l), "c_out_pf": (0.3, min(5.0, largest_c)),
        "aux_fingers": (20, most_fingers), "aux_width": (0, len(AUX_WIDTHS_UM) - 1), "aux_ma": (0.2, 1.6),
        "l_b_nh": (0.5, min(6.0, largest_l)), "c_c_units": (2, 16),
    }


def design_of(chosen_spec, candidate, path=""):
    """The design file's parts for one candidate; design.check raises where it breaks a rule."""
    main = designs.Transistor(candidate.main_fingers, MAIN_WIDTHS_UM[candidate.main_width], LENGTH_UM)
    aux = designs.Transistor(candidate.aux_fingers, AUX_WIDTHS_UM[candidate.aux_width], LENGTH_UM)
    return designs.check(designs.Design(
        spec=chosen_spec, main=main, cascode=main, aux=aux,
        c_ex=designs.Capacitor(candidate.c_ex_units, C_EX_UNIT_UM, C_EX_UNIT_UM),
        c_c=designs.Capacitor(candidate.c_c_units, C_C_UNIT_UM, C_C_UNIT_UM),
        board=designs.Board(l_g_nh=candidate.l_g_nh, l_a_nh=candidate.l_a_nh, l_b_nh=candidate.l_b_nh,
                            l_d_nh=candidate.l_d_nh, c_out_pf=candidate.c_out_pf, c_block_pf=C_BLOCK_PF),
        bias=designs.Bias(main_ma=candidate.main_ma, aux_ma=candidate.aux_ma, main_wiring_ohm=MAIN_WIRING_OHM,
                          aux_wiring_ohm=AUX_WIRING_OHM),
        path=path, **FIXED))


# device tables

class Devices:
    """Tables of every finger the search may pick, at every corner, built once and cached by extract."""

    def __init__(self, corners, frequency, cache=extract.CACHE):
        self.corners, self.frequency, self.cache = corners, frequency, cache
        self._tables, self._voltages = {}, {}

    def bias_voltages(self, corner):
        """(V_DS, V_BS) of the main and aux tables and of the cascode table at one corner."""
        if corner.name not in self._voltages:
            self._voltages[corner.name] = self._bias_voltages(corner)
        return self._voltages[corner.name]

    def _bias_voltages(self, corner):
        vx = extract.cascode_vx(corner, REFERENCE_FINGER, REFERENCE_DENSITY_A_PER_UM * REFERENCE_FINGER.finger_width_um,
                                corner.vdd, cache=self.cache)
        return {"main": (vx - MAIN_SOURCE_V, -MAIN_SOURCE_V), "aux": (vx, 0.0), "cascode": (corner.vdd - vx, -vx)}

    def table(self, corner, role, width_um):
        key = (corner.name, role, width_um)
        if key not in self._tables:
            device = extract.Device(width_um, LENGTH_UM)
            vds, vbs = self.bias_voltages(corner)[role]
            self._tables[key] = tables.table(corner, device, role, vds, vbs, self.frequency, cache=self.cache)
        return self._tables[key]

    def __len__(self):
        return len(self._tables)

    def build(self):
        """Every table, extract.PROCESSES at a time."""
        # every corner's voltages first, since the tables of one corner share its cascode sweep
        for corner in self.corners:
            self.bias_voltages(corner)
        jobs = [(corner, role, width) for corner in self.corners for role, widths in
                (("main", MAIN_WIDTHS_UM), ("cascode", MAIN_WIDTHS_UM), ("aux", AUX_WIDTHS_UM)) for width in widths]
        extract.across(jobs, lambda job: self.table(*job))


def values_of(table, gates, fingers):
    """predict.Values of a whole device from its finger table, over an array of gate voltages."""
    taylor, capacitance, noise = table.at(np.asarray(gates, float))
    taylor = {key: fingers * value for key, value in taylor.items() if sum(key) in (1, 2, 3)}
    linear_terms = {key: taylor.pop(key) for key in ((1, 0, 0), (0, 1, 0), (0, 0, 1))}
    return predict.Values(conductance=predict.linear_conductance(linear_terms), capacitance=fingers * capacitance,
                          taylor=taylor, charge=np.zeros(np.shape(capacitance)), noise=fingers * noise)


# evaluation

@dataclasses.dataclass
class Evaluation:
    """Figures of one candidate by row and corner, and what stopped the models if anything."""
    candidate: Candidate
    figures: dict
    problem: str = ""

    def margin(self, table):
        """Smallest margin over the rows, each in units of its required margin; 0 means just met."""
        if self.problem:
            return FAILED
        return float(np.min(margins(self.figures, table)))

    def binding(self, table, count=3):
        """The rows of least margin, with corner and figure."""
        found = []
        for name, by_corner in self.figures.items():
            row = table[name]
            corner, value = row.worst(by_corner)
            found.append(((row.slack(value) - row.margin) / row.scale, name, corner, value))
        return sorted(found)[:count]


def _normalised(figures, table):
    """Margin of every row and corner in units of its required margin, (rows and corners, points)."""
    found = [(table[name].slack(np.asarray(value, float)) - table[name].margin) / table[name].scale
             for name, by_corner in figures.items() for value in by_corner.values()]
    if not found:
        raise OptimiseError("no figures to take a margin from")
    return np.array(found)


def margins(figures, table):
    """Smallest margin of every row and corner, in units of the rows' required margins, per point."""
    return np.min(_normalised(figures, table), axis=0)


def leximin(figures, table):
    """The point whose margins, sorted from the least, are the largest in order (the first on a tie).

    The least margin alone leaves a tie wherever a row that the point does not move binds, such as
    stability over the aux current, and the next least then decides.
    """
    ordered = np.sort(_normalised(figures, table), axis=0)
    best = 0
    for index in range(1, ordered.shape[1]):
        difference = ordered[:, index] - ordered[:, best]
        moved = np.nonzero(np.abs(difference) > 1e-12)[0]
        if moved.size and difference[moved[0]] > 0:
            best = index
    return best


def _pick(values, index):
    """One point of batched predict.Values, kept as a batch of one."""
    return predict.Values(values.conductance[index:index + 1], values.capacitance[index:index + 1],
                          {key: value[index:index + 1] for key, value in values.taylor.items()},
                          values.charge[index:index + 1], values.noise[index:index + 1])


def supplies(chosen, currents):
    """The design's supply current at each aux current in mA, replicas and allowance included."""
    return np.array([dataclasses.replace(chosen, bias=dataclasses.replace(chosen.bias, aux_ma=float(current))).supply_ma()
                     for current in currents])


def aux_grid(low, high, count):
    return np.unique(np.round(np.geomspace(low, high, count) / STEPS["aux_ma"]) * STEPS["aux_ma"])


# the search that forked workers evaluate on
_SHARED = None


def _evaluate_shared(candidate):
    return _SHARED.evaluate(candidate)


class Search:
    """The predictors on one specification, with the corner currents of the bias."""

    def __init__(self, chosen_spec, limits=LIMITS, cache=extract.CACHE):
        self.spec = chosen_spec
        self.rows = within_budget(rows(limits), chosen_spec)
        self.corners = list(extract.corners(limits).values())
        self.devices = Devices(self.corners, chosen_spec.band_centre_mhz * 1e6, cache)
        self.cache = cache
        # corner currents over design currents, from the stand-in; one until it has run
        self.ratios = {corner.name: (1.0, 1.0, 1.0) for corner in self.corners}

    def take_currents(self, chosen, found):
        """Corner currents of the bias, as ratios to the design's, for the search."""
        self.close()
        supply = chosen.supply_ma()
        self.ratios = {name: (value.main_ma / chosen.bias.main_ma, value.aux_ma / chosen.bias.aux_ma,
                              value.idd_ma / supply) for name, value in found.items()}

    def evaluate(self, candidate):
        """The candidate at the aux current of its largest smallest margin, from a sweep and a finer one."""
        low, high = bounds(self.spec)["aux_ma"]
        try:
            design_of(self.spec, dataclasses.replace(candidate, aux_ma=low))
        except designs.DesignError as error:
            return Evaluation(candidate, {}, f"design: {error}")
        try:
            best, figures = self._best(candidate, aux_grid(low, high, AUX_POINTS))
            step = STEPS["aux_ma"] * max(1, round(best * REFINE_SHARE / STEPS["aux_ma"]))
            fine = best + step * np.arange(-(REFINE_POINTS // 2), REFINE_POINTS // 2 + 1)
            best, figures = self._best(candidate, np.round(fine[(fine >= low) & (fine <= high)] / STEPS["aux_ma"]) * STEPS["aux_ma"])
        except (extract.ExtractError, predict.PredictError, volterra.VolterraError, linear.LinearError, OptimiseError,
                ValueError) as error:
            return Evaluation(candidate, {}, str(error))
        return Evaluation(dataclasses.replace(candidate, aux_ma=round(float(best), 6)), figures)

    def evaluate_all(self, candidates, jobs=None):
        """Each candidate's evaluation, in order, by forked workers that share this search."""
        jobs = min(JOBS if jobs is None else jobs, len(candidates))
        if jobs <= 1:
            return [self.evaluate(candidate) for candidate in candidates]
        return self._workers(jobs).map(_evaluate_shared, candidates, chunksize=1)

    def _workers(self, jobs):
        # The workers are kept, because each one's first evaluation sets up the models (sympy's
        # lambdify among it) for seconds. They hold the search as it was at the fork, so a change
        # of currents closes them.
        if getattr(self, "_pool", None) is None or self._pool_jobs != jobs:
            self.close()
            global _SHARED
            _SHARED = self
            try:
                self._pool = multiprocessing.get_context("fork").Pool(jobs)
            finally:
                _SHARED = None
            self._pool_jobs = jobs
        return self._pool

    def close(self):
        if getattr(self, "_pool", None) is not None:
            self._pool.terminate()
            self._pool.join()
        self._pool = None

    def _best(self, candidate, currents):
        """The aux current of the largest smallest margin among currents within the budget, and its figures."""
        chosen = design_of(self.spec, dataclasses.replace(candidate, aux_ma=float(currents[0])))
        currents = np.asarray(currents, float)[supplies(chosen, currents) <= self.spec.current_budget_ma]
        if currents.size == 0:
            raise OptimiseError("no aux current of the sweep fits the budget")
        figures = self.sweep(chosen, currents)
        index = leximin(figures, self.rows)
        return currents[index], {name: {where: float(value[index]) for where, value in by_corner.items()}
                                 for name, by_corner in figures.items()}

    def sweep(self, chosen, currents):
        """Figures of every searched row over aux currents in mA, arrays by row and corner."""
        count = len(currents)
        figures = {name: {} for name in ROWS if name not in UNSEARCHED}
        circuits, places = [], []
        for corner in self.corners:
            main_ratio, aux_ratio, supply_ratio = self.ratios[corner.name]
            main_a = chosen.bias.main_ma * 1e-3 * main_ratio
            aux_a = np.asarray(currents) * 1e-3 * aux_ratio
            width_main, width_aux = chosen.main.finger_width_um, chosen.aux.finger_width_um
            main_table = self.devices.table(corner, "main", width_main)
            cascode_table = self.devices.table(corner, "cascode", width_main)
            aux_table = self.devices.table(corner, "aux", width_aux)
            main_vgs = main_table.gate_for(main_a / chosen.main.fingers)
            aux_vgs = aux_table.gate_for(aux_a / chosen.aux.fingers)
            cascode_vgs = cascode_table.gate_for((main_a + aux_a) / chosen.cascode.fingers)
            values = {"main": values_of(main_table, np.full(count, main_vgs), chosen.main.fingers),
                      "cascode": values_of(cascode_table, cascode_vgs, chosen.cascode.fingers),
                      "aux": values_of(aux_table, aux_vgs, chosen.aux.fingers)}
            predictor = predict.Predictor(chosen, corner, wiring=True, cache=self.cache)

            found = linear.figures(predictor, values, layout=True, **LAYOUT)
            figures["s11"][corner.name] = np.broadcast_to(found.s11_db, (count,))
            figures["s21"][corner.name] = np.broadcast_to(found.s21_db, (count,))
            figures["nf"][corner.name] = np.broadcast_to(found.nf_db, (count,))
            figures["idd"][corner.name] = supplies(chosen, currents) * supply_ratio

            crossing = main_table.crossing()
            figures[DENSITY][corner.name] = np.full(count, main_a / chosen.main.fingers / crossing)

            circuits += predictor.circuits(values)
            places.append(("iip3", corner.name, count))
            if corner.name != TYPICAL:
                continue
            off = values_of(aux_table, [aux_table.vgs[0]], chosen.aux.fingers)
            alone = values_of(cascode_table, [cascode_table.gate_for(main_a / chosen.cascode.fingers)], chosen.cascode.fingers)
            circuits += predictor.circuits({"main": _pick(values["main"], 0), "cascode": alone, "aux": off}, sb_open=True)
            places.append(("removed", corner.name, 1))
            shift = 3 * shift_sigma_v(chosen.aux)
            for sign in (-1, 1):
                shifted = dict(values, aux=values_of(aux_table, aux_vgs + sign * shift, chosen.aux.fingers))
                circuits += predictor.circuits(shifted)
                places.append(("iip3_mismatch", f"{corner.name}_{SHIFTS[sign]}", count))

        lower = np.minimum(*volterra.both_iip3_dbm(circuits, *self.spec.tones_hz))
        at, removed = 0, None
        for name, where, size in places:
            part = np.asarray(lower[at:at + size], float)
            at += size
            if name == "removed":
                removed = float(part[0])
            else:
                figures[name][where] = part
        figures["iip3_gain"][TYPICAL] = figures["iip3"][TYPICAL] - removed
        return figures


# search

def _vector_to_candidate(vector, names, base):
    values = dataclasses.asdict(base) if base else {}
    for name, value in zip(names, vector):
        values[name] = int(round(value)) if name in INTEGERS else float(value)
    return Candidate(**values).rounded()


def stage(search, base, names, stage_name, generations, log, start_point=None):
    """Differential evolution over the named variables, the others held at base; the best evaluation.

    start_point, a candidate, joins the first population.
    """
    limits = bounds(search.spec)
    box = [limits[name] for name in names]
    integrality = [name in INTEGERS for name in names]
    seen = {}
    scored = []

    def score(vectors):
        candidates = [_vector_to_candidate(vector, names, base) for vector in np.asarray(vectors).T]
        scored.append(len(candidates))
        fresh = list(dict.fromkeys(candidate for candidate in candidates if candidate not in seen))
        seen.update(zip(fresh, search.evaluate_all(fresh)))
        return np.array([-seen[candidate].margin(search.rows) for candidate in candidates])

    start = time.monotonic()
    x0 = None if start_point is None else [getattr(start_point, name) for name in names]
    found = optimize.differential_evolution(score, box, integrality=integrality, seed=SEED, popsize=POPULATION,
                                            maxiter=generations, tol=0, atol=0, polish=False, init="latinhypercube",
                                            updating="deferred", vectorized=True, x0=x0)
    best = seen[_vector_to_candidate(found.x, names, base)]
    log(f"stage {stage_name}: {len(seen)} candidates in {sum(scored)} evaluations, {time.monotonic() - start:.1f} s; "
        f"smallest margin {best.margin(search.rows):+.3f} at aux {best.candidate.aux_ma:g} mA")
    return best


def least_current(chosen_spec):
    """Supply current of the least currents of the search, replicas and bias allowance included."""
    limits = bounds(chosen_spec)
    main, aux = limits["main_ma"][0], limits["aux_ma"][0]
    most_main, most_aux = limits["main_fingers"][1], limits["aux_fingers"][1]
    return main + aux + main / most_main + aux / most_aux + designs.BIAS_BLOCK_ALLOWANCE_MA


def seed_candidate(chosen_spec):
    """Middle of the search range with the study point's M_B: the stand-in's currents are run on it."""
    middle = {name: (low + high) / 2 for name, (low, high) in bounds(chosen_spec).items()}
    middle.update({name: getattr(STUDY_POINT, name) for name in ("aux_fingers", "aux_width", "l_b_nh", "c_c_units")},
                  aux_ma=SEED_AUX_MA)
    names = [field.name for field in dataclasses.fields(Candidate)]
    return _vector_to_candidate([middle[name] for name in names], names, None)


def run(chosen_spec, limits=LIMITS, cache=extract.CACHE, log=print, folder=biases.FOLDER):
    """The sized candidate's evaluation, its search and its corner currents; OptimiseError where none fits."""
    needed = least_current(chosen_spec)
    if needed > chosen_spec.current_budget_ma:
        raise OptimiseError(f"infeasible: the least currents of the search need {needed:.3g} mA with the replicas and "
                            f"the {designs.BIAS_BLOCK_ALLOWANCE_MA:g} mA bias allowance, over the budget of "
                            f"{chosen_spec.current_budget_ma:g} mA")
    search = Search(chosen_spec, limits, cache)
    start = time.monotonic()
    search.devices.build()
    log(f"tables of {len(search.devices)} fingers in {time.monotonic() - start:.1f} s")

    # the stand-in's corner currents, as ratios to the design's, from the seed
    base = seed_candidate(chosen_spec)
    seed = design_of(chosen_spec, base)
    search.take_currents(seed, biases.at_corners(seed, search.corners, folder=folder / "seed"))

    try:
        main = stage(search, base, MAIN, "main", GENERATIONS["main"], log, STUDY_POINT)
        start = dataclasses.replace(STUDY_POINT, l_d_nh=main.candidate.l_d_nh, c_out_pf=main.candidate.c_out_pf)
        aux = stage(search, main.candidate, AUX, "aux", GENERATIONS["aux"], log, start)
        # every variable together, from the aux stage's best, since a row of the main path can bind there
        best = stage(search, aux.candidate, MAIN + AUX[:-2], "joint", GENERATIONS["joint"], log, aux.candidate)
    finally:
        search.close()
    if best.problem:
        raise OptimiseError(f"infeasible: no candidate has figures ({best.problem})")
    chosen = design_of(chosen_spec, best.candidate)
    found = biases.at_corners(chosen, search.corners, folder=folder / "chosen")
    log(f"stand-in currents of the chosen point: idd {min(value.idd_ma for value in found.values()):.3f} to "
        f"{max(value.idd_ma for value in found.values()):.3f} mA")
    return search, best, found


# the chosen point on the full predictors

def confirm(search, chosen, found):
    """Figures of the chosen design from the predictors at its own biases, with the corner currents found."""
    figures = {name: {} for name in ROWS}
    shift = 3 * shift_sigma_v(chosen.aux)
    for corner in search.corners:
        currents = found[corner.name]
        predictor = predict.Predictor(chosen, corner, wiring=True, cache=search.cache)
        bias = predictor.bias_for(currents.main_ma * 1e-3, currents.aux_ma * 1e-3)
        values = predictor.values_at(bias)
        linear_figures = linear.figures(predictor, values, layout=True, **LAYOUT)
        figures["s11"][corner.name] = linear_figures.s11_db
        figures["s21"][corner.name] = linear_figures.s21_db
        figures["nf"][corner.name] = linear_figures.nf_db
        figures["stability"][corner.name] = float(np.min(twoport.mu(linear.s_parameters(
            predictor, values, STABILITY_HZ, layout=True, **LAYOUT))))
        figures["idd"][corner.name] = currents.idd_ma
        crossing = search.devices.table(corner, "main", chosen.main.finger_width_um).crossing()
        figures[DENSITY][corner.name] = bias.main_a / chosen.main.fingers / crossing
        lower = lambda circuit: float(min(volterra.both_iip3_dbm(circuit, *chosen.spec.tones_hz)))
        figures["iip3"][corner.name] = lower(predictor.circuits(values))
        if corner.name != TYPICAL:
            continue
        removed = dataclasses.replace(bias, sb_open=True, aux_a=0.0)
        figures["iip3_gain"][corner.name] = figures["iip3"][corner.name] - lower(
            predictor.circuits(predictor.values_at(removed), sb_open=True))
        # a threshold higher by dV is the gate lower by dV, the replica holding VBA
        for sign in (-1, 1):
            shifted = predictor.bias(bias.vbm, bias.vba + sign * shift)
            figures["iip3_mismatch"][f"{corner.name}_{SHIFTS[sign]}"] = lower(predictor.circuits(predictor.values_at(shifted)))
    return Evaluation(None, figures)


# the design file

def _number(value):
    return f"{value:.6g}" if isinstance(value, float) else str(value)


def text_of(chosen, evaluation, table, command):
    """The design file of the chosen point, with its predicted figures and margins."""
    main, aux, board, bias = chosen.main, chosen.aux, chosen.board, chosen.bias
    lines = [f"# Design point of {chosen.spec.path}, written by {command}; do not edit.",
             "# The predicted figures are the Volterra model's IIP3 and the linear model's S11, S21 and NF with",
             "# the layout's gate and pin wiring. The corner currents are those of the benches' bias stand-in,",
             "# since lna_bias is not built yet.",
             f'spec = "{chosen.spec.path}"', ""]

    def section(name, pairs):
        lines.append(f"[{name}]")
        lines.extend(f"{key} = {_number(value)}" for key, value in pairs)
        lines.append("")

    for name, device in (("main", main), ("cascode", chosen.cascode), ("aux", aux)):
        section(name, [("fingers", device.fingers), ("finger_width_um", device.finger_width_um), ("length_um", device.length_um)])
    for name in ("c_ex", "c_c", "c_dec"):
        part = getattr(chosen, name)
        section(name, [("units", part.units), ("width_um", part.width_um), ("length_um", part.length_um)])
    for name in ("r_ga", "r_gb"):
        part = getattr(chosen, name)
        section(name, [("width_um", part.width_um), ("length_um", part.length_um)])
    section("board", [(field.name, getattr(board, field.name)) for field in dataclasses.fields(board)])
    section("bias", [(field.name, getattr(bias, field.name)) for field in dataclasses.fields(bias)])

    # predicted figures, each row's worst corner and its margin over the required one
    lines.append("[predicted]")
    for name in ROWS:
        for where, value in evaluation.figures[name].items():
            lines.append(f"{name}.{where} = {value:.4f}")
    lines.append("")
    lines.append("[margin]")
    for name in ROWS:
        row = table[name]
        where, value = row.worst(evaluation.figures[name])
        lines.append(f'{name} = {{ corner = "{where}", figure = {value:.4f}, limit = {row.limit:g}, '
                     f'required = {row.margin:g}, margin = {row.slack(value) - row.margin:.4f} }}')
    lines.append("")
    return "\n".join(lines)


def report(evaluation, table):
    lines = [f"{'row':14} {'worst corner':16} {'figure':>9} {'limit':>7} {'margin':>8} {'required':>8}  met"]
    for name in ROWS:
        row = table[name]
        where, value = row.worst(evaluation.figures[name])
        slack = row.slack(value)
        verdict = "yes" if slack >= row.margin else ("row only" if slack >= 0 else "no")
        lines.append(f"{name:14} {where:16} {value:9.3f} {row.limit:7g} {slack - row.margin:+8.3f} {row.margin:8g}  {verdict}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m towline.optimise")
    parser.add_argument("spec", nargs="?", default=SPEC)
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--folder", type=Path, default=biases.FOLDER, help="run folder of the stand-in's op runs")
    args = parser.parse_args(argv)
    out = Path(args.out)
    command = f"python -m towline.optimise {args.spec}"
    try:
        chosen_spec = spec.read(args.spec)
        search, evaluation, found = run(chosen_spec, args.limits, folder=args.folder)
        chosen = design_of(chosen_spec, evaluation.candidate, str(out))
        confirmed = confirm(search, chosen, found)
    except (OptimiseError, spec.SpecError, designs.DesignError, extract.ExtractError, predict.PredictError,
            biases.CurrentsError, linear.LinearError, volterra.VolterraError) as error:
        print(f"error: {error}; no design file written", file=sys.stderr)
        return 1

    table = search.rows
    print(report(confirmed, table))
    print("the search's tables against the predictors at the chosen point, worst corner of each row:")
    for name in ROWS:
        where, value = table[name].worst(confirmed.figures[name])
        searched = evaluation.figures.get(name, {}).get(where)
        print(f"  {name:14} {where:20} tables {'not searched' if searched is None else f'{searched:9.3f}':>12}  "
              f"predictors {value:9.3f}")
    short = [name for name in ROWS if any(not table[name].meets(value) for value in confirmed.figures[name].values())]
    if short:
        print(f"no point of the search meets every row; the chosen point misses the limit of {', '.join(short)}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text_of(chosen, confirmed, table, command))
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
