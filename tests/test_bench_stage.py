# ----------------------------------------------------------------------
# test_bench_stage.py  stage benches: program, settled start, figures
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from arcsize.bench import common, loop, settle, stage, supply
from conftest import slewed_step

CLOCK = {"period_ns": 200.0, "phi1_fall_ns": 100.0, "phi1e_fall_ns": 98.0,
         "phi2_rise_ns": 115.0, "phi2_fall_ns": 195.0, "edge_ns": 0.2}
# stage1: 2.0 V full scale, 0.05 % accuracy
STAGE1 = common.Converter(2.0, 0.05)
FS     = STAGE1.full_scale_v


def program(warmup=3, measured=((0.5, 1, 0.0),)):
    warm = [stage.Conversion(-1.0, 0) for _ in range(warmup)]
    done = [stage.Conversion(vin, digit, hold) for vin, digit, hold in measured]
    return stage.Program(CLOCK, warm, done, 1.5, 3.3, STAGE1)


# ==== conversion program ===============================================

def test_program_times_follow_the_holds():
    plan = program(measured=((0.5, 1, 1000.0), (-0.5, 0, 0.0)))
    assert plan.starts == [0.0, 200.0, 400.0, 600.0, 1800.0]
    assert plan.phi2_rise(3) == 715.0
    assert plan.phi2_fall(3) == 1795.0
    assert plan.read_time(4) == pytest.approx(1995.0 - stage.READ_LEAD_NS)
    assert plan.stop_ns == 2000.0


def test_phases_never_overlap():
    plan = program(measured=((0.5, 1, 300.0), (-0.5, 0, 0.0)))
    phases = plan.phases()
    times = np.arange(0, plan.stop_ns, 0.05)
    level = {name: np.interp(times, *zip(*points)) for name, points in phases.items()}
    assert not np.any((level["phi1"] > 0.1) & (level["phi2"] > 0.1))
    assert not np.any((level["phi1e"] > 0.1) & (level["phi2"] > 0.1))
    # phi1e opens before phi1, its complement mirrors it
    assert np.all(level["phi1e"] <= level["phi1"] + 1e-9)
    assert np.allclose(level["phi2"] + level["phi2b"], 3.3)


@pytest.mark.parametrize("vin", [1.0001, -1.0001])
def test_input_just_past_full_scale_fails(vin):
    with pytest.raises(common.BenchError, match="outside full scale"):
        program(measured=((vin, 1, 0.0),))


@pytest.mark.parametrize("change", [{"warmup": 1}, {"measured": ()},
                                    {"measured": ((0.5, 2, 0.0),)},
                                    {"measured": ((0.5, 1, -1.0),)}])
def test_bad_program_fails(change):
    with pytest.raises(common.BenchError):
        program(**change)


@pytest.mark.parametrize("fall, fails", [(197.31, True), (197.29, False)])
def test_input_lead_just_past_the_gap_after_phi2_fails(fall, fails):
    # 2.5 ns of lead and a 0.2 ns edge after phi2 falls
    clock = {**CLOCK, "phi2_fall_ns": fall}
    warm = [stage.Conversion(-1.0, 0) for _ in range(3)]
    if fails:
        with pytest.raises(common.BenchError, match="lead"):
            stage.Program(clock, warm, [stage.Conversion(0.5, 1)], 1.5, 3.3, STAGE1)
    else:
        stage.Program(clock, warm, [stage.Conversion(0.5, 1)], 1.5, 3.3, STAGE1)


def test_waveform_time_running_backwards_fails():
    with pytest.raises(common.BenchError, match="backwards"):
        stage.monotonic([(0.0, 0.0), (5.0, 1.0), (4.0, 0.0)])


# ==== settled start (review finding R4) ================================

def test_settled_start_passes_inside_both_limits():
    figures = stage.settled_start(1.5 + 0.9e-3, 1.5, [-0.99990, -0.99991], STAGE1)
    assert figures["start_common_mv"] == pytest.approx(0.9)


@pytest.mark.parametrize("offset", [1.001e-3, -1.001e-3])
def test_common_mode_just_past_1_mv_fails(offset):
    with pytest.raises(common.BenchError, match="common mode"):
        stage.settled_start(1.5 + offset, 1.5, [-1.0, -1.0], STAGE1)


