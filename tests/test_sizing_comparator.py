# ----------------------------------------------------------------------
# test_sizing_comparator.py  comparator offset rule and its schematic
# ----------------------------------------------------------------------

import copy
import json
import math
import os
import re
from pathlib import Path

import pytest

from arcsize import spec as specification
from arcsize.sizing import comparator, ota
from conftest import ROOT, STAGE1, stage_spec_file

MEASURED = ROOT / "tests" / "cases" / "comparator_decision_stage1.json"

PORTS = "VDD VSS INP INN PHI1B PHI2 FORCE DFORCE D SELECT1 SELECT1B SELECT0 SELECT0B"


@pytest.fixture(scope="module")
def design():
    return comparator.size(specification.load(STAGE1))


# ==== offset rule ======================================================

def test_pair_offset_against_hand():
    # 20 um x 1 um NMOS, threshold term only: 7 mV um sqrt(2 / 20 um2) = 2.2136 mV
    assert comparator.pair_sigma_v("nmos", 20.0, 1.0, 0.0) == pytest.approx(2.2136e-3, rel=1e-4)
    # with 0.4 V of Id/gm: 0.5 % um x 0.4 V = 2 mV um, so (2 / 20)(49 + 4) = 5.30 mV2;
    # length spread 2 (0.4 V x 3 nm / 1 um)^2 = 2.88 mV2; sqrt(8.18) = 2.8601 mV
    assert comparator.pair_sigma_v("nmos", 20.0, 1.0, 0.4) == pytest.approx(2.8601e-3, rel=1e-4)
    # PMOS, 4.5 mV um over sqrt(5 um2) times sqrt 2 = 2.8460 mV
    assert comparator.pair_sigma_v("pmos", 10.0, 0.5, 0.0) == pytest.approx(2.8460e-3, rel=1e-4)


@pytest.mark.parametrize("kind, id_gm, length", [("nmos", 0.0, 1.0), ("nmos", 0.43, 2.0), ("pmos", 0.2, 1.0)])
def test_pair_area_inverts_the_offset(kind, id_gm, length):
    area = comparator.pair_area_um2(kind, 2e-3, id_gm, length)
    assert comparator.pair_sigma_v(kind, area / length, length, id_gm) == pytest.approx(2e-3, rel=1e-12)


@pytest.mark.parametrize("length, fails", [(0.9, True), (0.91, False)])
def test_length_spread_just_past_and_inside_the_aim(length, fails):
    # 0.3 V x 3 nm x sqrt 2 / L reaches 1.4142 mV at L = 0.9 um
    if fails:
        with pytest.raises(comparator.SizingError, match="length spread"):
            comparator.pair_area_um2("nmos", 1.4142e-3, 0.3, length)
    else:
        assert comparator.pair_area_um2("nmos", 1.4142e-3, 0.3, length) > 0


def test_over_range_against_hand():
    # (2 - 1.9375) / 1.9375 x 1.0 V = 32.258 mV
    assert comparator.over_range_v(1.9375, 1.0) == pytest.approx(32.258e-3, rel=1e-4)


@pytest.mark.parametrize("gain", [2.0, 1.0])
def test_gain_without_over_range_fails(gain):
    with pytest.raises(comparator.SizingError, match="over-range"):
        comparator.over_range_v(gain, 1.0)


def test_zero_offset_aim_fails():
    with pytest.raises(comparator.SizingError, match="aim"):
        comparator.pair_area_um2("nmos", 0.0, 0.4, 1.0)


def test_coefficients_are_the_kits():
    # the mismatch library the rule cites
    root = os.environ.get("PDK_ROOT", "")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "sg13g2_moshv_mismatch.lib"
    assert path.is_file(), f"{path} not found"
    text = path.read_text()
    for kind in ("nmos", "pmos"):
        for name, table, scale in (("delvto", comparator.AVT_V_UM, 1.0),
                                   ("factuo", comparator.ABETA_UM, 1.0),
                                   ("dl", comparator.DL_UM, 1e6)):
            match = re.search(rf"sg13g2_hv_{kind}_{name}_mm\s*=\s*([0-9.eE+-]+)", text)
            assert match, f"sg13g2_hv_{kind}_{name}_mm not in {path.name}"
            assert float(match.group(1)) * scale == pytest.approx(table[kind], rel=1e-12)


# ==== sizes ============================================================

def test_pair_meets_the_aim(design):
    targets = design["targets"]
    pair = design["devices"]["input"]
    sigma = comparator.pair_sigma_v("nmos", pair["w"], pair["l"], targets["pair_id_gm_v"])
    share = math.sqrt(comparator.PAIR_SHARE)
    assert 3 * sigma <= targets["offset_aim_3sigma_mv"] * 1e-3 * share * 1.001
    assert targets["offset_aim_3sigma_mv"] == pytest.approx(
        comparator.AIM_SHARE * targets["offset_row_mv"], rel=1e-4)


