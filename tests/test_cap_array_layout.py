# ----------------------------------------------------------------------
# test_cap_array_layout.py  drawn cap_array units, pitches and pins
# ----------------------------------------------------------------------

import klayout.db as db
import pytest

from arcsize.layout import cap_array, centroid, kit
from arcsize.netlist import render
from arcsize.netlist.render import RenderError
from conftest import DESIGN

PORTS = {
    "SUMP":  "TopMetal1",
    "SUMN":  "TopMetal1",
    "C1P":   "Metal4",
    "C2P":   "Metal3",
    "C1N":   "Metal4",
    "C2N":   "Metal3",
    "DUMMY": "TopMetal1",
}

SUMMING_APART_UM = 8.0       # SUMP to SUMN sheet, least


@pytest.fixture(scope="module")
def sizes():
    return render.load_sizes(DESIGN)["cap_array"]


@pytest.fixture(scope="module")
def drawn(sizes):
    layout = kit.new_layout()
    return layout, cap_array.draw(layout, sizes)


# ==== units ============================================================

def test_every_place_holds_one_unit_at_its_pitch(sizes, drawn):
    layout, top = drawn
    grid = centroid.generate(sizes["c1_units"], sizes["c2_units"])
    xs, ys = cap_array.positions(sizes)
    expected = {(round(x / kit.DBU), round(y / kit.DBU)) for y in ys for x in xs}
    found = [instance.trans.disp for instance in top.each_inst()]
    assert all(layout.cell(instance.cell_index).name.startswith("cmim") for instance in top.each_inst())
    assert {(point.x, point.y) for point in found} == expected
    assert len(found) == len(expected)


def test_drawn_unit_size_follows_the_sizes(sizes, drawn):
    layout, top = drawn
    mim = db.Region(top.begin_shapes_rec(kit.layer(layout, "MIM")))
    boxes = {(shape.bbox().width(), shape.bbox().height()) for shape in mim.each()}
    assert boxes == {(round(sizes["unit_w"] / kit.DBU), round(sizes["unit_l"] / kit.DBU))}


# ==== pins =============================================================

@pytest.mark.parametrize("port, metal", PORTS.items())
def test_each_port_labelled_on_its_pin(drawn, port, metal):
    layout, top = drawn
    texts = [shape.text for shape in top.shapes(kit.layer(layout, metal, kit.TEXT_DATATYPE)).each()
             if shape.is_text() and shape.text.string == port]
    assert len(texts) == 1
    point = texts[0].trans.disp
    pins = db.Region(top.shapes(kit.layer(layout, metal, kit.PIN_DATATYPE)))
    metal_shapes = db.Region(top.shapes(kit.layer(layout, metal)))
    probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    assert not (probe & pins).is_empty()
    assert not (probe & metal_shapes).is_empty()


def pin_point(layout, top, port):
    metal = PORTS[port]
    texts = [shape.text for shape in top.shapes(kit.layer(layout, metal, kit.TEXT_DATATYPE)).each()
             if shape.is_text() and shape.text.string == port]
    return texts[0].trans.disp


def test_every_port_leaves_on_the_east_edge(drawn):
    layout, top = drawn
    east = top.bbox().right
    for port in PORTS:
        assert east - pin_point(layout, top, port).x <= round(1.0 / kit.DBU), port


def test_summing_sheets_kept_apart(drawn):
    # each sheet is the TopMetal1 polygon under its pin
    layout, top = drawn
    metal = db.Region(top.shapes(kit.layer(layout, "TopMetal1"))).merged()
    sheets = {}
    for port in ("SUMP", "SUMN"):
        point = pin_point(layout, top, port)
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        sheets[port] = metal.interacting(probe)
        assert sheets[port].count() == 1
    near = sheets["SUMP"].separation_check(sheets["SUMN"], round(SUMMING_APART_UM / kit.DBU))
    assert near.is_empty()


def test_pattern_rows_keep_to_one_side(sizes):
    grid = centroid.generate(sizes["c1_units"], sizes["c2_units"])
    assert centroid.sides_apart(grid)


# ==== sizes ============================================================

@pytest.mark.parametrize("changes, problem", [
    ({"unit_w": -5.6}, "unit_w"),
    ({"unit_l": 0}, "unit_l"),
    ({"unit_w": "5.6"}, "unit_w"),
    ({"unit_l": None}, "unit_l"),
    ({"c1_units": "16"}, "c1_units"),
    ({"c2_units": 0}, "c2_units"),
    ({"c1_units": 139, "c2_units": 138}, "does not fit"),
    ({"c1_units": 15, "c2_units": 15}, "both odd"),
    ({"unit_w": 2.2, "unit_l": 2.2}, "too narrow for a 1.64 um TopMetal1 link"),
])
def test_garbled_or_oversized_sizes_fail(sizes, changes, problem):
    changed = dict(sizes)
    changed.update(changes)
    with pytest.raises(RenderError, match=problem):
        cap_array.draw(kit.new_layout(), changed)


def test_smallest_unit_with_a_link_draws(sizes):
    # the PCell insets its top plate by 0.47 um at 2.2 um and 0.24 um at 3 um
    changed = dict(sizes, unit_w=2.6, unit_l=2.6)
    assert cap_array.draw(kit.new_layout(), changed).name == "cap_array"


def test_sizes_must_be_a_mapping():
    with pytest.raises(RenderError, match="mapping"):
        cap_array.draw(kit.new_layout(), [5.6, 5.6, 16, 15])


def test_centroid_report_at_the_design(sizes):
    report = cap_array.centroid_report(sizes)
    assert report["C1P_C2P"] < 1e-9 and report["C1N_C2N"] < 1e-9
    assert all(value < 1e-9 for value in report.values())
