# ----------------------------------------------------------------------
# test_stage_schematic.py  stage schematic: settled start, second figures
# ----------------------------------------------------------------------

import json
import shutil

import pytest

from arcsize.bench import common, loop, settle, stage, supply
from arcsize.netlist import render
from arcsize.sim import ngspice
from arcsize.sizing import cmfb, settling
from arcsize.sizing import stage as stage_sizing
from conftest import DESIGN, NETLISTS, ROOT, corner_header

SUPPLY_REL  = 0.10            # bench against the branch sum of design.json
SETTLE_REL  = 0.05            # bench against the sizing core's step at the bench's own swing
EDGE_RATIO  = (0.75, 1.05)    # bench edge voltage over the core's, same sign
# settle bench corners: process, capacitors, temperature, supply
SETTLE_CORNERS = {"tt": ("tt", "typ", 27, 3.3), "ss_hot_low": ("ss", "wcs", 85, 3.0)}


@pytest.fixture(scope="module")
def sizes():
    return render.load_sizes(DESIGN)


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stage")
    path = folder / "cells.spice"
    path.write_text("".join((NETLISTS / f"{cell}.spice").read_text() for cell in render.CELLS))
    return path


@pytest.fixture(scope="module")
def header(tmp_path_factory):
    return corner_header(tmp_path_factory.mktemp("header"))


def settle_program(sizes):
    return settle.program(sizes, 3.3)


# ==== settled start (review finding R4) ================================

# The same bench started right passes its check in
# test_settling_against_the_sizing_core below, which runs it whole.

def started(sizes, header, netlist, plan, name, common_v, control_v):
    """Deck of plan with the outputs, the CMFB node and HOLD started elsewhere."""
    text = stage.deck(header, netlist, plan, sizes, name)
    vcm = sizes["fc_ota"]["vcm_v"]
    typical = sizes["operating_point"]["vgs_vbn"]
    starts = {f"v(xdut.cmfb)={typical} v(xdut.xcmfb.hold)={typical}":
              f"v(xdut.cmfb)={control_v} v(xdut.xcmfb.hold)={control_v}",
              f"v(voutp)={vcm} v(voutn)={vcm}": f"v(voutp)={common_v} v(voutn)={common_v}"}
    for right, wrong in starts.items():
        assert right in text
        text = text.replace(right, wrong)
    return text


def test_stage_started_from_a_wrong_common_mode_fails(needs_ngspice, sizes, netlist, header, tmp_path):
    # outputs at the rail, the CMFB node and HOLD at ground, 2.8 V of
    # stored error, and six warm-up cycles where the count asks for more
    plan = settle_program(sizes)
    assert len(plan.warmup) > 6
    plan = stage.Program(plan.clock, plan.warmup[:6], plan.measured[:1], plan.vcm, plan.vdd,
                         plan.converter)
    text = started(sizes, header, netlist, plan, "wrong", 3.3, 0)
    ngspice.run(text, tmp_path, "wrong", "tt", expect=("points",))
    wave = stage.read_wave(tmp_path / stage.WAVE, plan.stop_ns)
    with pytest.raises(common.BenchError, match="settled start"):
        stage.check_start(wave, plan)


def test_stage_started_at_the_start_bound_settles(needs_ngspice, sizes, netlist, header, tmp_path):
    # the warm-up count's own start bound, in the output common mode
    plan = settle_program(sizes)
    plan = stage.Program(plan.clock, plan.warmup, plan.measured[:1], plan.vcm, plan.vdd,
                         plan.converter)
    common_v = sizes["fc_ota"]["vcm_v"] + cmfb.START_BOUND_V
    text = started(sizes, header, netlist, plan, "bound", common_v,
                   sizes["operating_point"]["vgs_vbn"])
    ngspice.run(text, tmp_path, "bound", "tt", expect=("points",))
    wave = stage.read_wave(tmp_path / stage.WAVE, plan.stop_ns)
    figures = stage.check_start(wave, plan)
    assert abs(figures["start_common_mv"]) <= stage.COMMON_LIMIT_V * 1e3


def test_warmup_at_mid_scale_meets_the_common_mode_rule(needs_ngspice, sizes, netlist, header,
                                                         tmp_path):
    array = sizes["cap_array"]
    level = loop.input_for(0.0, array["c1_units"], array["c2_units"],
                           common.converter(sizes).vref_v)
    plan = stage.design_program(sizes, stage.warmup(sizes, level, 0), [stage.Conversion(level, 0)],
                                3.3)
    stage.run(header, netlist, tmp_path, plan, "middle", "tt", sizes)


# ==== bench runs ========================================================

