"""Where the cancellation goes: the cancel bench at tt on the schematic, with the layout's parasitics added in turn."""

import argparse
import concurrent.futures
import csv
import dataclasses
import datetime
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from towline import benchrun, parasitics, wiring  # noqa: E402
from towline.extract import ngspice  # noqa: E402

BASE = Path("build/signoff/lna.sim.cancel/spec/cancel/tt")
CORE = Path("cells/lna_core.spice")
WRAPPER = Path("cells/lna.spice")
POST = Path("benches/cancel_post.py")
FOLDER = Path("build/parasitic_study")
BASE_COMMAND = "signoff sim signoff/lna.toml cancel --corner tt --schematic --out build/signoff/lna.sim.cancel"

# at most three ngspice runs side by side, one thread each
JOBS = 3

STEPS = ("schematic",) + parasitics.GROUPS + ("gates", "diffusion")

# wiring name: (device prefix, terminal, schematic net, new node); terminal 1 is the first node
WIRING = {
    "sa_main": ("XMA", 3, "SA", "SA_MAIN"),
    "sb_aux": ("XMB", 3, "SB", "SB_AUX"),
    "c_ex": ("XCEX", 1, "RFIN", "RFIN_CEX"),
    "gate_aux": ("XMB", 2, "GB", "GB_AUX"),
}
GATES = {
    "gate_main": ("XMA", 2, "RFIN", "RFIN_MAIN"),
    "gate_cascode": ("XMC", 2, "VDD", "VDD_CASCODE"),
}

# gate net of each device in Magic's netlist
DEVICES = {"RFIN": "XMA", "VDD": "XMC", "xcore_gb": "XMB"}
DEVICE_NAMES = {"XMA": "M_A", "XMC": "M_C", "XMB": "M_B"}

FIGURES = ("iip3_aux_dbm", "iip3_open_dbm", "iip3_gain_db")


class StudyError(RuntimeError):
    pass


def net_of(name):
    """The schematic net of a parasitics net name."""
    return name.upper()


def nodes_of(lines):
    """Ports and device nodes of lna_core."""
    found = set()
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            found.update(fields[2:])
        elif fields[0][0] in "XxRrCc":
            found.update(field for field in fields[1:] if "=" not in field)
    return found


def moved(lines, prefix, terminal, net, node):
    """Every device named prefix and a number gets node in place of net at one terminal."""
    pattern = re.compile(rf"{prefix}\d+", re.IGNORECASE)
    count = 0
    for number, line in enumerate(lines):
        fields = line.split()
        if not fields or not pattern.fullmatch(fields[0]):
            continue
        if len(fields) <= terminal or fields[terminal] != net:
            raise StudyError(f"{fields[0]} has {fields[terminal] if len(fields) > terminal else 'no node'} "
                             f"at terminal {terminal}, not {net}")
        fields[terminal] = node
        lines[number] = " ".join(fields)
        count += 1
    if not count:
        raise StudyError(f"lna_core holds no device {prefix}1, {prefix}2 and so on")


def rewired(lines, routes, ohms):
    """Lumped wiring: devices moved to a new node, joined to the schematic net by one resistor each."""
    added = []
    for name, (prefix, terminal, net, node) in routes.items():
        if ohms[name] <= 0:
            raise StudyError(f"wiring {name} is {ohms[name]} ohm; a resistor needs a positive value")
        moved(lines, prefix, terminal, net, node)
        added.append(f"R{name} {net} {node} {ohms[name]:.6g}")
    return added


def capacitors(found, nodes):
    """One capacitor a pair of nets, on the schematic's nets (the pin side of any wiring)."""
    added = []
    for (first, second), farad in sorted(found.items()):
        for net in (first, second):
            if net_of(net) not in nodes:
                raise StudyError(f"capacitance {first}-{second} is on net {net_of(net)}, which lna_core does not hold")
        added.append(f"C{first}_{second} {net_of(first)} {net_of(second)} {farad:.6g}")
    return added


