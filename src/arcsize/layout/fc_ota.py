# ----------------------------------------------------------------------
# fc_ota.py  layout of the folded-cascode OTA
# ----------------------------------------------------------------------

from dataclasses import dataclass, field

import klayout.db as db

from arcsize.layout import draw as primitives
from arcsize.layout import kit
from arcsize.netlist import render

# Device groups stack in horizontal bands, each in its own guard ring.
# A row's sources and drains reach Metal2 tracks on one side of it and
# its gates reach tracks on the other, one level a net or a mirrored pair
# of nets. Every net owns a Metal3 column, mirrored about x = 0, so no
# two nets share a wire on any metal.

# ==== devices ==========================================================

# name: size group, drain, gate, source (netlists/NAME/fc_ota.spice)
DEVICES = {
    "M1":   ("input",         "FOLDN", "INP",   "TAIL"),
    "M2":   ("input",         "FOLDP", "INN",   "TAIL"),
    "M0":   ("tail",          "TAIL",  "IBIAS", "VSS"),
    "MP1":  ("source",        "FOLDN", "VBP",   "VDD"),
    "MP2":  ("source",        "FOLDP", "VBP",   "VDD"),
    "MPC1": ("pcascode",      "OUTN",  "VCP",   "FOLDN"),
    "MPC2": ("pcascode",      "OUTP",  "VCP",   "FOLDP"),
    "MNC1": ("ncascode",      "OUTN",  "VCN",   "SRCN"),
    "MNC2": ("ncascode",      "OUTP",  "VCN",   "SRCP"),
    "MN1":  ("sink",          "SRCN",  "VBN",   "VSS"),
    "MN2":  ("sink",          "SRCP",  "VBN",   "VSS"),
    "MN1C": ("sink_cmfb",     "SRCN",  "CMFB",  "VSS"),
    "MN2C": ("sink_cmfb",     "SRCP",  "CMFB",  "VSS"),
    "MB0":  ("bias_tail",     "IBIAS", "IBIAS", "VSS"),
    "MB1":  ("bias_pmirror",  "VBP",   "IBIAS", "VSS"),
    "MB2":  ("bias_pdiode",   "VBP",   "VBP",   "VDD"),
    "MB3":  ("bias_nmirror",  "VBN",   "VBP",   "VDD"),
    "MB4":  ("bias_ndiode",   "VBN",   "VBN",   "VSS"),
    "MB5":  ("bias_vcp_sink", "VCP",   "IBIAS", "VSS"),
    "MB6":  ("bias_vcp",      "VCP",   "VCP",   "VDD"),
    "MB7":  ("bias_vcn_src",  "VCN",   "VBP",   "VDD"),
    "MB8":  ("bias_vcn",      "VCN",   "VCN",   "VSS"),
}

KINDS = render.DEVICE_KINDS

PCELLS   = {"nmos": "nmosHV", "pmos": "pmosHV"}
DUMMY    = "dummy"
PORTS    = ("VDD", "VSS", "IBIAS", "INP", "INN", "OUTP", "OUTN", "CMFB", "VBN")

# ==== floorplan ========================================================

# group: kind, ring net, rows (bottom row first); top of the cell first.
# The input rows come from pair_pattern.
GROUPS = (
    ("pbias",    "pmos", "VDD", (("MB6", "MB2", "MB3", "MB7"),)),
    ("source",   "pmos", "VDD", (("MP1", "MP2"),)),
    ("pcascode", "pmos", "VDD", (("MPC1", "MPC2"),)),
    ("input",    "nmos", "VSS", None),
    ("tail",     "nmos", "VSS", (("M0",),)),
    ("ncascode", "nmos", "VSS", (("MNC1", "MNC2"),)),
    ("sink",     "nmos", "VSS", (("MN1", "MN1C", "MN2C", "MN2"),)),
    ("nbias",    "nmos", "VSS", (("MB0", "MB1", "MB4", "MB5", "MB8"),)),
)

