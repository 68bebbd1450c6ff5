# ----------------------------------------------------------------------
# render.py  render cell templates into SPICE schematics
# ----------------------------------------------------------------------

import math
from pathlib import Path

import yaml

from arcsize.netlist.template import RenderError, render
from arcsize.sizing import comparator, ota

CELLS     = ("fc_ota", "cap_array", "tg_switch", "sc_cmfb", "bias", "latch_comparator",
             "residue_stage")
DRAWN     = ("fc_ota", "cap_array")


# ==== sizes ============================================================

def load_sizes(path):
    path = Path(path)
    if not path.is_file():
        raise RenderError(f"{path}: sizes file not found; `make size` writes it from the specification")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise RenderError(f"{path}: not readable YAML: {error}") from None
    if not isinstance(data, dict):
        raise RenderError(f"{path}: expected a mapping of cells")
    for cell in CELLS:
        if not isinstance(data.get(cell), dict):
            raise RenderError(f"{path}: cell '{cell}' missing")
    check_devices(path, data["fc_ota"].get("devices"))
    check_devices(path, data["bias"].get("devices"), "bias", BIAS_KINDS)
    check_devices(path, data["sc_cmfb"].get("devices"), "sc_cmfb", CMFB_KINDS)
    check_comparator(path, data["latch_comparator"].get("devices"))
    return data


# device groups the fc_ota template draws, with their kind
DEVICE_KINDS = {
    "input": "nmos", "tail": "nmos", "source": "pmos", "pcascode": "pmos",
    "ncascode": "nmos", "sink": "nmos", "sink_cmfb": "nmos",
    "bias_tail": "nmos", "bias_pmirror": "nmos", "bias_pdiode": "pmos",
    "bias_nmirror": "pmos", "bias_ndiode": "nmos", "bias_vcp_sink": "nmos",
    "bias_vcp": "pmos", "bias_vcn_src": "pmos", "bias_vcn": "nmos",
}
# device groups the bias and sc_cmfb templates draw
BIAS_KINDS = {"bias_pmirror": "nmos", "bias_pdiode": "pmos"}
CMFB_KINDS = {"amp_tail": "pmos", "amp_pair": "pmos", "amp_load": "nmos"}
LEAST_L      = {"nmos": 0.45, "pmos": 0.40}    # hv devices, architecture section 6
LEAST_FINGER = 0.30                            # kit Wmin
GRID         = 0.005                           # kit manufacturing grid


def positive(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value) and value > 0)


def check_devices(path, devices, cell="fc_ota", kinds=None):
    kinds = kinds or DEVICE_KINDS
    if not isinstance(devices, dict) or not devices:
        raise RenderError(f"{path}: {cell}.devices missing")
    for group, kind in kinds.items():
        where = f"{path}: {cell}.devices.{group}"
        device = devices.get(group)
        if not isinstance(device, dict):
            raise RenderError(f"{where} missing")
        if device.get("kind") != kind:
            raise RenderError(f"{where}: kind must be {kind}, not {device.get('kind')!r}")
        ng = device.get("ng")
        if not isinstance(ng, int) or isinstance(ng, bool) or ng < 1:
            raise RenderError(f"{where}: ng must be a whole number of at least 1, not {ng!r}")
        for key in ("w", "l"):
            if not positive(device.get(key)):
                raise RenderError(f"{where}: {key} must be a positive number, not {device.get(key)!r}")
        if device["l"] < LEAST_L[kind] - 1e-9:
            raise RenderError(f"{where}: l = {device['l']} um is below the hv minimum of {LEAST_L[kind]} um")
        # fingers under Wmin lose their contacts in the PCell
        finger = round(device["w"] / ng / GRID) * GRID
        if finger < LEAST_FINGER - 1e-9:
            raise RenderError(f"{where}: finger width {device['w'] / ng:.4f} um is below {LEAST_FINGER} um")


def check_comparator(path, devices):
    if not isinstance(devices, dict):
        raise RenderError(f"{path}: latch_comparator.devices missing")
    try:
        comparator.check(devices)
    except (comparator.SizingError, ota.SizingError, KeyError, TypeError) as error:
        raise RenderError(f"{path}: {error}") from None


# ==== rendering ========================================================

def write_all(outdir, sizes_path, cells=CELLS):
    sizes = load_sizes(sizes_path)
    texts = {cell: render(cell, sizes, sizes_path) for cell in cells}
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    written = []
    for cell, text in texts.items():
        target = outdir / f"{cell}.spice"
        target.write_text(text)
        written.append(target)
    return written
