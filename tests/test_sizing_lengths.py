# ----------------------------------------------------------------------
# test_sizing_lengths.py  lengths from the loop-gain need, infeasible points
# ----------------------------------------------------------------------

import copy
import json
import math

import pytest

from arcsize import spec as specification
from arcsize.sizing import feedback, gmid, ota, stage
from conftest import DESIGN, ROOT, stage_spec_file

STAGE1 = ROOT / "specs" / "stage1.yaml"
SLOW   = ROOT / "specs" / "stage_slow.yaml"
SUBSET = ROOT / "tests" / "cases" / "sg13_hv_tt_subset.csv"

# the slow converter's sizing here tries two inputs, to keep the run short
SLOW_GM_ID = (17.0, 18.0)


@pytest.fixture(scope="module")
def stage1():
    return specification.load(STAGE1)


@pytest.fixture(scope="module")
def design():
    if not DESIGN.is_file():
        pytest.fail(f"{DESIGN} missing: `make size` writes it before the tests")
    return json.loads(DESIGN.read_text())


def gate_figures(spec, ohm=2000.0, closed=10e-15, opened=3.3e-15):
    names = ota.corners(spec)
    return {"unit_ohm": {name: ohm for name in names},
            "closed_f": {name: closed for name in names},
            "open_f":   {name: opened for name in names}}


# ==== lengths from the loop-gain need ==================================

@pytest.fixture(scope="module")
def slow(tmp_path_factory):
    """stage_slow sized at two inputs with its simulated unit gate, no trim."""
    spec = specification.load(SLOW)
    switches = stage.switch_figures(spec, tmp_path_factory.mktemp("slow_switches"))
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(stage, "GM_ID_INPUT", SLOW_GM_ID)
        return spec, stage.size(spec, switches)


def test_stage1_keeps_the_floor_lengths(design):
    lengths = design["lengths"]
    assert lengths["floor_um"] == ota.floor_lengths()
    assert lengths["chosen_um"] == lengths["floor_um"] and lengths["steps"] == []
    for role, length in ota.floor_lengths().items():
        assert design["fc_ota"]["devices"][role]["l"] == length


def test_slow_converter_sizes_longer_gain_devices_than_stage1(slow, design):
    spec, sized = slow
    devices, floor = sized["fc_ota"]["devices"], ota.floor_lengths()
    # never below the floor, and longer than stage1 where A0 is set
    for role, length in floor.items():
        assert devices[role]["l"] >= length
    longer = [role for role in ota.LENGTH_ROLES
              if devices[role]["l"] > design["fc_ota"]["devices"][role]["l"]]
    assert longer
    # the tail sets no differential gain and keeps its length
    assert devices["tail"]["l"] == floor["tail"]
    # the recorded search ends at the drawn lengths, one table step a time
    lengths = sized["lengths"]
    assert lengths["chosen_um"] == {role: devices[role]["l"] for role in floor}
    assert {step["role"] for step in lengths["steps"]} == set(longer)
    for step in lengths["steps"]:
        kind = ota.ROLES[step["role"]][0]
        axis = [float(value) for value in ota.Tables().get(kind, ota.corners(spec)["tt"]).lengths]
        assert axis.index(step["to_um"]) == axis.index(step["from_um"]) + 1
    gains = [step["loop_gain_db"] for step in lengths["steps"]]
    assert gains == sorted(gains)


def test_slow_converter_meets_its_loop_gain_need_with_the_margin(slow):
    spec, sized = slow
    target = stage.loop_gain_need_db(spec) + stage.A0_MARGIN_DB
    assert target == pytest.approx(80.0, abs=0.05)
    assert sized["lengths"]["target_db"] == pytest.approx(target)
    predictions = sized["predictions"]
    assert min(p["loop_gain_db"] for p in predictions.values()) >= target
    # headroom, phase margin and settling still hold
    assert min(p["pm_deg"] for p in predictions.values()) >= stage.PM_LEAST_DEG
    for name, value in sized["checks"].items():
        if name.startswith(("top_margin", "bottom_margin")):
            assert value >= ota.CASCODE_MARGIN_V - ota.ROUNDING_V
    aim = sized["budgets"]["settling_aim_ns"]
    for name in stage.SETTLING_CORNERS:
        assert predictions[name]["settle_s"] * 1e9 <= aim


