import klayout.db as db
import pytest

from heavyoxide import build
from heavyoxide.layout import nm
from heavyoxide.rules import rules
from heavyoxide.template import template


def region(cell, name):
    return db.Region(cell.cell.begin_shapes_rec(cell.layout.layer(*rules().layer(name))))


def on_grid(value_nm, pitch):
    return value_nm % nm(pitch) == 0


def box_of(corners):
    return db.Box(*map(nm, corners))


@pytest.fixture(scope="module", params=build.DRAWN)
def cell(request):
    return build.generate(request.param)


def test_size_is_whole_sites_and_one_row(cell):
    t = template()
    box = region(cell, "prBoundary.boundary").bbox()
    assert box.left == box.bottom == 0
    assert on_grid(box.width(), t.site_width)
    assert box.height() == nm(t.height)


def test_every_gate_is_thick_oxide_and_long_enough(cell):
    gates = region(cell, "GatPoly") & region(cell, "Activ")
    assert (gates - region(cell, "ThickGateOx")).is_empty()
    for gate in gates.each():
        assert gate.bbox().width() >= nm(rules()["Gat.a3"])


def test_gate_columns_lie_on_the_metal2_grid(cell):
    for gate in (region(cell, "GatPoly") & region(cell, "Activ")).each():
        assert on_grid(gate.bbox().center().x, template().site_width)


def test_signal_pins_hold_a_grid_landing(cell):
    t, via = template(), nm(rules()["V1.a"])
    for net, corners in cell.pins.items():
        if net in ("VDD", "VSS"):
            continue
        boxes = [box_of(one) for one in corners]
        assert any(on_grid(box.center().x, t.site_width) and on_grid(box.center().y, t.metal1_pitch) for box in boxes), net
        assert all(box.width() >= via for box in boxes), net


def test_rails_span_the_cell(cell):
    t = template()
    metal = region(cell, "Metal1").merged()
    width = region(cell, "prBoundary.boundary").bbox().width()
    for y in (0, t.height):
        rail = metal.interacting(db.Region(db.Box(0, nm(y) - 1, 1, nm(y) + 1)))
        assert rail.bbox().left <= 0 and rail.bbox().right >= width


def test_keeper_has_one_gate_contact():
    cell = build.generate("hvd_pch")
    t = template()
    keeper_x = nm(4 * t.site_width)
    poly = region(cell, "GatPoly").merged()
    keeper = [piece for piece in poly.each() if piece.bbox().center().x == keeper_x and piece.bbox().width() == nm(t.keeper_length)]
    assert len(keeper) == 1
    contacts = region(cell, "Cont").interacting(db.Region(keeper[0]))
    assert contacts.count() == 1


def test_dynamic_node_is_no_pin():
    assert set(build.generate("hvd_pch").pins) == {"A", "EVAL", "Y", "VDD", "VSS"}
