# ----------------------------------------------------------------------
# test_sizing_periphery.py  clock, switches, CMFB and follower sizing
# ----------------------------------------------------------------------

import json
import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from arcsize import spec as specification
from arcsize.sizing import clock, cmfb, noise, ota, switch
from conftest import DESIGN, ROOT, STAGE1



@pytest.fixture(scope="module")
def stage():
    return specification.load(STAGE1)


@pytest.fixture(scope="module")
def design():
    if not DESIGN.is_file():
        pytest.fail(f"{DESIGN} missing: make size writes it")
    return json.loads(DESIGN.read_text())


# ==== clock ============================================================

def test_clock_splits_the_half_period(stage):
    phases = clock.clock(stage)
    assert phases.period_s == pytest.approx(200e-9)
    assert phases.phi1e_fall_s == pytest.approx(98e-9)
    assert phases.decision_s == pytest.approx(15e-9)
    assert phases.amplify_s == pytest.approx(80e-9)
    assert phases.phi2_fall_s + 5e-9 == pytest.approx(phases.period_s)


@pytest.mark.parametrize("early", [0.2e-9, 100e-9])
def test_phi1e_lead_outside_phi1_fails(stage, early):
    with pytest.raises(clock.ClockError):
        clock.clock(stage, early_s=early)


# ==== switches =========================================================

def test_switch_targets_by_hand(stage):
    phases = clock.clock(stage)
    limits = switch.targets(stage, phases, 0.85e-12, 0.8e-12, 30e6)
    tau = 1 / (2 * math.pi * 30e6)
    assert limits["feedback"] == pytest.approx(switch.LOOP_SHARE * tau / 0.85e-12)
    assert limits["reference"] == pytest.approx(switch.LOOP_SHARE * tau / 0.8e-12)
    # 98 ns of tracking to 5e-5 of the previous sample, half a side each
    tracking = 98e-9 / math.log(1 / 5e-5)
    assert limits["sample"] == pytest.approx(tracking / 2 / 0.85e-12)
    assert limits["summing"] == pytest.approx(tracking / 2 / 1.65e-12)


@pytest.mark.parametrize("values", [(0.0, 0.8e-12, 30e6), (0.85e-12, 0.8e-12, 0.0)])
def test_switch_targets_refuse_nonpositive_values(stage, values):
    with pytest.raises(switch.SwitchError):
        switch.targets(stage, clock.clock(stage), *values)


@pytest.mark.parametrize("worst, target, units", [(2400.0, 300.0, 8), (2400.0, 299.0, 9),
                                                   (100.0, 300.0, 1)])
def test_units_round_up(worst, target, units):
    assert switch.units(worst, target) == units


def test_units_past_the_limit_fail():
    with pytest.raises(switch.SwitchError):
        switch.units(switch.UNITS_LIMIT * 100.0 + 1.0, 100.0)


def test_injection_nets_the_two_channels():
    charge = switch.injection(1, 3.6, 1.5)
    nmos = switch.NMOS_W_UM * switch.NMOS_L_UM * switch.COX_F_UM2 * (3.6 - 1.5 - 0.75)
    pmos = switch.PMOS_W_UM * switch.PMOS_L_UM * switch.COX_F_UM2 * (1.5 - 0.75)
    assert charge == pytest.approx(abs(nmos - pmos) / 2)
    assert switch.injection(4, 3.6, 1.5) == pytest.approx(4 * charge)


def test_injection_past_the_gain_room_fails(stage):
    # a summing switch so wide that its charge eats the gain window
    with pytest.raises(switch.SwitchError, match="gain-window room"):
        switch.injection_check(stage, 60, 1.65e-12, 0.18e-12, 1.9375, 1.5)


def fake_batch(monkeypatch, figures):
    """Batch runs that return the given figures at every corner."""
    from arcsize.sim import batch

    def run_jobs(jobs, root, workers):
        return [batch.Result(job, Path(root), dict(figures)) for job in jobs]
    monkeypatch.setattr(batch, "run_jobs", run_jobs)


def test_unit_capacitance_reads_each_corner(stage, monkeypatch, tmp_path):
    fake_batch(monkeypatch, {"closed_f": 9.8e-15, "open_f": 3.3e-15})
    figures = switch.unit_capacitance(stage, 1.5, tmp_path)
    assert set(figures["closed_f"]) == set(figures["open_f"]) == {
        "tt", "ss_wcs", "ff_bcs", "ss_hot_low", "ff_hot_low", "ss_cold"}
    assert figures["closed_f"]["ss_hot_low"] == 9.8e-15


