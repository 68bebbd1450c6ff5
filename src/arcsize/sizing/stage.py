# ----------------------------------------------------------------------
# stage.py  sizing chain of the residue stage to design.json
# ----------------------------------------------------------------------

import json
import math
import os
import tempfile
from pathlib import Path

from arcsize import spec as specification
from arcsize.sizing import clock, cmfb, comparator, feedback, gmid, noise, ota, settling, switch

NOISE_AIM     = 0.95         # total aimed at this share of the budget, worst corner
WIRING_SHARE  = 0.02         # wiring of a summing, output or plate net against Cs
PLATE_SHARE   = 0.10         # bottom plate to substrate against its capacitor, extracted array
GM_ID_INPUT   = (10.0, 11.0, 12.0, 13.0, 14.0, 15.0, 16.0, 17.0, 18.0)
PM_LEAST_DEG  = 65.0         # predicted, before extraction
CURRENT_STEPS = 4            # current steps the drawn unit may add
A0_MARGIN_DB  = 6.0          # over the loop-gain need, worst corner

# start of the iteration, from the specification: the amplify part takes
# this share of the aimed noise power and the sampled part the rest, on a
# Cs whose summing node carries this share of Cs as Cin besides the wiring
START_AMP_SHARE   = 0.25
START_INPUT_SHARE = 0.10

# corners of each budget; every figure is also predicted at the rest
NOISE_CORNER    = "ff_hot_low"     # 85 C and bcs, review finding R3
SETTLING_CORNERS = ("ss_wcs", "ss_hot_low")


class StageError(Exception):
    pass


# what refuses one candidate input gm/Id; the search goes on to the next
REFUSALS = (ota.SizingError, noise.NoiseError, settling.SettlingError, feedback.FeedbackError,
            switch.SwitchError)


# ==== one candidate ====================================================

def loop_gain_need_db(spec):
    # static error of the settling accuracy, 1/2000 at 0.05 %
    return -20 * math.log10(spec.settling_accuracy_pct / 100)


