# ----------------------------------------------------------------------
# gmid.py  hv device lookup tables and their interpolation
# ----------------------------------------------------------------------

import argparse
import hashlib
import json
import math
import os
import sys
import threading
import warnings
import zipfile
import zlib
from dataclasses import asdict, dataclass
from pathlib import Path

import jinja2
import numpy as np

from arcsize.sim import batch, ngspice

TEMPLATES = Path(__file__).resolve().parent / "templates"
TABLES    = Path(__file__).resolve().parents[3] / "build" / "tables"
FIXTURE   = Path("tests") / "cases" / "sg13_hv_tt_subset.csv"


class TableError(Exception):
    pass


# ==== kit and corners ==================================================

KIT_FILES = (
    "models/cornerMOShv.lib",
    "models/sg13g2_moshv_mod.lib",
    "models/sg13g2_moshv_parm.lib",
    "osdi/psp103.osdi",
)
KEY_DIGITS = 12

# bump on any change of deck or formulas, the kit key would not see it
FORMAT     = 2

# name: (cornerMOShv.lib section, temperature in C)
CORNERS = {
    "tt":      ("mos_tt",  27),
    "ss":      ("mos_ss",  27),
    "ff":      ("mos_ff",  27),
    "sf":      ("mos_sf",  27),
    "fs":      ("mos_fs",  27),
    "tt_hot":  ("mos_tt",  85),
    "ss_hot":  ("mos_ss",  85),
    "ff_hot":  ("mos_ff",  85),
    "ss_cold": ("mos_ss", -40),
}

# kind: (subcircuit, PSP instance inside it, instance prefix, terminals d g s b)
CELLS = {
    "nmos": ("sg13_hv_nmos", "nsg13_hv_nmos", "xn", "d g 0 b"),
    "pmos": ("sg13_hv_pmos", "nsg13_hv_pmos", "xp", "dp gp 0 bp"),
}

WIDTH_UM  = 10
BOLTZMANN = 1.380649e-23
KELVIN    = 273.15
TOLERANCE = 1e-9          # axis bounds, V and um

# PSP operating-point values the deck saves, ide the drain current
RAW = ("ide", "gm", "gmb", "gds", "cgg", "cgsol", "cgdol", "cjd", "vth", "vdss", "sid", "sfl")

QUANTITIES = (
    "id_w",      # A/um
    "gm_id",     # 1/V
    "gds_id",    # 1/V
    "gmb_id",    # 1/V, body transconductance
    "ft",        # Hz
    "cgg_w",     # F/um, overlaps included
    "cdd_w",     # F/um, drain junction and gate-drain overlap, one finger
    "vth",       # V
    "vdsat",     # V
    "sid_w",     # A^2/Hz/um
    "sfl_w",     # A^2/Hz/um at 1 Hz
    "gamma",
)

# interpolate these in log, they are exponential in VGS below threshold
LOGARITHMIC = ("id_w", "sid_w", "sfl_w")


def kit_key():
    """Short sha256 of the kit files the tables depend on."""
    try:
        base = ngspice.kit_folder()
    except ngspice.SimulationError as error:
        raise TableError(str(error)) from None
    digest = hashlib.sha256()
    for name in KIT_FILES:
        path = base / name
        if not path.is_file():
            raise TableError(f"kit file not found: {path}")
        content = path.read_bytes()
        digest.update(f"{name} {len(content)}\n".encode())
        digest.update(content)
    return digest.hexdigest()[:KEY_DIGITS]


def check_kind(kind):
    if kind not in CELLS:
        raise TableError(f"unknown device kind {kind!r}, expected one of {', '.join(CELLS)}")


def check_corner(corner):
    if corner not in CORNERS:
        raise TableError(f"unknown corner {corner!r}, expected one of {', '.join(CORNERS)}")


# ==== grid =============================================================

