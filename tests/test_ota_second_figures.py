# ----------------------------------------------------------------------
# test_ota_second_figures.py  fc_ota bench rows against hand figures
# ----------------------------------------------------------------------

import math

import pytest

from arcsize.bench import ota, second
from arcsize.bench.second import SecondFigureError
from arcsize.netlist import render
from arcsize.sim import ngspice
from conftest import DESIGN, NETLISTS, ROOT, corner_header

VDD = 3.3


def device(gm, gds, gmb, cdd=0.0, cgdol=0.0, cjd=0.0):
    return {"gm": gm, "gds": gds, "gmb": gmb, "cdd": cdd, "cgdol": cgdol, "cjd": cjd}


def hand_devices():
    return {
        "input":     device(1.0e-3, 1.0e-5, 2.0e-4),
        "source":    device(1.0e-3, 1.0e-5, 3.0e-4),
        "pcascode":  device(0.8e-3, 1.0e-6, 0.2e-3, cdd=1e-15, cgdol=10e-15, cjd=8e-15),
        "ncascode":  device(0.9e-3, 1.0e-6, 0.1e-3, cdd=-1e-15, cgdol=20e-15, cjd=10e-15),
        "sink":      device(2.0e-4, 5.0e-6, 7.0e-5),
        "sink_cmfb": device(2.0e-4, 5.0e-6, 7.0e-5),
    }


# ==== DC gain from device values =======================================

def test_dc_gain_hand_worked_point():
    # fold 1/(2e-5) = 50 k, up 50 k + 1 M x (1 + 1e-3 x 50 k) = 51.05 M
    # sink 1/(1e-5) = 100 k, down 100 k + 1 M x (1 + 1e-3 x 100 k) = 101.1 M
    # 1 mS x (51.05 M || 101.1 M) = 33 921, 90.61 dB
    assert second.output_resistance(hand_devices()) == pytest.approx(33.9215e6, rel=1e-5)
    assert second.dc_gain_db(hand_devices()) == pytest.approx(90.6097, abs=1e-3)


def test_dc_gain_counts_cascode_body_effect():
    devices = hand_devices()
    devices["pcascode"]["gmb"] = devices["ncascode"]["gmb"] = 0.0
    # up 50 k + 1 M x 41 = 41.05 M, down 100 k + 1 M x 91 = 91.1 M
    assert second.dc_gain_db(devices) == pytest.approx(20 * math.log10(1e-3 * 41.05e6 * 91.1e6 / 132.15e6))
    assert second.dc_gain_db(devices) < second.dc_gain_db(hand_devices()) - 1


@pytest.mark.parametrize("role", list(second.ROLES))
def test_dc_gain_missing_device_fails(role):
    devices = hand_devices()
    del devices[role]
    with pytest.raises(SecondFigureError, match=f"device {role} missing"):
        second.dc_gain_db(devices)


@pytest.mark.parametrize("role, parameter, value, message", [
    ("input",     "gm",  math.nan, "not finite"),
    ("pcascode",  "gmb", math.inf, "not finite"),
    ("ncascode",  "gds", -1.0e-6,  "positive"),
    ("sink",      "gds", 0.0,      "positive"),
    ("source",    "gm",  -1.0e-3,  "positive"),
    ("sink_cmfb", "gmb", -1.0e-5,  "negative"),
    ("ncascode",  "gm",  "1e-3",   "not a number"),
    ("pcascode",  "cjd", None,     "not a number"),
])
def test_dc_gain_garbled_value_fails(role, parameter, value, message):
    devices = hand_devices()
    devices[role][parameter] = value
    with pytest.raises(SecondFigureError, match=message):
        second.dc_gain_db(devices)


def test_dc_gain_missing_parameter_fails():
    devices = hand_devices()
    del devices["ncascode"]["gmb"]
    with pytest.raises(SecondFigureError, match="ncascode gmb missing"):
        second.dc_gain_db(devices)


# ==== unity-gain frequency from gm and C ===============================

def test_output_capacitance_sums_the_output_drains():
    # 1 + 10 + 8 fF and -1 + 20 + 10 fF
    assert second.output_capacitance(hand_devices()) == pytest.approx(48e-15)


def test_unity_gain_hand_worked_point():
    # 2 pi x 0.1 mS into 1 pF is 100 MHz
    assert second.unity_gain_hz(2 * math.pi * 1e-4, 1e-12) == pytest.approx(100e6)


@pytest.mark.parametrize("gm, capacitance", [
    (math.nan, 1e-12), (1e-3, math.nan), (-1e-3, 1e-12), (1e-3, -1e-12), (1e-3, 0.0), (None, 1e-12),
])
def test_unity_gain_garbled_input_fails(gm, capacitance):
    with pytest.raises(SecondFigureError):
        second.unity_gain_hz(gm, capacitance)