class Candidate:
    """Fixed point of one input gm/Id over Cs, Cin, load, current and noise."""

    def __init__(self, spec, tables, c1, c2, gm_id_in, switches, lengths=None):
        self.spec, self.tables = spec, tables
        self.c1, self.c2, self.units = c1, c2, c1 + c2
        self.gm_id_in = gm_id_in
        self.lengths = {**ota.floor_lengths(), **(lengths or {})}
        self.length_steps = []
        self.corners = ota.corners(spec)
        share = comparator.stage_share_s(spec, tables)
        self.allocation = settling.allocation(spec.half_period_s, spec.settling_time_s, share,
                                              clock.GAP_S)
        self.phases = clock.clock(spec, share)
        self.cmim = {name: noise.cmim(name) for name in ("typ", "bcs", "wcs")}
        self.match = noise.cmim_match()
        self.switches = switches         # unit gate: unit_ohm, closed_f, open_f a corner

    # ---- capacitors
    def capacitors(self, side_um, corner):
        unit = self.cmim[corner.cap].unit(side_um)
        return self.c1 * unit, self.c2 * unit

    def cmfb_f(self, side_um, corner):
        """Sense and refresh capacitors on one output, as sc_cmfb draws them."""
        drawn = cmfb.capacitors(self.units * self.cmim["typ"].unit(side_um), self.cmim["typ"],
                                self.match, self.spec.vref_v)
        model = self.cmim[corner.cap]
        return model.unit(drawn["sense_w"]) + model.unit(drawn["refresh_w"])

    def unit_side(self, state, exact=False):
        corner = self.corners[NOISE_CORNER]
        gain = self.spec.target_gain
        budget = (NOISE_AIM * self.spec.noise_budget_vrms) ** 2
        # wiring at the corner's capacitance, from the typical Cs of the iterate
        cs_scale = self.cmim[corner.cap].unit(5.0) / self.cmim["typ"].unit(5.0)
        cp = state["cin_f"] + WIRING_SHARE * state["cs_f"] * cs_scale
        model = self.cmim[corner.cap]
        # The amplify part falls about as 1/Cs, through the load, so the
        # budget is shared at its power times the iterate's Cs at the
        # corner. Taken as a fixed power it would move Cs against itself,
        # and the iteration diverges once it exceeds the sampled part.
        previous = self.units * model.unit(self.cmim["typ"].exact_side(state["cs_f"] / self.units))
        least = noise.least_cs(budget, cp, corner.temperature_c,
                               state["amp_v2"] / gain ** 2 * previous)
        # the iteration runs on the exact side; the drawn side is rounded up
        return model.exact_side(least / self.units) if exact else model.side_for(least / self.units)

    def network(self, side_um, corner, cin_f):
        c1, c2 = self.capacitors(side_um, corner)
        cs = c1 + c2
        cpar = WIRING_SHARE * cs
        beta = feedback.beta(c1, c2, cin_f, cpar)
        return {"c1_f": c1, "c2_f": c2, "cs_f": cs, "cpar_f": cpar, "beta": beta,
                # next stage samples on the same Cs; C1 hangs off the output
                "load_f": cs + c1 * (1 - beta) + self.cmfb_f(side_um, corner)}

    # ---- switches and the amplify step
    def switch_units(self, side_um, closed_loop_hz):
        """Unit counts of the switch roles, as the switch sizing draws them."""
        slow = self.cmim["wcs"].unit(side_um)
        limits = switch.targets(self.spec, self.phases, self.c1 * slow, self.c2 * slow,
                                closed_loop_hz)
        worst = max(self.switches["unit_ohm"].values())
        return {role: switch.units(worst, limit) for role, limit in limits.items()}

    def amplify(self, side_um, name, figures, units, i_side_a):
        """Edge voltage and step time at a corner, the OTA at i_side_a."""
        corner = self.corners[name]
        c1, c2 = self.capacitors(side_um, corner)
        network = amplify_network(c1, c2, figures["cin_f"], figures["output_f"], c1 + c2,
                                  self.cmfb_f(side_um, corner), units,
                                  unit_gate(self.switches, name))
        amplifier = settling.Amplifier(i_side_a, figures["gm_id_in"] * i_side_a,
                                       figures["fold_pole_hz"])
        swing = settling.Swing(figures["swing_low_v"], figures["swing_high_v"],
                               self.spec.supply_min_v / 2, corner.supply_v)
        return network, amplify_step(self.spec, self.phases, network, amplifier, swing)

    # ---- one step of the iteration
    def step(self, state):
        side = self.unit_side(state, exact=True)
        design = ota.size(self.spec, self.tables, state["i_side_a"], self.gm_id_in, exact=True,
                          lengths=self.lengths)
        # device figures only; the load and beta given here are not used
        names = set(SETTLING_CORNERS) | {NOISE_CORNER, "tt"}
        device = {name: ota.predict(design, self.tables, self.corners[name], 1e-12, 0.5)
                  for name in names}
        bandwidths = []
        for name in SETTLING_CORNERS:
            net = self.network(side, self.corners[name], device[name]["cin_f"])
            bandwidths.append(settling.closed_loop_bandwidth(
                net["load_f"] + device[name]["output_f"], state["i_side_a"], net["beta"],
                device[name]["gm_id_in"]))
        units = self.switch_units(side, min(bandwidths))
        currents = []
        for name in SETTLING_CORNERS:
            def settle(current, name=name):
                return self.amplify(side, name, device[name], units, current)[1][1].total_s
            currents.append(settling.least_current(settle, self.allocation.aim_s,
                                                   state["i_side_a"]))
        noisy = device[NOISE_CORNER]
        net = self.network(side, self.corners[NOISE_CORNER], noisy["cin_f"])
        amp = noise.amplify_output_power(noisy["white_v2_hz"], noisy["flicker_v2"], net["beta"],
                                         noisy["gm_in_s"], net["load_f"] + noisy["output_f"])
        cin_worst = max(device[name]["cin_f"] for name in ("tt", NOISE_CORNER))
        typical = self.network(side, self.corners["tt"], cin_worst)
        return {"cs_f": typical["cs_f"], "cin_f": cin_worst, "i_side_a": max(currents),
                "amp_v2": amp}

    def start(self):
        """First iterate, from the specification alone.

        The amplify part takes START_AMP_SHARE of the aimed noise power at
        the noise corner and kT/C the rest, on a summing node that carries
        Cin of START_INPUT_SHARE of Cs and the wiring. The current slews
        and settles the whole swing of a side on the next stage's Cs and
        C1 (1 - beta) within the settling aim.
        """
        spec, corner = self.spec, self.corners[NOISE_CORNER]
        aim = (NOISE_AIM * spec.noise_budget_vrms) ** 2
        amp_input = START_AMP_SHARE * aim
        two_kt = 2 * noise.BOLTZMANN * (corner.temperature_c + noise.KELVIN)
        cs = two_kt * (1 + START_INPUT_SHARE + WIRING_SHARE) / (aim - amp_input)
        cin = START_INPUT_SHARE * cs
        c1 = cs * self.c1 / self.units
        beta = feedback.beta(c1, cs - c1, cin, WIRING_SHARE * cs)
        load = cs + c1 * (1 - beta)
        current = settling.settle_time(load, 1.0, beta, self.gm_id_in, spec.vref_v,
                                       spec.settling_error_side_v) / self.allocation.aim_s
        return {"cs_f": cs, "cin_f": cin, "i_side_a": current,
                "amp_v2": amp_input * spec.target_gain ** 2}

    def solve(self, start=None):
        """Fixed point from start, by default the specification's first iterate."""
        state, count = feedback.fixed_point(self.step, start or self.start(),
                                            limit=feedback.ITERATION_LIMIT)
        self.iterations = count
        return state

    # ---- lengths from the loop-gain need
    def loop_figures(self, design, side_um):
        """Worst predicted loop gain (dB) and phase margin (deg) over the corners."""
        gains, margins = [], []
        for corner in self.corners.values():
            first = ota.predict(design, self.tables, corner, 1e-12, 0.5)
            net = self.network(side_um, corner, first["cin_f"])
            figures = ota.predict(design, self.tables, corner, net["load_f"], net["beta"])
            gains.append(figures["a0_db"] + feedback.db(net["beta"]))
            margins.append(figures["pm_deg"])
        return min(gains), min(margins)

    def lengthen(self, state, target_db):
        """Longer gain-setting devices for target_db at the iterate state."""
        side = self.unit_side(state, exact=True)
        self.lengths, steps = ota.lengthen(
            self.spec, self.tables, state["i_side_a"], self.gm_id_in, self.lengths,
            lambda design: self.loop_figures(design, side), target_db, PM_LEAST_DEG)
        self.length_steps.extend(steps)


