# ----------------------------------------------------------------------
# test_centroid.py  common-centroid pattern against a hand placement
# ----------------------------------------------------------------------

import pytest

from arcsize.layout import centroid
from arcsize.layout.centroid import C1N, C1P, C2N, C2P, DUMMY, PatternError

SHORT = {"1P": C1P, "2P": C2P, "1N": C1N, "2N": C2N, "--": DUMMY}

# ==== hand placement ===================================================

# C1 = 16 and C2 = 15 a side in a 9 x 7 core inside the dummy ring, centre
# place (5, 4) a dummy. Rows are written top first; columns 0 to 10.
HAND = """
    -- -- -- -- -- -- -- -- -- -- --
    -- 2P 1N 2N 1N 2N 2P 1N 2N 1P --
    -- 1P 2P 1P 2P 1P 1N 1P 2P 1N --
    -- 2N 1P 2N 1N 2P 2N 1N 2N 1P --
    -- 1N 2P 1P 2N -- 2P 1P 2P 1N --
    -- 1P 2N 1N 2P 2N 1N 2N 1P 2N --
    -- 1N 2P 1P 1N 1P 2P 1P 2P 1P --
    -- 1P 2N 1N 2P 2N 1N 2N 1N 2P --
    -- -- -- -- -- -- -- -- -- -- --
"""

# Column and row sums of each capacitor, row by row from row 7 down to row 1.
#   C1P  x: 9 + 16 + 11 + 10 + 9 + 24 + 1          = 80,  80 / 16 = 5
#        y: 7 + 24 + 10 + 8 + 6 + 8 + 1            = 64,  64 / 16 = 4
#   C2P  x: 7 + 14 + 5 + 16 + 4 + 16 + 13          = 75,  75 / 15 = 5
#        y: 14 + 18 + 5 + 12 + 3 + 6 + 2           = 60,  60 / 15 = 4
#   C1N  x: 13 + 15 + 11 + 10 + 9 + 5 + 17         = 80,  80 / 16 = 5
#        y: 21 + 12 + 10 + 8 + 6 + 4 + 3           = 64,  64 / 16 = 4
#   C2N  x: 16 + 0 + 18 + 4 + 23 + 0 + 14          = 75,  75 / 15 = 5
#        y: 21 + 0 + 20 + 4 + 12 + 0 + 3           = 60,  60 / 15 = 4
# C2P holds the triple (6, 4), (5, 5), (4, 3), whose sum (15, 12) is three
# times the centre; C2N holds its reflection (4, 4), (5, 3), (6, 5).
HAND_CENTROID = (5.0, 4.0)
C2P_TRIPLE    = ((6, 4), (5, 5), (4, 3))
C2N_TRIPLE    = ((4, 4), (5, 3), (6, 5))

PITCH_X, PITCH_Y = 9.0, 14.92      # drawn pitch at w = l = 5.6 um


def hand_grid():
    rows = [[SHORT[word] for word in line.split()] for line in HAND.strip().splitlines()]
    return rows[::-1]


# ==== pattern ==========================================================

def test_generated_pattern_is_the_hand_placement():
    assert centroid.generate(16, 15) == hand_grid()


def test_hand_centroids_by_arithmetic():
    grid = hand_grid()
    for label in (C1P, C2P, C1N, C2N):
        assert centroid.centroid(grid, label) == pytest.approx(HAND_CENTROID, abs=1e-12)
    scaled = centroid.centroid(grid, C1P, PITCH_X, PITCH_Y)
    assert scaled == pytest.approx((5 * PITCH_X, 4 * PITCH_Y), abs=1e-9)


def test_triples_of_the_odd_capacitors():
    grid = hand_grid()
    assert all(grid[y][x] == C2P for x, y in C2P_TRIPLE)
    assert all(grid[y][x] == C2N for x, y in C2N_TRIPLE)
    assert tuple(map(sum, zip(*C2P_TRIPLE))) == (15, 12)


def test_counts_of_each_label():
    assert centroid.counts(hand_grid()) == {C1P: 16, C2P: 15, C1N: 16, C2N: 15, DUMMY: 37}


def test_dummy_ring_complete_and_broken():
    grid = hand_grid()
    assert centroid.dummy_ring_complete(grid)
    for x, y in ((0, 3), (10, 5), (4, 0), (6, 8)):
        broken = [list(row) for row in grid]
        broken[y][x], broken[1][1] = C1P, DUMMY
        assert not centroid.dummy_ring_complete(broken)
        with pytest.raises(PatternError, match="dummy ring"):
            centroid.check_pattern(broken, 16, 15, PITCH_X, PITCH_Y)


def test_no_like_units_side_by_side():
    grid = hand_grid()
    for y, row in enumerate(grid):
        for x, label in enumerate(row):
            if label == DUMMY:
                continue
            if x + 1 < len(row):
                assert row[x + 1] != label, (x, y)
            if y + 1 < len(grid):
                assert grid[y + 1][x] != label, (x, y)


@pytest.mark.parametrize("c1_units, c2_units", [(2, 2), (3, 2), (2, 3), (3, 3), (8, 7), (16, 16), (20, 19)])
def test_other_counts_keep_a_common_centroid(c1_units, c2_units):
    grid = centroid.generate(c1_units, c2_units)
    centroid.check_pattern(grid, c1_units, c2_units, PITCH_X, PITCH_Y)
    assert all(distance < 1e-9 for distance in centroid.centroid_distances(grid, PITCH_X, PITCH_Y).values())


# ==== limits ===========================================================

def test_largest_array_fits():
    grid = centroid.generate(156, 156)
    assert (len(grid[0]), len(grid)) == (centroid.MAX_CORE + 2, centroid.MAX_CORE + 2)
    centroid.check_pattern(grid, 156, 156, PITCH_X, PITCH_Y)


@pytest.mark.parametrize("c1_units, c2_units", [(157, 156), (156, 157)])
def test_one_unit_past_the_largest_array(c1_units, c2_units):
    with pytest.raises(PatternError, match="does not fit"):
        centroid.generate(c1_units, c2_units)


def test_single_unit_has_no_common_centroid():
    with pytest.raises(PatternError, match="common centroid"):
        centroid.generate(16, 1)


@pytest.mark.parametrize("pitch, passes", [(0.319, True), (0.321, False)])
def test_centroid_distance_just_inside_and_past_the_limit(pitch, passes):
    # C1P (1, 1) and the centre dummy swap: the C1P centroid moves by
    # (4, 3) / 16 places, 5 / 16 of a pitch, which is 0.1 um at 0.32 um
    grid = [list(row) for row in hand_grid()]
    grid[1][1], grid[4][5] = DUMMY, C1P
    assert centroid.centroid(grid, C1P) == pytest.approx((5 + 4 / 16, 4 + 3 / 16))
    distance = centroid.centroid_distances(grid, pitch, pitch)["C1P_C2P"]
    assert distance == pytest.approx(pitch * 5 / 16)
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


def test_wrong_counts_in_a_grid_fail():
    with pytest.raises(PatternError, match="C1P has 16 units, expected 17"):
        centroid.check_pattern(hand_grid(), 17, 15, PITCH_X, PITCH_Y)


def test_missing_label_has_no_centroid():
    grid = [[DUMMY] * 3 for _ in range(3)]
    with pytest.raises(PatternError, match="no unit of C1P"):
        centroid.centroid(grid, C1P)