def sweep_axis(start, stop, step, name):
    if not step > 0 or stop < start:
        raise TableError(f"{name} sweep {start}..{stop} step {step} is empty")
    count = int(round((stop - start) / step)) + 1
    if abs(start + (count - 1) * step - stop) > TOLERANCE:
        raise TableError(f"{name} sweep stop {stop} is not on the {step} step from {start}")
    return np.round(start + step * np.arange(count), 9)


def listed_axis(values, name):
    axis = np.asarray(values, dtype=float)
    if axis.ndim != 1 or axis.size == 0 or not np.all(np.isfinite(axis)):
        raise TableError(f"{name} axis is empty or not finite")
    if np.any(np.diff(axis) <= 0):
        raise TableError(f"{name} axis is not strictly increasing: {list(axis)}")
    return axis


@dataclass(frozen=True)
class Grid:
    nmos_lengths: tuple = (0.45, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 5.0)
    pmos_lengths: tuple = (0.40, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 5.0)
    vgs:          tuple = (0.0, 3.3, 0.025)       # start, stop, step
    vds:          tuple = (0.05, 3.3, 0.05)       # start, stop, step
    vsb:          tuple = (0.0, 0.4, 0.8, 1.2)

    def __post_init__(self):
        for kind in CELLS:
            if min(listed_axis(self.lengths(kind), f"{kind} L")) <= 0:
                raise TableError(f"{kind} lengths must be positive")
        self.axis("vgs")
        self.axis("vds")
        if min(self.axis("vsb")) < 0:
            raise TableError("vsb values must not be negative")

    def lengths(self, kind):
        return self.nmos_lengths if kind == "nmos" else self.pmos_lengths

    def axis(self, name):
        if name == "vsb":
            return listed_axis(self.vsb, "vsb")
        return sweep_axis(*getattr(self, name), name)

    def text(self):
        return json.dumps(asdict(self), sort_keys=True)


GRID = Grid()


# ==== deck =============================================================

def number(value):
    return f"{float(value):.9g}"


def devices(grid):
    listed = []
    for kind, (cell, inner, prefix, nodes) in CELLS.items():
        for index, length in enumerate(grid.lengths(kind)):
            instance = f"{prefix}{index}"
            listed.append({
                "kind":      kind,
                "instance":  instance,
                "nodes":     nodes,
                "cell":      cell,
                "length_um": number(length),
                "vectors":   " ".join(f"@n.{instance}.{inner}[{name}]" for name in RAW),
            })
    return listed


def sweep_vectors(grid):
    names = ["v(g)", "v(d)", "v(b)"]
    for device in devices(grid):
        names.extend(device["vectors"].split())
    return names


def render_template(name, **values):
    """A deck of sizing/templates/, strict about missing values."""
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(TEMPLATES)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    return environment.get_template(name).render(**values)


def render_deck(section, temperature_c, grid):
    vgs_start, vgs_stop, vgs_step = grid.vgs
    vds_start, vds_stop, vds_step = grid.vds
    # stop half a step late, a float sum must not drop the last point
    return render_template(
        "table.sp.j2",
        section       = section,
        temperature_c = number(temperature_c),
        width_um      = number(WIDTH_UM),
        devices       = devices(grid),
        sweeps        = [{"vb": number(-vsb if vsb else 0.0), "file": f"sweep{index}.txt"}
                         for index, vsb in enumerate(grid.vsb)],
        vgs_start     = number(vgs_start),
        vgs_stop      = number(vgs_stop + vgs_step / 2),
        vgs_step      = number(vgs_step),
        vds_start     = number(vds_start),
        vds_stop      = number(vds_stop + vds_step / 2),
        vds_step      = number(vds_step),
    )


# ==== sweep output =====================================================

