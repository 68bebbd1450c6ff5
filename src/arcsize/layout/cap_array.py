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

# Each side's top plates are joined by narrow TopMetal1 links into one
# net, the P block above the middle dummy row and the N block below it.
# Both leave east through widened gaps beside that row, so the two
# summing nodes never run side by side and no dummy metal lies under
# them. Bottom plates run on Metal4 tracks under their own row to Metal3
# collectors on the east edge, where every port leaves.

MIM_ENCLOSURE = 0.60      # Metal5 plate beyond MIM, MIM.c, as the PCell draws it
PLATE_GAP     = 0.60      # plate to plate, M5.f
TM1_WIDTH     = 1.64      # TM1.a
TM1_SPACE     = 1.64      # TM1.b
EXIT_WIDTH    = 2.00      # summing exit beside the middle row
TOPVIA_SIZE   = 0.42      # TV1.a
TRACK_WIDTH   = 0.30      # Metal4 bottom-plate track
TRACK_OFFSET  = 0.80      # track from the row centre
TRACK_EDGE    = 0.25      # track inside the plate edge
VIA4_SIZE     = 0.19      # V4.a
VIA4_PITCH    = 0.50
VIA4_COUNT    = 4         # Via4 a unit, along its track
BAR_WIDTH     = 1.00      # Metal3 collector
BAR_SPACE     = 0.60
COLLECTOR_GAP = 1.00      # ring plate to first collector
PIN           = 1.00      # pin square


# ==== sizes ============================================================

def read_sizes(sizes):
    if not isinstance(sizes, dict):
        raise RenderError("cap_array sizes must be a mapping")
    values = {}
    for key in ("unit_w", "unit_l"):
        value = sizes.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise RenderError(f"cap_array.{key} must be a positive number of um, got {value!r}")
        values[key] = float(value)
    for key in ("c1_units", "c2_units"):
        values[key] = sizes.get(key)
    return values


def pattern(values):
    try:
        return centroid.generate(values["c1_units"], values["c2_units"])
    except centroid.PatternError as error:
        raise RenderError(f"cap_array: {error}") from None


# ==== frame ============================================================

@dataclass
class Frame:
    mim:      db.DBox     # unit boxes at the unit origin
    plate:    db.DBox     # Metal5 bottom plate
    top:      db.DBox     # TopMetal1 top plate
    xs:       list        # unit origin of each column
    ys:       list        # unit origin of each row
    negative: list        # N block rows
    middle:   int         # middle dummy row
    positive: list        # P block rows

    def box(self, which, column, row):
        shape = getattr(self, which)
        return db.DBox(self.xs[column] + shape.left, self.ys[row] + shape.bottom,
                       self.xs[column] + shape.right, self.ys[row] + shape.top)

    def centre(self, column, row):
        return (snap(self.xs[column] + self.mim.center().x),
                snap(self.ys[row] + self.mim.center().y))

    @property
    def east(self):
        # outer edge of the second collector
        return snap(self.xs[-1] + self.plate.right + COLLECTOR_GAP + 2 * BAR_WIDTH + BAR_SPACE)

    def bars(self):
        first = snap(self.xs[-1] + self.plate.right + COLLECTOR_GAP)
        second = snap(first + BAR_WIDTH + BAR_SPACE)
        return (first, first + BAR_WIDTH), (second, second + BAR_WIDTH)

    def exit_lines(self):
        # TopMetal1 band of each side's exit, bottom and top
        middle = self.ys[self.middle]
        above = snap(middle + self.top.top + TM1_SPACE)
        below = snap(middle + self.top.bottom - TM1_SPACE)
        return {"P": (above, above + EXIT_WIDTH), "N": (below - EXIT_WIDTH, below)}


def exit_gap_extra(mim_height, pitch_y, inset):
    # mim gap that fits the exit with TM1.b to both neighbours' top plates
    gap = 2 * (TM1_SPACE - inset) + EXIT_WIDTH
    return snap(max(0.0, gap - (pitch_y - mim_height)))


