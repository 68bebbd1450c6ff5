# ----------------------------------------------------------------------
# signoff.py  sign-off configuration of a converter other than stage1
# ----------------------------------------------------------------------

import argparse
import json
import math
import sys
from pathlib import Path

import jinja2

from arcsize import spec as specification
from arcsize.sizing import noise

TEMPLATES = Path(__file__).resolve().parent / "templates"
LOCKED    = "stage1"         # signed off by signoff/residue_stage.toml and its locked limits

# ==== rows fixed for every converter ===================================

# The specification gives no supply limit, so every converter keeps
# stage1's; the OTA row is a quarter of it, as in stage1's design rows.
SUPPLY_MA        = 2.5
OTA_SUPPLY_MA    = 0.6
SWING_DROP_DB    = 3.0        # DC gain lost at full-scale output
PHASE_MARGIN_DEG = 60.0
CMFB_OFFSET_MV   = 10.0       # output common mode held against VBN
RATIO_ERROR_PCT  = 0.1        # C2/C1 against its count, worse side
PARASITIC_SHARE  = 0.075      # summing or plate parasitic against Cs
AREA_FACTOR      = 4.0        # array cell against its drawn capacitors
GAIN_SPREAD      = 0.001      # sigma/mean, 0.3 % at 3 sigma
AREA_UM2         = 60000
PSRR_DB          = 60
CMRR_DB          = 60
SAMPLES          = 40

# ==== corners of the rows ==============================================

NOISE_CORNER     = "ff_hot_low"
SETTLING_CORNER  = "ss_wcs"


class ConfigError(Exception):
    pass


# ==== figures ==========================================================

def floor_to(value, step):
    return math.floor(value / step + 1e-9) * step


def ceil_to(value, step):
    return math.ceil(value / step - 1e-9) * step


def need(design, path):
    """design.json entry at a dotted path, or fail naming it."""
    node = design
    for key in path.split("."):
        if not isinstance(node, dict) or key not in node:
            raise ConfigError(f"design.json: {path} missing")
        node = node[key]
    if isinstance(node, (int, float)) and not isinstance(node, bool):
        if not math.isfinite(node):
            raise ConfigError(f"design.json: {path} is not finite")
    return node


