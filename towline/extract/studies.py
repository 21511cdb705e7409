"""Window and order studies of the fits, and their tables."""

from .checks import POLYNOMIAL_LIMIT, read_polynomial
from .conditions import (CACHE, CHARGE_POINTS, DRAIN_WINDOW_V, LIMITS, ORDER, POLYNOMIAL, STUDY_VDS_V, WINDOW_V, Device,
                         ExtractError, Span, corner)
from .fits import charge_fit, coefficients, local_fit, local_fit_3d, operating_point
from .sweeps import gate_column, gate_sweep, gate_sweep_line, terminal_grid

# window and order study
STUDY_WINDOWS_V = (0.005, 0.01, 0.02, 0.04, 0.08)
STUDY_ORDERS = (3, 4, 5, 6, 7)
STUDY_DRAIN_WINDOWS_V = (0.02, 0.04, 0.08)
FLAT = 1e-3

# bulk and charge study
STUDY_VBS_V = -0.01
STUDY_BULK_WINDOWS_V = (0.005, 0.01, 0.02, 0.04)
STUDY_CHARGE_WINDOWS_V = (0.01, 0.02, 0.05, 0.1, 0.2)
STUDY_CHARGE_ORDERS = (2, 4, 6)


def worst_error(fitted, expected):
    """Largest relative error of g1, g2 and g3 among Taylor coefficients c0, c1, ..."""
    return max(abs(fitted[power] / expected[f"g{power}"] - 1) for power in (1, 2, 3))


def study_table(corner, cases, polynomial, cache=CACHE):
    """g1, g2, g3 of each case against window and order, and the error on the known polynomial."""
    sweeps = {name: gate_sweep(corner, device, vds, cache=cache) for name, (device, vgs, vds) in cases.items()}
    known = gate_sweep_line(corner, polynomial.line(), polynomial.vds, cache=cache)
    expected = polynomial.expected()
    table = {}
    for order in STUDY_ORDERS:
        for window in STUDY_WINDOWS_V:
            cell = {}
            for name, (device, vgs, vds) in cases.items():
                cell[name] = local_fit(sweeps[name].voltage, sweeps[name].current, vgs, window, order)[1:4]
            fitted = local_fit(known.voltage, known.current, polynomial.centre, window, order)
            cell["polynomial"] = worst_error(fitted, expected)
            table[window, order] = cell
    return table


def pick(table, names, flat=FLAT, limit=POLYNOMIAL_LIMIT):
    """Widest window, then lowest order, whose g3 is within flat of all four neighbours for every case."""
    windows = sorted({window for window, _ in table})
    orders = sorted({order for _, order in table})
    chosen = None
    for order in orders[1:-1]:
        for window in windows[1:-1]:
            here = table[window, order]
            place, level = windows.index(window), orders.index(order)
            neighbours = [table[windows[place - 1], order], table[windows[place + 1], order],
                          table[window, orders[level - 1]], table[window, orders[level + 1]]]
            steady = all(abs(other[name][2] / here[name][2] - 1) <= flat for name in names for other in neighbours)
            if steady and here["polynomial"] <= limit:
                if chosen is None or window > chosen[0] or (window == chosen[0] and order < chosen[1]):
                    chosen = (window, order)
    if chosen is None:
        raise ExtractError(f"no window and order keep g3 within {100 * flat:g} % of its neighbours")
    return chosen


def drain_window_table(corner, cases, window, order, cache=CACHE):
    """Coefficients of each case against the drain half-width of the local grid."""
    return {(name, drain_window): coefficients(corner, device, vgs, vds, window, order, drain_window, cache)
            for name, (device, vgs, vds) in cases.items() for drain_window in STUDY_DRAIN_WINDOWS_V}


def study(chosen, corner_name="tt", path=LIMITS, polynomial_path=POLYNOMIAL, vds=STUDY_VDS_V, cache=CACHE):
    each = corner(corner_name, path)
    cases = {}
    for role in ("main", "aux"):
        transistor = getattr(chosen, role)
        device = Device.of(transistor)
        current = getattr(chosen.bias, f"{role}_ma") * 1e-3 / transistor.fingers
        cases[role] = (device, operating_point(each, device, current, vds, cache), vds)
    table = study_table(each, cases, read_polynomial(polynomial_path), cache)
    return cases, table, pick(table, list(cases))


# printing