def origins(values, grid, inset):
    """Unit origins of each column and row, in um."""
    plate_w = values["unit_w"] + 2 * MIM_ENCLOSURE
    plate_h = values["unit_l"] + 2 * MIM_ENCLOSURE
    pitch_x = snap(plate_w + PLATE_GAP)
    pitch_y = snap(plate_h + PLATE_GAP)
    extra = exit_gap_extra(values["unit_l"], pitch_y, inset)
    negative, middle, positive = centroid.layout_rows(grid)
    xs = [snap(column * pitch_x) for column in range(len(grid[0]))]
    ys, y = [], 0.0
    for row in range(len(grid)):
        if row in (middle, positive[0]):
            y += extra
        ys.append(snap(y))
        y += pitch_y
    return xs, ys


def unit_frame(layout, unit, values, grid):
    boxes = {}
    for name in ("MIM", "Metal5", "TopMetal1"):
        index = kit.layer(layout, name)
        if unit.shapes(index).is_empty():
            raise RenderError(f"cmim PCell drew no {name}")
        boxes[name] = unit.bbox(index).to_dtype(layout.dbu)
    mim, plate, top = boxes["MIM"], boxes["Metal5"], boxes["TopMetal1"]
    if mim.left != 0 or mim.bottom != 0:
        raise RenderError(f"cmim PCell MIM does not start at the origin: {mim}")
    inset = top.left - mim.left
    if plate != mim.enlarged(MIM_ENCLOSURE, MIM_ENCLOSURE) or top != mim.enlarged(-inset, -inset):
        raise RenderError(f"cmim PCell plates differ from the assumed enclosure: "
                          f"Metal5 {plate}, TopMetal1 {top}")
    # the top plate carries the 1.64 um links
    if min(top.width(), top.height()) < TM1_WIDTH - 1e-9:
        least = mim.width() - top.width() + TM1_WIDTH
        raise RenderError(f"cap_array: the cmim top plate of a {mim.width():g} um unit is "
                          f"{top.width():g} um wide, too narrow for a {TM1_WIDTH} um TopMetal1 link "
                          f"(about {least:.2f} um of unit at the least)")
    xs, ys = origins(values, grid, inset)
    negative, middle, positive = centroid.layout_rows(grid)
    return Frame(mim, plate, top, xs, ys, negative, middle, positive)


def drawn_frame(layout, values, grid):
    unit = kit.pcell(layout, "cmim", w=f"{values['unit_w']:g}u", l=f"{values['unit_l']:g}u")
    return unit, unit_frame(layout, unit, values, grid)


def positions(sizes):
    """Unit origins of the drawn array, for centroid reports."""
    values = read_sizes(sizes)
    grid = pattern(values)
    _, frame = drawn_frame(kit.new_layout(), values, grid)
    return frame.xs, frame.ys


# ==== drawing ==========================================================

def draw(layout, sizes):
    values = read_sizes(sizes)
    grid = pattern(values)
    unit, frame = drawn_frame(layout, values, grid)
    try:
        centroid.check_pattern(grid, values["c1_units"], values["c2_units"], frame.xs, frame.ys)
    except centroid.PatternError as error:
        raise RenderError(f"cap_array: {error}") from None
    top = layout.create_cell("cap_array")
    canvas = Canvas(layout, top)
    for row, labels in enumerate(grid):
        for column, _ in enumerate(labels):
            origin = db.Vector(dbu(frame.xs[column]), dbu(frame.ys[row]))
            top.insert(db.CellInstArray(unit.cell_index(), db.Trans(origin)))

    draw_dummies(canvas, frame, grid)
    ports = {}
    for side in ("P", "N"):
        ports.update(draw_summing(canvas, frame, grid, side))
        ports.update(draw_bottom_plates(canvas, frame, grid, side))
    ports["DUMMY"] = draw_dummy_exit(canvas, frame)
    for name, (metal, x, y) in ports.items():
        canvas.pin(metal, name, x - PIN / 2, y - PIN / 2, x + PIN / 2, y + PIN / 2)
    return top


# ==== dummies ==========================================================

def dummy_links(frame, grid):
    """Neighbouring dummy places to join, less the two the exits pass."""
    east = len(grid[0]) - 1
    crossed = {((east, frame.negative[-1]), (east, frame.middle)),
               ((east, frame.middle), (east, frame.positive[0]))}
    links = []
    for row, labels in enumerate(grid):
        for column, label in enumerate(labels):
            if label != centroid.DUMMY:
                continue
            for other in ((column + 1, row), (column, row + 1)):
                x, y = other
                if y < len(grid) and x < len(labels) and grid[y][x] == centroid.DUMMY:
                    if ((column, row), other) not in crossed:
                        links.append(((column, row), other))
    return links


