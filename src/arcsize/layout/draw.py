# ----------------------------------------------------------------------
# draw.py  shared drawing primitives by the kit's rules
# ----------------------------------------------------------------------

import math

import klayout.db as db

from arcsize.layout import kit

# ==== rules (um) =======================================================

# Values from the kit's sg13g2_tech.json, each with its rule name.
GRID              = 0.005                  # manufacturing grid

CONTACT           = 0.16                   # Cnt.a
CONTACT_SPACE     = 0.18                   # Cnt.b
CONTACT_SPACE_BIG = 0.20                   # Cnt.b1, arrays over 4 x 4
CONTACT_IN_ACTIV  = 0.07                   # Cnt.c
CONTACT_IN_POLY   = 0.07                   # Cnt.d
METAL1_END        = 0.05                   # M1.c1

VIA               = 0.19                   # V1.a, Vn.a
VIA_SPACE         = 0.22                   # V1.b, Vn.b
VIA_SPACE_BIG     = 0.29                   # V1.b1, Vn.b1, arrays over 3 x 3
VIA_END           = 0.05                   # V1.c1, Vn.c1

TOPVIA            = 0.42                   # TV1.a
TOPVIA_SPACE      = 0.42                   # TV1.b
TOPVIA_IN_METAL5  = 0.10                   # TV1.c
TOPVIA_IN_TOP     = 0.42                   # TV1.d

METAL1_WIDTH      = 0.16                   # M1.a
METAL1_SPACE      = 0.18                   # M1.b
METAL_WIDTH       = 0.20                   # Mn.a
METAL_SPACE       = 0.21                   # Mn.b
METAL_AREA        = 0.144                  # Mn.d
TOP_METAL_WIDTH   = 1.64                   # TM1.a

PSD_OVER_TAP      = 0.18                   # pSD.c
NWELL_OVER_TAP    = 0.24                   # NW.e
THICK_OVER_POLY   = 0.34                   # TGO.c
THICK_OVER_ACTIV  = 0.27                   # TGO.a

# ==== stacks ===========================================================

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")

# cut between METALS[i] and METALS[i + 1]: name, size, space, wide space
CUTS = (
    ("Via1",    VIA,    VIA_SPACE,    VIA_SPACE_BIG),
    ("Via2",    VIA,    VIA_SPACE,    VIA_SPACE_BIG),
    ("Via3",    VIA,    VIA_SPACE,    VIA_SPACE_BIG),
    ("Via4",    VIA,    VIA_SPACE,    VIA_SPACE_BIG),
    ("TopVia1", TOPVIA, TOPVIA_SPACE, TOPVIA_SPACE),
)


class DrawError(Exception):
    pass


def snap(value):
    # round half to even keeps mirrored coordinates mirrored
    return round(value / GRID) * GRID


def to_dbu(value):
    return int(round(snap(value) / kit.DBU))


def box(x1, y1, x2, y2):
    return db.Box(to_dbu(min(x1, x2)), to_dbu(min(y1, y2)),
                  to_dbu(max(x1, x2)), to_dbu(max(y1, y2)))


def cut_positions(low, high, size, space):
    # centres of as many cuts as fit in [low, high], centred on the grid
    low  = math.ceil(low / GRID - 1e-6) * GRID
    high = math.floor(high / GRID + 1e-6) * GRID
    room = high - low
    if room < size - 1e-9:
        return []
    count = int(math.floor((room - size) / (size + space) + 1e-9)) + 1
    span  = count * size + (count - 1) * space
    first = low + math.floor((room - span) / 2 / GRID + 1e-6) * GRID + size / 2
    return [first + index * (size + space) for index in range(count)]


# ==== canvas ===========================================================