class Axis:
    """Stand-in tables that give the kit's length axes only."""

    def get(self, kind, corner):
        return type("Table", (), {"lengths": gmid.GRID.lengths(kind)})()


def fake_size(monkeypatch, refuse=()):
    """ota.size that returns the lengths it was given; refuse lists failing (role, L)."""
    def size(spec, tables, i_side_a, gm_id_in, exact=False, lengths=None):
        for role, length in refuse:
            if lengths[role] == length:
                raise ota.SizingError(f"top_margin_ss_hot_low: 0.2 V with {role} at {length} um")
        return dict(lengths)
    monkeypatch.setattr(ota, "size", size)


def by_gain(gains, pm=80.0):
    """Judge whose loop gain adds a dB figure for each um a role has over its floor."""
    floor = ota.floor_lengths()

    def judge(lengths):
        return 60.0 + sum(gains.get(role, 0.0) * (lengths[role] - floor[role]) for role in floor), pm
    return judge


def test_length_step_takes_the_role_that_raises_the_loop_gain_most(monkeypatch, stage1):
    fake_size(monkeypatch)
    judge = by_gain({"ncascode": 4.0, "sink": 0.5, "source": 2.0})
    lengths, steps = ota.lengthen(stage1, Axis(), 100e-6, 15.0, ota.floor_lengths(), judge, 63.0, 65.0)
    # ncascode 1.0 to 1.5 gives 2 dB against 1 dB of sink or source, then 1.5 to 2.0 another 2 dB
    assert [(step["role"], step["from_um"], step["to_um"]) for step in steps] == [
        ("ncascode", 1.0, 1.5), ("ncascode", 1.5, 2.0)]
    assert steps[-1]["loop_gain_db"] == pytest.approx(64.0)
    assert lengths == dict(ota.floor_lengths(), ncascode=2.0)


def test_length_search_met_at_the_floor_takes_no_step(monkeypatch, stage1):
    fake_size(monkeypatch)
    lengths, steps = ota.lengthen(stage1, Axis(), 100e-6, 15.0, ota.floor_lengths(),
                                  by_gain({"sink": 1.0}), 60.0, 65.0, least_steps=0)
    assert steps == [] and lengths == ota.floor_lengths()


def test_length_search_takes_a_step_where_the_drawn_design_fell_short(monkeypatch, stage1):
    # met at this iterate, yet called because the drawn design missed: one step at least
    fake_size(monkeypatch)
    lengths, steps = ota.lengthen(stage1, Axis(), 100e-6, 15.0, ota.floor_lengths(),
                                  by_gain({"sink": 1.0}), 60.0, 65.0)
    assert [step["role"] for step in steps] == ["sink"] and lengths["sink"] == 5.0


def test_length_step_that_fails_headroom_is_passed_over(monkeypatch, stage1):
    fake_size(monkeypatch, refuse=[("ncascode", 1.5)])
    judge = by_gain({"ncascode": 4.0, "source": 2.0})
    lengths, steps = ota.lengthen(stage1, Axis(), 100e-6, 15.0, ota.floor_lengths(), judge, 60.5, 65.0)
    assert [step["role"] for step in steps] == ["source"]
    assert lengths["ncascode"] == 1.0


def test_length_step_under_the_phase_margin_is_passed_over(monkeypatch, stage1):
    fake_size(monkeypatch)

    def judge(lengths):
        gain, _ = by_gain({"pcascode": 4.0, "sink": 1.0})(lengths)
        return gain, 60.0 if lengths["pcascode"] > 1.0 else 80.0
    lengths, steps = ota.lengthen(stage1, Axis(), 100e-6, 15.0, ota.floor_lengths(), judge, 61.0, 65.0)
    assert [step["role"] for step in steps] == ["sink"] and lengths["pcascode"] == 1.0


