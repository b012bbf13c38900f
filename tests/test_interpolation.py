"""Liberty table lookup tests"""

import numpy as np
import pytest

from asyncsettle.interpolation import bilinear, linear

# Build a 3x3 table whose four corners all differ
ROWS = np.array([1.0, 2.0, 4.0])
COLUMNS = np.array([10.0, 20.0, 40.0])
TABLE = np.array([[1.0, 2.0, 4.0],
                  [3.0, 5.0, 9.0],
                  [7.0, 11.0, 20.0]])


def test_grid_points():
    print("interpolation: every grid point returns its own value")
    for row, x in enumerate(ROWS):
        for column, y in enumerate(COLUMNS):
            assert bilinear(ROWS, COLUMNS, TABLE, x, y) == TABLE[row, column]


def test_last_interval_of_both_axes():
    print("interpolation: inside the last interval of both axes")

    # Weigh dx = 0.25 and dy = 0.75 over the corners 5, 11, 9, 20
    expected = 0.75 * 0.25 * 5 + 0.25 * 0.25 * 11 + 0.75 * 0.75 * 9 + 0.25 * 0.75 * 20
    assert expected == pytest.approx(10.4375)
    assert bilinear(ROWS, COLUMNS, TABLE, 2.5, 35.0) == pytest.approx(10.4375, rel=1e-12)

    # Check that a transposed table gives another answer
    assert bilinear(ROWS, COLUMNS, TABLE.T, 2.5, 35.0) == pytest.approx(11.4375, rel=1e-12)


def test_off_the_grid_on_both_axes():
    print("interpolation: off the grid on both axes at once")

    # Extend the last intervals with dx = 1.5 and dy = 2
    assert bilinear(ROWS, COLUMNS, TABLE, 5.0, 60.0) == pytest.approx(37.0, rel=1e-12)

    # Extend the first intervals with dx = -0.5 and dy = -1
    assert bilinear(ROWS, COLUMNS, TABLE, 0.5, 0.0) == pytest.approx(-0.5, abs=1e-12)

    # Extend one axis past its end while the other stays inside
    assert bilinear(ROWS, COLUMNS, TABLE, 6.0, 15.0) == pytest.approx(14.0, rel=1e-12)


def test_just_past_each_end():
    print("interpolation: just past each end of each axis")
    assert bilinear(ROWS, COLUMNS, TABLE, 0.9, 10.0) == pytest.approx(0.8, rel=1e-12)
    assert bilinear(ROWS, COLUMNS, TABLE, 4.1, 40.0) == pytest.approx(20.55, rel=1e-12)
    assert bilinear(ROWS, COLUMNS, TABLE, 1.0, 9.0) == pytest.approx(0.9, rel=1e-12)
    assert bilinear(ROWS, COLUMNS, TABLE, 4.0, 41.0) == pytest.approx(20.45, rel=1e-12)

    assert linear([1.0, 2.0, 4.0], [10.0, 30.0, 20.0], 0.9) == pytest.approx(8.0, rel=1e-12)
    assert linear([1.0, 2.0, 4.0], [10.0, 30.0, 20.0], 4.1) == pytest.approx(19.5, rel=1e-12)
    assert linear([1.0, 2.0, 4.0], [10.0, 30.0, 20.0], 3.0) == pytest.approx(25.0, rel=1e-12)


def test_one_point_axis():
    print("interpolation: an axis of one point is constant")
    assert bilinear([5.0], [10.0, 20.0], [[1.0, 3.0]], 100.0, 25.0) == pytest.approx(4.0, rel=1e-12)
    assert bilinear([1.0, 2.0], [7.0], [[1.0], [3.0]], 0.0, -5.0) == pytest.approx(-1.0, rel=1e-12)
    assert bilinear([5.0], [7.0], [[2.5]], -1.0, 99.0) == 2.5
    assert linear([3.0], [6.0], 10.0) == 6.0


def test_matches_scipy_on_random_tables():
    print("interpolation: random points agree with scipy's linear grid interpolator")
    from scipy.interpolate import RegularGridInterpolator

    generator = np.random.default_rng(7)
    rows = np.cumsum(generator.uniform(0.1, 1.0, 5))
    columns = np.cumsum(generator.uniform(0.1, 1.0, 6))
    table = generator.normal(size=(5, 6))
    reference = RegularGridInterpolator((rows, columns), table, bounds_error=False, fill_value=None)
    for x, y in generator.uniform(-1.0, 7.0, size=(200, 2)):
        assert bilinear(rows, columns, table, x, y) == pytest.approx(reference([x, y])[0], rel=1e-9, abs=1e-9)


@pytest.mark.parametrize("index_1, index_2, values", [
    ([1.0, 1.0, 2.0], [1.0, 2.0], np.zeros((3, 2))),
    ([3.0, 2.0, 1.0], [1.0, 2.0], np.zeros((3, 2))),
    ([1.0, 2.0, 3.0], [2.0, 1.0], np.zeros((3, 2))),
    ([1.0, 2.0, 3.0], [1.0, 2.0], np.zeros((2, 3))),
    ([1.0, 2.0, 3.0], [1.0, 2.0], np.zeros(6)),
    ([1.0, 2.0, 3.0], [1.0, 2.0], [[0.0, 1.0], [np.nan, 1.0], [0.0, 1.0]]),
    ([1.0, np.nan, 3.0], [1.0, 2.0], np.zeros((3, 2))),
    ([], [1.0, 2.0], np.zeros((0, 2))),
    ([[1.0, 2.0]], [1.0, 2.0], np.zeros((2, 2))),
    (["a", "b"], [1.0, 2.0], np.zeros((2, 2))),
])
def test_garbled_tables_raise(index_1, index_2, values):
    print(f"interpolation: garbled table is refused ({np.shape(values)})")
    with pytest.raises(ValueError):
        bilinear(index_1, index_2, values, 1.5, 1.5)


def test_garbled_lookups_raise():
    print("interpolation: garbled 1-D tables and query points are refused")
    with pytest.raises(ValueError):
        linear([1.0, 1.0], [1.0, 2.0], 1.5)
    with pytest.raises(ValueError):
        linear([1.0, 2.0, 3.0], [1.0, 2.0], 1.5)
    with pytest.raises(ValueError):
        linear([1.0, 2.0], [1.0, np.nan], 1.5)
    with pytest.raises(ValueError):
        linear([1.0, 2.0], [1.0, 2.0], np.nan)
    with pytest.raises(ValueError):
        bilinear(ROWS, COLUMNS, TABLE, 1.5, "fast")
