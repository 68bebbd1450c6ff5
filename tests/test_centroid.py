# ----------------------------------------------------------------------
# test_centroid.py  common-centroid pattern against a hand placement
# ----------------------------------------------------------------------

import pytest

from arcsize.layout import centroid
from arcsize.layout.centroid import C1N, C1P, C2N, C2P, DUMMY, PatternError

SHORT = {"1P": C1P, "2P": C2P, "1N": C1N, "2N": C2N, "--": DUMMY}

# ==== hand placement ===================================================

# C1 = 16 and C2 = 15 a side. Each side fills a 11 x 3 block with dummies at
# the ends of its middle row; the N block is the P block mirrored about the
# middle dummy row. Rows are written top first; columns 0 to 12.
HAND = """
    -- -- -- -- -- -- -- -- -- -- -- -- --
    -- 2P 1P 2P 1P 2P 1P 2P 1P 2P 1P 1P --
    -- -- 2P 1P 2P 1P 2P 1P 2P 1P 2P -- --
    -- 1P 1P 2P 1P 2P 1P 2P 1P 2P 1P 2P --
    -- -- -- -- -- -- -- -- -- -- -- -- --
    -- 1N 1N 2N 1N 2N 1N 2N 1N 2N 1N 2N --
    -- -- 2N 1N 2N 1N 2N 1N 2N 1N 2N -- --
    -- 2N 1N 2N 1N 2N 1N 2N 1N 2N 1N 1N --
    -- -- -- -- -- -- -- -- -- -- -- -- --
"""

# Column and row sums of each capacitor, from the top row of its block down.
#   C1P  x: (2 + 4 + 6 + 8 + 10 + 11) + (3 + 5 + 7 + 9) + (1 + 2 + 4 + 6 + 8 + 10)
#          = 41 + 24 + 31 = 96,  96 / 16 = 6
#        y: 6 x 7 + 4 x 6 + 6 x 5 = 96,  96 / 16 = 6
#   C2P  x: (1 + 3 + 5 + 7 + 9) + (2 + 4 + 6 + 8 + 10) + (3 + 5 + 7 + 9 + 11)
#          = 25 + 30 + 35 = 90,  90 / 15 = 6
#        y: 5 x 7 + 5 x 6 + 5 x 5 = 90,  90 / 15 = 6
#   C1N  x: 31 + 24 + 41 = 96,  y: 6 x 3 + 4 x 2 + 6 x 1 = 32,  centroid (6, 2)
#   C2N  x: 35 + 30 + 25 = 90,  y: 5 x 3 + 5 x 2 + 5 x 1 = 30,  centroid (6, 2)
P_CENTROID = (6.0, 6.0)
N_CENTROID = (6.0, 2.0)

PITCH_X, PITCH_Y = 7.4, 7.4      # drawn pitch at w = l = 5.6 um


def hand_grid():
    rows = [[SHORT[word] for word in line.split()] for line in HAND.strip().splitlines()]
    return rows[::-1]


# ==== pattern ==========================================================

def test_generated_pattern_is_the_hand_placement():
    assert centroid.generate(16, 15) == hand_grid()


def test_hand_centroids_by_arithmetic():
    grid = hand_grid()
    for label in (C1P, C2P):
        assert centroid.centroid(grid, label) == pytest.approx(P_CENTROID, abs=1e-12)
    for label in (C1N, C2N):
        assert centroid.centroid(grid, label) == pytest.approx(N_CENTROID, abs=1e-12)
    scaled = centroid.centroid(grid, C1P, PITCH_X, PITCH_Y)
    assert scaled == pytest.approx((6 * PITCH_X, 6 * PITCH_Y), abs=1e-9)