@pytest.mark.parametrize("pair", [(-1.0, -1.0 + 0.000201), (-1.0 + 0.000201, -1.0)])
def test_repeat_just_past_001_pct_fails(pair):
    with pytest.raises(common.BenchError, match="differ"):
        stage.settled_start(1.5, 1.5, list(pair), STAGE1)


@pytest.mark.parametrize("change, fails", [(0.000319, False), (0.000321, True)])
def test_repeat_limit_follows_the_band(change, fails):
    # 1.6 V at 0.1 %: a fifth of the band is 0.02 % FS, 0.32 mV
    wider = common.Converter(1.6, 0.1)
    if fails:
        with pytest.raises(common.BenchError, match="differ"):
            stage.settled_start(1.5, 1.5, [-0.8, -0.8 + change], wider)
    else:
        assert stage.settled_start(1.5, 1.5, [-0.8 + change, -0.8], wider)["start_repeat_pct"] \
            == pytest.approx(change / 1.6 * 100)


@pytest.mark.parametrize("vin", [0.8001, -0.8001])
def test_input_just_past_a_smaller_full_scale_fails(vin):
    warm = [stage.Conversion(-0.8, 0) for _ in range(3)]
    with pytest.raises(common.BenchError, match="outside full scale"):
        stage.Program(CLOCK, warm, [stage.Conversion(vin, 1)], 1.5, 3.3, common.Converter(1.6, 0.1))


@pytest.mark.parametrize("values", [(float("nan"), [-1.0, -1.0]), (1.5, [-1.0]),
                                    (1.5, [-1.0, float("nan")])])
def test_garbled_settled_start_fails(values):
    common_v, last_two = values
    with pytest.raises(common.BenchError):
        stage.settled_start(common_v, 1.5, last_two, STAGE1)


# ==== waveform files ===================================================

def write_wave(path, rows=200, step_ns=0.1, columns=None, stop=None):
    columns = columns or 1 + len(stage.COLUMNS)
    times = np.arange(rows) * step_ns * 1e-9
    data = np.column_stack([times] + [np.ones(rows)] * (columns - 1))
    np.savetxt(path, data)
    return (stop if stop is not None else times[-1] * 1e9)


def test_wave_reads(tmp_path):
    stop = write_wave(tmp_path / "w.txt")
    wave = stage.read_wave(tmp_path / "w.txt", stop)
    assert wave.at("output", 5.0) == 1.0


@pytest.mark.parametrize("case", ["missing", "garbled", "short", "columns", "coarse", "early"])
def test_bad_wave_fails(tmp_path, case):
    path = tmp_path / "w.txt"
    stop = 19.9
    if case == "garbled":
        path.write_text("0 1 2\nabc def\n")
    elif case == "short":
        write_wave(path, rows=stage.LEAST_POINTS - 1)
    elif case == "columns":
        write_wave(path, columns=len(stage.COLUMNS))
    elif case == "coarse":
        stop = write_wave(path, step_ns=stage.MAX_STEP_NS * 1.01)
    elif case == "early":
        write_wave(path)
        stop = 30.0
    with pytest.raises(common.BenchError):
        stage.read_wave(path, stop)


# ==== amplify swing ====================================================

def swing_wave(plan, edges, finals, stop_ns=None):
    """Output through the given edge and final values, linear between."""
    points = [(0.0, edges[0])]
    for index, (edge, final) in enumerate(zip(edges, finals)):
        points += [(plan.phi2_edge(index), edge), (plan.read_time(index), final)]
    points.append((plan.stop_ns, finals[-1]))
    times, values = (np.array(column) for column in zip(*points))
    if stop_ns is not None:
        inside = times <= stop_ns
        times, values = times[inside], values[inside]
    return stage.Wave(times, {"output": values})


def four_conversions():
    return program(warmup=2, measured=((1.0, 1, 0.0), (-1.0, 0, 0.0)))


@pytest.mark.parametrize("order", [(2.5, 1.5), (1.5, 2.5)])
def test_largest_swing_is_picked_in_either_order(order):
    plan = four_conversions()
    edges = [0.0, -1.2, 1.0 - order[0], 1.0 - order[1]]
    finals = [-1.0, -1.0, 1.0, 1.0]
    swing = stage.largest_swing(swing_wave(plan, edges, finals), plan)
    assert swing.index == 2 + order.index(2.5)
    assert swing.change_v == pytest.approx(2.5)


