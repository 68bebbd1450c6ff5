# ----------------------------------------------------------------------
# noise.py  kT/C budget, sampling capacitor and unit capacitor
# ----------------------------------------------------------------------

import math
import re
from dataclasses import dataclass
from pathlib import Path

BOLTZMANN = 1.380649e-23     # J/K
KELVIN    = 273.15
UNIT_STEP = 0.05             # um, unit side step
UNIT_LEAST = 2.0             # um, unit side floor


class NoiseError(Exception):
    pass


# ==== kT/C =============================================================

def kt_over_c(capacitance_f, temperature_c):
    """Single-ended kT/C noise power, V^2."""
    if capacitance_f <= 0:
        raise NoiseError(f"capacitance must be positive, got {capacitance_f}")
    return BOLTZMANN * (temperature_c + KELVIN) / capacitance_f


def sampled_power(cs_f, cp_f, temperature_c):
    """Differential charge frozen on the summing nodes over Cs, V^2."""
    # the parasitic shares the switch noise, so the charge is larger than kT/Cs
    if cp_f < 0:
        raise NoiseError(f"summing-node parasitic must not be negative, got {cp_f}")
    return 2 * kt_over_c(cs_f, temperature_c) * (cs_f + cp_f) / cs_f


def input_power(sampled_v2, amplify_output_v2, gain):
    """Input-referred total: only the amplify part is divided by the gain."""
    if gain <= 0:
        raise NoiseError(f"gain must be positive, got {gain}")
    return sampled_v2 + amplify_output_v2 / gain ** 2


def least_cs(sampled_v2, cp_f, temperature_c, amplify_v2_f=0.0):
    """Smallest Cs whose sampled power stays within sampled_v2, F.

    amplify_v2_f is a further part that falls as 1/Cs, given as its power
    times Cs (V^2 F); the total of both then stays within sampled_v2.
    """
    if sampled_v2 <= 0:
        raise NoiseError(f"no room left for the sampled noise ({sampled_v2:.4g} V^2)")
    if amplify_v2_f < 0:
        raise NoiseError(f"amplify part must not be negative, got {amplify_v2_f:.4g} V^2 F")
    two_kt = 2 * BOLTZMANN * (temperature_c + KELVIN)
    linear = two_kt + amplify_v2_f
    # root of v2 Cs^2 - (2kT + a) Cs - 2kT Cp = 0
    return (linear + math.sqrt(linear ** 2 + 4 * sampled_v2 * two_kt * cp_f)) / (2 * sampled_v2)


# ==== amplify phase ====================================================

def amplify_output_power(white_v2_hz, flicker_v2, beta, gm_s, load_f, low_hz=1.0):
    """Output noise of the closed amplify loop, one pole, V^2.

    white_v2_hz: input-referred white density; flicker_v2: input-referred
    flicker density at 1 Hz (V^2/Hz times Hz).
    """
    if not (0 < beta <= 1 and gm_s > 0 and load_f > 0):
        raise NoiseError(f"amplify loop needs 0 < beta <= 1, gm > 0, load > 0 "
                         f"(got {beta}, {gm_s}, {load_f})")
    closed_hz = beta * gm_s / (2 * math.pi * load_f)
    if closed_hz <= low_hz:
        raise NoiseError(f"closed-loop bandwidth {closed_hz:.4g} Hz below {low_hz} Hz")
    noise_bandwidth_hz = math.pi / 2 * closed_hz
    white = white_v2_hz * noise_bandwidth_hz
    # 1/f under one pole: integral of 1/(f (1 + (f/fc)^2)) from low_hz
    flicker = flicker_v2 * 0.5 * math.log(1 + (closed_hz / low_hz) ** 2)
    return (white + flicker) / beta ** 2


# ==== cap_cmim model ===================================================