def read_sweeps(folder, grid):
    """PSP values of each kind from the wrdata files, axes L, VGS, VDS, VSB."""
    vgs, vds, vsb = grid.axis("vgs"), grid.axis("vds"), grid.axis("vsb")
    names = sweep_vectors(grid)
    rows, columns = vgs.size * vds.size, len(names) + 1
    raw = {kind: {name: np.empty((len(grid.lengths(kind)), vgs.size, vds.size, vsb.size)) for name in RAW}
           for kind in CELLS}
    for index, bias in enumerate(vsb):
        path = Path(folder) / f"sweep{index}.txt"
        if not path.is_file():
            raise TableError(f"output {path.name} missing")
        with path.open() as stream:
            header = stream.readline().split()
            if header[1:] != names:
                raise TableError(f"{path.name}: header does not list the saved vectors")
            try:
                with warnings.catch_warnings():
                    warnings.simplefilter("ignore")
                    values = np.loadtxt(stream, ndmin=2)
            except ValueError as error:
                raise TableError(f"{path.name}: unparsed line ({error})") from None
        if values.shape != (rows, columns):
            raise TableError(f"{path.name}: {values.shape[0]} rows of {values.shape[1] if values.size else 0}"
                             f" values, expected {rows} of {columns}")
        bad = ~np.isfinite(values)
        if bad.any():
            row, column = np.argwhere(bad)[0]
            raise TableError(f"{path.name}: {(['scale'] + names)[column]} is {values[row, column]} in row {row + 1}")
        expected = (np.tile(vgs, vds.size), np.repeat(vds, vgs.size), np.full(rows, -bias))
        for column, axis in enumerate(expected, start=1):
            if not np.allclose(values[:, column], axis, rtol=0, atol=1e-6):
                raise TableError(f"{path.name}: {names[column - 1]} is off the grid")
        # nested dc, VDS outer and VGS inner
        column = 4
        for kind in CELLS:
            for length in range(len(grid.lengths(kind))):
                for name in RAW:
                    raw[kind][name][length, :, :, index] = values[:, column].reshape(vds.size, vgs.size).T
                    column += 1
    return raw


def derive(raw, temperature_c):
    # take ide, not ids: PSP's gm is d(ide)/dVG and so carries GIDL
    current = np.abs(raw["ide"])
    # add the overlaps, PSP's cgg is intrinsic only
    gate    = raw["cgg"] + raw["cgsol"] + raw["cgdol"]
    noise   = 4 * BOLTZMANN * (temperature_c + KELVIN)
    with np.errstate(divide="ignore", invalid="ignore"):
        return {
            "id_w":   current / WIDTH_UM,
            "gm_id":  raw["gm"] / current,
            "gds_id": raw["gds"] / current,
            "gmb_id": np.abs(raw["gmb"]) / current,
            "ft":     raw["gm"] / (2 * math.pi * gate),
            "cgg_w":  gate / WIDTH_UM,
            "cdd_w":  (raw["cjd"] + raw["cgdol"]) / WIDTH_UM,
            "vth":    np.abs(raw["vth"]),
            "vdsat":  np.abs(raw["vdss"]),
            "sid_w":  raw["sid"] / WIDTH_UM,
            "sfl_w":  raw["sfl"] / WIDTH_UM,
            "gamma":  raw["sid"] / (noise * raw["gm"]),
        }


# ==== device table =====================================================

