# ----------------------------------------------------------------------
# cap_array.py  common-centroid cap_cmim array with dummy ring
# ----------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as db

from arcsize.layout import centroid, kit
from arcsize.layout.draw import Canvas, box, snap
from arcsize.layout.draw import to_dbu as dbu
from arcsize.netlist.render import RenderError

# ==== drawing rules (um) ===============================================

# Set every active unit in a hole of a Metal5 sheet tied to DUMMY, so that
# each unit sees the same neighbours whatever the pattern. The summing buses
# run on TopMetal1 over the sheet and the bottom-plate tracks on Metal4 under
# it, and the sheet keeps them from the other capacitors' plates.

MIM_ENCLOSURE = 0.60      # Metal5 plate beyond MIM, MIM.c, as the PCell draws it
PLATE_GAP     = 0.60      # bottom plate to DUMMY sheet, M5.f past 10 um plates
SHEET_X       = 1.00      # DUMMY sheet between columns
BUS_WIDTH     = 1.64      # TopMetal1 summing bus, TM1.a
BUS_SPACE     = 1.64      # SUMP bus to SUMN bus, TM1.b
BUS_MARGIN    = 1.00      # sheet beyond each bus edge, shields the plates
STUB_WIDTH    = 1.64      # top-plate stub, TM1.a
TRACK_WIDTH   = 0.50      # Metal4 bottom-plate track
TRACK_PITCH   = 0.90      # inner to outer track of a column
TRACK_EDGE    = 0.25      # outer track inside the plate edge
TRACK_TO_STUB = 0.40      # inner track beside the stub, least
VIA4_SIZE     = 0.19      # V4.a
VIA4_PITCH    = 0.50
VIA4_COUNT    = 4         # Via4 a unit
VIA4_END      = 0.10      # track beyond its last Via4
TOPVIA_SIZE   = 0.42      # TV1.a
TOPVIA_ENCL   = 0.42      # TopMetal1 around TopVia1, TV1.d
DUMMY_VIA_GAP = 0.80      # dummy tie TopVia1 beyond its own MIM, at most
DUMMY_VIA_MIN = 0.50      # dummy tie TopVia1 beyond its own MIM, least
TM1_SPACE     = 1.64      # TM1.b
TM1_TO_MIM    = 0.60      # MIM.e
COLLECTOR     = 2.00      # bottom collector and summing collector width
TRACK_INSET   = 0.20      # track end inside a Metal5 collector
EDGE_SPACE    = 0.60      # collector to the DUMMY sheet
SUM_REACH     = 2.00      # summing collector beyond the sheet
PIN           = 1.00      # pin square

SHEET_Y       = 2 * BUS_MARGIN + 2 * BUS_WIDTH + BUS_SPACE    # channel sheet height

# positive side exits south and stubs north, negative side the reverse
SOUTH = (centroid.C1P, centroid.C2P)
NORTH = (centroid.C1N, centroid.C2N)


# ==== sizes ============================================================

def read_sizes(sizes):
    if not isinstance(sizes, dict):
        raise RenderError("cap_array sizes must be a mapping")
    values = {}
    for key in ("unit_w", "unit_l"):
        value = sizes.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise RenderError(f"cap_array.{key} must be a positive number of um, got {value!r}")
        values[key] = float(value)
    for key in ("c1_units", "c2_units"):
        values[key] = sizes.get(key)
    return values


# ==== unit and frame ===================================================