# Metal3 columns from the centre out: centre net, then left and right
COLUMNS = (
    ("TAIL",  None),
    ("FOLDN", "FOLDP"),
    ("OUTN",  "OUTP"),
    ("SRCN",  "SRCP"),
    ("INP",   "INN"),
    ("VBP",   "VBP"),
    ("VCP",   "VCP"),
    ("VCN",   "VCN"),
    ("VBN",   "VBN"),
    ("CMFB",  "CMFB"),
    ("IBIAS", "IBIAS"),
    ("VSS",   "VSS"),
    ("VDD",   "VDD"),
)

# left net and right net of each mirrored pair, both ways
PARTNERS = {net: other for left, right in COLUMNS if right not in (None, left)
            for net, other in ((left, right), (right, left))}

# net: Metal2 track width, Metal3 column width (um)
WIDTHS = {
    "VDD":   (0.60, 1.20),
    "VSS":   (0.60, 1.20),
    "TAIL":  (0.60, 0.80),
    "FOLDN": (0.40, 0.80),
    "FOLDP": (0.40, 0.80),
    "OUTN":  (0.40, 0.80),
    "OUTP":  (0.40, 0.80),
    "SRCN":  (0.40, 0.80),
    "SRCP":  (0.40, 0.80),
}
SIGNAL_WIDTHS = (0.30, 0.30)

# ==== spacing (um) =====================================================

UNIT_GAP      = 0.60                     # Activ to Activ in a row
TRACK_SPACE   = 0.30                     # Metal2 tracks, Metal3 columns
TRACK_END     = 0.10                     # track past its last via pad
TRACK_LEAST   = 1.00                     # shortest track or column
PAD           = 0.29                     # Metal1 landing of one Via1
STRAP         = 0.30                     # gate poly strap height
BAR_HALF      = 0.13                     # gate Metal1 bar half height
ZONE_CLEAR    = 0.30                     # devices to nearest track
ROW_GAP       = 0.50                     # between rows of one group
RING_WIDTH    = 0.40
RING_CLEAR    = 0.40                     # content to ring inner edge
GROUP_GAP     = 1.20                     # ring to ring
PSD_OVER_GATE = 0.20                     # pSD past the gate strap


class LayoutError(render.RenderError):
    pass


# ==== sizes ============================================================

def check_sizes(sizes):
    """Device groups of fc_ota from the sizes mapping, checked."""
    where = "fc_ota sizes"
    if not isinstance(sizes, dict):
        raise LayoutError(f"{where}: expected a mapping with devices")
    devices = sizes.get("devices")
    try:
        render.check_devices(where, devices)
    except render.RenderError as error:
        raise LayoutError(str(error)) from None
    return {group: {"kind": kind, "w": float(devices[group]["w"]),
                    "l": primitives.snap(devices[group]["l"]), "ng": devices[group]["ng"]}
            for group, kind in KINDS.items()}


def finger_width(w, ng):
    # on the grid, so at most 0.83 % off at the 0.3 um minimum
    return primitives.snap(w / ng)


def pair_pattern(ng):
    """Rows of the input pair (bottom first) and fingers per unit."""
    if ng % 4 == 0:
        rows = (("M1", "M2", "M2", "M1"), ("M2", "M1", "M1", "M2"))
        fingers = ng // 4
    elif ng % 2 == 0:
        rows = (("M1", "M2"), ("M2", "M1"))
        fingers = ng // 2
    else:
        raise LayoutError(f"fc_ota sizes: devices.input: ng = {ng} is odd; the common-centroid "
                          f"pair needs an even finger count")
    rows = tuple((DUMMY,) + row + (DUMMY,) for row in rows)
    return rows, fingers


# ==== plan =============================================================

