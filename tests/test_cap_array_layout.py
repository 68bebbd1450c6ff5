# ----------------------------------------------------------------------
# test_cap_array_layout.py  drawn cap_array units, pitches and pins
# ----------------------------------------------------------------------

import klayout.db as db
import pytest

from arcsize.layout import cap_array, centroid, kit
from arcsize.netlist import render
from arcsize.netlist.render import RenderError

PORTS = {
    "SUMP":  "TopMetal1",
    "SUMN":  "TopMetal1",
    "C1P":   "Metal5",
    "C2P":   "Metal4",
    "C1N":   "Metal5",
    "C2N":   "Metal4",
    "DUMMY": "Metal5",
}


@pytest.fixture(scope="module")
def sizes():
    return render.load_sizes()["cap_array"]


@pytest.fixture(scope="module")
def drawn(sizes):
    layout = kit.new_layout()
    return layout, cap_array.draw(layout, sizes)


# ==== units ============================================================

def test_every_place_holds_one_unit_at_its_pitch(sizes, drawn):
    layout, top = drawn
    grid = centroid.generate(sizes["c1_units"], sizes["c2_units"])
    pitch_x, pitch_y = cap_array.pitches(sizes)
    expected = {(round(column * pitch_x / kit.DBU), round(row * pitch_y / kit.DBU))
                for row in range(len(grid)) for column in range(len(grid[0]))}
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


# ==== sizes ============================================================

@pytest.mark.parametrize("changes, problem", [
    ({"unit_w": -5.6}, "unit_w"),
    ({"unit_l": 0}, "unit_l"),
    ({"unit_w": "5.6"}, "unit_w"),
    ({"unit_l": None}, "unit_l"),
    ({"c1_units": "16"}, "c1_units"),
    ({"c2_units": 0}, "c2_units"),
    ({"c1_units": 157, "c2_units": 156}, "does not fit"),
    ({"unit_w": 4.5, "unit_l": 4.5}, "at least 4.54 um"),
])
def test_garbled_or_oversized_sizes_fail(sizes, changes, problem):
    changed = dict(sizes)
    changed.update(changes)
    with pytest.raises(RenderError, match=problem):
        cap_array.draw(kit.new_layout(), changed)


def test_smallest_unit_with_four_tracks_draws(sizes):
    changed = dict(sizes, unit_w=4.55, unit_l=4.55)
    assert cap_array.draw(kit.new_layout(), changed).name == "cap_array"


def test_sizes_must_be_a_mapping():
    with pytest.raises(RenderError, match="mapping"):
        cap_array.draw(kit.new_layout(), [5.6, 5.6, 16, 15])


def test_centroid_report_at_the_first_cut(sizes):
    report = cap_array.centroid_report(sizes)
    assert report["C1P_C2P"] < 1e-9 and report["C1N_C2N"] < 1e-9
    assert all(value < 1e-9 for value in report.values())