class DeviceTable:
    """One kind at one corner, data[quantity] indexed L, VGS, VDS, VSB."""

    def __init__(self, kind, corner, lengths, vgs, vds, vsb, data, kit_key=""):
        check_kind(kind)
        self.kind    = kind
        self.corner  = corner
        self.kit_key = kit_key
        self.axes    = tuple(listed_axis(values, name) for values, name in
                             ((lengths, "L"), (vgs, "vgs"), (vds, "vds"), (vsb, "vsb")))
        self.lengths, self.vgs, self.vds, self.vsb = self.axes
        shape = tuple(axis.size for axis in self.axes)
        missing = [name for name in QUANTITIES if name not in data]
        if missing:
            raise TableError(f"{kind} {corner}: missing {', '.join(missing)}")
        self.data   = {}
        self.planes = {}
        for name in QUANTITIES:
            values = np.asarray(data[name], dtype=float)
            if values.shape != shape:
                raise TableError(f"{kind} {corner}: {name} has shape {values.shape}, expected {shape}")
            if not np.all(np.isfinite(values)):
                raise TableError(f"{kind} {corner}: {name} {self.describe(values, ~np.isfinite(values))}")
            if name in LOGARITHMIC and np.any(values <= 0):
                raise TableError(f"{kind} {corner}: {name} {self.describe(values, values <= 0)}")
            self.data[name]   = values
            self.planes[name] = np.log(values) if name in LOGARITHMIC else values

    def describe(self, values, bad):
        index = tuple(np.argwhere(bad)[0])
        where = ", ".join(f"{name} {axis[position]:g}" for name, axis, position in
                          zip(("L", "VGS", "VDS", "VSB"), self.axes, index))
        return f"is {values[index]} at {where}"

    @classmethod
    def from_file(cls, path, kind):
        check_kind(kind)
        path = Path(path)
        if not path.is_file():
            raise TableError(f"{path}: table file not found")
        if path.suffix == ".npz":
            return read_archive(path, kind)
        if path.suffix == ".csv":
            return read_text(path, kind)
        raise TableError(f"{path}: unknown table format, expected .npz or .csv")

    # ==== interpolation ================================================

    def weights(self, axis, value, name):
        values = self.axes[axis]
        if not math.isfinite(value) or not values[0] - TOLERANCE <= value <= values[-1] + TOLERANCE:
            raise TableError(f"{self.kind} {self.corner}: {name} {value:g} outside the table,"
                             f" {values[0]:g} to {values[-1]:g}")
        if values.size == 1:
            return [0], [1.0]
        index = int(np.clip(np.searchsorted(values, value, side="right") - 1, 0, values.size - 2))
        fraction = float(np.clip((value - values[index]) / (values[index + 1] - values[index]), 0, 1))
        return [index, index + 1], [1 - fraction, fraction]

    def point(self, l, vgs, vds, vsb=0.0):
        """Every quantity at one bias, multilinear, L in um."""
        places = [self.weights(axis, float(value), name) for axis, value, name in
                  zip(range(4), (l, vgs, vds, vsb), ("L", "VGS", "VDS", "VSB"))]
        indices = np.ix_(*(place[0] for place in places))
        values = {}
        for name in QUANTITIES:
            value = np.einsum("abcd,a,b,c,d->", self.planes[name][indices], *(place[1] for place in places))
            values[name] = float(np.exp(value) if name in LOGARITHMIC else value)
        return values

    def curve(self, name, l, vds, vsb):
        places = [self.weights(axis, float(value), label) for axis, value, label in
                  zip((0, 2, 3), (l, vds, vsb), ("L", "VDS", "VSB"))]
        indices = np.ix_(places[0][0], np.arange(self.vgs.size), places[1][0], places[2][0])
        return np.einsum("abcd,a,c,d->b", self.planes[name][indices], *(place[1] for place in places))

    def at_gm_id(self, l, gm_id, vds, vsb=0.0):
        """Every quantity and vgs where gm/id falls to gm_id."""
        curve = self.curve("gm_id", l, vds, vsb)
        peak = int(np.argmax(curve))
        end = peak
        while end + 1 < curve.size and curve[end + 1] <= curve[end]:
            end += 1
        where = f"{self.kind} {self.corner} at L {l:g}, VDS {vds:g}, VSB {vsb:g}"
        if not math.isfinite(gm_id) or gm_id > curve[peak]:
            raise TableError(f"{where}: gm/id {gm_id:g} above the peak {curve[peak]:.6g} at VGS {self.vgs[peak]:g}")
        if gm_id < curve[end]:
            raise TableError(f"{where}: gm/id {gm_id:g} below {curve[end]:.6g},"
                             f" the least of the falling part VGS {self.vgs[peak]:g} to {self.vgs[end]:g}")
        vgs = self.vgs[end]
        for index in range(peak, end):
            if curve[index + 1] <= gm_id:
                drop = curve[index] - curve[index + 1]
                fraction = (curve[index] - gm_id) / drop if drop > 0 else 0.0
                vgs = self.vgs[index] + fraction * (self.vgs[index + 1] - self.vgs[index])
                break
        values = self.point(l, vgs, vds, vsb)
        values["vgs"] = float(vgs)
        return values


