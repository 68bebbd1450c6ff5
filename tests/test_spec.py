# ----------------------------------------------------------------------
# test_spec.py  stage specification reader and lock comparison
# ----------------------------------------------------------------------

import tomllib

import pydantic
import pytest
import yaml

from arcsize import spec
from conftest import REMOVE, ROOT, stage_spec_file

STAGE1  = ROOT / "specs" / "stage1.yaml"
CASES   = ROOT / "tests" / "cases"
LIMITS  = ROOT / "signoff" / "residue_stage.limits.toml"
CORNERS = ROOT / "signoff" / "residue_stage.corners-full.toml"
LOCK    = (LIMITS, CORNERS)

KEYS = (
    "name", "sample_rate_hz", "supply_v", "full_scale_vppd", "noise_budget_vrms",
    "settling_accuracy_pct", "settling_time_s", "target_gain", "gain_min", "gain_max",
    "temperature_min_c",
    "temperature_max_c", "supply_min_v", "supply_max_v",
)


def stage1_data():
    return yaml.safe_load(STAGE1.read_text())


spec_file = stage_spec_file


def refused(path, *words):
    with pytest.raises(spec.SpecError) as caught:
        spec.load(path)
    message = str(caught.value)
    for word in (str(path),) + words:
        assert word in message, message
    return message


# ==== committed specification ==========================================

def test_committed_spec_loads():
    stage = spec.load(STAGE1)
    assert stage.name                  == "stage1"
    assert stage.sample_rate_hz        == 5.0e6
    assert stage.supply_v              == 3.3
    assert stage.full_scale_vppd       == 2.0
    assert stage.noise_budget_vrms     == 120e-6
    assert stage.settling_accuracy_pct == 0.05
    assert stage.settling_time_s       == 80e-9
    assert stage.target_gain           == 1.94
    assert stage.temperature_min_c     == -40
    assert stage.temperature_max_c     == 85
    assert stage.supply_min_v          == 3.0
    assert stage.supply_max_v          == 3.6


def test_derived_figures():
    stage = spec.load(STAGE1)
    assert stage.half_period_s         == pytest.approx(100e-9)
    assert stage.vref_v                == pytest.approx(1.0)
    assert stage.settling_error_v      == pytest.approx(1.0e-3)
    assert stage.settling_error_side_v == pytest.approx(0.5e-3)


def test_model_holds_exactly_the_keys():
    assert tuple(spec.StageSpec.model_fields) == KEYS
    assert set(stage1_data()) == set(KEYS)


def test_spec_is_frozen():
    stage = spec.load(STAGE1)
    with pytest.raises(pydantic.ValidationError):
        stage.target_gain = 1.9


def test_message_names_file_key_and_value(tmp_path):
    path = spec_file(tmp_path, target_gain=2.0)
    with pytest.raises(spec.SpecError) as caught:
        spec.load(path)
    assert str(caught.value) == f"{path}: target_gain: must be below 2 (got 2.0)"


# ==== limits of single keys ============================================

@pytest.mark.parametrize("key, value, fails", [
    ("target_gain",           2.0,     True),
    ("target_gain",           1.9999,  False),
    ("target_gain",           1.0,     True),
    ("target_gain",           1.0001,  False),
    ("noise_budget_vrms",     0.0,     True),
    ("noise_budget_vrms",     -1e-6,   True),
    ("noise_budget_vrms",     1e-12,   False),
    ("settling_time_s",       0.0,     True),
    ("settling_time_s",       -80e-9,  True),
    ("settling_time_s",       1e-15,   False),
    ("sample_rate_hz",        0.0,     True),
    ("sample_rate_hz",        -5e6,    True),
    ("sample_rate_hz",        1.0,     False),
    ("settling_accuracy_pct", 0.0,     True),
    ("settling_accuracy_pct", -0.05,   True),
    ("settling_accuracy_pct", 1e-6,    False),
    ("full_scale_vppd",       0.0,     True),
    ("full_scale_vppd",       1e-6,    False),
])
def test_limit_of_key(tmp_path, key, value, fails):
    # a target near a bound takes a window around it, so only the bound judges
    window = ({"gain_min": 1.00005, "gain_max": 1.99995} if key == "target_gain" else {})
    path = spec_file(tmp_path, **{key: value}, **window)
    if fails:
        refused(path, f"{key}: must be")
    else:
        assert getattr(spec.load(path), key) == value


# ==== rules across keys ================================================