def print_study(chosen, arguments):
    cases, table, (window, order) = study(chosen, arguments.corner, arguments.limits, cache=arguments.cache)
    print(f"study at {arguments.corner}, V_DS {STUDY_VDS_V:g} V; g1 in mS, g2 in mA/V^2, g3 in mA/V^3 per finger")
    names = list(cases)
    print("| order | window mV | " + " | ".join(f"{name} g1 | {name} g2 | {name} g3" for name in names) + " | polynomial error % |")
    print("|---|---|" + "---|" * (3 * len(names) + 1))
    for (each_window, each_order), cell in table.items():
        values = " | ".join(" | ".join(f"{value * 1e3:.6g}" for value in cell[name]) for name in names)
        print(f"| {each_order} | {each_window * 1e3:g} | {values} | {100 * cell['polynomial']:.2g} |")
    print(f"chosen: window {window * 1e3:g} mV, order {order}")

    terms = ("gds", "K2gm", "K2gd", "K2x", "K3gm", "K3gd", "K3x1", "K3x2")
    print(f"two-dimensional terms against the drain half-width, gate window {window * 1e3:g} mV, order {order}")
    print("| finger | drain window mV | " + " | ".join(terms) + " |")
    print("|---|---|" + "---|" * len(terms))
    each = corner(arguments.corner, arguments.limits)
    for (name, drain_window), found in drain_window_table(each, cases, window, order, arguments.cache).items():
        print(f"| {name} | {drain_window * 1e3:g} | " + " | ".join(f"{getattr(found, term):.5g}" for term in terms) + " |")

    print(f"coefficients at the chosen settings (window {window * 1e3:g} mV, order {order}, drain window {DRAIN_WINDOW_V * 1e3:g} mV)")
    print("| finger | W/L um | I_D uA | V_GS V | g1 mS | g2 mA/V^2 | g3 mA/V^3 | gds uS | cgs fF | cgd fF | cgg fF |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for name, (device, vgs, vds) in cases.items():
        found = coefficients(each, device, vgs, vds, window, order, cache=arguments.cache)
        print(f"| {name} | {device.label()} | {found.id * 1e6:.4g} | {vgs:.5f} | {found.g1 * 1e3:.5g} | {found.g2 * 1e3:.5g} | "
              f"{found.g3 * 1e3:.5g} | {found.gds * 1e6:.5g} | {found.cgs * 1e15:.4g} | {found.cgd * 1e15:.4g} | {found.cgg * 1e15:.4g} |")
    _print_terminal_study(each, cases, arguments.cache)


def _print_terminal_study(each, cases, cache):
    """Bulk terms against the bulk half-width, and the gate-charge terms against window and order."""
    terms = ((0, 0, 1), (0, 0, 2), (0, 0, 3), (1, 0, 1), (1, 0, 2), (2, 0, 1))
    print(f"bulk terms against the bulk half-width, V_BS {STUDY_VBS_V:g} V, gate and drain windows "
          f"{WINDOW_V * 1e3:g} and {DRAIN_WINDOW_V * 1e3:g} mV, order {ORDER}")
    print("| finger | bulk window mV | " + " | ".join("G" + "".join(map(str, term)) for term in terms) + " |")
    print("|---|---|" + "---|" * len(terms))
    for name, (device, vgs, vds) in cases.items():
        for bulk_window in STUDY_BULK_WINDOWS_V:
            centre, windows = (vgs, vds, STUDY_VBS_V), (WINDOW_V, DRAIN_WINDOW_V, bulk_window)
            spans = [Span.around(middle, window) for middle, window in zip(centre, windows)]
            found = local_fit_3d(terminal_grid(each, device, *spans, cache=cache), centre, windows, ORDER)
            print(f"| {name} | {bulk_window * 1e3:g} | " + " | ".join(f"{found[term]:.4g}" for term in terms) + " |")

    print(f"gate-charge terms Q[0,1] in fF/V and Q[0,2] in fF/V^2 against window and order, "
          f"{CHARGE_POINTS} points a side, V_BS {STUDY_VBS_V:g} V")
    print("| finger | window mV | " + " | ".join(f"order {order}" for order in STUDY_CHARGE_ORDERS) + " |")
    print("|---|---|" + "---|" * len(STUDY_CHARGE_ORDERS))
    for name, (device, vgs, vds) in cases.items():
        for window in STUDY_CHARGE_WINDOWS_V:
            column = gate_column(each, device, vgs, vds, STUDY_VBS_V, window, CHARGE_POINTS, cache)
            cells = []
            for order in STUDY_CHARGE_ORDERS:
                found = charge_fit(column, vgs, window, order)
                cells.append(f"{found[0, 1] * 1e15:.5g} / {found[0, 2] * 1e15:.5g}")
            print(f"| {name} | {window * 1e3:g} | " + " | ".join(cells) + " |")
