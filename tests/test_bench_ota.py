# ----------------------------------------------------------------------
# test_bench_ota.py  fc_ota bench post-processing and second figures
# ----------------------------------------------------------------------

import math
import os

import pytest

from arcsize.bench import common, ota
from arcsize.netlist import render
from arcsize.sim import ngspice
from conftest import ROOT, corner_header

GAIN = 1.9375


def raw_figures(**changes):
    raw = {
        "idd_a":          4.6e-4,
        "cmfb_offset_v":  -4.0e-3,
        "a0_db":          79.5,
        "ugf_hz":         7.2e7,
        "loop_hz":        3.4e7,
        "loop_phase_deg": -94.5,
        "noise_1mhz":     1.0e-8,
        "noise_10khz":    6.3e-8,
        "amp_out_1hz":    1.38e-4,
        "amp_out_10khz":  1.31e-4,
        "swing1_db":      77.8,
        "swing1_out_v":   0.9999,
        "swing2_db":      77.6,
        "swing2_out_v":   -0.9999,
    }
    raw.update(changes)
    return raw


# ==== post-processing ==================================================

def test_figures_convert_units():
    result = ota.figures(raw_figures(), GAIN)
    assert result["pm_deg"] == pytest.approx(85.5)
    assert result["ugf_mhz"] == pytest.approx(72.0)
    assert result["noise_nv"] == pytest.approx(10.0)
    assert result["idd_ma"] == pytest.approx(0.46)
    assert result["amp_noise_uv"] == pytest.approx(138.0 / GAIN)
    assert result["cmfb_offset_mv"] == pytest.approx(4.0)
    assert result["cmfb_signed_mv"] == pytest.approx(-4.0)


@pytest.mark.parametrize("first, second", [(77.8, 71.2), (71.2, 77.8)])
def test_swing_gain_is_the_lower_end(first, second):
    result = ota.figures(raw_figures(swing1_db=first, swing2_db=second), GAIN)
    assert result["swing_gain_db"] == pytest.approx(71.2)
    assert result["swing_drop_db"] == pytest.approx(79.5 - 71.2)


@pytest.mark.parametrize("reached, fails", [(0.9951, False), (0.9949, True), (1.0051, True)])
def test_swing_level_must_be_reached(reached, fails):
    raw = raw_figures(swing1_out_v=reached)
    if fails:
        with pytest.raises(common.BenchError, match="not reached"):
            ota.figures(raw, GAIN)
    else:
        ota.figures(raw, GAIN)


def test_missing_figure_fails():
    raw = raw_figures()
    del raw["amp_out_1hz"]
    with pytest.raises(common.BenchError, match="amp_out_1hz"):
        ota.figures(raw, GAIN)


@pytest.mark.parametrize("phase", [5.0, -361.0])
def test_phase_out_of_range_fails(phase):
    with pytest.raises(common.BenchError, match="phase"):
        ota.figures(raw_figures(loop_phase_deg=phase), GAIN)


def test_infinite_figure_fails():
    with pytest.raises(common.BenchError, match="not finite"):
        ota.figures(raw_figures(a0_db=math.inf), GAIN)


def test_amplify_network_hand_count():
    cap = render.load_sizes()["cap_array"]
    c1_ff, c2_ff = ota.amplify_network(cap)
    # 5.6 um unit: 1.5 x 31.36 + 0.04 x 22.4 = 47.936 fF
    assert c1_ff == pytest.approx(16 * 47.936)
    assert c2_ff == pytest.approx(15 * 47.936)


# ==== ngspice output ===================================================

def test_garbled_log_fails():
    with pytest.raises(ngspice.SimulationError, match="nan"):
        ngspice.parse("a0_db = nan\n")


def test_parse_reads_aligned_measure_lines():
    figures = ngspice.parse("a0_db               =  7.956e+01\nnoise = 1.0E-08\n")
    assert figures == {"a0_db": 79.56, "noise": 1.0e-08}


def test_failed_deck_fails_with_corner(tmp_path, needs_ngspice):
    deck = "* broken\nx1 a b nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(ngspice.SimulationError, match="at corner tt"):
        ngspice.run(deck, tmp_path, "broken", "tt")


def test_missing_inputs_fail(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(common.BenchError, match="SIGNOFF_HEADER"):
        common.signoff_inputs()


# ==== second figures on the schematic ==================================

@pytest.fixture(scope="module")
def schematic_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ota")
    header = corner_header(folder)
    sizes = render.load_sizes()
    text = ota.deck(header, ROOT / "netlists" / "fc_ota.spice", 3.3, sizes["fc_ota"], sizes["cap_array"])
    return ngspice.run(text, folder, "ota_ac", "tt", expect=ota.expected()), sizes


def test_supply_against_branch_currents(schematic_run, needs_ngspice):
    raw, sizes = schematic_run
    fc = sizes["fc_ota"]
    # IBIAS, two sources and four 10 uA bias branches, one of them 3x
    branches_ua = fc["ibias_ua"] + 2 * fc["source_ua"] + 6 * fc["ibias_ua"]
    assert raw["idd_a"] * 1e6 == pytest.approx(branches_ua, rel=0.15)


def test_amplify_noise_against_single_pole_estimate(schematic_run, needs_ngspice):
    raw, sizes = schematic_run
    beta = sizes["fc_ota"]["beta"]
    # white density over the closed-loop noise bandwidth (pi/2) f_loop
    estimate = raw["noise_1mhz"] / beta * math.sqrt(math.pi / 2 * raw["loop_hz"])
    assert raw["amp_out_1hz"] == pytest.approx(estimate, rel=0.25)


def test_flicker_below_10khz_is_counted(schematic_run, needs_ngspice):
    raw, _ = schematic_run
    # integral from 1 Hz holds the flicker decades that 10 kHz drops
    assert raw["amp_out_1hz"] > raw["amp_out_10khz"] * 1.01