def test_full_scale_fits_the_lowest_supply(tmp_path):
    edge = 2 * stage1_data()["supply_min_v"]
    assert spec.load(spec_file(tmp_path, full_scale_vppd=edge)).vref_v == edge / 2
    assert spec.load(spec_file(tmp_path, full_scale_vppd=edge * (1 - 1e-6))).full_scale_vppd < edge
    refused(spec_file(tmp_path, full_scale_vppd=edge * (1 + 1e-6)), "full_scale_vppd:", "supply_min_v")


def test_full_scale_is_held_to_the_minimum_not_the_nominal_supply(tmp_path):
    data = stage1_data()
    lowest = data["supply_v"] - 0.2
    refused(spec_file(tmp_path, supply_min_v=lowest, full_scale_vppd=2 * data["supply_v"]),
            "full_scale_vppd:")


def test_settling_time_fits_the_half_period(tmp_path):
    half = 1 / (2 * stage1_data()["sample_rate_hz"])
    assert spec.load(spec_file(tmp_path, settling_time_s=half)).settling_time_s == half
    refused(spec_file(tmp_path, settling_time_s=half * (1 + 1e-6)), "settling_time_s:", "half period")


@pytest.mark.parametrize("low, high", [
    ("temperature_min_c", "temperature_max_c"),
    ("supply_min_v",      "supply_max_v"),
])
def test_minimum_above_maximum_fails(tmp_path, low, high):
    data = stage1_data()
    refused(spec_file(tmp_path, **{low: data[high] + 0.1}), f"{low}: must not be above {high}")


def test_minimum_equal_to_maximum_loads(tmp_path):
    data = stage1_data()
    path = spec_file(tmp_path, temperature_min_c=data["temperature_max_c"],
                     supply_min_v=data["supply_v"], supply_max_v=data["supply_v"])
    stage = spec.load(path)
    assert stage.temperature_min_c == stage.temperature_max_c
    assert stage.supply_min_v == stage.supply_max_v


@pytest.mark.parametrize("edge, step, fails", [
    ("supply_min_v", -0.01, True),
    ("supply_min_v",  0.0,  False),
    ("supply_max_v",  0.01, True),
    ("supply_max_v",  0.0,  False),
])
def test_nominal_supply_inside_its_range(tmp_path, edge, step, fails):
    path = spec_file(tmp_path, supply_v=stage1_data()[edge] + step)
    if fails:
        refused(path, "supply_v: must lie within")
    else:
        spec.load(path)


# ==== bad input ========================================================

@pytest.mark.parametrize("key", KEYS)
def test_missing_key_fails(tmp_path, key):
    refused(spec_file(tmp_path, **{key: REMOVE}), f"{key}: missing")


def test_unknown_key_fails(tmp_path):
    refused(spec_file(tmp_path, sample_rate_mhz=5.0), "sample_rate_mhz: unknown key")


def test_key_that_is_not_text_fails(tmp_path):
    path = tmp_path / "stage.yaml"
    path.write_text(STAGE1.read_text() + "1: 2\n")
    refused(path, "1: unknown key")


@pytest.mark.parametrize("key, value", [
    ("sample_rate_hz",    "5e6"),
    ("sample_rate_hz",    "5.0e6"),
    ("temperature_min_c", "-40"),
    ("target_gain",       True),
    ("supply_v",          False),
    ("noise_budget_vrms", None),
    ("supply_v",          [3.3]),
    ("target_gain",       float("nan")),
    ("supply_max_v",      float("inf")),
    ("name",              1),
    ("name",              True),
])
def test_wrong_type_fails(tmp_path, key, value):
    refused(spec_file(tmp_path, **{key: value}), f"{key}: must be")


def test_number_as_text_names_the_yaml_form(tmp_path):
    refused(spec_file(tmp_path, sample_rate_hz="5e6"), "sample_rate_hz:", "'5e6'", "5.0e+6")


@pytest.mark.parametrize("name", ["stage 1", "../stage1", "1stage", "", "stage-1", "st\u00e4ge"])
def test_name_must_be_a_plain_identifier(tmp_path, name):
    refused(spec_file(tmp_path, name=name), "name: must be a plain identifier")


def test_every_bad_key_is_named(tmp_path):
    message = refused(spec_file(tmp_path, target_gain=2.0, noise_budget_vrms=0.0))
    assert "target_gain:" in message and "noise_budget_vrms:" in message


@pytest.mark.parametrize("case, words", [
    ("spec_empty.yaml",         ("empty",)),
    ("spec_list.yaml",          ("mapping",)),
    ("spec_garbled.yaml",       ("not readable YAML",)),
    ("spec_duplicate_key.yaml", ("target_gain", "twice")),
    ("spec_text_number.yaml",   ("sample_rate_hz:", "5.0e+6")),
])
def test_bad_file_fails(case, words):
    refused(CASES / case, *words)


