"""Checks of the fits: g1 against ngspice's gm, and the fit of a known polynomial."""

import dataclasses
import math
import re

from .. import spec
from .conditions import CACHE, ORDER, POLYNOMIAL, STUDY_VDS_V, TERMINAL_POLYNOMIAL, WINDOW_V, Device, ExtractError, corner
from .fits import fit_sweep, operating_point, terminal_terms
from .sweeps import small_signal

GM_LIMIT = 1e-3
POLYNOMIAL_LIMIT = 1e-2


def check_gm(g1, gm, limit=GM_LIMIT, where=""):
    difference = g1 / gm - 1
    if not abs(difference) <= limit:
        raise ExtractError(f"{where}: fitted g1 {g1:.6g} differs from ngspice's gm {gm:.6g} by {100 * difference:+.3f} %, "
                           f"outside {100 * limit:g} %")
    return difference


def polynomial_errors(found, expected, where=""):
    """Relative error of each of g1, g2, g3 of a fit against the known polynomial."""
    errors = {}
    for name in ("g1", "g2", "g3"):
        if not expected.get(name):
            raise ExtractError(f"{where}: the known {name} is zero or missing, so its error cannot be judged")
        errors[name] = getattr(found, name) / expected[name] - 1
    return errors


def check_polynomial(found, expected, limit=POLYNOMIAL_LIMIT, where=""):
    """Raise where one of g1, g2, g3 is further than limit from the known polynomial."""
    errors = polynomial_errors(found, expected, where)
    for name, error in errors.items():
        if not abs(error) <= limit:
            raise ExtractError(f"{where}: {name} comes back as {getattr(found, name):.6g} against {expected[name]:.6g} "
                               f"({100 * error:+.3f} %), outside {100 * limit:g} %")
    return errors


def gm_points(chosen):
    """Bias points of the gm check: both finger widths at about 0.1, 2.3 and 40 uA/um."""
    points = []
    for transistor in (chosen.main, chosen.aux):
        device = Device.of(transistor)
        for density in (0.1e-6, 2.3e-6, 40e-6):
            points.append((device, density * device.finger_width_um))
    return points


def gm_check(corner, points, vds=STUDY_VDS_V, cache=CACHE):
    """Fitted g1 against ngspice's terminal (.ac) and instance gm at each point."""
    rows = []
    for device, current in points:
        vgs = operating_point(corner, device, current, vds, cache)
        found = fit_sweep(corner, device.line(), vds, vgs, cache=cache)
        point = small_signal(corner, device, vgs, vds, cache)
        rows.append({"device": device, "current": current, "vgs": vgs, "g1": found.g1, "gm_ac": point.gm_ac,
                     "gm": point.gm, "gm_over_id": found.g1 / current})
    for row in rows:
        row["difference"] = row["g1"] / row["gm_ac"] - 1
        row["instance_difference"] = row["g1"] / row["gm"] - 1
    return rows


def check_gm_rows(rows, where=""):
    for row in rows:
        check_gm(row["g1"], row["gm_ac"], where=f"{where} {row['device'].label()} at {row['current']:.4g} A")


def polynomial_check(corner, polynomial, window=WINDOW_V, order=ORDER, cache=CACHE):
    """g1, g2 and g3 of the known polynomial through the same sweep and fit as a finger."""
    return fit_sweep(corner, polynomial.line(), polynomial.vds, polynomial.centre, window, order, cache=cache)


# known polynomial

@dataclasses.dataclass(frozen=True)
class Polynomial:
    centre: float
    vds: float
    terms: tuple

    def line(self):
        """Behavioural drain current of the polynomial, in place of the finger."""
        offset = f"(v(g)-{self.centre:.15g})"
        text = ""
        for power, value in enumerate(self.terms):
            if value:
                sign = ("-" if value < 0 else "") if not text else (" - " if value < 0 else " + ")
                text += sign + f"{abs(value):.15g}" + "".join(f"*{offset}" for _ in range(power))
        return "B1 d s I = " + (text or "0")

    def expected(self):
        return {f"g{power}": self.terms[power] if power < len(self.terms) else 0.0 for power in (1, 2, 3)}