@pytest.mark.parametrize("figures", [{"closed_f": 3.3e-15, "open_f": 9.8e-15},
                                     {"closed_f": 9.8e-15, "open_f": 0.0},
                                     {"closed_f": 2e-12, "open_f": 3.3e-15},
                                     {"closed_f": math.nan, "open_f": 3.3e-15}])
def test_garbled_unit_capacitance_fails(stage, monkeypatch, tmp_path, figures):
    fake_batch(monkeypatch, figures)
    with pytest.raises(switch.SwitchError, match="switch capacitance"):
        switch.unit_capacitance(stage, 1.5, tmp_path)


def test_unit_capacitance_deck_holds_both_gates(stage):
    text = switch.capacitance_deck(ota.corners(stage)["ss_hot_low"], 1.5)
    assert "mos_ss" in text and ".temp 85" in text and "vdd    vdd   0     3.0" in text
    assert text.count("sg13_hv_nmos") == 2 and text.count("sg13_hv_pmos") == 2


def test_sized_switches_meet_their_targets(design):
    worst = max(design["switches"]["unit_worst_ohm"].values())
    for role, count in design["residue_stage"]["units"].items():
        assert worst / count <= design["switches"]["target_ohm"][role] * (1 + 1e-9), role


# ==== CMFB =============================================================

MODEL = noise.Cmim(area_f_um2=1.5e-15, perimeter_f_um=0.04e-15)


def test_warmup_cycles_by_hand():
    # equal capacitors halve the error a cycle: 0.5 V to 0.1 mV in 13,
    # one more while the follower first takes the control node
    assert cmfb.warmup_cycles(80e-15, 80e-15) == 13 + 1
    # Cs = Cc / 4 of the review's case: 0.8 a cycle
    assert cmfb.warmup_cycles(4.0, 1.0, start_v=1.0, end_v=1e-3, delay=0) == 31


def test_warmup_just_past_a_whole_cycle_takes_one_more():
    # 2**13 = 8192 halvings end exactly; a hair more start needs a 14th
    assert cmfb.warmup_cycles(1.0, 1.0, start_v=0.8192, end_v=1e-4, delay=0) == 13
    assert cmfb.warmup_cycles(1.0, 1.0, start_v=0.8193, end_v=1e-4, delay=0) == 14


@pytest.mark.parametrize("values", [(0.0, 80e-15), (80e-15, -1e-15)])
def test_warmup_refuses_nonpositive_capacitors(values):
    with pytest.raises(cmfb.CmfbError):
        cmfb.warmup_cycles(*values)


def test_warmup_past_the_limit_fails():
    with pytest.raises(cmfb.CmfbError, match="warm-up"):
        cmfb.warmup_cycles(1000.0, 1.0)


def test_warmup_end_above_start_fails():
    with pytest.raises(cmfb.CmfbError):
        cmfb.warmup_cycles(80e-15, 80e-15, start_v=1e-4, end_v=0.15)


def test_refresh_side_by_hand():
    # 1 % um over 2 sqrt(2) at 1.0 V and 0.25 mV: 14.142 um, up to 14.15
    assert cmfb.refresh_side(0.01, 1.0) == 14.15
    # four times the sigma budget: a quarter of the side
    assert cmfb.refresh_side(0.01, 1.0, sigma_v=1e-3) == 3.55


def test_refresh_side_just_past_a_step_takes_the_next():
    # 14.15 um exactly at 0.01 * 2 sqrt(2) * 14.15 / 4 V; a hair more needs 14.2
    exact = 14.15 * 2 * math.sqrt(2) * 0.25e-3 / 0.01
    assert cmfb.refresh_side(0.01, exact) == 14.15
    assert cmfb.refresh_side(0.01, exact * 1.0001) == 14.2


@pytest.mark.parametrize("values", [(0.0, 1.0), (0.01, -1.0)])
def test_refresh_side_refuses_nonpositive_figures(values):
    with pytest.raises(cmfb.CmfbError, match="positive"):
        cmfb.refresh_side(*values)


def test_cmfb_capacitors_by_matching_and_share():
    drawn = cmfb.capacitors(1.65e-12, MODEL, 0.01, 1.0)
    # sense at 0.05 Cs, refresh at the matching side
    assert 0.05 * 1.65e-12 <= drawn["sense_ff"] * 1e-15 <= 0.05 * 1.65e-12 * 1.02
    assert drawn["refresh_w"] == 14.15
    # a loose budget never draws the refresh below the sense
    assert cmfb.capacitors(1.65e-12, MODEL, 1e-4, 1.0)["refresh_w"] == drawn["sense_w"]


