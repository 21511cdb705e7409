"""Corners of the specification, the finger and its sweep spans, and the extraction's settings."""

import dataclasses
import math
from pathlib import Path

from .. import spec

NFET = "sky130_fd_pr__nfet_01v8"

LIMITS = "signoff/lna.limits.toml"
DESIGN = "design/lna900/design.toml"
POLYNOMIAL = "tests/cases/extract/polynomial.toml"
TERMINAL_POLYNOMIAL = "tests/cases/extract/terminal_polynomial.toml"
CACHE = Path("build/extract")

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
# frequency of the drain noise when none is given, the default specification's band centre
NOISE_HZ = 900e6

# V_DS of the study and the gm check
STUDY_VDS_V = 0.78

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

    def models(self, root, writer):
        """The text of a run folder's models include: this corner's models, temperature and supply."""
        lines = [f"* {self.name} models, written by {writer}"] + self.includes(root)
        return "\n".join(lines + [f".temp {self.temp:g}", f".param vdd={self.vdd:g}", ""])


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
