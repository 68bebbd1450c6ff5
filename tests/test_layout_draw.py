# ----------------------------------------------------------------------
# test_layout_draw.py  shared drawing primitives
# ----------------------------------------------------------------------


import klayout.db as db
import pytest


from arcsize.layout import draw, kit      # noqa: E402

# ==== fixtures =========================================================


@pytest.fixture
def canvas():
    layout = db.Layout()
    layout.dbu = kit.DBU
    return draw.Canvas(layout, layout.create_cell("test"))


def region(canvas, name, datatype=0):
    number, _ = kit.LAYERS[name]
    index = canvas.layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(canvas.cell.shapes(index))


def um(value):
    return int(round(value / kit.DBU))


# ==== grid and cuts ====================================================

def test_snap_keeps_mirrored_values_mirrored():
    for value in (0.0025, 1.2375, 7.0125):
        assert draw.snap(-value) == -draw.snap(value)
    assert draw.snap(0.1234) == pytest.approx(0.125)


def test_cut_positions_fit_and_centre():
    assert draw.cut_positions(0.0, 0.16, 0.16, 0.18) == [pytest.approx(0.08)]
    assert draw.cut_positions(0.0, 0.155, 0.16, 0.18) == []
    two = draw.cut_positions(0.0, 0.50, 0.16, 0.18)
    assert len(two) == 2 and two[0] - 0.0 == pytest.approx(0.50 - two[1])
    assert len(draw.cut_positions(0.0, 0.495, 0.16, 0.18)) == 1


def test_big_via_array_takes_wider_space(canvas):
    # 4 x 4 vias at 0.22 space fit 1.60 um, only 3 x 3 at 0.29
    count = canvas.vias("Metal1", 0.0, 0.0, 1.70, 1.70)
    assert count == 9
    cuts = region(canvas, "Via1")
    assert cuts.space_check(um(draw.VIA_SPACE_BIG)).is_empty()
    small = canvas.vias("Metal1", 5.0, 0.0, 5.0 + 1.09, 1.09)
    assert small == 4


def test_no_room_for_a_cut_fails(canvas):
    with pytest.raises(draw.DrawError, match="no room"):
        canvas.contacts(0.0, 0.0, 0.15, 0.15)


# ==== stacks ===========================================================

def test_via_stack_lands_every_metal(canvas):
    canvas.via_stack(0.0, 0.0, "Metal1", "Metal3")
    for name in ("Metal1", "Metal2", "Metal3", "Via1", "Via2"):
        assert not region(canvas, name).is_empty(), name
    for name in ("Via1", "Via2"):
        cut = region(canvas, name).bbox()
        metals = ("Metal1", "Metal2") if name == "Via1" else ("Metal2", "Metal3")
        for metal in metals:
            pad = region(canvas, metal).bbox()
            assert cut.left - pad.left >= um(draw.VIA_END)
            assert pad.top - cut.top >= um(draw.VIA_END)
    for metal in ("Metal2", "Metal3"):
        assert region(canvas, metal).area() * kit.DBU ** 2 >= draw.METAL_AREA


def test_via_stack_to_top_metal_meets_its_width(canvas):
    canvas.via_stack(0.0, 0.0, "Metal5", "TopMetal1")
    top = region(canvas, "TopMetal1").bbox()
    assert top.width() >= um(draw.TOP_METAL_WIDTH)
    cut = region(canvas, "TopVia1").bbox()
    assert cut.left - region(canvas, "Metal5").bbox().left >= um(draw.TOPVIA_IN_METAL5)


def test_via_stack_going_down_fails(canvas):
    with pytest.raises(draw.DrawError, match="goes nowhere"):
        canvas.via_stack(0.0, 0.0, "Metal3", "Metal2")


# ==== rings ============================================================

def test_ptap_ring_closed_with_contacts_inside(canvas):
    outer = canvas.guard_ring("ptap", 0.0, 0.0, 10.0, 5.0)
    assert outer == (-0.4, -0.4, 10.4, 5.4)
    active = region(canvas, "Activ").merged()
    assert active.count() == 1
    assert next(active.each()).holes() == 1
    contacts = region(canvas, "Cont")
    assert (contacts - active.sized(-um(draw.CONTACT_IN_ACTIV))).is_empty()
    assert (region(canvas, "Activ") - region(canvas, "pSD").sized(-um(draw.PSD_OVER_TAP))).is_empty()
    # contacts on all four sides
    for probe in (db.Box(um(-0.4), um(2), um(0), um(3)), db.Box(um(10), um(2), um(10.4), um(3)),
                  db.Box(um(4), um(-0.4), um(5), um(0)), db.Box(um(4), um(5), um(5), um(5.4))):
        assert not contacts.interacting(db.Region(probe)).is_empty()
    spacing = contacts.space_check(um(draw.CONTACT_SPACE))
    assert spacing.is_empty()


def test_ntap_ring_in_nwell(canvas):
    canvas.guard_ring("ntap", 0.0, 0.0, 4.0, 4.0)
    well = region(canvas, "NWell")
    assert (region(canvas, "Activ").sized(um(draw.NWELL_OVER_TAP)) - well).is_empty()
    assert region(canvas, "pSD").is_empty()


def test_ring_too_thin_or_unknown_fails(canvas):
    with pytest.raises(draw.DrawError, match="no room for contacts"):
        canvas.guard_ring("ptap", 0.0, 0.0, 4.0, 4.0, width=0.29)
    canvas.guard_ring("ptap", 10.0, 0.0, 14.0, 4.0, width=0.30)
    with pytest.raises(draw.DrawError, match="ptap or ntap"):
        canvas.guard_ring("nwell", 0.0, 0.0, 4.0, 4.0)


# ==== wires and pins ===================================================

def test_wire_is_manhattan(canvas):
    shape = canvas.wire("Metal2", 0.0, 1.0, 5.0, 1.0, 0.3)
    assert (shape.width(), shape.height()) == (um(5.3), um(0.3))
    with pytest.raises(draw.DrawError, match="not Manhattan"):
        canvas.wire("Metal2", 0.0, 0.0, 1.0, 1.0, 0.3)


def test_pin_has_shape_and_text(canvas):
    canvas.pin("Metal3", "VDD", 0.0, 0.0, 1.0, 4.0)
    assert region(canvas, "Metal3", kit.PIN_DATATYPE).bbox() == db.Box(0, 0, um(1), um(4))
    number, _ = kit.LAYERS["Metal3"]
    texts = list(canvas.cell.shapes(canvas.layout.find_layer(number, kit.TEXT_DATATYPE)).each())
    assert [t.text.string for t in texts] == ["VDD"]
    assert texts[0].text.trans.disp == db.Vector(um(0.5), um(2.0))
    with pytest.raises(draw.DrawError, match="not a metal"):
        canvas.pin("GatPoly", "G", 0.0, 0.0, 1.0, 1.0)


def test_empty_rectangle_fails(canvas):
    with pytest.raises(draw.DrawError, match="empty"):
        canvas.rect("Metal1", 0.0, 0.0, 0.0, 1.0)


def test_cuts_land_on_the_grid(canvas):
    # an odd ring size must not shrink a contact to fit
    canvas.guard_ring("ptap", 0.0, 0.0, 7.143, 3.021)
    for polygon in region(canvas, "Cont").each():
        box = polygon.bbox()
        assert (box.width(), box.height()) == (um(draw.CONTACT), um(draw.CONTACT))
        assert box.left % 5 == 0 and box.bottom % 5 == 0
    assert region(canvas, "Cont").space_check(um(draw.CONTACT_SPACE)).is_empty()
