# ----------------------------------------------------------------------
# test_sizing_equations.py  hand points of the sizing equations
# ----------------------------------------------------------------------

import math

import pytest

from arcsize.sizing import feedback, noise, settling

KT_300 = 1.380649e-23 * 300.0          # J at 26.85 C


# ==== kT/C =============================================================

def test_kt_over_c_at_one_picofarad():
    # kT/C at 300 K and 1 pF: 4.1419e-9 V^2, 64.36 uV
    value = noise.kt_over_c(1e-12, 26.85)
    assert value == pytest.approx(4.1419e-9, rel=1e-4)
    assert math.sqrt(value) == pytest.approx(64.36e-6, rel=1e-3)


def test_differential_sampling_doubles_kt_over_c():
    # no parasitic: 2kT/Cs, twice the single-ended figure
    assert noise.sampled_power(1e-12, 0.0, 26.85) == pytest.approx(2 * KT_300 / 1e-12, rel=1e-9)
    assert noise.sampled_power(1e-12, 0.0, 26.85) != pytest.approx(KT_300 / 1e-12, rel=0.1)


def test_summing_node_parasitic_raises_the_sampled_charge():
    # 2kT (Cs + Cp) / Cs^2 with Cs 1.49 pF and Cp 0.24 pF: 1.161 times 2kT/Cs
    plain = noise.sampled_power(1.49e-12, 0.0, 27.0)
    loaded = noise.sampled_power(1.49e-12, 0.24e-12, 27.0)
    assert loaded / plain == pytest.approx(1.7300 / 1.49, rel=1e-9)


def test_review_r1_divides_only_the_amplify_part_by_the_gain():
    # review R1: 85 uV sampled, 102 uV amplify at the output, G 1.9365 gives 100 uV
    sampled, amplify = (85e-6) ** 2, (102e-6) ** 2
    total = math.sqrt(noise.input_power(sampled, amplify, 1.9365))
    assert total == pytest.approx(99.96e-6, rel=1e-3)
    # the faulty form divided both by G and read 68.6 uV
    assert total > 1.4 * math.sqrt(sampled + amplify) / 1.9365


def test_least_cs_meets_its_own_budget():
    # quadratic root: the sampled power at that Cs equals the budget
    budget = (88e-6) ** 2
    cs = noise.least_cs(budget, 0.2e-12, 85.0)
    assert noise.sampled_power(cs, 0.2e-12, 85.0) == pytest.approx(budget, rel=1e-9)
    assert noise.sampled_power(cs * 0.99, 0.2e-12, 85.0) > budget


def test_least_cs_refuses_a_spent_budget():
    with pytest.raises(noise.NoiseError, match="no room"):
        noise.least_cs(0.0, 0.1e-12, 85.0)
    with pytest.raises(noise.NoiseError, match="no room"):
        noise.least_cs(-1e-10, 0.1e-12, 85.0)


def test_amplify_noise_of_one_pole_loop():
    # white only: S/beta^2 * (pi/2) * beta gm / (2 pi C) = S gm / (4 beta C)
    density, beta, gm, load = 1e-16, 0.5, 1e-3, 2e-12
    value = noise.amplify_output_power(density, 0.0, beta, gm, load)
    assert value == pytest.approx(density * gm / (4 * beta * load), rel=1e-9)
    assert value == pytest.approx(1e-16 * 1e-3 / 4e-12, rel=1e-9)


def test_amplify_flicker_integrates_from_one_hertz():
    # 1/f part: Sf ln(fc / 1 Hz) / beta^2 for fc far above 1 Hz
    beta, gm, load = 0.5, 1e-3, 2e-12
    closed = beta * gm / (2 * math.pi * load)
    value = noise.amplify_output_power(0.0, 1e-12, beta, gm, load)
    assert value == pytest.approx(1e-12 * math.log(closed) / beta ** 2, rel=1e-6)


# ==== cap_cmim =========================================================

def test_cmim_unit_of_the_kit_model():
    # 1.5 fF/um2 and 40 aF/um: a 5.6 um square is 47.936 fF
    model = noise.cmim("typ")
    assert model.unit(5.6) == pytest.approx(47.936e-15, rel=1e-9)
    assert noise.cmim("bcs").unit(5.6) == pytest.approx(0.9 * 47.04e-15 + 0.896e-15, rel=1e-9)
    assert noise.cmim("wcs").unit(5.6) == pytest.approx(1.1 * 47.04e-15 + 0.896e-15, rel=1e-9)