def test_centroids_with_the_widened_exit_rows():
    # rows 4 and 5 moved up 2.92 um, rows 6 to 8 by twice that
    grid = hand_grid()
    xs = [column * PITCH_X for column in range(13)]
    ys = [row * PITCH_Y + 2.92 * (row >= 4) + 2.92 * (row >= 5) for row in range(9)]
    assert centroid.centroid(grid, C1P, xs, ys) == pytest.approx((6 * PITCH_X, 6 * PITCH_Y + 5.84))
    assert centroid.centroid(grid, C2N, xs, ys) == pytest.approx((6 * PITCH_X, 2 * PITCH_Y))
    assert all(distance < 1e-9 for distance in centroid.centroid_distances(grid, xs, ys).values())


def test_centre_places_hold_the_odd_capacitor():
    grid = hand_grid()
    assert grid[6][6] == C2P and grid[2][6] == C2N


def test_each_block_is_point_symmetric():
    grid = hand_grid()
    for (low, high) in ((5, 7), (1, 3)):
        for y in range(low, high + 1):
            for x in range(1, 12):
                assert grid[y][x] == grid[low + high - y][12 - x], (x, y)


def test_counts_of_each_label():
    assert centroid.counts(hand_grid()) == {C1P: 16, C2P: 15, C1N: 16, C2N: 15, DUMMY: 55}


def test_rows_of_the_blocks():
    assert centroid.layout_rows(hand_grid()) == ([1, 2, 3], 4, [5, 6, 7])
    with pytest.raises(PatternError, match="two blocks"):
        centroid.layout_rows(hand_grid()[:-1])


def test_dummy_ring_complete_and_broken():
    grid = hand_grid()
    assert centroid.dummy_ring_complete(grid)
    for x, y in ((0, 3), (12, 5), (4, 0), (6, 8)):
        broken = [list(row) for row in grid]
        broken[y][x], broken[5][1] = C1P, DUMMY
        assert not centroid.dummy_ring_complete(broken)
        with pytest.raises(PatternError, match="dummy ring"):
            centroid.check_pattern(broken, 16, 15, PITCH_X, PITCH_Y)


def test_sides_must_keep_to_their_rows():
    grid = hand_grid()
    assert centroid.sides_apart(grid)
    # a C1N unit in a P row, a C2P unit swapped for it
    mixed = [list(row) for row in grid]
    mixed[5][3], mixed[1][2] = C1N, C2P
    assert not centroid.sides_apart(mixed)
    with pytest.raises(PatternError, match="both sides"):
        centroid.check_pattern(mixed, 16, 15, PITCH_X, PITCH_Y)
    # whole blocks exchanged: each row holds one side, but N lies above P
    swapped = [[{C1P: C1N, C2P: C2N, C1N: C1P, C2N: C2P}.get(label, label) for label in row]
               for row in grid]
    assert not centroid.sides_apart(swapped)


def test_like_neighbours_only_where_the_colours_force_them():
    # The block has 17 places of one chequer colour and 14 of the other, so
    # no chequerboard holds 16 and 15 units: two C1 units sit beside a C1
    # unit, at the ends of the outer rows of each block.
    grid = hand_grid()
    pairs = []
    for y, row in enumerate(grid):
        for x, label in enumerate(row):
            if label == DUMMY:
                continue
            if x + 1 < len(row) and row[x + 1] == label:
                pairs.append(((x, y), label))
            if y + 1 < len(grid) and grid[y + 1][x] == label:
                pairs.append(((x, y), label))
    assert sorted(pairs) == [((1, 3), C1N), ((1, 5), C1P), ((10, 1), C1N), ((10, 7), C1P)]


@pytest.mark.parametrize("c1_units, c2_units", [(2, 2), (3, 2), (2, 3), (8, 7), (16, 16), (20, 19), (16, 1)])
def test_other_counts_keep_a_common_centroid(c1_units, c2_units):
    grid = centroid.generate(c1_units, c2_units)
    centroid.check_pattern(grid, c1_units, c2_units, PITCH_X, PITCH_Y)
    assert all(distance < 1e-9 for distance in centroid.centroid_distances(grid, PITCH_X, PITCH_Y).values())


