"""The amplifier core lna_core and the top cell lna."""

import dataclasses
import math
from pathlib import Path

import klayout.db as db

from ..netlist import PORTS
from . import layers, mim, mos, resistor, tap
from .mos import IMPLANT, Terminal, label
from .via import array, cut, draw, fill, snap_down, snap_up, stack

# clearances in nm (met2 needs 280 beside a wire over 3 um wide, met3 400)
CLEAR = 300
WIDE_CLEAR = 450
INSET = 200
RING_CLEARANCE = 300
RING_WIDTH = 340

# Room between the stack and the aux device for the VDD join and the X bridge.
AUX_GAP = 1300

# Met3 that is not part of a bottom plate keeps 1.34 um from capm (Magic's capm.11),
# so each drop onto a top plate strap lands this far above the plates.
MIM_CLEAR = 1340

# The SA and OUT sheets stop short of the stack's end so that the X met3 can widen there.
SHEET_END = 600

# wire widths and pin lengths
RFIN_WIDTH = 700
RFIN_PIN = 1000
BIAS_PIN = 600
VDD_WIDTH = 400
SB_WIDTH = 4000
OUT_WIDTH = 5000
SA_PIN = 3200
GB_DROP = 2000
PIN_LENGTH = 1000


@dataclasses.dataclass
class Core:
    """lna_core as drawn, with the pin of each port in the cell's coordinates."""

    layout: db.Layout
    cell: db.Cell
    pins: dict


def _place(cell, drawn, trans):
    """Insert drawn as an instance under trans; returns its terminals moved with it."""
    cell.insert(db.CellInstArray(drawn.cell.cell_index(), trans))
    return {net: [Terminal(found.metal, found.box.transformed(trans)) for found in pieces]
            for net, pieces in drawn.terminals.items()}


def _by_height(terminals):
    return sorted((found.box for found in terminals), key=lambda box: box.bottom)


def _grid(units):
    """(columns, rows) of a MIM array, as square as the unit count allows."""
    columns = max(count for count in range(1, math.isqrt(units) + 1) if units % count == 0)
    return columns, units // columns


def _vias(cell, box, below, above):
    """Cuts between two wires that both already cover box."""
    joint = cut(below, above)
    for piece in array(box, joint):
        draw(cell, joint.layer, piece)


def _capacitor(layout, name, part):
    columns, rows = _grid(part.units)
    return mim.capacitor(layout, part.width_um, part.length_um, columns, rows, name)


def _capm_top(capacitor):
    return capacitor.terminals["top"][0].box.bottom - mim.MET3_ENCLOSURE


