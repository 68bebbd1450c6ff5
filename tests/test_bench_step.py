# ----------------------------------------------------------------------
# test_bench_step.py  closed-loop step bench and its settling search
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from arcsize.bench import cap, common, step
from arcsize.netlist import render
from arcsize.sim import ngspice
from conftest import DESIGN, NETLISTS, ROOT, corner_header

GRID_NS  = 0.1
TAU_NS   = 5.0
SLEW     = 0.08                # V/ns, differential
HAND_REL = 0.25                # settling against the hand estimate
# stage1: 2.0 V full scale, 0.05 % accuracy
STAGE1   = common.Converter(2.0, 0.05)
STEP_V   = STAGE1.full_scale_v
BAND     = STAGE1.band_v


def single_pole(direction=1.0, size=STEP_V, tau=TAU_NS, slew=SLEW, grid=GRID_NS):
    """Slewed then exponential step with its settling time known."""
    times = np.arange(0, step.EDGE_NS + step.HOLD_NS + grid / 2, grid)
    since = np.clip(times - step.EDGE_NS, 0, None)
    linear = slew * tau                                # slope of the tail meets the slew rate
    slewing = (size - linear) / slew
    moved = np.where(since < slewing, slew * since,
                     size - linear * np.exp(-(since - slewing) / tau))
    initial = -direction * size / 2
    settle = slewing + tau * math.log(linear / BAND)
    return times, initial + direction * moved, settle


def with_bump(times, values, at_ns, height_v, width_ns=2.0):
    bumped = values.copy()
    bumped[(times >= at_ns) & (times < at_ns + width_ns)] += height_v
    return bumped


# ==== settling search ==================================================

@pytest.mark.parametrize("direction", [1.0, -1.0])
def test_settling_of_a_known_step(direction):
    times, values, settle = single_pole(direction)
    result = step.step_figures(times, values, direction * STEP_V, BAND)
    assert result["settle_ns"] == pytest.approx(settle, abs=0.02)
    assert result["step_v"] == pytest.approx(direction * STEP_V, abs=1e-9)
    assert result["slew_v_per_us"] == pytest.approx(SLEW * 1e3, rel=1e-6)
    assert result["tau_ns"] == pytest.approx(TAU_NS, rel=1e-3)


@pytest.mark.parametrize("direction", [1.0, -1.0])
@pytest.mark.parametrize("height, moved", [(0.999e-3, False), (1.001e-3, True)])
def test_bump_just_inside_and_past_the_band(direction, height, moved):
    times, values, settle = single_pole(direction)
    # a late bump away from the final value, after the tail has settled
    values = with_bump(times, values, 400.0, direction * height)
    result = step.step_figures(times, values, direction * STEP_V, BAND)
    if moved:
        assert result["settle_ns"] == pytest.approx(400.0 + 2.0 - step.EDGE_NS, abs=GRID_NS)
    else:
        assert result["settle_ns"] == pytest.approx(settle, abs=0.02)


@pytest.mark.parametrize("first, second", [(2e-3, 1.5e-3), (1.5e-3, 2e-3)])
def test_settling_is_the_later_excursion(first, second):
    times, values, _ = single_pole()
    values = with_bump(times, with_bump(times, values, 300.0, first), 500.0, second)
    result = step.step_figures(times, values, STEP_V, BAND)
    assert result["settle_ns"] == pytest.approx(500.0 + 2.0 - step.EDGE_NS, abs=GRID_NS)


def test_step_that_never_settles_fails():
    times, values, _ = single_pole()
    # 5 mV ringing that never decays
    values = values + 5e-3 * np.sin(2 * math.pi * times / 20.0) * (times > step.EDGE_NS)
    with pytest.raises(common.BenchError, match="not settled"):
        step.step_figures(times, values, STEP_V, BAND)


def test_slow_tail_within_the_end_fails():
    times, values, _ = single_pole(tau=150.0, slew=0.01)
    with pytest.raises(common.BenchError, match="not settled"):
        step.step_figures(times, values, STEP_V, BAND)


@pytest.mark.parametrize("scale, fails", [(0.9899, True), (0.9901, False), (1.0099, False), (1.0101, True)])
def test_step_size_just_inside_and_past_one_percent(scale, fails):
    times, values, _ = single_pole(size=STEP_V * scale)
    if fails:
        with pytest.raises(common.BenchError, match="commanded"):
            step.step_figures(times, values, STEP_V, BAND)
    else:
        step.step_figures(times, values, STEP_V, BAND)


def test_step_of_the_wrong_sign_fails():
    times, values, _ = single_pole(direction=-1.0)
    with pytest.raises(common.BenchError, match="commanded"):
        step.step_figures(times, values, STEP_V, BAND)