def counted_run(run_bench, header, netlist, folder, corner="tt", vdd=3.3):
    """Figures of one bench at a corner and the ngspice processes it started."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not on PATH: the simulation tests cannot run")
    started = []
    launch = ngspice.subprocess.run

    def counted(command, *arguments, **options):
        if command and command[0] == "ngspice":
            started.append(options.get("cwd"))
        return launch(command, *arguments, **options)
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(ngspice.subprocess, "run", counted)
        figures = run_bench(header, netlist, folder, corner, vdd, DESIGN)
    return figures, started


@pytest.fixture(scope="module")
def supply_run(header, netlist, tmp_path_factory):
    return counted_run(supply.run_bench, header, netlist, tmp_path_factory.mktemp("supply"))


@pytest.fixture(scope="module")
def loop_run(header, netlist, tmp_path_factory):
    return counted_run(loop.run_bench, header, netlist, tmp_path_factory.mktemp("loop"))


# ==== second figures ===================================================

def test_supply_against_the_branch_currents(sizes, supply_run):
    figures, launches = supply_run
    branches = sizes["supply"]
    assert figures["idd_ma"] * 1e3 == pytest.approx(branches["total_ua"], rel=SUPPLY_REL)
    # every conversion of the corner in one process, review finding R6
    assert len(launches) == 1


@pytest.fixture(scope="module")
def settle_runs(sizes, netlist, tmp_path_factory):
    """Settle bench at each corner, its figures, edge voltages and ngspice count."""
    runs = {}
    for name, (process, cap, temp, vdd) in SETTLE_CORNERS.items():
        folder = tmp_path_factory.mktemp(f"settle_{name}")
        header = corner_header(folder, process, cap, temp)
        figures, started = counted_run(settle.run_bench, header, netlist, folder / "run", name, vdd)
        edges = settle.edge_outputs(folder / "run", sizes, vdd)
        runs[name] = (figures, edges, len(started))
    return runs


def core_step(design, corner, edge_v, input_v):
    """The sizing core's step time at the bench's edge, for the schematic the bench holds."""
    network, amplifier = stage_sizing.drawn_step(
        design, corner, design["residue_stage"]["next_load_ff"] * 1e-15)
    step = settling.Step(edge_v, input_v, input_v)
    # the bench's band is differential, as the core's
    return settling.step_time(network, amplifier, step, common.converter(design).band_v)


@pytest.mark.parametrize("corner", list(SETTLE_CORNERS))
def test_settling_against_the_sizing_core(settle_runs, corner):
    figures, edges, launched = settle_runs[corner]
    # every conversion of the corner in one process, review finding R6
    assert launched == 1
    # started right, the settled start holds
    assert abs(figures["start_common_mv"]) <= 1.0
    design = json.loads(DESIGN.read_text())
    for name, input_v, _ in settle.steps(common.converter(design)):
        predicted = core_step(design, corner, edges[name], input_v).total_s * 1e9
        measured = figures[f"settle_{name}_ns"]
        # table of the Sizing core datasheet, shown with pytest -s
        print(f"\n{corner:10s} {name}  edge {edges[name]:+.4f} V  core {predicted:.2f} ns"
              f"  bench {measured:.2f} ns  {(predicted / measured - 1) * 100:+.2f} %")
        assert predicted == pytest.approx(measured, rel=SETTLE_REL)


@pytest.mark.parametrize("corner", list(SETTLE_CORNERS))
def test_edge_voltage_against_the_sizing_core(settle_runs, corner):
    _, edges, _ = settle_runs[corner]
    design = json.loads(DESIGN.read_text())
    predicted = design["predictions"][corner]["edge_v"]
    # the core's edge is that of the rising step; the falling one mirrors it
    for name, input_v, _ in settle.steps(common.converter(design)):
        ratio = edges[name] / (predicted if input_v > 0 else -predicted)
        print(f"\n{corner:10s} {name}  edge {edges[name]:+.4f} V against {predicted:+.4f} V,"
              f" ratio {ratio:.3f}")
        assert EDGE_RATIO[0] <= ratio <= EDGE_RATIO[1]


def test_loop_holds_carry_no_current_in_the_warm_up(loop_run):
    # chokes opened through HOLD_OPEN_OHM: volts over it, not the 1.9 uA
    # a choke held from the operating point on a faster design
    figures, _ = loop_run
    assert 0 <= figures["hold_current_pa"] <= 3.6 / stage.HOLD_OPEN_OHM * 1e12 * 1.01


# ==== largest amplify swing ============================================

def test_settle_steps_hold_the_largest_swing(settle_runs, supply_run, loop_run):
    settled = settle_runs["tt"][0]["swing_v"]
    swings = {"supply": supply_run[0]["swing_v"], "loop": loop_run[0]["swing_v"]}
    largest = max(swings, key=swings.get)
    assert settled >= swings[largest], (
        f"settle swing {settled:.4f} V below {largest} {swings[largest]:.4f} V")
