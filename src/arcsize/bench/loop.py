# ----------------------------------------------------------------------
# loop.py  loop gain of residue_stage in the amplify phase
# ----------------------------------------------------------------------

import math
import sys

from arcsize.bench import common, stage
from arcsize.netlist import render

# ==== bench settings ===================================================

HOLD_NS     = 1000            # phi2 held before each reading
FINAL_NS    = 10              # end of the hold averaged
OUTPUTS_V   = (-0.9, 0.9)     # differential residues read, digit 0; the gain across the range
AC_HZ       = 100             # far above the holds' corner, far below the OTA pole
AGREEMENT_DB = 3.0            # transient against AC, review finding R5
SATURATION_MARGIN_V = 0.05    # Vds above Vdsat

# name, instance in fc_ota, model
SATURATED = (
    ("input_p",    "xm1",   "nsg13_hv_nmos"),
    ("input_n",    "xm2",   "nsg13_hv_nmos"),
    ("pcascode_p", "xmpc1", "nsg13_hv_pmos"),
    ("pcascode_n", "xmpc2", "nsg13_hv_pmos"),
    ("ncascode_p", "xmnc1", "nsg13_hv_nmos"),
    ("ncascode_n", "xmnc2", "nsg13_hv_nmos"),
    ("sink_p",     "xmn1",  "nsg13_hv_nmos"),
    ("sink_n",     "xmn2",  "nsg13_hv_nmos"),
    ("sink_cmfb_p", "xmn1c", "nsg13_hv_nmos"),
    ("sink_cmfb_n", "xmn2c", "nsg13_hv_nmos"),
)
RAW = ("held_output_v", "a0_ac", "a0_ac_phase_deg", "beta_ac",
       *(f"{prefix}_{name}" for name, _, _ in SATURATED for prefix in ("vds", "vdss")))


def input_for(output_v, c1_units, c2_units):
    """Differential input whose digit-0 residue is output_v, ideal gain."""
    ratio = c2_units / c1_units
    return (output_v - ratio * stage.VREF_V) / (1 + ratio)


def program(sizes, vdd):
    array = sizes["cap_array"]
    levels = [input_for(value, array["c1_units"], array["c2_units"]) for value in OUTPUTS_V]
    warm = stage.warmup(sizes, levels[0], 0)
    measured = [stage.Conversion(level, 0, HOLD_NS) for level in levels]
    return stage.Program(sizes["clock"], warm, measured, sizes["fc_ota"]["vcm_v"], vdd)


# ==== figures ==========================================================

def transient_gain(outputs, summing):
    """A0 = -dVout/dVx over the two held levels."""
    if len(outputs) != 2 or len(summing) != 2:
        raise common.BenchError("transient gain needs two held levels")
    change = summing[1] - summing[0]
    if change == 0 or not math.isfinite(change):
        raise common.BenchError("summing node did not move between the held levels")
    gain = -(outputs[1] - outputs[0]) / change
    if gain <= 0:
        raise common.BenchError(f"transient gain {gain:.4g} has the wrong sign")
    return gain


def saturation(raw, margin=SATURATION_MARGIN_V):
    """Fail unless every listed device has |Vds| above |Vdsat| plus margin."""
    short = []
    for name, _, _ in SATURATED:
        vds, vdss = abs(raw[f"vds_{name}"]), abs(raw[f"vdss_{name}"])
        if vds < vdss + margin:
            short.append(f"{name} Vds {vds:.3f} V, Vdsat {vdss:.3f} V")
    if short:
        raise common.BenchError("not saturated at the held point: " + "; ".join(short))
    return min(abs(raw[f"vds_{name}"]) - abs(raw[f"vdss_{name}"]) for name, _, _ in SATURATED)


def loop_figures(a0_transient, a0_ac, beta, agreement_db=AGREEMENT_DB):
    if not 0 < beta < 1:
        raise common.BenchError(f"feedback factor {beta:.4g} is not between 0 and 1")
    if a0_ac <= 0:
        raise common.BenchError(f"AC gain {a0_ac:.4g} is not positive")
    transient_db = 20 * math.log10(a0_transient * beta)
    ac_db = 20 * math.log10(a0_ac * beta)
    if abs(transient_db - ac_db) > agreement_db:
        raise common.BenchError(f"loop gain {transient_db:.2f} dB in transient against "
                                f"{ac_db:.2f} dB in AC, more than {agreement_db:g} dB apart")
    return {"loop_gain_db": transient_db, "loop_gain_ac_db": ac_db,
            "a0_db": 20 * math.log10(a0_transient), "a0_ac_db": 20 * math.log10(a0_ac),
            "beta": beta}


# ==== signoff entry ====================================================

def run_bench(header, netlist, folder, corner="", vdd=3.3, sizes_path=render.SIZES):
    sizes = render.load_sizes(sizes_path)
    plan = program(sizes, vdd)
    first = len(plan.warmup)
    reads = [plan.read_time(first + k) for k in range(len(OUTPUTS_V))]
    loop = {"hold_at_ns": reads[-1], "ac_hz": AC_HZ,
            "saturated": [{"name": name, "instance": instance, "model": model}
                          for name, instance, model in SATURATED]}
    wave, start, raw = stage.run(header, netlist, folder, plan, "loop", corner, sizes,
                                 options="reltol=1e-6 vntol=1e-9 abstol=1e-15", loop=loop,
                                 expect=RAW)
    common.need(raw, RAW)
    outputs, summing = [], []
    for read in reads:
        for name, target in (("output", outputs), ("summing", summing)):
            _, values = wave.window(name, read - FINAL_NS, read)
            if len(values) == 0:
                raise common.BenchError(f"no point in the {FINAL_NS} ns before {read} ns")
            target.append(float(values.mean()))
    # the held point must be the transient's
    if abs(raw["held_output_v"] - outputs[-1]) > 0.05:
        raise common.BenchError(f"held point output {raw['held_output_v']:+.4f} V against "
                                f"{outputs[-1]:+.4f} V in the transient")
    margin = saturation(raw)
    figures = loop_figures(transient_gain(outputs, summing), raw["a0_ac"], raw["beta_ac"])
    return {**figures, "saturation_margin_v": margin, "held_output_v": raw["held_output_v"],
            **start}


def measure():
    header, netlist, folder = common.signoff_inputs()
    return run_bench(header, netlist, folder, common.corner(), common.supply())


def main():
    return common.main_wrapper(measure)


if __name__ == "__main__":
    sys.exit(main())