@dataclass
class Unit:
    device:       str
    kind:         str
    drain:        str
    gate:         str
    source:       str
    finger:       float                  # width of one finger
    length:       float
    fingers:      int
    mirror:       bool  = False
    cell:         object = None          # PCell variant
    width:        float = 0.0            # Activ
    local_strips: list  = field(default_factory=list)   # (x, width)
    local_gates:  list  = field(default_factory=list)   # (x1, x2)
    poly_low:     float = 0.0            # gate end below Activ
    poly_high:    float = 0.0            # gate end above Activ
    x:            float = 0.0            # Activ lower left
    y:            float = 0.0
    strips:       list  = field(default_factory=list)   # (x, net, width)
    gates:        list  = field(default_factory=list)   # (x1, x2)
    strap:        tuple = (0.0, 0.0)     # gate strap, low and high
    contact_y:    float = 0.0

    @property
    def centre(self):
        return self.x + self.width / 2


def plan(sizes):
    """Groups with their rows of units, before placement."""
    devices = check_sizes(sizes)
    groups = []
    for name, kind, ring, rows in GROUPS:
        fingers = None
        if rows is None:
            rows, fingers = pair_pattern(devices["input"]["ng"])
        units = []
        for row in rows:
            placed = []
            for index, device in enumerate(row):
                mirror = index >= len(row) / 2
                if device == DUMMY:
                    size = devices["input"]
                    unit = Unit(DUMMY, "nmos", "VSS", "VSS", "VSS",
                                finger_width(size["w"], size["ng"]), size["l"], 1, mirror)
                else:
                    group, drain, gate, source = DEVICES[device]
                    size = devices[group]
                    count = fingers if group == "input" else size["ng"]
                    unit = Unit(device, size["kind"], drain, gate, source,
                                finger_width(size["w"], size["ng"]), size["l"], count, mirror)
                    if unit.kind != kind:
                        raise LayoutError(f"{device} is {unit.kind} in group {name} of {kind}")
                placed.append(unit)
            units.append(placed)
        groups.append({"name": name, "kind": kind, "ring": ring, "rows": units})
    return groups


# ==== columns ==========================================================

def widths(net):
    return WIDTHS.get(net, SIGNAL_WIDTHS)


def column_plan():
    """Metal3 column centres of every net: net -> [(x, width)]."""
    columns = {}
    cursor = 0.0
    for left, right in COLUMNS:
        if right is None:
            width = widths(left)[1]
            columns.setdefault(left, []).append((0.0, width))
            cursor = width / 2 + TRACK_SPACE
            continue
        width = max(widths(left)[1], widths(right)[1])
        x = primitives.snap(cursor + width / 2)
        columns.setdefault(left, []).append((-x, width))
        columns.setdefault(right, []).append((x, width))
        cursor = x + width / 2 + TRACK_SPACE
    return columns


# ==== units ============================================================

def shapes_of(layout, cell, name):
    index = kit.layer(layout, name)
    return sorted((shape.bbox() for shape in cell.shapes(index).each()), key=lambda b: (b.left, b.bottom))


def make_unit_cell(layout, unit, cache):
    key = (unit.kind, unit.finger, unit.length, unit.fingers)
    if key not in cache:
        total = primitives.snap(unit.finger * unit.fingers)
        cell = kit.pcell(layout, PCELLS[unit.kind], w=f"{total:.3f}u", l=f"{unit.length:.3f}u",
                         ng=str(unit.fingers))
        cache[key] = cell
    unit.cell = cache[key]
    dbu = layout.dbu
    active = max(shapes_of(layout, unit.cell, "Activ"), key=lambda b: b.area())
    if active.left != 0 or active.bottom != 0:
        raise LayoutError(f"{PCELLS[unit.kind]} Activ does not start at the origin")
    unit.width = active.width() * dbu
    height = active.height() * dbu
    if abs(height - unit.finger) > 0.002:
        raise LayoutError(f"{unit.device}: PCell finger {height} um, expected {unit.finger} um")
    metal = [b for b in shapes_of(layout, unit.cell, "Metal1") if b.height() >= active.height()]
    poly  = shapes_of(layout, unit.cell, "GatPoly")
    if len(metal) != unit.fingers + 1 or len(poly) != unit.fingers:
        raise LayoutError(f"{unit.device}: PCell drew {len(metal)} strips and {len(poly)} gates "
                          f"for {unit.fingers} fingers")
    unit.local_strips = [(b.center().x * dbu, b.width() * dbu) for b in metal]
    unit.local_gates  = [(b.left * dbu, b.right * dbu) for b in poly]
    unit.poly_low  = min(b.bottom for b in poly) * dbu
    unit.poly_high = max(b.top for b in poly) * dbu - height