def test_length_search_that_runs_out_names_the_best_gain_and_lengths(monkeypatch, stage1):
    fake_size(monkeypatch)
    with pytest.raises(ota.SizingError) as caught:
        ota.lengthen(stage1, Axis(), 100e-6, 15.0, ota.floor_lengths(),
                     by_gain({"sink": 1.0}), 70.0, 65.0)
    text = str(caught.value)
    # sink 3.0 to 5.0 gives 2 dB, then the tables end
    assert "best 62.00 dB against 70.00 dB" in text
    assert "sink 5 um" in text and "input 0.6" in text
    assert "sink at the tables' longest L" in text


def test_floor_lengths_are_the_roles(stage1):
    assert ota.floor_lengths() == {role: value[1] for role, value in ota.ROLES.items()}
    # lengths given for some roles leave the others at the floor
    design = ota.size(stage1, ota.Tables(), 100e-6, 15.0, lengths={"ncascode": 1.5})
    assert design.devices["ncascode"]["l"] == 1.5
    assert design.devices["sink"]["l"] == ota.ROLES["sink"][1]


# ==== trim readings ====================================================

I_SIDE = 100e-6
SUPPLY = 3.3


def reading(reference=50e-6, control=50e-6, offset=0.0, vbn=0.9):
    return {"sink_reference_a": reference, "sink_control_a": control,
            "cmfb_offset_v": offset, "vbn_v": vbn}


@pytest.mark.parametrize("figures", [
    reading(),
    reading(reference=1e-12),                                  # just conducting
    reading(control=I_SIDE),                                   # the whole branch
    reading(offset=SUPPLY - 0.9),                              # gate at the top rail
    reading(offset=-0.9),                                      # gate at the bottom rail
])
def test_just_physical_trim_reading_passes(figures):
    assert ota.trim_reading(figures, I_SIDE, SUPPLY) is None


@pytest.mark.parametrize("figures, words", [
    (reading(reference=0.0),                       ("reference", "not above")),
    (reading(control=-5e-6),                       ("control", "not above")),
    (reading(control=I_SIDE * 1.0001),             ("control", "above its branch")),
    (reading(offset=SUPPLY - 0.9 + 1e-3),          ("CMFB half", "outside")),
    (reading(offset=-0.9 - 1e-3),                  ("CMFB half", "outside")),
    (reading(control=math.nan),                    ("control",)),
    # the point of the issue: a CMFB half 164 V above VBN
    (reading(reference=79e-6, control=5.6e-6, offset=164.0), ("CMFB half", "164")),
])
def test_trim_reading_just_past_each_limit_is_non_physical(figures, words):
    fault = ota.trim_reading(figures, I_SIDE, SUPPLY)
    assert fault is not None
    for word in words:
        assert word in fault


@pytest.fixture(scope="module")
def trim_design(stage1):
    return ota.size(stage1, ota.Tables(), I_SIDE, 15.0)


def fake_trim_runs(monkeypatch, answers):
    """ngspice.run of the trim deck answering answers(call index, end)."""
    from arcsize.sim import ngspice
    calls = []

    def run(deck, folder, name, corner="", expect=()):
        assert set(expect) == set(ota.TRIM_FIGURES)
        end = "hot" if str(folder).endswith("_hot") else "cold"
        calls.append(end)
        return answers(len(calls) - 1, end)
    monkeypatch.setattr(ngspice, "run", run)
    return calls


def test_trim_rejects_a_non_physical_point_naming_it(monkeypatch, tmp_path, stage1, trim_design):
    design = copy.deepcopy(trim_design)
    fake_trim_runs(monkeypatch, lambda index, end: reading(79e-6, 5.6e-6, 164.0))
    with pytest.raises(ota.SizingError) as caught:
        ota.trim_reference(stage1, design, tmp_path)
    text = str(caught.value)
    assert "non-physical" in text and "164" in text and "5.6 uA" in text
    assert f"{design.devices['bias_nmirror']['w']:g} um" in text


