# ----------------------------------------------------------------------
# test_bench_cap.py  cap_array coupling bench and its figures
# ----------------------------------------------------------------------

import pytest

from arcsize.bench import cap
from arcsize.netlist import render
from conftest import DESIGN, NETLISTS, ROOT, corner_header, coupling_figures

# cap_cmim of the kit's capacitors_mod.lib, typical corner
AREA_FF_UM2      = 1.5
PERIMETER_FF_UM  = 0.04
HAND_TOLERANCE   = 0.005

# C1 and C2 of each side in fF, every other coupling zero
CAPACITORS = {("C1P", "SUMP"): 16.0, ("C2P", "SUMP"): 15.0, ("C1N", "SUMN"): 16.0, ("C2N", "SUMN"): 15.0}


def couplings(pairs=None, ground=None):
    between = dict(CAPACITORS)
    between.update(pairs or {})
    return coupling_figures(between, ground)


def figures(**changes):
    pairs = {}
    for name, value in changes.items():
        plate = name[:3].upper()
        pairs[(plate, "SUMP" if plate.endswith("P") else "SUMN")] = value
    return couplings(pairs)


# ==== post-processing ==================================================

def test_ideal_ratio_has_no_error():
    values = cap.summarise(figures(), 16, 15)
    assert values["ratio_error_pct"] == pytest.approx(0, abs=1e-12)
    assert values["cs_side_pf"] == pytest.approx(0.031)


@pytest.mark.parametrize("changes, worse", [
    ({"c2p_ff": 15.03, "c2n_ff": 15.015}, 0.2),
    ({"c2p_ff": 15.015, "c2n_ff": 15.03}, 0.2),
    ({"c1p_ff": 16.032, "c1n_ff": 15.992}, 100 * abs(16 / 16.032 - 1)),
    ({"c1p_ff": 15.992, "c1n_ff": 16.032}, 100 * abs(16 / 16.032 - 1)),
])
def test_ratio_error_is_the_worse_side(changes, worse):
    assert cap.summarise(figures(**changes), 16, 15)["ratio_error_pct"] == pytest.approx(worse)


@pytest.mark.parametrize("changes, smaller", [
    ({"c1p_ff": 15.0}, 0.030),
    ({"c1n_ff": 15.0}, 0.030),
    ({"c2p_ff": 17.0, "c2n_ff": 16.0}, 0.032),
    ({"c2p_ff": 16.0, "c2n_ff": 17.0}, 0.032),
])
def test_cs_side_is_the_smaller_side(changes, smaller):
    assert cap.summarise(figures(**changes), 16, 15)["cs_side_pf"] == pytest.approx(smaller)


@pytest.mark.parametrize("scale, past", [(1.000999, False), (1.001001, True)])
def test_ratio_error_just_inside_and_past_a_tenth_of_a_percent(scale, past):
    values = cap.summarise(figures(c2n_ff=15 * scale), 16, 15)
    assert (values["ratio_error_pct"] > 0.1) is past


def test_unit_counts_set_the_ideal_ratio():
    values = cap.summarise(figures(c2p_ff=14.0, c2n_ff=14.0), 16, 14)
    assert values["ratio_error_pct"] == pytest.approx(0, abs=1e-12)


# ==== parasitics by hand ===============================================

# SUMP: 10 fF to DUMMY, 4 fF to ground, 3 fF to SUMN counted twice = 20 fF
# SUMN: 10 fF to DUMMY, 1 fF to ground, 3 fF to SUMP counted twice = 17 fF
SUMMING = {("SUMP", "DUMMY"): 10.0, ("SUMN", "DUMMY"): 10.0, ("SUMP", "SUMN"): 3.0}


def test_summing_parasitic_by_hand():
    values = cap.summarise(couplings(SUMMING, {"SUMP": 4.0, "SUMN": 1.0}), 16, 15)
    assert values["sum_parasitic_p_ff"] == pytest.approx(20.0)
    assert values["sum_parasitic_n_ff"] == pytest.approx(17.0)