def local_to_x(unit, x):
    return unit.x + (unit.width - x if unit.mirror else x)


def place_row(row):
    # row centred on x = 0, UNIT_GAP apart
    total = sum(unit.width for unit in row) + UNIT_GAP * (len(row) - 1)
    x = primitives.snap(-total / 2)
    for unit in row:
        unit.x = x
        x = primitives.snap(x + unit.width + UNIT_GAP)
        unit.gates = sorted((min(local_to_x(unit, a), local_to_x(unit, b)),
                             max(local_to_x(unit, a), local_to_x(unit, b)))
                            for a, b in unit.local_gates)
        unit.strips = []
        for index, (centre, width) in enumerate(unit.local_strips):
            net = unit.source if index % 2 == 0 else unit.drain
            unit.strips.append((local_to_x(unit, centre), net, width))


# ==== tracks ===========================================================

def pack(pins, columns, order):
    """Levels of Metal2 tracks: [[(net, x1, x2)]], nearest first."""
    intervals = []
    for net in sorted(pins, key=order):
        points = list(pins[net]) + [(x, width / 2) for x, width in columns[net]]
        low  = min(x - half for x, half in points) - TRACK_END
        high = max(x + half for x, half in points) + TRACK_END
        if high - low < TRACK_LEAST:
            middle = (low + high) / 2
            low, high = middle - TRACK_LEAST / 2, middle + TRACK_LEAST / 2
        intervals.append((net, primitives.snap(low), primitives.snap(high)))
    levels = []
    for net, low, high in intervals:
        for level in levels:
            if all(high + TRACK_SPACE <= a or low - TRACK_SPACE >= b for _, a, b in level):
                level.append((net, low, high))
                break
        else:
            levels.append([(net, low, high)])
    return levels


def level_width(level):
    return max(widths(net)[0] for net, _, _ in level)


# ==== drawing ==========================================================

def draw(layout, sizes):
    """Draw fc_ota from its sizes entry; returns the top cell."""
    groups = plan(sizes)
    top = layout.create_cell("fc_ota")
    canvas = primitives.Canvas(layout, top)
    columns = column_plan()
    rank = {}
    for left, right in COLUMNS:
        rank.setdefault(left, len(rank))
        if right is not None:
            rank.setdefault(right, len(rank))

    cache = {}
    for group in groups:
        for row in group["rows"]:
            for unit in row:
                make_unit_cell(layout, unit, cache)

    vias = {net: [] for net in columns}       # (y, track width) for Via2
    y = 0.0
    # bottom group first
    for group in reversed(groups):
        y = draw_group(canvas, group, columns, rank, vias, y) + GROUP_GAP
    draw_columns(canvas, columns, vias)
    return top