def test_warmup_takes_the_slower_of_share_and_follower():
    # refresh 4 Cs shares 0.2 a cycle, but the follower's root of 0.5 counts
    assert cmfb.warmup_cycles(1.0, 4.0, start_v=0.5, end_v=1e-4, delay=0) == 13
    # refresh Cs / 4 shares 0.8 a cycle, slower than the follower
    assert cmfb.warmup_cycles(4.0, 1.0, start_v=1.0, end_v=1e-3, delay=0) == 31


UNIT_GATE = {"nmos_w": 2.0, "pmos_w": 5.0, "nmos_l": 0.45, "pmos_l": 0.4}


def test_cmfb_gates_widen_for_the_doublet():
    # 12 kohm at 0.5/1.0 um on 300 fF is 3.6 ns; 0.2 of 1 / (2 pi 32 MHz)
    # is 0.995 ns, so the gates widen 3.62 times, rounded up to 5 nm
    gates = cmfb.switches(UNIT_GATE, 12e3 / 5, 300e-15, 80e-9, 32e6)
    limit = 0.2 / (2 * math.pi * 32e6)
    assert gates["nmos_w"] == pytest.approx(0.5 * 12e3 * 300e-15 / limit, abs=0.005)
    assert gates["switch_worst_ohm"] * 300e-15 <= limit


def test_cmfb_gates_keep_their_least_width():
    # 83 fF at 12 kohm is 1.0 ns, inside a 1.6 ns limit
    gates = cmfb.switches(UNIT_GATE, 12e3 / 5, 83e-15, 80e-9, 20e6)
    assert (gates["nmos_w"], gates["pmos_w"]) == (0.5, 1.0)


def test_slow_cmfb_gates_fail():
    # a slow loop leaves the doublet loose, and the phase then fails
    with pytest.raises(cmfb.CmfbError, match="too slow"):
        cmfb.switches(UNIT_GATE, 1e6, 83e-15, 80e-9, 1e6)


@pytest.mark.parametrize("values", [(0.0, 83e-15, 80e-9, 32e6), (2.4e3, 83e-15, 80e-9, 0.0)])
def test_cmfb_gates_refuse_nonpositive_figures(values):
    with pytest.raises(cmfb.CmfbError, match="positive"):
        cmfb.switches(UNIT_GATE, *values)


# ==== follower and bias copy ===========================================

def devices():
    names = cmfb.COPIES + ("bias_tail", "sink_cmfb")
    listed = {name: {"kind": "nmos", "w": 10.0, "l": 1.0, "ng": 2} for name in names}
    listed["bias_pdiode"] = {"kind": "pmos", "w": 5.0, "l": 1.0, "ng": 1}
    listed["sink_cmfb"] = {"kind": "nmos", "w": 16.0, "l": 4.0, "ng": 2}
    return listed


def test_follower_by_hand():
    chosen = cmfb.amplifier(devices(), 10e-6, 70e-6)
    # the copy carries IBIAS, so a 32 uA tail is 3.2 of the diode
    assert chosen["amp_tail"]["w"] == pytest.approx(5.0 * 32 / 10)
    assert chosen["amp_tail"]["l"] == 1.0
    # 16 uA a side at the sinks' 35 uA on W/L = 4: W/L = 4 * 16 / 35
    assert chosen["amp_load"]["w"] / chosen["amp_load"]["l"] == pytest.approx(4 * 16 / 35, rel=1e-3)
    assert chosen["amp_pair"]["kind"] == "pmos" and chosen["amp_load"]["kind"] == "nmos"


def test_follower_tail_follows_the_copy_ratio():
    # a copy mirror twice as wide carries 20 uA, so the tail halves
    listed = devices()
    listed["bias_pmirror"] = dict(listed["bias_pmirror"], w=20.0)
    assert cmfb.amplifier(listed, 10e-6, 70e-6)["amp_tail"]["w"] == pytest.approx(5.0 * 32 / 20)


def test_follower_missing_a_device_fails():
    listed = devices()
    del listed["sink_cmfb"]
    with pytest.raises(cmfb.CmfbError, match="sink_cmfb"):
        cmfb.amplifier(listed, 10e-6, 70e-6)


@pytest.mark.parametrize("currents", [(0.0, 70e-6), (10e-6, -1e-6)])
def test_follower_refuses_nonpositive_currents(currents):
    with pytest.raises(cmfb.CmfbError, match="positive"):
        cmfb.amplifier(devices(), *currents)


def test_bias_copy_missing_a_device_fails():
    listed = devices()
    del listed["bias_pdiode"]
    with pytest.raises(cmfb.CmfbError, match="bias_pdiode"):
        cmfb.bias(listed)


def test_design_bias_copies_the_ota(design):
    ota, bias = design["fc_ota"]["devices"], design["bias"]["devices"]
    assert set(bias) == {"bias_pmirror", "bias_pdiode"}
    for name in bias:
        assert bias[name] == ota[name], name
