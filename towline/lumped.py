"""Lumped small-signal circuit of the LNA that both predictors solve."""

import dataclasses
import math

import numpy as np

# M_B with SB open: off at this V_GS, its source floating up to V_BA
OFF_VGS_V = 0.0

# The aux sweeps interpolate M_B's capacitances and charges between this many operating points.
CAPACITANCE_POINTS = 7

# V_GS, V_DS and V_BS powers of the drain-current terms beyond g2 and g3
TERM_ORDERS = (2, 3)

# stand-in cgs of M_B with SB open, in farad
FLOATING_CGS = 1e-12


def term_group(key):
    """Group of a drain-current term (m, n, l) or a charge term ("q", k, m).

    g3 and g2 are G300 and G200, v_ds every other term with n > 0 and l = 0, v_bs every term with l > 0.
    """
    if key[0] == "q":
        return "charge"
    if key == (3, 0, 0):
        return "g3"
    if key == (2, 0, 0):
        return "g2"
    return "v_bs" if key[2] else "v_ds"


@dataclasses.dataclass(frozen=True)
class Device:
    """Drain current of one whole device as a Taylor series about its bias.

    i = g1 v + g2 v^2 + g3 v^3 in the gate-source voltage v, plus gds v_ds and gmb v_bs, plus the
    terms G_mnl v_gs^m v_ds^n v_bs^l of order 2 or 3 in terms (keys (m, n, l), never (2, 0, 0) or
    (3, 0, 0)). capacitance is 3x3 (charge into gate, drain, source by voltage of gate, drain,
    source, bulk the reference); without it the device has cgs and cgd alone. The bulk is on ground.
    """

    g1: float
    g2: float
    g3: float
    cgs: float
    cgd: float = 0.0
    gds: float = 0.0
    gmb: float = 0.0
    capacitance: object = None
    terms: dict = dataclasses.field(default_factory=dict)

    def __post_init__(self):
        if self.capacitance is not None:
            matrix = np.asarray(self.capacitance, float)
            if matrix.shape != (3, 3) or not np.all(np.isfinite(matrix)):
                raise ValueError("device capacitance is not a 3x3 matrix of finite numbers")
        for key in self.terms:
            if (not isinstance(key, tuple) or len(key) != 3 or sum(key) not in TERM_ORDERS
                    or key in ((2, 0, 0), (3, 0, 0))
                    or not all(isinstance(power, int) and not isinstance(power, bool) and power >= 0 for power in key)):
                raise ValueError(f"device term {key!r} is not (m, n, l) of order 2 or 3 beside g2 and g3")

    def capacitances(self):
        if self.capacitance is not None:
            return np.asarray(self.capacitance, float)
        cgs, cgd = self.cgs, self.cgd
        return np.array([[cgs + cgd, -cgd, -cgs], [-cgd, cgd, 0.0], [-cgs, 0.0, cgs]])

    def polynomial(self):
        """Every drain-current term of order 2 and 3, g2 and g3 included."""
        return {(2, 0, 0): self.g2, (3, 0, 0): self.g3, **self.terms}

    def floating_capacitances(self):
        """The capacitances of M_B with SB open; a stand-in cgs keeps SB joined where the device has none."""
        capacitance = self.capacitances()
        if not np.any(capacitance[2]) and not np.any(capacitance[:, 2]):
            capacitance = capacitance + np.array([[1, 0, -1], [0, 0, 0], [-1, 0, 1]]) * FLOATING_CGS
        return capacitance


@dataclasses.dataclass(frozen=True)
class Circuit:
    """Source to the load, in SI units.

    The EMF drives rs, cblock, lg and rlg in series into RFIN. rga and rgb go from RFIN and GB to
    AC ground. cex joins RFIN and SA, cc joins SA and GB. la with rla and lb with rlb go from SA and
    SB to ground. M_A sits from RFIN to SA and M_B from GB to SB, both drains on node X.

    Without a cascode, node X is AC ground and the output is the current that the drains draw from
    it. With one, M_C has its gate on AC ground, its source on X and its drain on OUT, where ld with
    rld goes to AC ground and cout leads to the load rload, across which the output is read.
    With sb_open the L_B branch is gone and the aux device carries no current.
    """

    rs: float
    cblock: float
    lg: float
    rlg: float
    rga: float
    cex: float
    la: float
    rla: float
    cc: float
    rgb: float
    lb: float
    rlb: float
    main: Device
    aux: Device
    sb_open: bool = False
    cascode: Device = None
    ld: float = 0.0
    rld: float = 0.0
    cout: float = 0.0
    rload: float = 0.0

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if isinstance(value, float) and not math.isfinite(value):
                raise ValueError(f"circuit {field.name} is {value}")