def draw_dummies(canvas, frame, grid):
    # plates merged, top plates bridged, one TopVia1 a bridge
    for (column, row), (other_column, other_row) in dummy_links(frame, grid):
        first = frame.box("plate", column, row)
        second = frame.box("plate", other_column, other_row)
        cx, cy = frame.centre(column, row)
        mim_first = frame.box("mim", column, row)
        mim_second = frame.box("mim", other_column, other_row)
        top_first = frame.box("top", column, row)
        top_second = frame.box("top", other_column, other_row)
        if other_row == row:
            canvas.rect("Metal5", first.right, first.bottom, second.left, first.top)
            canvas.rect("TopMetal1", top_first.right, cy - TM1_WIDTH / 2,
                        top_second.left, cy + TM1_WIDTH / 2)
            vx, vy = (mim_first.right + mim_second.left) / 2, cy
        else:
            canvas.rect("Metal5", first.left, first.top, first.right, second.bottom)
            canvas.rect("TopMetal1", cx - TM1_WIDTH / 2, top_first.top,
                        cx + TM1_WIDTH / 2, top_second.bottom)
            vx, vy = cx, (mim_first.top + mim_second.bottom) / 2
        vx, vy = snap(vx), snap(vy)
        canvas.rect("TopVia1", vx - TOPVIA_SIZE / 2, vy - TOPVIA_SIZE / 2,
                    vx + TOPVIA_SIZE / 2, vy + TOPVIA_SIZE / 2)


def draw_dummy_exit(canvas, frame):
    # middle-row ring unit's top plate east to the edge
    east = len(frame.xs) - 1
    top = frame.box("top", east, frame.middle)
    _, cy = frame.centre(east, frame.middle)
    canvas.rect("TopMetal1", top.right - TM1_WIDTH, cy - TM1_WIDTH / 2, frame.east, cy + TM1_WIDTH / 2)
    return ("TopMetal1", frame.east - PIN / 2, cy)


# ==== summing nodes ====================================================

def draw_summing(canvas, frame, grid, side):
    labels = centroid.SIDES[side]
    rows = frame.positive if side == "P" else frame.negative
    active = {(column, row) for row in rows for column, label in enumerate(grid[row]) if label in labels}
    near = rows[0] if side == "P" else rows[-1]
    far = rows[-1] if side == "P" else rows[0]
    toward = -1 if side == "P" else +1          # row step toward the middle row
    low, high = frame.exit_lines()[side]
    band_edge = low if side == "P" else high
    half = TM1_WIDTH / 2
    metal = db.Region()

    for column, row in active:
        plate = frame.box("top", column, row)
        cx, _ = frame.centre(column, row)
        inner = plate.bottom if side == "P" else plate.top
        outer = plate.top if side == "P" else plate.bottom
        metal.insert(box(*edges(plate)))
        # one narrow link toward the middle row, to the next unit or the band
        if row == near:
            metal.insert(box(cx - half, inner, cx + half, band_edge))
        elif (column, row + toward) in active:
            other = frame.box("top", column, row + toward)
            metal.insert(box(cx - half, inner, cx + half, other.top if side == "P" else other.bottom))
        # Give the far row a stub over its outer plate band, as far as TM1.b
        # to the ring allows, so that its units see what a link gives the others.
        if row == far:
            length = stub_length(frame, row, row - toward)
            metal.insert(box(cx - half, outer, cx + half, outer + (length if side == "P" else -length)))

    for (column, row), (other, _) in row_links(active, near, toward):
        cy = frame.centre(column, row)[1]
        first, second = sorted((frame.box("top", column, row), frame.box("top", other, row)),
                               key=lambda shape: shape.left)
        metal.insert(box(first.right, cy - half, second.left, cy + half))

    along = sorted(column for column, row in active if row == near)
    if not along:
        raise RenderError(f"cap_array: side {side} has no unit beside the middle row")
    start = frame.centre(along[0], near)[0] - half
    metal.insert(box(start, low, frame.east, high))
    canvas.region("TopMetal1", metal.merged())
    name = "SUMP" if side == "P" else "SUMN"
    return {name: ("TopMetal1", frame.east - PIN / 2, (low + high) / 2)}