@dataclass(frozen=True)
class Cmim:
    area_f_um2:      float      # area capacitance of the corner
    perimeter_f_um:  float      # sidewall capacitance

    def unit(self, side_um):
        return self.area_f_um2 * side_um ** 2 + self.perimeter_f_um * 4 * side_um

    def exact_side(self, unit_f):
        """Square side whose capacitance is unit_f, um."""
        a, p = self.area_f_um2, 4 * self.perimeter_f_um
        return (-p + math.sqrt(p * p + 4 * a * unit_f)) / (2 * a)

    def side_for(self, unit_f):
        """Square side whose capacitance is unit_f, rounded up to UNIT_STEP."""
        steps = math.ceil(self.exact_side(unit_f) / UNIT_STEP - 1e-9)
        return max(UNIT_LEAST, round(steps * UNIT_STEP, 6))


def models_folder():
    from arcsize.sim import ngspice
    try:
        return ngspice.kit_folder() / "models"
    except ngspice.SimulationError as error:
        raise NoiseError(str(error)) from None


NUMBER = r"[0-9.]+(?:[eE][-+]?[0-9]+)?"


def product(text, where):
    """Value of a product of plain numbers such as 0.9*1.5E-15."""
    factors = text.split("*")
    if not all(re.fullmatch(NUMBER, factor.strip()) for factor in factors):
        raise NoiseError(f"{where}: cannot read {text!r}")
    return math.prod(float(factor) for factor in factors)


def cmim(corner="typ", folder=None):
    """cap_cmim densities of a cornerCAP.lib section (typ, bcs, wcs)."""
    folder = Path(folder) if folder else models_folder()
    corners_path = folder / "cornerCAP.lib"
    model_path   = folder / "capacitors_mod.lib"
    for path in (corners_path, model_path):
        if not path.is_file():
            raise NoiseError(f"{path}: not found")
    section = re.search(rf"^\.LIB\s+cap_{corner}\s*$(.*?)^\.ENDL",
                        corners_path.read_text(), re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if section is None:
        raise NoiseError(f"{corners_path}: no section cap_{corner}")
    area = re.search(r"^\.param\s+cap_carea\s*=\s*(\S+)", section.group(1), re.MULTILINE)
    if area is None:
        raise NoiseError(f"{corners_path}: cap_{corner} sets no cap_carea")
    model = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*?)\)", model_path.read_text(),
                      re.MULTILINE | re.IGNORECASE)
    sidewall = re.search(rf"CJSW\s*=\s*({NUMBER})", model.group(1)) if model else None
    if sidewall is None:
        raise NoiseError(f"{model_path}: no cmim_core model with CJSW")
    # the subcircuit passes w and l in um (sf = 1e-6), so CJ is F/um^2
    return Cmim(area_f_um2     = product(area.group(1), corners_path),
                perimeter_f_um = float(sidewall.group(1)))


def cmim_match(folder=None):
    """cap_cmim relative mismatch sigma of a 1 um^2 capacitor.

    The kit draws cap_carea_mm by agauss(1, sigma, ...) and scales the
    capacitor by its deviation over sqrt(l w) in um.
    """
    folder = Path(folder) if folder else models_folder()
    path = folder / "capacitors_mod_mismatch.lib"
    if not path.is_file():
        raise NoiseError(f"{path}: not found")
    section = re.search(r"^\.subckt\s+cap_cmim\s(.*?)^\.ends", path.read_text(),
                        re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if section is None:
        raise NoiseError(f"{path}: no cap_cmim subcircuit")
    draw = re.search(rf"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*({NUMBER})\s*,", section.group(1))
    scale = re.search(r"scale\s*=\s*'\(1\+\(cap_carea_mm-1\)/sqrt\(l\*w\*1e12\)\)'",
                      section.group(1))
    if draw is None or scale is None:
        raise NoiseError(f"{path}: cap_cmim mismatch is not agauss(1, sigma) over sqrt(l w)")
    sigma = float(draw.group(1))
    if not 0 < sigma < 1:
        raise NoiseError(f"{path}: cap_cmim mismatch sigma {sigma} out of range")
    return sigma