def rows(design):
    """Limits of one converter from its specification and design."""
    try:
        stage = specification.StageSpec.model_validate(need(design, "spec"))
    except (ValueError, TypeError) as error:
        raise ConfigError(f"design.json: spec not valid: {error}") from None
    need_db = -20 * math.log10(stage.settling_accuracy_pct / 100)
    beta = need(design, "predictions.tt.beta")
    a0_db = math.ceil(need_db - 20 * math.log10(beta) - 1e-9)

    # linear settling after slewing at the settling corner
    slow = f"predictions.{SETTLING_CORNER}"
    linear_s = need(design, "budgets.settling_aim_ns") * 1e-9 - need(design, f"{slow}.slew_s")
    slew_v = 1 / (need(design, f"{slow}.beta") * need(design, f"{slow}.gm_id_in"))
    if not linear_s > 0 or slew_v <= stage.settling_error_v:
        raise ConfigError(f"design.json: no linear settling time left at {SETTLING_CORNER}")
    ugf_mhz = math.log(slew_v / stage.settling_error_v) / (2 * math.pi * linear_s * need(design, f"{slow}.beta")) / 1e6

    # amplify-phase share of the budget beside the sampled noise
    sampled_uv = need(design, f"predictions.{NOISE_CORNER}.sampled_uv")
    budget_uv = stage.noise_budget_vrms * 1e6
    if sampled_uv >= budget_uv:
        raise ConfigError(f"design.json: sampled noise {sampled_uv:.4g} uV fills the "
                          f"{budget_uv:.4g} uV budget")
    amp_uv = math.sqrt(budget_uv ** 2 - sampled_uv ** 2)

    units = need(design, "cap_array.c1_units") + need(design, "cap_array.c2_units")
    side_um = need(design, "cap_array.unit_w")
    cs_bcs_pf = units * noise.cmim("bcs").unit(side_um) * 1e12
    cs_ff = need(design, "cap_array.cs_ff")
    return {
        "name":              stage.name,
        "spec_file":         need(design, "spec_file"),
        "gain_min":          stage.gain_min,
        "gain_target":       stage.target_gain,
        "gain_max":          stage.gain_max,
        "accuracy_pct":      stage.settling_accuracy_pct,
        "full_scale_v":      stage.full_scale_vppd,
        "settle_ns":         round(stage.settling_time_s * 1e9, 6),
        "noise_uv":          round(budget_uv, 6),
        "loop_gain_db":      round(need_db, 1),
        "sample_msps":       round(stage.sample_rate_hz / 1e6, 6),
        "supply_ma":         SUPPLY_MA,
        "gain_spread":       GAIN_SPREAD,
        "area_um2":          AREA_UM2,
        "psrr_db":           PSRR_DB,
        "cmrr_db":           CMRR_DB,
        "samples":           SAMPLES,
        "a0_db":             a0_db,
        "beta":              round(beta, 3),
        "swing_gain_db":     a0_db - SWING_DROP_DB,
        "swing_drop_db":     SWING_DROP_DB,
        "swing_v":           stage.vref_v,
        "phase_margin_deg":  PHASE_MARGIN_DEG,
        "ugf_mhz":           floor_to(ugf_mhz, 1),
        "amp_noise_uv":      floor_to(amp_uv, 1),
        "ota_supply_ma":     OTA_SUPPLY_MA,
        "cmfb_offset_mv":    CMFB_OFFSET_MV,
        "ratio_error_pct":   RATIO_ERROR_PCT,
        "c1_units":          need(design, "cap_array.c1_units"),
        "c2_units":          need(design, "cap_array.c2_units"),
        "cs_side_pf":        floor_to(cs_bcs_pf, 0.01),
        "parasitic_ff":      floor_to(PARASITIC_SHARE * cs_ff, 1),
        "array_area_um2":    ceil_to(AREA_FACTOR * 2 * units * side_um ** 2, 100),
        "array_factor":      AREA_FACTOR,
        "offset_mv":         need(design, "latch_comparator.targets.offset_row_mv"),
        "decision_ns":       need(design, "budgets.comparator_ns"),
    }


# ==== files ============================================================

def render(template, values):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(TEMPLATES)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    return environment.get_template(template).render(**values)


def number(value):
    """Shortest TOML number; whole values keep no point."""
    if isinstance(value, int) or float(value).is_integer():
        return str(int(value))
    return f"{value:.6g}"


def write(sizes_path, outdir):
    sizes_path = Path(sizes_path)
    if not sizes_path.is_file():
        raise ConfigError(f"{sizes_path}: design not found; `make size` writes it")
    try:
        design = json.loads(sizes_path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ConfigError(f"{sizes_path}: not readable JSON: {error}") from None
    if not isinstance(design, dict):
        raise ConfigError(f"{sizes_path}: expected a mapping")
    values = rows(design)
    if values["name"] == LOCKED:
        raise ConfigError(f"{LOCKED} is signed off by signoff/residue_stage.toml and its locked limits")
    shown = {key: number(value) if isinstance(value, (int, float)) else value
             for key, value in values.items()}
    outdir = Path(outdir)
    texts = {f"{values['name']}.toml": render("design.toml.j2", shown),
             f"{values['name']}.limits.toml": render("design.limits.toml.j2", shown)}
    outdir.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in texts.items():
        (outdir / name).write_text(text)
        written.append(outdir / name)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="arcsize.views.signoff")
    parser.add_argument("--sizes", required=True, help="design.json of the converter")
    parser.add_argument("--outdir", required=True)
    arguments = parser.parse_args(argv)
    try:
        for path in write(arguments.sizes, arguments.outdir):
            print(f"wrote {path}")
    except ConfigError as error:
        print(f"arcsize: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
