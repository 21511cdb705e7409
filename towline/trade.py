"""NF against cancellation gain at tt over the input Q and the aux current, drawn for the documents."""

import argparse
import csv
import dataclasses
import math
import re
import shlex
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
from scipy import optimize

from . import design as designs
from . import extract, kit, linear, optimise, predict, spec, volterra, wnl

OUT = "doc/trade.svg"
CORNER = optimise.TYPICAL

# input Q through C_EX, and the aux currents of each curve
C_EX_UNITS = (2, 4, 6, 8)
AUX_POINTS = 8

# L_A about the least-S11 match, each with L_G retuned; L_A sets the drive at SA, so it joins the best point
L_A_FACTORS = (0.6, 0.8, 1.0, 1.25, 1.6)
L_G_SPAN_NH = 3.0

# L_B and C_C: a grid, then L_B on the optimiser's step around each current's best. C_C starts at one
# unit, below the search's two, because at low input Q the largest gain lies there.
L_B_STEP_NH = 0.5
REFINE_SPAN_NH = 0.5
C_C_UNITS = (1, 2, 3, 4, 5, 6, 8, 10, 12, 14, 16)
C_C_LEAST_UNITS = C_C_UNITS[0]

# least-S11 L_G and L_A on the optimiser's grid; the counts are fixed so a run always costs the same
MATCH_SEED = 1
MATCH_POPULATION = 8
MATCH_GENERATIONS = 20
UNMATCHED_DB = 100.0

FIELDS = ("c_ex_units", "c_ex_pf", "input_q", "l_g_nh", "l_a_nh", "aux_ma", "l_b_nh", "c_c_units",
          "s11_db", "s21_db", "nf_db", "iip3_dbm", "gain_db", "gain_3sigma_db", "edge")


class TradeError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Point:
    """One point of the trade at tt.

    gain_3sigma_db is the lower gain with M_B's threshold 3 sigma off its replica's, and edge names
    L_G, L_A, L_B or C_C where it sits on an end of its range.
    """
    c_ex_units: int
    c_ex_pf: float
    input_q: float
    l_g_nh: float
    l_a_nh: float
    aux_ma: float
    l_b_nh: float
    c_c_units: int
    s11_db: float
    s21_db: float
    nf_db: float
    iip3_dbm: float
    gain_db: float
    gain_3sigma_db: float
    edge: str = ""


# input Q

def input_q(c_gs_f, c_ex_f, z_in_ohm, source_ohm, frequency_hz):
    """Reactance of C_GS + C_EX over the input loop's series R, the source's and the real part into RFIN's port."""
    loop = source_ohm + np.real(z_in_ohm)
    if np.any(loop <= 0) or np.any(np.asarray(c_gs_f) + c_ex_f <= 0):
        raise TradeError("the input loop has no positive series R or capacitance")
    return 1 / (2 * math.pi * frequency_hz * (np.asarray(c_gs_f) + c_ex_f) * loop)


def impedance_of(s11, reference_ohm):
    return reference_ohm * (1 + s11) / (1 - s11)


# the design

def read(path):
    """The design and the command that wrote it, or an empty string for a file that names none."""
    chosen = designs.read(path)
    first = Path(path).read_text().splitlines()[0]
    found = re.match(r"#.*written by (.+?);", first)
    return chosen, found[1] if found else ""


def varied(chosen, c_ex_units=None, l_g_nh=None, l_a_nh=None, l_b_nh=None, c_c_units=None, aux_ma=None):
    """The design with the named parts changed; design.check raises where it breaks a rule."""
    board = chosen.board
    changed = dataclasses.replace(
        chosen,
        c_ex=dataclasses.replace(chosen.c_ex, units=chosen.c_ex.units if c_ex_units is None else int(c_ex_units)),
        c_c=dataclasses.replace(chosen.c_c, units=chosen.c_c.units if c_c_units is None else int(c_c_units)),
        board=dataclasses.replace(board, l_g_nh=board.l_g_nh if l_g_nh is None else float(l_g_nh),
                                  l_a_nh=board.l_a_nh if l_a_nh is None else float(l_a_nh),
                                  l_b_nh=board.l_b_nh if l_b_nh is None else float(l_b_nh)),
        bias=dataclasses.replace(chosen.bias, aux_ma=chosen.bias.aux_ma if aux_ma is None else float(aux_ma)))
    return designs.check(changed)


# the models at tt

def typical_search(chosen, limits=optimise.LIMITS, cache=extract.CACHE):
    search = optimise.Search(chosen.spec, limits, cache)
    search.corners = [corner for corner in search.corners if corner.name == CORNER]
    if not search.corners:
        raise TradeError(f"{limits}: no corner {CORNER}")
    return search


