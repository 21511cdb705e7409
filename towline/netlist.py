"""Schematic netlists of the cells and the bench parameters, from the design file."""

import math
from pathlib import Path

from .design import BIAS_BLOCK_ALLOWANCE_MA

NFET = "sky130_fd_pr__nfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"
XHIGH_PO = "sky130_fd_pr__res_xhigh_po"

PORTS = ("RFIN", "SA", "SB", "OUT", "VDD", "VSS", "VBM", "VBA")


def _head(design, cell):
    return f"* {cell}: written by towline.netlist from {design.path}; do not edit\n"


def _fingers(prefix, device, drain, gate, source):
    return [f"X{prefix}{n} {drain} {gate} {source} VSS {NFET} W={device.finger_width_um:g} L={device.length_um:g}"
            for n in range(1, device.fingers + 1)]


def _mims(prefix, part, top, bottom):
    return [f"X{prefix}{n} {top} {bottom} {MIM} W={part.width_um:g} L={part.length_um:g}" for n in range(1, part.units + 1)]


def lna_core(design):
    lines = [_head(design, "lna_core") + f".subckt lna_core {' '.join(PORTS)}"]

    # main, cascode and aux devices
    lines += _fingers("MA", design.main, "X", "RFIN", "SA")
    lines += _fingers("MC", design.cascode, "OUT", "VDD", "X")
    lines += _fingers("MB", design.aux, "X", "GB", "SB")

    # C_EX gate to source, C_C source to aux gate; bottom plates on SA
    lines += _mims("CEX", design.c_ex, "RFIN", "SA")
    lines += _mims("CC", design.c_c, "GB", "SA")
    lines += _mims("CD", design.c_dec, "VDD", "VSS")

    # gate bias resistors
    lines.append(f"XRGA VBM RFIN VSS {XHIGH_PO} W={design.r_ga.width_um:g} L={design.r_ga.length_um:g}")
    lines.append(f"XRGB VBA GB VSS {XHIGH_PO} W={design.r_gb.width_um:g} L={design.r_gb.length_um:g}")
    return "\n".join(lines + [".ends lna_core", ""])


def lna(design):
    ports = " ".join(PORTS)
    return _head(design, "lna") + f".subckt lna {ports}\nXcore {ports} lna_core\n.ends lna\n"


# the sp bench's grid: SP_STEP_HZ steps from about 0.1 GHz to at least 6 GHz, through the band centre
SP_STEP_HZ = 10e6
SP_LOW_HZ = 100e6
SP_HIGH_HZ = 6e9


def sp_grid(spec):
    """First and last frequency and count of the sp bench's grid, one of whose points is the band centre."""
    centre = spec.centre_hz
    start = centre - SP_STEP_HZ * math.ceil((centre - SP_LOW_HZ) / SP_STEP_HZ - 1e-9)
    points = math.ceil((SP_HIGH_HZ - start) / SP_STEP_HZ - 1e-9) + 1
    return start, start + (points - 1) * SP_STEP_HZ, points


def board(design):
    """Off-tile parts and bias for the benches. An inductor is L with a series R of wL/Q."""
    spec, part = design.spec, design.board
    lines = [_head(design, "the bench parameters")]

    def series(nanohenry):
        return spec.omega * nanohenry * 1e-9 / spec.inductor_q

    def inductor(name, nanohenry):
        return f".param {name}={nanohenry:g}n r{name}={series(nanohenry):.6g}"

    lines += [inductor("lg", part.l_g_nh), inductor("la", part.l_a_nh), inductor("lb", part.l_b_nh), inductor("ld", part.l_d_nh)]
    lines.append(f".param cout={part.c_out_pf:g}p cblock={part.c_block_pf:g}p rsource={spec.source_ohm:g} rload={spec.load_ohm:g}")
    lines.append(f".param fcentre={spec.band_centre_mhz:g}e6")
    first, second = spec.tones_hz
    lines.append(f".param ftone1={first / 1e6:g}e6 ftone2={second / 1e6:g}e6 twindow={spec.window_s * 1e9:g}n")
    start, stop, points = sp_grid(spec)
    lines.append(f".param spstart={start / 1e6:g}e6 spstop={stop / 1e6:g}e6 sppoints={points}")

    # Replica stand-ins for lna_bias: one finger of each device at its share of the current.
    # Each replica's source resistor is its device's finger count times the inductor R and
    # the pin wiring that the extracted block adds. The cascode replica is narrowed to the
    # current density of M_C, which also carries the aux current.
    main, aux, bias = design.main, design.aux, design.bias
    cascode_width = design.cascode.finger_width_um * bias.main_ma / (bias.main_ma + bias.aux_ma)
    lines.append(f".param imain={bias.main_ma:g}m iaux={bias.aux_ma:g}m")
    lines.append(f".param wrep_main={main.finger_width_um:g} lrep_main={main.length_um:g} irep_main={bias.main_ma / main.fingers:.6g}m "
                 f"nrep_main={main.fingers} rwire_main={bias.main_wiring_ohm:g}")
    lines.append(f".param wrep_cas={cascode_width:.4g} lrep_cas={design.cascode.length_um:g}")
    lines.append(f".param wrep_aux={aux.finger_width_um:g} lrep_aux={aux.length_um:g} irep_aux={bias.aux_ma / aux.fingers:.6g}m "
                 f"nrep_aux={aux.fingers} rwire_aux={bias.aux_wiring_ohm:g}")

    # the stand-in draws the budget's allowance for lna_bias from the supply pins
    lines.append(f".param iallowance={BIAS_BLOCK_ALLOWANCE_MA:g}m")
    return "\n".join(lines) + "\n"


def write(design, root="."):
    root = Path(root)
    files = {root / "cells/lna_core.spice": lna_core(design), root / "cells/lna.spice": lna(design),
             root / "benches/design.spice": board(design)}
    for path, text in files.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return list(files)
