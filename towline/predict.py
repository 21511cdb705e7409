"""Volterra prediction of a design's IM3 from the extracted coefficients, and its null in aux bias."""

import argparse
import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
from scipy import interpolate, optimize

from . import design as designs
from . import extract, lumped, twotone, volterra, wnl

LEVELS_DBM = (-60.0, -55.0, -50.0)

# null search: aux gate bias around the design's, and the points of the aux capacitances
NULL_SPAN_V = 0.1
NULL_COARSE_V = 5e-3
NULL_STEP_V = 0.5e-3
PASSIVE_CORNER = {"typical": "nom", "high": "high", "low": "low"}
ROLES = ("main", "aux", "cascode")


@dataclasses.dataclass(frozen=True)
class Tones:
    """One IM3 product with the tone order that puts it at 2 f2 - f1 of the models."""
    first: float
    second: float

    @property
    def product(self):
        return 2 * self.second - self.first

    @property
    def name(self):
        return f"{twotone.mhz(self.product)} MHz"

    def figure(self, frequency):
        """Name of the two-tone deck's transimpedance from X to the load at frequency."""
        return "zt" + twotone.tag(twotone.mhz(frequency))


def products(chosen_spec):
    """Both IM3 products of the specification's tones, the upper first."""
    first, second = chosen_spec.tones_hz
    return (Tones(first, second), Tones(second, first))

# Term groups that the Volterra model keeps beside each device's gm, gds, gmb and capacitances:
# those that move their path's IM3 by more than 0.5 dB in the term study at tt (doc/wnl.md).
GROUPS = {"main": ("g2", "g3", "v_ds", "v_bs"), "aux": ("g2", "g3", "v_ds", "v_bs"), "cascode": ("g2", "g3", "v_ds")}


class PredictError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Bias:
    """DC operating point of the core: gate bias voltages, device voltages and currents in SI units."""
    vbm: float
    vba: float
    vx: float
    main_vgs: float
    main_vds: float
    main_a: float
    aux_vgs: float
    aux_vds: float
    aux_a: float
    sb_open: bool = False