def linear_values(search, chosen):
    """The predictor and the device values at tt at the design currents, as Search.sweep builds them."""
    corner = search.corners[0]
    main_a, aux_a = chosen.bias.main_ma * 1e-3, chosen.bias.aux_ma * 1e-3
    main_table = search.devices.table(corner, "main", chosen.main.finger_width_um)
    cascode_table = search.devices.table(corner, "cascode", chosen.main.finger_width_um)
    aux_table = search.devices.table(corner, "aux", chosen.aux.finger_width_um)
    values = {"main": optimise.values_of(main_table, [main_table.gate_for(main_a / chosen.main.fingers)], chosen.main.fingers),
              "cascode": optimise.values_of(cascode_table, [cascode_table.gate_for((main_a + aux_a) / chosen.cascode.fingers)],
                                            chosen.cascode.fingers),
              "aux": optimise.values_of(aux_table, [aux_table.gate_for(aux_a / chosen.aux.fingers)], chosen.aux.fingers)}
    return predict.Predictor(chosen, corner, wiring=True, cache=search.cache), values


def reflection(search, chosen):
    """Complex S11 at tt, the predictor and the values."""
    predictor, values = linear_values(search, chosen)
    network = linear.network(predictor, values, layout=True, **optimise.LAYOUT)
    voltages, _ = wnl.responses(network, chosen.spec.band_centre_mhz * 1e6)
    return complex(2 * voltages[0, wnl.NODES.index("p1")] - 1), predictor, values


def quality(search, chosen):
    """Input Q of the design at tt, from its own C_GS, C_EX and input impedance."""
    s11, predictor, values = reflection(search, chosen)
    c_gs = -float(np.asarray(values["main"].capacitance)[0, 0, 2])
    found = input_q(c_gs, predictor.values["cex"], impedance_of(s11, chosen.spec.source_ohm), chosen.spec.source_ohm,
                    chosen.spec.band_centre_mhz * 1e6)
    return float(found)


def reflected_db(search, chosen):
    return 20 * math.log10(abs(reflection(search, chosen)[0]))


def _on_step(value, name="l_g_nh"):
    step = optimise.STEPS[name]
    return round(round(value / step) * step, 6)


def match(search, chosen):
    """The design with L_G and L_A of the least S11 at tt, from a bounded search with a fixed seed."""
    limits = optimise.bounds(chosen.spec)

    def score(vector):
        try:
            candidate = varied(chosen, l_g_nh=_on_step(vector[0]), l_a_nh=_on_step(vector[1]))
        except designs.DesignError:
            return UNMATCHED_DB
        return reflected_db(search, candidate)

    found = optimize.differential_evolution(score, [limits["l_g_nh"], limits["l_a_nh"]], seed=MATCH_SEED,
                                            popsize=MATCH_POPULATION, maxiter=MATCH_GENERATIONS, tol=0, atol=0,
                                            polish=False, init="latinhypercube", updating="deferred", workers=1)
    if found.fun >= UNMATCHED_DB:
        raise TradeError(f"C_EX of {chosen.c_ex.units} units: no L_G and L_A within the largest inductance")
    return varied(chosen, l_g_nh=_on_step(found.x[0]), l_a_nh=_on_step(found.x[1]))


def family(search, matched):
    """Designs over L_A around the least-S11 one, L_G retuned for each, that meet S11 with its required margin.

    L_G is searched on its grid around the value that keeps L_G + L_A, so that the input stays resonant.
    """
    limits = optimise.bounds(matched.spec)
    row = search.rows["s11"]
    threshold = row.limit - row.margin
    total = matched.board.l_g_nh + matched.board.l_a_nh
    found = {}
    for factor in L_A_FACTORS:
        l_a = _on_step(matched.board.l_a_nh * factor)
        if not limits["l_a_nh"][0] <= l_a <= limits["l_a_nh"][1] or l_a in found:
            continue
        tried = []
        for offset in np.arange(-L_G_SPAN_NH, L_G_SPAN_NH + optimise.STEPS["l_g_nh"] / 2, optimise.STEPS["l_g_nh"]):
            l_g = _on_step(total - l_a + offset)
            if not limits["l_g_nh"][0] <= l_g <= limits["l_g_nh"][1]:
                continue
            try:
                candidate = varied(matched, l_g_nh=l_g, l_a_nh=l_a)
            except designs.DesignError:
                continue
            tried.append((reflected_db(search, candidate), l_g, candidate))
        if tried:
            least, _, candidate = min(tried, key=lambda entry: entry[:2])
            if least <= threshold:
                found[l_a] = candidate
    if not found:
        raise TradeError(f"C_EX of {matched.c_ex.units} units: no L_A meets S11 of {threshold:g} dB at {CORNER}")
    return [found[key] for key in sorted(found)]


