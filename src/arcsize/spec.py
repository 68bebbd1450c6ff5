# ----------------------------------------------------------------------
# spec.py  stage specification reader and lock comparison
# ----------------------------------------------------------------------

import math
import re
import tomllib
from pathlib import Path

import yaml
from pydantic import BaseModel, ConfigDict, Field, ValidationError, field_validator, model_validator


class SpecError(Exception):
    pass


class RuleError(ValueError):
    # failures as (key, message)
    def __init__(self, failures):
        super().__init__("; ".join(f"{key}: {message}" for key, message in failures))
        self.failures = failures


def figure(value):
    # shortest exact form: a value just past a limit must not print as the limit
    return repr(value)


def reading(value):
    return f"{value:.9g}"


# ==== stage specification ==============================================

# name becomes the folder build/NAME/
NAME_PATTERN = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class StageSpec(BaseModel):
    # strict: a bool or a text where a number is due is refused, never converted
    model_config = ConfigDict(frozen=True, extra="forbid", strict=True, allow_inf_nan=False)

    name:                  str
    sample_rate_hz:        float = Field(gt=0)
    supply_v:              float = Field(gt=0)
    full_scale_vppd:       float = Field(gt=0)
    noise_budget_vrms:     float = Field(gt=0)
    settling_accuracy_pct: float = Field(gt=0)
    settling_time_s:       float = Field(gt=0)
    target_gain:           float = Field(gt=1, lt=2)
    gain_min:              float = Field(gt=1, lt=2)
    gain_max:              float = Field(gt=1, lt=2)
    temperature_min_c:     float
    temperature_max_c:     float
    supply_min_v:          float = Field(gt=0)
    supply_max_v:          float = Field(gt=0)

    @field_validator("name")
    @classmethod
    def plain_name(cls, name):
        if not NAME_PATTERN.fullmatch(name):
            raise RuleError([("name", f"must be a plain identifier of letters, digits and _ (got {name!r})")])
        return name

    @model_validator(mode="after")
    def consistent(self):
        failures = []
        for low, high in (("temperature_min_c", "temperature_max_c"), ("supply_min_v", "supply_max_v")):
            if getattr(self, low) > getattr(self, high):
                failures.append((low, f"must not be above {high} = {figure(getattr(self, high))} "
                                      f"(got {figure(getattr(self, low))})"))
        if not self.gain_min < self.target_gain < self.gain_max:
            failures.append(("target_gain", f"must lie strictly inside gain_min to gain_max, "
                                            f"{figure(self.gain_min)} to {figure(self.gain_max)} "
                                            f"(got {figure(self.target_gain)})"))
        if not self.supply_min_v <= self.supply_v <= self.supply_max_v:
            failures.append(("supply_v", f"must lie within supply_min_v to supply_max_v, "
                                         f"{figure(self.supply_min_v)} V to {figure(self.supply_max_v)} V "
                                         f"(got {figure(self.supply_v)})"))
        # each side swings full_scale_vppd / 2 peak to peak between the rails,
        # so that swing must fit inside the lowest supply
        if self.full_scale_vppd / 2 > self.supply_min_v:
            failures.append(("full_scale_vppd", f"must be at most twice supply_min_v, "
                                                f"{figure(2 * self.supply_min_v)}, for each side's "
                                                f"swing to fit the lowest supply "
                                                f"(got {figure(self.full_scale_vppd)})"))
        if self.settling_time_s > self.half_period_s:
            failures.append(("settling_time_s", f"must not exceed the half period of "
                                                f"{figure(self.half_period_s)} s "
                                                f"(got {figure(self.settling_time_s)})"))
        if failures:
            raise RuleError(failures)
        return self

    # ==== derived figures ==============================================

    @property
    def half_period_s(self):
        return 1.0 / (2.0 * self.sample_rate_hz)

    @property
    def vref_v(self):
        return self.full_scale_vppd / 2.0

    @property
    def settling_error_v(self):
        # differential error band
        return self.settling_accuracy_pct / 100.0 * self.full_scale_vppd

    @property
    def settling_error_side_v(self):
        return self.settling_error_v / 2.0