# ==== whole chain ======================================================

def size(spec, switches, tables=None, trim_folder=None):
    """Every size and predicted figure of fc_ota and cap_array.

    switches holds the unit gate's simulated unit_ohm, closed_f and
    open_f at each corner. Without trim_folder the VBN mirror keeps its
    table ratio and no simulation runs.
    """
    check_switches(spec, switches)
    tables = tables or ota.Tables()
    need_db = loop_gain_need_db(spec)
    window = (spec.gain_min, spec.gain_max)
    c1, c2 = feedback.counts(spec.target_gain, window)
    results, refused = [], {}
    for gm_id_in in GM_ID_INPUT:
        candidate = Candidate(spec, tables, c1, c2, gm_id_in, switches)
        try:
            state, built = sized(candidate, need_db + A0_MARGIN_DB)
        except REFUSALS as error:
            refused[gm_id_in] = str(error).splitlines()[0]
            continue
        worst_pm = min(p["pm_deg"] for p in built["predictions"].values())
        worst_loop = min(p["loop_gain_db"] for p in built["predictions"].values())
        if worst_pm < PM_LEAST_DEG:
            refused[gm_id_in] = f"phase margin {worst_pm:.1f} deg below {PM_LEAST_DEG}"
            continue
        if worst_loop < need_db + A0_MARGIN_DB:
            refused[gm_id_in] = (f"loop gain {worst_loop:.1f} dB below {need_db:.1f} dB "
                                 f"plus {A0_MARGIN_DB} dB")
            continue
        results.append((built, candidate, state))
    best = None
    while results and best is None:
        chosen = choose(results)
        if trim_folder is None:
            best = chosen[0]
            break
        # a candidate whose trim fails gives way to the next
        try:
            best = build(chosen[1], chosen[2], trim_folder)
        except REFUSALS as error:
            refused[chosen[0]["gm_id_input"]] = "trim: " + str(error).splitlines()[0]
            results.remove(chosen)
    if best is None:
        reasons = "\n".join(f"  gm/Id {key:g}: {refused[key]}" for key in sorted(refused))
        raise StageError(f"no input gm/Id gives a design:\n{reasons}")
    best["candidates"] = {f"{item['gm_id_input']:g}": item["fc_ota"]["source_ua"] for item, _, _ in results}
    best["refused"] = {f"{key:g}": refused[key] for key in sorted(refused)}
    # gain window at the worst A0
    ratio = (best["cap_array"]["cin_ff"] + best["cap_array"]["cpar_ff"]) / best["cap_array"]["cs_ff"]
    a0_values = [feedback.from_db(p["a0_db"]) for p in best["predictions"].values()]
    low, high = feedback.worst_gains(c1, c2, ratio, a0_values)
    if not (window[0] <= low and high <= window[1]):
        raise StageError(f"gain {low:.4f} to {high:.4f} leaves the window {window[0]} to {window[1]}")
    best["gain"] = {"counted": (c1 + c2) / c1, "worst_low": low, "worst_high": high}
    return best