class Predictor:
    """One design at one corner, on the schematic (wiring=False) or with the pin wiring in series."""

    def __init__(self, chosen, corner, wiring=False, cache=extract.CACHE):
        self.design, self.corner, self.cache, self.wiring = chosen, corner, cache, wiring
        self.main = extract.Device.of(chosen.main)
        self.aux = extract.Device.of(chosen.aux)
        self.cascode = extract.Device.of(chosen.cascode)
        board, bias = chosen.board, chosen.bias
        series = lambda nanohenry: self.series_ohm(nanohenry * 1e-9)
        capacitor = PASSIVE_CORNER[corner.cap]
        resistor = PASSIVE_CORNER[corner.res]
        self.values = {
            "rs": chosen.spec.source_ohm, "cblock": board.c_block_pf * 1e-12,
            "lg": board.l_g_nh * 1e-9, "rlg": series(board.l_g_nh),
            "rga": chosen.r_ga.value_kohm(resistor) * 1e3, "cex": chosen.c_ex.value_pf(capacitor) * 1e-12,
            "la": board.l_a_nh * 1e-9, "rla": series(board.l_a_nh) + (bias.main_wiring_ohm if wiring else 0.0),
            "cc": chosen.c_c.value_pf(capacitor) * 1e-12, "rgb": chosen.r_gb.value_kohm(resistor) * 1e3,
            "lb": board.l_b_nh * 1e-9, "rlb": series(board.l_b_nh) + (bias.aux_wiring_ohm if wiring else 0.0),
        }

        self.load = {"ld": board.l_d_nh * 1e-9, "rld": series(board.l_d_nh), "cout": board.c_out_pf * 1e-12,
                     "rload": chosen.spec.load_ohm}
        self.decoupling = chosen.c_dec.value_pf(capacitor) * 1e-12

        # The cascode's drain sits below the supply by its design current in L_D's resistance.
        self.drain_v = corner.vdd - (bias.main_ma + bias.aux_ma) * 1e-3 * series(board.l_d_nh)
        self.frequency = chosen.spec.centre_hz
        self.tones = chosen.spec.tones_hz
        self.products = products(chosen.spec)
        self._grids = {}

    def series_ohm(self, henry):
        """Series resistance of an off-tile inductor, omega L / Q at the band centre."""
        return self.design.spec.omega * henry / self.design.spec.inductor_q

    # DC

    def _finger_current(self, role):
        if role not in self._grids:
            device = self.main if role == "main" else self.aux
            surface = extract.grid(self.corner, device, cache=self.cache)
            self._grids[role] = interpolate.RegularGridInterpolator((surface.vds, surface.vgs), surface.current, method="cubic")
        return lambda vgs, vds: float(self._grids[role]([[vds, vgs]])[0])

    def _device_dc(self, role, gate_v, vx):
        """V_GS and current of one device with its gate at gate_v, drain at vx and its source resistance."""
        transistor = self.design.main if role == "main" else self.design.aux
        resistance = self.values["rla"] if role == "main" else self.values["rlb"]
        finger = self._finger_current(role)

        def excess(vgs):
            source_v = gate_v - vgs
            return transistor.fingers * finger(vgs, vx - source_v) - source_v / resistance

        low = gate_v - min(0.2, gate_v)
        if excess(gate_v) <= 0 or excess(low) >= 0:
            raise PredictError(f"{self.corner.name}: no {role} operating point with its gate at {gate_v:.4g} V")
        vgs = _root(excess, low, gate_v, f"{self.corner.name}: {role} V_GS")
        return vgs, (gate_v - vgs) / resistance

    def bias(self, vbm, vba, sb_open=False):
        """Operating point for gate bias voltages vbm and vba, V_X from the cascode finger."""
        vx = 0.8 * self.corner.vdd / 1.8
        cascode = self.design.cascode.fingers
        for _ in range(30):
            main_vgs, main_a = self._device_dc("main", vbm, vx)
            if sb_open:
                aux_vgs, aux_a = vba, 0.0
            else:
                aux_vgs, aux_a = self._device_dc("aux", vba, vx)
            moved = extract.cascode_vx(self.corner, self.cascode, (main_a + aux_a) / cascode, self.corner.vdd,
                                       self.drain_v, cache=self.cache)
            if abs(moved - vx) < 1e-7:
                break
            vx = moved
        else:
            raise PredictError(f"{self.corner.name}: V_X did not settle")
        return Bias(vbm=vbm, vba=vba, vx=vx, main_vgs=main_vgs, main_vds=vx - (vbm - main_vgs), main_a=main_a,
                    aux_vgs=aux_vgs, aux_vds=vx - (vba - aux_vgs), aux_a=aux_a, sb_open=sb_open)

    def bias_for(self, main_a, aux_a):
        """Gate bias voltages that give the two device currents."""
        def gate(role, current, vx):
            transistor = self.design.main if role == "main" else self.design.aux
            resistance = self.values["rla"] if role == "main" else self.values["rlb"]
            finger = self._finger_current(role)
            source_v = current * resistance
            vgs = _root(lambda v: transistor.fingers * finger(v, vx - source_v) - current, 0.05, self.corner.vdd,
                        f"{self.corner.name}: {role} V_GS for {current * 1e3:.4g} mA")
            return vgs + source_v

        vx = extract.cascode_vx(self.corner, self.cascode, (main_a + aux_a) / self.design.cascode.fingers,
                                self.corner.vdd, self.drain_v, cache=self.cache)
        return self.bias(gate("main", main_a, vx), gate("aux", aux_a, vx))

    def design_bias(self):
        return self.bias_for(self.design.bias.main_ma * 1e-3, self.design.bias.aux_ma * 1e-3)

    # small signal

    def terminal_biases(self, bias):
        """(v_gs, v_ds, v_bs) of each device at a DC point, every bulk on VSS.

        With SB open M_B is taken as off at v_gs = OFF_VGS_V with its source at V_BA.
        """
        main = (bias.main_vgs, bias.main_vds, -(bias.vbm - bias.main_vgs))
        if bias.sb_open:
            off = lumped.OFF_VGS_V
            aux = (off, bias.vx - bias.vba + off, -(bias.vba - off))
        else:
            aux = (bias.aux_vgs, bias.aux_vds, -(bias.vba - bias.aux_vgs))
        cascode = (self.corner.vdd - bias.vx, self.drain_v - bias.vx, -bias.vx)
        return {"main": main, "aux": aux, "cascode": cascode}

    def fingers_of(self, role):
        return getattr(self, role), getattr(self.design, role).fingers

    def values_at(self, bias):
        """Values of the three devices at a DC point."""
        found = {}
        for role, (vgs, vds, vbs) in self.terminal_biases(bias).items():
            finger, fingers = self.fingers_of(role)
            found[role] = finger_values(self.corner, finger, fingers, vgs, vds, vbs, self.cache, self.frequency)
        return found

    def aux_values(self, vbm, vbas):
        """Values of the three devices over aux gate voltages, batched, and the aux V_GS of each.

        M_A and M_C stay at the middle point's bias, and the aux V_DS and V_BS are held there. The aux
        Taylor terms are fitted at every point on one grid, and its capacitances, charges and drain noise
        are interpolated between CAPACITANCE_POINTS operating points, so that a sweep costs a few ngspice runs.
        """
        corner, cache = self.corner, self.cache
        first, gates = self.aux_gates(vbm, vbas)
        values = self.values_at(first)
        _, vds, vbs = self.terminal_biases(first)["aux"]
        finger, fingers = self.fingers_of("aux")

        step = extract.WINDOW_V / extract.LOCAL_POINTS
        start = math.floor((gates.min() - extract.WINDOW_V) / step - 1) * step
        stop = start + step * math.ceil((gates.max() + extract.WINDOW_V - start) / step + 1)
        surface = extract.terminal_grid(corner, finger, extract.Span(start, stop, step),
                                        extract.Span.around(vds, extract.DRAIN_WINDOW_V),
                                        extract.Span.around(vbs, extract.BULK_WINDOW_V), cache=cache)
        windows = (extract.WINDOW_V, extract.DRAIN_WINDOW_V, extract.BULK_WINDOW_V)
        fits = [extract.local_fit_3d(surface, (float(vgs), vds, vbs), windows, extract.ORDER) for vgs in gates]
        taylor = {key: fingers * np.array([fit[key] for fit in fits]) for key in fits[0] if sum(key) <= 3}

        knots = np.linspace(gates.min(), gates.max(), lumped.CAPACITANCE_POINTS)
        capacitances = np.array([extract.admittance(corner, finger, float(v), vds, vbs, cache=cache).capacitance
                                 for v in knots])
        charges = np.array([extract.charge_taylor(corner, finger, float(v), vds, vbs, cache=cache) for v in knots])
        noise = extract.drain_noise(corner, finger, knots, vds, vbs, frequency=self.frequency, cache=cache)

        def between(table):
            flat = table.reshape(len(knots), -1)
            return fingers * np.stack([np.interp(gates, knots, flat[:, k]) for k in range(flat.shape[1])],
                                      axis=-1).reshape(-1, 3, 3)

        values = spread(values, len(gates))
        values["aux"] = Values(conductance=linear_conductance(taylor), capacitance=between(capacitances),
                               taylor={key: value for key, value in taylor.items() if sum(key) in (2, 3)},
                               charge=between(charges), noise=fingers * np.interp(gates, knots, noise))
        return first, gates, values

    def circuits(self, values, sb_open=False, lb=None, rlb=None):
        """The Volterra model's circuits of device values batched over a sweep, with L_B and its R if given."""
        batch = np.shape(values["aux"].conductance)[0] if np.ndim(values["aux"].conductance) == 3 else None
        lbs = np.broadcast_to(self.values["lb"] if lb is None else lb, (batch or 1,))
        rlbs = np.broadcast_to(self.values["rlb"] if rlb is None else rlb, (batch or 1,))
        found = []
        for index in range(batch or 1):
            pick = (lambda array: np.asarray(array)[index]) if batch else np.asarray
            devices = {role: lumped_device(values[role], pick, GROUPS[role]) for role in ROLES}
            if sb_open:
                # M_B off: its fitted terms are noise about zero, its capacitances stay
                devices["aux"] = dataclasses.replace(devices["aux"], g1=0.0, g2=0.0, g3=0.0, gds=0.0, gmb=0.0, terms={})
            passives = dict(self.values, lb=float(lbs[index]), rlb=float(rlbs[index]))
            found.append(lumped.Circuit(**passives, **devices, sb_open=sb_open, **self.load))
        return found if batch else found[0]

    def circuit(self, bias):
        return self.circuits(self.values_at(bias), sb_open=bias.sb_open)

    # null

    def sweep(self, vbm, vbas):
        """The Volterra model's circuits over aux gate voltages at a fixed main bias."""
        _, _, values = self.aux_values(vbm, vbas)
        return self.circuits(values)

    def aux_gates(self, vbm, vbas):
        """The middle point's bias, and the aux V_GS at each gate voltage with its V_DS held there."""
        vbas = np.asarray(vbas, float)
        first = self.bias(vbm, float(vbas[len(vbas) // 2]))
        fingers = self.design.aux.fingers
        finger = self._finger_current("aux")
        resistance = self.values["rlb"]
        gates = []
        for vba in vbas:
            excess = lambda vgs: fingers * finger(vgs, first.aux_vds) - (vba - vgs) / resistance
            gates.append(_root(excess, vba - min(0.2, vba), vba, f"{self.corner.name}: aux V_GS at {vba:.4g} V"))
        return first, np.array(gates)

    def null(self, vbm, centre=None):
        """Aux gate voltage of the least IM3 within NULL_SPAN_V of centre, the larger product of the two.

        A coarse sweep finds the least and a fine one around it places it, since every point costs a fit.
        """
        centre = self.design_bias().vba if centre is None else centre
        try:
            coarse = np.arange(centre - NULL_SPAN_V, centre + NULL_SPAN_V + NULL_COARSE_V / 2, NULL_COARSE_V)
            found = least(coarse, larger_product(self.sweep(vbm, coarse), self.products))
            fine = np.arange(found - 2 * NULL_COARSE_V, found + 2 * NULL_COARSE_V + NULL_STEP_V / 2, NULL_STEP_V)
            return least(fine, larger_product(self.sweep(vbm, fine), self.products))
        except PredictError as error:
            raise PredictError(f"{self.corner.name}: {error}") from None


def larger_product(circuits, both):
    """The larger of the two IM3 products over the fundamental nearer to it, per circuit."""
    return np.max([np.abs(volterra.h3(circuits, tones.first, tones.second) / volterra.h1(circuits, tones.second))
                   for tones in both], axis=0)


# device values

@dataclasses.dataclass(frozen=True)
class Values:
    """Whole-device values of one transistor at its bias, arrays over a batch or single."""
    conductance: object
    capacitance: object
    taylor: dict
    charge: object
    # drain current noise in A^2/Hz at the band centre
    noise: object = None


def linear_conductance(taylor):
    """3x3 conductance of a drain current with first-order terms gm, gds and gmb, no DC gate or bulk current."""
    gm, gds, gmb = (np.asarray(taylor[key], float) for key in ((1, 0, 0), (0, 1, 0), (0, 0, 1)))
    zero = np.zeros_like(gm)
    drain = np.stack([gm, gds, -(gm + gds + gmb)], axis=-1)
    matrix = np.stack([np.stack([zero, zero, zero], axis=-1), drain, -drain], axis=-2)
    return matrix


def finger_values(corner, finger, fingers, vgs, vds, vbs, cache, frequency=extract.NOISE_HZ):
    """Values of a device of that many fingers, from the extraction of one finger at its bias.

    The conductances are the first-order Taylor terms, the capacitances, charges and drain noise
    (at frequency) ngspice's.
    """
    taylor = extract.terminal_taylor(corner, finger, vgs, vds, vbs, cache=cache)
    admittance = extract.admittance(corner, finger, vgs, vds, vbs, cache=cache)
    charge = extract.charge_taylor(corner, finger, vgs, vds, vbs, cache=cache)
    noise = extract.drain_noise(corner, finger, vgs, vds, vbs, frequency=frequency, cache=cache)
    return Values(conductance=fingers * linear_conductance(taylor), capacitance=fingers * admittance.capacitance,
                  taylor={key: fingers * value for key, value in taylor.items() if sum(key) in (2, 3)},
                  charge=fingers * np.asarray(charge), noise=fingers * noise)


def spread(values, batch):
    """Single-point values of every device, repeated over a batch."""
    return {role: Values(conductance=np.broadcast_to(found.conductance, (batch, 3, 3)),
                         capacitance=np.broadcast_to(found.capacitance, (batch, 3, 3)),
                         taylor={key: np.full(batch, value) for key, value in found.taylor.items()},
                         charge=np.broadcast_to(found.charge, (batch, 3, 3)),
                         noise=None if found.noise is None else np.full(batch, found.noise))
            for role, found in values.items()}


def lumped_device(values, pick, groups):
    """The Volterra model's device from one point of the values, with g1 to g3 and the named term groups."""
    conductance, capacitance = pick(values.conductance), pick(values.capacitance)
    taylor = {key: float(pick(value)) for key, value in values.taylor.items()}
    gm, gds = float(conductance[1, 0]), float(conductance[1, 1])
    gmb = -float(conductance[1, 2]) - gm - gds
    terms = {key: value for key, value in taylor.items()
             if key not in ((2, 0, 0), (3, 0, 0)) and lumped.term_group(key) in groups}
    own = lambda key: taylor.get(key, 0.0) if lumped.term_group(key) in groups else 0.0
    return lumped.Device(g1=gm, g2=own((2, 0, 0)), g3=own((3, 0, 0)), cgs=-float(capacitance[0, 2]), cgd=-float(capacitance[0, 1]),
                         gds=gds, gmb=gmb, capacitance=np.array(capacitance, float), terms=terms)


def least(voltages, sizes):
    """Voltage of the least size, refined by a parabola in log size through its two neighbours."""
    voltages, sizes = np.asarray(voltages, float), np.asarray(sizes, float)
    if voltages.shape != sizes.shape or voltages.size < 3:
        raise PredictError("a sweep needs three or more points, one size a voltage")
    if not (np.all(np.isfinite(sizes)) and np.all(sizes > 0)):
        raise PredictError("a swept |H3| is zero or not a finite number")
    best = int(np.argmin(sizes))
    if best in (0, sizes.size - 1):
        raise PredictError(f"the least |H3| lies at the edge of the sweep, {voltages[best]:.4g} V")
    left, middle, right = np.log(sizes[best - 1:best + 2])
    shift = 0.5 * (left - right) / (left - 2 * middle + right)
    return float(voltages[best] + shift * (voltages[best + 1] - voltages[best]))


def _root(function, low, high, what):
    try:
        return optimize.brentq(function, low, high, xtol=1e-12)
    except ValueError:
        raise PredictError(f"{what}: no solution between {low:.4g} and {high:.4g} V") from None


def lower(intercepts, both):
    """The lower of the products' IIP3, in the order of both, as text with its frequency in MHz."""
    value, tones = min(zip(intercepts, both), key=lambda pair: pair[0])
    return f"{value:6.2f}@{tones.product / 1e6:g}"


def wnl_iip3(predictor, values, sb_open=False):
    network = wnl.lna(predictor, values, sb_open=sb_open)
    return [float(wnl.x_currents(network, tones.first, tones.second).iip3_dbm[0]) for tones in predictor.products]


def _ratio_text(network, tones):
    currents = wnl.x_currents(network, *tones)
    ratio = currents.aux[0] / currents.main[0]
    return f"{abs(ratio):8.3f} {math.degrees(np.angle(ratio)):7.1f}"


def row(chosen, corner, found):
    """Prediction at the design currents on the block's network with the layout's parasitics, and its null."""
    # late import, since block imports this module
    from . import block

    predictor = Predictor(chosen, corner, wiring=True)
    bias = predictor.design_bias()
    removed_bias = dataclasses.replace(bias, sb_open=True, aux_a=0.0)
    values, removed_values = predictor.values_at(bias), predictor.values_at(removed_bias)
    text = f"{corner.name:8} {bias.main_a * 1e3:8.3f} {bias.aux_a * 1e3:8.3f} {bias.vbm:7.4f} {bias.vba:7.4f}"
    for model in ("volterra", "wnl"):
        network = block.network(predictor, values, found, model=model)
        removed = block.network(predictor, removed_values, found, sb_open=True, model=model)
        both = predictor.products
        text += (f" {lower(block.iip3(network, both)[:, 0], both):>10} {lower(block.iip3(removed, both)[:, 0], both):>10} "
                 f"{_ratio_text(network, predictor.tones)}")
    # A sweep whose least IM3 sits at its edge has no null to report.
    try:
        null = block.null(predictor, found, bias.vbm, bias.vba)
    except PredictError as error:
        if "edge" not in str(error):
            raise
        return text + f" {'edge':>8} {'':>10}"
    at_null = block.network(predictor, predictor.values_at(predictor.bias(bias.vbm, null)), found, model="volterra")
    return text + f" {null:8.4f} {lower(block.iip3(at_null, predictor.products)[:, 0], predictor.products):>10}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m towline.predict")
    parser.add_argument("design", nargs="?", default=extract.DESIGN)
    parser.add_argument("--limits", default=extract.LIMITS)
    parser.add_argument("--parasitics", default="design/lna900/parasitics.toml", help="the design's layout parasitics")
    parser.add_argument("--out", default="build/predict/predict.txt")
    args = parser.parse_args(argv)
    # late import, since both import this module
    from . import block, parasitics

    try:
        chosen = designs.read(args.design)
        found = extract.corners(args.limits)
        layout = parasitics.load(args.parasitics)
        rows = extract.across(list(found.values()), lambda corner: row(chosen, corner, layout))
    except (designs.DesignError, extract.ExtractError, PredictError, volterra.VolterraError, wnl.ModelError,
            parasitics.ParasiticsError, block.BlockError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    lines = [f"Prediction of {args.design} at the design currents on the block's network with the parasitics of "
             f"{args.parasitics}; tones at {' and '.join(f'{tone / 1e6:g}' for tone in chosen.spec.tones_hz)} MHz",
             "Volterra columns, then the weak-nonlinearity model's (WNL), then the Volterra null of VBA;",
             "IIP3 is the lower of the two products, named by its frequency in MHz, and aux/main is at "
             f"{products(chosen.spec)[0].name}",
             f"{'corner':8} {'main mA':>8} {'aux mA':>8} {'vbm V':>7} {'vba V':>7} {'IIP3 dBm':>10} {'SB open':>10} "
             f"{'aux/main':>8} {'phase':>7} {'WNL IIP3':>10} {'SB open':>10} {'aux/main':>8} {'phase':>7} "
             f"{'null V':>8} {'at null':>10}"] + rows
    text = "\n".join(lines)
    print(text)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
