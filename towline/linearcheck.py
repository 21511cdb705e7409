"""The linear model's S11, S21, NF and noise split against ngspice's .ac and .noise of the same board."""

import argparse
import collections
import dataclasses
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import design as designs
import numpy as np

from . import extract, kit, linear, netlist, predict, rawfile, runlog, wiring

DECK = Path("benches/noise_pre.sp")
BOARD = Path("benches/board.spice")
FOLDER = Path("build/linear/check")
LOGGED = ("main_a", "aux_a", "s11_db", "s21_db", "onoise_spectrum")

# nets of the extracted lna by the name before Magic's "__" suffix, and the contributor of their wiring
WIRING = {"RFIN": "rfin_wiring", "xcore_gb": "gate_aux", "VDD": "vdd_wiring", "SA": "sa_wiring", "SB": "sb_wiring",
          "xcore_x": "x_wiring", "OUT": "out_wiring", "VSS": "vss_wiring", "VBM": "vbm_wiring", "VBA": "vba_wiring"}
# board resistors of the deck
BOARD_PARTS = {"rsource": "source", "rlg": "l_g", "rla": "l_a", "rlb": "l_b", "rld": "l_d", "rpkgdd": "package",
               "rpkgss": "package"}
SCHEMATIC_PARTS = {"xma": "main", "xmb": "aux", "xmc": "cascode", "xrga": "r_ga", "xrgb": "r_gb"}


class CheckError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Simulated:
    main_a: float
    aux_a: float
    s11_db: float
    s21_db: float
    nf_db: float
    # output noise in V^2/Hz by contributor, and what no contributor claimed
    powers: dict
    total: float

    @property
    def shares(self):
        return {name: power / self.total for name, power in self.powers.items()}


