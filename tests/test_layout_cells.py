import klayout.db as db
import pytest

from drawing import region as own, region_deep as flat
from towline import design
from towline.layout import cells, layers
from towline.netlist import PORTS

DEFAULT = "design/lna900/design.toml"


@pytest.fixture(scope="module")
def built():
    chosen = design.read(DEFAULT)
    core, top = cells.build(chosen)
    return chosen, core, top


def texts(cell, metal):
    shapes = cell.shapes(cell.layout().layer(*layers.LABEL[metal]))
    return {shape.text_string: shape.text_pos for shape in shapes.each() if shape.is_text()}


def test_both_cells_build(built):
    _, core, top = built
    assert core.cell.name == "lna_core" and top.name == "lna"
    assert not core.cell.bbox().empty()
    assert top.bbox() == core.cell.bbox()


def test_lna_holds_the_core_as_an_instance(built):
    _, core, top = built
    children = [instance.cell.name for instance in top.each_inst()]
    assert children == ["lna_core"]
    for layer in (layers.DIFF, layers.POLY, layers.MET1, layers.MET2, layers.CAPM):
        assert own(top, layer).is_empty()


@pytest.mark.parametrize("which", ["core", "top"])
def test_every_port_is_labelled_on_its_pin(built, which):
    _, core, top = built
    cell = core.cell if which == "core" else top
    for net in PORTS:
        pin = core.pins[net]
        found = texts(cell, pin.metal)
        assert net in found, f"{net} has no label in {cell.name}"
        assert pin.box.contains(found[net])
        assert not (own(cell, layers.PIN[pin.metal]) & db.Region(pin.box)).is_empty()
        assert not (flat(cell, layers.METAL[pin.metal]) & db.Region(pin.box)).is_empty()


def test_pins_reach_the_cell_edge(built):
    _, core, _ = built
    edge = core.cell.bbox()
    for net in PORTS:
        box = core.pins[net].box
        touches = {box.left - edge.left, edge.right - box.right, box.bottom - edge.bottom, edge.top - box.top}
        assert min(touches) <= 125, net


def test_guard_ring_encloses_every_gate(built):
    _, core, _ = built
    ring = [polygon for polygon in own(core.cell, layers.TAP).each() if polygon.holes()]
    assert len(ring) == 1
    inside = db.Region([db.Polygon(list(ring[0].each_point_hole(index))) for index in range(ring[0].holes())])
    gates = flat(core.cell, layers.POLY) & flat(core.cell, layers.DIFF)
    assert not gates.is_empty()
    assert (gates - inside).is_empty()


def test_gate_count(built):
    chosen, core, _ = built
    gates = flat(core.cell, layers.POLY) & flat(core.cell, layers.DIFF)
    assert gates.count() == chosen.main.fingers + chosen.cascode.fingers + chosen.aux.fingers


def test_write(tmp_path):
    paths = cells.write(design.read(DEFAULT), tmp_path)
    assert [path.name for path in paths] == ["lna_core.gds", "lna.gds"]
    for path in paths:
        layout = db.Layout()
        layout.read(str(path))
        names = {cell.name for cell in layout.each_cell()}
        assert path.stem in names and "lna_core" in names


def test_decoupling_keeps_clear_of_out(built):
    # OUT's trunk beside C_DEC's plates coupled 11 fF into the bonded supplies and took mu below 1
    _, core, _ = built
    decap = [instance.bbox() for instance in core.cell.each_inst() if instance.cell.name == "lna_core_cdec"]
    assert len(decap) == 1
    out = core.pins["OUT"].box
    assert decap[0].left - out.right > 40000