def sized(candidate, target_db):
    """Fixed point and drawn design, the lengths stepped until the loop gain meets target_db.

    Each round solves the iteration at the candidate's lengths and draws
    it. While the drawn design's worst predicted loop gain falls short, the
    gain-setting devices are lengthened at that iterate and the iteration
    runs again from it; the search fails when no longer device raises the
    gain.
    """
    state = None
    while True:
        state = candidate.solve(state)
        built = build(candidate, state)
        worst = min(p["loop_gain_db"] for p in built["predictions"].values())
        if worst >= target_db:
            return state, built
        candidate.lengthen(state, target_db)


def choose(results):
    """Least supply current, then the smaller input pair."""
    return min(results, key=lambda item: (item[0]["fc_ota"]["source_ua"], item[0]["gm_id_input"]))


def build(candidate, state, trim_folder=None):
    """Sizes at the fixed point, current rounded, figures at every corner.

    The iteration runs on the exact unit and the drawn unit is rounded up,
    so the current takes another step while a settling corner misses the
    aim.
    """
    i_side = math.ceil(state["i_side_a"] / ota.SIDE_STEP_A - 1e-9) * ota.SIDE_STEP_A
    for _ in range(CURRENT_STEPS + 1):
        built = drawn(candidate, state, i_side, trim_folder)
        slowest = max(built["predictions"][name]["settle_s"] for name in SETTLING_CORNERS)
        if slowest <= candidate.allocation.aim_s:
            return built
        i_side += ota.SIDE_STEP_A
    raise StageError(f"drawn unit misses the {candidate.allocation.aim_s * 1e9:.4g} ns aim "
                     f"after {CURRENT_STEPS} more current steps")


