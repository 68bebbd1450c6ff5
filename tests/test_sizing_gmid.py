# ----------------------------------------------------------------------
# test_sizing_gmid.py  hv device tables, interpolation and build
# ----------------------------------------------------------------------

import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from arcsize.sim import batch, ngspice
from arcsize.sizing import gmid
from conftest import ROOT

TABLE = ROOT / "tests" / "cases" / "sg13_hv_tt_subset.csv"

# axes of the committed table
TABLE_GRID = gmid.Grid(nmos_lengths=(0.45, 1.0), pmos_lengths=(0.40, 1.0),
                       vgs=(0.0, 3.3, 0.1), vds=(0.6, 1.6, 1.0), vsb=(0.0, 0.8))

# simulation grids, seconds a corner
SMALL = gmid.Grid(nmos_lengths=(0.45, 1.0), pmos_lengths=(0.40, 1.0),
                  vgs=(0.0, 3.3, 0.025), vds=(0.2, 3.2, 0.6), vsb=(0.0, 0.8))
TINY  = gmid.Grid(nmos_lengths=(1.0,), pmos_lengths=(1.0,),
                  vgs=(0.0, 3.3, 0.1), vds=(0.5, 3.0, 0.5), vsb=(0.0,))

SHORTEST = {"nmos": 0.45, "pmos": 0.40}
KINDS    = ("nmos", "pmos")


@pytest.fixture(scope="module")
def tables():
    return {kind: gmid.DeviceTable.from_file(TABLE, kind) for kind in KINDS}


def table_rows(kind):
    lines = TABLE.read_text().splitlines()
    columns = lines[2].split(",")
    rows = []
    for line in lines[3:]:
        cells = line.split(",")
        if cells[0] == kind:
            rows.append(dict(zip(columns[1:], map(float, cells[1:]))))
    return rows


def synthetic(curve, step=0.1):
    """Table of one L, VDS and VSB whose gm/id over VGS is curve."""
    shape = (1, len(curve), 1, 1)
    data = {name: np.ones(shape) for name in gmid.QUANTITIES}
    data["gm_id"] = np.array(curve, dtype=float).reshape(shape)
    return gmid.DeviceTable("nmos", "made", [1.0], step * np.arange(len(curve)), [1.0], [0.0], data)


# ==== committed table ==================================================

def test_table_header_names_generator_and_kit_key(tables):
    first = TABLE.read_text().splitlines()[0]
    assert "generator=arcsize.sizing.gmid.write_subset" in first
    assert len(tables["nmos"].kit_key) == gmid.KEY_DIGITS
    assert TABLE.stat().st_size < 200_000


@pytest.mark.parametrize("kind", KINDS)
def test_grid_points_come_back_exactly(tables, kind):
    rows = table_rows(kind)
    for row in rows[::29]:
        values = tables[kind].point(row["l"], row["vgs"], row["vds"], row["vsb"])
        for name in gmid.QUANTITIES:
            assert values[name] == pytest.approx(row[name], rel=1e-12), name


@pytest.mark.parametrize("kind", KINDS)
def test_mid_point_is_the_hand_average(tables, kind):
    table = tables[kind]
    lengths, vgs, vds, vsb = (table.lengths, table.vgs[6:8], table.vds, table.vsb)
    middle = [float(np.mean(axis[:2])) for axis in (lengths, vgs, vds, vsb)]
    values = table.point(*middle)
    for name in gmid.QUANTITIES:
        corners = [table.data[name][a, 6 + b, c, d] for a in (0, 1) for b in (0, 1) for c in (0, 1) for d in (0, 1)]
        if name in gmid.LOGARITHMIC:
            hand = math.prod(corners) ** (1 / 16)
        else:
            hand = sum(corners) / 16
        assert values[name] == pytest.approx(hand, rel=1e-9), name