@pytest.mark.parametrize("drift, fails", [(0.999e-3, False), (1.001e-3, True)])
def test_start_drift_just_inside_and_past_the_band(drift, fails):
    times, values, _ = single_pole()
    before = (times >= step.EDGE_NS - step.START_NS) & (times <= step.EDGE_NS)
    ramp = (times[before] - times[before][0]) / step.START_NS
    values = values.copy()
    values[before] += drift * ramp
    if fails:
        with pytest.raises(common.BenchError, match="before the edge"):
            step.step_figures(times, values, STEP_V, BAND)
    else:
        step.step_figures(times, values, STEP_V, BAND)


# ==== waveform file ====================================================

def write_wave(path, times, values):
    np.savetxt(path, np.column_stack([times * 1e-9, values]))
    return path


def test_wave_round_trip(tmp_path):
    times, values, _ = single_pole()
    read_times, read_values = step.read_wave(write_wave(tmp_path / "wave.txt", times, values))
    assert read_times == pytest.approx(times)
    assert read_values == pytest.approx(values)


@pytest.mark.parametrize("text, match", [
    ("0 -1\n1e-9 abc\n", "not readable"),
    ("0 -1 2\n" * 2000, "columns"),
    ("0 -1\n" * 10, "rows"),
    ("0 nan\n" * 2000, "not finite"),
])
def test_garbled_wave_fails(tmp_path, text, match):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(common.BenchError, match=match):
        step.read_wave(path)


def test_missing_wave_fails(tmp_path):
    with pytest.raises(common.BenchError, match="not written"):
        step.read_wave(tmp_path / "wave.txt")


@pytest.mark.parametrize("largest, fails", [(0.5, False), (0.501, True)])
def test_time_step_just_inside_and_past_the_limit(largest, fails):
    times = np.arange(0, step.EDGE_NS + step.HOLD_NS + 1, 0.4)
    times[100] = times[99] + largest
    times[101:] = times[101:] - 0.4 + largest
    if fails:
        with pytest.raises(common.BenchError, match="time step"):
            step.check_grid(times)
    else:
        step.check_grid(times)


def test_short_run_fails():
    times = np.arange(0, step.EDGE_NS + step.HOLD_NS / 2, 0.4)
    with pytest.raises(common.BenchError, match="spans"):
        step.check_grid(times)


# ==== network figures ==================================================

def network(**changes):
    raw = {"beta_p": 0.516, "beta_n": 0.515, "plate_p_v": 1.0667, "plate_n_v": -1.0667,
           "load_p_f": 1.93e-12, "load_n_f": 1.94e-12, "points": 2100,
           "c_sump_c1p": 767.0, "c_sump_c2p": 719.0, "c_sumn_c1n": 766.0, "c_sumn_c2n": 718.0}
    raw.update(changes)
    return raw


def test_network_figures_convert_units():
    result = step.network_figures(network())
    assert result["load_n_pf"] == pytest.approx(1.94)
    assert result["c2n_ff"] == pytest.approx(718.0)
    assert result["beta_p"] == pytest.approx(0.516)


@pytest.mark.parametrize("name", ["beta_n", "c_sump_c2p", "load_p_f"])
def test_missing_network_figure_fails(name):
    raw = network()
    del raw[name]
    with pytest.raises(common.BenchError, match=name):
        step.network_figures(raw)


@pytest.mark.parametrize("changes, match", [
    ({"beta_p": 1.0}, "feedback factor"),
    ({"beta_n": 0.0}, "feedback factor"),
    ({"load_n_f": -1e-15}, "not a load"),
    ({"c_sumn_c1n": 0.0}, "not a capacitance"),
    ({"beta_p": math.inf}, "not finite"),
])
def test_impossible_network_figure_fails(changes, match):
    with pytest.raises(common.BenchError, match=match):
        step.network_figures(network(**changes))


def test_garbled_log_fails():
    with pytest.raises(ngspice.SimulationError, match="nan"):
        ngspice.parse("beta_p = nan\n")


# ==== deck =============================================================

def test_array_nets_follow_the_port_order():
    ports = ("C1P", "SUMP", "DUMMY", "SUMN", "C2N", "C1N", "C2P")
    assert step.array_nets(ports) == "outp sump 0 sumn platen outn platep"


def test_unknown_array_port_fails():
    with pytest.raises(common.BenchError, match="EXTRA"):
        step.array_nets(cap.PORTS + ("EXTRA",))


def test_array_choice(monkeypatch):
    monkeypatch.delenv(step.ARRAY_VARIABLE, raising=False)
    assert step.array_choice() == "netlist"
    monkeypatch.setenv(step.ARRAY_VARIABLE, "ideal")
    assert step.array_choice() == "ideal"
    monkeypatch.setenv(step.ARRAY_VARIABLE, "ideel")
    with pytest.raises(common.BenchError, match="ideel"):
        step.array_choice()


