# ----------------------------------------------------------------------
# loop.py  loop gain of residue_stage in the amplify phase
# ----------------------------------------------------------------------

import math
import sys
from pathlib import Path

from arcsize.bench import common, stage
from arcsize.netlist import render

# ==== bench settings ===================================================

HOLD_NS             = 1000          # phi2 held before each reading
FINAL_NS            = 10            # end of the hold averaged
OUTPUTS_V           = (-0.9, 0.9)   # residues read, digit 0, across the range
AC_HZ               = 100           # holds open, far below the OTA's pole
AGREEMENT_DB        = 3.0           # transient against AC, review finding R5
SATURATION_MARGIN_V = 0.05          # Vds above Vdsat
HOLD_MISS_V         = 0.005         # held point against the transient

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
# Nets the held operating point starts from, at their transient values.
# With the first form of the holds every operating-point method failed
# at tt without them. The defaults are tt guesses for the transient.
NODESETS = {
    "ibias": 0.861, "voutp": 1.5, "voutn": 1.5, "xdut.sump": 1.5, "xdut.sumn": 1.5,
    "xdut.cmfb": 0.974, "xdut.vbn": 0.970, "xdut.vcmfb": 0.971, "xdut.vbp": 2.303,
    "xdut.xota.foldn": 2.883, "xdut.xota.foldp": 2.883, "xdut.xota.tail": 0.663,
    "xdut.xota.vbp": 2.303, "xdut.xota.vcp": 1.879, "xdut.xota.vcn": 1.398,
    "xdut.xota.srcn": 0.498, "xdut.xota.srcp": 0.498,
    "xdut.c1p": 1.5, "xdut.c1n": 1.5, "xdut.c2p": 1.5, "xdut.c2n": 1.5,
    "xdut.xcmfb.topp": 0.971, "xdut.xcmfb.topn": 0.971,
    "xdut.xcmfb.botp": 1.5, "xdut.xcmfb.botn": 1.5,
    "xdut.xcmfb.hold": 0.971, "xdut.xcmfb.mirror": 0.971, "xdut.xcmfb.tail": 2.0,
    # digit 0 forced: SELECT0 follows phi2
    "d": 0.0, "xdut.select1": 0.0, "xdut.select1b": 3.3, "xdut.select0": 3.3,
    "xdut.select0b": 0.0,
}
RAW = ("held_output_v", "miss_output_v", "miss_output_common_v", "miss_summing_common_v",
       "a0_ac", "a0_ac_phase_deg", "beta_ac",
       *(f"{prefix}_{name}" for name, _, _ in SATURATED for prefix in ("vds", "vdss")))


def comparator_nets(netlist_text, cell="latch_comparator"):
    """Inner nets of the comparator, which the held point also starts from.

    Its latches regenerate. With the first form of the holds the held
    point failed at ff_bcs until they started where the transient left
    them.
    """
    lines = netlist_text.replace("\n+", " ").splitlines()
    inside, ports, nets = False, set(), set()
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, ports = True, set(words[2:])
            continue
        if inside and head == ".ends":
            break
        if inside and head.startswith("x"):
            nets.update(word for word in words[1:-1] if "=" not in word)
    if not inside:
        raise common.BenchError(f"no subcircuit {cell} in the netlist")
    inner = sorted(net for net in nets - ports if net.upper() not in ("VDD", "VSS", "0"))
    # drop the model name, the last word before the parameters
    return [net for net in inner if not net.lower().startswith("sg13_")]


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


def held_point(raw, limit=HOLD_MISS_V):
    """Fail unless the last pass put the held point on the transient's."""
    names = ("miss_output_v", "miss_output_common_v", "miss_summing_common_v")
    misses = {name: raw[name] for name in names}
    far = {name: value for name, value in misses.items()
           if not math.isfinite(value) or abs(value) > limit}
    if far:
        raise common.BenchError("held point misses the transient's: " + ", ".join(
            f"{name} {value * 1e3:+.3f} mV" for name, value in far.items()))
    return max(abs(value) for value in misses.values())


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

def run_bench(header, netlist, folder, corner, vdd, sizes_path):
    sizes = render.load_sizes(sizes_path)
    plan = program(sizes, vdd)
    first = len(plan.warmup)
    reads = [plan.read_time(first + k) for k in range(len(OUTPUTS_V))]
    guesses = dict(NODESETS)
    for net in comparator_nets(Path(netlist).read_text()):
        guesses.setdefault(f"xdut.xcomp.{net.lower()}", round(vdd / 2, 3))
    loop = {"hold_at_ns": reads[-1], "ac_hz": AC_HZ,
            "nodesets": [{"index": index, "node": node, "guess": guess}
                         for index, (node, guess) in enumerate(guesses.items())],
            "saturated": [{"name": name, "instance": instance, "model": model}
                          for name, instance, model in SATURATED]}
    wave, start, raw = stage.run(header, netlist, folder, plan, "loop", corner, sizes,
                                 loop=loop,
                                 expect=RAW)
    common.need(raw, RAW)
    outputs, summing = [], []
    for read in reads:
        for name, target in (("output", outputs), ("summing", summing)):
            _, values = wave.window(name, read - FINAL_NS, read)
            if len(values) == 0:
                raise common.BenchError(f"no point in the {FINAL_NS} ns before {read} ns")
            target.append(float(values.mean()))
    held_point(raw)
    margin = saturation(raw)
    figures = loop_figures(transient_gain(outputs, summing), raw["a0_ac"], raw["beta_ac"])
    swing = stage.largest_swing(wave, plan)
    return {**figures, "saturation_margin_v": margin, "held_output_v": raw["held_output_v"],
            "swing_v": abs(swing.change_v), **start}


if __name__ == "__main__":
    sys.exit(common.corner_bench(run_bench))