def test_quarter_step_in_length_is_linear(tables):
    table = tables["nmos"]
    first, second = table.data["gm_id"][0, 10, 1, 0], table.data["gm_id"][1, 10, 1, 0]
    l = 0.45 + 0.25 * (1.0 - 0.45)
    assert table.point(l, 1.0, 1.6)["gm_id"] == pytest.approx(0.75 * first + 0.25 * second, rel=1e-12)


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("axis, value", [
    ("l", -0.001), ("l", 1.001),
    ("vgs", -0.001), ("vgs", 3.301),
    ("vds", 0.599), ("vds", 1.601),
    ("vsb", -0.001), ("vsb", 0.801),
])
def test_point_just_outside_an_axis_fails(tables, kind, axis, value):
    bias = {"l": 1.0, "vgs": 1.0, "vds": 1.0, "vsb": 0.0}
    if axis == "l" and value < 0:
        value = SHORTEST[kind] - 0.001
    bias[axis] = value
    with pytest.raises(gmid.TableError, match="outside the table"):
        tables[kind].point(**bias)


@pytest.mark.parametrize("kind", KINDS)
def test_point_on_every_limit_passes(tables, kind):
    table = tables[kind]
    for l, vgs, vds, vsb in ((SHORTEST[kind], 0.0, 0.6, 0.0), (1.0, 3.3, 1.6, 0.8)):
        assert table.point(l, vgs, vds, vsb)["id_w"] > 0


# ==== solving for gm/id ================================================

@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("target", [3.0, 8.0, 12.0, 18.0, 22.0])
def test_at_gm_id_returns_a_matching_vgs(tables, kind, target):
    table = tables[kind]
    values = table.at_gm_id(0.7, target, 1.2, 0.4)
    assert values["gm_id"] == pytest.approx(target, rel=1e-9)
    assert table.point(0.7, values["vgs"], 1.2, 0.4)["gm_id"] == pytest.approx(target, rel=1e-9)
    curve = table.curve("gm_id", 0.7, 1.2, 0.4)
    assert values["vgs"] >= table.vgs[np.argmax(curve)]


@pytest.mark.parametrize("kind", KINDS)
def test_gm_id_just_past_either_end_fails(tables, kind):
    table = tables[kind]
    curve = table.curve("gm_id", 1.0, 1.6, 0.0)
    peak, least = curve.max(), curve[-1]
    assert table.at_gm_id(1.0, peak, 1.6)["vgs"] == pytest.approx(table.vgs[np.argmax(curve)])
    assert table.at_gm_id(1.0, least, 1.6)["vgs"] == pytest.approx(3.3)
    with pytest.raises(gmid.TableError, match="above the peak"):
        table.at_gm_id(1.0, peak * (1 + 1e-6), 1.6)
    with pytest.raises(gmid.TableError, match="below"):
        table.at_gm_id(1.0, least * (1 - 1e-6), 1.6)


@pytest.mark.parametrize("kind", KINDS)
def test_gm_id_beyond_the_table_fails(tables, kind):
    with pytest.raises(gmid.TableError, match="above the peak"):
        tables[kind].at_gm_id(1.0, 45.0, 1.6)
    with pytest.raises(gmid.TableError):
        tables[kind].at_gm_id(1.0, float("nan"), 1.6)
    with pytest.raises(gmid.TableError, match="outside the table"):
        tables[kind].at_gm_id(1.0, 10.0, 3.0)


@pytest.mark.parametrize("curve, target, vgs", [
    ([10, 22, 18, 21, 5], 19.0, 0.1 + 0.1 * 3 / 4),
    ([10, 21, 18, 22, 5], 19.0, 0.3 + 0.1 * 3 / 17),
    ([10, 21, 18, 22, 5], 10.0, 0.3 + 0.1 * 12 / 17),
    ([10, 22, 18, 22, 5], 19.0, 0.1 + 0.1 * 3 / 4),
])
def test_search_starts_at_the_greatest_gm_id(curve, target, vgs):
    assert synthetic(curve).at_gm_id(1.0, target, 1.0)["vgs"] == pytest.approx(vgs, rel=1e-12)


def test_rise_after_the_peak_ends_the_search():
    # 10 is met again after the rise, outside the monotonic part
    with pytest.raises(gmid.TableError, match="least of the falling part VGS 0.1 to 0.2"):
        synthetic([10, 22, 18, 21, 5]).at_gm_id(1.0, 10.0, 1.0)


