"""S11, S21 and NF of the LNA at the band centre, from the weak-nonlinearity model's linear network."""

import dataclasses
import functools
import math

import klayout.db as db
import numpy as np

from . import block, kit, predict, wnl
from .layout import layers, mos

BOLTZMANN = 1.380649e-23
# standard noise temperature of the source
SOURCE_K = 290.0
KELVIN = 273.15

# A finger's gate poly, contacted at both ends, is a distributed line of R_sheet W / L, which
# acts as a lumped resistance of a twelfth of that (a third from one end). Magic's extraction puts
# each device's gate node in the middle of the finger, so the extracted netlist holds a quarter
# (a half from one end).
CHANNEL_DIVISOR = {"distributed": {2: 12.0, 1: 3.0}, "extracted": {2: 4.0, 1: 2.0}}
# the gate model that the block's network takes, as sign-off's extraction holds the gates
LAYOUT_CHANNEL = "extracted"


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


def poly_contact_ohm(corner):
    """Resistance of one licon on poly at the corner's resistor corner, from the kit."""
    return kit.parameter("sw_rcp1", "res", predict.PASSIVE_CORNER[corner.res])


@dataclasses.dataclass(frozen=True)
class Heads:
    """Gate contacting as the layout generator draws it."""
    ends: int
    contacts_per_end: float
    extension_um: float


@functools.lru_cache(maxsize=256)
def drawn_heads(stacked, fingers, width_um, length_um):
    """Heads of the M_A and M_C stack (stacked) or of a plain nfet, counted on the drawn cell.

    contacts_per_end is the poly licons of one end over the gates, and extension_um the narrow poly
    from the diffusion to the head, the mean of both ends.
    """
    layout = db.Layout()
    layout.dbu = layers.DBU
    if stacked:
        drawn = mos.cascode_stack(layout, "heads", fingers, width_um, length_um)
    else:
        drawn = mos.nfet(layout, "heads", fingers, width_um, length_um)
    region = lambda layer: db.Region(drawn.cell.begin_shapes_rec(layout.layer(*layer)))
    poly, diffusion, licon = region(layers.POLY), region(layers.DIFF), region(layers.LICON)
    gates = (poly & diffusion).count()
    contacts = licon.interacting(poly) - licon.interacting(diffusion)
    box = diffusion.bbox()
    above = [shape.bbox() for shape in contacts.each() if shape.bbox().bottom >= box.top]
    below = [shape.bbox() for shape in contacts.each() if shape.bbox().top <= box.bottom]
    ends = (len(above) > 0) + (len(below) > 0)
    if not gates or not ends:
        raise LinearError(f"the drawn {'stack' if stacked else 'nfet'} has no gate or no contacted head")

    # the head begins where the poly grows wider than a gate
    half = round(length_um / layers.DBU / 2) + 1
    heads = poly.sized(-half).sized(half)
    gaps = []
    if above:
        gaps.append(min(shape.bbox().bottom for shape in heads.each() if shape.bbox().bottom >= box.top) - box.top)
    if below:
        gaps.append(box.bottom - max(shape.bbox().top for shape in heads.each() if shape.bbox().top <= box.bottom))
    return Heads(ends=ends, contacts_per_end=contacts.count() / ends / gates,
                 extension_um=sum(gaps) / len(gaps) * layers.DBU)


def gate_ohm(transistor, corner, heads=None, channel="distributed"):
    """Gate resistance of a whole device, its fingers in parallel.

    Each finger is its channel poly (CHANNEL_DIVISOR) and, with heads, the narrow poly up to each
    head and the head's licons on it, the ends in parallel. The met1 and met2 bars and the route to
    the pin are left out.
    """
    heads = heads or Heads(ends=2, contacts_per_end=math.inf, extension_um=0.0)
    if channel not in CHANNEL_DIVISOR or heads.ends not in CHANNEL_DIVISOR[channel]:
        raise LinearError(f"no gate model {channel!r} for {heads.ends} contacted ends")
    sheet = poly_sheet_ohm(corner)
    finger = sheet * transistor.finger_width_um / transistor.length_um / CHANNEL_DIVISOR[channel][heads.ends]
    end = sheet * heads.extension_um / transistor.length_um + poly_contact_ohm(corner) / heads.contacts_per_end
    return (finger + end / heads.ends) / transistor.fingers


def gate_resistances(predictor, channel="distributed"):
    chosen, corner = predictor.design, predictor.corner
    found = {}
    for role in wnl.ROLES:
        transistor = getattr(chosen, role)
        heads = drawn_heads(role != "aux", transistor.fingers, transistor.finger_width_um, transistor.length_um)
        found[role] = gate_ohm(transistor, corner, heads, channel)
    return found


def _noise_of(values, role):
    noise = getattr(values[role], "noise", None)
    if noise is None:
        raise LinearError(f"the values of {role} hold no drain noise; take them from predict.finger_values "
                          f"or Predictor.values_at, which fill Values.noise")
    noise = np.asarray(noise, float)
    if not np.all(np.isfinite(noise)) or np.any(noise < 0):
        raise LinearError(f"the drain noise of {role} is negative or not a finite number")
    return noise


