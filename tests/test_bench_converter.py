# ----------------------------------------------------------------------
# test_bench_converter.py  bench levels, steps and bands from design.json
# ----------------------------------------------------------------------

import copy
import json
import math

import pytest

from arcsize.bench import common, comparator, loop, ota, settle, stage, step, supply
from arcsize.netlist import render
from conftest import DESIGN, slewed_step

VDD   = 3.3
SPEC  = {"full_scale_vppd": 2.0, "settling_accuracy_pct": 0.05}
# 1.6 V full scale at 0.1 %, the clock of a 10 MS/s converter
FAST  = {"full_scale_vppd": 1.6, "settling_accuracy_pct": 0.1}
CLOCK = {"period_ns": 100.0, "phi1_fall_ns": 50.0, "phi1e_fall_ns": 48.0,
         "phi2_rise_ns": 65.0, "phi2_fall_ns": 95.0, "edge_ns": 0.2}


def design_copy(folder, spec=None, clock=None, drop=()):
    """design.json of stage1 copied with its spec or clock edited."""
    data = json.loads(DESIGN.read_text())
    if spec is not None:
        data["spec"].update(spec)
    if clock is not None:
        data["clock"] = dict(clock)
    for key in drop:
        del data["spec"][key]
    path = folder / "design.json"
    path.write_text(json.dumps(data))
    return path


@pytest.fixture
def stage1():
    return render.load_sizes(DESIGN)


@pytest.fixture
def fast(tmp_path):
    return render.load_sizes(design_copy(tmp_path, FAST, CLOCK))


# ==== converter from the spec ==========================================

def test_stage1_spec_gives_its_band_and_reference():
    converter = common.converter({"spec": dict(SPEC)})
    assert (converter.full_scale_v, converter.vref_v) == (2.0, 1.0)
    # stage1's band, 0.05 % of 2.0 V
    assert converter.band_v == 1e-3


@pytest.mark.parametrize("design, match", [
    ({}, "no spec entry"),
    ({"spec": [2.0, 0.05]}, "no spec entry"),
    ({"spec": {"settling_accuracy_pct": 0.05}}, "spec.full_scale_vppd missing"),
    ({"spec": {"full_scale_vppd": 2.0}}, "spec.settling_accuracy_pct missing"),
    ({"spec": {**SPEC, "full_scale_vppd": "2.0"}}, "full_scale_vppd is not a number"),
    ({"spec": {**SPEC, "full_scale_vppd": True}}, "full_scale_vppd is not a number"),
    ({"spec": {**SPEC, "full_scale_vppd": math.nan}}, "full_scale_vppd is not a number"),
    ({"spec": {**SPEC, "settling_accuracy_pct": math.inf}}, "settling_accuracy_pct is not a number"),
    ({"spec": {**SPEC, "full_scale_vppd": 0.0}}, "full_scale_vppd = 0 lies outside"),
    ({"spec": {**SPEC, "settling_accuracy_pct": 0.0}}, "settling_accuracy_pct = 0 lies outside"),
    ({"spec": {**SPEC, "settling_accuracy_pct": 100.0}}, "settling_accuracy_pct = 100 lies outside"),
    ("garbled", "no spec entry"),
])
def test_missing_or_garbled_spec_fails(design, match):
    with pytest.raises(common.BenchError, match=match):
        common.converter(design)


@pytest.mark.parametrize("spec", [{"full_scale_vppd": 1e-9}, {"settling_accuracy_pct": 99.99}])
def test_spec_just_inside_its_limits_passes(spec):
    common.converter({"spec": {**SPEC, **spec}})


# ==== stage benches ====================================================

def measured_inputs(plan):
    return [item.vin for item in plan.measured]


def test_settle_steps_and_band_follow_the_full_scale(stage1, fast):
    assert measured_inputs(settle.program(stage1, VDD)) == [1.0, -1.0]
    plan = settle.program(fast, VDD)
    assert measured_inputs(plan) == pytest.approx([0.8, -0.8])
    assert plan.warmup[0].vin == pytest.approx(-0.8)
    assert plan.converter.band_v == pytest.approx(1.6e-3)
    assert plan.clock == CLOCK


def test_settle_band_of_another_converter(fast):
    converter = settle.program(fast, VDD).converter
    times, values, slewing, linear = slewed_step(-0.8, 0.8)
    figures = settle.settle_figures(times, values, 100.0, 1100.0, -0.8, converter)
    assert figures["settle_ns"] == pytest.approx(slewing + 5.0 * math.log(linear / 1.6e-3), abs=0.1)
    # the same step is short of stage1's full scale
    with pytest.raises(common.BenchError, match="not full scale"):
        settle.settle_figures(times, values, 100.0, 1100.0, -0.8, common.Converter(2.0, 0.05))


def test_supply_levels_are_shares_of_vref(stage1, fast):
    assert measured_inputs(supply.program(stage1, VDD)) == list(supply.LEVELS)
    plan = supply.program(fast, VDD)
    assert measured_inputs(plan) == pytest.approx([0.8 * share for share in supply.LEVELS])
    assert plan.warmup[0].vin == pytest.approx(-0.8)


def test_loop_levels_give_shares_of_vref(fast):
    array = fast["cap_array"]
    ratio = array["c2_units"] / array["c1_units"]
    plan = loop.program(fast, VDD)
    residues = [(1 + ratio) * item.vin + ratio * 0.8 for item in plan.measured]
    assert residues == pytest.approx([-0.72, 0.72])


def test_stage_deck_references_at_half_vref(fast, tmp_path):
    plan = settle.program(fast, VDD)
    text = stage.deck(tmp_path / "h", tmp_path / "n", plan, fast, "t")
    vcm = fast["fc_ota"]["vcm_v"]
    assert f"vrefp  vrefp  0      dc {vcm + 0.4}" in text
    assert f"vrefn  vrefn  0      dc {vcm - 0.4}" in text


