import pytest

from halo_rail import table
from halo_rail.table import TableError

# Every corner differs, so a wrong interval or swapped axes give another value
SLEWS = [0.01, 0.1, 1.0]
LOADS = [0.0, 0.01, 0.05, 0.2]
VALUES = [[1.0, 2.0, 4.0, 9.0],
          [3.0, 5.0, 8.0, 17.0],
          [7.0, 11.0, 19.0, 41.0]]


def between(low, high, share):
    return low + share * (high - low)


# LINEAR

def test_linear_between_points():
    axis, values = [0.0, 0.5, 2.0], [1.0, 4.0, -2.0]
    assert table.linear(axis, values, 0.2) == pytest.approx(1.0 + 0.4 * 3.0)


def test_linear_in_the_last_interval():
    axis, values = [0.0, 0.5, 2.0], [1.0, 4.0, -2.0]
    assert table.linear(axis, values, 1.7) == pytest.approx(4.0 + (1.2 / 1.5) * -6.0)


def test_linear_on_grid_points():
    axis, values = [0.0, 0.5, 2.0], [1.0, 4.0, -2.0]
    assert [table.linear(axis, values, x) for x in axis] == pytest.approx(values)


def test_linear_extrapolates_beyond_the_last_point():
    axis, values = [0.0, 0.5, 2.0], [1.0, 4.0, -2.0]
    assert table.linear(axis, values, 3.0) == pytest.approx(-2.0 + 1.0 * (-6.0 / 1.5))


def test_linear_extrapolates_below_the_first_point():
    axis, values = [0.0, 0.5, 2.0], [1.0, 4.0, -2.0]
    assert table.linear(axis, values, -0.25) == pytest.approx(1.0 - 0.25 * 6.0)


def test_linear_values_longer_than_index():
    with pytest.raises(TableError):
        table.linear([0.0, 1.0], [1.0, 2.0, 3.0], 0.5)


def test_linear_index_not_increasing():
    with pytest.raises(TableError):
        table.linear([0.0, 1.0, 1.0], [1.0, 2.0, 3.0], 0.5)


def test_linear_single_point_index():
    with pytest.raises(TableError):
        table.linear([1.0], [2.0], 1.0)


# BILINEAR

def test_bilinear_on_every_grid_point():
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert table.bilinear(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(VALUES[i][j])


def test_bilinear_off_grid_in_both_axes():
    slew, load = 0.04, 0.03
    u, v = (slew - 0.01) / (0.1 - 0.01), (load - 0.01) / (0.05 - 0.01)
    low_slew = between(2.0, 4.0, v)
    high_slew = between(5.0, 8.0, v)
    assert table.bilinear(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(between(low_slew, high_slew, u))


def test_bilinear_in_the_last_interval_of_both_axes():
    slew, load = 0.7, 0.15
    u, v = (0.7 - 0.1) / 0.9, (0.15 - 0.05) / 0.15
    expected = (1 - u) * (1 - v) * 8.0 + u * (1 - v) * 19.0 + (1 - u) * v * 17.0 + u * v * 41.0
    assert table.bilinear(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(expected)


def test_bilinear_axes_are_not_swapped():
    square = [[1.0, 2.0], [10.0, 30.0]]
    assert table.bilinear([0.0, 1.0], [0.0, 1.0], square, 1.0, 0.0) == pytest.approx(10.0)
    assert table.bilinear([0.0, 1.0], [0.0, 1.0], square, 0.0, 1.0) == pytest.approx(2.0)


def test_bilinear_extrapolates_beyond_the_last_point_in_both_axes():
    slew, load = 1.5, 0.3
    u, v = (1.5 - 0.1) / 0.9, (0.3 - 0.05) / 0.15
    low_slew = 8.0 + v * (17.0 - 8.0)
    high_slew = 19.0 + v * (41.0 - 19.0)
    assert table.bilinear(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(low_slew + u * (high_slew - low_slew))


def test_bilinear_extrapolates_below_the_first_point():
    slew, load = 0.005, 0.005
    u, v = (0.005 - 0.01) / 0.09, 0.005 / 0.01
    low_slew = 1.0 + v * (2.0 - 1.0)
    high_slew = 3.0 + v * (5.0 - 3.0)
    assert table.bilinear(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(low_slew + u * (high_slew - low_slew))


def test_bilinear_reproduces_a_bilinear_surface_everywhere():
    def surface(x, y):
        return 0.3 + 2.0 * x - 5.0 * y + 7.0 * x * y

    grid = [[surface(x, y) for y in LOADS] for x in SLEWS]
    for x, y in [(0.02, 0.004), (0.5, 0.12), (2.2, 0.31), (0.003, 0.4)]:
        assert table.bilinear(SLEWS, LOADS, grid, x, y) == pytest.approx(surface(x, y))


def test_bilinear_row_too_short():
    rows = [row[:-1] for row in VALUES]
    with pytest.raises(TableError):
        table.bilinear(SLEWS, LOADS, rows, 0.1, 0.01)


def test_bilinear_missing_row():
    with pytest.raises(TableError):
        table.bilinear(SLEWS, LOADS, VALUES[:-1], 0.1, 0.01)


def test_bilinear_index_decreasing():
    with pytest.raises(TableError):
        table.bilinear(list(reversed(SLEWS)), LOADS, VALUES, 0.1, 0.01)