def drawn(candidate, state, i_side, trim_folder=None):
    """Design at one side current on the drawn unit."""
    spec, tables = candidate.spec, candidate.tables
    design = ota.size(spec, tables, i_side, candidate.gm_id_in, lengths=candidate.lengths)
    if trim_folder is not None:
        ota.trim_reference(spec, design, trim_folder)
    side = candidate.unit_side(state)
    predictions, noise_figures = {}, {}
    for name, corner in candidate.corners.items():
        first = ota.predict(design, tables, corner, 1e-12, 0.5)
        net = candidate.network(side, corner, first["cin_f"])
        figures = ota.predict(design, tables, corner, net["load_f"], net["beta"])
        load = net["load_f"] + figures["output_f"]
        amp = noise.amplify_output_power(figures["white_v2_hz"], figures["flicker_v2"],
                                         net["beta"], figures["gm_in_s"], load)
        sampled = noise.sampled_power(net["cs_f"], net["cpar_f"] + figures["cin_f"],
                                      corner.temperature_c)
        total = noise.input_power(sampled, amp, spec.target_gain)
        figures.update({
            "beta":             net["beta"],
            "load_f":           load,
            "loop_gain_db":     figures["a0_db"] + feedback.db(net["beta"]),
            "slew_v_per_us":    settling.slew_rate(load, i_side) * 1e-6,
            "closed_loop_hz":   settling.closed_loop_bandwidth(load, i_side, net["beta"],
                                                               figures["gm_id_in"]),
            "sampled_uv":       math.sqrt(sampled) * 1e6,
            "amp_out_uv":       math.sqrt(amp) * 1e6,
            "amp_input_uv":     math.sqrt(amp) / spec.target_gain * 1e6,
            "input_noise_uv":   math.sqrt(total) * 1e6,
        })
        predictions[name] = figures
    # the switch sizing takes the slowest closed loop of all corners
    units = candidate.switch_units(side, min(p["closed_loop_hz"] for p in predictions.values()))
    for name, figures in predictions.items():
        network, (edge, time) = candidate.amplify(side, name, figures, units, i_side)
        figures.update({
            "effective_f":      network.effective_f,
            "edge_v":           edge,
            "step_v":           spec.vref_v - edge,
            "shared_v":         time.shared_v,
            "slew_s":           time.slew_s,
            "linear_s":         time.linear_s,
            "settle_s":         time.total_s,
        })
    tt = candidate.network(side, candidate.corners["tt"], predictions["tt"]["cin_f"])
    return {
        "gm_id_input": candidate.gm_id_in,
        "fc_ota": {
            "ibias_ua":  round(ota.IBIAS_A * 1e6, 6),
            "tail_ua":   round(2 * i_side * 1e6, 6),
            "source_ua": round(2 * i_side * 1e6, 6),
            "vcm_v":     design.vcm_v,
            "load_pf":   round(tt["load_f"] * 1e12, 4),
            "devices":   design.devices,
        },
        "cap_array": {
            "unit_w":    side,
            "unit_l":    side,
            "c1_units":  candidate.c1,
            "c2_units":  candidate.c2,
            "cs_ff":     tt["cs_f"] * 1e15,
            "cin_ff":    predictions["tt"]["cin_f"] * 1e15,
            "cpar_ff":   tt["cpar_f"] * 1e15,
        },
        "operating_point": design.voltages,
        "checks": design.checks,
        "lengths": {
            "roles":     list(ota.LENGTH_ROLES),
            "floor_um":  ota.floor_lengths(),
            "chosen_um": dict(candidate.lengths),
            "steps":     list(candidate.length_steps),
            "target_db": loop_gain_need_db(spec) + A0_MARGIN_DB,
        },
        "budgets": {
            "settling_aim_ns":   round(candidate.allocation.aim_s * 1e9, 6),
            "settling_budget_ns": round(candidate.allocation.budget_s * 1e9, 6),
            "comparator_ns":     round(candidate.allocation.comparator_s * 1e9, 6),
            "noise_aim_uv":      NOISE_AIM * spec.noise_budget_vrms * 1e6,
            "loop_gain_need_db": loop_gain_need_db(spec),
        },
        "iterations": candidate.iterations,
        "amplify_step": {
            "units":          units,
            "unit_ohm":       dict(candidate.switches["unit_ohm"]),
            "unit_closed_ff": {key: value * 1e15 for key, value in candidate.switches["closed_f"].items()},
            "unit_open_ff":   {key: value * 1e15 for key, value in candidate.switches["open_f"].items()},
            "plate_share":    PLATE_SHARE,
            "wiring_share":   WIRING_SHARE,
        },
        "predictions": predictions,
    }


# ==== amplify step =====================================================