# the trade

def best(points):
    """The point of the largest gain, the lower NF between equal gains."""
    if not points:
        raise TradeError("no point to pick from")
    return max(points, key=lambda point: (point.gain_db, -point.nf_db))


def currents_of(chosen, count=AUX_POINTS):
    """Aux currents across the search's range that fit the budget with the design's main path."""
    low, high = optimise.bounds(chosen.spec)["aux_ma"]
    found = []
    for current in np.linspace(low, high, count):
        current = _on_step(current, "aux_ma")
        try:
            varied(chosen, aux_ma=current)
        except designs.DesignError:
            continue
        found.append(current)
    if not found:
        raise TradeError("no aux current of the search's range fits the budget")
    return found


def points_of(search, matched, q, currents, l_b_nh, c_c_units, unmatched=False):
    """Points at every aux current for one L_B and C_C; those short of S11's required margin are left out unless asked."""
    candidate = varied(matched, l_b_nh=l_b_nh, c_c_units=c_c_units)
    figures = search.sweep(candidate, np.asarray(currents, float))
    removed = figures["iip3"][CORNER] - figures["iip3_gain"][CORNER]
    shifted = np.min([value for value in figures["iip3_mismatch"].values()], axis=0)
    row = search.rows["s11"]
    limits = optimise.bounds(matched.spec)
    ends = {"l_g_nh": (limits["l_g_nh"], matched.board.l_g_nh), "l_a_nh": (limits["l_a_nh"], matched.board.l_a_nh),
            "l_b_nh": (limits["l_b_nh"], l_b_nh), "c_c_units": ((C_C_LEAST_UNITS, limits["c_c_units"][1]), c_c_units)}
    edges = [f"{name} {end}" for name, (span, value) in ends.items() for end, limit in zip(("low", "high"), span)
             if abs(value - limit) < 1e-9]
    found = []
    for index, current in enumerate(currents):
        take = lambda name: float(figures[name][CORNER][index])
        if take("s11") > row.limit - row.margin and not unmatched:
            continue
        found.append(Point(c_ex_units=matched.c_ex.units, c_ex_pf=matched.c_ex.value_pf(), input_q=q,
                           l_g_nh=matched.board.l_g_nh, l_a_nh=matched.board.l_a_nh, aux_ma=float(current),
                           l_b_nh=float(l_b_nh), c_c_units=int(c_c_units), s11_db=take("s11"), s21_db=take("s21"),
                           nf_db=take("nf"), iip3_dbm=take("iip3"), gain_db=take("iip3_gain"),
                           gain_3sigma_db=float(shifted[index] - removed[index]), edge=" ".join(edges)))
    return found


def curve(search, matched, currents, log=print):
    """The best point at each aux current over L_A, L_B and C_C, for one C_EX at its least-S11 match."""
    limits = optimise.bounds(matched.spec)
    q = quality(search, matched)
    designs_by_l_a = {candidate.board.l_a_nh: candidate for candidate in family(search, matched)}
    low, high = limits["l_b_nh"]
    inductances = np.round(np.arange(low, high + L_B_STEP_NH / 2, L_B_STEP_NH), 6)
    by_current = {current: [] for current in currents}

    def add(candidate, inductance, units):
        for point in points_of(search, candidate, q, currents, inductance, units):
            by_current[point.aux_ma].append(point)

    for candidate in designs_by_l_a.values():
        for units in C_C_UNITS:
            for inductance in inductances:
                add(candidate, inductance, units)

    # L_B on its fine step around each current's best, one sweep of every current a value
    first = [best(found) for found in by_current.values() if found]
    fine = optimise.STEPS["l_b_nh"]
    offsets = np.arange(-REFINE_SPAN_NH, REFINE_SPAN_NH + fine / 2, fine)
    for l_a, units in sorted({(point.l_a_nh, point.c_c_units) for point in first}):
        nearby = {_on_step(point.l_b_nh + offset, "l_b_nh") for point in first
                  if (point.l_a_nh, point.c_c_units) == (l_a, units) for offset in offsets}
        for inductance in sorted(value for value in nearby - set(inductances) if low <= value <= high):
            add(designs_by_l_a[l_a], inductance, units)

    if missed := [current for current in currents if not by_current[current]]:
        log(f"  C_EX {matched.c_ex.units} units: no point meets S11 at {', '.join(f'{value:g}' for value in missed)} mA")
    return [best(by_current[current]) for current in currents if by_current[current]], len(designs_by_l_a)