def test_negative_swing_keeps_its_sign():
    plan = four_conversions()
    swing = stage.largest_swing(swing_wave(plan, [0.0, -1.2, -1.0, 1.7], [-1.0, -1.0, 1.0, -1.0]),
                                plan)
    assert (swing.index, swing.edge_v, swing.final_v) == (3, 1.7, -1.0)
    assert swing.change_v == pytest.approx(-2.7)


def test_first_conversion_is_left_out():
    # from the .ic at zero the first conversion swings 3.0 V
    plan = four_conversions()
    swing = stage.largest_swing(swing_wave(plan, [0.0, -1.2, -0.5, 1.3], [-3.0, -1.0, 1.0, -1.0]),
                                plan)
    assert swing.index == 3
    assert swing.change_v == pytest.approx(-2.3)


def test_wave_ending_before_the_last_residue_fails():
    plan = four_conversions()
    wave = swing_wave(plan, [0.0, -1.2, -1.5, 1.3], [-1.0, -1.0, 1.0, -1.0],
                      stop_ns=plan.read_time(3) - 1.0)
    with pytest.raises(common.BenchError, match="outside the waveform"):
        stage.largest_swing(wave, plan)


def test_output_that_is_not_finite_fails():
    plan = four_conversions()
    wave = swing_wave(plan, [0.0, -1.2, float("nan"), 1.3], [-1.0, -1.0, 1.0, -1.0])
    with pytest.raises(common.BenchError, match="not finite"):
        stage.largest_swing(wave, plan)


# ==== settle ===========================================================

def first_order(tau=5.0, slew=0.05, previous=-1.0, final=1.0):
    """Slewed, then exponential step; its settling time by hand."""
    times, values, slewing, linear = slewed_step(previous, final, tau, slew)
    return times, values, slewing + tau * math.log(linear / STAGE1.band_v)


@pytest.mark.parametrize("direction", [1, -1])
def test_settling_matches_the_first_order_hand_calculation(direction):
    times, values, hand = first_order(previous=-direction, final=direction)
    figures = settle.settle_figures(times, values, 100.0, 1100.0, -direction, STAGE1)
    assert figures["settle_ns"] == pytest.approx(hand, abs=0.1)
    assert figures["step_v"] == pytest.approx(2.0 * direction, rel=1e-3)


def test_step_just_short_of_full_scale_fails():
    times, values, _ = first_order(previous=-0.979, final=1.0)
    with pytest.raises(common.BenchError, match="not full scale"):
        settle.settle_figures(times, values, 100.0, 1100.0, -0.979, STAGE1)


def test_step_just_inside_full_scale_passes():
    times, values, _ = first_order(previous=-0.981, final=1.0)
    assert settle.settle_figures(times, values, 100.0, 1100.0, -0.981, STAGE1)["settle_ns"] > 0


def test_step_that_never_settles_fails():
    times, values, hand = first_order(tau=120.0, slew=0.01)
    assert hand > 1100.0 - 100.0 - settle.SETTLED_NS
    with pytest.raises(common.BenchError, match="not settled"):
        settle.settle_figures(times, values, 100.0, 1100.0, -1.0, STAGE1)


@pytest.mark.parametrize("order", [("rise", "fall"), ("fall", "rise")])
def test_worst_step_is_the_slower_in_either_order(order):
    times = {"rise": 61.0, "fall": 64.0}
    figures = {name: {"settle_ns": times[name]} for name in order}
    assert settle.worst(figures) == ("fall", 64.0)


def test_no_step_fails():
    with pytest.raises(common.BenchError):
        settle.worst({})


# ==== supply ===========================================================

def test_mean_current_of_a_square_wave():
    times = np.arange(0, 400.05, 0.1)
    current = np.where((times % 200) < 50, 2e-3, 0.4e-3)
    assert supply.mean_current(times, current, 0.0, 400.0) == pytest.approx(0.8e-3, rel=1e-3)


