# ----------------------------------------------------------------------
# test_sizing_comparator.py  comparator offset rule and its schematic
# ----------------------------------------------------------------------

import copy
import math
import os
import re
from pathlib import Path

import pytest

from arcsize import spec as specification
from arcsize.sizing import comparator
from conftest import STAGE1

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
    assert targets["offset_aim_3sigma_mv"] <= comparator.DESIGN_ROW_MV / 2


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
