# ----------------------------------------------------------------------
# ota.py  fc_ota open-loop bench for signoff
# ----------------------------------------------------------------------

import math
import sys
from pathlib import Path

from arcsize.bench import common
from arcsize.netlist import render
from arcsize.sim import ngspice

CMFB_GAIN         = 20        # bench error amplifier, V/V
POINTS_PER_DECADE = 40
STOP_HZ           = 1e10
SWING_LEVELS      = (1.0, -1.0)   # differential output, V
SWING_TOLERANCE_V = 0.005     # reached level against the forced one
NOISE_POINTS      = (("noise_1mhz", "1e6"), ("noise_10khz", "1e4"))
AMP_NOISE_STARTS  = (("amp_out_1hz", "1"), ("amp_out_10khz", "1e4"))
DIODE_GUESS_V     = 1.0       # starting point of the bias diode nodes
RAW = ("idd_a", "cmfb_offset_v", "a0_db", "ugf_hz", "loop_hz", "loop_phase_deg",
       "noise_1mhz", "noise_10khz", "amp_out_1hz", "amp_out_10khz")


# ==== deck =============================================================

def amplify_network(cap):
    # C1 and C2 of the flip-around stage from the cap_cmim model
    unit_ff = 1.5 * cap["unit_w"] * cap["unit_l"] + 0.04 * 2 * (cap["unit_w"] + cap["unit_l"])
    return cap["c1_units"] * unit_ff, cap["c2_units"] * unit_ff


def deck(header, netlist, vdd, sizes, cap):
    beta = sizes["beta"]
    c1_ff, c2_ff = amplify_network(cap)
    # next-stage load so that the output sees load_pf in all
    amp_load_pf = sizes["load_pf"] - c1_ff * (1 - beta) / 1000
    return common.render(
        "ota_ac.sp.j2",
        header            = Path(header).resolve(),
        netlist           = Path(netlist).resolve(),
        vdd               = vdd,
        ibias_ua          = sizes["ibias_ua"],
        vcm               = sizes["vcm_v"],
        load_pf           = sizes["load_pf"],
        cmfb_gain         = CMFB_GAIN,
        points_per_decade = POINTS_PER_DECADE,
        stop_hz           = f"{STOP_HZ:g}",
        loop_db           = f"{20 * math.log10(1 / beta):.6f}",
        swing_levels      = SWING_LEVELS,
        noise_points      = NOISE_POINTS,
        amp_noise_starts  = AMP_NOISE_STARTS,
        c1_ff             = f"{c1_ff:.3f}",
        c2_ff             = f"{c2_ff:.3f}",
        amp_load_pf       = f"{amp_load_pf:.4f}",
        diode_guess_v     = DIODE_GUESS_V,
    )


def expected():
    names = list(RAW)
    for index in range(1, len(SWING_LEVELS) + 1):
        names += [f"swing{index}_db", f"swing{index}_out_v"]
    return names


# ==== figures ==========================================================

def figures(raw, gain, levels=SWING_LEVELS):
    common.need(raw, expected_for(levels))
    swing = []
    for index, level in enumerate(levels, start=1):
        reached = raw[f"swing{index}_out_v"]
        if abs(reached - level) > SWING_TOLERANCE_V:
            raise common.BenchError(
                f"swing level {level:+.3f} V not reached: output {reached:+.4f} V")
        swing.append(raw[f"swing{index}_db"])
    phase = raw["loop_phase_deg"]
    if not -360 < phase <= 0:
        raise common.BenchError(f"loop phase out of range: {phase} deg")
    return {
        "a0_db":         raw["a0_db"],
        "swing_gain_db": min(swing),
        "swing_drop_db": raw["a0_db"] - min(swing),
        "ugf_mhz":       raw["ugf_hz"] / 1e6,
        "pm_deg":        180 + phase,
        "noise_nv":      raw["noise_1mhz"] * 1e9,
        "noise_10khz_nv": raw["noise_10khz"] * 1e9,
        "idd_ma":        raw["idd_a"] * 1e3,
        # CMFB half against VBN at balance, either sign
        "cmfb_offset_mv": abs(raw["cmfb_offset_v"]) * 1e3,
        "cmfb_signed_mv": raw["cmfb_offset_v"] * 1e3,
        # amplify-phase noise referred to the stage input, R1 of the review
        "amp_noise_uv":  raw["amp_out_1hz"] / gain * 1e6,
        "amp_noise_10khz_uv": raw["amp_out_10khz"] / gain * 1e6,
    }


def expected_for(levels):
    names = list(RAW)
    for index in range(1, len(levels) + 1):
        names += [f"swing{index}_db", f"swing{index}_out_v"]
    return names


# ==== signoff entry ====================================================

def run_bench(header, netlist, folder, corner="", vdd=3.3, sizes_path=render.SIZES):
    """Figures of one corner; netlist holds fc_ota and cap_array."""
    all_sizes = render.load_sizes(sizes_path)
    sizes, cap = all_sizes["fc_ota"], all_sizes["cap_array"]
    text = deck(header, netlist, vdd, sizes, cap)
    raw = ngspice.run(text, folder, "ota_ac", corner, expect=expected())
    c1_ff, c2_ff = amplify_network(cap)
    return figures(raw, (c1_ff + c2_ff) / c1_ff)


def measure():
    header, netlist, folder = common.signoff_inputs()
    return run_bench(header, netlist, folder, common.corner(), common.supply())


if __name__ == "__main__":
    sys.exit(common.main_wrapper(measure))