def test_output_capacitance_not_positive_fails():
    devices = hand_devices()
    devices["pcascode"].update(cdd=-30e-15, cgdol=0.0, cjd=0.0)
    devices["ncascode"].update(cdd=-30e-15, cgdol=0.0, cjd=0.0)
    with pytest.raises(SecondFigureError, match="output capacitance"):
        second.output_capacitance(devices)


# ==== phase margin from overshoot ======================================

@pytest.mark.parametrize("fraction, margin", [
    # exp(-pi) gives damping 1/sqrt(2): atan(sqrt(2) / sqrt(sqrt(2) - 1)) = 65.53 deg
    (math.exp(-math.pi), 65.5302),
    # 16.30 % gives damping 0.5: atan(1 / sqrt(sqrt(1.25) - 0.5)) = 51.83 deg
    (math.exp(-math.pi / math.sqrt(3)), 51.8273),
])
def test_phase_margin_hand_worked_points(fraction, margin):
    assert second.phase_margin_from_overshoot(fraction) == pytest.approx(margin, abs=1e-3)


@pytest.mark.parametrize("fraction", [0.0, -0.01, 1.0, 1.5, math.nan, math.inf, None])
def test_phase_margin_garbled_overshoot_fails(fraction):
    with pytest.raises(SecondFigureError):
        second.phase_margin_from_overshoot(fraction)


@pytest.mark.parametrize("start, end, highest, lowest, fraction", [
    # rising step, feedthrough spike below the start
    (0.0,  10.0,  10.2,  -8.0,  0.02),
    # falling step, feedthrough spike above the start
    (0.0,  -10.0, 8.0,   -10.2, 0.02),
    # unequal peaks in the other order
    (0.0,  10.0,  10.5,  -0.3,  0.05),
    (0.0,  -10.0, 0.3,   -10.5, 0.05),
    # no overshoot
    (1.0,  11.0,  11.0,  1.0,   0.0),
])
def test_overshoot_is_the_peak_beyond_the_end(start, end, highest, lowest, fraction):
    assert second.overshoot(start, end, highest, lowest) == pytest.approx(fraction)


@pytest.mark.parametrize("values", [
    (1.0, 1.0, 1.2, 0.8), (0.0, 10.0, -8.0, 10.2), (0.0, math.nan, 10.2, -8.0), (0.0, 10.0, None, 0.0),
])
def test_overshoot_garbled_step_fails(values):
    with pytest.raises(SecondFigureError):
        second.overshoot(*values)


@pytest.mark.parametrize("late, fails", [(9.901, False), (10.099, False), (9.899, True), (10.101, True)])
def test_step_must_settle_within_a_percent(late, fails):
    if fails:
        with pytest.raises(SecondFigureError, match="not settled"):
            second.settled(10.0, late, 0.0)
    else:
        second.settled(10.0, late, 0.0)


# ==== comparison limits ================================================

@pytest.mark.parametrize("compare, hand, limit", [
    (second.compare_db,    79.0,  second.GAIN_LIMIT_DB),
    (second.compare_ratio, 70e6,  second.UGF_LIMIT),
    (second.compare_deg,   85.0,  second.PM_COPY_LIMIT_DEG),
    (second.compare_deg,   67.0,  second.PM_STEP_LIMIT_DEG),
])
@pytest.mark.parametrize("sign", [1, -1])
def test_comparison_just_inside_and_past_its_limit(compare, hand, limit, sign):
    inside, past = sign * limit * 0.999, sign * limit * 1.001
    if compare is second.compare_ratio:
        bench_inside, bench_past = hand * (1 + inside), hand * (1 + past)
    else:
        bench_inside, bench_past = hand + inside, hand + past
    assert compare("row", bench_inside, hand, limit).met
    assert not compare("row", bench_past, hand, limit).met


@pytest.mark.parametrize("compare, bench, hand", [
    (second.compare_db,    math.nan, 79.0),
    (second.compare_db,    79.0,     None),
    (second.compare_ratio, 70e6,     0.0),
    (second.compare_ratio, -70e6,    70e6),
    (second.compare_deg,   math.inf, 85.0),
])
def test_comparison_garbled_input_fails(compare, bench, hand):
    with pytest.raises(SecondFigureError):
        compare("row", bench, hand, 1.0)


# ==== netlist reading ==================================================

def cells_text():
    return (NETLISTS / "fc_ota.spice").read_text() + (NETLISTS / "cap_array.spice").read_text()


def test_netlist_topology_is_the_hand_model():
    cells = second.subcircuits(cells_text())
    second.check_topology(cells["fc_ota"])
    assert cells["cap_array"]["ports"] == ["SUMP", "SUMN", "C1P", "C2P", "C1N", "C2N", "DUMMY"]


