# ----------------------------------------------------------------------
# test_layout_fc_ota.py  fc_ota layout generator
# ----------------------------------------------------------------------

import copy

import klayout.db as db
import pytest


from arcsize.layout import build, fc_ota, kit          # noqa: E402
from arcsize.netlist import render                     # noqa: E402
from conftest import DESIGN

# ==== fixtures =========================================================

# ring membership written out by hand from architecture section 6
GROUP_MEMBERS = {
    "pbias":    {"MB2", "MB3", "MB6", "MB7"},
    "source":   {"MP1", "MP2"},
    "pcascode": {"MPC1", "MPC2"},
    "input":    {"M1", "M2", "dummy"},
    "tail":     {"M0"},
    "ncascode": {"MNC1", "MNC2"},
    "sink":     {"MN1", "MN2", "MN1C", "MN2C"},
    "nbias":    {"MB0", "MB1", "MB4", "MB5", "MB8"},
}

# device: size group (netlists/fc_ota.spice)
SIZE_GROUPS = {
    "M1": "input", "M2": "input", "M0": "tail", "MP1": "source", "MP2": "source",
    "MPC1": "pcascode", "MPC2": "pcascode", "MNC1": "ncascode", "MNC2": "ncascode",
    "MN1": "sink", "MN2": "sink", "MN1C": "sink_cmfb", "MN2C": "sink_cmfb",
    "MB0": "bias_tail", "MB1": "bias_pmirror", "MB2": "bias_pdiode", "MB3": "bias_nmirror",
    "MB4": "bias_ndiode", "MB5": "bias_vcp_sink", "MB6": "bias_vcp", "MB7": "bias_vcn_src",
    "MB8": "bias_vcn",
}


@pytest.fixture(scope="module")
def sizes():
    return render.load_sizes(DESIGN)["fc_ota"]


def draw_and_read(sizes, folder):
    layout = kit.new_layout()
    fc_ota.draw(layout, sizes)
    path = folder / "fc_ota.gds"
    layout.write(str(path))
    readback = kit.new_layout()
    readback.read(str(path))
    return readback, readback.cell("fc_ota")


@pytest.fixture(scope="module")
def drawn(sizes, tmp_path_factory):
    return draw_and_read(sizes, tmp_path_factory.mktemp("fc_ota"))


def devices(layout, top):
    """Instances as (device, w um, l um, ng, Activ box in um)."""
    found = []
    active = kit.layer(layout, "Activ")
    for instance in top.each_inst():
        parameters = instance.pcell_parameters_by_name()
        name = instance.property(1)
        box = instance.cell.bbox_per_layer(active).transformed(instance.trans).to_dtype(layout.dbu)
        found.append((name, float(parameters["w"].rstrip("u")), float(parameters["l"].rstrip("u")),
                      int(parameters["ng"]), box))
    return found


def centroid(units):
    weight = sum(w for _, w, _, _, _ in units)
    x = sum(w * box.center().x for _, w, _, _, box in units) / weight
    y = sum(w * box.center().y for _, w, _, _, box in units) / weight
    return x, y


# ==== input pair =======================================================

def test_pair_pattern_is_abba_over_baab():
    rows, fingers = fc_ota.pair_pattern(8)
    assert rows == (("dummy", "M1", "M2", "M2", "M1", "dummy"),
                    ("dummy", "M2", "M1", "M1", "M2", "dummy"))
    assert fingers == 2


def test_pair_pattern_cross_quad_for_two_times_odd():
    rows, fingers = fc_ota.pair_pattern(6)
    assert rows == (("dummy", "M1", "M2", "dummy"), ("dummy", "M2", "M1", "dummy"))
    assert fingers == 3


def test_pair_pattern_odd_fingers_fail():
    with pytest.raises(fc_ota.LayoutError, match="odd"):
        fc_ota.pair_pattern(7)


# rows of each finger count the pattern knows, written out by hand
PAIR_ROWS = {
    0: (("dummy", "M1", "M2", "M2", "M1", "dummy"), ("dummy", "M2", "M1", "M1", "M2", "dummy")),
    2: (("dummy", "M1", "M2", "dummy"), ("dummy", "M2", "M1", "dummy")),
}


