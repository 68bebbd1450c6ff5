# ----------------------------------------------------------------------
# centroid.py  common-centroid unit pattern and centroid arithmetic
# ----------------------------------------------------------------------

import math

C1P   = "C1P"
C2P   = "C2P"
C1N   = "C1N"
C2N   = "C2N"
DUMMY = "DUMMY"

CAPACITORS = (C1P, C2P, C1N, C2N)
LABELS     = CAPACITORS + (DUMMY,)
PAIRS      = ((C1P, C2P), (C1N, C2N))      # C1 and C2 of each side

MAX_CORE   = 25        # core columns or rows, dummy ring excluded
LIMIT_UM   = 0.1       # C1 to C2 centroid distance, architecture section 6


class PatternError(Exception):
    pass


# ==== counts ===========================================================

def check_count(name, value):
    if isinstance(value, bool) or not isinstance(value, int):
        raise PatternError(f"{name} must be a whole number of units, got {value!r}")
    if value < 1:
        raise PatternError(f"{name} must be at least 1 unit, got {value}")
    # a single unit sits only at the centre, which both sides would need
    if value == 1:
        raise PatternError(f"{name} = 1 cannot share a common centroid: both sides "
                           f"would need the one centre place")
    return value


def core_shapes(units):
    # odd sides, so the centre is a place; squarest first, then fewest places
    shapes = []
    for columns in range(1, MAX_CORE + 1, 2):
        for rows in range(1, columns + 1, 2):
            if columns * rows - 1 >= units:
                shapes.append((columns, rows))
    return sorted(shapes, key=lambda shape: (shape[0], shape[0] * shape[1]))


# ==== pattern ==========================================================

def generate(c1_units, c2_units):
    """Label grid, row 0 at the bottom, with a full ring of dummies."""
    check_count("c1_units", c1_units)
    check_count("c2_units", c2_units)
    units = 2 * (c1_units + c2_units)
    shapes = core_shapes(units)
    if not shapes:
        largest = (MAX_CORE * MAX_CORE - 1) // 2
        raise PatternError(
            f"c1_units + c2_units = {c1_units + c2_units} does not fit a core of "
            f"{MAX_CORE} x {MAX_CORE} places (at most {largest} a side)")
    for columns, rows in shapes:
        core = place(columns, rows, c1_units, c2_units)
        if core is not None:
            return ring(core)
    raise PatternError(
        f"no core up to {MAX_CORE} x {MAX_CORE} holds C1 = {c1_units} and C2 = {c2_units} "
        f"with a common centroid")


def place(columns, rows, c1_units, c2_units):
    # offsets from the centre place
    half_x, half_y = columns // 2, rows // 2
    offsets = [(x, y) for y in range(-half_y, half_y + 1) for x in range(-half_x, half_x + 1)]
    labels = {(0, 0): DUMMY}
    free = set(offsets) - {(0, 0)}

    # odd count: triple on the positive side, reflection on the negative
    for first, second, count in ((C1P, C1N, c1_units), (C2P, C2N, c2_units)):
        if count % 2:
            triple = find_triple(free, half_x, half_y)
            if triple is None:
                return None
            for point in triple:
                labels[point] = first
                labels[reflect(point)] = second
                free -= {point, reflect(point)}

    wanted = {
        C1P: c1_units // 2 - (c1_units % 2),
        C1N: c1_units // 2 - (c1_units % 2),
        C2P: c2_units // 2 - (c2_units % 2),
        C2N: c2_units // 2 - (c2_units % 2),
    }
    pairs = sorted({min(point, reflect(point)) for point in free}, key=pair_order)
    spare = len(pairs) - sum(wanted.values())
    if spare < 0:
        return None
    # spare pairs to the outer corners
    for point in sorted(pairs, key=lambda p: (-distance_from_centre(p), pair_order(p)))[:spare]:
        labels[point] = labels[reflect(point)] = DUMMY
        pairs.remove(point)
    assign_pairs(pairs, wanted, labels)
    spread_pairs(pairs, labels)
    grid = [[labels[(x, y)] for x in range(-half_x, half_x + 1)]
            for y in range(-half_y, half_y + 1)]
    return grid


def reflect(point):
    return (-point[0], -point[1])


def pair_order(point):
    # serpentine rows from the bottom
    x, y = point
    return (y, x if y % 2 == 0 else -x)


def distance_from_centre(point):
    return math.hypot(point[0], point[1])


