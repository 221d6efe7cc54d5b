import bisect


class TableError(Exception):
    pass


def _segment(axis, value):
    """Index of the interval that holds value; the end intervals extend beyond the axis."""
    if len(axis) < 2 or any(later <= earlier for earlier, later in zip(axis, axis[1:])):
        raise TableError(f"index {axis} is not strictly increasing with two or more points")
    return min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)


def linear(axis, values, x):
    if len(values) != len(axis):
        raise TableError(f"{len(values)} values under an index of {len(axis)}")
    i = _segment(axis, x)
    share = (x - axis[i]) / (axis[i + 1] - axis[i])
    return values[i] + share * (values[i + 1] - values[i])


def bilinear(index_1, index_2, values, x, y):
    """Liberty's lookup: bilinear inside the table, linear extrapolation from the end intervals."""
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise TableError(f"values are not {len(index_1)} by {len(index_2)}")
    i, j = _segment(index_1, x), _segment(index_2, y)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])
