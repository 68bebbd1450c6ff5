# ----------------------------------------------------------------------
# centroid.py  common-centroid unit pattern and centroid arithmetic
# ----------------------------------------------------------------------

import math
import numbers

C1P   = "C1P"
C2P   = "C2P"
C1N   = "C1N"
C2N   = "C2N"
DUMMY = "DUMMY"

CAPACITORS = (C1P, C2P, C1N, C2N)
LABELS     = CAPACITORS + (DUMMY,)
PAIRS      = ((C1P, C2P), (C1N, C2N))      # C1 and C2 of each side
SIDES      = {"P": (C1P, C2P), "N": (C1N, C2N)}

MAX_COLUMNS = 25       # block columns, dummy ring excluded
MAX_ROWS    = 11       # block rows a side
LIMIT_UM    = 0.1      # C1 to C2 centroid distance, architecture section 6


class PatternError(Exception):
    pass


# ==== counts ===========================================================

def check_count(name, value):
    if isinstance(value, bool) or not isinstance(value, int):
        raise PatternError(f"{name} must be a whole number of units, got {value!r}")
    if value < 1:
        raise PatternError(f"{name} must be at least 1 unit, got {value}")
    return value


# ==== block of one side ================================================

# Each side fills a block of its own: rows of that side only, so that one
# TopMetal1 sheet joins its top plates. The block is point symmetric, so C1
# and C2 share the block centre. Spare places are dummies at the row ends,
# where they reach the ring; a dummy inside the sheet could not be tied.
# Two odd counts have no such block: only one of them can take the centre.

def block_shapes(c1_units, c2_units):
    """Block (columns, rows) candidates, fewest array places first."""
    odd = (c1_units % 2) + (c2_units % 2)
    shapes = []
    for rows in range(1, MAX_ROWS + 1):
        for columns in range(2, MAX_COLUMNS + 1):
            # an odd count takes the centre place
            centre = columns % 2 == 1 and rows % 2 == 1
            if centre != (odd > 0):
                continue
            spare = rows * columns - c1_units - c2_units
            if spare < 0 or spare % 2 or spare // 2 > rows:
                continue
            places = (columns + 2) * (2 * rows + 3)
            shapes.append((places, abs((columns + 2) - (2 * rows + 3)), rows, columns))
    return [(columns, rows) for _, _, rows, columns in sorted(shapes)]