# ==== reading ==========================================================

class UniqueKeyLoader(yaml.SafeLoader):
    pass


def unique_mapping(loader, node, deep=False):
    # refuse a repeated key; safe_load would keep the last one silently
    seen = set()
    for key_node, _ in node.value:
        key = loader.construct_object(key_node, deep=deep)
        if key in seen:
            raise yaml.constructor.ConstructorError(
                None, None, f"key {key!r} given twice", key_node.start_mark)
        seen.add(key)
    return loader.construct_mapping(node, deep=deep)


UniqueKeyLoader.add_constructor(yaml.resolver.BaseResolver.DEFAULT_MAPPING_TAG, unique_mapping)


def describe(error):
    kind, value, context = error["type"], error["input"], error.get("ctx") or {}
    if kind == "missing":
        return "missing"
    if kind == "extra_forbidden":
        return "unknown key"
    if kind == "float_type":
        text = f"must be a number, not {value!r}"
        if isinstance(value, str):
            try:
                float(value)
            except ValueError:
                return text
            # YAML 1.1 takes 5e6 and 5.0e6 as text; only 5.0e+6 is a float
            text += " (write a number as 5.0e+6, with a dot and a signed exponent)"
        return text
    if kind == "string_type":
        return f"must be text, not {value!r}"
    if kind == "finite_number":
        return f"must be a finite number (got {figure(value)})"
    if kind == "greater_than":
        bound = context["gt"]
        return (f"must be positive (got {figure(value)})" if bound == 0
                else f"must be above {bound:g} (got {figure(value)})")
    if kind == "less_than":
        return f"must be below {context['lt']:g} (got {figure(value)})"
    return error["msg"]


def failures_of(error):
    failures = []
    for item in error.errors():
        cause = (item.get("ctx") or {}).get("error")
        if isinstance(cause, RuleError):
            failures.extend(cause.failures)
        else:
            failures.append((".".join(str(part) for part in item["loc"]), describe(item)))
    return failures


def load(path):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path}: specification file not found")
    try:
        with path.open(encoding="utf-8") as stream:
            data = yaml.load(stream, Loader=UniqueKeyLoader)
    except (yaml.YAMLError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: not readable YAML: {error}") from None
    if data is None:
        raise SpecError(f"{path}: file is empty")
    if not isinstance(data, dict):
        raise SpecError(f"{path}: expected a mapping of keys, not {type(data).__name__}")
    strange = [key for key in data if not isinstance(key, str)]
    if strange:
        raise SpecError("\n".join(f"{path}: {key!r}: unknown key" for key in strange))
    try:
        return StageSpec.model_validate(data)
    except ValidationError as error:
        raise SpecError("\n".join(f"{path}: {key}: {message}"
                                  for key, message in failures_of(error))) from None


# ==== comparison with the lock =========================================

NOISE_UNITS = {"V rms": 1.0, "mV rms": 1e-3, "uV rms": 1e-6, "nV rms": 1e-9}
TIME_UNITS  = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12}
GAIN_UNITS  = {"V/V": 1.0}

# spec key, lock row, bound, units of the row
CEILINGS = (
    ("noise_budget_vrms", "input_noise",   "max", NOISE_UNITS),
    ("settling_time_s",   "settling_time", "max", TIME_UNITS),
)
GAIN_ROWS = ("residue_gain_low", "residue_gain_high", "residue_gain_mismatch")

# corner figure, spec keys of its range, unit of the corner tables
RANGES = (
    ("temp", "temperature_min_c", "temperature_max_c", "C"),
    ("vdd",  "supply_min_v",      "supply_max_v",      "V"),
)

# relative slack for unit scaling: 120e-6 / 1e-6 is 120.00000000000001
SLACK = 1e-9


def above(value, limit):
    return value > limit + SLACK * abs(limit)