def test_single_unit_takes_the_block_centre():
    grid = centroid.generate(16, 1)
    negative, middle, positive = centroid.layout_rows(grid)
    centre_row = positive[len(positive) // 2]
    assert grid[centre_row][len(grid[0]) // 2] == C2P
    assert centroid.counts(grid)[C2P] == 1


# ==== limits ===========================================================

def test_largest_array_fits():
    grid = centroid.generate(138, 137)
    assert (len(grid[0]), len(grid)) == (centroid.MAX_COLUMNS + 2, 2 * centroid.MAX_ROWS + 3)
    centroid.check_pattern(grid, 138, 137, PITCH_X, PITCH_Y)


@pytest.mark.parametrize("c1_units, c2_units", [(139, 138), (138, 139), (138, 138)])
def test_one_unit_past_the_largest_array(c1_units, c2_units):
    with pytest.raises(PatternError, match="does not fit"):
        centroid.generate(c1_units, c2_units)


@pytest.mark.parametrize("c1_units, c2_units", [(1, 1), (3, 3), (15, 17)])
def test_two_odd_counts_have_no_common_centroid(c1_units, c2_units):
    with pytest.raises(PatternError, match="both odd"):
        centroid.generate(c1_units, c2_units)


@pytest.mark.parametrize("pitch, passes", [(1.599, True), (1.601, False)])
def test_centroid_distance_just_inside_and_past_the_limit(pitch, passes):
    # C1P (1, 5) and the dummy above it swap: the C1P centroid moves by
    # one row in 16 units, 1 / 16 of a pitch, which is 0.1 um at 1.6 um
    grid = [list(row) for row in hand_grid()]
    grid[5][1], grid[6][1] = DUMMY, C1P
    assert centroid.centroid(grid, C1P) == pytest.approx((6, 6 + 1 / 16))
    distance = centroid.centroid_distances(grid, pitch, pitch)["C1P_C2P"]
    assert distance == pytest.approx(pitch / 16)
    if passes:
        centroid.check_pattern(grid, 16, 15, pitch, pitch)
    else:
        with pytest.raises(PatternError, match="centroids C1P and C2P"):
            centroid.check_pattern(grid, 16, 15, pitch, pitch)


# ==== garbled input ====================================================

@pytest.mark.parametrize("c1_units, c2_units", [(0, 15), (16, 0), (-16, 15), (16, -1)])
def test_zero_or_negative_counts_fail(c1_units, c2_units):
    with pytest.raises(PatternError, match="at least"):
        centroid.generate(c1_units, c2_units)


@pytest.mark.parametrize("c1_units, c2_units", [("16", 15), (16, 15.0), (True, 15), (16, None), ([16], 15)])
def test_wrong_types_fail(c1_units, c2_units):
    with pytest.raises(PatternError, match="whole number"):
        centroid.generate(c1_units, c2_units)


@pytest.mark.parametrize("grid", [[], [[]], [[DUMMY, DUMMY], [DUMMY]], [[DUMMY, "C3P"]], "grid", None])
def test_garbled_grid_fails(grid):
    with pytest.raises(PatternError):
        centroid.counts(grid)


@pytest.mark.parametrize("pitch_x, pitch_y", [([0.0] * 12, PITCH_Y), (PITCH_X, [0.0] * 10),
                                              (PITCH_X, [0.0] * 8 + ["1"]), (True, PITCH_Y),
                                              (PITCH_X, [0.0] * 8 + [float("nan")])])
def test_garbled_coordinates_fail(pitch_x, pitch_y):
    with pytest.raises(PatternError, match="pitch"):
        centroid.centroid(hand_grid(), C1P, pitch_x, pitch_y)


def test_wrong_counts_in_a_grid_fail():
    with pytest.raises(PatternError, match="C1P has 16 units, expected 17"):
        centroid.check_pattern(hand_grid(), 17, 15, PITCH_X, PITCH_Y)


def test_missing_label_has_no_centroid():
    grid = [[DUMMY] * 3 for _ in range(3)]
    with pytest.raises(PatternError, match="no unit of C1P"):
        centroid.centroid(grid, C1P)
