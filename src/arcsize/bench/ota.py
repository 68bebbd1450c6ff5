# ----------------------------------------------------------------------
# ota.py  fc_ota open-loop bench for signoff
# ----------------------------------------------------------------------

import math
import sys
from pathlib import Path

from arcsize.bench import cap, common
from arcsize.netlist import render
from arcsize.sim import ngspice

CMFB_GAIN         = 20        # bench error amplifier, V/V
POINTS_PER_DECADE = 40
STOP_HZ           = 1e10
BETA_HZ           = 1e6       # array, input capacitance and feedback factor
SWING_LEVELS      = (1.0, -1.0)   # differential output, of Vref
SWING_TOLERANCE_V = 0.005     # reached level against the forced one
BETA_AGREEMENT    = 0.02      # formula against the driven copy, relative
DECK_AGREEMENT    = 1e-3      # deck's formula against this module's
NOISE_POINTS      = (("noise_1mhz", "1e6"), ("noise_10khz", "1e4"))
AMP_NOISE_STARTS  = (("amp_out_1hz", "1"), ("amp_out_10khz", "1e4"))
DIODE_GUESS_V     = 1.0       # starting point of the bias diode nodes
RAW = ("idd_a", "cmfb_offset_v", "a0_db", "ugf_hz", "loop_hz", "loop_phase_deg",
       "noise_1mhz", "noise_10khz", "amp_out_1hz", "amp_out_10khz",
       "cin_p_ff", "cin_n_ff", "beta_direct", "beta_loop", "amp_load_f")


# ==== deck =============================================================

def amplify_network(cap_sizes):
    # drawn C1 and C2 from the cap_cmim model at typical, for hand checks
    unit_ff = (1.5 * cap_sizes["unit_w"] * cap_sizes["unit_l"]
               + 0.04 * 2 * (cap_sizes["unit_w"] + cap_sizes["unit_l"]))
    return cap_sizes["c1_units"] * unit_ff, cap_sizes["c2_units"] * unit_ff


def swing_levels(converter):
    """Differential outputs of the swing rows, V."""
    return tuple(share * converter.vref_v for share in SWING_LEVELS)


def deck(header, netlist, vdd, sizes, levels):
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
        beta_hz           = f"{BETA_HZ:g}",
        ports             = cap.PORTS,
        driven            = cap.DRIVEN,
        swing_levels      = levels,
        noise_points      = NOISE_POINTS,
        amp_noise_starts  = AMP_NOISE_STARTS,
        diode_guess_v     = DIODE_GUESS_V,
    )


def expected_for(levels):
    names = list(RAW) + list(cap.RAW)
    for index in range(1, len(levels) + 1):
        names += [f"swing{index}_db", f"swing{index}_out_v"]
    return names




# ==== figures ==========================================================

def feedback(raw, c1_units, c2_units):
    """Feedback factor C1 / (C1 + C2 + Cpar + Cin) of each side and its checks."""
    array = cap.summarise(raw, c1_units, c2_units)
    betas, gains, inputs = {}, [], []
    for side, (_, first, second) in cap.SIDES.items():
        c1, c2 = array[f"{first.lower()}_ff"], array[f"{second.lower()}_ff"]
        parasitic = array[f"sum_parasitic_{side.lower()}_ff"]
        cin = raw[f"cin_{side.lower()}_ff"]
        if not cin > 0:
            raise common.BenchError(f"input capacitance of side {side} is not positive: {cin}")
        betas[side] = c1 / (c1 + c2 + parasitic + cin)
        gains.append((c1 + c2) / c1)
        inputs.append(cin)
    beta = min(betas.values())
    if abs(raw["beta_loop"] / beta - 1) > DECK_AGREEMENT:
        raise common.BenchError(f"the deck used a feedback factor of {raw['beta_loop']:.5f}, "
                                f"the capacitances give {beta:.5f}")
    if abs(beta / raw["beta_direct"] - 1) > BETA_AGREEMENT:
        raise common.BenchError(f"feedback factor {beta:.4f} from the capacitances disagrees with "
                                f"{raw['beta_direct']:.4f} from the driven copy")
    return {
        "beta":           beta,
        "beta_direct":    raw["beta_direct"],
        "cin_ff":         max(inputs),
        "c1_ff":          (array["c1p_ff"] + array["c1n_ff"]) / 2,
        "c2_ff":          (array["c2p_ff"] + array["c2n_ff"]) / 2,
        "cpar_ff":        array["sum_parasitic_ff"],
        "gain_ideal":     sum(gains) / len(gains),
    }


def figures(raw, c1_units, c2_units, levels):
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
    if not raw["amp_load_f"] > 0:
        raise common.BenchError(f"next-stage load {raw['amp_load_f']} F left after C1 is not positive")
    loop = feedback(raw, c1_units, c2_units)
    result = {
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
        "amp_noise_uv":  raw["amp_out_1hz"] / loop["gain_ideal"] * 1e6,
        "amp_noise_10khz_uv": raw["amp_out_10khz"] / loop["gain_ideal"] * 1e6,
        "loop_gain_db":  raw["a0_db"] + 20 * math.log10(loop["beta"]),
        "amp_load_pf":   raw["amp_load_f"] * 1e12,
    }
    result.update(loop)
    return result


# ==== signoff entry ====================================================

def run_bench(header, netlist, folder, corner, vdd, sizes_path):
    """Figures of one corner; netlist holds fc_ota and cap_array."""
    all_sizes = render.load_sizes(sizes_path)
    sizes, cap_sizes = all_sizes["fc_ota"], all_sizes["cap_array"]
    levels = swing_levels(common.converter(all_sizes))
    text = deck(header, netlist, vdd, sizes, levels)
    raw = ngspice.run(text, folder, "ota_ac", corner, expect=expected_for(levels))
    return figures(raw, cap_sizes["c1_units"], cap_sizes["c2_units"], levels)


if __name__ == "__main__":
    sys.exit(common.corner_bench(run_bench))