def write_run(folder, chosen, corner, bias, cells=None):
    """A run folder of the noise deck at the bias's gate voltages, on the schematic or on an extracted lna."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "models.spice").write_text(corner.models(kit.root(), "towline.linearcheck"))
    if cells is None:
        (folder / "cells.spice").write_text(netlist.lna_core(chosen) + netlist.lna(chosen))
    else:
        shutil.copy(cells, folder / "cells.spice")
    (folder / "design.spice").write_text(netlist.board(chosen))
    shutil.copy(BOARD, folder / BOARD.name)
    (folder / "point.spice").write_text(f"* written by towline.linearcheck\n"
                                        f".param vbm_v={bias.vbm:.9g} vba_v={bias.vba:.9g} sbopen={int(bias.sb_open)}\n")
    shutil.copy(DECK, folder / "run.sp")
    (folder / ".spiceinit").write_text(extract.SPICEINIT)


def run(folder):
    folder = Path(folder)
    for stale in ("run.log", "noise.raw"):
        (folder / stale).unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True)
    (folder / "run.log").write_text(done.stdout)
    try:
        extract.check_log(folder / "run.log")
    except extract.ExtractError as error:
        raise CheckError(str(error)) from None
    if done.returncode != 0:
        raise CheckError(f"{folder}: ngspice exited with {done.returncode}")


def extracted_parts(path):
    """Contributor of every device and resistor of an extracted lna, by instance name in lower case."""
    parts = {}
    base = lambda net: net.split("__")[0]
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "XxRr":
            continue
        name = fields[0].lower()
        if "nfet_01v8" in line:
            nets = {base(fields[1]), base(fields[3])}
            role = "main" if "SA" in nets else "aux" if "SB" in nets else "cascode" if "OUT" in nets else None
            if role is None:
                raise CheckError(f"{path}: {fields[0]} is not on SA, SB or OUT")
            parts[name] = role
        elif "res_xhigh_po" in line:
            nets = {base(fields[1]), base(fields[2])}
            parts[name] = "r_ga" if "VBM" in nets else "r_gb" if "VBA" in nets else None
            if parts[name] is None:
                raise CheckError(f"{path}: {fields[0]} is neither R_GA nor R_GB")
        elif name.startswith("r"):
            found = {WIRING.get(base(net)) for net in fields[1:3]} - {None}
            if len(found) != 1:
                raise CheckError(f"{path}: {fields[0]} joins {fields[1]} and {fields[2]}, not one known net")
            parts[name] = found.pop()
    return parts


def contributor(vector, parts=None):
    """The contributor of one of ngspice's noise vectors, or None for a vector that is not a generator's total."""
    if vector.endswith(("_thermal", "_1overf")) or vector in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        return None
    device = re.fullmatch(r"onoise\.m\.xdut\.(.+)\.msky130_fd_pr__nfet_01v8(\..+)?", vector)
    if device:
        if device[2]:
            return None
        path = device[1]
    else:
        # a board resistor is onoise_<name>, one inside a subcircuit onoise_r.<path>
        match = re.fullmatch(r"onoise_(?:r\.xdut\.(.+)|(r\w+))", vector)
        if not match:
            raise CheckError(f"noise vector {vector} is neither a device's nor a resistor's of the board or the lna")
        if match[2]:
            if match[2] not in BOARD_PARTS:
                raise CheckError(f"noise vector {vector} names a board resistor that the check does not know")
            return BOARD_PARTS[match[2]]
        path = match[1]
    if parts is None:
        # schematic: xdut.xcore.<instance>[.kit element]
        instance = path.split(".")[1] if path.startswith("xcore.") else ""
        for prefix, name in SCHEMATIC_PARTS.items():
            if instance.startswith(prefix):
                return name
        raise CheckError(f"noise vector {vector} names no part of the schematic that the check knows")
    instance = path.split(".")[0]
    if instance not in parts:
        raise CheckError(f"noise vector {vector} names {instance}, which the extracted netlist does not hold")
    return parts[instance]


def common_resistance(circuit, start, terminals):
    """Resistance from node start to terminals that draw equal currents, over the resistors of start's net."""
    name = wiring.net(start)
    edges = [(a, b, ohms) for a, b, ohms in circuit.resistors if wiring.net(a) == name and wiring.net(b) == name]
    nodes = sorted({node for a, b, _ in edges for node in (a, b)} | set(terminals) | {start})
    index = {node: number for number, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for a, b, ohms in edges:
        for here, there in ((index[a], index[b]), (index[b], index[a])):
            conductance[here, here] += 1 / ohms
            conductance[here, there] -= 1 / ohms
    keep = [index[node] for node in nodes if node != start]
    current = np.zeros(len(nodes))
    for node in terminals:
        current[index[node]] += 1 / len(terminals)
    voltage = np.zeros(len(nodes))
    try:
        voltage[keep] = np.linalg.solve(conductance[np.ix_(keep, keep)], current[keep])
    except np.linalg.LinAlgError:
        raise CheckError(f"the net of {start} does not join every terminal") from None
    return float(np.mean([voltage[index[node]] for node in terminals]))


def extracted_wiring(path, circuit=None):
    """Wiring of an extracted lna that the layout model may be given: RFIN to C_EX, and each gate net to its gates.

    circuit is the netlist of path as wiring.read gives it, where the caller has read it already.
    The gates of M_B are taken from the C_C plate that comes first in the netlist.
    """
    if circuit is None:
        try:
            circuit = wiring.read(path)
        except wiring.WiringError as error:
            raise CheckError(str(error)) from None
    fets = [nodes for _, nodes, model in circuit.devices if "fet" in model]
    mims = [nodes for _, nodes, model in circuit.devices if "cap_mim" in model]
    gates = lambda source: [nodes[1] for nodes in fets if source in {wiring.net(nodes[0]), wiring.net(nodes[2])}]
    c_ex = [nodes[0] for nodes in mims if wiring.net(nodes[0]) == "RFIN" and wiring.net(nodes[1]) == "SA"]
    c_c = [nodes[0] for nodes in mims if wiring.net(nodes[1]) == "SA" and wiring.net(nodes[0]) != "RFIN"]
    if not (c_ex and c_c and gates("SA") and gates("SB") and gates("OUT")):
        raise CheckError(f"{path}: no C_EX, C_C, M_A, M_B or M_C found")
    return {"c_ex": common_resistance(circuit, "RFIN", c_ex),
            "gate_main": common_resistance(circuit, "RFIN", gates("SA")),
            "gate_aux": common_resistance(circuit, c_c[0], gates("SB")),
            "gate_cascode": common_resistance(circuit, "VDD", gates("OUT"))}


def read(folder, extracted=None):
    folder = Path(folder)
    logged = runlog.logged(folder / "run.log", LOGGED)
    try:
        table = rawfile.read(folder / "noise.raw")
    except rawfile.RawError as error:
        raise CheckError(str(error)) from None
    parts = None if extracted is None else extracted_parts(extracted)
    powers = collections.Counter()
    for vector, values in table.items():
        name = contributor(vector, parts)
        if name is not None:
            powers[name] += float(values.real[0])
    total = float(table["onoise_spectrum"].real[0])
    if not math.isclose(total, logged["onoise_spectrum"], rel_tol=1e-5):
        raise CheckError(f"{folder}: noise.raw and the log disagree on the output noise")
    if not math.isclose(sum(powers.values()), total, rel_tol=1e-6):
        raise CheckError(f"{folder}: the contributions add up to {sum(powers.values()):.6g}, not {total:.6g} V^2/Hz")
    if "source" not in powers:
        raise CheckError(f"{folder}: no noise of the source resistor")
    return Simulated(main_a=logged["main_a"], aux_a=logged["aux_a"], s11_db=logged["s11_db"], s21_db=logged["s21_db"],
                     nf_db=10 * math.log10(total / powers["source"]), powers=dict(powers), total=total)


def compare(chosen, corner, extracted=None, sb_open=False, folder=FOLDER, channel="distributed", c_ex_ohm=0.0):
    """(model figures, simulated figures, bias) at the design currents, layout=True with an extracted netlist."""
    layout = extracted is not None
    predictor = predict.Predictor(chosen, corner, wiring=layout)
    bias = predictor.design_bias()
    if sb_open:
        bias = predictor.bias(bias.vbm, bias.vba, sb_open=True)
    run_folder = Path(folder) / f"{corner.name}_{'extracted' if layout else 'schematic'}{'_sb_open' if sb_open else ''}"
    write_run(run_folder, chosen, corner, bias, extracted)
    run(run_folder)
    values = predictor.values_at(bias)
    options = {"channel": channel, "c_ex_ohm": c_ex_ohm} if layout else {}
    model = linear.figures(predictor, values, layout=layout, sb_open=sb_open, **options)
    return model, read(run_folder, extracted), bias


def report(model, simulated):
    lines = [f"{'figure':14} {'model':>9} {'ngspice':>9} {'diff':>7}"]
    for name in ("s11_db", "s21_db", "nf_db"):
        ours, theirs = getattr(model, name), getattr(simulated, name)
        lines.append(f"{name:14} {ours:9.3f} {theirs:9.3f} {ours - theirs:+7.3f}")
    lines.append(f"{'share %':14} {'model':>9} {'ngspice':>9} {'diff':>7}")
    shares = simulated.shares
    ours = dict(model.shares)
    # the extracted RFIN net holds the gates of M_A and the route to C_EX, the VDD net the gates of M_C
    if "rfin_wiring" in shares:
        ours["rfin_wiring"] = ours.pop("gate_main", 0.0) + ours.pop("c_ex", 0.0)
    if "vdd_wiring" in shares:
        ours["vdd_wiring"] = ours.pop("gate_cascode", 0.0)
    for name in sorted(set(ours) | set(shares), key=lambda key: -max(ours.get(key, 0), shares.get(key, 0))):
        ours_share, theirs = 100 * ours.get(name, 0.0), 100 * shares.get(name, 0.0)
        lines.append(f"{name:14} {ours_share:9.3f} {theirs:9.3f} {ours_share - theirs:+7.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m towline.linearcheck")
    parser.add_argument("design", nargs="?", default=extract.DESIGN)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--extracted", help="an extracted lna netlist; the model then takes the layout's gate resistances")
    parser.add_argument("--sb-open", action="store_true")
    parser.add_argument("--channel", choices=sorted(linear.CHANNEL_DIVISOR), default="distributed",
                        help="gate poly of the layout model, as the silicon has it or as Magic extracts it")
    parser.add_argument("--c-ex-wiring", action="store_true",
                        help="give the layout model the RFIN wiring to C_EX of the extracted netlist")
    parser.add_argument("--folder", default=str(FOLDER))
    args = parser.parse_args(argv)
    try:
        chosen = designs.read(args.design)
        corner = extract.corner(args.corner)
        found = extracted_wiring(args.extracted) if args.extracted else {}
        c_ex_ohm = found["c_ex"] if args.c_ex_wiring else 0.0
        model, simulated, bias = compare(chosen, corner, args.extracted, args.sb_open, args.folder, args.channel, c_ex_ohm)
        predictor = predict.Predictor(chosen, corner, wiring=True)
        ours = linear.gate_resistances(predictor, args.channel)
    except (designs.DesignError, extract.ExtractError, predict.PredictError, linear.LinearError, CheckError,
            runlog.LogError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"{args.design} at {corner.name}, {'extracted ' + args.extracted if args.extracted else 'schematic'}"
          f"{', SB open' if args.sb_open else ''}; VBM {bias.vbm:.4f} V, VBA {bias.vba:.4f} V")
    print(f"currents: model {bias.main_a * 1e3:.3f} and {bias.aux_a * 1e3:.3f} mA, "
          f"ngspice {simulated.main_a * 1e3:.3f} and {simulated.aux_a * 1e3:.3f} mA")
    if found:
        print(f"wiring in ohm, extracted (model, channel {args.channel}): RFIN to C_EX {found['c_ex']:.2f} ({c_ex_ohm:.2f}), "
              + ", ".join(f"{name} {found[name]:.2f} ({ours[name[5:]]:.2f})" for name in ("gate_main", "gate_aux", "gate_cascode")))
    print(report(model, simulated))
    return 0


if __name__ == "__main__":
    sys.exit(main())
