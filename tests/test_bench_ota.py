# ----------------------------------------------------------------------
# test_bench_ota.py  fc_ota bench post-processing and second figures
# ----------------------------------------------------------------------

import math
import os

import pytest

from arcsize.bench import cap, common, ota
from arcsize.netlist import render
from arcsize.sim import ngspice
from conftest import DESIGN, NETLISTS, ROOT, corner_header, coupling_figures

GAIN = 1.9375

# 16 and 15 units of 48 fF a side, 100 fF of input capacitance
ARRAY = {("C1P", "SUMP"): 768.0, ("C2P", "SUMP"): 720.0, ("C1N", "SUMN"): 768.0, ("C2N", "SUMN"): 720.0}
BETA  = 768.0 / (768.0 + 720.0 + 100.0)
# stage1: 2.0 V full scale, swing rows at +-1.0 V
LEVELS = ota.swing_levels(common.Converter(2.0, 0.05))


def raw_figures(**changes):
    raw = coupling_figures(ARRAY)
    raw.update({
        "cin_p_ff":       100.0,
        "cin_n_ff":       100.0,
        "beta_direct":    BETA,
        "beta_loop":      BETA,
        "amp_load_f":     1.9e-12,
    })
    raw.update({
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
    })
    raw.update(changes)
    return raw


def figures(raw):
    return ota.figures(raw, 16, 15, LEVELS)


def judged(raw, fails, message):
    if fails:
        with pytest.raises(common.BenchError, match=message):
            figures(raw)
    else:
        figures(raw)


# ==== post-processing ==================================================

def test_figures_convert_units():
    result = figures(raw_figures())
    assert result["pm_deg"] == pytest.approx(85.5)
    assert result["ugf_mhz"] == pytest.approx(72.0)
    assert result["noise_nv"] == pytest.approx(10.0)
    assert result["idd_ma"] == pytest.approx(0.46)
    assert result["amp_noise_uv"] == pytest.approx(138.0 / GAIN)
    assert result["cmfb_offset_mv"] == pytest.approx(4.0)
    assert result["cmfb_signed_mv"] == pytest.approx(-4.0)
    assert result["beta"] == pytest.approx(BETA)
    assert result["loop_gain_db"] == pytest.approx(79.5 + 20 * math.log10(BETA))
    assert result["amp_load_pf"] == pytest.approx(1.9)
    assert result["gain_ideal"] == pytest.approx(GAIN)


# ==== feedback factor ==================================================

@pytest.mark.parametrize("cin_p, cin_n", [(100.0, 140.0), (140.0, 100.0)])
def test_feedback_factor_is_the_lower_side(cin_p, cin_n):
    lower = 768.0 / (768.0 + 720.0 + 140.0)
    raw = raw_figures(cin_p_ff=cin_p, cin_n_ff=cin_n, beta_loop=lower, beta_direct=lower)
    result = figures(raw)
    assert result["beta"] == pytest.approx(lower)
    assert result["cin_ff"] == pytest.approx(140.0)


def test_summing_parasitic_lowers_the_feedback_factor():
    # 20 fF to DUMMY and 4 fF to SUMN, twice, on both sides
    pairs = dict(ARRAY)
    pairs.update({("SUMP", "DUMMY"): 20.0, ("SUMN", "DUMMY"): 20.0, ("SUMP", "SUMN"): 4.0})
    beta = 768.0 / (768.0 + 720.0 + 28.0 + 100.0)
    raw = raw_figures(beta_loop=beta, beta_direct=beta)
    raw.update(coupling_figures(pairs))
    result = figures(raw)
    assert result["cpar_ff"] == pytest.approx(28.0)
    assert result["beta"] == pytest.approx(beta)


@pytest.mark.parametrize("scale, fails", [(1.0009, False), (1.0011, True)])
def test_deck_must_use_the_bench_feedback_factor(scale, fails):
    judged(raw_figures(beta_loop=BETA * scale), fails, "the deck used")


@pytest.mark.parametrize("scale, fails", [(1 / 1.0199, False), (1 / 1.0201, True), (1 / 0.9801, False),
                                          (1 / 0.9799, True)])
def test_driven_copy_must_agree_with_the_capacitances(scale, fails):
    judged(raw_figures(beta_direct=BETA * scale), fails, "driven copy")


@pytest.mark.parametrize("name, value", [("cin_p_ff", 0.0), ("cin_n_ff", -5.0), ("amp_load_f", 0.0),
                                         ("amp_load_f", -1e-13)])
def test_nonpositive_input_or_load_fails(name, value):
    with pytest.raises(common.BenchError):
        figures(raw_figures(**{name: value}))


def test_missing_coupling_fails():
    raw = raw_figures()
    del raw[cap.coupling("SUMP", "DUMMY")]
    with pytest.raises(common.BenchError, match="c_sump_dummy"):
        figures(raw)