@pytest.mark.parametrize("window", [(100.0, 100.0), (300.0, 200.0), (10.0, 10.05)])
def test_empty_supply_window_fails(window):
    times = np.arange(0, 400.05, 0.1)
    with pytest.raises(common.BenchError):
        supply.mean_current(times, np.ones_like(times), *window)


# ==== loop =============================================================

def test_transient_gain_from_two_levels():
    assert loop.transient_gain([-0.9, 0.9], [0.9 / 15000, -0.9 / 15000]) == pytest.approx(15000)


@pytest.mark.parametrize("summing", [[1e-4, 1e-4], [-1e-4, 1e-4], [1e-4]])
def test_flat_or_wrong_signed_gain_fails(summing):
    with pytest.raises(common.BenchError):
        loop.transient_gain([-0.9, 0.9], summing)


@pytest.mark.parametrize("gains", [(15000, 15000 / 10 ** (3.01 / 20)),
                                   (15000 / 10 ** (3.01 / 20), 15000)])
def test_transient_and_ac_just_past_3_db_fail_in_either_order(gains):
    with pytest.raises(common.BenchError, match="apart"):
        loop.loop_figures(gains[0], gains[1], 0.46)


def test_transient_and_ac_inside_3_db_pass():
    figures = loop.loop_figures(15000, 15000 / 10 ** (2.9 / 20), 0.46)
    assert figures["loop_gain_db"] == pytest.approx(20 * math.log10(15000 * 0.46))
    assert figures["loop_gain_db"] - figures["loop_gain_ac_db"] == pytest.approx(2.9)


@pytest.mark.parametrize("beta", [0.0, 1.0, -0.4])
def test_impossible_feedback_factor_fails(beta):
    with pytest.raises(common.BenchError):
        loop.loop_figures(15000, 15000, beta)


def saturated_raw(vds=1.0, vdss=0.2):
    raw = {}
    for name, _, _ in loop.SATURATED:
        raw[f"vds_{name}"], raw[f"vdss_{name}"] = vds, vdss
    return raw


def test_saturation_margin_is_the_least():
    raw = saturated_raw()
    raw["vds_sink_n"] = 0.3
    assert loop.saturation(raw) == pytest.approx(0.1)


@pytest.mark.parametrize("name", ["input_p", "sink_cmfb_n"])
def test_device_just_short_of_saturation_fails(name):
    raw = saturated_raw()
    raw[f"vds_{name}"] = 0.2 + loop.SATURATION_MARGIN_V - 1e-4
    with pytest.raises(common.BenchError, match=name):
        loop.saturation(raw)


def test_pmos_signs_count_by_magnitude():
    raw = saturated_raw()
    raw["vds_pcascode_p"], raw["vdss_pcascode_p"] = -0.8, -0.3
    assert loop.saturation(raw) == pytest.approx(0.5)


def test_input_levels_give_the_residues():
    assert loop.outputs(STAGE1) == (-0.9, 0.9)
    for output in loop.outputs(STAGE1):
        vin = loop.input_for(output, 16, 15, STAGE1.vref_v)
        assert (1 + 15 / 16) * vin + 15 / 16 * STAGE1.vref_v == pytest.approx(output)


def held_raw(output=0.0, common=0.0, summing=0.0):
    return {"miss_output_v": output, "miss_output_common_v": common,
            "miss_summing_common_v": summing}


@pytest.mark.parametrize("miss", [{"output": 0.0051}, {"common": -0.0051},
                                  {"summing": 0.0051}, {"output": float("nan")}])
def test_held_point_just_past_its_limit_fails(miss):
    with pytest.raises(common.BenchError, match="misses"):
        loop.held_point(held_raw(**miss))


def test_held_point_inside_its_limit_gives_the_largest_miss():
    assert loop.held_point(held_raw(0.001, -0.004, 0.002)) == pytest.approx(0.004)


# ==== hold chokes =======================================================

def hold_raw(sp=0.0, sn=0.0, cm=0.0):
    return {"hold_sp_a": sp, "hold_sn_a": sn, "hold_cm_a": cm}


def test_open_holds_give_the_largest_current():
    assert loop.open_holds(hold_raw(1e-18, -3e-18, 2e-18)) == pytest.approx(3e-18)