# ==== amplifier benches ================================================

def test_step_deck_steps_the_full_scale(fast, tmp_path):
    converter = common.converter(fast)
    text = step.deck(tmp_path / "h", tmp_path / "n", VDD, fast["fc_ota"], fast["cap_array"], converter)
    vcm = fast["fc_ota"]["vcm_v"]
    assert f"let plate_p = 1.6 / 2 *" in text
    assert f"vshiftp shiftp outp  0.4\n" in text
    assert f".nodeset v(outp)={vcm - 0.4:.6g} v(outn)={vcm + 0.4:.6g}" in text


def test_ota_deck_swings_to_vref(fast, tmp_path):
    levels = ota.swing_levels(common.converter(fast))
    text = ota.deck(tmp_path / "h", tmp_path / "n", VDD, fast["fc_ota"], levels)
    assert "alterparam level = 0.8\n" in text and "alterparam level = -0.8\n" in text


# ==== comparator =======================================================

def test_comparator_setting_of_stage1_follows_its_clock(stage1):
    setting = comparator.setting(stage1)
    assert (setting.bracket_v, setting.preset_v) == (0.05, 0.1)
    # comparator share of 4.5 ns and the 5 ns gap after phi1
    assert stage1["clock"]["phi2_rise_ns"] == 109.5
    assert setting.phi2_ns == (109.5, 195.0)
    assert setting.read_ns == 108.5
    assert setting.preset_ns == (5.0, 40.0)
    assert setting.window_ns == 45.0
    assert setting.wave_stop_ns == 200.0
    c2_ff = ota.amplify_network(stage1["cap_array"])[1]
    assert setting.plate_pf == pytest.approx(c2_ff / 1000)


def test_comparator_setting_follows_the_converter(fast, tmp_path):
    setting = comparator.setting(fast)
    assert (setting.bracket_v, setting.preset_v) == pytest.approx((0.04, 0.08))
    assert setting.phi2_ns == (115.0, 145.0)
    assert setting.read_ns == 114.0
    assert setting.select_at_ns == (112.0, 130.0)
    # phi1 of 50 ns shortens the reset before the trial
    assert setting.preset_ns == (5.0, 50.0)
    assert setting.window_ns == 55.0
    text = comparator.deck(tmp_path / "h", tmp_path / "n", VDD, 1.5, comparator.switch_load(fast),
                           setting)
    assert "vrefa   vrefa   0       1.9\n" in text and "vrefb   vrefb   0       1.1\n" in text
    assert f"let low = -0.04\n" in text


@pytest.mark.parametrize("change, fails", [
    ({"phi1_fall_ns": 5.0, "phi2_rise_ns": 20.0, "phi2_fall_ns": 45.0}, True),
    ({"phi1_fall_ns": 5.01, "phi2_rise_ns": 20.01, "phi2_fall_ns": 45.0}, False),
    ({"phi2_rise_ns": 53.0}, True),
    ({"phi2_rise_ns": 53.01}, False),
    ({"phi2_fall_ns": 65.0}, True),
])
def test_comparator_clock_just_past_its_room(fast, change, fails):
    sizes = copy.deepcopy(fast)
    sizes["clock"].update(change)
    if fails:
        with pytest.raises(common.BenchError, match="leaves no room"):
            comparator.setting(sizes)
    else:
        comparator.setting(sizes)


@pytest.mark.parametrize("clock, match", [(None, "no clock entry"),
                                          ({**CLOCK, "phi2_rise_ns": "65"}, "clock.phi2_rise_ns"),
                                          ({**CLOCK, "phi1_fall_ns": None}, "clock.phi1_fall_ns")])
def test_comparator_clock_missing_or_garbled_fails(fast, clock, match):
    sizes = copy.deepcopy(fast)
    sizes["clock"] = clock
    with pytest.raises(common.BenchError, match=match):
        comparator.setting(sizes)


# ==== missing spec in design.json ======================================

@pytest.mark.parametrize("build", [
    lambda sizes: settle.program(sizes, VDD),
    lambda sizes: supply.program(sizes, VDD),
    lambda sizes: loop.program(sizes, VDD),
    lambda sizes: comparator.setting(sizes),
], ids=["settle", "supply", "loop", "comparator"])
def test_every_bench_refuses_a_design_without_full_scale(tmp_path, build):
    sizes = render.load_sizes(design_copy(tmp_path, drop=("full_scale_vppd",)))
    with pytest.raises(common.BenchError, match="spec.full_scale_vppd missing"):
        build(sizes)


@pytest.mark.parametrize("run_bench", [ota.run_bench,
                                       lambda *arguments: step.run_bench(*arguments, array="ideal")],
                         ids=["ota", "step"])
def test_amplifier_benches_refuse_a_garbled_accuracy(tmp_path, run_bench):
    path = design_copy(tmp_path, {"settling_accuracy_pct": "0.05 %"})
    with pytest.raises(common.BenchError, match="settling_accuracy_pct is not a number"):
        run_bench(tmp_path / "h", tmp_path / "n", tmp_path / "run", "tt", VDD, path)


def test_signoff_entry_names_the_missing_spec(tmp_path, monkeypatch, capsys):
    for name in ("header", "netlist"):
        (tmp_path / f"{name}.spice").write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    path = design_copy(tmp_path, drop=("settling_accuracy_pct",))
    assert common.corner_bench(settle.run_bench, ["--design", str(path)]) != 0
    assert "spec.settling_accuracy_pct missing" in capsys.readouterr().err