def test_cmim_side_rounds_up_to_its_step():
    model = noise.cmim("typ")
    assert model.side_for(model.unit(5.6)) == 5.6
    assert model.side_for(model.unit(5.6) * 1.001) == 5.65


def test_cmim_garbled_model_fails(tmp_path):
    (tmp_path / "cornerCAP.lib").write_text(".LIB cap_typ\n.param cap_carea = 1.5E-15*x\n.ENDL cap_typ\n")
    (tmp_path / "capacitors_mod.lib").write_text(".model cmim_core C (CJ=cap_carea CJSW=40E-18)\n")
    with pytest.raises(noise.NoiseError, match="cannot read"):
        noise.cmim("typ", tmp_path)
    with pytest.raises(noise.NoiseError, match="no section cap_wcs"):
        noise.cmim("wcs", tmp_path)
    (tmp_path / "capacitors_mod.lib").write_text("* empty\n")
    with pytest.raises(noise.NoiseError, match="CJSW"):
        noise.cmim("typ", tmp_path)


def test_cmim_missing_kit_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="not found"):
        noise.cmim("typ", tmp_path / "none")


# ==== feedback factor and gain =========================================

def test_beta_counts_input_and_wiring():
    # 16 and 15 units of 48 fF, Cin 85 fF, wiring 25 fF
    c1, c2 = 16 * 48e-15, 15 * 48e-15
    assert feedback.beta(c1, c2, 85e-15, 25e-15) == pytest.approx(768 / (768 + 720 + 110), rel=1e-12)
    assert feedback.beta(c1, c2, 0, 0) == pytest.approx(16 / 31, rel=1e-12)


def test_finite_gain_restores_one_over_a0():
    # eq. 1 with 1/A0: 1.9375 / (1 + (1 + (C2 + Cin)/C1) / A0) at A0 = 1000
    c1, c2, cin = 16.0, 15.0, 1.0
    expected = (31 / 16) / (1 + (1 + 16 / 16) / 1000)
    assert feedback.gain(c1, c2, cin, 0.0, 1000) == pytest.approx(expected, rel=1e-12)
    assert feedback.gain(c1, c2, cin, 0.0, 1000) == pytest.approx(1.933633, rel=1e-6)
    # a dropped term would read 1.9375; a flipped one 1.94137
    assert feedback.gain(c1, c2, cin, 0.0, 1000) < 31 / 16


def test_residue_subtracts_the_reference():
    # Vin 0.6 V, digit 1 at Vref 1 V: (31/16) 0.6 - (15/16) 1.0 = 0.225 V
    assert feedback.residue(0.6, 1.0, 16, 15, 0, 0, math.inf) == pytest.approx(0.225, abs=1e-12)


def test_counts_of_stage1():
    # largest gain at or under 1.94 within an eighth of 0.04: 31/16
    assert feedback.counts(1.94, (1.90, 1.98)) == (16, 15)


def test_counts_refuse_a_target_outside_its_window():
    with pytest.raises(feedback.FeedbackError, match="outside its window"):
        feedback.counts(1.99, (1.90, 1.98))


def test_counts_leave_a_window_the_finite_gain_breaks():
    # A0 of 20 drops 31/16 to about 1.84, under 1.90: no count holds
    with pytest.raises(feedback.FeedbackError, match="no C1, C2"):
        feedback.counts(1.94, (1.90, 1.98), 0.05, 20)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_gains_pick_both_ends(order):
    values = [1e3, 1e5, 3e3][::order]
    low, high = feedback.worst_gains(16, 15, 0.05, values)
    assert low == pytest.approx(feedback.gain(16, 15, 0.05 * 31, 0, 1e3))
    assert high == pytest.approx(feedback.gain(16, 15, 0.05 * 31, 0, 1e5))


# ==== fixed point ======================================================

def test_fixed_point_converges():
    # x = cos(x) from 1: 0.739085
    values, count = feedback.fixed_point(lambda s: {"x": math.cos(s["x"])}, {"x": 1.0}, limit=100)
    assert values["x"] == pytest.approx(0.739085, rel=1e-3)
    assert count < 100


