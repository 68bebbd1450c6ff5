# ----------------------------------------------------------------------
# test_bench_cap.py  cap_array coupling bench and its figures
# ----------------------------------------------------------------------

import pytest

from arcsize.bench import cap
from arcsize.netlist import render
from conftest import ROOT, corner_header

# cap_cmim of the kit's capacitors_mod.lib, typical corner
AREA_FF_UM2      = 1.5
PERIMETER_FF_UM  = 0.04
HAND_TOLERANCE   = 0.005

IDEAL = {"c1p_ff": 16.0, "c2p_ff": 15.0, "c1n_ff": 16.0, "c2n_ff": 15.0}


def figures(**changes):
    values = dict(IDEAL)
    values.update(changes)
    return values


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


@pytest.mark.parametrize("name", cap.FIGURES)
def test_missing_figure_fails(name):
    values = figures()
    del values[name]
    with pytest.raises(cap.BenchError, match=f"{name} missing"):
        cap.summarise(values, 16, 15)


@pytest.mark.parametrize("value", [0.0, -16.0, float("inf"), "16", None])
def test_garbled_figure_fails(value):
    with pytest.raises(cap.BenchError):
        cap.summarise(figures(c1p_ff=value), 16, 15)


def test_log_with_every_figure_reads():
    log = "\n".join(f"{name} = {value}" for name, value in IDEAL.items())
    assert cap.read_log(log, 16, 15)["ratio_error_pct"] == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("log", [
    "c1p_ff = 16\nc2p_ff = 15\nc1n_ff = 16\nc2n_ff = garbled",
    "c1p_ff = 16\nc2p_ff = 15\nc1n_ff = 16\nc2n_ff = nan",
    "c1p_ff = 16\nc2p_ff = 15\nc1n_ff = 16",
    "Error: no such vector i(vc1p_sump)",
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
    sizes = render.load_sizes()["cap_array"]
    values = cap.measure(corner_header(tmp_path), ROOT / "netlists" / "cap_array.spice", tmp_path / "run")
    width, length = sizes["unit_w"], sizes["unit_l"]
    expected = {
        "c1p_ff": hand_count_ff(sizes["c1_units"], width, length),
        "c2p_ff": hand_count_ff(sizes["c2_units"], width, length),
        "c1n_ff": hand_count_ff(sizes["c1_units"], width, length),
        "c2n_ff": hand_count_ff(sizes["c2_units"], width, length),
    }
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, rel=HAND_TOLERANCE), name


def test_command_fails_on_a_broken_netlist(tmp_path):
    netlist = tmp_path / "broken.spice"
    netlist.write_text(".subckt cap_array SUMP SUMN C1P C2P C1N C2N DUMMY\n"
                       "X1 SUMP C1P no_such_model w=5.6u l=5.6u\n.ends cap_array\n")
    status = cap.main(["--header", str(corner_header(tmp_path)), "--netlist", str(netlist),
                       "--dir", str(tmp_path / "run")])
    assert status != 0


def test_command_fails_without_inputs(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert cap.main(["--dir", str(tmp_path)]) != 0
    assert cap.main(["--header", str(tmp_path / "none.lib"), "--netlist", str(tmp_path / "none.spice"),
                     "--dir", str(tmp_path)]) != 0
