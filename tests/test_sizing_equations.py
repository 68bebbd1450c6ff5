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


def test_least_cs_shares_the_budget_with_an_amplify_part_falling_as_one_over_cs():
    # sampled power plus a / Cs meets the whole budget at the root
    budget, amplify = (76e-6) ** 2, 2.0e-20
    cs = noise.least_cs(budget, 0.2e-12, 85.0, amplify)
    assert noise.sampled_power(cs, 0.2e-12, 85.0) + amplify / cs == pytest.approx(budget, rel=1e-9)
    # without it the root is the sampled part's alone
    assert noise.least_cs(budget, 0.2e-12, 85.0, 0.0) == noise.least_cs(budget, 0.2e-12, 85.0)
    with pytest.raises(noise.NoiseError, match="amplify"):
        noise.least_cs(budget, 0.2e-12, 85.0, -1e-20)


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


MISMATCH_LIB = """.subckt cap_cmim PLUS MINUS
.param cap_carea_mm='agauss(1, {sigma}, (mm_ok != 1 ? 0 : 1))'
  C1 1 MINUS cmim_core l=l/sf w=w/sf scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'
.ends cap_cmim
"""


def test_cmim_match_of_the_kit_model():
    # agauss(1, 0.01, ...) over sqrt(l w): 1 % for 1 um^2
    assert noise.cmim_match() == pytest.approx(0.01)


def test_cmim_match_reads_its_sigma(tmp_path):
    (tmp_path / "capacitors_mod_mismatch.lib").write_text(MISMATCH_LIB.format(sigma="0.02"))
    assert noise.cmim_match(tmp_path) == pytest.approx(0.02)


@pytest.mark.parametrize("text", [
    MISMATCH_LIB.format(sigma="x"),
    MISMATCH_LIB.format(sigma="0.01").replace("sqrt(l*w*1e12)", "(l*w*1e12)"),
    MISMATCH_LIB.format(sigma="1.5"),
    "* no subcircuit\n"])
def test_cmim_match_garbled_model_fails(tmp_path, text):
    (tmp_path / "capacitors_mod_mismatch.lib").write_text(text)
    with pytest.raises(noise.NoiseError):
        noise.cmim_match(tmp_path)


def test_cmim_match_missing_kit_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="not found"):
        noise.cmim_match(tmp_path / "none")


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


def test_slew_rate_and_bandwidth_by_hand():
    # 50 uA a side into 1.8 pF: 27.8 V/us a side, 55.6 V/us differential
    assert settling.slew_rate(1.8e-12, 50e-6) == pytest.approx(55.56e6, rel=1e-3)
    # beta 0.5, gm/Id 10 at 50 uA, 1.8 pF: 0.5 mS x 0.5 / (2 pi 1.8 pF) = 22.1 MHz
    assert settling.closed_loop_bandwidth(1.8e-12, 50e-6, 0.5, 10.0) == pytest.approx(22.10e6, rel=1e-3)


def test_allocation_takes_comparator_and_gaps_out_of_the_half_period():
    # 100 ns less 10 ns and two 5 ns gaps: 80 ns, aimed at 64 ns
    share = settling.allocation(100e-9, 80e-9, 10e-9, 5e-9)
    assert share.available_s == pytest.approx(80e-9)
    assert share.aim_s == pytest.approx(64e-9)
    # a shorter specified time is the budget, phi2 stays longer
    shorter = settling.allocation(100e-9, 70e-9, 10e-9, 5e-9)
    assert shorter.budget_s == pytest.approx(70e-9)
    assert shorter.available_s == pytest.approx(80e-9)
    # a shorter comparator share gives phi2 the rest
    assert settling.allocation(100e-9, 80e-9, 4.5e-9, 5e-9).available_s == pytest.approx(85.5e-9)


def test_allocation_longer_than_phi2_fails_naming_both_times():
    # 125 ns less 10 ns and two 5 ns gaps leaves 105 ns; 110 ns is never cut to it
    with pytest.raises(settling.SettlingError, match=r"phi2 of 105 ns.*settling time of 110 ns"):
        settling.allocation(125e-9, 110e-9, 10e-9, 5e-9)


