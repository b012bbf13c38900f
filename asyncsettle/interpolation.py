"""Liberty table lookup"""

import numpy as np


def linear(index, values, x):
    """Look up a 1-D table the way OpenSTA does.

    Inside the index the value is interpolated linearly. Outside it the
    line through the first two or the last two points is extended. A table
    of one point is constant.
    """
    index = _axis(index, "index")
    values = _table(values, (len(index),))
    x = _query(x, "x")

    low, weight = _segment(index, x)
    if weight is None:
        return float(values[0])
    return float((1 - weight) * values[low] + weight * values[low + 1])


def bilinear(index_1, index_2, values, x, y):
    """Look up a 2-D table the way OpenSTA does.

    Rows of values follow index_1 and columns follow index_2, as in a
    Liberty values() group. Inside the grid the value is interpolated
    bilinearly. Outside it, on either axis, the last two points (or the
    first two) are extended linearly. An axis of one point is constant.
    """
    index_1 = _axis(index_1, "index_1")
    index_2 = _axis(index_2, "index_2")
    values = _table(values, (len(index_1), len(index_2)))
    x = _query(x, "x")
    y = _query(y, "y")

    row, dx = _segment(index_1, x)
    column, dy = _segment(index_2, y)

    # Collapse one-point axes
    if dx is None and dy is None:
        return float(values[0, 0])
    if dx is None:
        return float((1 - dy) * values[0, column] + dy * values[0, column + 1])
    if dy is None:
        return float((1 - dx) * values[row, 0] + dx * values[row + 1, 0])

    y00 = values[row, column]
    y10 = values[row + 1, column]
    y01 = values[row, column + 1]
    y11 = values[row + 1, column + 1]
    return float((1 - dx) * (1 - dy) * y00 + dx * (1 - dy) * y10
                 + (1 - dx) * dy * y01 + dx * dy * y11)


def _segment(index, x):
    """The lower point of the interval used for x and the weight of the upper one."""
    if len(index) == 1:
        return 0, None

    # Clamp to the end intervals so that outside points extrapolate
    low = int(np.searchsorted(index, x, side="right")) - 1
    low = min(max(low, 0), len(index) - 2)
    weight = (x - index[low]) / (index[low + 1] - index[low])
    return low, weight


def _axis(index, name):
    try:
        index = np.asarray(index, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a list of numbers: {error}") from None
    if index.ndim != 1 or index.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array, not shape {index.shape}")
    if not np.all(np.isfinite(index)):
        raise ValueError(f"{name} holds a value that is not finite")
    if np.any(np.diff(index) <= 0):
        raise ValueError(f"{name} is not strictly increasing: {index.tolist()}")
    return index


def _table(values, shape):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"table values are not a grid of numbers: {error}") from None
    if values.shape != shape:
        raise ValueError(f"table has shape {values.shape} but its indices need {shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError("table holds NaN or infinity")
    return values


def _query(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a number: {error}") from None
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value