def diffusion(path):
    """{(device prefix, schematic net): [area, perimeter, terminals]} over the nfets of an extracted lna, in um."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise StudyError(f"{path}: cannot be read ({error})") from None
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or "sky130_fd_pr__nfet_01v8" not in fields:
            continue
        where = f"{path}:{number}"
        at = fields.index("sky130_fd_pr__nfet_01v8")
        if at != 5:
            raise StudyError(f"{where}: an nfet with {at - 1} nodes, not 4")
        try:
            values = {key.lower(): float(value) for key, value in (field.split("=", 1) for field in fields[6:])}
        except ValueError:
            raise StudyError(f"{where}: parameters not understood: {' '.join(fields[6:])}") from None
        if missing := [key for key in ("ad", "pd", "as", "ps") if key not in values]:
            raise StudyError(f"{where}: no {missing[0]}")
        prefix = DEVICES.get(wiring.net(fields[2]))
        if prefix is None:
            raise StudyError(f"{where}: an nfet with its gate on {wiring.net(fields[2])}, not M_A, M_C or M_B")
        for node, area, perimeter in ((fields[1], values["ad"], values["pd"]), (fields[3], values["as"], values["ps"])):
            extracted = wiring.net(node)
            if extracted not in parasitics.NETS:
                raise StudyError(f"{where}: a terminal on net {extracted}, which the models do not know")
            total = found.setdefault((prefix, net_of(parasitics.NETS[extracted])), [0.0, 0.0, 0])
            total[0] += area
            total[1] += perimeter
            total[2] += 1
    if not found:
        raise StudyError(f"{path}: no sky130_fd_pr__nfet_01v8")
    return found


def with_areas(lines, found):
    """Each nfet finger of lna_core gets its net's extracted drain and source area and perimeter, spread evenly."""
    # the pin net of a node that the wiring steps put in
    plain = {node: net for _, _, net, node in list(WIRING.values()) + list(GATES.values())}
    fingers = {}
    for line in lines:
        fields = line.split()
        if fields and (prefix := re.match(r"(XMA|XMC|XMB)\d+$", fields[0], re.IGNORECASE)):
            for node in (fields[1], fields[3]):
                key = (prefix[1].upper(), plain.get(node, node))
                fingers[key] = fingers.get(key, 0) + 1
    for key in sorted(set(fingers) | set(found)):
        if fingers.get(key, 0) != (found[key][2] if key in found else 0):
            raise StudyError(f"{DEVICE_NAMES[key[0]]} has {fingers.get(key, 0)} terminals on {key[1]} in the schematic "
                             f"and {found[key][2] if key in found else 0} in the extraction")
    for number, line in enumerate(lines):
        fields = line.split()
        if not fields or not (prefix := re.match(r"(XMA|XMC|XMB)\d+$", fields[0], re.IGNORECASE)):
            continue
        if any(field.split("=")[0].lower() in ("ad", "pd", "as", "ps") for field in fields):
            raise StudyError(f"{fields[0]} already has a drain or source area")
        drain = found[prefix[1].upper(), plain.get(fields[1], fields[1])]
        source = found[prefix[1].upper(), plain.get(fields[3], fields[3])]
        fields += [f"ad={drain[0] / drain[2]:.6g}", f"pd={drain[1] / drain[2]:.6g}",
                   f"as={source[0] / source[2]:.6g}", f"ps={source[1] / source[2]:.6g}"]
        lines[number] = " ".join(fields)


@dataclasses.dataclass(frozen=True)
class Step:
    name: str
    core: str
    added: str


def steps(core, found, areas=None, names=STEPS):
    """The lna_core text of each cumulative step, and what the step added."""
    lines = core.splitlines()
    ends = [number for number, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == ".ends"]
    if len(ends) != 1:
        raise StudyError(f"lna_core holds {len(ends)} .ends lines, not one")
    body, tail = lines[:ends[0]], lines[ends[0]:]
    nodes = nodes_of(body)
    made = []
    for name in names:
        if name == "schematic":
            added = "the committed schematic"
        elif name == "wiring":
            body += rewired(body, WIRING, found.wiring)
            added = ", ".join(f"{key} {found.wiring[key]:.3g} ohm" for key in WIRING)
        elif name == "gates":
            body += rewired(body, GATES, found.wiring)
            added = ", ".join(f"{key} {found.wiring[key]:.3g} ohm" for key in GATES)
        elif name == "diffusion":
            if areas is None:
                raise StudyError("the diffusion step needs the extracted netlist's drain and source areas")
            with_areas(body, areas)
            added = "drain and source areas of the extraction on M_A, M_C and M_B"
        elif name in parasitics.GROUPS:
            group = found.group(name)
            if not group:
                raise StudyError(f"group {name} holds no capacitance")
            body += capacitors(group, nodes)
            added = f"{len(group)} capacitors, {sum(group.values()) * 1e15:.1f} fF"
        else:
            raise StudyError(f"no step {name!r}; the steps are {', '.join(STEPS)}")
        head = f"* lna_core with the layout's parasitics up to step {name}, written by benches/parasitic_study.py"
        made.append(Step(name, "\n".join([head] + body + tail) + "\n", added))
    return made