@pytest.mark.parametrize("settling_s, fails", [(35.001e-9, True), (35e-9, False), (34.999e-9, False)])
def test_allocation_just_past_and_inside_phi2(settling_s, fails):
    # 50 ns less 5 ns and two 5 ns gaps: 35 ns of phi2
    if fails:
        with pytest.raises(settling.SettlingError, match=r"phi2 of 35 ns.*settling time of 35\.001 ns"):
            settling.allocation(50e-9, settling_s, 5e-9, 5e-9)
    else:
        assert settling.allocation(50e-9, settling_s, 5e-9, 5e-9).budget_s == settling_s


def test_allocation_without_amplify_time_fails():
    with pytest.raises(settling.SettlingError, match="shorter than the specified"):
        settling.allocation(20e-9, 15e-9, 10e-9, 5e-9)


@pytest.mark.parametrize("values", [(100e-9, 80e-9, 0.0, 5e-9), (100e-9, 80e-9, 10e-9, -5e-9),
                                    (100e-9, 80e-9, math.nan, 5e-9), (100e-9, None, 10e-9, 5e-9)])
def test_allocation_refuses_garbled_times(values):
    with pytest.raises(settling.SettlingError, match="not a positive time"):
        settling.allocation(*values)


def test_settling_refuses_an_error_band_above_the_step():
    with pytest.raises(settling.SettlingError):
        settling.settle_time(1e-12, 1e-4, 0.5, 10, 0.5e-3, 1.0)


# ==== real amplify step ================================================

# One side: C1 1 pF, C2 0.75 pF, 0.25 pF on the summing node, so beta is
# 0.5 and C1 in series with the rest 0.5 pF; 0.1 pF on C1's plate and
# 2 pF on the output make C_eff 2.6 pF. 50 uA at gm 0.5 mS gives
# Vsr = I / (beta gm) = 0.2 V a side.
TINY_OHM = 1e-3
FAST_HZ  = 1e15


def network(feedback_ohm=TINY_OHM, reference_ohm=TINY_OHM, sample_ohm=1e3, summing_ohm=1e3,
            **changes):
    values = dict(c1_f=1e-12, c2_f=0.75e-12, summing_f=0.25e-12, plate1_f=0.1e-12,
                  plate2_f=0.1e-12, output_f=2e-12, open_f=2e-12, feedback_ohm=feedback_ohm,
                  reference_ohm=reference_ohm, sample_ohm=sample_ohm, summing_ohm=summing_ohm)
    values.update(changes)
    return settling.Network(**values)


def amplifier(i_side_a=50e-6, gm_s=0.5e-3, fold_hz=FAST_HZ):
    return settling.Amplifier(i_side_a, gm_s, fold_hz)


def test_network_by_hand():
    net = network()
    assert net.beta == pytest.approx(0.5)
    assert net.series_f == pytest.approx(0.5e-12)
    assert net.effective_f == pytest.approx(2.6e-12)


def test_feedback_switch_shares_c1_at_once():
    # plate and C1 hold the input +1.0 V, the output -2.0 V: only the
    # output node's 2 pF of the 2.6 pF carry the 3.0 V to the residue
    shared = settling.shared_error(network(), settling.Step(-2.0, 1.0, 1.0))
    assert shared == pytest.approx(2e-12 * 3.0 / 2.6e-12)
    # the input 0.5 V below the residue adds C1 and its plate
    shared = settling.shared_error(network(), settling.Step(-2.0, 0.5, 1.0))
    assert shared == pytest.approx((2e-12 * 3.0 + 1.1e-12 * 0.5) / 2.6e-12)
    # and the opposite step mirrors it
    assert settling.shared_error(network(), settling.Step(2.0, -1.0, -1.0)) == pytest.approx(
        -2e-12 * 3.0 / 2.6e-12)


