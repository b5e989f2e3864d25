# Bilinear table lookup
import pytest

import numpy as np

from plumbdelay.tables import Plane, bilinear

SLEWS = [1.0, 2.0, 4.0]
LOADS = [10.0, 20.0, 50.0]
VALUES = [[1.0, 3.0, 8.0],
          [2.0, 5.0, 11.0],
          [4.0, 9.0, 20.0]]


def test_grid_points_return_their_values():
    print("bilinear: every grid point")
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert bilinear(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(VALUES[i][j])


def test_off_grid_in_both_axes():
    print("bilinear: first cell, off grid in slew and load")
    # dx = 0.5, dy = 0.2 over corners 1, 2, 3, 5
    assert bilinear(SLEWS, LOADS, VALUES, 1.5, 12.0) == pytest.approx(0.4 + 0.8 + 0.3 + 0.5)


def test_off_grid_in_one_axis_is_not_transposed():
    print("bilinear: slew between rows, load on a column")
    assert bilinear(SLEWS, LOADS, VALUES, 3.0, 20.0) == pytest.approx(7.0)
    assert bilinear(SLEWS, LOADS, VALUES, 2.0, 35.0) == pytest.approx(8.0)


def test_last_interval_of_both_axes():
    print("bilinear: last cell, corners 5, 11, 9, 20")
    assert bilinear(SLEWS, LOADS, VALUES, 3.0, 35.0) == pytest.approx((5 + 11 + 9 + 20) / 4)
    assert bilinear(SLEWS, LOADS, VALUES, 3.5, 40.0) == pytest.approx(
        0.25 * (1 / 3) * 5 + 0.75 * (1 / 3) * 9 + 0.25 * (2 / 3) * 11 + 0.75 * (2 / 3) * 20)


def test_beyond_the_upper_ends_extrapolates_from_the_last_cell():
    print("bilinear: beyond the last slew and load")
    # dx = 1.5, dy = 4/3 on the last cell
    expected = (-0.5) * (-1 / 3) * 5 + 1.5 * (-1 / 3) * 9 + (-0.5) * (4 / 3) * 11 + 1.5 * (4 / 3) * 20
    assert bilinear(SLEWS, LOADS, VALUES, 5.0, 60.0) == pytest.approx(expected)
    assert expected == pytest.approx(29.0)


def test_below_the_lower_ends_extrapolates_from_the_first_cell():
    print("bilinear: below the first slew and load")
    assert bilinear(SLEWS, LOADS, VALUES, 0.5, 5.0) == pytest.approx(-0.25)


def test_single_point_axis_is_constant_along_it():
    print("bilinear: one load only")
    assert bilinear([1.0, 3.0], [5.0], [[2.0], [6.0]], 2.0, 9.0) == pytest.approx(4.0)


@pytest.mark.parametrize("index_1, values", [
    ([1.0, 2.0], [[1.0, 2.0, 3.0]]),
    ([1.0, 2.0], [[1.0, 2.0], [3.0]]),
    ([2.0, 1.0], [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0]]),
])
def test_garbled_table_fails(index_1, values):
    print(f"bilinear: garbled table {index_1} {values}")
    with pytest.raises(ValueError):
        bilinear(index_1, [1.0, 2.0, 3.0], values, 1.5, 1.5)


# planes over two voltages, corners all different, unequal steps on both axes
PLANE = Plane([0.0, 0.5, 1.2], [-0.3, 0.1, 0.6, 1.5],
              [[1.0, 2.0, 4.0, 7.0],
               [3.0, 5.0, 6.0, 11.0],
               [8.0, 9.0, 13.0, 17.0]])


def test_plane_on_grid_points():
    print("plane: every grid point")
    for i, x in enumerate(PLANE.axis_1):
        for j, y in enumerate(PLANE.axis_2):
            assert PLANE(x, y) == pytest.approx(PLANE.values[i, j])


def test_plane_off_grid_in_both_axes_and_not_transposed():
    print("plane: first cell off grid in both axes, then one axis at a time")
    # dx = 0.4, dy = 0.75 over corners 1, 3, 2, 5
    assert PLANE(0.2, 0.0) == pytest.approx(0.6 * 0.25 * 1 + 0.4 * 0.25 * 3 + 0.6 * 0.75 * 2 + 0.4 * 0.75 * 5)
    assert PLANE(0.25, 0.1) == pytest.approx(2.0 + 0.5 * (5.0 - 2.0))
    assert PLANE(0.5, 0.35) == pytest.approx(5.5)


def test_plane_last_interval_of_both_axes():
    print("plane: last cell, corners 6, 11, 13, 17")
    # dx = 0.5, dy = 0.5
    assert PLANE(0.85, 1.05) == pytest.approx((6 + 11 + 13 + 17) / 4)
    assert PLANE(1.2, 1.5) == pytest.approx(17.0)


def test_plane_takes_arrays():
    print("plane: arrays of points, and one input level with many outputs, give the same values")
    x = np.array([0.2, 0.85, 0.5])
    y = np.array([0.0, 1.05, 0.35])
    expected = [PLANE(a, b) for a, b in zip(x, y)]
    assert PLANE(x, y) == pytest.approx(expected)
    assert PLANE(0.85, y) == pytest.approx([PLANE(np.array([0.85]), b)[0] for b in y])


def test_plane_holds_its_end_values_beyond_the_axes():
    print("plane: beyond the axes the end values hold")
    assert PLANE(-1.0, -1.0) == pytest.approx(1.0)
    assert PLANE(np.array([2.0]), np.array([2.0]))[0] == pytest.approx(17.0)
    assert PLANE(2.0, np.array([2.0, -1.0])) == pytest.approx([17.0, 8.0])


def test_plane_cover():
    print("plane: range check")
    assert PLANE.covers(0.0, 1.2, -0.3, 1.5)
    assert not PLANE.covers(0.0, 1.2, -0.3, 1.6)
    assert not PLANE.covers(-0.1, 1.2, -0.3, 1.5)


@pytest.mark.parametrize("axis_1, axis_2, values", [
    ([0.0, 1.0], [0.0, 1.0], [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0]]),
    ([1.0, 0.0], [0.0, 1.0], [[1.0, 2.0], [3.0, 4.0]]),
    ([0.0], [0.0, 1.0], [[1.0, 2.0]]),
    ([0.0, 1.0], [0.0, 1.0], [[1.0, float("nan")], [3.0, 4.0]]),
])
def test_garbled_plane_fails(axis_1, axis_2, values):
    print(f"plane: garbled {axis_1} {axis_2} {values}")
    with pytest.raises(ValueError):
        Plane(axis_1, axis_2, values)