def read_polynomial(path=POLYNOMIAL):
    table = spec.load(path, "polynomial case", ExtractError)
    powers = {}
    for key, value in table.items():
        if key in ("centre_v", "vds_v"):
            continue
        match = re.fullmatch(r"a(\d)", key)
        if not match:
            raise ExtractError(f"{path}: unknown key {key}")
        powers[int(match[1])] = value
    for key in ("centre_v", "vds_v"):
        if key not in table:
            raise ExtractError(f"{path}: missing key {key}")
    for key, value in [*powers.items(), *((key, table[key]) for key in ("centre_v", "vds_v"))]:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ExtractError(f"{path}: {key} = {value!r} is not a number")
    terms = tuple(float(powers.get(power, 0.0)) for power in range(max(powers, default=0) + 1))
    return Polynomial(float(table["centre_v"]), float(table["vds_v"]), terms)


# known polynomial of three voltages

@dataclasses.dataclass(frozen=True)
class TerminalPolynomial:
    centre: tuple
    terms: dict

    def line(self):
        """Behavioural drain current in v(g), v(d) and v(b), in place of the finger."""
        offsets = [f"(v({node})-({middle:.15g}))" for node, middle in zip("gdb", self.centre)]
        text = ""
        for exponents, value in sorted(self.terms.items(), key=lambda item: (sum(item[0]), [-power for power in item[0]])):
            if value:
                sign = ("-" if value < 0 else "") if not text else (" - " if value < 0 else " + ")
                factors = "".join(f"*{offset}" for offset, power in zip(offsets, exponents) for _ in range(power))
                text += sign + f"{abs(value):.15g}" + factors
        return "B1 d s I = " + (text or "0")

    def expected(self, order=3):
        return {term: self.terms.get(term, 0.0) for term in terminal_terms(order)}


def read_terminal_polynomial(path=TERMINAL_POLYNOMIAL):
    """A known polynomial in v_gs, v_ds and v_bs; every term up to third order must be given."""
    table = spec.load(path, "terminal polynomial case", ExtractError)
    centre_keys = ("vgs_v", "vds_v", "vbs_v")
    terms = {}
    for key, value in table.items():
        if key in centre_keys:
            continue
        match = re.fullmatch(r"g(\d)(\d)(\d)", key)
        if not match:
            raise ExtractError(f"{path}: unknown key {key}")
        terms[tuple(int(digit) for digit in match.groups())] = value
    for key in [*centre_keys, *(f"g{m}{n}{l}" for m, n, l in terminal_terms(3))]:
        if key not in table:
            raise ExtractError(f"{path}: missing key {key}")
    for key, value in table.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ExtractError(f"{path}: {key} = {value!r} is not a number")
    return TerminalPolynomial(tuple(float(table[key]) for key in centre_keys),
                              {term: float(value) for term, value in terms.items()})


# printing

def print_check(chosen, arguments):
    each = corner(arguments.corner, arguments.limits)
    rows = gm_check(each, gm_points(chosen), cache=arguments.cache)
    print(f"gm check at {each.name}, V_DS {STUDY_VDS_V:g} V, window {WINDOW_V * 1e3:g} mV, order {ORDER}, limit {100 * GM_LIMIT:g} %")
    print("| finger W/L um | I_D uA | gm/I_D 1/V | g1 mS | gm (ac) mS | g1/gm - 1 | gm (instance) mS | g1/gm - 1 |")
    print("|---|---|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['device'].label()} | {row['current'] * 1e6:.4g} | {row['gm_over_id']:.3g} | {row['g1'] * 1e3:.6g} | "
              f"{row['gm_ac'] * 1e3:.6g} | {row['difference']:+.2e} | {row['gm'] * 1e3:.6g} | {row['instance_difference']:+.2e} |")
    polynomial = read_polynomial(arguments.polynomial)
    found = polynomial_check(each, polynomial, cache=arguments.cache)
    errors = polynomial_errors(found, polynomial.expected())
    print(f"polynomial check, {arguments.polynomial}, limit {100 * POLYNOMIAL_LIMIT:g} %")
    print("| term | known | fitted | error |")
    print("|---|---|---|---|")
    for name, want in polynomial.expected().items():
        print(f"| {name} | {want:.6g} | {getattr(found, name):.10g} | {errors[name]:+.2e} |")
    check_gm_rows(rows, each.name)
    check_polynomial(found, polynomial.expected(), where=f"{each.name} polynomial")
