# ----------------------------------------------------------------------
# test_bench_comparator.py  comparator bench, its search and its figures
# ----------------------------------------------------------------------

import math
import re
import shutil

import numpy as np
import pytest

from arcsize import spec as specification
from arcsize.bench import common, comparator
from arcsize.netlist import render
from arcsize.sim import ngspice
from arcsize.sizing import comparator as sizing
from arcsize.sizing import ota
from conftest import DESIGN, ROOT, STAGE1, corner_header

VDD      = 3.3
GRID_NS  = 0.02
EDGE_NS  = 0.1                     # synthetic logic edges
UNBALANCED = ROOT / "tests" / "cases" / "comparator_unbalanced_pair.spice"
# stage1: 1.0 V Vref, 0.75 pF plates, phi1 100 ns, gap 15 ns, phi2 80 ns
SETTING  = comparator.Setting(1.0, 0.75, 100.0, 15.0, 80.0)


# ==== synthetic deck output ============================================

def record(threshold, vdd=VDD, steps=comparator.STEPS, bracket=SETTING.bracket_v):
    """Figures the deck prints for an ideal comparator with this threshold."""
    def level(value):
        return vdd if value > threshold else 0.0
    raw = {"low_input_v": -bracket, "low_level_v": level(-bracket),
           "high_input_v": bracket, "high_level_v": level(bracket)}
    low, high = -bracket, bracket
    for step in range(steps):
        middle = (low + high) / 2
        raw[f"step{step}_input_v"] = middle
        raw[f"step{step}_level_v"] = level(middle)
        if level(middle):
            high = middle
        else:
            low = middle
    found = (low + high) / 2
    for name, sign in comparator.SIGNS.items():
        raw[f"{name}_input_v"] = found + sign * comparator.OVERDRIVE_V
        raw[f"{name}_points"] = 0
    for digit, way in comparator.FORCED:
        raw[f"forced{digit}_{way}_level_v"] = digit * vdd
    return raw


def ramp(times, at, rising, vdd=VDD, width=EDGE_NS):
    fraction = np.clip((times - at) / width + 0.5, 0, 1)
    return vdd * (fraction if rising else 1 - fraction)


def wave(digit, decision_ns, vdd=VDD, select_edge_ns=EDGE_NS):
    """Waveforms of one decision trial: D moves at the edge plus decision_ns."""
    times = np.arange(0, SETTING.wave_stop_ns + GRID_NS / 2, GRID_NS)
    edge = comparator.EDGE_NS
    phi2 = np.minimum(ramp(times, SETTING.phi2_ns[0], True),
                      ramp(times, SETTING.phi2_ns[1], False))
    d = ramp(times, edge + decision_ns, bool(digit))
    width = select_edge_ns / 0.8
    on = np.minimum(ramp(times, SETTING.phi2_ns[0], True, width=width),
                    ramp(times, SETTING.phi2_ns[1], False, width=width))
    off = np.zeros_like(times)
    select1, select0 = (on, off) if digit else (off, on)
    return {"time": times, "phi1b": ramp(times, edge, True), "phi2": phi2, "d": d,
            "select1": select1, "select1b": vdd - select1,
            "select0": select0, "select0b": vdd - select0}


def waves(rise_ns=1.0, fall_ns=1.5, **changes):
    return {"rise": wave(1, rise_ns, **changes), "fall": wave(0, fall_ns, **changes)}


# ==== decisions ========================================================

@pytest.mark.parametrize("level, digit", [
    (0.1 * VDD, 0), (0.9 * VDD, 1), (0.0, 0), (VDD, 1),
])
def test_decided_levels(level, digit):
    assert comparator.decision(level, VDD) == digit


@pytest.mark.parametrize("level", [0.1 * VDD + 1e-6, 0.9 * VDD - 1e-6, VDD / 2, math.nan])
def test_levels_between_the_rails_fail(level):
    with pytest.raises(common.BenchError):
        comparator.decision(level, VDD)


# ==== bisection ========================================================

@pytest.mark.parametrize("threshold", [0.0123, -0.0123, 3e-5, -0.0437])
def test_bisection_finds_the_threshold(threshold):
    found, width = comparator.bisect(record(threshold), VDD, SETTING.bracket_v)
    assert width == pytest.approx(2 * SETTING.bracket_v / 2 ** comparator.STEPS)
    assert abs(found - threshold) <= width / 2


@pytest.mark.parametrize("threshold, holds", [
    (0.04999, True), (0.05001, False), (-0.04999, True), (-0.05001, False),
])
def test_threshold_just_inside_and_past_the_bracket(threshold, holds):
    raw = record(threshold)
    if holds:
        found, width = comparator.bisect(raw, VDD, SETTING.bracket_v)
        assert abs(found - threshold) <= width / 2
    else:
        with pytest.raises(common.BenchError, match="bracket does not hold"):
            comparator.bisect(raw, VDD, SETTING.bracket_v)