def test_missing_file_fails(tmp_path):
    refused(tmp_path / "absent.yaml", "not found")
    refused(tmp_path, "not found")


def test_scalar_file_fails(tmp_path):
    path = tmp_path / "stage.yaml"
    path.write_text("stage1\n")
    refused(path, "mapping")


def test_file_not_text_fails(tmp_path):
    path = tmp_path / "stage.yaml"
    path.write_bytes(b"name: \xff\xfe\n")
    refused(path, "not readable YAML")


# ==== no looser than the lock ==========================================

NOISE_SCALE = {"uV rms": 1e-6}
TIME_SCALE  = {"ns": 1e-9}


def not_above(value, limit):
    return value <= limit or value == pytest.approx(limit, rel=spec.SLACK)


def lock_tables(path):
    return tomllib.loads(path.read_text())


def lock_rows():
    return {row["name"]: row for path in LOCK for row in lock_tables(path).get("spec", [])}


def lock_corners():
    corners = []
    for path in LOCK:
        found = lock_tables(path).get("corner", [])
        assert found, f"{path} holds no [[corner]]"
        corners.extend(found)
    return corners


def gain_rows():
    rows = [row for name, row in lock_rows().items() if name.startswith("residue_gain")]
    assert len(rows) >= 2, "residue_gain rows missing from the lock"
    assert {row["unit"] for row in rows} == {"V/V"}
    return rows


def test_noise_budget_not_above_the_lock():
    row = lock_rows()["input_noise"]
    assert row["unit"] in NOISE_SCALE, row["unit"]
    limit = row["max"] * NOISE_SCALE[row["unit"]]
    assert not_above(spec.load(STAGE1).noise_budget_vrms, limit)


def test_settling_time_not_above_the_lock():
    row = lock_rows()["settling_time"]
    assert row["unit"] in TIME_SCALE, row["unit"]
    limit = row["max"] * TIME_SCALE[row["unit"]]
    assert not_above(spec.load(STAGE1).settling_time_s, limit)


def test_target_gain_inside_the_lock_window():
    rows = gain_rows()
    gain = spec.load(STAGE1).target_gain
    assert max(row["min"] for row in rows) <= gain <= min(row["max"] for row in rows)


def test_operating_range_covers_every_corner():
    stage = spec.load(STAGE1)
    for corner in lock_corners():
        assert stage.temperature_min_c <= corner["temp"] <= stage.temperature_max_c, corner["name"]
        assert stage.supply_min_v <= corner["vdd"] <= stage.supply_max_v, corner["name"]


def test_committed_spec_is_no_looser_than_the_lock():
    assert spec.looser_than(spec.load(STAGE1), LOCK) == []


def test_looser_noise_budget_is_reported(tmp_path):
    row = lock_rows()["input_noise"]
    looser = (row["max"] + 10) * NOISE_SCALE[row["unit"]]
    findings = spec.looser_than(spec.load(spec_file(tmp_path, noise_budget_vrms=looser)), LOCK)
    assert len(findings) == 1
    assert "noise_budget_vrms" in findings[0] and "input_noise" in findings[0]


def test_looser_settling_time_is_reported(tmp_path):
    row = lock_rows()["settling_time"]
    looser = (row["max"] + 1) * TIME_SCALE[row["unit"]]
    findings = spec.looser_than(spec.load(spec_file(tmp_path, settling_time_s=looser)), LOCK)
    assert len(findings) == 1
    assert "settling_time_s" in findings[0] and "settling_time max" in findings[0]


@pytest.mark.parametrize("side", ["below", "above"])
def test_gain_outside_the_lock_window_is_reported(tmp_path, side):
    rows = gain_rows()
    gain = (max(row["min"] for row in rows) - 0.005 if side == "below"
            else min(row["max"] for row in rows) + 0.005)
    window = {"gain_min": gain - 0.001, "gain_max": gain + 0.001}
    findings = spec.looser_than(spec.load(spec_file(tmp_path, target_gain=gain, **window)), LOCK)
    targets = [line for line in findings if line.startswith("target_gain")]
    assert len(targets) == 1
    assert f"target_gain: {gain:g} is {side} residue_gain" in targets[0]


@pytest.mark.parametrize("key, step, side", [
    ("gain_min", -0.001, "below"),
    ("gain_min", +0.001, None),
    ("gain_max", +0.001, "above"),
    ("gain_max", -0.001, None),
])
def test_window_wider_than_the_lock_is_reported(tmp_path, key, step, side):
    rows = gain_rows()
    edge = (max(row["min"] for row in rows) if key == "gain_min"
            else min(row["max"] for row in rows))
    findings = spec.looser_than(spec.load(spec_file(tmp_path, **{key: edge + step})), LOCK)
    if side is None:
        assert findings == []
    else:
        assert len(findings) == 1 and findings[0].startswith(f"{key}: ")
        assert f"is {side} residue_gain" in findings[0]