def test_pair_drawn_as_written(drawn, sizes):
    layout, top = drawn
    pair = [unit for unit in devices(layout, top) if unit[0] in ("M1", "M2", "dummy")]
    rows = {}
    for unit in pair:
        rows.setdefault(round(unit[4].bottom, 3), []).append(unit)
    drawn_rows = tuple(tuple(unit[0] for unit in sorted(row, key=lambda u: u[4].left))
                       for _, row in sorted(rows.items()))
    assert drawn_rows == PAIR_ROWS[sizes["devices"]["input"]["ng"] % 4]


def test_pair_centroids_coincide(drawn):
    layout, top = drawn
    units = devices(layout, top)
    first  = centroid([u for u in units if u[0] == "M1"])
    second = centroid([u for u in units if u[0] == "M2"])
    both   = centroid([u for u in units if u[0] in ("M1", "M2")])
    for point in (first, second):
        assert point[0] == pytest.approx(0.0, abs=0.005)
        assert point[0] == pytest.approx(both[0], abs=0.005)
        assert point[1] == pytest.approx(both[1], abs=0.005)


def test_dummies_tied_to_nothing_but_vss_size(drawn, sizes):
    layout, top = drawn
    dummies = [u for u in devices(layout, top) if u[0] == "dummy"]
    assert len(dummies) == 4
    pair = sizes["devices"]["input"]
    for _, w, l, ng, _ in dummies:
        assert ng == 1
        assert l == pytest.approx(pair["l"])
        assert w == pytest.approx(pair["w"] / pair["ng"], rel=0.01)


# ==== device groups ====================================================

def totals(units):
    summed = {}
    for name, w, l, ng, _ in units:
        entry = summed.setdefault(name, {"w": 0.0, "ng": 0, "l": set(), "count": 0})
        entry["w"] += w
        entry["ng"] += ng
        entry["l"].add(l)
        entry["count"] += 1
    return summed


def check_totals(units, sizes):
    summed = totals(units)
    assert set(summed) == set(SIZE_GROUPS) | {"dummy"}
    for device, group in SIZE_GROUPS.items():
        expected = sizes["devices"][group]
        assert summed[device]["w"] == pytest.approx(expected["w"], rel=0.01), device
        assert summed[device]["ng"] == expected["ng"], device
        (length,) = summed[device]["l"]
        assert length == pytest.approx(expected["l"]), device
    return summed


def test_devices_match_sizes(drawn, sizes):
    layout, top = drawn
    summed = check_totals(devices(layout, top), sizes)
    rows = PAIR_ROWS[sizes["devices"]["input"]["ng"] % 4]
    for side in ("M1", "M2"):
        assert summed[side]["count"] == sum(row.count(side) for row in rows)
    assert all(summed[d]["count"] == 1 for d in SIZE_GROUPS if d not in ("M1", "M2"))


def rings(layout, top):
    """Holes of the top cell's own Activ rings: [(hole region, tap)]."""
    own = db.Region()
    for shape in top.shapes(kit.layer(layout, "Activ")).each():
        own.insert(shape.polygon)
    well = db.Region()
    for shape in top.shapes(kit.layer(layout, "NWell")).each():
        well.insert(shape.polygon)
    found = []
    for polygon in own.merged().each():
        if polygon.holes() != 1:
            continue
        hole = db.Region(db.Polygon(list(polygon.each_point_hole(0))))
        inside_well = (db.Region(polygon) - well).is_empty()
        found.append((hole, "ntap" if inside_well else "ptap"))
    return found


def test_every_group_in_its_own_closed_ring(drawn):
    layout, top = drawn
    units = devices(layout, top)
    found = rings(layout, top)
    assert len(found) == len(GROUP_MEMBERS)
    members = []
    for hole, tap in found:
        inside = {name for name, _, _, _, box in units
                  if (db.Region(box.to_itype(layout.dbu)) - hole).is_empty()}
        members.append((inside, tap))
    for group, expected in GROUP_MEMBERS.items():
        matched = [tap for inside, tap in members if inside == expected]
        assert len(matched) == 1, group
        kind = "ntap" if group in ("pbias", "source", "pcascode") else "ptap"
        assert matched[0] == kind, group
    # every instance sits in some ring
    assert sum(len(inside) for inside, _ in members) == len({u[0] for u in units})


