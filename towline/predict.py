"""Volterra prediction of a design's IM3 from the extracted coefficients, and its null in aux bias."""

import argparse
import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
from scipy import interpolate, optimize

from . import design as designs
from . import extract, lumped, volterra, wnl

F1 = 895e6
F2 = 905e6
LEVELS_DBM = (-60.0, -55.0, -50.0)

# null search: aux gate bias around the design's, and the points of the aux capacitances
NULL_SPAN_V = 0.15
NULL_STEP_V = 0.5e-3
CAPACITANCE_POINTS = 7
OFF_VGS_V = 0.0
PASSIVE_CORNER = {"typical": "nom", "high": "high", "low": "low"}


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
        self.design, self.corner, self.cache = chosen, corner, cache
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

        # The cascode's drain sits below the supply by its design current in L_D's resistance.
        self.drain_v = corner.vdd - (bias.main_ma + bias.aux_ma) * 1e-3 * series(board.l_d_nh)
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

    def device(self, role, vgs, vds):
        transistor = self.design.main if role == "main" else self.design.aux
        finger = self.main if role == "main" else self.aux
        found = extract.coefficients(self.corner, finger, vgs, vds, cache=self.cache)
        return _scaled(found.g1, found.g2, found.g3, found.cgs, found.cgg - found.cgs, transistor.fingers)

    def circuit(self, bias):
        main = self.device("main", bias.main_vgs, bias.main_vds)
        if bias.sb_open:
            # SB floats up until M_B is off, so only its gate capacitance to X and bulk is seen
            point = extract.small_signal(self.corner, self.aux, OFF_VGS_V, bias.vx, self.cache)
            fingers = self.design.aux.fingers
            aux = _scaled(0.0, 0.0, 0.0, point.cgs, point.cgg - point.cgs, fingers)
        else:
            aux = self.device("aux", bias.aux_vgs, bias.aux_vds)
        return lumped.Circuit(main=main, aux=aux, sb_open=bias.sb_open, **self.values)

    # null

    def sweep(self, vbm, vbas):
        """Circuits over aux gate voltages at a fixed main bias.

        The aux V_DS is held at the middle point's value and its capacitances are interpolated from
        CAPACITANCE_POINTS operating points, so that the sweep costs a few ngspice runs.
        """
        first, gates = self.aux_gates(vbm, vbas)
        main = self.device("main", first.main_vgs, first.main_vds)
        vds = first.aux_vds
        fingers = self.design.aux.fingers

        sweep = extract.gate_sweep(self.corner, self.aux, vds, cache=self.cache)
        knots = np.linspace(gates.min(), gates.max(), CAPACITANCE_POINTS)
        points = [extract.small_signal(self.corner, self.aux, float(v), vds, self.cache) for v in knots]
        cgs = np.interp(gates, knots, [p.cgs for p in points])
        cgd = np.interp(gates, knots, [p.cgg - p.cgs for p in points])

        circuits = []
        for vgs, each_cgs, each_cgd in zip(gates, cgs, cgd):
            taylor = extract.local_fit(sweep.voltage, sweep.current, vgs, extract.WINDOW_V, extract.ORDER)
            aux = _scaled(taylor[1], taylor[2], taylor[3], each_cgs, each_cgd, fingers)
            circuits.append(lumped.Circuit(main=main, aux=aux, **self.values))
        return circuits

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
        """Aux gate voltage of the least |H3| within NULL_SPAN_V of centre."""
        centre = self.design_bias().vba if centre is None else centre
        vbas = np.arange(centre - NULL_SPAN_V, centre + NULL_SPAN_V + NULL_STEP_V / 2, NULL_STEP_V)
        try:
            return least(vbas, np.abs(volterra.h3(self.sweep(vbm, vbas), F1, F2)))
        except PredictError as error:
            raise PredictError(f"{self.corner.name}: {error}") from None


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


def _scaled(g1, g2, g3, cgs, cgd, fingers):
    return lumped.Device(g1=fingers * g1, g2=fingers * g2, g3=fingers * g3, cgs=fingers * cgs, cgd=fingers * cgd)


def row(chosen, corner):
    """Prediction at the design currents with the pin wiring, and the null of the aux bias."""
    predictor = Predictor(chosen, corner, wiring=True)
    bias = predictor.design_bias()
    circuit = predictor.circuit(bias)
    main_part, aux_part = volterra.im3_parts(circuit, F1, F2)
    ratio = aux_part / main_part
    removed = predictor.circuit(dataclasses.replace(bias, sb_open=True, aux_a=0.0))
    model = wnl.x_currents(wnl.lna(predictor, wnl.values_at(predictor, bias)), F1, F2)
    removed_bias = dataclasses.replace(bias, sb_open=True, aux_a=0.0)
    model_removed = wnl.x_currents(wnl.lna(predictor, wnl.values_at(predictor, removed_bias), sb_open=True), F1, F2)
    model_ratio = model.aux[0] / model.main[0]
    text = (f"{corner.name:8} {bias.main_a * 1e3:8.3f} {bias.aux_a * 1e3:8.3f} {bias.vbm:7.4f} {bias.vba:7.4f} "
            f"{volterra.iip3_dbm(circuit, F1, F2):9.2f} {volterra.iip3_dbm(removed, F1, F2):9.2f} {abs(ratio):8.3f} "
            f"{math.degrees(np.angle(ratio)):7.1f} {model.iip3_dbm[0]:9.2f} {model_removed.iip3_dbm[0]:9.2f} "
            f"{abs(model_ratio):8.3f} {math.degrees(np.angle(model_ratio)):7.1f}")
    # A sweep whose least |H3| sits at its edge has no null to report.
    try:
        null = predictor.null(bias.vbm, bias.vba)
    except PredictError as error:
        if "edge" not in str(error):
            raise
        return text + f" {'edge':>8} {'':>9}"
    at_null = predictor.circuit(predictor.bias(bias.vbm, null))
    return text + f" {null:8.4f} {volterra.iip3_dbm(at_null, F1, F2):9.2f}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m towline.predict")
    parser.add_argument("design", nargs="?", default=extract.DESIGN)
    parser.add_argument("--limits", default=extract.LIMITS)
    parser.add_argument("--out", default="build/predict/predict.txt")
    args = parser.parse_args(argv)
    try:
        chosen = designs.read(args.design)
        found = extract.corners(args.limits)
        rows = extract.across(list(found.values()), lambda corner: row(chosen, corner))
    except (designs.DesignError, extract.ExtractError, PredictError, volterra.VolterraError, wnl.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    lines = [f"Prediction of {args.design} at the design currents, with the pin wiring; "
             f"tones at {F1 / 1e6:g} and {F2 / 1e6:g} MHz",
             "Volterra columns, then the weak-nonlinearity model's (WNL), then the Volterra null of VBA",
             f"{'corner':8} {'main mA':>8} {'aux mA':>8} {'vbm V':>7} {'vba V':>7} {'IIP3 dBm':>9} {'SB open':>9} "
             f"{'aux/main':>8} {'phase':>7} {'WNL IIP3':>9} {'SB open':>9} {'aux/main':>8} {'phase':>7} "
             f"{'null V':>8} {'at null':>9}"] + rows
    text = "\n".join(lines)
    print(text)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