def run(chosen, c_ex_units=C_EX_UNITS, currents=None, limits=optimise.LIMITS, cache=extract.CACHE, log=print):
    """Every point of the trade, and the design's own point on the same models."""
    search = typical_search(chosen, limits, cache)
    currents = currents_of(chosen) if currents is None else list(currents)
    points = []
    for units in c_ex_units:
        start = time.monotonic()
        matched = match(search, varied(chosen, c_ex_units=units))
        found, count = curve(search, matched, currents, log)
        points += found
        if found:
            log(f"C_EX {units} units: least S11 at L_G {matched.board.l_g_nh:g} nH and L_A {matched.board.l_a_nh:g} nH, "
                f"Q {found[0].input_q:.2f}, {count} L_A matched; NF {min(p.nf_db for p in found):.2f} to "
                f"{max(p.nf_db for p in found):.2f} dB, gain {min(p.gain_db for p in found):.2f} to "
                f"{max(p.gain_db for p in found):.2f} dB; {time.monotonic() - start:.1f} s")
    own = points_of(search, chosen, quality(search, chosen), [chosen.bias.aux_ma], chosen.board.l_b_nh, chosen.c_c.units,
                    unmatched=True)
    return points, own[0]


# outputs

@dataclasses.dataclass(frozen=True)
class Mark:
    nf_db: float
    gain_db: float
    label: str
    gain_3sigma_db: float = None


def commit():
    """The commit of the sources, and whether they differ from it."""
    root = Path(__file__).parents[1]
    git = lambda *words: subprocess.run(["git", *words], cwd=root, capture_output=True, text=True, check=True).stdout.strip()
    try:
        head = git("rev-parse", "--short", "HEAD")
        changed = git("status", "--porcelain", "--", "towline", "Makefile", "pyproject.toml")
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {head}" + (" with uncommitted changes" if changed else "")


def _made(writer):
    return f"written by {writer}" if writer else "no generator named"


def marks_of(chosen, writer, own, extracted):
    """The design file's point as its generator predicted it and as this run's models give it, and the extracted check."""
    name = chosen.path
    made = _made(writer)
    found = []
    predicted = chosen.predicted.get("predicted", {})
    try:
        nf, gain, iip3 = (float(predicted[row][CORNER]) for row in ("nf", "iip3_gain", "iip3"))
        shifted = min(float(value) for key, value in predicted["iip3_mismatch"].items() if key.startswith(CORNER))
    except (KeyError, TypeError, ValueError, AttributeError):
        pass
    else:
        found.append(Mark(nf, gain, f"{name} as predicted there ({made}, stand-in currents)", shifted - (iip3 - gain)))
    found.append(Mark(own.nf_db, own.gain_db, f"{name} on this run's models ({made}, design currents)", own.gain_3sigma_db))
    if extracted:
        found.append(Mark(*extracted))
    return found


def draw(points, marks, limits, out, generator):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    pyplot.rcParams.update({"svg.fonttype": "none", "svg.hashsalt": "towline.trade", "font.size": 9})
    figure, panels = pyplot.subplots(1, 2, figsize=(11, 6.2), sharey=True)
    for axes, shifted in zip(panels, (False, True)):
        gain = (lambda item: item.gain_3sigma_db) if shifted else (lambda item: item.gain_db)
        for units in sorted({point.c_ex_units for point in points}):
            found = sorted((point for point in points if point.c_ex_units == units), key=lambda point: point.aux_ma)
            label = f"C_EX {units} units ({found[0].c_ex_pf:.2f} pF), input Q {found[0].input_q:.2f}"
            line, = axes.plot([gain(p) for p in found], [p.nf_db for p in found], "o-", markersize=4, label=label)
            for point in found:
                axes.annotate(f"{point.aux_ma:g}", (gain(point), point.nf_db), textcoords="offset points",
                              xytext=(4, -9), fontsize=7, color=line.get_color())
        for mark, style in zip(marks, ("*", "P", "X")):
            if gain(mark) is None:
                continue
            axes.plot([gain(mark)], [mark.nf_db], style, color="black", markersize=11 if style == "*" else 8,
                      markerfacecolor="none" if style == "P" else "black", linestyle="none", label=mark.label)
        axes.axhline(limits["nf"].limit, color="grey", linestyle="--", linewidth=0.8)
        axes.axvline(limits["iip3_gain"].limit, color="grey", linestyle="--", linewidth=0.8)
        axes.annotate("specification's limits", (limits["iip3_gain"].limit, limits["nf"].limit),
                      textcoords="offset points", xytext=(-4, 4), ha="right", fontsize=7, color="grey")
        axes.grid(True, linewidth=0.3)
    panels[0].set_xlabel(f"cancellation gain at {CORNER}: IIP3 over IIP3 with SB open (dB)")
    panels[1].set_xlabel(f"the same with M_B's threshold 3 sigma off its replica's, the lower sign (dB)")
    panels[0].set_ylabel(f"NF at {CORNER} (dB)")
    panels[0].set_title("Largest gain at each aux current (mA, beside each point) over L_A, L_B and C_C", fontsize=9)
    panels[1].set_title("The same points under M_B's threshold mismatch", fontsize=9)
    handles, labels = panels[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower left", bbox_to_anchor=(0.06, 0.035), fontsize=7, ncol=2, frameon=False)
    figure.text(0.01, 0.005, f"{generator}. NF from the linear model with the layout's gate and pin wiring, IIP3 "
                f"from the Volterra model, on the optimiser's finger tables.", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.17, 1, 1))
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, metadata={"Creator": generator, "Date": None, "Title": "NF against cancellation gain"})
    pyplot.close(figure)