def test_offset_row_against_hand(design):
    # half of (2 - 1.94) / 1.94 x 1.0 V = 15.464 mV
    assert design["targets"]["offset_row_mv"] == pytest.approx(15.464, abs=1e-3)


@pytest.mark.parametrize("changes, row_mv", [
    ({"target_gain": 1.96, "gain_max": 1.99}, 0.5 * 0.04 / 1.96 * 1e3),
    ({"target_gain": 1.92, "gain_min": 1.88}, 0.5 * 0.08 / 1.92 * 1e3),
    ({"full_scale_vppd": 2.4}, 0.5 * 0.06 / 1.94 * 1.2e3),
])
def test_offset_row_follows_gain_and_reference(tmp_path, design, changes, row_mv):
    spec = specification.load(stage_spec_file(tmp_path, **changes))
    row = comparator.size(spec)["targets"]["offset_row_mv"]
    assert row == pytest.approx(row_mv, rel=1e-4)
    assert row != pytest.approx(design["targets"]["offset_row_mv"], rel=1e-3)


def test_every_group_is_drawable(design):
    comparator.check(design["devices"])
    assert set(design["devices"]) == set(comparator.GROUPS)


@pytest.mark.parametrize("group, key, value, fails", [
    ("latch_n", "l", 0.45, False), ("latch_n", "l", 0.445, True),
    ("latch_p", "l", 0.40, False), ("latch_p", "l", 0.395, True),
    ("reset", "w", 0.30, False), ("reset", "w", 0.295, True),
    ("driver_n", "w", 2.3025, True),
])
def test_kit_limits_just_inside_and_past(design, group, key, value, fails):
    devices = copy.deepcopy(design["devices"])
    devices[group][key] = value
    devices[group]["ng"] = 1
    if fails:
        with pytest.raises(comparator.SizingError, match=group):
            comparator.check(devices)
    else:
        comparator.check(devices)


def test_missing_group_fails(design):
    devices = copy.deepcopy(design["devices"])
    del devices["mux_n"]
    with pytest.raises(comparator.SizingError, match="mux_n"):
        comparator.check(devices)


# ==== schematic ========================================================

def test_schematic_ports_and_devices(design):
    text = comparator.schematic(design, STAGE1)
    lines = text.splitlines()
    assert lines[0].startswith("* latch_comparator.spice generated by arcsize")
    assert f".subckt latch_comparator {PORTS}" in lines
    instances = [line for line in lines if line and line[0] in "XxMmRrCcLlVvIiBbEeGgFfHh"]
    # hv devices only, nothing ideal
    assert instances and all(re.search(r" sg13_hv_[np]mos w=", line) for line in instances)
    # latch 11, buffers 8, SR latch 8, mux 16, switch drive 20
    assert len(instances) == 63


def test_schematic_follows_sizes(design):
    changed = copy.deepcopy(design)
    changed["devices"]["input"].update({"w": 30.0, "ng": 3})
    text = comparator.schematic(changed, STAGE1)
    length = changed["devices"]["input"]["l"]
    assert f"XM1 XP INP TAIL VSS sg13_hv_nmos w=30u l={length:g}u ng=3 m=1" in text


# ==== decision time ====================================================

@pytest.fixture(scope="module")
def measured():
    if not MEASURED.is_file():
        pytest.fail(f"{MEASURED} missing")
    return json.loads(MEASURED.read_text())


@pytest.fixture(scope="module")
def kit():
    stage = specification.load(STAGE1)
    return ota.Tables(), ota.corners(stage)


def select_load_f(tables, corner, gate_um):
    # as the driver sizing takes it
    nmos = tables.get("nmos", corner).point(0.45, corner.supply_v, corner.supply_v, 0.0)
    pmos = tables.get("pmos", corner).point(0.40, corner.supply_v, corner.supply_v, 0.0)
    return gate_um * max(nmos["cgg_w"], pmos["cgg_w"])


def predicted(case, kit, name, devices=None):
    tables, corners = kit
    load = select_load_f(tables, corners[comparator.SLOW_CORNER], case["switch_gate_um"])
    return comparator.decision(devices or case["devices"], load, tables, corners[name],
                               case["vcm_v"])


def test_overdrive_is_the_benchs():
    from arcsize.bench import comparator as bench
    assert comparator.OVERDRIVE_V == bench.OVERDRIVE_V