def test_deck_steps_and_bounds_the_time_step(tmp_path):
    sizes = render.load_sizes(DESIGN)
    text = step.deck(tmp_path / "h.spice", tmp_path / "n.spice", 3.3, sizes["fc_ota"], sizes["cap_array"],
                     common.converter(sizes))
    assert f"tran {step.PRINT_NS}n {step.EDGE_NS + step.HOLD_NS}n 0 {step.MAX_STEP_NS}n" in text
    assert "xarray sump sumn outp platep outn platen 0 cap_array" in text
    assert "noisy=0" in text and "gmin=1e-15" in text


# ==== schematic run at tt ==============================================

def both_cells(folder):
    path = folder / "cells.spice"
    path.write_text("".join((NETLISTS / f"{cell}.spice").read_text() for cell in render.CELLS))
    return path


def input_gm(folder, header, sizes):
    """gm of one input device at balance, from the kit's model."""
    text = (
        "* input-pair gm\n"
        f".include {header}\n.include {NETLISTS / 'fc_ota.spice'}\n"
        f"vdd vdd 0 3.3\nibias vdd ibias {sizes['ibias_ua']}u\n"
        f"vinp inp 0 {sizes['vcm_v']}\nvinn inn 0 {sizes['vcm_v']}\n"
        "xdut vdd 0 ibias inp inn outp outn cmfb vbn fc_ota\n"
        f"bcmfb cmfb 0 v = v(vbn) + 20*((v(outp)+v(outn))/2 - {sizes['vcm_v']})\n"
        ".nodeset v(ibias)=1 v(vbn)=1 v(cmfb)=1\n"
        ".control\nset num_threads=1\nop\n"
        "let gm = @n.xdut.xm1.nsg13_hv_nmos[gm]\necho \"gm = $&gm\"\n.endc\n.end\n"
    )
    return ngspice.run(text, folder / "gm", "gm", "tt", expect=("gm",))["gm"]


@pytest.fixture(scope="module")
def schematic_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("step")
    header = corner_header(folder)
    netlist = both_cells(folder)
    runs = {array: step.run_bench(header, netlist, folder / array, "tt", 3.3, DESIGN, array=array)
            for array in step.ARRAYS}
    sizes = render.load_sizes(DESIGN)["fc_ota"]
    return runs, input_gm(folder, header, sizes), sizes


def test_settling_against_hand_estimate(schematic_runs, needs_ngspice):
    runs, gm, sizes = schematic_runs
    figures = runs["netlist"]
    slew = figures["slew_v_per_us"] / 1e3                     # V/ns, differential
    # single pole into the effective load: tau = C_Leff / (beta gm)
    tau = sizes["load_pf"] * 1e-12 / (figures["beta_p"] * gm) * 1e9
    entry = slew * tau                                        # differential error where slewing ends
    converter = common.converter(render.load_sizes(DESIGN))
    estimate = (converter.full_scale_v - entry) / slew + tau * math.log(entry / converter.band_v)
    assert figures["settle_ns"] == pytest.approx(estimate, rel=HAND_REL)


def test_slew_against_side_current(schematic_runs, needs_ngspice):
    runs, _, sizes = schematic_runs
    # the whole tail steered to one side, 2 I_side / C_Leff differential
    side_a = sizes["tail_ua"] / 2 * 1e-6
    hand = 2 * side_a / (sizes["load_pf"] * 1e-12) / 1e6
    assert runs["netlist"]["slew_v_per_us"] == pytest.approx(hand, rel=HAND_REL)


def test_ideal_variant_equals_schematic_array(schematic_runs, needs_ngspice):
    runs, _, _ = schematic_runs
    # the schematic cap_array is the ideal units, so both runs agree
    for name in ("c1p_ff", "c2n_ff", "beta_n", "step_v"):
        assert runs["ideal"][name] == pytest.approx(runs["netlist"][name], rel=1e-4)
    assert runs["ideal"]["settle_ns"] == pytest.approx(runs["netlist"]["settle_ns"], abs=0.1)


def test_failed_simulation_exits_non_zero(tmp_path, monkeypatch, capsys, needs_ngspice):
    netlist = tmp_path / "cap_only.spice"
    netlist.write_text((NETLISTS / "cap_array.spice").read_text())
    monkeypatch.setenv("SIGNOFF_HEADER", str(corner_header(tmp_path)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert step.main(["--design", str(DESIGN)]) != 0
    assert "bench failed" in capsys.readouterr().err