# ==== table files ======================================================

ARCHIVE_ERRORS = (OSError, ValueError, EOFError, KeyError, zipfile.BadZipFile, zlib.error)
HEADER_FIELDS  = ("format", "kit_key", "corner", "section", "temperature_c", "grid")


def write_archive(path, corner, key, grid, tables):
    section, temperature_c = CORNERS[corner]
    arrays = {
        "format":        np.array(FORMAT),
        "kit_key":       np.array(key),
        "corner":        np.array(corner),
        "section":       np.array(section),
        "temperature_c": np.array(float(temperature_c)),
        "grid":          np.array(grid.text()),
        "vgs":           grid.axis("vgs"),
        "vds":           grid.axis("vds"),
        "vsb":           grid.axis("vsb"),
    }
    for kind, table in tables.items():
        arrays[f"{kind}_lengths"] = table.lengths
        for name in QUANTITIES:
            arrays[f"{kind}_{name}"] = table.data[name]
    # write under a private name, rename only when complete
    partial = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}.partial")
    try:
        with partial.open("wb") as stream:
            np.savez_compressed(stream, **arrays)
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)


def read_header(path):
    try:
        with np.load(path, allow_pickle=False) as archive:
            return {name: archive[name].item() for name in HEADER_FIELDS}
    except FileNotFoundError:
        raise TableError(f"{path}: table file not found") from None
    except ARCHIVE_ERRORS as error:
        raise TableError(f"{path}: not a readable table file ({type(error).__name__}: {error})") from None


def read_archive(path, kind):
    header = read_header(path)
    if header["format"] != FORMAT:
        raise TableError(f"{path}: table format {header['format']}, expected {FORMAT}")
    names = [f"{kind}_lengths", "vgs", "vds", "vsb"] + [f"{kind}_{name}" for name in QUANTITIES]
    try:
        with np.load(path, allow_pickle=False) as archive:
            missing = [name for name in names if name not in archive.files]
            if missing:
                raise TableError(f"{path}: missing {', '.join(missing)}")
            arrays = {name: archive[name] for name in names}
    except ARCHIVE_ERRORS as error:
        raise TableError(f"{path}: not a readable table file ({type(error).__name__}: {error})") from None
    data = {name: arrays[f"{kind}_{name}"] for name in QUANTITIES}
    try:
        return DeviceTable(kind, header["corner"], arrays[f"{kind}_lengths"], arrays["vgs"], arrays["vds"],
                           arrays["vsb"], data, kit_key=header["kit_key"])
    except TableError as error:
        raise TableError(f"{path}: {error}") from None


def cached(path, key, grid):
    try:
        header = read_header(path)
    except TableError:
        return False
    return header["format"] == FORMAT and header["kit_key"] == key and header["grid"] == grid.text()


# ==== text subset for the tests ========================================

AXIS_COLUMNS = ("kind", "l", "vgs", "vds", "vsb")

# grid points the test table keeps
SUBSET = {
    "nmos": (0.45, 1.0),
    "pmos": (0.40, 1.0),
    "vgs":  (0.0, 3.3, 0.1),
    "vds":  (0.6, 1.6),
    "vsb":  (0.0, 0.8),
}