@dataclass
class Frame:
    mim:      db.DBox     # unit boxes at the unit origin
    plate:    db.DBox     # Metal5 bottom plate
    top:      db.DBox     # TopMetal1 top plate
    pitch_x:  float
    pitch_y:  float
    columns:  int
    rows:     int

    def origin(self, column, row):
        return column * self.pitch_x, row * self.pitch_y

    def centre(self, column, row):
        x, y = self.origin(column, row)
        return snap(x + self.mim.center().x), snap(y + self.mim.center().y)

    @property
    def sheet_box(self):
        # half a channel beyond the ring
        half_x = PLATE_GAP + SHEET_X / 2
        half_y = PLATE_GAP + SHEET_Y / 2
        left   = self.plate.left - half_x
        bottom = self.plate.bottom - half_y
        right  = (self.columns - 1) * self.pitch_x + self.plate.right + half_x
        top    = (self.rows - 1) * self.pitch_y + self.plate.top + half_y
        return db.DBox(left, bottom, right, top)

    def track_offsets(self):
        # Keep the two nets of one side at equal distance from the centred
        # stub, so that a stub couples to the C1 and C2 tracks alike.
        outer = self.plate.width() / 2 - TRACK_EDGE - TRACK_WIDTH / 2
        inner = outer - TRACK_PITCH
        return {
            centroid.C1P: -snap(inner),
            centroid.C2P: +snap(inner),
            centroid.C1N: -snap(outer),
            centroid.C2N: +snap(outer),
        }

    def channel(self, row):
        # sheet strip between row and row + 1, bottom and top
        bottom = row * self.pitch_y + self.plate.top + PLATE_GAP
        return bottom, bottom + SHEET_Y


def unit_frame(layout, unit, grid):
    boxes = {}
    for name in ("MIM", "Metal5", "TopMetal1"):
        index = kit.layer(layout, name)
        if unit.shapes(index).is_empty():
            raise RenderError(f"cmim PCell drew no {name}")
        boxes[name] = unit.bbox(index).to_dtype(layout.dbu)
    mim, plate, top = boxes["MIM"], boxes["Metal5"], boxes["TopMetal1"]
    if mim.left != 0 or mim.bottom != 0:
        raise RenderError(f"cmim PCell MIM does not start at the origin: {mim}")
    inner = plate.width() / 2 - TRACK_EDGE - TRACK_WIDTH - TRACK_PITCH
    if inner - STUB_WIDTH / 2 < TRACK_TO_STUB - 1e-9:
        least = mim.width() + 2 * (TRACK_TO_STUB - inner + STUB_WIDTH / 2)
        raise RenderError(f"cap_array: unit_w = {mim.width():g} um leaves no room for four "
                          f"Metal4 tracks beside the stub, at least {least:.2f} um")
    pitch_x = snap(plate.width() + 2 * PLATE_GAP + SHEET_X)
    pitch_y = snap(plate.height() + 2 * PLATE_GAP + SHEET_Y)
    return Frame(mim, plate, top, pitch_x, pitch_y, len(grid[0]), len(grid))


def pitches(sizes):
    """Unit pitch in x and y of the drawn array, for centroid reports."""
    values = read_sizes(sizes)
    plate_x = values["unit_w"] + 2 * MIM_ENCLOSURE
    plate_y = values["unit_l"] + 2 * MIM_ENCLOSURE
    return snap(plate_x + 2 * PLATE_GAP + SHEET_X), snap(plate_y + 2 * PLATE_GAP + SHEET_Y)


# ==== drawing ==========================================================

def draw(layout, sizes):
    values = read_sizes(sizes)
    try:
        grid = centroid.generate(values["c1_units"], values["c2_units"])
        centroid.check_pattern(grid, values["c1_units"], values["c2_units"], *pitches(sizes))
    except centroid.PatternError as error:
        raise RenderError(f"cap_array: {error}") from None

    unit = kit.pcell(layout, "cmim", w=f"{values['unit_w']:g}u", l=f"{values['unit_l']:g}u")
    frame = unit_frame(layout, unit, grid)
    if (frame.pitch_x, frame.pitch_y) != pitches(sizes):
        raise RenderError(f"cmim PCell plate differs from the assumed enclosure: {frame.plate}")
    top = layout.create_cell("cap_array")
    shapes = {name: top.shapes(kit.layer(layout, name))
              for name in ("Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1")}

    for row, labels in enumerate(grid):
        for column, label in enumerate(labels):
            x, y = frame.origin(column, row)
            top.insert(db.CellInstArray(unit.cell_index(), db.Trans(db.Vector(dbu(x), dbu(y)))))

    draw_sheet(frame, grid, shapes)
    draw_top_plates(frame, grid, shapes)
    ports = {}
    ports.update(draw_bottom_plates(frame, grid, shapes))
    ports.update(draw_summing_buses(frame, shapes))
    sheet = frame.sheet_box
    ports["DUMMY"] = ("Metal5", sheet.left + PIN, sheet.bottom + PIN)
    canvas = Canvas(layout, top)
    for name, (metal, x, y) in ports.items():
        canvas.pin(metal, name, x - PIN / 2, y - PIN / 2, x + PIN / 2, y + PIN / 2)
    return top