def test_fixed_point_count_limit_fails_with_the_last_two_iterates():
    # x = 2 - x alternates between 0.5 and 1.5 for ever
    with pytest.raises(feedback.IterationError) as caught:
        feedback.fixed_point(lambda s: {"x": 2 - s["x"]}, {"x": 0.5}, limit=7)
    text = str(caught.value)
    assert "after 7 iterations" in text
    assert "x = 1.5" in text and "x = 0.5" in text


def test_fixed_point_fails_on_a_non_finite_iterate():
    with pytest.raises(feedback.IterationError):
        feedback.fixed_point(lambda s: {"x": float("nan")}, {"x": 1.0}, limit=3)


# ==== settling =========================================================

def test_review_r2_slewing_and_linear_settling():
    # review R2: 50 uA into 1.8 pF, Vsr 0.235 V: 27.5 ns slewing and 52.1 ns linear
    gm_id = 1 / 0.235
    time = settling.settle_time(1.8e-12, 50e-6, 1.0, gm_id, 1.0, 0.5e-3)
    slewing = 1.8e-12 / 50e-6 * (1.0 - 0.235)
    linear = 1.8e-12 / (50e-6 * gm_id) * math.log(0.235 / 0.5e-3)
    assert slewing == pytest.approx(27.54e-9, rel=1e-3)
    assert linear == pytest.approx(52.06e-9, rel=1e-3)
    assert time == pytest.approx(slewing + linear, rel=1e-12)
    assert time == pytest.approx(79.6e-9, rel=2e-3)


def test_linear_only_settling_is_shorter_than_with_slewing():
    # the same step without slewing: tau ln(1 V / 0.5 mV) = 64.3 ns
    gm_id = 1 / 0.235
    linear = settling.linear_time(1.8e-12, 50e-6, 1.0, gm_id, 1.0, 0.5e-3)
    assert linear == pytest.approx(1.8e-12 / (50e-6 * gm_id) * math.log(2000), rel=1e-12)
    assert linear == pytest.approx(64.30e-9, rel=1e-3)
    assert linear < settling.settle_time(1.8e-12, 50e-6, 1.0, gm_id, 1.0, 0.5e-3)


def test_small_step_settles_linearly():
    # 0.1 V under Vsr 0.235 V: no slewing at all
    gm_id = 1 / 0.235
    assert settling.settle_time(1.8e-12, 50e-6, 1.0, gm_id, 0.1, 0.5e-3) == pytest.approx(
        settling.linear_time(1.8e-12, 50e-6, 1.0, gm_id, 0.1, 0.5e-3), rel=1e-12)


def test_side_current_inverts_the_settling_time():
    current = settling.side_current(2.3e-12, 64e-9, 0.47, 10.0, 1.0, 0.5e-3)
    assert settling.settle_time(2.3e-12, current, 0.47, 10.0, 1.0, 0.5e-3) == pytest.approx(64e-9)


def test_slew_rate_and_bandwidth_by_hand():
    # 50 uA a side into 1.8 pF: 27.8 V/us a side, 55.6 V/us differential
    assert settling.slew_rate(1.8e-12, 50e-6) == pytest.approx(55.56e6, rel=1e-3)
    # beta 0.5, gm/Id 10 at 50 uA, 1.8 pF: 0.5 mS x 0.5 / (2 pi 1.8 pF) = 22.1 MHz
    assert settling.closed_loop_bandwidth(1.8e-12, 50e-6, 0.5, 10.0) == pytest.approx(22.10e6, rel=1e-3)


def test_allocation_takes_comparator_and_gaps_out_of_the_half_period():
    # 100 ns less 10 ns and two 5 ns gaps: 80 ns, aimed at 64 ns
    share = settling.allocation(100e-9, 80e-9)
    assert share.available_s == pytest.approx(80e-9)
    assert share.aim_s == pytest.approx(64e-9)
    # a shorter specified time binds
    assert settling.allocation(100e-9, 70e-9).budget_s == pytest.approx(70e-9)
    # a longer one is cut to the half period's share
    assert settling.allocation(125e-9, 110e-9).budget_s == pytest.approx(105e-9)


def test_allocation_without_amplify_time_fails():
    with pytest.raises(settling.SettlingError, match="no amplify time"):
        settling.allocation(20e-9, 15e-9)


def test_settling_refuses_an_error_band_above_the_step():
    with pytest.raises(settling.SettlingError):
        settling.settle_time(1e-12, 1e-4, 0.5, 10, 0.5e-3, 1.0)