@pytest.mark.parametrize("target", [1.90, 1.98])
def test_target_on_its_own_window_edge_is_refused(tmp_path, target):
    refused(spec_file(tmp_path, target_gain=target), "target_gain", "strictly inside")


@pytest.mark.parametrize("key, figure", [
    ("temperature_min_c", "temp"),
    ("temperature_max_c", "temp"),
    ("supply_min_v",      "vdd"),
    ("supply_max_v",      "vdd"),
])
def test_range_missing_corners_is_reported(tmp_path, key, figure):
    corners = lock_corners()
    values = [corner[figure] for corner in corners]
    if key.endswith("min_c") or key.endswith("min_v"):
        edge = min(values) + 0.01
        missed = {corner["name"] for corner in corners if corner[figure] < edge}
    else:
        edge = max(values) - 0.01
        missed = {corner["name"] for corner in corners if corner[figure] > edge}
    changes = {key: edge}
    if key == "supply_max_v":
        changes["supply_v"] = edge
    findings = spec.looser_than(spec.load(spec_file(tmp_path, **changes)), LOCK)
    named = {finding.split("misses corner ")[1].split(" ")[0] for finding in findings}
    assert missed and named == missed, findings
    assert all(finding.startswith(f"{key}: range") for finding in findings), findings


# ==== comparison on lock files of the tests ============================

GOOD_ROWS = (
    {"name": "input_noise",           "max": 150.0,           "unit": "uV rms"},
    {"name": "settling_time",         "max": 90.0,            "unit": "ns"},
    {"name": "residue_gain_low",      "min": 1.90, "max": 1.98, "unit": "V/V"},
    {"name": "residue_gain_high",     "min": 1.90, "max": 1.98, "unit": "V/V"},
    {"name": "residue_gain_mismatch", "min": 1.90, "max": 1.98, "unit": "V/V"},
)
GOOD_CORNERS = ({"name": "tt", "vdd": 3.3, "temp": 27},)

# floor from residue_gain_low, ceiling from residue_gain_high
SKEWED_GAIN_ROWS = (
    {"name": "residue_gain_low",      "min": 1.93, "max": 1.98, "unit": "V/V"},
    {"name": "residue_gain_mismatch", "min": 1.91, "max": 1.97, "unit": "V/V"},
    {"name": "residue_gain_high",     "min": 1.90, "max": 1.95, "unit": "V/V"},
)


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return f'"{value}"'
    return repr(value)


def lock_file(tmp_path, rows=GOOD_ROWS, corners=GOOD_CORNERS, name="lock.toml"):
    lines = []
    for section, entries in (("corner", corners), ("spec", rows)):
        for entry in entries:
            lines.append(f"[[{section}]]")
            lines.extend(f"{key} = {toml_value(value)}" for key, value in entry.items())
            lines.append("")
    path = tmp_path / name
    path.write_text("\n".join(lines))
    return path


def with_row(name, **changes):
    return tuple(dict(row, **changes) if row["name"] == name else row for row in GOOD_ROWS)


def test_good_lock_of_the_tests_passes(tmp_path):
    assert spec.looser_than(spec.load(STAGE1), [lock_file(tmp_path)]) == []


@pytest.mark.parametrize("order", ["forward", "reverse"])
@pytest.mark.parametrize("gain, finding", [
    (1.92, "is below residue_gain_low min 1.93"),
    (1.96, "is above residue_gain_high max 1.95"),
    (1.94, None),
])
def test_gain_window_takes_greatest_minimum_and_least_maximum(tmp_path, order, gain, finding):
    gains = SKEWED_GAIN_ROWS if order == "forward" else SKEWED_GAIN_ROWS[::-1]
    rows = GOOD_ROWS[:2] + gains
    # the spec's own window sits inside the skewed one, so only the target judges
    stage = spec.load(spec_file(tmp_path, target_gain=gain, gain_min=1.935, gain_max=1.945)
                      if gain == 1.94 else
                      spec_file(tmp_path, target_gain=gain, gain_min=gain - 0.001, gain_max=gain + 0.001))
    findings = [line for line in spec.looser_than(stage, [lock_file(tmp_path, rows=rows)])
                if line.startswith("target_gain")]
    if finding is None:
        assert findings == []
    else:
        assert len(findings) == 1 and finding in findings[0], findings


