"""Lumped small-signal circuit of the LNA input side that both predictors solve."""

import dataclasses
import math


@dataclasses.dataclass(frozen=True)
class Device:
    """Drain current i = g1 v + g2 v^2 + g3 v^3 of the gate-source voltage v, whole device."""

    g1: float
    g2: float
    g3: float
    cgs: float
    cgd: float = 0.0


@dataclasses.dataclass(frozen=True)
class Circuit:
    """Source to node X, in SI units.

    The EMF drives rs, cblock, lg and rlg in series into RFIN. rga and rgb go from RFIN
    and GB to AC ground. cex and the main cgs join RFIN and SA, cc joins SA and GB, and
    the aux cgs joins GB and SB. la with rla and lb with rlb go from SA and SB to ground.
    Node X is AC ground (the cascode's source), so each cgd goes from its gate to ground.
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

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if isinstance(value, float) and not math.isfinite(value):
                raise ValueError(f"circuit {field.name} is {value}")