@pytest.mark.parametrize("ground, worse", [
    ({"SUMP": 4.0, "SUMN": 1.0}, 20.0),
    ({"SUMP": 1.0, "SUMN": 4.0}, 20.0),
])
def test_summing_parasitic_is_the_worse_side(ground, worse):
    assert cap.summarise(couplings(SUMMING, ground), 16, 15)["sum_parasitic_ff"] == pytest.approx(worse)


def test_own_capacitors_are_no_summing_parasitic():
    values = cap.summarise(couplings(), 16, 15)
    assert values["sum_parasitic_p_ff"] == pytest.approx(0, abs=1e-12)
    assert values["plate_parasitic_ff"] == pytest.approx(0, abs=1e-12)


# C1P: 50 fF to C2P, 10 fF to DUMMY, 14 fF to ground, 2 fF to C1N counted
# twice, and its own 16 fF to SUMP left out = 78 fF
PLATES = {("C1P", "C2P"): 50.0, ("C1P", "DUMMY"): 10.0, ("C1P", "C1N"): 2.0}


def test_plate_parasitic_by_hand():
    values = cap.summarise(couplings(PLATES, {"C1P": 14.0}), 16, 15)
    assert values["plate_c1p_ff"] == pytest.approx(78.0)
    # C2P: 50 fF to C1P only; C1N: 2 fF to C1P counted twice
    assert values["plate_c2p_ff"] == pytest.approx(50.0)
    assert values["plate_c1n_ff"] == pytest.approx(4.0)


@pytest.mark.parametrize("ground, worst", [
    ({"C1P": 14.0, "C2N": 90.0}, 90.0),
    ({"C1P": 90.0, "C2N": 14.0}, 90.0 + 64.0),
])
def test_plate_parasitic_is_the_worst_of_four(ground, worst):
    assert cap.summarise(couplings(PLATES, ground), 16, 15)["plate_parasitic_ff"] == pytest.approx(worst)


@pytest.mark.parametrize("skew, fails", [(0.9999, False), (1.0001, True)])
def test_couplings_must_agree_both_ways(skew, fails):
    raw = couplings(PLATES)
    # largest forward figure the tolerance allows against 50 fF back
    limit = (50.0 + cap.RECIPROCITY_FF) / (1 - cap.RECIPROCITY_REL)
    raw[cap.coupling("C1P", "C2P")] = limit * skew
    if fails:
        with pytest.raises(cap.BenchError, match="disagree"):
            cap.summarise(raw, 16, 15)
    else:
        cap.summarise(raw, 16, 15)


@pytest.mark.parametrize("name", [cap.coupling("C1P", "SUMP"), cap.coupling("SUMP", "SUMP"),
                                  cap.coupling("C2N", "DUMMY")])
def test_missing_figure_fails(name):
    values = figures()
    del values[name]
    with pytest.raises(cap.BenchError, match=f"{name} missing"):
        cap.summarise(values, 16, 15)


@pytest.mark.parametrize("value", [-16.0, float("inf"), "16", None])
def test_garbled_figure_fails(value):
    values = figures()
    values[cap.coupling("C1P", "SUMP")] = value
    with pytest.raises(cap.BenchError):
        cap.summarise(values, 16, 15)


def test_zero_capacitor_fails():
    with pytest.raises(cap.BenchError, match="capacitance"):
        cap.summarise(figures(c1p_ff=0.0), 16, 15)


def test_log_with_every_figure_reads():
    log = "\n".join(f"{name} = {value}" for name, value in figures().items())
    assert cap.read_log(log, 16, 15)["ratio_error_pct"] == pytest.approx(0, abs=1e-12)


def complete_log(last):
    lines = [f"{name} = {value}" for name, value in figures().items()][:-1]
    return "\n".join(lines + [last])