@pytest.mark.parametrize("current", [{"sp": 1.01e-15}, {"sn": -1.01e-15}, {"cm": 1.9e-6}])
def test_choke_current_just_past_its_limit_fails(current):
    with pytest.raises(common.BenchError, match="holds carried current"):
        loop.open_holds(hold_raw(**current))


def test_garbled_choke_current_fails():
    with pytest.raises(common.BenchError, match="hold_cm_a is not finite"):
        loop.open_holds(hold_raw(cm=float("nan")))


def test_missing_choke_current_fails():
    raw = hold_raw()
    del raw["hold_cm_a"]
    with pytest.raises(common.BenchError, match="hold_cm_a"):
        loop.open_holds(raw)


def test_loop_deck_opens_the_holds_for_the_transient(tmp_path):
    plan = program(measured=((0.5, 0, 1000.0), (-0.5, 0, 1000.0)))
    sizes = {"fc_ota": {"ibias_ua": 10.0}, "residue_stage": {"next_load_ff": 1000.0},
             "operating_point": {"vgs_vbn": 1.0}}
    text = stage.deck(tmp_path / "h", tmp_path / "n", plan, sizes, "t",
                      loop={"hold_at_ns": 100.0, "ac_hz": 100, "nodesets": [], "saturated": []})
    assert f".param hold_ohm={stage.HOLD_OPEN_OHM:g}" in text
    assert text.index(f"alterparam hold_ohm = {stage.HOLD_CLOSED_OHM:g}") < text.index("\nop\n")
    assert text.index("tran ") < text.index(f"alterparam hold_ohm = {stage.HOLD_CLOSED_OHM:g}")
    for choke in loop.CHOKES:
        assert f"rhold{choke} hold{choke} hold{choke}r {{hold_ohm}}" in text
        assert f"lhold{choke} xdut." in text


# ==== node-set hints ====================================================

POINT = {"vgs_reference": 0.86, "vgs_vbn": 1.0, "vsg_vbp": 1.02, "vsd_source": 0.43,
         "v_tail": 0.65, "vds_sink": 0.49}


def test_nodesets_follow_the_operating_point():
    sizes = {"fc_ota": {"vcm_v": 1.4}, "operating_point": dict(POINT)}
    guesses = loop.nodesets(sizes, 3.3)
    assert set(guesses) == set(loop.NODESET_NETS)
    assert guesses["voutp"] == guesses["xdut.sump"] == 1.4
    assert guesses["xdut.vbp"] == pytest.approx(2.28)
    assert guesses["xdut.xota.foldn"] == pytest.approx(2.87)
    assert guesses["xdut.xota.vcp"] == pytest.approx(1.85)
    assert guesses["xdut.xota.vcn"] == pytest.approx(1.49)
    assert guesses["xdut.select0"] == 3.3 and guesses["d"] == 0.0


@pytest.mark.parametrize("key, value", [("vgs_vbn", None), ("vsg_vbp", "1.0"),
                                        ("v_tail", float("nan")), ("vds_sink", True)])
def test_missing_or_garbled_operating_point_fails(key, value):
    point = dict(POINT)
    if value is None:
        del point[key]
    else:
        point[key] = value
    with pytest.raises(common.BenchError, match=f"operating_point.{key}"):
        loop.nodesets({"fc_ota": {"vcm_v": 1.5}, "operating_point": point}, 3.3)


NETLIST = """* test netlist
.subckt latch_comparator VDD VSS INP INN D
XM1 XP INP TAIL VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XM2 XN INN TAIL VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XM3 D XP VDD VDD sg13_hv_pmos w=1u l=1u ng=1 m=1
.ends latch_comparator
"""


def test_comparator_nets_are_the_inner_ones():
    assert loop.comparator_nets(NETLIST) == ["TAIL", "XN", "XP"]


def test_comparator_nets_of_a_netlist_without_it_fail():
    with pytest.raises(common.BenchError, match="latch_comparator"):
        loop.comparator_nets(NETLIST.replace("latch_comparator", "other"))


@pytest.mark.parametrize("module", [loop, settle, supply])
def test_stage_bench_without_signoff_inputs_exits_non_zero(module, monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert common.corner_bench(module.run_bench, ["--design", "build/stage1/design.json"]) != 0
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