def draw_group(canvas, group, columns, rank, vias, base):
    ring = group["ring"]
    # ring sides from the widest row
    extent_low, extent_high = 0.0, 0.0
    dbu = canvas.layout.dbu
    for row in group["rows"]:
        place_row(row)
        for unit in row:
            bbox = unit.cell.bbox()
            extent_low  = min(extent_low, unit.x + bbox.left * dbu)
            extent_high = max(extent_high, unit.x + bbox.right * dbu)
    ring_x1 = primitives.snap(extent_low - RING_CLEAR)
    ring_x2 = primitives.snap(extent_high + RING_CLEAR)
    sides = ((ring_x1 - RING_WIDTH / 2, RING_WIDTH / 2), (ring_x2 + RING_WIDTH / 2, RING_WIDTH / 2))

    thick = db.Box()
    implant = db.Box()
    cursor = base + RING_WIDTH + RING_CLEAR
    for number, row in enumerate(group["rows"]):
        # PMOS rows face down, their source and drain tracks toward the
        # fold nodes; a second row faces the first, mirroring the group
        flip = (group["kind"] == "pmos") != (number % 2 == 1)
        # paired nets swap places on every other row, to balance the pair
        def order(net, swap=number % 2 == 1):
            key = PARTNERS.get(net, net) if swap else net
            return (net == ring, rank.get(key, len(rank)), net)

        gate_pins = {}
        drain_pins = {}
        for unit in row:
            gate_pins.setdefault(unit.gate, []).append((unit.centre, PAD / 2))
            for x, net, _ in unit.strips:
                drain_pins.setdefault(net, []).append((x, PAD / 2))
        drain_pins.setdefault(ring, []).extend(sides)
        gate_levels  = pack(gate_pins, columns, order)
        drain_levels = pack(drain_pins, columns, order)
        track_y, row_high = place_tracks(canvas, row, flip, gate_levels, drain_levels, cursor, vias)

        # ring tie at both sides
        centre, width = track_y[("drain", ring)]
        for x, half in sides:
            canvas.vias("Metal1", x - half, centre - width / 2, x + half, centre + width / 2)
        for unit in row:
            draw_unit(canvas, unit, flip, track_y)
            strap = primitives.box(unit.gates[0][0], unit.strap[0], unit.gates[-1][1], unit.strap[1])
            grow = primitives.to_dbu(primitives.THICK_OVER_POLY)
            thick += strap.enlarged(grow, grow)
            thick += pcell_box(canvas.layout, unit, "ThickGateOx")
            if unit.kind == "pmos":
                grow = primitives.to_dbu(PSD_OVER_GATE)
                implant += pcell_box(canvas.layout, unit, "pSD")
                implant += strap.enlarged(grow, grow)
        cursor = row_high + ROW_GAP

    row_top = cursor - ROW_GAP
    canvas.rect("ThickGateOx", *um_box(thick))
    if not implant.empty():
        canvas.rect("pSD", *um_box(implant))
    ring_y1 = base + RING_WIDTH
    ring_y2 = primitives.snap(row_top + RING_CLEAR)
    tap = "ptap" if group["kind"] == "nmos" else "ntap"
    outer = canvas.guard_ring(tap, ring_x1, ring_y1, ring_x2, ring_y2, RING_WIDTH)
    group["ring_box"] = outer
    return outer[3]


def place_tracks(canvas, row, flip, gate_levels, drain_levels, cursor, vias):
    """Zone below, devices, zone above, from cursor up; sets unit y."""
    track_y = {}
    lower, upper = (("drain", drain_levels), ("gate", gate_levels)) if flip else \
                   (("gate", gate_levels), ("drain", drain_levels))
    # lower zone, farthest first
    zone, levels = lower
    for level in reversed(levels):
        width = level_width(level)
        draw_level(canvas, level, cursor + width / 2, vias, zone, track_y)
        cursor += width + TRACK_SPACE
    edge = cursor - TRACK_SPACE + ZONE_CLEAR
    if flip:
        row_y = primitives.snap(edge - min(unit.poly_low for unit in row))
        for unit in row:
            unit.y = row_y
            low = row_y + unit.finger + unit.poly_high
            unit.strap = (low, low + STRAP)
            unit.contact_y = low + STRAP / 2
        cursor = max(unit.contact_y + BAR_HALF for unit in row) + ZONE_CLEAR
    else:
        contact_y = edge + BAR_HALF
        row_y = primitives.snap(contact_y + STRAP / 2 - max(unit.poly_low for unit in row))
        for unit in row:
            unit.y = row_y
            high = row_y + unit.poly_low
            unit.strap = (high - STRAP, high)
            unit.contact_y = high - STRAP / 2
        cursor = row_y + max(unit.finger + unit.poly_high for unit in row) + ZONE_CLEAR
    # upper zone, nearest first
    zone, levels = upper
    for level in levels:
        width = level_width(level)
        draw_level(canvas, level, cursor + width / 2, vias, zone, track_y)
        cursor += width + TRACK_SPACE
    return track_y, cursor - TRACK_SPACE