def source_wiring(predictor):
    """The SA and SB wiring to the device sources, which a predictor with wiring holds in R_LA and R_LB."""
    bias = predictor.design.bias
    return {"main": bias.main_wiring_ohm, "aux": bias.aux_wiring_ohm}


def network(predictor, values, layout=True, sb_open=False, channel="distributed", c_ex_ohm=0.0, found=None, lb=None,
            rlb=None, groups=None):
    """The LNA on the sp and noise benches, with the gate resistances and wiring of the layout if asked.

    The layout's wiring needs a predictor with wiring=True, whose DC solution holds the source wiring.
    c_ex_ohm is the RFIN wiring from the pin to C_EX, in series with C_EX. found, parasitics of the
    layout, sets that wiring and adds the extracted capacitance between the nets (of the named
    groups only, with groups).
    """
    if not layout:
        net = wnl.lna(predictor, values, sb_open=sb_open, lb=lb, rlb=rlb)
        return net if found is None else block.capacitances(net, found, groups)
    if not predictor.wiring:
        raise LinearError("the layout's figures need a predictor with wiring=True")
    if found is not None:
        c_ex_ohm = found.wiring["c_ex"]
    if not c_ex_ohm >= 0:
        raise LinearError(f"the C_EX wiring of {c_ex_ohm!r} ohm is not a resistance")
    sources = source_wiring(predictor)
    if sb_open:
        sources.pop("aux")
    gates = gate_resistances(predictor, channel)
    net = wnl.lna(predictor, values, sb_open=sb_open, lb=lb, rlb=rlb, gates=gates, sources=sources)
    if found is None:
        wired = {"c_ex": c_ex_ohm}
    else:
        wired = {"c_ex": c_ex_ohm, **{wnl.GATE_NODES[role]: gates[role] + found.route[role] for role in gates}}
        # the source wiring that the predictor holds in R_LA and R_LB stays there for DC, while the
        # network takes the layout's
        wired.update({wnl.SOURCE_NODES[role]: found.wiring[name] for role, name in (("main", "sa_main"), ("aux", "sb_aux"))
                      if role in sources})
    net = dataclasses.replace(net, elements=tuple(dataclasses.replace(element, r=wired[element.name])
                                                  if element.name in wired else element for element in net.elements))
    return net if found is None else block.capacitances(net, found, groups)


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


def figures(predictor, values, layout=True, sb_open=False, channel="distributed", c_ex_ohm=0.0, found=None):
    """S11, S21 and NF at the band centre, and each contributor's share of the output noise.

    values are those of Predictor.values_at, with drain noise. The load's own noise is left out,
    which gives the noise figure of the two-port between 50 ohm terminations, and the source is
    at 290 K while every other resistor is at the corner's temperature. With layout, channel
    "extracted" takes the gate poly as Magic's extraction holds it, and c_ex_ohm puts wiring in
    series with C_EX.
    """
    noise = {role: _noise_of(values, role) for role in wnl.ROLES}
    net = network(predictor, values, layout, sb_open, channel, c_ex_ohm, found)
    spec = predictor.design.spec
    frequency = spec.band_centre_mhz * 1e6
    powers, voltages = noise_powers(net, noise, frequency, predictor.corner.temp + KELVIN)

    powers["package"] = powers.pop("package_vdd") + powers.pop("package_vss")
    for role, node in wnl.SOURCE_NODES.items():
        if node in powers:
            powers[("sa_wiring", "sb_wiring")[role == "aux"]] = powers.pop(node)

    total = sum(powers.values())
    nodes = wnl.NODES
    s11 = 2 * voltages[:, nodes.index("p1")] - 1
    s21 = 2 * voltages[:, nodes.index("p2")] * math.sqrt(spec.source_ohm / spec.load_ohm)
    single = lambda array: float(array[0]) if array.shape == (1,) else array
    return Figures(s11_db=single(20 * np.log10(np.abs(s11))), s21_db=single(20 * np.log10(np.abs(s21))),
                   nf_db=single(10 * np.log10(total / powers["source"])),
                   shares={name: single(np.broadcast_to(power / total, total.shape)) for name, power in powers.items()})


def s_parameters(predictor, values, frequencies, layout=True, sb_open=False, channel="distributed", c_ex_ohm=0.0,
                 found=None):
    """S matrices at each frequency between the 50 ohm ports, (frequencies, batch, 2, 2)."""
    spec = predictor.design.spec
    if spec.source_ohm != spec.load_ohm:
        raise LinearError("the S matrix here takes one reference resistance for both ports")
    net = network(predictor, values, layout, sb_open, channel, c_ex_ohm, found)
    ports = (wnl.NODES.index("p1"), wnl.NODES.index("p2"))
    impedance = wnl.port_impedances(net, [float(frequency) for frequency in np.atleast_1d(frequencies)], ports)
    return 2 * impedance / spec.source_ohm - np.eye(2)