def test_halves_mirrored(drawn):
    layout, top = drawn
    boxes = {}
    for name, _, _, _, box in devices(layout, top):
        boxes.setdefault(name, []).append(box)
    for left, right in (("MP1", "MP2"), ("MPC1", "MPC2"), ("MNC1", "MNC2"),
                        ("MN1", "MN2"), ("MN1C", "MN2C")):
        (a,), (b,) = boxes[left], boxes[right]
        assert a.left == pytest.approx(-b.right, abs=0.001)
        assert a.bottom == pytest.approx(b.bottom, abs=0.001)


# ==== ports ============================================================

def test_every_port_labelled_on_metal(drawn):
    layout, top = drawn
    labelled = {}
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        number, _ = kit.LAYERS[metal]
        texts = layout.find_layer(number, kit.TEXT_DATATYPE)
        pins  = layout.find_layer(number, kit.PIN_DATATYPE)
        drawn_metal = layout.find_layer(number, 0)
        if texts is None:
            continue
        for shape in top.shapes(texts).each():
            point = db.Box(shape.text.trans.disp.x - 1, shape.text.trans.disp.y - 1,
                           shape.text.trans.disp.x + 1, shape.text.trans.disp.y + 1)
            on_pin   = pins is not None and not db.Region(top.shapes(pins)).interacting(db.Region(point)).is_empty()
            on_metal = not db.Region(top.shapes(drawn_metal)).interacting(db.Region(point)).is_empty()
            labelled[shape.text.string] = on_pin and on_metal
    assert set(labelled) == set(fc_ota.PORTS)
    assert all(labelled.values())


# ==== changed and garbled sizes ========================================

def test_wider_pair_with_more_fingers_draws(sizes, tmp_path):
    changed = copy.deepcopy(sizes)
    changed["devices"]["input"].update(w=72.0, ng=12)
    changed["devices"]["tail"].update(w=40.0, ng=10, l=1.2)
    changed["devices"]["bias_vcn"].update(w=2.5, ng=2)
    layout, top = draw_and_read(changed, tmp_path)
    units = devices(layout, top)
    summed = check_totals(units, changed)
    assert summed["M1"]["count"] == 4
    assert {ng for name, _, _, ng, _ in units if name == "M1"} == {3}


def test_cross_quad_pair_draws(sizes, tmp_path):
    changed = copy.deepcopy(sizes)
    changed["devices"]["input"].update(w=30.0, ng=6)
    layout, top = draw_and_read(changed, tmp_path)
    summed = check_totals(devices(layout, top), changed)
    assert summed["M2"]["count"] == 2


def test_build_writes_gds(tmp_path):
    target = build.build_cell("fc_ota", render.load_sizes(DESIGN), tmp_path)
    assert target.name == "fc_ota.gds" and target.stat().st_size > 0


def garbled(sizes, group, **changes):
    changed = copy.deepcopy(sizes)
    if changes.pop("remove", False):
        del changed["devices"][group]
    else:
        changed["devices"][group].update(changes)
    return changed


@pytest.mark.parametrize("group, changes, message", [
    ("sink",     {"remove": True},   "devices.sink missing"),
    ("input",    {"ng": 0},          "ng must be a whole number"),
    ("input",    {"ng": 2.5},        "ng must be a whole number"),
    ("tail",     {"w": 0},           "w must be a positive number"),
    ("tail",     {"w": float("nan")}, "w must be a positive number"),
    ("tail",     {"l": float("inf")}, "l must be a positive number"),
    ("tail",     {"l": "1u"},        "l must be a positive number"),
    ("source",   {"kind": "nmos"},   "kind must be pmos"),
    ("ncascode", {"l": 0.449},       "below the hv minimum of 0.45"),
    ("bias_vcp", {"l": 0.399},       "below the hv minimum of 0.4"),
    ("bias_vcn", {"w": 0.29},        "below 0.3 um"),
    ("input",    {"ng": 7},          "odd"),
])
def test_garbled_sizes_fail_clearly(sizes, group, changes, message):
    with pytest.raises(fc_ota.LayoutError, match=message):
        fc_ota.draw(kit.new_layout(), garbled(sizes, group, **changes))