def test_inverted_comparator_fails_the_bracket():
    raw = record(0.0)
    raw["low_level_v"], raw["high_level_v"] = VDD, 0.0
    with pytest.raises(common.BenchError, match="bracket does not hold"):
        comparator.bisect(raw, VDD, SETTING.bracket_v)


def test_step_off_the_middle_fails():
    raw = record(0.01)
    raw["step3_input_v"] += 1e-6
    with pytest.raises(common.BenchError, match="step 3"):
        comparator.bisect(raw, VDD, SETTING.bracket_v)


def test_bracket_at_other_ends_fails():
    raw = record(0.01)
    raw["high_input_v"] = 0.04
    with pytest.raises(common.BenchError, match="bracket trials"):
        comparator.bisect(raw, VDD, SETTING.bracket_v)


@pytest.mark.parametrize("name", ["low_level_v", "step4_level_v", "step9_input_v"])
def test_missing_trial_fails(name):
    raw = record(0.01)
    del raw[name]
    with pytest.raises(common.BenchError, match=name):
        comparator.bisect(raw, VDD, SETTING.bracket_v)


def test_garbled_log_fails_on_the_trial():
    text = "\n".join(f"{key} = {value:.6g}" for key, value in record(0.01).items())
    garbled = text.replace("step2_level_v = ", "step2_level_v = O")
    # the runner refuses a figure line whose value is no number
    with pytest.raises(ngspice.SimulationError, match="step2_level_v"):
        comparator.bisect(ngspice.parse(garbled), VDD, SETTING.bracket_v)


def test_missing_trial_fails():
    figures = record(0.01)
    del figures["step2_level_v"]
    with pytest.raises(common.BenchError, match="step2_level_v"):
        comparator.bisect(figures, VDD, SETTING.bracket_v)


def test_nan_in_log_fails():
    with pytest.raises(ngspice.SimulationError, match="nan"):
        ngspice.parse("step2_level_v = nan\n")


# ==== forced digit =====================================================

@pytest.mark.parametrize("digit, way", comparator.FORCED)
def test_forced_digit_that_follows_the_input_fails(digit, way):
    raw = record(0.0)
    raw[f"forced{digit}_{way}_level_v"] = (1 - digit) * VDD
    with pytest.raises(common.BenchError, match=f"DFORCE {digit}"):
        comparator.check_forced(raw, VDD)


# ==== crossings and worst picks ========================================

def test_crossing_of_a_known_ramp():
    times = np.linspace(0, 10, 101)
    values = times * 0.5                             # 0.5 V/ns
    assert comparator.crossing(times, values, 1.65, 0.0) == pytest.approx(3.3)
    assert comparator.crossing(times, 5 - values, 1.65, 0.0, -1) == pytest.approx(6.7)


def test_crossing_takes_the_asked_direction():
    times = np.linspace(0, 10, 1001)
    values = 3.3 * np.abs(np.sin(times / 2))         # falls through 1.65 V before it rises
    falling = comparator.crossing(times, values, 1.65, 2.0, -1)
    rising = comparator.crossing(times, values, 1.65, 2.0, 1)
    assert falling == pytest.approx(2 * (math.pi - math.asin(0.5)), abs=1e-3)
    assert rising == pytest.approx(2 * (math.pi + math.asin(0.5)), abs=1e-3)


def test_no_crossing_fails():
    times = np.linspace(0, 10, 101)
    with pytest.raises(common.BenchError, match="no crossing"):
        comparator.crossing(times, np.zeros_like(times), 1.65, 0.0)


@pytest.mark.parametrize("values, name", [
    ({"rise": 1.0, "fall": 2.0}, "fall"), ({"rise": 2.0, "fall": 1.0}, "rise"),
])
def test_worst_is_the_larger_in_both_orders(values, name):
    assert comparator.worst(values) == (name, 2.0)


def test_worst_of_nothing_fails():
    with pytest.raises(common.BenchError):
        comparator.worst({})


@pytest.mark.parametrize("rise, fall", [(1.0, 2.5), (2.5, 1.0)])
def test_decision_time_is_the_slower_sign(rise, fall):
    result = comparator.figures(record(0.002), waves(rise, fall), VDD, SETTING)
    assert result["decision_ns"] == pytest.approx(max(rise, fall), abs=1e-6)
    assert result["decision_rise_ns"] == pytest.approx(rise, abs=1e-6)
    assert result["decision_fall_ns"] == pytest.approx(fall, abs=1e-6)


