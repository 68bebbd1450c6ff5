# ----------------------------------------------------------------------
# test_sizing_periphery.py  clock, switches, CMFB and follower sizing
# ----------------------------------------------------------------------

import json
import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from arcsize import spec as specification
from arcsize.sizing import clock, cmfb, comparator, noise, ota, settling, switch
from conftest import DESIGN, ROOT, STAGE1, stage_spec_file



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
    phases = clock.clock(stage, 10e-9)
    assert phases.period_s == pytest.approx(200e-9)
    assert phases.phi1e_fall_s == pytest.approx(98e-9)
    assert phases.decision_s == pytest.approx(15e-9)
    assert phases.amplify_s == pytest.approx(80e-9)
    assert phases.phi2_fall_s + 5e-9 == pytest.approx(phases.period_s)
    assert phases.as_ns()["gap_ns"] == 5.0


def test_clock_gives_phi2_what_the_share_leaves(stage):
    # 100 ns less 4.5 ns and two 5 ns gaps: phi2 from 109.5 ns to 195 ns
    phases = clock.clock(stage, 4.5e-9)
    assert phases.phi2_rise_s == pytest.approx(109.5e-9)
    assert phases.phi2_fall_s == pytest.approx(195e-9)
    assert phases.amplify_s == pytest.approx(85.5e-9)


def test_stage_clock_takes_the_comparator_share(stage):
    share = comparator.stage_share_s(stage)
    decision = comparator.size(stage)["targets"]["decision_ns"] * 1e-9
    assert share == pytest.approx(comparator.share_s(decision))
    assert clock.clock(stage, share).decision_s == pytest.approx(share + clock.GAP_S)


@pytest.mark.parametrize("settling_ns, fails", [(85.6, True), (85.5, False), (85.4, False)])
def test_settling_time_past_phi2_fails_naming_both(tmp_path, settling_ns, fails):
    spec = specification.load(stage_spec_file(tmp_path, settling_time_s=settling_ns * 1e-9))
    if fails:
        with pytest.raises(settling.SettlingError,
                           match=r"phi2 of 85\.5 ns.*settling time of 85\.6 ns"):
            clock.clock(spec, 4.5e-9)
    else:
        assert clock.clock(spec, 4.5e-9).amplify_s == pytest.approx(85.5e-9)


def test_stage_fast_fits_its_settling_time():
    spec = specification.load(ROOT / "specs" / "stage_fast.yaml")
    phases = clock.clock(spec, comparator.stage_share_s(spec))
    assert phases.amplify_s >= spec.settling_time_s


@pytest.mark.parametrize("gap", [0.2e-9, 0.1e-9])
def test_gap_inside_an_edge_fails(stage, gap):
    with pytest.raises(clock.ClockError, match="gap"):
        clock.clock(stage, 4.5e-9, gap_s=gap)


@pytest.mark.parametrize("early", [0.2e-9, 100e-9])
def test_phi1e_lead_outside_phi1_fails(stage, early):
    with pytest.raises(clock.ClockError):
        clock.clock(stage, 10e-9, early_s=early)


def test_design_records_share_and_gap(design):
    phases, budgets = design["clock"], design["budgets"]
    assert phases["gap_ns"] == clock.GAP_S * 1e9
    assert phases["phi2_rise_ns"] == pytest.approx(
        phases["phi1_fall_ns"] + budgets["comparator_ns"] + phases["gap_ns"])
    assert phases["phi2_fall_ns"] - phases["phi2_rise_ns"] >= budgets["settling_budget_ns"]
    assert budgets["settling_budget_ns"] == pytest.approx(design["spec"]["settling_time_s"] * 1e9)


# ==== switches =========================================================

def test_switch_targets_by_hand(stage):
    phases = clock.clock(stage, 10e-9)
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
        switch.targets(stage, clock.clock(stage, 10e-9), *values)


def test_memory_limit_follows_the_accuracy(stage):
    phases = clock.clock(stage, 10e-9)
    fine = stage.model_copy(update={"settling_accuracy_pct": 0.02})
    # a tenth of 0.02 % FS: 98 ns to 2e-5 of the previous sample
    tracking = 98e-9 / math.log(1 / 2e-5)
    limit = switch.targets(fine, phases, 0.85e-12, 0.8e-12, 30e6)["sample"]
    assert limit == pytest.approx(tracking / 2 / 0.85e-12)
    assert limit < switch.targets(stage, phases, 0.85e-12, 0.8e-12, 30e6)["sample"]


@pytest.mark.parametrize("vppd, low, high", [(2.0, 0.95, 2.05), (2.4, 0.85, 2.15), (1.6, 1.05, 1.95),
                                             (2.1, 0.925, 2.075)])
def test_node_range_follows_the_full_scale(vppd, low, high):
    # a quarter of the full scale a side about 1.5 V, 50 mV beyond
    spec = SimpleNamespace(supply_min_v=3.0, full_scale_vppd=vppd)
    assert switch.node_range(spec) == pytest.approx((low, high))


def test_wider_full_scale_gives_a_wider_range():
    low, high = switch.node_range(SimpleNamespace(supply_min_v=3.0, full_scale_vppd=2.4))
    narrow_low, narrow_high = switch.node_range(SimpleNamespace(supply_min_v=3.0, full_scale_vppd=2.0))
    assert low < narrow_low and high > narrow_high


@pytest.mark.parametrize("vppd, fails", [(5.9, True), (5.7, False)])
def test_node_range_just_past_and_inside_the_supply(vppd, fails):
    spec = SimpleNamespace(supply_min_v=3.0, full_scale_vppd=vppd)
    if fails:
        with pytest.raises(switch.SwitchError, match="node range"):
            switch.node_range(spec)
    else:
        assert 0 < switch.node_range(spec)[0]


def test_resistance_deck_sweeps_the_range(stage):
    text = switch.deck(ota.corners(stage)["tt"], 0.85, 2.15)
    assert "dc va 0.85 2.15 0.05" in text


@pytest.mark.parametrize("points, fails", [(27, False), (23, True)])
def test_resistance_sweep_counts_the_range_points(tmp_path, monkeypatch, points, fails):
    # 0.85 V to 2.15 V in 50 mV steps is 27 points; stage1's 23 must fail
    spec = specification.load(stage_spec_file(tmp_path, full_scale_vppd=2.4))
    fake_batch(monkeypatch, {"points": points, "worst_ohm": 2400.0, "best_ohm": 1000.0})
    if fails:
        with pytest.raises(switch.SwitchError, match="expected 27"):
            switch.unit_resistance(spec, tmp_path)
    else:
        assert set(switch.unit_resistance(spec, tmp_path).values()) == {2400.0}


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
