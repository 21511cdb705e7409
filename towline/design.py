"""The design file: sizes, bias and off-tile parts of one LNA."""

import dataclasses
import math
from pathlib import Path

from . import kit, spec

# One finger must be at least this share of a device, so that LVS, which merges
# parallel devices and allows 1 %, sees a missing finger.
LVS_FINGER_SHARE = 0.015
NFET_MIN_WIDTH_UM = 0.42
NFET_MIN_LENGTH_UM = 0.15
XHIGH_PO_WIDTHS_UM = (0.35, 0.69, 1.41, 2.85, 5.73)

# Reference, start-up and mirror branches of lna_bias, held back from the budget
# until the block is built and its own current is known.
BIAS_BLOCK_ALLOWANCE_MA = 0.1


class DesignError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Transistor:
    fingers: int
    finger_width_um: float
    length_um: float

    @property
    def width_um(self):
        return self.fingers * self.finger_width_um


@dataclasses.dataclass(frozen=True)
class Capacitor:
    units: int
    width_um: float
    length_um: float

    def value_pf(self, corner="nom"):
        area = kit.parameter("sw_cap_mim_ca", "cap", corner)
        grow = kit.parameter("sw_cap_mim_dw", "cap", corner) * 1e6
        return self.units * area * (self.width_um + grow) * (self.length_um + grow) * 1e12


@dataclasses.dataclass(frozen=True)
class Resistor:
    width_um: float
    length_um: float

    def value_kohm(self, corner="nom"):
        sheet = kit.parameter("sw_sky130_fd_pr__res_xhigh_po_rs", "res", corner)
        # effective sizes and head resistance as in the kit's res_xhigh_po subcircuit
        width = self.width_um - 0.056
        head = 188.2 / (width + 1.41)
        return (sheet * (self.length_um - 0.0592) / width + 2 * head) / 1e3


@dataclasses.dataclass(frozen=True)
class Board:
    l_g_nh: float
    l_a_nh: float
    l_b_nh: float
    l_d_nh: float
    c_out_pf: float
    c_block_pf: float


@dataclasses.dataclass(frozen=True)
class Bias:
    main_ma: float
    aux_ma: float
    main_wiring_ohm: float
    aux_wiring_ohm: float


@dataclasses.dataclass(frozen=True)
class Design:
    spec: spec.Spec
    main: Transistor
    cascode: Transistor
    aux: Transistor
    c_ex: Capacitor
    c_c: Capacitor
    c_dec: Capacitor
    r_ga: Resistor
    r_gb: Resistor
    board: Board
    bias: Bias
    path: str = ""
    # figures and margins that the optimiser predicted, as it wrote them; nothing reads them back
    predicted: dict = dataclasses.field(default_factory=dict, compare=False)

    def replica_ma(self):
        """Current of the two unit-finger replicas, one finger's share of each device."""
        return self.bias.main_ma / self.main.fingers + self.bias.aux_ma / self.aux.fingers

    def supply_ma(self):
        """Whole supply current: core, replicas and the lna_bias allowance."""
        return self.bias.main_ma + self.bias.aux_ma + self.replica_ma() + BIAS_BLOCK_ALLOWANCE_MA


def _section(table, name, kind, where):
    if name not in table:
        raise DesignError(f"{where}: missing section [{name}]")
    part = table[name]
    if not isinstance(part, dict):
        raise DesignError(f"{where}: [{name}] must be a table")
    fields = {field.name: field.type for field in dataclasses.fields(kind)}
    if unknown := sorted(set(part) - set(fields)):
        raise DesignError(f"{where}: unknown key {name}.{unknown[0]}")
    values = {}
    for key, wanted in fields.items():
        if key not in part:
            raise DesignError(f"{where}: missing key {name}.{key}")
        value = part[key]
        if wanted in (int, "int") and (isinstance(value, bool) or not isinstance(value, int)):
            raise DesignError(f"{where}: {name}.{key} must be a whole number, not {value!r}")
        if wanted in (float, "float") and (isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)):
            raise DesignError(f"{where}: {name}.{key} must be a number, not {value!r}")
        values[key] = float(value) if wanted in (float, "float") else value
    return kind(**values)