class Canvas:
    """Shapes in um on one cell, snapped to the kit grid."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell   = cell

    def index(self, name, datatype=None):
        return kit.layer(self.layout, name, datatype)

    def rect(self, name, x1, y1, x2, y2, datatype=None):
        shape = box(x1, y1, x2, y2)
        if shape.width() <= 0 or shape.height() <= 0:
            raise DrawError(f"empty {name} rectangle at ({x1:.3f}, {y1:.3f})")
        self.cell.shapes(self.index(name, datatype)).insert(shape)
        return shape

    def region(self, name, region):
        self.cell.shapes(self.index(name)).insert(region)

    # ==== cuts =========================================================

    def cut_array(self, name, x1, y1, x2, y2, size, space, space_big=None, limit=None):
        # fill a rectangle with square cuts; wider pitch for large arrays
        columns = cut_positions(min(x1, x2), max(x1, x2), size, space)
        rows    = cut_positions(min(y1, y2), max(y1, y2), size, space)
        if space_big is not None and limit is not None and len(columns) > limit and len(rows) > limit:
            columns = cut_positions(min(x1, x2), max(x1, x2), size, space_big)
            rows    = cut_positions(min(y1, y2), max(y1, y2), size, space_big)
        if not columns or not rows:
            raise DrawError(f"no room for {name} in ({x1:.3f}, {y1:.3f}; {x2:.3f}, {y2:.3f})")
        half = size / 2
        for x in columns:
            for y in rows:
                self.rect(name, x - half, y - half, x + half, y + half)
        return len(columns) * len(rows)

    def contacts(self, x1, y1, x2, y2):
        # region is the cut area; caller draws Activ or GatPoly and Metal1
        return self.cut_array("Cont", x1, y1, x2, y2, CONTACT, CONTACT_SPACE, CONTACT_SPACE_BIG, 4)

    def vias(self, lower, x1, y1, x2, y2):
        # vias from metal `lower` up one level, inside the overlap less VIA_END
        position = METALS.index(lower)
        name, size, space, space_big = CUTS[position]
        margin = TOPVIA_IN_TOP if name == "TopVia1" else VIA_END
        return self.cut_array(name, x1 + margin, y1 + margin, x2 - margin, y2 - margin,
                              size, space, space_big, 3)

    def via_stack(self, x, y, lower, upper, width=0.0, height=0.0):
        # stacked vias at (x, y), each metal's pad sized for its own cuts
        low, high = METALS.index(lower), METALS.index(upper)
        if high <= low:
            raise DrawError(f"via stack from {lower} to {upper} goes nowhere")
        for position in range(low, high):
            name, size, space, space_big = CUTS[position]
            if name == "TopVia1":
                below, above = TOPVIA_IN_METAL5, TOPVIA_IN_TOP
            else:
                below, above = VIA_END, VIA_END
            cut_w = max(width - 2 * below, size)
            cut_h = max(height - 2 * below, size)
            self.cut_array(name, x - cut_w / 2, y - cut_h / 2, x + cut_w / 2, y + cut_h / 2,
                           size, space, space_big, 3)
            for metal, grow in ((METALS[position], below), (METALS[position + 1], above)):
                least = TOP_METAL_WIDTH if metal == "TopMetal1" else math.sqrt(METAL_AREA) + GRID
                pad_w = max(cut_w + 2 * grow, least)
                pad_h = max(cut_h + 2 * grow, least)
                self.rect(metal, x - pad_w / 2, y - pad_h / 2, x + pad_w / 2, y + pad_h / 2)

    # ==== rings ========================================================

    def guard_ring(self, tap, x1, y1, x2, y2, width=0.40):
        """Closed tap ring outside the box; returns the outer box in um."""
        if tap not in ("ptap", "ntap"):
            raise DrawError(f"guard ring tap must be ptap or ntap, not {tap!r}")
        if width < CONTACT + 2 * CONTACT_IN_ACTIV - 1e-9:
            raise DrawError(f"guard ring width {width} um leaves no room for contacts")
        x1, y1, x2, y2, width = (snap(value) for value in (x1, y1, x2, y2, width))
        inner = box(x1, y1, x2, y2)
        outer = box(x1 - width, y1 - width, x2 + width, y2 + width)
        ring  = db.Region(outer) - db.Region(inner)
        self.region("Activ", ring)
        self.region("Metal1", ring)
        if tap == "ptap":
            grow = to_dbu(PSD_OVER_TAP)
            implant = db.Region(outer.enlarged(grow, grow)) - db.Region(inner.enlarged(-grow, -grow))
            self.region("pSD", implant)
        else:
            grow = to_dbu(NWELL_OVER_TAP)
            self.region("NWell", db.Region(outer.enlarged(grow, grow)))
        # contacts on the ring centre line; sides stop short of the corners
        half   = width / 2
        inset  = half - CONTACT / 2
        margin = inset + CONTACT + CONTACT_SPACE
        for y in (y1 - half, y2 + half):
            self.contacts(x1 - width + inset, y - CONTACT / 2, x2 + width - inset, y + CONTACT / 2)
        for x in (x1 - half, x2 + half):
            self.contacts(x - CONTACT / 2, y1 - width + margin, x + CONTACT / 2, y2 + width - margin)
        return (x1 - width, y1 - width, x2 + width, y2 + width)

    # ==== wires and pins ===============================================

    def wire(self, name, x1, y1, x2, y2, width):
        # straight wire of one width, horizontal or vertical
        half = width / 2
        if abs(y1 - y2) < 1e-9:
            return self.rect(name, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
        if abs(x1 - x2) < 1e-9:
            return self.rect(name, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
        raise DrawError(f"{name} wire from ({x1}, {y1}) to ({x2}, {y2}) is not Manhattan")

    def pin(self, metal, net, x1, y1, x2, y2):
        # pin shape on datatype 2, text on datatype 25 at its centre
        if metal not in METALS:
            raise DrawError(f"pin {net} on {metal}: not a metal")
        self.rect(metal, x1, y1, x2, y2, kit.PIN_DATATYPE)
        shape = box(x1, y1, x2, y2)
        text  = db.Text(net, db.Trans(shape.center().x, shape.center().y))
        self.cell.shapes(self.index(metal, kit.TEXT_DATATYPE)).insert(text)