def positions(axis, values, name):
    found = []
    for value in values:
        matches = np.flatnonzero(np.abs(axis - value) <= TOLERANCE)
        if matches.size != 1:
            raise TableError(f"subset {name} {value:g} is not a grid point")
        found.append(int(matches[0]))
    return found


def write_subset(path=FIXTURE, corner="tt", folder=None, subset=SUBSET):
    """Text table of a few grid points of a built corner."""
    tables = {kind: load(kind, corner, folder) for kind in CELLS}
    path = Path(path)
    rows = []
    for kind, table in tables.items():
        chosen = [
            positions(table.lengths, subset[kind], "L"),
            positions(table.vgs, sweep_axis(*subset["vgs"], "vgs"), "VGS"),
            positions(table.vds, subset["vds"], "VDS"),
            positions(table.vsb, subset["vsb"], "VSB"),
        ]
        for length in chosen[0]:
            for vgs in chosen[1]:
                for vds in chosen[2]:
                    for vsb in chosen[3]:
                        place = (length, vgs, vds, vsb)
                        axes = [f"{axis[index]:.9g}" for axis, index in zip(table.axes, place)]
                        values = [f"{table.data[name][place]:.7g}" for name in QUANTITIES]
                        rows.append(",".join([kind] + axes + values))
    # the row count in the header exposes a cut file
    lines = [
        f"# generator=arcsize.sizing.gmid.write_subset kit_key={tables['nmos'].kit_key} corner={corner}"
        f" rows={len(rows)}",
        f"# {path.name}  grid points of the sg13_hv tables, {CORNERS[corner][0]} at {CORNERS[corner][1]} C",
        ",".join(AXIS_COLUMNS + QUANTITIES),
    ] + rows
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def read_text(path, kind):
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: not a readable table file ({error})") from None
    fields = {}
    if lines and lines[0].startswith("#"):
        fields = dict(item.split("=", 1) for item in lines[0][1:].split() if "=" in item)
    missing = [name for name in ("generator", "kit_key", "corner", "rows") if name not in fields]
    if missing:
        raise TableError(f"{path}:1: header line lacks {', '.join(missing)}")
    body = [(number, line) for number, line in enumerate(lines, start=1) if line and not line.startswith("#")]
    columns = ",".join(AXIS_COLUMNS + QUANTITIES)
    if not body or body[0][1] != columns:
        raise TableError(f"{path}: column line missing or wrong, expected {columns}")
    if str(len(body) - 1) != fields["rows"]:
        raise TableError(f"{path}: {len(body) - 1} rows, the header line says {fields['rows']}")
    rows = []
    for number, line in body[1:]:
        cells = line.split(",")
        if len(cells) != len(AXIS_COLUMNS) + len(QUANTITIES) or cells[0] not in CELLS:
            raise TableError(f"{path}:{number}: unparsed line")
        if cells[0] != kind:
            continue
        try:
            rows.append([float(cell) for cell in cells[1:]])
        except ValueError:
            raise TableError(f"{path}:{number}: unparsed line") from None
    if not rows:
        raise TableError(f"{path}: no {kind} rows")
    rows = np.array(rows)
    axes = [np.unique(rows[:, column]) for column in range(4)]
    shape = tuple(axis.size for axis in axes)
    if rows.shape[0] != math.prod(shape):
        raise TableError(f"{path}: {rows.shape[0]} {kind} rows do not fill a {' x '.join(map(str, shape))} grid")
    places = tuple(np.searchsorted(axis, rows[:, column]) for column, axis in enumerate(axes))
    filled = np.zeros(shape, dtype=bool)
    filled[places] = True
    if not filled.all():
        raise TableError(f"{path}: {kind} rows repeat a grid point and miss another")
    data = {}
    for column, name in enumerate(QUANTITIES, start=4):
        data[name] = np.empty(shape)
        data[name][places] = rows[:, column]
    try:
        return DeviceTable(kind, fields["corner"], *axes, data, kit_key=fields["kit_key"])
    except TableError as error:
        raise TableError(f"{path}: {error}") from None