def amplify_network(c1_f, c2_f, cin_f, drains_f, next_f, cmfb_f, units, unit, allowances=True):
    """One side of the stage around the OTA at a corner.

    unit holds the unit gate's ohm, closed_f and open_f there. The
    allowances are the array's plate parasitics and the wiring of each
    net; without them the network is the schematic's.
    """
    cs = c1_f + c2_f
    wiring = WIRING_SHARE * cs if allowances else 0.0
    plate = PLATE_SHARE if allowances else 0.0
    closed, opened, ohm = unit["closed_f"], unit["open_f"], unit["ohm"]
    # next stage, CMFB capacitors, the OTA's drains and wiring
    node = next_f + cmfb_f + drains_f + wiring
    return settling.Network(
        c1_f          = c1_f,
        c2_f          = c2_f,
        summing_f     = cin_f + wiring + units["summing"] * opened,
        plate1_f      = plate * c1_f + wiring + units["feedback"] * closed + units["sample"] * opened,
        plate2_f      = (plate * c2_f + wiring + units["reference"] * (closed + opened)
                         + units["sample"] * opened),
        output_f      = node + units["feedback"] * closed,
        open_f        = node + units["feedback"] * opened,
        feedback_ohm  = ohm / units["feedback"],
        reference_ohm = ohm / units["reference"],
        sample_ohm    = ohm / units["sample"],
        summing_ohm   = ohm / units["summing"],
    )


def amplify_step(spec, phases, network, amplifier, swing):
    """Edge voltage and time of the step from a residue of -Vref to +Vref.

    The previous conversion left C1's plate at -Vref and C2's at the
    digit-0 reference, and the next input is +Vref, so both plates step
    by 2 Vref when phi1 samples it.
    """
    vref = spec.vref_v
    edge = settling.edge_voltage(network, amplifier, swing, -vref, 2 * vref, 2 * vref,
                                 phases.phi1e_fall_s)
    return edge, settling.step_time(network, amplifier, settling.Step(edge, vref, vref),
                                    spec.settling_error_v)


def drawn_step(design, corner, next_f, allowances=False):
    """Network and OTA figures of a corner from design.json.

    The CMFB capacitors are those drawn in sc_cmfb and the next stage is
    next_f; without allowances the network is the schematic's.
    """
    spec = specification.StageSpec.model_validate(design["spec"])
    cap = noise.cmim(ota.corners(spec)[corner].cap)
    array, cmfb_cell = design["cap_array"], design["sc_cmfb"]
    unit = cap.unit(array["unit_w"])
    cmfb_f = cap.unit(cmfb_cell["sense_w"]) + cap.unit(cmfb_cell["refresh_w"])
    figures, step = design["predictions"][corner], design["amplify_step"]
    switches = {"unit_ohm": step["unit_ohm"],
                "closed_f": {key: value * 1e-15 for key, value in step["unit_closed_ff"].items()},
                "open_f":   {key: value * 1e-15 for key, value in step["unit_open_ff"].items()}}
    network = amplify_network(array["c1_units"] * unit, array["c2_units"] * unit, figures["cin_f"],
                              figures["output_f"], next_f, cmfb_f, step["units"],
                              unit_gate(switches, corner), allowances)
    i_side = design["fc_ota"]["source_ua"] / 2 * 1e-6
    return network, settling.Amplifier(i_side, figures["gm_in_s"], figures["fold_pole_hz"])


def unit_gate(switches, corner):
    return {"ohm":      switches["unit_ohm"][corner],
            "closed_f": switches["closed_f"][corner],
            "open_f":   switches["open_f"][corner]}


def check_switches(spec, switches):
    """Unit gate figures at every corner the core predicts, or fail."""
    if not isinstance(switches, dict):
        raise StageError(f"unit gate figures missing (got {switches!r})")
    for key in ("unit_ohm", "closed_f", "open_f"):
        values = switches.get(key)
        if not isinstance(values, dict):
            raise StageError(f"unit gate figures: {key} missing")
        for name in ota.corners(spec):
            value = values.get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not (
                    math.isfinite(value) and value > 0):
                raise StageError(f"unit gate figures: {key} at {name} is {value!r}")


def switch_figures(spec, folder):
    """Simulated resistance and terminal capacitance of the unit gate."""
    vcm = spec.supply_min_v / 2
    return {"unit_ohm": switch.unit_resistance(spec, folder),
            **switch.unit_capacitance(spec, vcm, folder)}