def lna_core(design):
    """Draw lna_core from the design; returns a Core."""
    layout = db.Layout()
    layout.dbu = layers.DBU
    cell = layout.create_cell("lna_core")

    # main and cascode stack at the origin
    main = mos.cascode_stack(layout, "lna_core_stack", design.main.fingers, design.main.finger_width_um,
                             design.main.length_um)
    stacked = _place(cell, main, db.Trans())
    source, node_x, drain = (stacked[net][0].box for net in ("S", "X", "D"))
    ga_bottom, ga_top = _by_height(stacked["GA"])
    gc_bottom, shield, gc_top = _by_height(stacked["GC"])
    left, right = source.left, source.right
    stack_box = main.cell.bbox()

    # aux device, mirrored so that its drain strap lines up with node X
    aux = mos.nfet(layout, "lna_core_aux", design.aux.fingers, design.aux.finger_width_um, design.aux.length_um)
    aux_drain = aux.boxes("D")[0]
    aux_trans = db.Trans(db.Trans.M0, right + AUX_GAP - aux_drain.left, node_x.top + aux_drain.bottom)
    auxed = _place(cell, aux, aux_trans)
    aux_source, aux_drain = auxed["S"][0].box, auxed["D"][0].box
    gb_bottom, gb_top = _by_height(auxed["G"])
    aux_box = aux.cell.bbox().transformed(aux_trans)

    # RFIN: gate bars joined on the left, dropped to met4 below the stack
    connector_right = left - CLEAR
    connector_left = connector_right - RFIN_WIDTH
    drop = db.Box(connector_left, stack_box.bottom - 510, connector_right, stack_box.bottom + 190)
    stack(cell, drop, "met2", "met4")
    for bar in (ga_bottom, ga_top):
        draw(cell, "met2", db.Box(connector_left, bar.bottom, left, bar.top))

    # C_EX below the stack, its top plate strap under the drop
    c_ex = _capacitor(layout, "lna_core_cex", design.c_ex)
    strap_left = c_ex.terminals["top"][0].box.left
    ex_trans = db.Trans(db.Vector(connector_left - 500 - strap_left, drop.bottom - MIM_CLEAR - 200 - _capm_top(c_ex)))
    ex = _place(cell, c_ex, ex_trans)
    ex_strap = ex["top"][0].box
    ex_box = c_ex.cell.bbox().transformed(ex_trans)
    ex_sheet = db.Box(ex_box.left, ex_box.bottom, ex_box.right, ex_strap.bottom)
    ex_capm_top = ex_sheet.top - mim.MET3_ENCLOSURE
    draw(cell, "met4", db.Box(connector_left, ex_strap.top - 200, connector_right, drop.top))

    # R_GA left of the stack: r1 on RFIN, r0 on VBM. Its poly must start above the C_EX
    # plates, since capm may not straddle poly (capm.10).
    r_ga = resistor.resistor(layout, design.r_ga.width_um, design.r_ga.length_um, name="lna_core_rga")
    r0_local = r_ga.terminals["r0"][0].box
    r_ga_trans = db.Trans(db.Vector(stack_box.left - 370 - r_ga.keepout.right, ex_capm_top + 1000 - r0_local.bottom))
    r_ga_ends = _place(cell, r_ga, r_ga_trans)
    r_ga_keepout = r_ga.keepout.transformed(r_ga_trans)
    rfin_head, vbm_head = r_ga_ends["r1"][0].box, r_ga_ends["r0"][0].box
    rfin_y = snap_down(rfin_head.center().y)
    rfin_wire = db.Box(connector_left, rfin_y - RFIN_PIN // 2, connector_right, rfin_y + RFIN_PIN // 2)
    draw(cell, "met2", db.Box(connector_left, drop.bottom, connector_right, rfin_wire.top))
    vbm_y = snap_down(vbm_head.center().y)
    vbm_wire = db.Box(vbm_head.left, vbm_y - BIAS_PIN // 2, connector_left - CLEAR, vbm_y + BIAS_PIN // 2)

    # SA: source strap up to the C_EX bottom plate on met3, over one row of via2 so that the X
    # met3 can take the rest of the strap
    via2 = cut("met2", "met3")
    sa_sheet = db.Box(left + INSET, ex_sheet.top - 100, right - SHEET_END,
                      source.bottom + via2.size + 2 * via2.above_enclosure[0])
    draw(cell, "met3", sa_sheet)
    _vias(cell, sa_sheet & source, "met2", "met3")
    sa_wire = db.Box(ex_sheet.left, ex_sheet.top - SA_PIN, ex_sheet.left + 1000, ex_sheet.top)

    # VDD on met3 over the shield strap, between the X and OUT sheets
    vdd_sheet = db.Box(left + INSET, shield.bottom, right - SHEET_END, shield.top)
    draw(cell, "met3", vdd_sheet)
    _vias(cell, vdd_sheet, "met2", "met3")

    # X: met3 over its strap and the upper source strap, and a met2 bridge to the aux drain
    x_sheet = db.Box(left + INSET, sa_sheet.top + WIDE_CLEAR, right, vdd_sheet.bottom - CLEAR)
    x_over_aux = db.Box(sa_sheet.right + WIDE_CLEAR, max(aux_drain.bottom, ex_capm_top + MIM_CLEAR),
                        aux_drain.right, aux_drain.top)
    neck = db.Box(right, node_x.bottom, right + CLEAR, node_x.top)
    bridge = db.Box(neck.right, gc_bottom.top + CLEAR, aux_drain.left, shield.bottom - CLEAR)
    draw(cell, "met2", neck)
    draw(cell, "met2", bridge)
    for box in (x_sheet, x_over_aux):
        draw(cell, "met3", box)
    for box in (x_sheet & node_x, x_over_aux & bridge, x_over_aux & aux_drain):
        _vias(cell, box, "met2", "met3")

    # OUT: drain strap on met3, then a trunk over the top gate bars
    out_sheet = db.Box(left + INSET, vdd_sheet.top + WIDE_CLEAR, right - SHEET_END, drain.top)
    draw(cell, "met3", out_sheet)
    _vias(cell, out_sheet & drain, "met2", "met3")
    middle = snap_down((left + right) // 2)

    # VDD: cascode gate bars joined on met1 right of the stack
    vdd_left, vdd_right = right + 225, right + 225 + VDD_WIDTH
    for bar in (gc_bottom, gc_top):
        draw(cell, "met2", db.Box(right, bar.bottom, vdd_right, bar.top))
        fill(cell, db.Box(vdd_left, bar.bottom, vdd_right, bar.top), "met1", "met2")
    draw(cell, "met1", db.Box(vdd_left, gc_bottom.bottom, vdd_right, gc_top.top))

    # GB: aux gate bars joined on met1 right of the aux device
    join_left, join_right = aux_source.right + 140, aux_source.right + 425
    for bar in (gb_bottom, gb_top):
        draw(cell, "met1", db.Box(bar.right, bar.bottom, join_right, bar.top))

    # C_C right of C_EX, below the aux device, with the gate drop onto its top plate strap
    c_c = _capacitor(layout, "lna_core_cc", design.c_c)
    gb_drop_top = gb_bottom.bottom - 160
    gb_drop_bottom = gb_drop_top - 600
    cc_left = ex_sheet.right - mim.MET3_ENCLOSURE + mim.UNIT_SPACE
    cc_trans = db.Trans(db.Vector(cc_left, gb_drop_bottom - MIM_CLEAR - 60 - _capm_top(c_c)))
    cc = _place(cell, c_c, cc_trans)
    cc_strap = cc["top"][0].box
    cc_sheet = c_c.cell.bbox().transformed(cc_trans)
    drop_middle = snap_down((max(cc_strap.left, gb_bottom.left) + min(cc_strap.right, gb_bottom.right)) // 2)
    gb_drop = db.Box(drop_middle - GB_DROP // 2, gb_drop_bottom, drop_middle + GB_DROP // 2, gb_drop_top)
    stack(cell, gb_drop, "met1", "met4")
    draw(cell, "met1", db.Box(gb_drop.left, gb_drop.bottom, gb_drop.right, gb_bottom.top))
    draw(cell, "met4", db.Box(gb_drop.left, cc_strap.top - 200, gb_drop.right, gb_drop.top))

    # bottom plates of C_EX and C_C joined across the gap
    draw(cell, "met3", db.Box(ex_sheet.right - 200, max(ex_sheet.bottom, cc_sheet.bottom),
                              cc_sheet.left + 200, max(ex_sheet.top, cc_strap.bottom)))

    # R_GB above the aux device: r1 on GB, r0 on VBA
    r_gb = resistor.resistor(layout, design.r_gb.width_um, design.r_gb.length_um, name="lna_core_rgb")
    turn = db.Trans(db.Trans.R270, 0, 0)
    turned_keepout = r_gb.keepout.transformed(turn)
    turned_r1 = r_gb.terminals["r1"][0].box.transformed(turn)
    r_gb_trans = db.Trans(db.Trans.R270, join_right - turned_r1.right, aux_box.top + 105 - turned_keepout.bottom)
    r_gb_ends = _place(cell, r_gb, r_gb_trans)
    r_gb_keepout = r_gb.keepout.transformed(r_gb_trans)
    gb_head, vba_head = r_gb_ends["r1"][0].box, r_gb_ends["r0"][0].box
    draw(cell, "met1", db.Box(join_left, gb_bottom.bottom, join_right, gb_head.top))
    vba_x = snap_down(vba_head.center().x)

    # VDD: cascode gate join up to a met4 run over the devices, out to C_DEC's top strap
    parts_top = (cell.bbox() + r_gb_keepout).top
    run = db.Box(vdd_left, parts_top + CLEAR, vdd_right, parts_top + CLEAR + mim.STRAP)
    vdd_drop = stack(cell, run, "met2", "met4")
    draw(cell, "met2", db.Box(vdd_left, gc_top.bottom, vdd_right, vdd_drop["met2"].top))

    # SB: the source strap turns up to the top edge, clear of the GB join
    sb_left = snap_up(join_right + CLEAR)
    sb_riser = db.Box(sb_left, aux_source.bottom, sb_left + SB_WIDTH, run.top)
    draw(cell, "met2", db.Box(aux_source.right, aux_source.bottom, sb_riser.right, aux_source.top))

    # C_DEC right of everything, its top strap level with the VDD run. The supply pins sit on
    # its two straps, so that it bridges the bond wires right at the pins.
    c_dec = _capacitor(layout, "lna_core_cdec", design.c_dec)
    dec_left = (cell.bbox() + sb_riser).right + mim.UNIT_SPACE
    dec_trans = db.Trans(db.Vector(dec_left - c_dec.cell.bbox().left, run.bottom - c_dec.terminals["top"][0].box.bottom))
    dec = _place(cell, c_dec, dec_trans)
    vdd_strap, vss_strap = dec["top"][0].box, dec["bottom"][0].box
    draw(cell, "met4", db.Box(vdd_drop["met4"].left, run.bottom, vdd_strap.left, run.top))

    # guard ring round everything drawn so far
    around = cell.bbox() + r_ga_keepout + r_gb_keepout
    ring = tap.guard_ring(cell, around, RING_CLEARANCE, RING_WIDTH)
    edge = around.enlarged(RING_CLEARANCE + RING_WIDTH + IMPLANT, RING_CLEARANCE + RING_WIDTH + IMPLANT)

    # C_DEC's bottom plate down onto the ring's bottom side
    ring_bottom = min((side.box for side in ring["VSS"] if side.box.width() > side.box.height()), key=lambda box: box.bottom)
    joint = stack(cell, db.Box(vss_strap.left, ring_bottom.bottom, vss_strap.right, ring_bottom.top), "met1", "met3")
    draw(cell, "met3", db.Box(vss_strap.left, joint["met3"].bottom, vss_strap.right, vss_strap.top))

    # wires out to the pins at the cell's edge
    wires = {
        "RFIN": ("met2", db.Box(edge.left, rfin_wire.bottom, connector_right, rfin_wire.top)),
        "VBM": ("met2", db.Box(edge.left, vbm_wire.bottom, vbm_wire.right, vbm_wire.top)),
        "SA": ("met3", db.Box(edge.left, sa_wire.bottom, sa_wire.right, sa_wire.top)),
        "SB": ("met2", db.Box(sb_riser.left, sb_riser.bottom, sb_riser.right, edge.top)),
        "OUT": ("met3", db.Box(middle - OUT_WIDTH // 2, out_sheet.bottom, middle + OUT_WIDTH // 2, edge.top)),
        "VDD": ("met4", db.Box(vdd_strap.right - PIN_LENGTH, vdd_strap.bottom, edge.right, vdd_strap.top)),
        "VSS": ("met3", db.Box(vss_strap.right - PIN_LENGTH, vss_strap.bottom, edge.right, vss_strap.top)),
        "VBA": ("met2", db.Box(vba_x - BIAS_PIN // 2, vba_head.bottom, vba_x + BIAS_PIN // 2, edge.top)),
    }
    for metal, box in wires.values():
        draw(cell, metal, box)
    _vias(cell, rfin_head & wires["RFIN"][1], "met1", "met2")
    _vias(cell, vbm_head & wires["VBM"][1], "met1", "met2")
    _vias(cell, vba_head & wires["VBA"][1], "met1", "met2")

    # pins on the outer end of each wire
    pins = {}
    for net, (metal, box) in wires.items():
        if box.left == edge.left:
            piece = db.Box(box.left, box.bottom, box.left + PIN_LENGTH, box.top)
        elif box.right == edge.right:
            piece = db.Box(box.right - PIN_LENGTH, box.bottom, box.right, box.top)
        else:
            piece = db.Box(box.left, box.top - PIN_LENGTH, box.right, box.top)
        pins[net] = Terminal(metal, piece)
    for net in PORTS:
        label(cell, net, pins[net])
    draw(cell, layers.BOUNDARY, cell.bbox())
    return Core(layout, cell, pins)


def lna(core):
    """The top cell lna: one instance of lna_core, with its ports labelled again over the core's pins."""
    cell = core.layout.create_cell("lna")
    cell.insert(db.CellInstArray(core.cell.cell_index(), db.Trans()))
    for net in PORTS:
        label(cell, net, core.pins[net])
    draw(cell, layers.BOUNDARY, core.cell.bbox())
    return cell


def build(design):
    """(core, top): lna_core and lna in one layout."""
    core = lna_core(design)
    return core, lna(core)


def write(design, out):
    """Write lna_core.gds and lna.gds under out; returns their paths."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    core, top = build(design)
    paths = []
    for cell in (core.cell, top):
        path = out / f"{cell.name}.gds"
        options = db.SaveLayoutOptions()
        options.add_cell(cell.cell_index())
        core.layout.write(str(path), options)
        paths.append(path)
    return paths