# ==== build and load ===================================================

def default_folder(key):
    return TABLES / key


def corner_job(corner, folder, key, grid):
    """Batch job of one corner; its post writes the corner's archive."""
    section, temperature_c = CORNERS[corner]

    def post(figures, run_folder):
        raw = read_sweeps(run_folder, grid)
        tables = {kind: DeviceTable(kind, corner, grid.lengths(kind), grid.axis("vgs"), grid.axis("vds"),
                                    grid.axis("vsb"), derive(raw[kind], temperature_c), kit_key=key)
                  for kind in CELLS}
        write_archive(Path(folder) / f"{corner}.npz", corner, key, grid, tables)
        # keep deck and log, drop the bulky sweep text once stored
        for done in Path(run_folder).glob("sweep*.txt"):
            done.unlink()
        return figures
    return batch.Job("table", render_deck(section, temperature_c, grid), corner,
                     expect=("sweeps_written",), post=post)


def build(corners=None, folder=None, jobs=1, grid=None, report=None):
    """Build the missing corners; return the table folder."""
    corners = list(CORNERS) if corners is None else list(corners)
    for corner in corners:
        check_corner(corner)
    if not isinstance(jobs, int) or jobs < 1:
        raise TableError(f"jobs must be a positive integer, not {jobs!r}")
    grid = grid or GRID
    key = kit_key()
    folder = Path(folder) if folder is not None else default_folder(key)
    folder.mkdir(parents=True, exist_ok=True)
    report = report or (lambda corner, state, seconds, path: None)
    missing = []
    for corner in corners:
        path = folder / f"{corner}.npz"
        if cached(path, key, grid):
            report(corner, "cached", 0.0, path)
        elif corner not in missing:
            missing.append(corner)

    failures = []
    if missing:
        try:
            results = batch.run_jobs([corner_job(corner, folder, key, grid) for corner in missing],
                                     root=folder / "runs", workers=jobs)
        except batch.BatchError as error:
            raise TableError(str(error)) from None
        for result in results:
            path = folder / f"{result.corner}.npz"
            if result.ok:
                report(result.corner, "built", result.seconds, path)
            else:
                failures.append(f"corner {result.corner} failed: {result.error}")
                report(result.corner, "failed", result.seconds, path)
    if failures:
        raise TableError("\n".join(failures))
    return folder


def load(kind, corner, folder=None, grid=None):
    """Table of one kind at one corner, built first when missing."""
    check_kind(kind)
    check_corner(corner)
    grid = grid or GRID
    key = kit_key()
    folder = Path(folder) if folder is not None else default_folder(key)
    path = folder / f"{corner}.npz"
    if not cached(path, key, grid):
        build([corner], folder, grid=grid)
    table = DeviceTable.from_file(path, kind)
    if table.kit_key != key:
        raise TableError(f"{path}: kit key {table.kit_key}, expected {key}")
    return table


# ==== command line =====================================================

def progress(corner, state, seconds, path):
    print(f"{corner:<8} {state:<7} {seconds:6.1f} s  {path}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m arcsize.sizing.gmid")
    commands = parser.add_subparsers(dest="command", required=True)

    building = commands.add_parser("build", help="build the missing corner tables")
    building.add_argument("--jobs", type=int, default=1)
    building.add_argument("--corners", nargs="+", choices=list(CORNERS), default=list(CORNERS))
    building.add_argument("--folder", default=None)

    subset = commands.add_parser("subset", help="write the text table of the unit tests")
    subset.add_argument("--corner", choices=list(CORNERS), default="tt")
    subset.add_argument("--folder", default=None)
    subset.add_argument("--out", default=str(FIXTURE))

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "build":
            build(arguments.corners, arguments.folder, arguments.jobs, report=progress)
        else:
            print(f"wrote {write_subset(arguments.out, arguments.corner, arguments.folder)}")
    except TableError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