# ==== switches, CMFB and bias ==========================================

def peripherals(spec, design):
    """Clock, switch units, CMFB capacitors and follower, bias copy and supply."""
    share = comparator.stage_share_s(spec)
    phases = clock.clock(spec, share)
    array = design["cap_array"]
    c1_units, c2_units = array["c1_units"], array["c2_units"]
    slow = noise.cmim("wcs").unit(array["unit_w"])
    closed_loop = min(p["closed_loop_hz"] for p in design["predictions"].values())
    switches = switch.size(
        spec, phases, c1_units * slow, c2_units * slow,
        cs_f=array["cs_ff"] * 1e-15, cp_f=(array["cin_ff"] + array["cpar_ff"]) * 1e-15,
        closed_loop_hz=closed_loop, gain=design["gain"]["counted"],
        vcm_v=design["fc_ota"]["vcm_v"], worst=design["amplify_step"]["unit_ohm"])
    units = switches.pop("units")
    capacitors = cmfb.capacitors(array["cs_ff"] * 1e-15, noise.cmim("typ"), noise.cmim_match(),
                                 spec.vref_v)
    devices = design["fc_ota"]["devices"]
    ibias_ua = design["fc_ota"]["ibias_ua"]
    follower = cmfb.amplifier(devices, ibias_ua * 1e-6, design["fc_ota"]["tail_ua"] / 2 * 1e-6)
    # the bias copy draws IBIAS once; the follower its tail
    branches = {
        "fc_ota_ua":   round(design["predictions"]["tt"]["idd_a"] * 1e6, 3),
        "copies_ua":   ibias_ua,
        "follower_ua": round(cmfb.AMP_TAIL_A * 1e6, 3),
    }
    # each select line drives the same gate of two reference switches
    unit = max(switches["nmos_w"], switches["pmos_w"])
    latch = comparator.size(spec, switch_gate_um=2 * units["reference"] * unit)
    comparator.check(latch["devices"])
    comparator.check_share(latch, share)
    return {
        "clock":       phases.as_ns(),
        "tg_switch":   {key: switches[key] for key in ("nmos_w", "nmos_l", "pmos_w", "pmos_l")},
        "switches":    {key: value for key, value in switches.items()
                        if key not in ("nmos_w", "nmos_l", "pmos_w", "pmos_l")},
        "sc_cmfb":     {**capacitors, **cmfb.switches(
                            switches, max(switches["unit_worst_ohm"].values()),
                            capacitors["refresh_ff"] * 1e-15, phases.amplify_s, closed_loop),
                        "devices": follower},
        "bias":        {"devices": cmfb.bias(devices)},
        "latch_comparator": latch,
        "residue_stage": {"units": units,
                          "next_load_ff": round(array["cs_ff"], 3)},
        "supply":      {**branches, "total_ua": round(sum(branches.values()), 3)},
    }


# ==== design.json ======================================================

def table_corners(spec):
    return sorted({corner.table for corner in ota.corners(spec).values()})


def write(spec_path, outdir="build", jobs=2):
    """Size the stage of spec_path into OUTDIR/NAME/design.json; nothing on failure."""
    spec_path = Path(spec_path)
    stage = specification.load(spec_path)
    gmid.build(table_corners(stage), jobs=jobs, report=gmid.progress)
    runs = Path(outdir) / "runs" / "size" / stage.name
    design = size(stage, switch_figures(stage, runs), trim_folder=runs)
    design.update(peripherals(stage, design))
    design = {
        "generator": f"arcsize size {spec_path.as_posix()}",
        "spec_file": spec_path.name,
        "kit_key":   gmid.kit_key(),
        "spec":      stage.model_dump(),
        **design,
    }
    target = Path(outdir) / stage.name / "design.json"
    target.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=target.parent, prefix=".design.", suffix=".json")
    try:
        with os.fdopen(handle, "w") as stream:
            json.dump(design, stream, indent=2, sort_keys=False)
            stream.write("\n")
        os.chmod(temporary, 0o644)
        os.replace(temporary, target)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return target