# ==== file errors ======================================================

def write_copy(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


@pytest.mark.parametrize("text, message", [
    ("not a table\n", "header line lacks"),
    ("", "header line lacks"),
    ("# generator=x kit_key=y corner=tt rows=1\nkind,l\n", "column line"),
])
def test_garbled_text_table_fails(tmp_path, text, message):
    with pytest.raises(gmid.TableError, match=message):
        gmid.DeviceTable.from_file(write_copy(tmp_path, "table.csv", text), "nmos")


def test_truncated_text_table_fails(tmp_path):
    lines = TABLE.read_text().splitlines()
    # cut in the pmos rows, the nmos rows alone are whole
    for kind in KINDS:
        path = write_copy(tmp_path, "table.csv", "\n".join(lines[:400]) + "\n")
        with pytest.raises(gmid.TableError, match="397 rows, the header line says 544"):
            gmid.DeviceTable.from_file(path, kind)
    # a row cut inside a number
    path = write_copy(tmp_path, "cut.csv", "\n".join(lines[:-1]) + "\n" + lines[-1][:40] + "\n")
    with pytest.raises(gmid.TableError, match=r":547: unparsed line"):
        gmid.DeviceTable.from_file(path, "pmos")


def test_text_table_missing_a_grid_point_fails(tmp_path):
    lines = TABLE.read_text().splitlines()
    lines[0] = lines[0].replace("rows=544", "rows=543")
    path = write_copy(tmp_path, "table.csv", "\n".join(lines[:10] + lines[11:]) + "\n")
    with pytest.raises(gmid.TableError, match="271 nmos rows do not fill a 2 x 34 x 2 x 2 grid"):
        gmid.DeviceTable.from_file(path, "nmos")



def test_text_table_repeating_a_grid_point_fails(tmp_path):
    lines = TABLE.read_text().splitlines()
    lines[11] = lines[10]
    path = write_copy(tmp_path, "table.csv", "\n".join(lines) + "\n")
    with pytest.raises(gmid.TableError, match="repeat a grid point"):
        gmid.DeviceTable.from_file(path, "nmos")


@pytest.mark.parametrize("replacement, message", [("abc", "unparsed line"), ("nan", "gamma is nan at L 0.45")])
def test_bad_value_in_text_table_fails(tmp_path, replacement, message):
    lines = TABLE.read_text().splitlines()
    cells = lines[3].split(",")
    cells[-1] = replacement
    lines[3] = ",".join(cells)
    with pytest.raises(gmid.TableError, match=message):
        gmid.DeviceTable.from_file(write_copy(tmp_path, "table.csv", "\n".join(lines) + "\n"), "nmos")


def archive(tmp_path, tables, key="nokit", grid=TABLE_GRID, name="tt.npz"):
    path = tmp_path / name
    gmid.write_archive(path, "tt", key, grid, tables)
    return path


def test_archive_round_trip(tmp_path, tables):
    path = archive(tmp_path, tables)
    for kind in KINDS:
        again = gmid.DeviceTable.from_file(path, kind)
        assert again.kit_key == "nokit"
        for name in gmid.QUANTITIES:
            assert np.array_equal(again.data[name], tables[kind].data[name])


def test_garbled_or_truncated_archive_fails(tmp_path, tables):
    path = archive(tmp_path, tables)
    content = path.read_bytes()
    path.write_bytes(content[: len(content) // 2])
    with pytest.raises(gmid.TableError, match="not a readable table file"):
        gmid.DeviceTable.from_file(path, "nmos")
    path.write_bytes(b"garbage" * 100)
    with pytest.raises(gmid.TableError, match="not a readable table file"):
        gmid.DeviceTable.from_file(path, "nmos")


def test_archive_missing_a_quantity_fails(tmp_path, tables):
    path = tmp_path / "tt.npz"
    gmid.write_archive(path, "tt", "nokit", TABLE_GRID, {"nmos": tables["nmos"]})
    with pytest.raises(gmid.TableError, match="missing pmos_lengths"):
        gmid.DeviceTable.from_file(path, "pmos")


def test_missing_or_unknown_table_file_fails(tmp_path):
    with pytest.raises(gmid.TableError, match="not found"):
        gmid.DeviceTable.from_file(tmp_path / "absent.npz", "nmos")
    with pytest.raises(gmid.TableError, match="unknown table format"):
        gmid.DeviceTable.from_file(write_copy(tmp_path, "table.txt", "x"), "nmos")
    with pytest.raises(gmid.TableError, match="unknown device kind"):
        gmid.DeviceTable.from_file(TABLE, "nfet")


def test_interrupted_write_leaves_no_table(tmp_path, tables, monkeypatch):
    def broken(stream, **arrays):
        stream.write(b"PK partial")
        raise OSError("disk full")
    monkeypatch.setattr(gmid.np, "savez_compressed", broken)
    with pytest.raises(OSError):
        archive(tmp_path, tables)
    assert list(tmp_path.iterdir()) == []


# ==== cache key ========================================================

def kit_copy(tmp_path):
    source = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    for name in gmid.KIT_FILES:
        target = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source / name, target)
    return tmp_path


def test_kit_key_follows_every_model_file(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(kit_copy(tmp_path)))
    first = gmid.kit_key()
    assert len(first) == gmid.KEY_DIGITS and first == gmid.kit_key()
    keys = {first}
    for name in gmid.KIT_FILES:
        path = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / name
        content = path.read_bytes()
        path.write_bytes(content + b"\n")
        keys.add(gmid.kit_key())
        path.write_bytes(content)
    assert len(keys) == len(gmid.KIT_FILES) + 1
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi").unlink()
    with pytest.raises(gmid.TableError, match="kit file not found"):
        gmid.kit_key()


def test_kit_key_without_pdk_root_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(gmid.TableError, match="PDK_ROOT"):
        gmid.kit_key()


@pytest.fixture
def rebuilds(monkeypatch):
    built = []

    def fake(corner, folder, key, grid):
        built.append((corner, key))

        def post(figures, run_folder):
            path = Path(folder) / f"{corner}.npz"
            gmid.write_archive(path, corner, key, grid,
                               {kind: gmid.DeviceTable.from_file(TABLE, kind) for kind in KINDS})
            return figures
        # the committed table in place of the sweeps, one tiny ngspice run a corner
        deck = '* no sweep\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho "sweeps_written = 0"\n.endc\n.end\n'
        return batch.Job("table", deck, corner, expect=("sweeps_written",), post=post)
    monkeypatch.setattr(gmid, "corner_job", fake)
    return built


@pytest.mark.parametrize("key, grid, rebuilt", [
    ("nokit",   TABLE_GRID, True),
    (None,      TABLE_GRID, False),
    (None,      TINY,       True),
])
def test_cache_is_used_only_with_its_kit_key_and_grid(tmp_path, tables, rebuilds, key, grid, rebuilt):
    archive(tmp_path, tables, key or gmid.kit_key(), grid)
    table = gmid.load("nmos", "tt", tmp_path, grid=TABLE_GRID)
    assert rebuilds == ([("tt", gmid.kit_key())] if rebuilt else [])
    assert table.kit_key == gmid.kit_key()


def test_garbled_cache_is_rebuilt(tmp_path, rebuilds):
    (tmp_path / "tt.npz").write_bytes(b"garbage")
    gmid.load("pmos", "tt", tmp_path, grid=TABLE_GRID)
    assert rebuilds == [("tt", gmid.kit_key())]


def test_command_prints_a_line_a_corner(tmp_path, rebuilds, capsys, monkeypatch):
    monkeypatch.setattr(gmid, "GRID", TABLE_GRID)
    assert gmid.main(["build", "--corners", "tt", "ss_cold", "--folder", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert sorted(line.split()[:2] for line in lines) == [["ss_cold", "built"], ["tt", "built"]]
    assert gmid.main(["build", "--corners", "tt", "--folder", str(tmp_path)]) == 0
    assert capsys.readouterr().out.split()[:2] == ["tt", "cached"]


def test_unknown_corner_or_kind_fails(tmp_path):
    with pytest.raises(gmid.TableError, match="unknown corner"):
        gmid.build(["nokit"], tmp_path)
    with pytest.raises(gmid.TableError, match="unknown device kind"):
        gmid.load("nfet", "tt", tmp_path)
    with pytest.raises(gmid.TableError, match="jobs"):
        gmid.build(["tt"], tmp_path, jobs=0)


# ==== grid and deck ===================================================

@pytest.mark.parametrize("changes, message", [
    ({"vgs": (0.0, 3.31, 0.025)}, "not on the 0.025 step"),
    ({"vds": (0.05, 3.3, 0.0)}, "is empty"),
    ({"vsb": (0.4, 0.0)}, "not strictly increasing"),
    ({"vsb": (0.0, 0.4, 0.4)}, "not strictly increasing"),
    ({"vsb": (-0.4, 0.0)}, "must not be negative"),
    ({"pmos_lengths": (1.0, 0.4)}, "not strictly increasing"),
    ({"nmos_lengths": ()}, "empty"),
])
def test_bad_grid_fails(changes, message):
    with pytest.raises(gmid.TableError, match=message):
        gmid.Grid(**changes)


def test_default_grid_axes():
    assert gmid.GRID.axis("vgs").size == 133 and gmid.GRID.axis("vgs")[-1] == 3.3
    assert gmid.GRID.axis("vds").size == 66 and gmid.GRID.axis("vds")[0] == 0.05
    assert gmid.GRID.nmos_lengths[0] == 0.45 and gmid.GRID.pmos_lengths[0] == 0.40


def test_deck_holds_every_device_and_body_bias():
    deck = gmid.render_deck("mos_ss", -40, SMALL)
    assert ".lib cornerMOShv.lib mos_ss" in deck and ".temp -40" in deck
    assert "set num_threads=1" in deck
    assert deck.count("sg13_hv_nmos w=10u") == 2 and deck.count("sg13_hv_pmos w=10u") == 2
    assert "alter vb dc = 0" in deck and "alter vb dc = -0.8" in deck
    assert deck.count("\ndc vg 0 3.3125 0.025 vd 0.2 3.5 0.6\n") == 2


# ==== sweep output =====================================================

def write_sweeps(folder, grid, rows=None, change=None):
    names = gmid.sweep_vectors(grid)
    vgs, vds = grid.axis("vgs"), grid.axis("vds")
    for index, vsb in enumerate(grid.axis("vsb")):
        values = np.full((vgs.size * vds.size, len(names) + 1), 1e-6)
        values[:, 0] = values[:, 1] = np.tile(vgs, vds.size)
        values[:, 2] = np.repeat(vds, vgs.size)
        values[:, 3] = -vsb
        lines = [" v-sweep " + " ".join(names)] + [" ".join(f"{value:.8e}" for value in row) for row in values]
        if rows is not None:
            lines = lines[: rows + 1]
        text = "\n".join(lines) + "\n"
        if change:
            text = change(text)
        (Path(folder) / f"sweep{index}.txt").write_text(text)


def test_sweep_output_fills_the_tables(tmp_path):
    write_sweeps(tmp_path, TINY)
    raw = gmid.read_sweeps(tmp_path, TINY)
    assert raw["pmos"]["sfl"].shape == (1, 34, 6, 1)
    assert np.all(raw["nmos"]["gm"] == 1e-6)


@pytest.mark.parametrize("rows, change, message", [
    (203, None, "203 rows of 28 values, expected 204 of 28"),
    (0, None, "0 rows"),
    (None, lambda text: text.replace("1.00000000e-06", "nan", 1), r"\[ide\] is nan in row 1"),
    (None, lambda text: text.replace("1.00000000e-06", "1.0e-06xyz", 1), "unparsed line"),
    (None, lambda text: text[: len(text) // 2], "unparsed line"),
    (None, lambda text: text.replace("v(d)", "v(x)", 1), "header"),
    (None, lambda text: text.replace("5.00000000e-01", "5.10000000e-01", 1), "v.d. is off the grid"),
])
def test_bad_sweep_output_fails(tmp_path, rows, change, message):
    write_sweeps(tmp_path, TINY, rows, change)
    with pytest.raises(gmid.TableError, match=message):
        gmid.read_sweeps(tmp_path, TINY)


def test_missing_sweep_output_fails(tmp_path):
    with pytest.raises(gmid.TableError, match="sweep0.txt missing"):
        gmid.read_sweeps(tmp_path, TINY)


def test_derived_values_by_hand():
    # ide gm gmb gds cgg cgsol cgdol cjd vth vdss sid sfl
    raw = {name: np.array([value]) for name, value in zip(gmid.RAW, (
        -2e-5, 4e-4, -8e-5, 2e-6, 20e-15, 3e-15, 2e-15, 6e-15, -0.7, -0.2, 5e-24, 1e-18))}
    data = gmid.derive(raw, 27)
    assert data["id_w"][0] == pytest.approx(2e-6)
    assert data["gm_id"][0] == pytest.approx(20)
    assert data["gds_id"][0] == pytest.approx(0.1)
    assert data["cgg_w"][0] == pytest.approx(2.5e-15)
    assert data["gmb_id"][0] == pytest.approx(4)
    assert data["cdd_w"][0] == pytest.approx(0.8e-15)
    assert data["ft"][0] == pytest.approx(4e-4 / (2 * math.pi * 25e-15))
    assert (data["vth"][0], data["vdsat"][0]) == (0.7, 0.2)
    assert data["sid_w"][0] == pytest.approx(5e-25)
    assert data["gamma"][0] == pytest.approx(5e-24 / (4 * 1.380649e-23 * 300.15 * 4e-4))


# ==== ngspice ==========================================================

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not on PATH: the simulation tests cannot run")
    folder = tmp_path_factory.mktemp("tables")
    gmid.build(["tt"], folder, grid=SMALL)
    return {kind: gmid.load(kind, "tt", folder, grid=SMALL) for kind in KINDS}


@pytest.mark.parametrize("kind", [
    "nmos",
    pytest.param("pmos", marks=pytest.mark.xfail(strict=True, reason=(
        "GIDL floor of the hv pmos: at VBS 0.8 V and VSD 1.4 V its drain current falls"
        " with VSG from 0 to 0.075 V, at about 0.5 fA/um"))),
])
def test_drain_current_rises_with_vgs(built, kind):
    table = built[kind]
    for l in table.lengths:
        for vsb in table.vsb:
            assert np.all(np.diff(table.curve("id_w", l, 1.4, vsb)) > 0), (l, vsb)


@pytest.mark.parametrize("kind", KINDS)
def test_drain_current_rises_above_the_leakage_floor(built, kind):
    table = built[kind]
    rising = np.diff(table.data["id_w"][:, table.vgs >= 0.4], axis=1)
    assert np.all(rising > 0)


@pytest.mark.parametrize("kind", KINDS)
def test_simulated_table_makes_physical_sense(built, kind):
    table = built[kind]
    shortest = SHORTEST[kind]
    for l in table.lengths:
        for vsb in table.vsb:
            ratio = table.curve("gm_id", l, 1.4, vsb)
            assert np.all(np.diff(ratio[table.vgs >= 0.8]) < 0)
        weak = table.curve("gm_id", l, 1.4, 0.0)[(table.vgs >= 0.1) & (table.vgs <= 0.3)]
        assert np.all((weak > 20) & (weak < 30))
    threshold = table.point(1.0, 1.0, 0.2)["vth"]
    assert 0.4 < threshold < 1.0
    assert table.point(1.0, 1.0, 0.2, 0.8)["vth"] > threshold
    assert table.point(shortest, 2.0, 1.4)["ft"] > 1e9
    for l in table.lengths:
        for vgs in np.arange(0.4, 2.51, 0.1):
            values = table.point(l, vgs, 2.0)
            assert values["vdsat"] + 0.2 < 2.0
            assert 0.3 < values["gamma"] < 3
            assert values["cgg_w"] > 0 and values["sfl_w"] > 0


@pytest.mark.parametrize("kind", KINDS)
def test_saved_gm_agrees_with_the_current_slope(built, kind):
    table = built[kind]
    step = table.vgs[1] - table.vgs[0]
    current = table.data["id_w"]
    gm = table.data["gm_id"] * current
    # slope of ln id, exact for the exponential below threshold
    slope = (np.log(current[:, 2:]) - np.log(current[:, :-2])) / (2 * step) * current[:, 1:-1]
    inner = table.vgs[1:-1]
    middle = (table.vds >= 0.8) & (table.vds <= 2.0)
    chosen = (inner >= 0.3)[None, :, None, None] & middle[None, None, :, None]
    error = np.abs(slope / gm[:, 1:-1] - 1)
    assert error[np.broadcast_to(chosen, error.shape)].max() < 0.03
    # plain central difference above threshold
    plain = (current[:, 2:] - current[:, :-2]) / (2 * step)
    strong = np.broadcast_to((inner >= 1.0)[None, :, None, None], error.shape)
    assert np.abs(plain / gm[:, 1:-1] - 1)[strong].max() < 0.01


@pytest.mark.parametrize("kind", KINDS)
def test_current_rise_is_the_integral_of_gm(built, kind):
    # every point, the leakage floor and its gm sign change included
    table = built[kind]
    step = table.vgs[1] - table.vgs[0]
    current = table.data["id_w"]
    gm = table.data["gm_id"] * current
    simpson = step / 3 * (gm[:, :-2] + 4 * gm[:, 1:-1] + gm[:, 2:])
    assert np.abs(simpson / (current[:, 2:] - current[:, :-2]) - 1).max() < 0.03


def test_one_ngspice_process_a_corner(tmp_path, monkeypatch):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not on PATH: the simulation tests cannot run")
    launches, runs = [], []
    launch, run = subprocess.run, ngspice.run

    def counted_launch(command, *arguments, **options):
        if command and command[0] == "ngspice":
            launches.append(options.get("cwd"))
        return launch(command, *arguments, **options)

    def counted_run(*arguments, **options):
        runs.append(arguments[3])
        return run(*arguments, **options)
    monkeypatch.setattr(ngspice.subprocess, "run", counted_launch)
    monkeypatch.setattr(ngspice, "run", counted_run)
    gmid.build(["tt", "ss"], tmp_path, jobs=2, grid=TINY)
    assert len(launches) == 2 and sorted(runs) == ["ss", "tt"]
    assert sorted(Path(folder).name for folder in launches) == ["ss", "tt"]
    gmid.build(["tt", "ss"], tmp_path, jobs=2, grid=TINY)
    assert len(launches) == 2
    assert not list(tmp_path.glob("runs/*/sweep*.txt"))


def test_failed_corner_names_deck_and_corner_and_leaves_no_table(tmp_path, monkeypatch):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not on PATH: the simulation tests cannot run")
    monkeypatch.setitem(gmid.CORNERS, "tt", ("mos_nokit", 27))
    with pytest.raises(gmid.TableError) as failure:
        gmid.build(["tt"], tmp_path, grid=TINY)
    text = str(failure.value)
    assert "corner tt failed" in text and "table.sp" in text and "mos_nokit" in text
    assert not list(tmp_path.glob("*.npz")) and not list(tmp_path.glob(".*partial"))


def test_short_output_fails_the_corner(tmp_path, monkeypatch):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not on PATH: the simulation tests cannot run")
    reader = gmid.read_sweeps

    def cut(folder, grid):
        path = Path(folder) / "sweep0.txt"
        path.write_text("\n".join(path.read_text().splitlines()[:50]) + "\n")
        return reader(folder, grid)
    monkeypatch.setattr(gmid, "read_sweeps", cut)
    with pytest.raises(gmid.TableError, match=r"(?s)table.sp at corner tt: sweep0.txt: 49 rows.*sweeps_written"):
        gmid.build(["tt"], tmp_path, grid=TINY)
    assert not list(tmp_path.glob("*.npz"))