def find_triple(free, half_x, half_y):
    # sum zero, reflection free, nearest the centre first
    candidates = sorted((p for p in free if p > (0, 0)), key=lambda p: (distance_from_centre(p), p))
    best = None
    for a in candidates:
        for b in free:
            c = (-a[0] - b[0], -a[1] - b[1])
            if c not in free or len({a, b, c}) < 3:
                continue
            if abs(c[0]) > half_x or abs(c[1]) > half_y:
                continue
            triple = {a, b, c}
            mirror = {reflect(p) for p in triple}
            if triple & mirror or not mirror <= free:
                continue
            # no two places side by side
            if any(abs(p[0] - q[0]) + abs(p[1] - q[1]) == 1 for p in triple for q in triple):
                continue
            spread = max(distance_from_centre(p) for p in triple)
            key = (spread, sorted(triple))
            if best is None or key < best[0]:
                best = (key, sorted(triple))
    return None if best is None else best[1]


def assign_pairs(pairs, wanted, labels):
    # fewest like neighbours, then largest share left
    total = {label: max(count, 1) for label, count in wanted.items()}
    left = dict(wanted)
    order = (C1P, C2P, C1N, C2N)
    for point in pairs:
        mirror = reflect(point)

        def cost(label):
            return (likeness(point, label, labels) + likeness(mirror, label, labels),
                    -left[label] / total[label], order.index(label))

        choice = min((label for label in order if left[label] > 0), key=cost)
        labels[point] = labels[mirror] = choice
        left[choice] -= 1


def spread_pairs(pairs, labels):
    # pair swaps while the score falls
    improved = True
    while improved:
        improved = False
        for first in range(len(pairs)):
            for second in range(first + 1, len(pairs)):
                a, b = pairs[first], pairs[second]
                if labels[a] == labels[b]:
                    continue
                before = pair_likeness(a, labels) + pair_likeness(b, labels)
                swap(a, b, labels)
                after = pair_likeness(a, labels) + pair_likeness(b, labels)
                if after < before:
                    improved = True
                else:
                    swap(a, b, labels)


def swap(a, b, labels):
    first, second = labels[a], labels[b]
    labels[a] = labels[reflect(a)] = second
    labels[b] = labels[reflect(b)] = first


def pair_likeness(point, labels):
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


def ring(core):
    width = len(core[0]) + 2
    edge = [DUMMY] * width
    return [edge] + [[DUMMY] + row + [DUMMY] for row in core] + [list(edge)]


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


def centroid(grid, label, pitch_x=1.0, pitch_y=1.0):
    """Mean place of label, in the units of the pitches; column 0, row 0 at 0."""
    check_grid(grid)
    places = [(x, y) for y, row in enumerate(grid) for x, name in enumerate(row) if name == label]
    if not places:
        raise PatternError(f"grid has no unit of {label}")
    return (pitch_x * sum(x for x, _ in places) / len(places),
            pitch_y * sum(y for _, y in places) / len(places))


def centroids(grid, pitch_x=1.0, pitch_y=1.0):
    return {label: centroid(grid, label, pitch_x, pitch_y) for label in CAPACITORS}


def centroid_distances(grid, pitch_x=1.0, pitch_y=1.0):
    """Distance between the C1 and C2 centroids of each side, and of each to the centre."""
    found = centroids(grid, pitch_x, pitch_y)
    centre = (pitch_x * (len(grid[0]) - 1) / 2, pitch_y * (len(grid) - 1) / 2)
    distances = {f"{first}_{second}": math.dist(found[first], found[second]) for first, second in PAIRS}
    for label in CAPACITORS:
        distances[f"{label}_centre"] = math.dist(found[label], centre)
    return distances


def dummy_ring_complete(grid):
    check_grid(grid)
    edges = list(grid[0]) + list(grid[-1]) + [row[0] for row in grid] + [row[-1] for row in grid]
    return len(grid) >= 3 and len(grid[0]) >= 3 and all(label == DUMMY for label in edges)


def check_pattern(grid, c1_units, c2_units, pitch_x, pitch_y, limit=LIMIT_UM):
    """Counts, dummy ring and C1 to C2 centroid distance; raises on the first fault."""
    found = counts(grid)
    for label, count in ((C1P, c1_units), (C1N, c1_units), (C2P, c2_units), (C2N, c2_units)):
        if found[label] != count:
            raise PatternError(f"{label} has {found[label]} units, expected {count}")
    if not dummy_ring_complete(grid):
        raise PatternError("dummy ring is not complete")
    for name, distance in centroid_distances(grid, pitch_x, pitch_y).items():
        if name.endswith("_centre"):
            continue
        if distance > limit:
            raise PatternError(f"centroids {name.replace('_', ' and ')} lie {distance:.4g} um apart, "
                               f"limit {limit:.4g} um")
    return found