def check(design):
    """Raise DesignError where the sizes break a rule of the kit or of the review."""
    where = design.path or "design"
    for name in ("main", "cascode", "aux"):
        device = getattr(design, name)
        if device.fingers < 1:
            raise DesignError(f"{where}: {name}.fingers must be 1 or more")
        if device.finger_width_um < NFET_MIN_WIDTH_UM:
            raise DesignError(f"{where}: {name}.finger_width_um is below {NFET_MIN_WIDTH_UM} um")
        if device.length_um < NFET_MIN_LENGTH_UM:
            raise DesignError(f"{where}: {name}.length_um is below {NFET_MIN_LENGTH_UM} um")
    if design.main.fingers != design.cascode.fingers or design.main.finger_width_um != design.cascode.finger_width_um:
        raise DesignError(f"{where}: main and cascode share their diffusion, so they need the same fingers and finger width")
    if 1 / design.aux.fingers < LVS_FINGER_SHARE:
        most = math.floor(1 / LVS_FINGER_SHARE)
        raise DesignError(f"{where}: aux has {design.aux.fingers} fingers; at most {most} keep one finger visible to LVS")
    for name in ("c_ex", "c_c", "c_dec"):
        part = getattr(design, name)
        if part.units < 1 or min(part.width_um, part.length_um) <= 0:
            raise DesignError(f"{where}: {name} needs units and positive sizes")
    for name in ("r_ga", "r_gb"):
        part = getattr(design, name)
        if part.width_um not in XHIGH_PO_WIDTHS_UM:
            raise DesignError(f"{where}: {name}.width_um must be one of {XHIGH_PO_WIDTHS_UM}")
        if part.length_um < 0.5:
            raise DesignError(f"{where}: {name}.length_um is below 0.5 um")
    board, limit = design.board, design.spec.max_inductance_nh
    for key in ("l_g_nh", "l_a_nh", "l_b_nh", "l_d_nh"):
        if not 0 < getattr(board, key) <= limit:
            raise DesignError(f"{where}: board.{key} must lie between 0 and {limit:g} nH")
    if board.l_g_nh + board.l_a_nh > limit:
        raise DesignError(f"{where}: L_G + L_A is {board.l_g_nh + board.l_a_nh:g} nH, over the largest off-tile {limit:g} nH")
    for key in ("c_out_pf", "c_block_pf"):
        if not 0 < getattr(board, key) <= max(design.spec.max_capacitance_pf, 100.0 if key == "c_block_pf" else 0):
            raise DesignError(f"{where}: board.{key} is out of range")
    bias = design.bias
    if min(bias.main_ma, bias.aux_ma) <= 0:
        raise DesignError(f"{where}: bias currents must be positive")
    if min(bias.main_wiring_ohm, bias.aux_wiring_ohm) < 0:
        raise DesignError(f"{where}: wiring resistances must not be negative")
    if design.supply_ma() > design.spec.current_budget_ma:
        raise DesignError(f"{where}: {design.supply_ma():.4g} mA of core, replicas and the "
                          f"{BIAS_BLOCK_ALLOWANCE_MA:g} mA bias allowance exceed the budget of "
                          f"{design.spec.current_budget_ma:g} mA")
    return design


def parse(table, where="design", root="."):
    if "spec" not in table or not isinstance(table["spec"], str):
        raise DesignError(f"{where}: missing key 'spec', the path of the input specification")
    sections = {"main": Transistor, "cascode": Transistor, "aux": Transistor, "c_ex": Capacitor, "c_c": Capacitor,
                "c_dec": Capacitor, "r_ga": Resistor, "r_gb": Resistor, "board": Board, "bias": Bias}
    reports = ("predicted", "margin")
    if unknown := sorted(set(table) - set(sections) - {"spec", *reports}):
        raise DesignError(f"{where}: unknown section [{unknown[0]}]")
    for name in reports:
        if not isinstance(table.get(name, {}), dict):
            raise DesignError(f"{where}: [{name}] must be a table")
    parts = {name: _section(table, name, kind, where) for name, kind in sections.items()}
    predicted = {name: table[name] for name in reports if name in table}
    return check(Design(spec=spec.read(Path(root) / table["spec"]), path=where, predicted=predicted, **parts))


def read(path, root="."):
    return parse(spec.load(path, "design", DesignError), str(path), root)
