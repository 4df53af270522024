# Static noise margin from a butterfly
import math

import numpy as np


def _rotate(x, y):
    """Coordinates along and across the 45 degree line."""
    u = (np.asarray(x) - np.asarray(y)) / math.sqrt(2)
    v = (np.asarray(x) + np.asarray(y)) / math.sqrt(2)
    return u, v


def _checked(name, points):
    array = np.asarray(points, dtype=float)
    if array.ndim != 2 or array.shape[1] != 2 or len(array) < 3:
        raise ValueError(f"{name}: expected at least three (input, output) pairs")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: holds a value that is not a number")
    if np.any(np.diff(array[:, 0]) <= 0):
        raise ValueError(f"{name}: the swept input must rise monotonically")
    return array


def lobes(forward, backward):
    """Side of the largest square in each lobe of the butterfly, in volts.

    forward holds (Q, QB) pairs of the inverter driven from Q; backward holds
    (QB, Q) pairs of the inverter driven from QB. A negative side means that
    the lobe has closed and the cell has lost that state.
    """
    forward = _checked("forward curve", forward)
    backward = _checked("backward curve", backward)

    # place both curves in the same (Q, QB) plane
    u1, v1 = _rotate(forward[:, 0], forward[:, 1])
    u2, v2 = _rotate(backward[:, 1], backward[:, 0])

    # compare across the 45 degree line on a common grid
    low, high = max(u1.min(), u2.min()), min(u1.max(), u2.max())
    if not low < high:
        raise ValueError("the two curves share no range along the 45 degree line")
    grid = np.linspace(low, high, 2001)
    order1, order2 = np.argsort(u1), np.argsort(u2)
    across = np.interp(grid, u1[order1], v1[order1]) - np.interp(grid, u2[order2], v2[order2])

    # one lobe lies on each side of the metastable crossing
    return (-across).max() / math.sqrt(2), across.max() / math.sqrt(2)


def hold_snm(forward, backward):
    """The smaller lobe: the hold static noise margin, in volts."""
    return min(lobes(forward, backward))