def um_box(b):
    return (b.left * kit.DBU, b.bottom * kit.DBU, b.right * kit.DBU, b.top * kit.DBU)


def pcell_box(layout, unit, name):
    # one layer's extent of a placed PCell, in the top cell's dbu
    found = db.Box()
    for b in shapes_of(layout, unit.cell, name):
        found += b
    if found.empty():
        return found
    trans = unit_trans(unit)
    return found.transformed(trans)


def unit_trans(unit):
    if unit.mirror:
        return db.Trans(db.Trans.M90, primitives.to_dbu(unit.x + unit.width), primitives.to_dbu(unit.y))
    return db.Trans(db.Trans.R0, primitives.to_dbu(unit.x), primitives.to_dbu(unit.y))


def draw_level(canvas, level, centre, vias, zone, track_y):
    for net, low, high in level:
        width = widths(net)[0]
        canvas.rect("Metal2", low, centre - width / 2, high, centre + width / 2)
        vias[net].append((centre, width))
        track_y[(zone, net)] = (centre, width)


def draw_unit(canvas, unit, flip, track_y):
    top = canvas.cell
    instance = top.insert(db.CellInstArray(unit.cell.cell_index(), unit_trans(unit)))
    instance.set_property(1, unit.device)
    # gate strap, one contact a finger, Metal1 bar
    low, high = unit.gates[0][0], unit.gates[-1][1]
    canvas.rect("GatPoly", low, unit.strap[0], high, unit.strap[1])
    half = primitives.CONTACT / 2
    contact_y = unit.contact_y
    for a, b in unit.gates:
        middle = (a + b) / 2
        canvas.rect("Cont", middle - half, contact_y - half, middle + half, contact_y + half)
    first = (unit.gates[0][0] + unit.gates[0][1]) / 2
    last  = (unit.gates[-1][0] + unit.gates[-1][1]) / 2
    end = half + primitives.METAL1_END
    canvas.rect("Metal1", first - end, contact_y - BAR_HALF, last + end, contact_y + BAR_HALF)
    # gate stub to its track
    centre, _ = track_y[("gate", unit.gate)]
    x = primitives.snap((first + last) / 2)
    reach = centre + (PAD / 2 if flip else -PAD / 2)
    canvas.rect("Metal1", x - PAD / 2, reach, x + PAD / 2, contact_y)
    via_at(canvas, "Metal1", x, centre)
    # source and drain strips to their tracks, overlapping the PCell's
    start = unit.y + 0.1 if flip else unit.y + unit.finger - 0.1
    for x, net, width in unit.strips:
        centre, _ = track_y[("drain", net)]
        canvas.rect("Metal1", x - width / 2, start, x + width / 2, centre)
        canvas.rect("Metal1", x - PAD / 2, centre - PAD / 2, x + PAD / 2, centre + PAD / 2)
        via_at(canvas, "Metal1", x, centre)


def via_at(canvas, lower, x, y):
    half = primitives.VIA / 2
    name = primitives.CUTS[primitives.METALS.index(lower)][0]
    canvas.rect(name, x - half, y - half, x + half, y + half)


def draw_columns(canvas, columns, vias):
    for net, placed in columns.items():
        found = vias.get(net, [])
        if not found:
            raise LayoutError(f"net {net} has a column but no track")
        low  = min(y - width / 2 for y, width in found)
        high = max(y + width / 2 for y, width in found)
        if high - low < TRACK_LEAST:
            high = low + TRACK_LEAST
        for index, (x, width) in enumerate(placed):
            canvas.rect("Metal3", x - width / 2, low, x + width / 2, high)
            for y, track in found:
                canvas.vias("Metal2", x - width / 2, y - track / 2, x + width / 2, y + track / 2)
            if index == 0 and net in PORTS:
                canvas.pin("Metal3", net, x - width / 2, low, x + width / 2, high)