def test_gate_delay_by_hand_in_both_orders():
    # 10 fF to 1.5 V at half of the weaker 100 uA: 0.3 ns
    assert comparator.gate_delay(10e-15, 100e-6, 200e-6, 3.0) == pytest.approx(0.3e-9)
    assert comparator.gate_delay(10e-15, 200e-6, 100e-6, 3.0) == pytest.approx(0.3e-9)


@pytest.mark.parametrize("values", [(0.0, 1e-4, 1e-4, 3.0), (1e-14, math.nan, 1e-4, 3.0),
                                    (1e-14, 1e-4, -1e-4, 3.0), (1e-14, 1e-4, 1e-4, None)])
def test_garbled_gate_delay_fails(values):
    with pytest.raises(comparator.SizingError, match="gate delay"):
        comparator.gate_delay(*values)


def test_prediction_against_the_measured_bench(measured, kit):
    # path to D 0 to 25 % above the rising decision; the share holds the falling one and the chain
    for name, times in measured["decision_ns"].items():
        parts = predicted(measured, kit, name)
        to_d = (parts["total_s"] - parts["chain_s"]) * 1e9
        assert times["rise"] <= to_d <= 1.25 * times["rise"], name
        share = comparator.share_s(parts["total_s"]) * 1e9
        assert share >= times["fall"] + parts["chain_s"] * 1e9, name


def test_slowest_predicted_corner_is_the_slowest_measured(measured, kit):
    totals = {name: predicted(measured, kit, name)["total_s"] for name in measured["decision_ns"]}
    falls = {name: times["fall"] for name, times in measured["decision_ns"].items()}
    assert max(totals, key=totals.get) == max(falls, key=falls.get) == comparator.SLOW_CORNER


def test_slower_corner_gives_a_longer_share(measured, kit):
    slow = predicted(measured, kit, "ss_hot_low")["total_s"]
    typical = predicted(measured, kit, "tt")["total_s"]
    assert slow > typical
    assert comparator.share_s(slow) > comparator.share_s(typical)


def test_longer_latch_gives_a_longer_share(measured, kit):
    devices = copy.deepcopy(measured["devices"])
    for group in ("latch_n", "latch_p"):
        devices[group]["l"] = 2.0
    longer = predicted(measured, kit, "ss_hot_low", devices)
    drawn = predicted(measured, kit, "ss_hot_low")
    assert longer["regeneration_s"] > drawn["regeneration_s"]
    assert comparator.share_s(longer["total_s"]) > comparator.share_s(drawn["total_s"])


@pytest.mark.parametrize("group, key, value", [("latch_p", None, None), ("mux_n", "w", 0.0),
                                               ("sr_p", "w", "2.6"), ("input", "l", math.nan),
                                               ("buffer_n", "kind", "nmoss")])
def test_garbled_device_fails_the_prediction(measured, kit, group, key, value):
    devices = copy.deepcopy(measured["devices"])
    if key is None:
        del devices[group]
    else:
        devices[group][key] = value
    with pytest.raises(comparator.SizingError, match=group):
        predicted(measured, kit, "ss_hot_low", devices)


@pytest.mark.parametrize("load", [0.0, None, math.nan])
def test_garbled_select_load_fails_the_prediction(measured, kit, load):
    tables, corners = kit
    with pytest.raises(comparator.SizingError, match="select load"):
        comparator.decision(measured["devices"], load, tables, corners["tt"], measured["vcm_v"])


def test_device_off_the_tables_fails_the_prediction(measured, kit):
    devices = copy.deepcopy(measured["devices"])
    devices["latch_n"]["l"] = 9.0
    with pytest.raises(comparator.SizingError, match="latch_n.*outside the table"):
        predicted(measured, kit, "tt", devices)


@pytest.mark.parametrize("decision_ns, share_ns", [(2.25, 4.5), (2.2501, 5.0), (2.2499, 4.5),
                                                   (0.1, 0.5)])
def test_share_rounds_the_margin_up_to_the_grid(decision_ns, share_ns):
    assert comparator.share_s(decision_ns * 1e-9) == pytest.approx(share_ns * 1e-9)


@pytest.mark.parametrize("value", [0.0, -1e-9, math.inf, None, True])
def test_garbled_decision_has_no_share(value):
    with pytest.raises(comparator.SizingError, match="decision time"):
        comparator.share_s(value)


@pytest.mark.parametrize("decision_ns, fails", [(2.2501, True), (2.25, False)])
def test_drawn_cell_just_past_and_inside_the_share(decision_ns, fails):
    sizes = {"targets": {"decision_ns": decision_ns}}
    if fails:
        with pytest.raises(comparator.SizingError, match=r"4\.5 ns share"):
            comparator.check_share(sizes, 4.5e-9)
    else:
        assert comparator.check_share(sizes, 4.5e-9) == pytest.approx(4.5e-9)