def test_trim_accepts_a_just_physical_point(monkeypatch, tmp_path, stage1, trim_design):
    design = copy.deepcopy(trim_design)
    # control at the whole branch, offsets centred: one pass
    fake_trim_runs(monkeypatch, lambda index, end: reading(
        1e-9, I_SIDE, 1e-3 if end == "hot" else -1e-3))
    ota.trim_reference(stage1, design, tmp_path)
    assert design.checks["trim_passes"] == 1


@pytest.fixture(scope="module")
def solved(stage1):
    """Fixed points of stage1 at two inputs, with a stand-in unit gate."""
    results = {}
    for gm_id in (15.0, 16.0):
        candidate = stage.Candidate(stage1, ota.Tables(), 16, 15, gm_id, gate_figures(stage1))
        results[gm_id] = (candidate.solve(), candidate.iterations)
    return results


def reuse(monkeypatch, solved):
    monkeypatch.setattr(stage, "GM_ID_INPUT", tuple(solved))

    def solve(self, start=None):
        state, self.iterations = solved[self.gm_id_in]
        return dict(state)
    monkeypatch.setattr(stage.Candidate, "solve", solve)


def test_failed_trim_goes_on_to_the_next_candidate(monkeypatch, tmp_path, stage1, solved):
    reuse(monkeypatch, solved)
    first = stage.size(stage1, gate_figures(stage1))["gm_id_input"]
    other = next(gm_id for gm_id in solved if gm_id != first)
    # the first trimmed design is non-physical, the next one balanced
    calls = fake_trim_runs(monkeypatch, lambda index, end: (
        reading(79e-6, 5.6e-6, 164.0) if index == 0 else
        reading(50e-6, 50e-6, 1e-3 if end == "hot" else -1e-3)))
    sized = stage.size(stage1, gate_figures(stage1), trim_folder=tmp_path)
    assert sized["gm_id_input"] == other
    refusal = sized["refused"][f"{first:g}"]
    assert refusal.startswith("trim: ") and "non-physical" in refusal and "164" in refusal
    assert f"{first:g}" not in sized["candidates"] and f"{other:g}" in sized["candidates"]
    assert sized["checks"]["trim_passes"] == 1 and len(calls) == 3


def test_no_trim_that_passes_fails_with_every_refusal(monkeypatch, tmp_path, stage1, solved):
    reuse(monkeypatch, solved)
    fake_trim_runs(monkeypatch, lambda index, end: reading(-1e-6, 50e-6, 0.0))
    with pytest.raises(stage.StageError) as caught:
        stage.size(stage1, gate_figures(stage1), trim_folder=tmp_path)
    text = str(caught.value)
    assert "no input gm/Id gives a design" in text
    assert text.count("trim: ") == 2 and "gm/Id 15:" in text and "gm/Id 16:" in text


# ==== width search =====================================================

class One:
    """Stand-in tables that give one table at every corner."""

    def __init__(self, table):
        self.table = table

    def get(self, kind, corner):
        return self.table


@pytest.fixture(scope="module")
def subset_nmos():
    return gmid.DeviceTable.from_file(SUBSET, "nmos")


def top_density(table, length=1.0, vds=1.1, vsb=0.0):
    return math.exp(float(table.curve("id_w", length, vds, vsb).max()))


def test_width_search_past_an_infeasible_first_midpoint(subset_nmos):
    tables, top = One(subset_nmos), top_density(subset_nmos)
    low, high = ota.WIDTH_RANGE_UM
    middle = math.sqrt(low * high)
    # twice the top density at the first midpoint, inside the table at the top of the range
    current = 2 * top * middle
    place, *_ = ota.density_place(subset_nmos, 1.0, current / middle, 1.1, 0.0)
    assert place == ota.ABOVE
    width = ota.width_for_vdsat(tables, "nmos", 1.0, current, 1.1, 0.0, ["tt"], target=3.3)
    # the least width on the table: its density just under the top
    assert width == pytest.approx(current / top, rel=1e-4)
    assert ota.density_place(subset_nmos, 1.0, current / width, 1.1, 0.0)[0] == ota.WITHIN