def test_step_slews_then_settles_with_one_pole():
    # ideal switches and no folding pole: 1.1538 V a side slews to 0.2 V
    # at 50 uA into 2.6 pF, then tau = 2.6 pF / (0.5 x 0.5 mS) = 10.4 ns
    # to 0.5 mV: 49.6 ns and 62.3 ns
    time = settling.step_time(network(), amplifier(), settling.Step(-2.0, 1.0, 1.0), 1e-3)
    error = 3.0 / 2.6 * 2 / 2
    assert time.slew_s == pytest.approx(2.6e-12 * (error - 0.2) / 50e-6, rel=1e-12)
    assert time.linear_s == pytest.approx(10.4e-9 * math.log(0.2 / 0.5e-3), rel=1e-4)
    assert time.slew_s == pytest.approx(49.6e-9, rel=1e-3)
    assert time.linear_s == pytest.approx(62.31e-9, rel=1e-3)


def test_shared_step_settles_faster_than_the_whole_swing():
    # the one-pole formula of the whole 3.0 V swing against the shared step
    whole = settling.settle_time(2.6e-12, 50e-6, 0.5, 10.0, 1.5, 0.5e-3)
    shared = settling.step_time(network(), amplifier(), settling.Step(-2.0, 1.0, 1.0), 1e-3)
    assert whole - shared.total_s == pytest.approx(2.6e-12 * (1.5 - 3.0 / 2.6) / 50e-6, rel=1e-3)


def test_step_below_the_slew_voltage_settles_linearly():
    # 0.3 V shared, 0.15 V a side, under Vsr: tau ln(0.15 / 0.5 mV)
    net = network()
    edge = 1.0 - 0.3 * net.effective_f / net.output_f
    time = settling.step_time(net, amplifier(), settling.Step(edge, 1.0, 1.0), 1e-3)
    assert time.slew_s == 0.0
    assert time.linear_s == pytest.approx(10.4e-9 * math.log(0.15 / 0.5e-3), rel=1e-4)


def test_feedback_switch_pole_by_hand():
    # output C_L = 2 pF, plate side C_B = 0.1 + 0.5 pF behind 1 kOhm:
    # s^2 R C_L C_B + s (C_L + C_B) + gm beta = 0
    net = network(feedback_ohm=1e3)
    roots = sorted(abs(root) for root in
                   np_roots([1e3 * 2e-12 * 0.6e-12, 2.6e-12, 0.5e-3 * 0.5]))
    values = sorted(abs(value) for value in
                    settling.np.linalg.eigvals(settling.loop_matrix(net, amplifier())))[:2]
    assert values == pytest.approx(roots, rel=1e-6)


def test_folding_pole_by_hand():
    # s^2 C_eff / w_f + s C_eff + gm beta = 0 with w_f = 2 pi 200 MHz
    rate = 2 * math.pi * 200e6
    roots = sorted(abs(root) for root in np_roots([2.6e-12 / rate, 2.6e-12, 0.5e-3 * 0.5]))
    values = sorted(abs(value) for value in settling.np.linalg.eigvals(
        settling.loop_matrix(network(), amplifier(fold_hz=200e6))))[:2]
    assert values == pytest.approx(roots, rel=1e-6)


def np_roots(coefficients):
    return settling.np.roots(coefficients)


def test_switch_resistance_and_folding_pole_move_the_linear_time():
    # both small against the 10.4 ns loop; each moves the time by a few per cent
    step = settling.Step(-2.0, 1.0, 1.0)
    ideal = settling.step_time(network(), amplifier(), step, 1e-3).linear_s
    for net, amp in ((network(feedback_ohm=300.0), amplifier()),
                     (network(reference_ohm=300.0), amplifier()),
                     (network(), amplifier(fold_hz=300e6))):
        moved = settling.step_time(net, amp, step, 1e-3).linear_s
        assert moved != pytest.approx(ideal, rel=1e-4)
        assert moved == pytest.approx(ideal, rel=0.15)