@pytest.mark.parametrize("log", [
    complete_log("c_c2n_dummy = garbled"),
    complete_log("c_c2n_dummy = nan"),
    complete_log(""),
    "Error: no such vector i(vkc1p_sump)",
    "",
])
def test_garbled_log_fails(log):
    with pytest.raises(cap.BenchError):
        cap.read_log(log, 16, 15)


# ==== netlist ports ====================================================

def test_ports_read_across_continuation_lines():
    text = ".SUBCKT cap_array SUMP SUMN C1P\n+ C2P C1N C2N DUMMY\n.ends\n"
    assert cap.subckt_ports(text) == ["SUMP", "SUMN", "C1P", "C2P", "C1N", "C2N", "DUMMY"]


@pytest.mark.parametrize("text, problem", [
    (".subckt cap_array SUMP SUMN C1P C2P C1N DUMMY\n.ends\n", "lacks the ports C2N"),
    (".subckt fc_ota VDD VSS\n.ends\n", "no .subckt cap_array"),
    ("", "no .subckt cap_array"),
])
def test_netlist_without_the_cell_or_a_port_fails(text, problem):
    with pytest.raises(cap.BenchError, match=problem):
        cap.subckt_ports(text)


# ==== simulation =======================================================

def hand_count_ff(units, width, length):
    return units * (AREA_FF_UM2 * width * length + PERIMETER_FF_UM * 2 * (width + length))


def test_schematic_matches_the_hand_count(tmp_path):
    sizes = render.load_sizes(DESIGN)["cap_array"]
    values = cap.measure(corner_header(tmp_path), NETLISTS / "cap_array.spice", tmp_path / "run", "", DESIGN)
    width, length = sizes["unit_w"], sizes["unit_l"]
    expected = {
        "c1p_ff": hand_count_ff(sizes["c1_units"], width, length),
        "c2p_ff": hand_count_ff(sizes["c2_units"], width, length),
        "c1n_ff": hand_count_ff(sizes["c1_units"], width, length),
        "c2n_ff": hand_count_ff(sizes["c2_units"], width, length),
    }
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, rel=HAND_TOLERANCE), name


def test_parasitics_of_a_hand_netlist(tmp_path):
    # hand sums in the case file's header
    netlist = ROOT / "tests" / "cases" / "cap_array_parasitic.spice"
    values = cap.measure(corner_header(tmp_path), netlist, tmp_path / "run", "", DESIGN)
    expected = {"sum_parasitic_p_ff": 20.0, "sum_parasitic_n_ff": 19.0, "plate_c1p_ff": 78.0,
                "plate_c2p_ff": 58.0, "plate_c1n_ff": 10.0, "plate_c2n_ff": 9.0}
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, rel=1e-3), name
    assert values["sum_parasitic_ff"] == pytest.approx(20.0, rel=1e-3)
    assert values["plate_parasitic_ff"] == pytest.approx(78.0, rel=1e-3)
    # wiring beside C1P adds nothing to C1 itself
    assert values["c1p_ff"] == pytest.approx(hand_count_ff(16, 5.6, 5.6), rel=HAND_TOLERANCE)


def test_command_fails_on_a_broken_netlist(tmp_path):
    netlist = tmp_path / "broken.spice"
    netlist.write_text(".subckt cap_array SUMP SUMN C1P C2P C1N C2N DUMMY\n"
                       "X1 SUMP C1P no_such_model w=5.6u l=5.6u\n.ends cap_array\n")
    status = cap.main(["--header", str(corner_header(tmp_path)), "--netlist", str(netlist),
                       "--dir", str(tmp_path / "run"), "--design", str(DESIGN)])
    assert status != 0


def test_command_fails_without_inputs(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert cap.main(["--dir", str(tmp_path), "--design", str(DESIGN)]) != 0
    assert cap.main(["--header", str(tmp_path / "none.lib"), "--netlist", str(tmp_path / "none.spice"),
                     "--dir", str(tmp_path), "--design", str(DESIGN)]) != 0