@pytest.mark.parametrize("threshold", [0.0123, -0.0123])
def test_offset_keeps_its_sign(threshold):
    result = comparator.figures(record(threshold), waves(), VDD, SETTING)
    width = result["resolution_uv"] * 1e-3
    assert result["offset_mv"] == pytest.approx(threshold * 1e3, abs=width / 2)
    assert result["offset_abs_mv"] == pytest.approx(abs(threshold) * 1e3, abs=width / 2)


def test_select_edge_is_measured_10_to_90():
    result = comparator.figures(record(0.0), waves(select_edge_ns=0.4), VDD, SETTING)
    assert result["select_edge_ns"] == pytest.approx(0.4, rel=1e-3)


def test_swapped_decision_fails():
    swapped = {"rise": wave(0, 1.0), "fall": wave(1, 1.0)}
    with pytest.raises(common.BenchError, match="gave digit"):
        comparator.figures(record(0.0), swapped, VDD, SETTING)


def test_select_of_the_wrong_digit_fails():
    bad = waves()
    bad["rise"]["select1"], bad["rise"]["select0"] = bad["rise"]["select0"], bad["rise"]["select1"]
    with pytest.raises(common.BenchError, match="select"):
        comparator.figures(record(0.0), bad, VDD, SETTING)


def test_overdrive_trial_off_the_threshold_fails():
    raw = record(0.0)
    raw["rise_input_v"] += 1e-4
    with pytest.raises(common.BenchError, match="rise trial"):
        comparator.figures(raw, waves(), VDD, SETTING)


# ==== waveform file ====================================================

def write_wave(path, data):
    columns = [data["time"] * 1e-9] + [data[name] for name in comparator.COLUMNS[1:]]
    np.savetxt(path, np.column_stack(columns))
    return path


def test_wave_round_trip(tmp_path):
    data = wave(1, 1.0)
    read = comparator.read_wave(write_wave(tmp_path / "w.txt", data), len(data["time"]))
    assert read["time"] == pytest.approx(data["time"])
    assert read["select0b"] == pytest.approx(data["select0b"])


@pytest.mark.parametrize("text, match", [
    ("0 1 2 3 4 5 6 x\n" * 300, "not readable"),
    ("0 1 2 3 4 5 6\n" * 300, "columns"),
    ("0 1 2 3 4 5 6 7\n" * 10, "rows"),
    ("0 1 2 3 4 5 6 nan\n" * 300, "not finite"),
])
def test_garbled_wave_fails(tmp_path, text, match):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(common.BenchError, match=match):
        comparator.read_wave(path)


def test_missing_wave_fails(tmp_path):
    with pytest.raises(common.BenchError, match="not written"):
        comparator.read_wave(tmp_path / "w.txt")


def test_wave_shorter_than_simulated_fails(tmp_path):
    data = wave(1, 1.0)
    path = write_wave(tmp_path / "w.txt", data)
    with pytest.raises(common.BenchError, match="points simulated"):
        comparator.read_wave(path, len(data["time"]) + 1)


# ==== schematic runs ===================================================

@pytest.fixture(scope="module")
def design():
    return sizing.size(specification.load(STAGE1))


def schematic_copy(folder, sizes, patch=None):
    text = sizing.schematic(sizes, STAGE1)
    if patch is not None:
        text = patch(text)
    path = folder / "latch_comparator.spice"
    path.write_text(text)
    return path


def unbalanced(text):
    """Gate of M1 moved off INP by the case's series source."""
    case = UNBALANCED.read_text()
    rewired, count = re.subn(r"^(XM1 XP )INP( TAIL)", r"\1INP_SHIFTED\2", text, flags=re.M)
    assert count == 1
    return rewired.replace(".ends latch_comparator", case + ".ends latch_comparator")


def shift_v():
    match = re.search(r"^VSHIFT INP_SHIFTED INP ([-0-9.e]+)$", UNBALANCED.read_text(), re.M)
    return float(match.group(1))


@pytest.fixture(scope="module")
def runs(tmp_path_factory, design):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not on PATH: the simulation tests cannot run")
    folder = tmp_path_factory.mktemp("comparator")
    header = corner_header(folder)
    plain = schematic_copy(folder, design)
    result = {"plain": comparator.run_bench(header, plain, folder / "plain", "tt", VDD, DESIGN, vcm=1.5)}
    shifted = folder / "shifted"
    shifted.mkdir()
    netlist = schematic_copy(shifted, design, unbalanced)
    result["shifted"] = comparator.run_bench(header, netlist, shifted / "run", "tt", VDD, DESIGN, vcm=1.5)
    # second overdrive, for the regeneration time constant
    overdrive = comparator.OVERDRIVE_V
    comparator.OVERDRIVE_V = overdrive * 10
    try:
        result["strong"] = comparator.run_bench(header, plain, folder / "strong", "tt", VDD, DESIGN, vcm=1.5)
    finally:
        comparator.OVERDRIVE_V = overdrive
    return result