# runs

SECONDS = benchrun.SECONDS
# Sign-off's deck keeps wiring=1, which on the schematic biases M_A about 9 % over its design current,
# so the schematic step takes the replicas' pin wiring out as towline.benchrun does. Every later step
# holds the pin wiring and keeps wiring=1, as the extracted run does.
WIRED = ".param wiring=1"
# Every step runs at 2.5 ps, the schematic's step when the study's figures were made. The step
# study later found the schematic's readings still moving 0.51 dB on halving 2.5 ps at -60 dBm
# (benches/step_study.py), so the figures carry that much; sign-off's extracted deck takes 4 ps.
STEP = re.compile(r"^\.param tstep=\S+ ")


def deck_of(deck, step):
    """Sign-off's deck for one step; the replicas copy no pin wiring until the wiring step puts some in."""
    lines = deck.splitlines()
    if lines.count(WIRED) != 1:
        raise StudyError(f"the base deck holds {lines.count(WIRED)} lines {WIRED!r}, not one")
    if ".include cells.spice" not in lines:
        raise StudyError("the base deck does not include cells.spice")
    stepped = [at for at, line in enumerate(lines) if STEP.match(line)]
    if len(stepped) != 1:
        raise StudyError(f"the base deck holds {len(stepped)} lines '.param tstep=', not one")
    lines[stepped[0]] = STEP.sub(".param tstep=2.5p ", lines[stepped[0]])
    if step == "schematic":
        lines[lines.index(WIRED)] = ".param wiring=0"
    return "\n".join(lines) + "\n"


def write_run(step, wrapper, base, spiceinit, root=FOLDER):
    """The run folder of one step. One whose deck and netlist are unchanged keeps its last good run."""
    folder = root / step.name
    deck = deck_of(base, step.name)
    cells = step.core + "\n" + wrapper
    if ((folder / SECONDS).is_file() and (folder / "run.sp").read_text() == deck
            and (folder / "cells.spice").read_text() == cells):
        return folder
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    (folder / "cells.spice").write_text(cells)
    shutil.copy(spiceinit, folder / ".spiceinit")
    return folder


def run(folder):
    """Wall seconds of the run, or of its last good run when kept."""
    try:
        return benchrun.kept_run(folder)
    except benchrun.BenchError as error:
        raise StudyError(str(error)) from None


def post(folder):
    """The bench's post on a run folder; its output goes to post.log."""
    (folder / "post.log").unlink(missing_ok=True)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder.resolve()))
    done = subprocess.run([sys.executable, str(ROOT / POST)], cwd=ROOT, env=environment, stdout=subprocess.PIPE,
                          stderr=subprocess.PIPE, text=True)
    (folder / "post.log").write_text(done.stdout)
    if done.returncode != 0:
        said = done.stderr.strip().splitlines()
        raise StudyError(f"{folder}: the post exited with {done.returncode}: {said[-1] if said else 'and said nothing'}")


HEADER = re.compile(r"(aux|open):")
LEVEL = re.compile(r"level \S+ dBm, \d+ MHz: tone \S+ dBm, IM3 \S+ dBm, \S+ dBc, floor \S+ dBc, "
                   r"(decided|not decided)")
FIGURE = re.compile(r"([a-z0-9_]+) = (\S+)")


def figures(text, where):
    """The three figures of a cancel post's output; a line of another form, a repeat or a gap fails."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or HEADER.fullmatch(line) or LEVEL.fullmatch(line):
            continue
        match = FIGURE.fullmatch(line)
        if not match:
            raise StudyError(f"{where}:{number}: line not understood: {line!r}")
        name, value = match[1], match[2]
        try:
            figure = float(value)
        except ValueError:
            figure = math.nan
        if not math.isfinite(figure):
            raise StudyError(f"{where}:{number}: {name} = {value} is not a finite number")
        if name in values:
            raise StudyError(f"{where}:{number}: {name} printed twice")
        values[name] = figure
    if missing := [name for name in FIGURES if name not in values]:
        raise StudyError(f"{where}: the post printed no {missing[0]}")
    if abs(values["iip3_gain_db"] - (values["iip3_aux_dbm"] - values["iip3_open_dbm"])) > 1e-3:
        raise StudyError(f"{where}: iip3_gain_db is not iip3_aux_dbm less iip3_open_dbm")
    return {name: values[name] for name in FIGURES}


def currents(text, where):
    """Main and aux currents in mA at the first operating point of the run, the one with the aux path."""
    found = {}
    for name, branch in (("main_ma", "la#branch"), ("aux_ma", "lb#branch")):
        match = re.search(rf"(?m)^{re.escape(branch)}\s+(\S+)\s*$", text)
        if not match:
            raise StudyError(f"{where}: no {branch} in the initial transient solution")
        try:
            found[name] = 1e3 * float(match[1])
        except ValueError:
            raise StudyError(f"{where}: {branch} = {match[1]} is not a number") from None
    return found


def reading(folder):
    """Figures of one step's run folder, as its post printed them."""
    for name in ("run.log", "post.log"):
        if not (folder / name).is_file():
            raise StudyError(f"{folder}: no {name}; the step has not run")
    found = figures((folder / "post.log").read_text(), folder / "post.log")
    found.update(currents((folder / "run.log").read_text(errors="replace"), folder / "run.log"))
    return found


