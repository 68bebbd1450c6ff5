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
OUTPUTS             = (-0.9, 0.9)   # residues read, digit 0, of Vref
AC_HZ               = 100           # holds open, far below the OTA's pole
AGREEMENT_DB        = 3.0           # transient against AC, review finding R5
SATURATION_MARGIN_V = 0.05          # Vds above Vdsat
HOLD_MISS_V         = 0.005         # held point against the transient
HOLD_CURRENT_A      = 1e-15         # any choke in the transient
CHOKES              = ("sp", "sn", "cm")   # summing nodes, CMFB node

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
# at tt without them. Each net's guess for the transient is named by the
# operating point of design.json it takes.
NODESET_NETS = {
    "ibias": "reference", "voutp": "common", "voutn": "common",
    "xdut.sump": "common", "xdut.sumn": "common",
    "xdut.cmfb": "vbn", "xdut.vbn": "vbn", "xdut.vcmfb": "vbn", "xdut.vbp": "vbp",
    "xdut.xota.foldn": "fold", "xdut.xota.foldp": "fold", "xdut.xota.tail": "tail",
    "xdut.xota.vbp": "vbp", "xdut.xota.vcp": "vcp", "xdut.xota.vcn": "vcn",
    "xdut.xota.srcn": "sink", "xdut.xota.srcp": "sink",
    "xdut.c1p": "common", "xdut.c1n": "common", "xdut.c2p": "common", "xdut.c2n": "common",
    "xdut.xcmfb.topp": "vbn", "xdut.xcmfb.topn": "vbn",
    "xdut.xcmfb.botp": "common", "xdut.xcmfb.botn": "common",
    "xdut.xcmfb.hold": "vbn", "xdut.xcmfb.mirror": "vbn", "xdut.xcmfb.tail": "amplifier",
    # digit 0 forced: SELECT0 follows phi2
    "d": "low", "xdut.select1": "low", "xdut.select1b": "high", "xdut.select0": "high",
    "xdut.select0b": "low",
}
OPERATING_POINT = ("vgs_reference", "vgs_vbn", "vsg_vbp", "vsd_source", "v_tail",
                   "vds_sink")
RAW = ("held_output_v", "miss_output_v", "miss_output_common_v", "miss_summing_common_v",
       "a0_ac", "a0_ac_phase_deg", "beta_ac",
       *(f"hold_{choke}_a" for choke in CHOKES),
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


def input_for(output_v, c1_units, c2_units, vref_v):
    """Differential input whose digit-0 residue is output_v, ideal gain."""
    ratio = c2_units / c1_units
    return (output_v - ratio * vref_v) / (1 + ratio)


def outputs(converter):
    """Residues read, V."""
    return tuple(share * converter.vref_v for share in OUTPUTS)


def program(sizes, vdd):
    converter = common.converter(sizes)
    array = sizes["cap_array"]
    levels = [input_for(value, array["c1_units"], array["c2_units"], converter.vref_v)
              for value in outputs(converter)]
    warm = stage.warmup(sizes, levels[0], 0)
    measured = [stage.Conversion(level, 0, HOLD_NS) for level in levels]
    return stage.design_program(sizes, warm, measured, vdd)


def nodesets(sizes, vdd):
    """Guess of each held net from the operating point of design.json."""
    point = sizes.get("operating_point")
    if not isinstance(point, dict):
        raise common.BenchError("design.json: no operating_point entry")
    for key in OPERATING_POINT:
        value = point.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise common.BenchError(f"design.json: operating_point.{key} is not a number: {value!r}")
    vbp = vdd - point["vsg_vbp"]
    levels = {
        "common":    sizes["fc_ota"]["vcm_v"],
        "reference": point["vgs_reference"],
        "vbn":       point["vgs_vbn"],
        "vbp":       vbp,
        "fold":      vdd - point["vsd_source"],
        "tail":      point["v_tail"],
        "sink":      point["vds_sink"],
        # cascode gates a gate voltage beyond the fold and the sink
        "vcp":       vbp - point["vsd_source"],
        "vcn":       point["vds_sink"] + point["vgs_vbn"],
        # PMOS pair of the CMFB amplifier, its gates near VBN
        "amplifier": point["vgs_vbn"] + point["vsg_vbp"],
        "low":       0.0,
        "high":      vdd,
    }
    return {net: round(levels[name], 3) for net, name in NODESET_NETS.items()}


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


def open_holds(raw, limit=HOLD_CURRENT_A):
    """Fail unless no choke carried current in the transient; largest, A."""
    common.need(raw, [f"hold_{choke}_a" for choke in CHOKES])
    currents = {choke: raw[f"hold_{choke}_a"] for choke in CHOKES}
    far = {choke: value for choke, value in currents.items()
           if not math.isfinite(value) or abs(value) > limit}
    if far:
        raise common.BenchError("holds carried current in the transient: " + ", ".join(
            f"{choke} {value:.3g} A" for choke, value in far.items()))
    return max(abs(value) for value in currents.values())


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
    reads = [plan.read_time(first + k) for k in range(len(OUTPUTS))]
    guesses = nodesets(sizes, vdd)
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
    hold_current = open_holds(raw)
    held_point(raw)
    margin = saturation(raw)
    figures = loop_figures(transient_gain(outputs, summing), raw["a0_ac"], raw["beta_ac"])
    swing = stage.largest_swing(wave, plan)
    return {**figures, "saturation_margin_v": margin, "held_output_v": raw["held_output_v"],
            "swing_v": abs(swing.change_v), "hold_current_pa": hold_current * 1e12, **start}


if __name__ == "__main__":
    sys.exit(common.corner_bench(run_bench))