def test_unstable_loop_fails():
    # 10 kOhm in the feedback path with a 100 MHz folding pole at 5 mS rings up
    with pytest.raises(settling.SettlingError, match="not stable"):
        settling.step_time(network(feedback_ohm=1e4), amplifier(gm_s=5e-3, fold_hz=100e6),
                           settling.Step(-2.0, 1.0, 1.0), 1e-3)


@pytest.mark.parametrize("band, fails", [(0.4, True), (0.399, False)])
def test_slew_voltage_against_the_band(band, fails):
    # Vsr 0.2 V a side against a band of 0.2 V a side, then just inside it
    step = settling.Step(-2.0, 1.0, 1.0)
    if fails:
        with pytest.raises(settling.SettlingError, match="inside the error band"):
            settling.step_time(network(), amplifier(), step, band)
    else:
        assert settling.step_time(network(), amplifier(), step, band).total_s > 0


@pytest.mark.parametrize("order", [1, -1])
def test_last_exit_takes_the_last_crossing(order):
    # exp(-t/20 ns) cos(2 pi 100 MHz t) leaves 0.1 several times
    values = settling.np.array([-5e7 + 2j * math.pi * 1e8, -5e7 - 2j * math.pi * 1e8])[::order]
    amplitudes = settling.np.array([0.5, 0.5], dtype=complex)
    times = settling.np.linspace(0, 200e-9, 2_000_001)
    trace = settling.np.exp(-times / 20e-9) * settling.np.cos(2 * math.pi * 1e8 * times)
    last = times[settling.np.nonzero(abs(trace) > 0.1)[0][-1]]
    assert last > 40e-9
    assert settling.last_exit(values, amplitudes, 0.1) == pytest.approx(last, abs=0.05e-9)


@pytest.mark.parametrize("changes", [{"c1_f": 0.0}, {"summing_f": -1e-15}, {"output_f": math.nan},
                                     {"plate1_f": -1e-15}, {"feedback_ohm": 0.0},
                                     {"open_f": True}, {"c2_f": "1e-12"}])
def test_garbled_network_fails(changes):
    with pytest.raises(settling.SettlingError):
        network(**changes)


@pytest.mark.parametrize("values", [(math.nan, 1.0, 1.0), (-2.0, math.inf, 1.0),
                                    (-2.0, 1.0, None)])
def test_garbled_step_fails(values):
    with pytest.raises(settling.SettlingError):
        settling.Step(*values)


@pytest.mark.parametrize("band", [0.0, -1e-3, math.nan])
def test_garbled_band_fails(band):
    with pytest.raises(settling.SettlingError):
        settling.step_time(network(), amplifier(), settling.Step(-2.0, 1.0, 1.0), band)


# ==== open-loop drift of phi1 ==========================================

WIDE = settling.Swing(low_v=0.01, high_v=2.99, common_v=1.5, supply_v=3.0)


def drift(i_side_a, sample_ohm, swing=WIDE, time_s=200e-9):
    # plates step 2.0 V differential, the summing node returns through
    # 1 kOhm: tau = 1 kOhm x 2.0 pF = 2 ns with the plates held
    net = network(sample_ohm=sample_ohm, summing_ohm=1e3)
    return settling.edge_voltage(net, amplifier(i_side_a=i_side_a), swing, -1.0, 2.0, 2.0, time_s)


def test_drift_of_a_linear_pulse_by_hand():
    # the summing switch carries the plates' 1.75 pF x 1.0 V a side back
    # to VCM, whatever the sample switches: gm R (C1 + C2) 1.0 V / C_open
    expected = -1.0 - 2 * 0.5e-3 * 1e3 * 1.75e-12 * 1.0 / 2e-12
    assert drift(1.0, 1e3) == pytest.approx(expected, rel=1e-4)
    assert drift(1.0, 10.0) == pytest.approx(expected, rel=1e-4)