@pytest.mark.parametrize("first, second", [(77.8, 71.2), (71.2, 77.8)])
def test_swing_gain_is_the_lower_end(first, second):
    result = figures(raw_figures(swing1_db=first, swing2_db=second))
    assert result["swing_gain_db"] == pytest.approx(71.2)
    assert result["swing_drop_db"] == pytest.approx(79.5 - 71.2)


@pytest.mark.parametrize("reached, fails", [(0.9951, False), (0.9949, True), (1.0051, True)])
def test_swing_level_must_be_reached(reached, fails):
    raw = raw_figures(swing1_out_v=reached)
    if fails:
        with pytest.raises(common.BenchError, match="not reached"):
            figures(raw)
    else:
        figures(raw)


def test_swing_levels_follow_the_full_scale():
    assert LEVELS == (1.0, -1.0)
    smaller = ota.swing_levels(common.Converter(1.6, 0.1))
    assert smaller == pytest.approx((0.8, -0.8))
    raw = raw_figures(swing1_out_v=0.7999, swing2_out_v=-0.8001)
    assert ota.figures(raw, 16, 15, smaller)["swing_gain_db"] == pytest.approx(77.6)
    # stage1's levels reached are not the smaller converter's
    with pytest.raises(common.BenchError, match="not reached"):
        ota.figures(raw_figures(), 16, 15, smaller)


def test_missing_figure_fails():
    raw = raw_figures()
    del raw["amp_out_1hz"]
    with pytest.raises(common.BenchError, match="amp_out_1hz"):
        figures(raw)


@pytest.mark.parametrize("phase", [5.0, -361.0])
def test_phase_out_of_range_fails(phase):
    with pytest.raises(common.BenchError, match="phase"):
        figures(raw_figures(loop_phase_deg=phase))


def test_infinite_figure_fails():
    with pytest.raises(common.BenchError, match="not finite"):
        figures(raw_figures(a0_db=math.inf))


def test_amplify_network_hand_count():
    cap = {"unit_w": 5.6, "unit_l": 5.6, "c1_units": 16, "c2_units": 15}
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
    sizes = render.load_sizes(DESIGN)
    netlist = folder / "cells.spice"
    netlist.write_text("".join((NETLISTS / f"{cell}.spice").read_text()
                               for cell in ("fc_ota", "cap_array")))
    levels = ota.swing_levels(common.converter(sizes))
    text = ota.deck(header, netlist, 3.3, sizes["fc_ota"], levels)
    raw = ngspice.run(text, folder, "ota_ac", "tt", expect=ota.expected_for(levels))
    return raw, sizes, ota.figures(raw, sizes["cap_array"]["c1_units"], sizes["cap_array"]["c2_units"],
                                   levels)


def test_supply_against_branch_currents(schematic_run, needs_ngspice):
    raw, sizes, _ = schematic_run
    fc = sizes["fc_ota"]
    # IBIAS, two sources and four 10 uA bias branches, one of them 3x
    branches_ua = fc["ibias_ua"] + 2 * fc["source_ua"] + 6 * fc["ibias_ua"]
    assert raw["idd_a"] * 1e6 == pytest.approx(branches_ua, rel=0.15)


def test_amplify_noise_against_single_pole_estimate(schematic_run, needs_ngspice):
    raw, _, result = schematic_run
    beta = result["beta"]
    # white density over the closed-loop noise bandwidth (pi/2) f_loop
    estimate = raw["noise_1mhz"] / beta * math.sqrt(math.pi / 2 * raw["loop_hz"])
    assert raw["amp_out_1hz"] == pytest.approx(estimate, rel=0.25)


def test_flicker_below_10khz_is_counted(schematic_run, needs_ngspice):
    raw, _, _ = schematic_run
    # integral from 1 Hz holds the flicker decades that 10 kHz drops
    assert raw["amp_out_1hz"] > raw["amp_out_10khz"] * 1.01


def test_schematic_array_by_hand(schematic_run, needs_ngspice):
    _, sizes, result = schematic_run
    c1_ff, c2_ff = ota.amplify_network(sizes["cap_array"])
    # the schematic array has no wiring, so only the OTA input adds
    assert result["c1_ff"] == pytest.approx(c1_ff, rel=0.005)
    assert result["c2_ff"] == pytest.approx(c2_ff, rel=0.005)
    assert result["cpar_ff"] == pytest.approx(0, abs=0.1)
    assert result["beta"] == pytest.approx(c1_ff / (c1_ff + c2_ff + result["cin_ff"]), rel=0.005)
    assert result["beta_direct"] == pytest.approx(result["beta"], rel=0.01)


def test_next_stage_load_keeps_the_effective_load(schematic_run, needs_ngspice):
    _, sizes, result = schematic_run
    effective = result["amp_load_pf"] + result["c1_ff"] / 1000 * (1 - result["beta"])
    assert effective == pytest.approx(sizes["fc_ota"]["load_pf"], rel=1e-3)
