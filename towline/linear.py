"""S11, S21 and NF of the LNA at the band centre, from the weak-nonlinearity model's linear network."""

import dataclasses
import math

import numpy as np

from . import kit, predict, wnl

BOLTZMANN = 1.380649e-23
# standard noise temperature of the source
SOURCE_K = 290.0
KELVIN = 273.15

# Both ends of every gate are contacted (the poly heads above and below the row), so a finger's
# distributed gate is R_sheet W / L / 12; from one end it would be / 3.
ENDS_DIVISOR = {2: 12.0, 1: 3.0}
GATE_ENDS = {"main": 2, "aux": 2, "cascode": 2}


class LinearError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Figures:
    """Figures at the band centre; floats for one point, arrays over a batch.

    shares maps each noise contributor to its part of the output noise, the source included,
    so that the shares add up to 1.
    """
    s11_db: object
    s21_db: object
    nf_db: object
    shares: dict


def poly_sheet_ohm(corner):
    """Poly sheet resistance at the corner's resistor corner, from the kit."""
    return kit.parameter("sw_rp1", "res", predict.PASSIVE_CORNER[corner.res])


def gate_ohm(transistor, corner, ends=2):
    """Gate resistance of a whole device, its fingers in parallel, each a distributed poly line."""
    if ends not in ENDS_DIVISOR:
        raise LinearError(f"a gate is contacted at one end or at two, not {ends!r}")
    finger = poly_sheet_ohm(corner) * transistor.finger_width_um / transistor.length_um / ENDS_DIVISOR[ends]
    return finger / transistor.fingers


def gate_resistances(predictor):
    chosen = predictor.design
    return {role: gate_ohm(getattr(chosen, role), predictor.corner, GATE_ENDS[role]) for role in wnl.ROLES}


def _noise_of(values, role):
    noise = getattr(values[role], "noise", None)
    if noise is None:
        raise LinearError(f"the values of {role} hold no drain noise; take them from predict.finger_values "
                          f"or Predictor.values_at, which fill Values.noise")
    noise = np.asarray(noise, float)
    if not np.all(np.isfinite(noise)) or np.any(noise < 0):
        raise LinearError(f"the drain noise of {role} is negative or not a finite number")
    return noise


def network(predictor, values, layout=True, sb_open=False):
    """The LNA on the sp and noise benches, with the gate resistances of the layout if asked."""
    return wnl.lna(predictor, values, sb_open=sb_open, gates=gate_resistances(predictor) if layout else None)


def _transfer(transfer, a, b):
    at = lambda node: 0 if node == wnl.GROUND else transfer[:, node]
    return at(a) - at(b)


def noise_powers(net, noise, frequency, kelvin, source_kelvin=SOURCE_K, quiet=("load",)):
    """Output noise in V^2/Hz by contributor: the source, every named element's R and every device.

    noise maps a device's name to its drain current noise in A^2/Hz. An element's series R is a
    noise voltage 4kTR, put across the element as the current 4kTR/|Z|^2. Elements named in quiet
    and elements without a name or a resistance give nothing.
    """
    voltages, transfer = wnl.responses(net, frequency)
    s = 2j * math.pi * frequency
    rs = np.broadcast_to(np.asarray(net.rs, float), (voltages.shape[0],))
    gain = transfer[:, net.drive] / rs
    powers = {"source": 4 * BOLTZMANN * source_kelvin * rs * np.abs(gain) ** 2}
    for element in net.elements:
        if not element.name or element.name in quiet or np.all(np.asarray(element.r) == 0):
            continue
        impedance = element.r + s * element.l + (0 if element.c is None else 1 / (s * element.c))
        current = 4 * BOLTZMANN * kelvin * np.asarray(element.r, float) / np.abs(impedance) ** 2
        powers[element.name] = powers.get(element.name, 0) + current * np.abs(_transfer(transfer, element.a, element.b)) ** 2
    for device in net.devices:
        if device.name not in noise:
            raise LinearError(f"no drain noise for device {device.name}")
        powers[device.name] = noise[device.name] * np.abs(_transfer(transfer, device.drain, device.source)) ** 2
    return powers, voltages


def _split(powers, name, parts):
    """Share a series R's noise among its parts, {name: ohm}, which add up to the element's R."""
    total = sum(parts.values())
    whole = powers.pop(name)
    for part, ohm in parts.items():
        if ohm:
            powers[part] = whole * ohm / total


def figures(predictor, values, layout=True, sb_open=False):
    """S11, S21 and NF at the band centre, and each contributor's share of the output noise.

    values are those of Predictor.values_at, with drain noise. The load's own noise is left out,
    which gives the noise figure of the two-port between 50 ohm terminations, and the source is
    at 290 K while every other resistor is at the corner's temperature.
    """
    noise = {role: _noise_of(values, role) for role in wnl.ROLES}
    net = network(predictor, values, layout, sb_open)
    spec = predictor.design.spec
    frequency = spec.band_centre_mhz * 1e6
    powers, voltages = noise_powers(net, noise, frequency, predictor.corner.temp + KELVIN)

    # the SA and SB wiring sit in series with L_A's and L_B's own R
    value = predictor.values
    _split(powers, "l_a", {"l_a": predictor.series_ohm(value["la"]), "sa_wiring": value["rla"] - predictor.series_ohm(value["la"])})
    if not sb_open:
        _split(powers, "l_b", {"l_b": predictor.series_ohm(value["lb"]), "sb_wiring": value["rlb"] - predictor.series_ohm(value["lb"])})
    powers["package"] = powers.pop("package_vdd") + powers.pop("package_vss")

    total = sum(powers.values())
    nodes = wnl.NODES
    s11 = 2 * voltages[:, nodes.index("p1")] - 1
    s21 = 2 * voltages[:, nodes.index("p2")] * math.sqrt(spec.source_ohm / spec.load_ohm)
    single = lambda array: float(array[0]) if array.shape == (1,) else array
    return Figures(s11_db=single(20 * np.log10(np.abs(s11))), s21_db=single(20 * np.log10(np.abs(s21))),
                   nf_db=single(10 * np.log10(total / powers["source"])),
                   shares={name: single(np.broadcast_to(power / total, total.shape)) for name, power in powers.items()})