def test_drift_of_a_slewing_pulse_by_hand():
    # plates at once: x jumps to 1.0 V x 1.75 / 2.0 a side; 50 uA slews
    # until gm x = I at tau ln(gm x0 / I), then I tau more
    slewing = 2e-9 * math.log(0.5e-3 * 0.875 / 50e-6)
    expected = -1.0 - 2 * 50e-6 * (slewing + 2e-9) / 2e-12
    assert drift(50e-6, 10.0) == pytest.approx(expected, rel=1e-2)


# the low side saturates down to 0.1 V, the high side up to 2.5 V, so the
# high side leaves its saturated swing first, at 2.0 V differential
@pytest.mark.parametrize("output, share", [
    (1.98,  1.0),
    (2.02,  (1.0 + 0.49 / 0.5) / 2),
    (-2.02, (1.0 + 0.49 / 0.5) / 2),
    (2.82,  (0.09 / 0.1 + 0.09 / 0.5) / 2),
    (3.0,   0.0),
    (3.2,   0.0),
])
def test_swing_share_just_past_each_limit(output, share):
    swing = settling.Swing(low_v=0.1, high_v=2.5, common_v=1.5, supply_v=3.0)
    assert swing.share(output) == pytest.approx(share, abs=1e-12)


def test_drift_past_the_saturated_swing_slows_and_stays_in_the_rails():
    narrow = settling.Swing(low_v=1.3, high_v=1.7, common_v=1.5, supply_v=3.0)
    free, held = drift(200e-6, 10.0), drift(200e-6, 10.0, swing=narrow)
    assert free < held < -1.0
    # no current drives the output past the rails, 3.0 V about 1.5 V
    net = network(sample_ohm=10.0)
    driven = settling.edge_voltage(net, amplifier(1.0, 1.0), narrow, -1.0, 2.0, 2.0, 200e-9)
    assert narrow.rail_v == pytest.approx(3.0)
    assert -3.0 <= driven < -2.9


@pytest.mark.parametrize("values", [(1.6, 2.5, 1.5, 3.0), (0.1, 3.1, 1.5, 3.0),
                                    (0.1, 2.5, math.nan, 3.0), (0.0, 2.5, 1.5, 3.0)])
def test_garbled_swing_fails(values):
    with pytest.raises(settling.SettlingError):
        settling.Swing(*values)


@pytest.mark.parametrize("values", [(math.nan, 2.0, 2.0, 98e-9), (-1.0, 2.0, 2.0, 0.0),
                                    (-1.0, None, 2.0, 98e-9)])
def test_garbled_drift_input_fails(values):
    with pytest.raises(settling.SettlingError):
        settling.edge_voltage(network(), amplifier(), WIDE, *values)


# ==== current for the step =============================================

def test_least_current_inverts_a_time_by_hand():
    # t = 2 pF V / I + 10 ns meets 64 ns at 37.04 uA
    current = settling.least_current(lambda i: 2e-12 / i + 10e-9, 64e-9, 10e-6)
    assert current == pytest.approx(2e-12 / 54e-9, rel=1e-5)
    # from a guess above the answer as well
    assert settling.least_current(lambda i: 2e-12 / i + 10e-9, 64e-9, 1e-3) == pytest.approx(
        current, rel=1e-5)


def test_least_current_meets_the_step_time():
    step = settling.Step(-2.0, 1.0, 1.0)
    current = settling.least_current(
        lambda i: settling.step_time(network(), amplifier(i, 10.0 * i), step, 1e-3).total_s,
        64e-9, 20e-6)
    time = settling.step_time(network(), amplifier(current, 10.0 * current), step, 1e-3)
    assert time.total_s == pytest.approx(64e-9, rel=1e-5)


def test_least_current_past_reach_fails():
    # a floor of 70 ns that no current removes
    with pytest.raises(settling.SettlingError, match="no side current"):
        settling.least_current(lambda i: 2e-12 / i + 70e-9, 64e-9, 10e-6)


@pytest.mark.parametrize("values", [(0.0, 1e-5), (64e-9, -1e-5), (math.nan, 1e-5)])
def test_least_current_garbled_input_fails(values):
    with pytest.raises(settling.SettlingError):
        settling.least_current(lambda i: 1e-12 / i, *values)