def number(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


def tables(path, data, section):
    entries = data.get(section, [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise SpecError(f"{path}: [[{section}]] must be an array of tables")
    return entries


def read_lock(limits_paths):
    if isinstance(limits_paths, (str, Path)):
        limits_paths = [limits_paths]
    paths = [Path(path) for path in limits_paths]
    if not paths:
        raise SpecError("no lock files given")
    rows, corners = {}, []
    for path in paths:
        if not path.is_file():
            raise SpecError(f"{path}: lock file not found")
        try:
            data = tomllib.loads(path.read_text())
        except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
            raise SpecError(f"{path}: not readable TOML: {error}") from None
        specs, found = tables(path, data, "spec"), tables(path, data, "corner")
        if not specs and not found:
            raise SpecError(f"{path}: holds no [[spec]] row and no [[corner]]")
        for row in specs:
            name = row.get("name")
            if not isinstance(name, str):
                raise SpecError(f"{path}: [[spec]] row without a name")
            if name in rows:
                raise SpecError(f"{path}: [[spec]] {name} given twice, also in {rows[name][1]}")
            rows[name] = (row, path)
        corners.extend((corner, path) for corner in found)
    if not corners:
        raise SpecError(f"{', '.join(map(str, paths))}: no [[corner]] in any lock file")
    return rows, corners, paths


def bound(rows, paths, name, key, units):
    # bound, SI scale, unit, file
    if name not in rows:
        raise SpecError(f"{', '.join(map(str, paths))}: [[spec]] {name} missing")
    row, path = rows[name]
    unit = row.get("unit")
    if unit not in units:
        raise SpecError(f"{path}: [[spec]] {name}: unit {unit!r} is not one of {', '.join(units)}")
    if not number(row.get(key)):
        raise SpecError(f"{path}: [[spec]] {name}: {key} missing or not a number ({row.get(key)!r})")
    return row[key], units[unit], unit, path


def corner_value(corner, path, key):
    name = corner.get("name", "unnamed")
    if not number(corner.get(key)):
        raise SpecError(f"{path}: [[corner]] {name}: {key} missing or not a number ({corner.get(key)!r})")
    return corner[key]


def looser_than(spec, limits_paths):
    rows, corners, paths = read_lock(limits_paths)
    findings = []

    # ceilings
    for key, name, side, units in CEILINGS:
        limit, scale, unit, path = bound(rows, paths, name, side, units)
        value = getattr(spec, key) / scale
        if above(value, limit):
            findings.append(f"{key}: {reading(value)} {unit} is above {name} {side} "
                            f"{reading(limit)} {unit} of {path}")

    # gain window: greatest minimum, least maximum
    floors   = [bound(rows, paths, name, "min", GAIN_UNITS) + (name,) for name in GAIN_ROWS]
    ceilings = [bound(rows, paths, name, "max", GAIN_UNITS) + (name,) for name in GAIN_ROWS]
    floor,   _, _, floor_path,   floor_row   = max(floors, key=lambda entry: entry[0])
    ceiling, _, _, ceiling_path, ceiling_row = min(ceilings, key=lambda entry: entry[0])
    # target and both window edges inside the lock's window
    for key in ("target_gain", "gain_min", "gain_max"):
        value = getattr(spec, key)
        if above(floor, value) and key != "gain_max":
            findings.append(f"{key}: {reading(value)} is below {floor_row} min "
                            f"{reading(floor)} of {floor_path}")
        if above(value, ceiling) and key != "gain_min":
            findings.append(f"{key}: {reading(value)} is above {ceiling_row} max "
                            f"{reading(ceiling)} of {ceiling_path}")

    # operating range
    for corner, path in corners:
        name = corner.get("name", "unnamed")
        for figure_key, low_key, high_key, unit in RANGES:
            value = corner_value(corner, path, figure_key)
            low, high = getattr(spec, low_key), getattr(spec, high_key)
            if not low <= value <= high:
                side = low_key if value < low else high_key
                findings.append(f"{side}: range {reading(low)} {unit} to {reading(high)} {unit} "
                                f"misses corner {name} at {reading(value)} {unit} of {path}")
    return findings