def run_step(folder):
    kept = (folder / SECONDS).is_file()
    seconds = run(folder)
    post(folder)
    return dict(reading(folder), seconds=seconds, kept=kept)


# table

COLUMNS = ("step", "added", "iip3_aux_dbm", "iip3_open_dbm", "gain_db", "change_db", "main_ma", "aux_ma", "seconds")


def rows(made, results):
    table, before = [], None
    for step in made:
        found = results[step.name]
        gain = found["iip3_gain_db"]
        table.append({"step": step.name, "added": step.added, "iip3_aux_dbm": f"{found['iip3_aux_dbm']:.2f}",
                      "iip3_open_dbm": f"{found['iip3_open_dbm']:.2f}", "gain_db": f"{gain:.2f}",
                      "change_db": "" if before is None else f"{gain - before:+.2f}",
                      "main_ma": f"{found['main_ma']:.3f}", "aux_ma": f"{found['aux_ma']:.4f}",
                      "seconds": f"{found['seconds']:.0f}"})
        before = gain
    return table


def report(table, started, jobs, kept=()):
    lines = [f"Cancel bench at tt, -60 dBm a tone, on the schematic with the layout's parasitics added in turn; "
             f"runs of {started:%Y-%m-%d %H:%M}, {jobs} ngspice runs side by side, one thread each.", "",
             "| step | added | IIP3 with aux path (dBm) | IIP3 with SB open (dBm) | gain (dB) | change (dB) "
             "| M_A current (mA) | M_B current (mA) | run (s) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in table:
        cells = [row[key] or "n/a" for key in COLUMNS]
        lines.append("| " + " | ".join(cells) + " |")
    first, last = float(table[0]["gain_db"]), float(table[-1]["gain_db"])
    lines += ["", f"From {table[0]['step']} to {table[-1]['step']} the gain moves {last - first:+.2f} dB. "
              "The schematic step runs with wiring=0, every later step with sign-off's wiring=1."]
    if kept:
        lines.append(f"Kept from an earlier run with the same deck and netlist: {', '.join(kept)}.")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/parasitic_study.py")
    parser.add_argument("--jobs", type=int, default=JOBS, choices=range(1, JOBS + 1))
    parser.add_argument("--base", type=Path, default=BASE,
                        help="sign-off's run folder of the cancel bench on the schematic at tt")
    parser.add_argument("--out", type=Path, default=FOLDER)
    args = parser.parse_args(argv)
    started = datetime.datetime.now()
    try:
        spiceinit = args.base.parents[2] / "spice" / ".spiceinit"
        for needed in (args.base / "run.sp", spiceinit, CORE, WRAPPER):
            if not needed.is_file():
                raise StudyError(f"{needed} is missing; run {BASE_COMMAND} first")
        found = parasitics.load()
        if not found.netlist:
            raise StudyError(f"{parasitics.OUT} names no extracted netlist for the diffusion step")
        made = steps(CORE.read_text(), found, diffusion(found.netlist))
        deck = (args.base / "run.sp").read_text()
        folders = {step.name: write_run(step, WRAPPER.read_text(), deck, spiceinit, args.out) for step in made}
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            results = dict(zip(folders, pool.map(run_step, folders.values())))
    except (StudyError, parasitics.ParasiticsError, ngspice.ExtractError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    table = rows(made, results)
    text = report(table, started, args.jobs, [name for name, found in results.items() if found["kept"]])
    (args.out / "table.md").write_text(text + "\n")
    with open(args.out / "table.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        writer.writerows(table)
    print(text)
    print(f"wrote {args.out / 'table.md'} and {args.out / 'table.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