def test_width_search_with_a_vdsat_target_keeps_the_least_width(subset_nmos):
    tables = One(subset_nmos)
    width = ota.width_for_vdsat(tables, "nmos", 1.0, 100e-6, 1.1, 0.0, ["tt"], target=0.25)
    assert ota.worst_vdsat(tables, "nmos", 1.0, 100e-6 / width, ["tt"], 1.1, 0.0) <= 0.25
    assert ota.worst_vdsat(tables, "nmos", 1.0, 100e-6 / (0.999 * width), ["tt"], 1.1, 0.0) > 0.25


@pytest.mark.parametrize("current, target, reason", [
    (1.0, 3.3, "top"),             # past the top of the table at every width
    (100e-6, 0.01, "V at 2000 um"),  # Vdsat above the target at every width
])
def test_width_search_without_a_feasible_width_names_the_range(subset_nmos, current, target, reason):
    low, high = ota.WIDTH_RANGE_UM
    with pytest.raises(ota.SizingError) as caught:
        ota.width_for_vdsat(One(subset_nmos), "nmos", 1.0, current, 1.1, 0.0, ["tt"], target=target)
    text = str(caught.value)
    assert f"from {low:g} to {high:g} um" in text and "cannot reach Vdsat" in text and reason in text


def test_width_search_off_the_table_names_the_range(subset_nmos):
    with pytest.raises(ota.SizingError) as caught:
        ota.width_for_vdsat(One(subset_nmos), "nmos", 7.0, 100e-6, 1.1, 0.0, ["tt"])
    assert "from 0.5 to 2000 um" in str(caught.value) and "L 7 outside the table" in str(caught.value)


@pytest.mark.parametrize("density, place", [
    (1e-5, ota.WITHIN), (1.0, ota.ABOVE), (1e-30, ota.BELOW), (0.0, ota.BELOW)])
def test_density_place_without_raising(subset_nmos, density, place):
    assert ota.density_place(subset_nmos, 1.0, density, 1.1, 0.4)[0] == place


# ==== start of the iteration ===========================================

def candidate_of(tmp_path, **changes):
    spec = specification.load(stage_spec_file(tmp_path, **changes))
    c1, c2 = feedback.counts(spec.target_gain, (spec.gain_min, spec.gain_max))
    return stage.Candidate(spec, ota.Tables(), c1, c2, 15.0, gate_figures(spec))


def test_start_moves_with_the_noise_budget(tmp_path):
    wide = candidate_of(tmp_path, noise_budget_vrms=120e-6).start()
    narrow = candidate_of(tmp_path, noise_budget_vrms=60e-6).start()
    # half the budget: four times Cs and Cin, a quarter of the amplify power
    assert narrow["cs_f"] == pytest.approx(4 * wide["cs_f"], rel=1e-9)
    assert narrow["cin_f"] == pytest.approx(4 * wide["cin_f"], rel=1e-9)
    assert narrow["amp_v2"] == pytest.approx(wide["amp_v2"] / 4, rel=1e-9)
    # four times the load asks four times the current
    assert narrow["i_side_a"] == pytest.approx(4 * wide["i_side_a"], rel=1e-9)


def test_start_shares_the_noise_aim(tmp_path):
    candidate = candidate_of(tmp_path)
    start, spec = candidate.start(), candidate.spec
    aim = (stage.NOISE_AIM * spec.noise_budget_vrms) ** 2
    corner = candidate.corners[stage.NOISE_CORNER]
    amplify = start["amp_v2"] / spec.target_gain ** 2
    assert amplify == pytest.approx(stage.START_AMP_SHARE * aim, rel=1e-9)
    cp = start["cin_f"] + stage.WIRING_SHARE * start["cs_f"]
    from arcsize.sizing import noise
    sampled = noise.sampled_power(start["cs_f"], cp, corner.temperature_c)
    assert sampled + amplify == pytest.approx(aim, rel=1e-9)


def test_start_current_follows_the_settling_time(tmp_path):
    fast = candidate_of(tmp_path, settling_time_s=40e-9).start()
    slow = candidate_of(tmp_path, settling_time_s=80e-9).start()
    assert fast["i_side_a"] == pytest.approx(2 * slow["i_side_a"], rel=1e-9)