@pytest.mark.parametrize("old, new, message", [
    ("XMPC1 OUTN VCP FOLDN", "XMPCX OUTN VCP FOLDN", "no XMPC1"),
    ("XMNC1 OUTN VCN SRCN VSS sg13_hv_nmos", "XMNC1 OUTN VCN SRCN VSS sg13_hv_pmos", "not a four-terminal nmos"),
    ("XMN1 SRCN VBN VSS", "XMN1 SRCP VBN VSS", "XMN1 \\(sink\\) runs SRCP"),
    (".ends fc_ota", "XEXTRA OUTN VBN VSS VSS sg13_hv_nmos w=1u l=1u\n.ends fc_ota", "XEXTRA"),
])
def test_changed_netlist_fails(old, new, message):
    text = cells_text()
    assert old in text
    cells = second.subcircuits(text.replace(old, new))
    with pytest.raises(SecondFigureError, match=message):
        second.check_topology(cells["fc_ota"])


def test_missing_subcircuit_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text((NETLISTS / "fc_ota.spice").read_text())
    with pytest.raises(SecondFigureError, match="no .subckt cap_array"):
        second.read_netlist(path)


def test_missing_device_figure_fails():
    figures = {name: 1e-3 for name in second.reading_names()}
    del figures["ncascode_gmb"]
    with pytest.raises(SecondFigureError, match="ncascode_gmb missing"):
        second.read_devices(figures)


def test_simulation_that_cannot_run_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells_text())
    sizes = render.load_sizes(DESIGN)["fc_ota"]
    with pytest.raises(ngspice.SimulationError, match="at corner tt"):
        second.step_figures(tmp_path / "no_header.spice", netlist, tmp_path, "tt", VDD, sizes)


# ==== simulations at tt, 27 C, 3.3 V on the schematic ==================

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("second")
    header = corner_header(folder)
    netlist = folder / "cells.spice"
    netlist.write_text(cells_text())
    sizes = render.load_sizes(DESIGN)["fc_ota"]
    arguments = (header, netlist, folder, "tt", VDD, sizes)
    return {
        "bench":   ota.run_bench(header, netlist, folder / "bench", "tt", VDD, DESIGN),
        "devices": second.operating_point(*arguments),
        "loop":    second.loop_figures(*arguments),
        "step":    second.step_figures(*arguments),
        "load_pf": sizes["load_pf"],
    }


def test_dc_gain_against_gm_times_output_resistance(runs):
    # cascodes carry gm + gmb; their body effect is about 2 dB here
    row = second.compare_db("a0_db", runs["bench"]["a0_db"], second.dc_gain_db(runs["devices"]),
                            second.GAIN_LIMIT_DB)
    print(row)
    assert row.met, row


def test_unity_gain_against_gm_over_output_capacitance(runs):
    # output's own capacitance from the operating point, the cdd, cgdol
    # and cjd of both cascode drains; the bench's UGF sits about 4 % low,
    # mostly the signal current that the folding node's gds keeps
    devices = runs["devices"]
    capacitance = runs["load_pf"] * 1e-12 + second.output_capacitance(devices)
    hand_mhz = second.unity_gain_hz(devices["input"]["gm"], capacitance) / 1e6
    row = second.compare_ratio("ugf_mhz", runs["bench"]["ugf_mhz"], hand_mhz, second.UGF_LIMIT)
    print(row, f"(C_out {capacitance * 1e12:.4f} pF)")
    assert row.met, row


def test_loop_copy_reproduces_the_bench_phase_margin(runs):
    # same load and method as the bench, beta measured on the replica
    # network; ties the stressed copy below to the bench's figure
    row = second.compare_deg("pm_deg", runs["bench"]["pm_deg"], runs["loop"]["bench_pm_deg"],
                             second.PM_COPY_LIMIT_DEG)
    print(row, f"(beta {runs['loop']['beta']:.4f})")
    assert row.met, row


def test_stressed_phase_margin_against_step_overshoot(runs):
    # Relation of a second-order loop, damping z = -ln(OS) / sqrt(pi^2 + ln^2 OS)
    # and PM = atan(2 z / sqrt(sqrt(1 + 4 z^4) - 2 z^2)). Stress by removing
    # the next-stage load, which moves the loop crossing near the folding
    # pole and the C1 feedthrough zero. Tolerance PM_STEP_LIMIT_DEG of
    # second.py, wide enough for what the relation leaves out and far
    # inside a factor of 2 in the copy's phase margin.
    step = runs["step"]
    from_step = second.phase_margin_from_overshoot(step["overshoot"])
    row = second.compare_deg("pm_deg, stressed copy", runs["loop"]["stress_pm_deg"], from_step,
                             second.PM_STEP_LIMIT_DEG)
    print(row, f"(overshoot {step['overshoot'] * 100:.3f} %)")
    assert row.met, row
    # stress must move the loop well off the bench point
    assert runs["loop"]["stress_pm_deg"] < runs["loop"]["bench_pm_deg"] - 10