def place_block(columns, rows, first, second, c1_units, c2_units):
    """Labels of one block, row 0 at the bottom, or None where it cannot hold them."""
    labels = {}
    free = {(x, y) for x in range(columns) for y in range(rows)}

    def reflect(point):
        return (columns - 1 - point[0], rows - 1 - point[1])

    odd = [label for label, count in ((first, c1_units), (second, c2_units)) if count % 2]
    if odd:
        centre = (columns // 2, rows // 2)
        labels[centre] = odd[0]
        free.discard(centre)

    wanted = {first: c1_units, second: c2_units}
    for point, label in labels.items():
        wanted[label] -= 1
    pairs = sorted({min(point, reflect(point)) for point in free}, key=lambda p: (p[1], p[0]))
    spare = len(pairs) - (wanted[first] + wanted[second]) // 2
    ends = [point for point in pairs if point[0] in (0, columns - 1)]
    if spare < 0 or spare > len(ends):
        return None
    # spare pairs to the ends of the block's middle rows
    ends.sort(key=lambda p: (abs(p[1] - (rows - 1) / 2), p[1], p[0]))
    for point in ends[:spare]:
        labels[point] = labels[reflect(point)] = DUMMY
        pairs.remove(point)
    left = {label: count // 2 for label, count in wanted.items()}
    assign_pairs(pairs, left, labels, reflect, (first, second))
    spread_pairs(pairs, labels, reflect)
    return [[labels[(x, y)] for x in range(columns)] for y in range(rows)]


def assign_pairs(pairs, left, labels, reflect, order):
    # fewest like neighbours, then largest share left
    total = {label: max(count, 1) for label, count in left.items()}
    for point in pairs:
        mirror = reflect(point)

        def cost(label):
            return (likeness(point, label, labels) + likeness(mirror, label, labels),
                    -left[label] / total[label], order.index(label))

        choice = min((label for label in order if left[label] > 0), key=cost)
        labels[point] = labels[mirror] = choice
        left[choice] -= 1


def spread_pairs(pairs, labels, reflect):
    # pair swaps while the score falls
    improved = True
    while improved:
        improved = False
        for first in range(len(pairs)):
            for second in range(first + 1, len(pairs)):
                a, b = pairs[first], pairs[second]
                if labels[a] == labels[b]:
                    continue
                before = pair_likeness(a, labels, reflect) + pair_likeness(b, labels, reflect)
                swap(a, b, labels, reflect)
                after = pair_likeness(a, labels, reflect) + pair_likeness(b, labels, reflect)
                if after < before:
                    improved = True
                else:
                    swap(a, b, labels, reflect)


def swap(a, b, labels, reflect):
    first, second = labels[a], labels[b]
    labels[a] = labels[reflect(a)] = second
    labels[b] = labels[reflect(b)] = first


def pair_likeness(point, labels, reflect):
    label = labels[point]
    return likeness(point, label, labels) + likeness(reflect(point), label, labels)


def likeness(point, label, labels):
    # side neighbours weigh 4, corners 1
    x, y = point
    score = 0
    for dx in (-1, 0, 1):
        for dy in (-1, 0, 1):
            if (dx, dy) != (0, 0) and labels.get((x + dx, y + dy)) == label:
                score += 4 if dx == 0 or dy == 0 else 1
    return score


# ==== whole array ======================================================

def generate(c1_units, c2_units):
    """Label grid, row 0 at the bottom: ring, N block, dummy row, P block, ring."""
    check_count("c1_units", c1_units)
    check_count("c2_units", c2_units)
    if c1_units % 2 and c2_units % 2:
        raise PatternError(f"C1 = {c1_units} and C2 = {c2_units} are both odd: only one of them "
                           f"can take the block centre, so they cannot share a common centroid")
    shapes = block_shapes(c1_units, c2_units)
    if not shapes:
        raise PatternError(
            f"c1_units + c2_units = {c1_units + c2_units} does not fit a block of "
            f"{MAX_COLUMNS} x {MAX_ROWS} places a side")
    for columns, rows in shapes:
        block = place_block(columns, rows, C1P, C2P, c1_units, c2_units)
        if block is not None:
            return assemble(block)
    raise PatternError(
        f"no block up to {MAX_COLUMNS} x {MAX_ROWS} holds C1 = {c1_units} and C2 = {c2_units} "
        f"with a common centroid")


def assemble(block):
    # N block is the P block mirrored about the middle dummy row
    other = {C1P: C1N, C2P: C2N, DUMMY: DUMMY}
    width = len(block[0]) + 2
    edge = [DUMMY] * width
    positive = [[DUMMY] + row + [DUMMY] for row in block]
    negative = [[other[label] for label in row] for row in reversed(positive)]
    return [list(edge)] + negative + [list(edge)] + positive + [list(edge)]


def layout_rows(grid):
    """Row indices of the N block, the middle dummy row and the P block."""
    check_grid(grid)
    rows = (len(grid) - 3) // 2
    if len(grid) < 5 or len(grid) != 2 * rows + 3:
        raise PatternError(f"grid of {len(grid)} rows has no two blocks and a middle row")
    return list(range(1, rows + 1)), rows + 1, list(range(rows + 2, 2 * rows + 2))


# ==== centroids ========================================================

def check_grid(grid):
    if not isinstance(grid, (list, tuple)) or not grid:
        raise PatternError("grid must be a non-empty list of rows")
    width = None
    for number, row in enumerate(grid):
        if not isinstance(row, (list, tuple)) or not row:
            raise PatternError(f"grid row {number} is not a non-empty list")
        if width is None:
            width = len(row)
        if len(row) != width:
            raise PatternError(f"grid row {number} has {len(row)} places, row 0 has {width}")
        for label in row:
            if label not in LABELS:
                raise PatternError(f"grid row {number}: unknown label {label!r}")
    return grid


def counts(grid):
    check_grid(grid)
    found = {label: 0 for label in LABELS}
    for row in grid:
        for label in row:
            found[label] += 1
    return found


def coordinates(pitch, count, name):
    # a number is a uniform pitch, a sequence one coordinate a place
    if isinstance(pitch, numbers.Real) and not isinstance(pitch, bool):
        return [index * float(pitch) for index in range(count)]
    if not isinstance(pitch, (list, tuple)) or len(pitch) != count:
        raise PatternError(f"{name} must be a pitch or {count} coordinates, got {pitch!r}")
    for value in pitch:
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise PatternError(f"{name} holds a coordinate that is not a number: {value!r}")
    return [float(value) for value in pitch]


def centroid(grid, label, pitch_x=1.0, pitch_y=1.0):
    """Mean place of label; pitches are numbers or per-column and per-row coordinates."""
    check_grid(grid)
    xs = coordinates(pitch_x, len(grid[0]), "pitch_x")
    ys = coordinates(pitch_y, len(grid), "pitch_y")
    places = [(x, y) for y, row in enumerate(grid) for x, name in enumerate(row) if name == label]
    if not places:
        raise PatternError(f"grid has no unit of {label}")
    return (sum(xs[x] for x, _ in places) / len(places),
            sum(ys[y] for _, y in places) / len(places))


def centroids(grid, pitch_x=1.0, pitch_y=1.0):
    return {label: centroid(grid, label, pitch_x, pitch_y) for label in CAPACITORS}


def side_centre(grid, side, pitch_x=1.0, pitch_y=1.0):
    # centre of the bounding box of one side's units
    xs = coordinates(pitch_x, len(grid[0]), "pitch_x")
    ys = coordinates(pitch_y, len(grid), "pitch_y")
    places = [(xs[x], ys[y]) for y, row in enumerate(grid) for x, name in enumerate(row)
              if name in SIDES[side]]
    if not places:
        raise PatternError(f"grid has no unit of side {side}")
    return ((min(p[0] for p in places) + max(p[0] for p in places)) / 2,
            (min(p[1] for p in places) + max(p[1] for p in places)) / 2)


def centroid_distances(grid, pitch_x=1.0, pitch_y=1.0):
    """Distance between the C1 and C2 centroids of each side, and of each to its side's centre."""
    found = centroids(grid, pitch_x, pitch_y)
    distances = {f"{first}_{second}": math.dist(found[first], found[second]) for first, second in PAIRS}
    for side, labels in SIDES.items():
        centre = side_centre(grid, side, pitch_x, pitch_y)
        for label in labels:
            distances[f"{label}_centre"] = math.dist(found[label], centre)
    return distances


def dummy_ring_complete(grid):
    check_grid(grid)
    edges = list(grid[0]) + list(grid[-1]) + [row[0] for row in grid] + [row[-1] for row in grid]
    return len(grid) >= 3 and len(grid[0]) >= 3 and all(label == DUMMY for label in edges)


def sides_apart(grid):
    """Each row holds one side only, and the P rows lie above the N rows."""
    check_grid(grid)
    highest_n, lowest_p = -1, len(grid)
    for number, row in enumerate(grid):
        present = {side for side, labels in SIDES.items() if any(label in labels for label in row)}
        if len(present) > 1:
            return False
        if "N" in present:
            highest_n = max(highest_n, number)
        if "P" in present:
            lowest_p = min(lowest_p, number)
    return highest_n < lowest_p


def check_pattern(grid, c1_units, c2_units, pitch_x, pitch_y, limit=LIMIT_UM):
    """Counts, dummy ring, side rows and C1 to C2 centroid distance; raises on the first fault."""
    found = counts(grid)
    for label, count in ((C1P, c1_units), (C1N, c1_units), (C2P, c2_units), (C2N, c2_units)):
        if found[label] != count:
            raise PatternError(f"{label} has {found[label]} units, expected {count}")
    if not dummy_ring_complete(grid):
        raise PatternError("dummy ring is not complete")
    if not sides_apart(grid):
        raise PatternError("a row holds units of both sides, or the sides overlap")
    for name, distance in centroid_distances(grid, pitch_x, pitch_y).items():
        if name.endswith("_centre"):
            continue
        if distance > limit:
            raise PatternError(f"centroids {name.replace('_', ' and ')} lie {distance:.4g} um apart, "
                               f"limit {limit:.4g} um")
    return found