def test_nominal_threshold_is_near_zero(runs):
    # a symmetric schematic: only the resolution and the solver remain
    assert runs["plain"]["offset_abs_mv"] < 0.2
    assert runs["plain"]["decision_ns"] < 10


def test_unbalanced_pair_moves_the_threshold(runs):
    # M1 sees INP plus the shift, so the digit turns at INP - INN = -shift
    moved = runs["shifted"]["offset_mv"] - runs["plain"]["offset_mv"]
    assert moved == pytest.approx(-shift_v() * 1e3, abs=0.2)


def regeneration_tau_ns(design, tables):
    """C over gm of one latch side at its trip point, from the tables."""
    devices = design["devices"]
    corner = ota.corners(specification.load(STAGE1))["tt"]
    half = VDD / 2
    parts = {}
    for group, kind in (("latch_n", "nmos"), ("latch_p", "pmos"), ("buffer_n", "nmos"),
                        ("buffer_p", "pmos"), ("reset", "pmos")):
        device = devices[group]
        parts[group] = (tables.get(kind, corner).point(device["l"], half, half, 0.0), device["w"])
    gm = sum(point["gm_id"] * point["id_w"] * width
             for group, (point, width) in parts.items() if group.startswith("latch"))
    # own drains, the other side's gates, the buffer input and the reset drain
    capacitance = sum((point["cdd_w"] + point["cgg_w"]) * width
                      for group, (point, width) in parts.items() if group.startswith("latch"))
    capacitance += sum(point["cgg_w"] * width for group, (point, width) in parts.items()
                       if group.startswith("buffer"))
    capacitance += parts["reset"][0]["cdd_w"] * parts["reset"][1]
    return capacitance / gm * 1e9


@pytest.mark.xfail(strict=True, reason=(
    "the hand regeneration time constant, 0.057 ns from the tables at the trip point, "
    "does not describe the bench: ten times the overdrive saved 0.02 ns on the rising "
    "digit (set by the common-mode fall of the winning side) and 0.39 ns on the falling "
    "one (0.17 ns a decade, the losing side's recovery)"))
def test_regeneration_time_constant_against_hand(runs, design):
    # ten times the overdrive saves tau ln 10 of regeneration
    saved = runs["plain"]["decision_rise_ns"] - runs["strong"]["decision_rise_ns"]
    measured = saved / math.log(10)
    hand = regeneration_tau_ns(design, ota.Tables())
    assert measured == pytest.approx(hand, rel=0.4)


def meas_deck(header, netlist, vcm, input_v, preset_v, digit):
    """One trial of the bench deck, timed by ngspice's own measure."""
    sizes = render.load_sizes(DESIGN)
    setting = comparator.setting(sizes)
    text = comparator.deck(header, netlist, VDD, vcm, comparator.switch_load(sizes), setting)
    body = text[:text.index(".control")]
    edge = "rise" if digit else "fall"
    return body + "\n".join([
        ".control", "set num_threads=1",
        f"alter vtrial dc = {input_v}", f"alter vpreset dc = {preset_v}",
        f"tran 0.01n {setting.read_ns}n 0 0.05n",
        # the second rising PHI1B edge is the trial's
        f"meas tran delay trig v(phi1b) val={VDD / 2} rise=2 targ v(d) val={VDD / 2} {edge}=1",
        'echo "delay_s = $&delay"', "quit", ".endc", ".end", ""])


def test_decision_time_against_ngspice_measure(runs, tmp_path):
    # ngspice's measure on a finer time step, 1 mV either side of the threshold
    header = corner_header(tmp_path)
    design = sizing.size(specification.load(STAGE1))
    netlist = schematic_copy(tmp_path, design)
    threshold = runs["plain"]["offset_mv"] * 1e-3
    for digit, name in ((1, "decision_rise_ns"), (0, "decision_fall_ns")):
        sign = 1 if digit else -1
        text = meas_deck(header, netlist, 1.5, threshold + sign * comparator.OVERDRIVE_V,
                         -sign * comparator.setting(render.load_sizes(DESIGN)).preset_v, digit)
        measured = ngspice.run(text, tmp_path / name, "meas", "tt", expect=("delay_s",))
        # ngspice prints the measure in seconds
        assert runs["plain"][name] == pytest.approx(measured["delay_s"] * 1e9, rel=0.05)


def test_failed_simulation_exits_non_zero(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* no latch_comparator here\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(corner_header(tmp_path)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert common.corner_bench(comparator.run_bench, ["--design", str(DESIGN)]) != 0
    assert "bench failed" in capsys.readouterr().err