def stub_length(frame, row, outer_row):
    # top-plate gap to the ring row less TM1.b
    first, second = frame.box("top", 0, row), frame.box("top", 0, outer_row)
    gap = max(second.bottom - first.top, first.bottom - second.top)
    return snap(gap - TM1_SPACE)


def row_links(active, near, toward):
    """Row neighbours that join units a dummy cuts from the exit band."""
    reached = follow_columns(active, {place for place in active if place[1] == near}, toward)
    links = []
    while active - reached:
        joined = next(((place, (other, place[1])) for place in sorted(active - reached)
                       for other in (place[0] - 1, place[0] + 1) if (other, place[1]) in reached), None)
        if joined is None:
            raise RenderError("cap_array: a unit has no path to the exit band")
        links.append(joined)
        reached = follow_columns(active, reached | {joined[0]}, toward)
    return links


def follow_columns(active, reached, toward):
    # units reach the band through the unit on their middle-row side
    reached = set(reached)
    changed = True
    while changed:
        changed = False
        for column, row in active - reached:
            if (column, row + toward) in reached:
                reached.add((column, row))
                changed = True
    return reached


def edges(dbox):
    return dbox.left, dbox.bottom, dbox.right, dbox.top


# ==== bottom plates ====================================================

def track_offsets(side):
    # C1 track toward the far ring row, C2 toward the middle row
    if side == "P":
        return {centroid.C1P: +TRACK_OFFSET, centroid.C2P: -TRACK_OFFSET}
    return {centroid.C1N: -TRACK_OFFSET, centroid.C2N: +TRACK_OFFSET}


def draw_bottom_plates(canvas, frame, grid, side):
    first_label, second_label = centroid.SIDES[side]
    rows = frame.positive if side == "P" else frame.negative
    offsets = track_offsets(side)
    (bar1_left, bar1_right), (bar2_left, bar2_right) = frame.bars()
    ends = {first_label: bar1_right, second_label: bar2_right}
    bars = {first_label: (bar1_left, bar1_right), second_label: (bar2_left, bar2_right)}
    start = frame.box("plate", 1, rows[0]).left + TRACK_EDGE
    spans = {label: [] for label in (first_label, second_label)}

    for row in rows:
        _, cy = frame.centre(0, row)
        for label, offset in offsets.items():
            y = snap(cy + offset)
            canvas.rect("Metal4", start, y - TRACK_WIDTH / 2, ends[label], y + TRACK_WIDTH / 2)
            left, right = bars[label]
            canvas.vias("Metal3", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
            spans[label].append(y)
            for column, name in enumerate(grid[row]):
                if name == label:
                    via_row(canvas, frame.centre(column, row)[0], y)

    # C1 leaves on Metal4 along its own track, over the C2 bar
    near = rows[0] if side == "P" else rows[-1]
    _, cy = frame.centre(0, near)
    first_y = snap(cy + offsets[first_label])
    second_y = snap(cy + offsets[second_label])
    canvas.rect("Metal4", bar1_left, first_y - PIN / 2, frame.east, first_y + PIN / 2)
    for label, (left, right) in bars.items():
        canvas.rect("Metal3", left, min(spans[label]) - PIN / 2, right, max(spans[label]) + PIN / 2)
    return {
        first_label:  ("Metal4", frame.east - PIN / 2, first_y),
        second_label: ("Metal3", (bar2_left + bar2_right) / 2, second_y),
    }


def via_row(canvas, cx, cy, count=VIA4_COUNT):
    # Via4 row along the track
    first = cx - (count - 1) * VIA4_PITCH / 2
    for number in range(count):
        vx = snap(first + number * VIA4_PITCH)
        canvas.rect("Via4", vx - VIA4_SIZE / 2, cy - VIA4_SIZE / 2, vx + VIA4_SIZE / 2, cy + VIA4_SIZE / 2)


# ==== report ===========================================================

def centroid_report(sizes):
    """C1 to C2 centroid distance of each side and of each capacitor to its side's centre, um."""
    values = read_sizes(sizes)
    grid = pattern(values)
    xs, ys = positions(sizes)
    return centroid.centroid_distances(grid, xs, ys)