@pytest.mark.parametrize("unit, limit, looser", [
    ("uV rms", 120.0, False),
    ("mV rms", 0.12,  False),
    ("mV rms", 0.11,  True),
    ("nV rms", 1.1e5, True),
])
def test_noise_row_unit_is_honoured(tmp_path, unit, limit, looser):
    rows = with_row("input_noise", max=limit, unit=unit)
    findings = spec.looser_than(spec.load(STAGE1), [lock_file(tmp_path, rows=rows)])
    assert bool(findings) == looser, findings


@pytest.mark.parametrize("name", [row["name"] for row in GOOD_ROWS])
def test_missing_lock_row_fails(tmp_path, name):
    rows = tuple(row for row in GOOD_ROWS if row["name"] != name)
    with pytest.raises(spec.SpecError, match=f"{name} missing"):
        spec.looser_than(spec.load(STAGE1), [lock_file(tmp_path, rows=rows)])


@pytest.mark.parametrize("name, changes, words", [
    ("input_noise",      {"unit": "uV"},     "unit 'uV'"),
    ("settling_time",    {"unit": "uV rms"}, "unit 'uV rms'"),
    ("input_noise",      {"max": "120"},     "max missing or not a number"),
    ("settling_time",    {"max": True},      "max missing or not a number"),
    ("residue_gain_low", {"min": "1.9"},     "min missing or not a number"),
])
def test_garbled_lock_row_fails(tmp_path, name, changes, words):
    with pytest.raises(spec.SpecError, match=words):
        spec.looser_than(spec.load(STAGE1), [lock_file(tmp_path, rows=with_row(name, **changes))])


def test_lock_row_without_bound_fails(tmp_path):
    rows = tuple({key: value for key, value in row.items() if key != "max"}
                 if row["name"] == "input_noise" else row for row in GOOD_ROWS)
    with pytest.raises(spec.SpecError, match="input_noise: max missing"):
        spec.looser_than(spec.load(STAGE1), [lock_file(tmp_path, rows=rows)])


def test_lock_row_given_twice_fails(tmp_path):
    first = lock_file(tmp_path, name="first.toml")
    second = lock_file(tmp_path, rows=GOOD_ROWS[:1], corners=(), name="second.toml")
    with pytest.raises(spec.SpecError, match="input_noise given twice"):
        spec.looser_than(spec.load(STAGE1), [first, second])


@pytest.mark.parametrize("corner, words", [
    ({"name": "hot", "vdd": 3.3},                "hot: temp missing"),
    ({"name": "low", "vdd": "3.0", "temp": 27}, "low: vdd missing or not a number"),
    ({"name": "odd", "vdd": 3.3, "temp": True}, "odd: temp missing or not a number"),
])
def test_garbled_corner_fails(tmp_path, corner, words):
    with pytest.raises(spec.SpecError, match=words):
        spec.looser_than(spec.load(STAGE1), [lock_file(tmp_path, corners=GOOD_CORNERS + (corner,))])


def test_lock_without_corners_fails(tmp_path):
    with pytest.raises(spec.SpecError, match=r"no \[\[corner\]\]"):
        spec.looser_than(spec.load(STAGE1), [lock_file(tmp_path, corners=())])


def test_lock_file_holding_nothing_fails(tmp_path):
    empty = tmp_path / "empty.toml"
    empty.write_text("kind = \"analog\"\n")
    with pytest.raises(spec.SpecError, match="empty.toml: holds no"):
        spec.looser_than(spec.load(STAGE1), [lock_file(tmp_path), empty])


def test_lock_section_of_wrong_shape_fails(tmp_path):
    path = tmp_path / "lock.toml"
    path.write_text("corner = 3\n")
    with pytest.raises(spec.SpecError, match="must be an array of tables"):
        spec.looser_than(spec.load(STAGE1), [path])


def test_missing_lock_file_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="absent.toml: lock file not found"):
        spec.looser_than(spec.load(STAGE1), [lock_file(tmp_path), tmp_path / "absent.toml"])


def test_garbled_lock_file_fails(tmp_path):
    path = tmp_path / "lock.toml"
    path.write_text("[[spec]\nname = \"input_noise\"\n")
    with pytest.raises(spec.SpecError, match="not readable TOML"):
        spec.looser_than(spec.load(STAGE1), [path])


def test_no_lock_files_fails():
    with pytest.raises(spec.SpecError, match="no lock files"):
        spec.looser_than(spec.load(STAGE1), [])


def test_single_lock_path_is_read_as_one_file(tmp_path):
    assert spec.looser_than(spec.load(STAGE1), str(lock_file(tmp_path))) == []