def draw_sheet(frame, grid, shapes):
    # holes round active plates only, dummy plates merge
    sheet = db.Region(box(*frame_edges(frame.sheet_box)))
    holes = db.Region()
    for row, labels in enumerate(grid):
        for column, label in enumerate(labels):
            if label == centroid.DUMMY:
                continue
            x, y = frame.origin(column, row)
            plate = frame.plate
            holes.insert(box(x + plate.left - PLATE_GAP, y + plate.bottom - PLATE_GAP,
                             x + plate.right + PLATE_GAP, y + plate.top + PLATE_GAP))
    shapes["Metal5"].insert(sheet - holes)


def frame_edges(dbox):
    return dbox.left, dbox.bottom, dbox.right, dbox.top


def draw_top_plates(frame, grid, shapes):
    plate = frame.top
    for row, labels in enumerate(grid):
        for column, label in enumerate(labels):
            x, y = frame.origin(column, row)
            cx, _ = frame.centre(column, row)
            if label in SOUTH:
                # stub north to SUMP bus
                bus_bottom = frame.channel(row)[0] + BUS_MARGIN
                shapes["TopMetal1"].insert(box(cx - STUB_WIDTH / 2, y + plate.top - STUB_WIDTH,
                                               cx + STUB_WIDTH / 2, bus_bottom + BUS_WIDTH))
            elif label in NORTH:
                # stub south to SUMN bus
                bus_top = frame.channel(row - 1)[1] - BUS_MARGIN
                shapes["TopMetal1"].insert(box(cx - STUB_WIDTH / 2, bus_top - BUS_WIDTH,
                                               cx + STUB_WIDTH / 2, y + plate.bottom + STUB_WIDTH))
            else:
                draw_dummy_tie(frame, x, y, shapes)


def draw_dummy_tie(frame, x, y, shapes):
    # top plate east to the sheet, pad clear of the next unit
    cy = snap(y + frame.mim.center().y)
    pad = TOPVIA_SIZE + TOPVIA_ENCL
    via_left = min(frame.mim.right + DUMMY_VIA_GAP,
                   frame.pitch_x + frame.top.left - TM1_SPACE - pad,
                   frame.pitch_x - TM1_TO_MIM - pad)
    if via_left < frame.mim.right + DUMMY_VIA_MIN - 1e-9:
        raise RenderError("cap_array: no room for the dummy tie between units")
    via_left = x + via_left
    via = box(via_left, cy - TOPVIA_SIZE / 2, via_left + TOPVIA_SIZE, cy + TOPVIA_SIZE / 2)
    shapes["TopVia1"].insert(via)
    reach = via_left + TOPVIA_SIZE + TOPVIA_ENCL
    half = max(STUB_WIDTH, TOPVIA_SIZE + 2 * TOPVIA_ENCL) / 2
    shapes["TopMetal1"].insert(box(x + frame.top.right - STUB_WIDTH, cy - half, reach, cy + half))


