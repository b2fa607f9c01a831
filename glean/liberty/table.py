import math
from bisect import bisect_right


class TableError(Exception):
    pass


def _axis(index, name):
    values = [float(value) for value in index]
    if not values:
        raise TableError(f"{name} is empty")
    if not all(math.isfinite(value) for value in values):
        raise TableError(f"{name} holds a value that is not finite")
    if any(upper <= lower for lower, upper in zip(values, values[1:])):
        raise TableError(f"{name} is not strictly increasing")
    return values


def _position(axis, x):
    """Lower point of the interval used for x and the fraction along it.

    Outside the grid the end interval is used, so the fraction falls below 0 or
    above 1 and the lookup extrapolates linearly, as OpenSTA does.
    """
    if not math.isfinite(x):
        raise TableError(f"lookup point {x} is not finite")
    if len(axis) == 1:
        return 0, 0.0
    lower = min(max(bisect_right(axis, x) - 1, 0), len(axis) - 2)
    return lower, (x - axis[lower]) / (axis[lower + 1] - axis[lower])


def _finite(values):
    if not all(math.isfinite(value) for value in values):
        raise TableError("table holds a value that is not finite")
    return values


def lookup_1d(index, values, x):
    axis = _axis(index, "index_1")
    row = _finite([float(value) for value in values])
    if len(row) != len(axis):
        raise TableError(f"{len(row)} values for an index of {len(axis)}")
    lower, fraction = _position(axis, x)
    if len(axis) == 1:
        return row[0]
    return (1 - fraction) * row[lower] + fraction * row[lower + 1]


def lookup(index_1, index_2, values, x1, x2=None):
    """Bilinear lookup of values[i][j] at (x1, x2); without index_2 a 1-D lookup of x1."""
    if index_2 is None:
        return lookup_1d(index_1, values, x1)
    axis_1 = _axis(index_1, "index_1")
    axis_2 = _axis(index_2, "index_2")
    rows = [_finite([float(value) for value in row]) for row in values]
    if len(rows) != len(axis_1) or any(len(row) != len(axis_2) for row in rows):
        raise TableError(f"values do not form a {len(axis_1)} by {len(axis_2)} table")
    if x2 is None:
        raise TableError("a two-dimensional lookup needs x2")
    i, u = _position(axis_1, x1)
    j, v = _position(axis_2, x2)
    i_upper = min(i + 1, len(axis_1) - 1)
    j_upper = min(j + 1, len(axis_2) - 1)
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i_upper][j]
            + (1 - u) * v * rows[i][j_upper] + u * v * rows[i_upper][j_upper])
