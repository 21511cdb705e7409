import random

import klayout.db as db
import pytest

from drawing import new_layout
from towline import layoutcheck
from towline.layout import layers, mim, mos, tap, via

DBU = 0.001


def fresh():
    layout = new_layout()
    return layout, layout.create_cell("top")


def place(top, drawn, x=0):
    top.insert(db.CellInstArray(drawn.cell.cell_index(), db.Trans(db.Vector(x, 0))))
    return drawn.cell.bbox().moved(db.Vector(x, 0))


def gate_centre(drawn, x=0):
    cell = drawn.cell
    gate = db.Region(cell.shapes(cell.layout().layer(*layers.POLY))) & db.Region(cell.shapes(cell.layout().layer(*layers.DIFF)))
    return layoutcheck.at(gate.bbox().moved(db.Vector(x, 0)), DBU)


def text(cell, net, layer, box):
    cell.shapes(cell.layout().layer(*layer)).insert(db.Text(net, db.Trans(box.center())))


def remove(cell, box, on=None):
    """Clear box from the cell's own shapes on every layer, or on the given layers only."""
    for index in cell.layout().layer_indexes():
        info = cell.layout().get_info(index)
        if on is not None and (info.layer, info.datatype) not in on:
            continue
        shapes = cell.shapes(index)
        kept = db.Region(shapes) - db.Region(box)
        texts = [shape.text for shape in shapes.each() if shape.is_text()]
        shapes.clear()
        shapes.insert(kept)
        for item in texts:
            shapes.insert(item)


def ringed(layout, top, x=0, net="VSS", name="n"):
    """A one-finger nfet at x inside a guard ring whose four sides carry net."""
    device = mos.nfet(layout, name, 1, 1.0)
    sides = tap.guard_ring(top, place(top, device, x))["VSS"]
    if net:
        for side in sides:
            mos.label(top, net, side)
    return device, sides


def write(layout, tmp_path, name="case.gds"):
    path = tmp_path / name
    layout.write(str(path))
    return path


def run(layout, tmp_path):
    return layoutcheck.check(write(layout, tmp_path), "top")


def only(findings, word):
    assert len(findings) == 1, findings
    assert word in findings[0]


# good ring