def test_limits_just_inside_draw(sizes, tmp_path):
    changed = garbled(sizes, "ncascode", l=0.45)
    changed["devices"]["bias_vcp"].update(l=0.40)
    changed["devices"]["bias_vcn"].update(w=0.30)
    layout, top = draw_and_read(changed, tmp_path)
    check_totals(devices(layout, top), changed)


def test_missing_devices_fail():
    with pytest.raises(fc_ota.LayoutError, match="devices missing"):
        fc_ota.draw(kit.new_layout(), {"tail_ua": 180})
    with pytest.raises(fc_ota.LayoutError, match="expected a mapping"):
        fc_ota.draw(kit.new_layout(), None)


# ==== tracks ===========================================================

def test_mirrored_tracks_share_a_level():
    columns = {"FOLDN": [(-1.0, 0.8)], "FOLDP": [(1.0, 0.8)]}
    pins = {"FOLDN": [(-5.0, 0.145)], "FOLDP": [(5.0, 0.145)]}
    levels = fc_ota.pack(pins, columns, lambda net: net)
    assert len(levels) == 1


def test_overlapping_tracks_take_two_levels():
    # each net reaches across the other's column, packed in both orders
    columns = {"FOLDN": [(-1.0, 0.8)], "FOLDP": [(1.0, 0.8)]}
    pins = {"FOLDN": [(5.0, 0.145)], "FOLDP": [(-5.0, 0.145)]}
    for order in (lambda net: net, lambda net: "".join(chr(255 - ord(c)) for c in net)):
        levels = fc_ota.pack(pins, columns, order)
        assert len(levels) == 2
        assert {net for level in levels for net, _, _ in level} == {"FOLDN", "FOLDP"}


def test_tracks_just_apart_share_and_just_close_do_not():
    # pads of half width 0.1 um; the gap between their centres decides
    gap = fc_ota.TRACK_SPACE + 2 * fc_ota.TRACK_END + 2 * 0.1
    columns = {"A": [], "B": []}
    for offset, count in ((0.0, 1), (-0.005, 2)):
        pins = {"A": [(-2.0, 0.1), (0.0, 0.1)], "B": [(gap + offset, 0.1), (gap + 2.0, 0.1)]}
        assert len(fc_ota.pack(pins, columns, lambda net: net)) == count


def test_level_width_is_the_widest_either_order():
    assert fc_ota.level_width([("VSS", 0, 1), ("INP", 2, 3)]) == 0.60
    assert fc_ota.level_width([("INP", 0, 1), ("VSS", 2, 3)]) == 0.60


def test_column_pairs_mirrored_and_apart():
    columns = fc_ota.column_plan()
    for left, right in fc_ota.COLUMNS[1:]:
        (xl, wl), (xr, wr) = columns[left][0], columns[right][-1]
        assert xl == pytest.approx(-xr)
        assert wl == wr
    placed = sorted((x - w / 2, x + w / 2) for entries in columns.values() for x, w in entries)
    for (_, high), (low, _) in zip(placed, placed[1:]):
        assert low - high >= fc_ota.TRACK_SPACE - 1e-9


def test_column_pair_takes_the_wider_either_order(monkeypatch):
    for left, right in ((0.30, 0.90), (0.90, 0.30)):
        monkeypatch.setitem(fc_ota.WIDTHS, "OUTN", (0.40, left))
        monkeypatch.setitem(fc_ota.WIDTHS, "OUTP", (0.40, right))
        columns = fc_ota.column_plan()
        assert columns["OUTN"][0][1] == columns["OUTP"][0][1] == 0.90