def held(chosen, writer):
    """The parts that every point keeps from the design file."""
    main, aux, board = chosen.main, chosen.aux, chosen.board
    made = _made(writer)
    return (f"held from {chosen.path} ({made}): M_A and M_C {main.fingers} x {main.finger_width_um:g} um at "
            f"{chosen.bias.main_ma:g} mA, M_B {aux.fingers} x {aux.finger_width_um:g} um, L_D {board.l_d_nh:g} nH, "
            f"C_OUT {board.c_out_pf:g} pF")


def write_table(points, path, generator, kept):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {generator}; do not edit\n# {kept}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(FIELDS)
        for point in points:
            row = dataclasses.asdict(point)
            writer.writerow([f"{row[name]:.4f}" if isinstance(row[name], float) else row[name] for name in FIELDS])


def _numbers(text, kind):
    try:
        return [kind(part) for part in text.split(",") if part.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a comma-separated list of numbers") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m towline.trade")
    parser.add_argument("design", nargs="?", default=extract.DESIGN)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--limits", default=optimise.LIMITS)
    parser.add_argument("--c-ex", type=lambda text: _numbers(text, int), default=list(C_EX_UNITS),
                        help="C_EX units of each curve, such as 2,4,6,8")
    parser.add_argument("--aux", type=lambda text: _numbers(text, float), default=None,
                        help=f"aux currents in mA; default {AUX_POINTS} across the search's range")
    parser.add_argument("--extracted", type=float, metavar="NF_DB", help="NF of the extracted check at tt")
    parser.add_argument("--extracted-gain", type=float, metavar="DB", help="its cancellation gain")
    parser.add_argument("--extracted-run", metavar="TEXT", help="the sign-off run that made both")
    args = parser.parse_args(argv)
    given = [args.extracted, args.extracted_gain, args.extracted_run]
    if any(value is not None for value in given) and not all(value is not None for value in given):
        parser.error("--extracted, --extracted-gain and --extracted-run go together")

    out = Path(args.out)
    command = shlex.join(["python", "-m", "towline.trade", *(sys.argv[1:] if argv is None else argv)])
    generator = f"Generated by {command} at {commit()}"
    start = time.monotonic()
    try:
        chosen, writer = read(args.design)
        points, own = run(chosen, args.c_ex, args.aux, args.limits)
        extracted = (args.extracted, args.extracted_gain, f"extracted check, {args.extracted_run}") if args.extracted_run else None
        marks = marks_of(chosen, writer, own, extracted)
        limits = optimise.rows(args.limits)
    except (TradeError, designs.DesignError, spec.SpecError, optimise.OptimiseError, extract.ExtractError,
            predict.PredictError, volterra.VolterraError, linear.LinearError, wnl.ModelError, kit.KitError) as error:
        print(f"error: {error}; nothing written", file=sys.stderr)
        return 1
    if not points:
        print("error: no point of the trade meets S11; nothing written", file=sys.stderr)
        return 1

    draw(points, marks, limits, out, generator)
    write_table(points, out.with_suffix(".csv"), generator, held(chosen, writer))
    print(f"wrote {out} and {out.with_suffix('.csv')} in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