def draw_bottom_plates(frame, grid, shapes):
    sheet = frame.sheet_box
    # near collector Metal5, far one Metal4 under it
    south_near = (sheet.bottom - EDGE_SPACE - COLLECTOR, sheet.bottom - EDGE_SPACE)
    south_far  = (south_near[0] - EDGE_SPACE - COLLECTOR, south_near[0] - EDGE_SPACE)
    north_near = (sheet.top + EDGE_SPACE, sheet.top + EDGE_SPACE + COLLECTOR)
    north_far  = (north_near[1] + EDGE_SPACE, north_near[1] + EDGE_SPACE + COLLECTOR)
    collectors = {
        centroid.C1P: ("Metal5", south_near),
        centroid.C2P: ("Metal4", south_far),
        centroid.C1N: ("Metal5", north_near),
        centroid.C2N: ("Metal4", north_far),
    }
    for net, (metal, (low, high)) in collectors.items():
        shapes[metal].insert(box(sheet.left, low, sheet.right, high))

    for column in range(frame.columns):
        for net, offset in frame.track_offsets().items():
            units = [row for row in range(frame.rows) if grid[row][column] == net]
            if not units:
                continue
            cx = frame.centre(column, 0)[0] + offset
            metal, (low, high) = collectors[net]
            inset = TRACK_INSET if metal == "Metal5" else 0
            if net in SOUTH:
                start = low + inset
                end   = frame.centre(column, max(units))[1] + via_stack_half()
            else:
                start = frame.centre(column, min(units))[1] - via_stack_half()
                end   = high - inset
            shapes["Metal4"].insert(box(cx - TRACK_WIDTH / 2, start, cx + TRACK_WIDTH / 2, end))
            for row in units:
                via_stack(shapes, cx, frame.centre(column, row)[1])
            if metal == "Metal5":
                via_stack(shapes, cx, (low + high) / 2, count=2)

    ports = {}
    for net, (metal, (low, high)) in collectors.items():
        ports[net] = (metal, sheet.left + PIN, (low + high) / 2)
    return ports


def via_stack_half(count=VIA4_COUNT):
    return ((count - 1) * VIA4_PITCH + VIA4_SIZE) / 2 + VIA4_END


def via_stack(shapes, cx, cy, count=VIA4_COUNT):
    # Via4 column along the track
    first = cy - (count - 1) * VIA4_PITCH / 2
    for number in range(count):
        vy = first + number * VIA4_PITCH
        shapes["Via4"].insert(box(cx - VIA4_SIZE / 2, vy - VIA4_SIZE / 2,
                                  cx + VIA4_SIZE / 2, vy + VIA4_SIZE / 2))


def draw_summing_buses(frame, shapes):
    sheet = frame.sheet_box
    west = sheet.left - SUM_REACH
    east = sheet.right + SUM_REACH
    lowest, highest = None, None
    for row in range(frame.rows - 1):
        bottom, top = frame.channel(row)
        sump = (bottom + BUS_MARGIN, bottom + BUS_MARGIN + BUS_WIDTH)
        sumn = (top - BUS_MARGIN - BUS_WIDTH, top - BUS_MARGIN)
        shapes["TopMetal1"].insert(box(west, sump[0], sheet.right - BUS_MARGIN, sump[1]))
        shapes["TopMetal1"].insert(box(sheet.left + BUS_MARGIN, sumn[0], east, sumn[1]))
        lowest = sump[0] if lowest is None else lowest
        highest = sumn[1]
    shapes["TopMetal1"].insert(box(west - COLLECTOR, lowest, west, highest))
    shapes["TopMetal1"].insert(box(east, lowest, east + COLLECTOR, highest))
    middle = (lowest + highest) / 2
    return {
        "SUMP": ("TopMetal1", west - COLLECTOR / 2, middle),
        "SUMN": ("TopMetal1", east + COLLECTOR / 2, middle),
    }


# ==== report ===========================================================

def centroid_report(sizes):
    """C1 to C2 centroid distance of each side and of each capacitor to the centre, um."""
    values = read_sizes(sizes)
    grid = centroid.generate(values["c1_units"], values["c2_units"])
    pitch_x, pitch_y = pitches(sizes)
    return centroid.centroid_distances(grid, pitch_x, pitch_y)