def test_ring_round_nfet_passes(tmp_path, capsys):
    layout, top = fresh()
    ringed(layout, top)
    assert run(layout, tmp_path) == []
    assert layoutcheck.main([str(tmp_path / "case.gds"), "top"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "layout check: PASS"


def test_ring_in_subcell_with_top_label_passes(tmp_path):
    layout, top = fresh()
    block = layout.create_cell("block")
    _, sides = ringed(layout, block, net=None)
    top.insert(db.CellInstArray(block.cell_index(), db.Trans(db.Vector(5000, 5000))))
    mos.label(top, "VSS", mos.Terminal("met1", sides[0].box.moved(db.Vector(5000, 5000))))
    assert run(layout, tmp_path) == []


def test_label_in_subcell_alone_fails(tmp_path):
    layout, top = fresh()
    block = layout.create_cell("block")
    ringed(layout, block)
    top.insert(db.CellInstArray(block.cell_index(), db.Trans()))
    assert "no VSS label" in " ".join(run(layout, tmp_path))


# broken ring

@pytest.mark.parametrize("side", [0, 2])
def test_ring_with_one_side_removed_fails(tmp_path, capsys, side):
    layout, top = fresh()
    _, sides = ringed(layout, top)
    remove(top, sides[side].box)
    findings = run(layout, tmp_path)
    assert any("no closed p+ guard ring" in finding for finding in findings)
    assert layoutcheck.main([str(tmp_path / "case.gds"), "top"]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == f"layout check: FAIL ({len(findings)} findings)"


def test_tap_gap_under_whole_metal_fails(tmp_path):
    layout, top = fresh()
    _, sides = ringed(layout, top)
    side = sides[2].box
    remove(top, db.Box(side.left - 200, side.center().y - 200, side.right + 200, side.center().y + 200),
           [layers.TAP, layers.LICON])
    assert any("no closed p+ guard ring" in finding for finding in run(layout, tmp_path))


def test_ring_joined_at_a_corner_fails(tmp_path):
    layout, top = fresh()
    place(top, mos.nfet(layout, "n", 1, 1.0), 1500)
    pieces = [db.Box(0, 0, 4000, 400), db.Box(3600, 400, 4000, 4000), db.Box(0, 400, 400, 3600), db.Box(400, 3600, 3600, 4000)]
    for box in pieces:
        top.shapes(layout.layer(*layers.TAP)).insert(box)
        top.shapes(layout.layer(*layers.PSDM)).insert(box.enlarged(125, 125))
    assert any("no closed p+ guard ring" in finding for finding in run(layout, tmp_path))


def test_ring_crossing_nwell_fails(tmp_path):
    layout, top = fresh()
    _, sides = ringed(layout, top)
    side = sides[3].box
    top.shapes(layout.layer(*layers.NWELL)).insert(side.enlarged(500, -1000))
    assert any("no closed p+ guard ring" in finding for finding in run(layout, tmp_path))


def test_no_ring_fails(tmp_path):
    layout, top = fresh()
    device = mos.nfet(layout, "n", 1, 1.0)
    box = place(top, device)
    found = tap.tap(top, db.Box(box.left - 1000, 0, box.left - 600, 500))
    mos.label(top, "VSS", found["VSS"][0])
    findings = run(layout, tmp_path)
    assert findings[0] == "top: no closed p+ guard ring (1 open p+ tap piece)"
    assert gate_centre(device) in findings[1]
    assert len(findings) == 2


def test_ring_without_gates_fails(tmp_path):
    layout, top = fresh()
    for side in tap.guard_ring(top, db.Box(0, 0, 2000, 2000))["VSS"]:
        mos.label(top, "VSS", side)
    only(run(layout, tmp_path), "no nfet gate")


# several gates and rings

@pytest.mark.parametrize("outside", ["first", "last"])
def test_nfet_outside_ring_is_named(tmp_path, outside):
    layout, top = fresh()
    x = -30000 if outside == "first" else 30000
    if outside == "first":
        stray = mos.nfet(layout, "stray", 1, 1.0)
        place(top, stray, x)
    inner, _ = ringed(layout, top)
    if outside == "last":
        stray = mos.nfet(layout, "stray", 1, 1.0)
        place(top, stray, x)
    findings = run(layout, tmp_path)
    only(findings, gate_centre(stray, x))
    assert gate_centre(inner) not in findings[0]


def outer(sides):
    return layoutcheck.span(sides[0].box + sides[1].box, DBU)


@pytest.mark.parametrize("bad", ["first", "last"])
@pytest.mark.parametrize("fault", ["open", "VDD"])
def test_one_bad_ring_of_two_fails(tmp_path, bad, fault):
    layout, top = fresh()
    x = -30000 if bad == "first" else 30000
    roles = ["bad", "good"] if bad == "first" else ["good", "bad"]
    for role in roles:
        if role == "good":
            ringed(layout, top, 0, "VSS", "good")
            continue
        stray, sides = ringed(layout, top, x, "VDD" if fault == "VDD" else "VSS", "bad")
        if fault == "open":
            remove(top, sides[2].box)

    findings = run(layout, tmp_path)
    if fault == "open":
        only(findings, gate_centre(stray, x))
    else:
        only(findings, f"guard ring {outer(sides)} is on VDD, not VSS")


# ring net

def test_ring_on_other_net_fails(tmp_path):
    layout, top = fresh()
    _, sides = ringed(layout, top, net="VDD")
    found = tap.tap(top, db.Box(-20000, 0, -19600, 500))
    mos.label(top, "VSS", found["VSS"][0])
    only(run(layout, tmp_path), "is on VDD, not VSS")


def test_vss_label_on_separate_met1_fails(tmp_path):
    layout, top = fresh()
    _, sides = ringed(layout, top, net=None)
    piece = sides[1].box.moved(db.Vector(0, 2000))
    top.shapes(layout.layer(*layers.MET1)).insert(piece)
    mos.label(top, "VSS", mos.Terminal("met1", piece))
    only(run(layout, tmp_path), "is on no labelled net, not VSS")


def test_ring_shorted_to_another_net_fails(tmp_path):
    layout, top = fresh()
    _, sides = ringed(layout, top)
    mos.label(top, "VDD", sides[1])
    only(run(layout, tmp_path), "shorted to VDD")


def test_no_vss_label_fails(tmp_path):
    layout, top = fresh()
    ringed(layout, top, net=None)
    findings = run(layout, tmp_path)
    assert findings[0] == "top: no VSS label on li to met4"
    assert len(findings) == 2


# connectivity up to met4

def stacked(top, sides, label=layers.PIN["met4"]):
    side = sides[1].box
    drawn = via.stack(top, db.Box(side.center().x - 500, side.bottom, side.center().x + 500, side.top), "met1", "met4")
    text(top, "VSS", label, drawn["met4"])


@pytest.mark.parametrize("label", [layers.PIN["met4"], layers.LABEL["met4"]])
def test_ring_tied_on_met4_passes(tmp_path, label):
    layout, top = fresh()
    _, sides = ringed(layout, top, net=None)
    stacked(top, sides, label)
    assert run(layout, tmp_path) == []


@pytest.mark.parametrize("cut", [layers.LICON, layers.MCON, layers.VIA1, layers.VIA2, layers.VIA3])
def test_ring_with_missing_cut_fails(tmp_path, cut):
    layout, top = fresh()
    _, sides = ringed(layout, top, net=None)
    stacked(top, sides)
    top.shapes(layout.layer(*cut)).clear()
    only(run(layout, tmp_path), "not VSS")


# MIM on the ring: via3 over capm reaches the top plate, not met3

def mim_on_ring(top, sides, layout):
    """A MIM whose bottom plate is wired down to the ring and whose top plate carries VDD."""
    side = sides[1].box
    capacitor = mim.capacitor(layout, 5.0, 5.0)
    bottom = capacitor.terminals["bottom"][0].box
    shift = db.Vector(side.center().x - bottom.center().x, side.top + 3000 - bottom.bottom)
    top.insert(db.CellInstArray(capacitor.cell.cell_index(), db.Trans(shift)))
    joint = via.stack(top, db.Box(side.center().x - 500, side.bottom, side.center().x + 500, side.top), "met1", "met3")
    via.draw(top, "met3", db.Box(joint["met3"].left, joint["met3"].bottom, joint["met3"].right, bottom.top + shift.y))
    mos.label(top, "VDD", mos.Terminal("met4", capacitor.terminals["top"][0].box.moved(shift)))


def test_ring_on_mim_bottom_plate_passes(tmp_path):
    layout, top = fresh()
    _, sides = ringed(layout, top)
    mim_on_ring(top, sides, layout)
    assert run(layout, tmp_path) == []


def test_via3_beside_mim_shorts_ring(tmp_path):
    layout, top = fresh()
    _, sides = ringed(layout, top)
    mim_on_ring(top, sides, layout)
    side = sides[1].box
    via.stack(top, db.Box(side.center().x - 500, side.top + 1000, side.center().x + 500, side.top + 1600), "met3", "met4")
    via.draw(top, "met4", db.Box(side.center().x - 500, side.top + 1000, side.center().x + 500, side.top + 9000))
    only(run(layout, tmp_path), "shorted to VDD")


# unreadable input

def test_missing_file_fails(tmp_path):
    assert layoutcheck.check(tmp_path / "absent.gds", "top") == [f"{tmp_path / 'absent.gds'}: no such file"]
    assert layoutcheck.main([str(tmp_path / "absent.gds"), "top"]) == 1


def test_missing_cell_fails(tmp_path):
    layout, top = fresh()
    ringed(layout, top)
    only(layoutcheck.check(write(layout, tmp_path), "lna_core"), "no cell lna_core")


@pytest.mark.parametrize("content", ["random", "truncated", "empty"])
def test_garbled_file_fails(tmp_path, content):
    layout, top = fresh()
    ringed(layout, top)
    whole = write(layout, tmp_path, "whole.gds").read_bytes()
    data = {"random": random.Random(1).randbytes(4096), "truncated": whole[:len(whole) // 2], "empty": b""}[content]
    path = tmp_path / "garbled.gds"
    path.write_bytes(data)
    only(layoutcheck.check(path, "top"), "unreadable layout")
    assert layoutcheck.main([str(path), "top"]) == 1


# known misses

@pytest.mark.xfail(strict=True, reason="a net is named by its labels, so a ring carrying its own VSS label "
                   "passes even when it is not wired to the rest of VSS")
def test_ring_labelled_but_not_wired_to_vss(tmp_path):
    layout, top = fresh()
    _, sides = ringed(layout, top)
    piece = sides[1].box.moved(db.Vector(0, 2000))
    top.shapes(layout.layer(*layers.MET1)).insert(piece)
    mos.label(top, "VSS", mos.Terminal("met1", piece))
    assert run(layout, tmp_path) != []


@pytest.mark.xfail(strict=True, reason="a gate is an nfet only under nsdm, so an n-diffusion that lost its "
                   "implant is not seen; DRC flags the missing implant")
def test_nfet_without_nsdm_outside_ring(tmp_path):
    layout, top = fresh()
    ringed(layout, top)
    stray = mos.nfet(layout, "stray", 1, 1.0)
    stray.cell.shapes(layout.layer(*layers.NSDM)).clear()
    place(top, stray, 30000)
    assert run(layout, tmp_path) != []
