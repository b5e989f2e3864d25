# NLDM table lookup
from bisect import bisect_right


def _interval(axis, value):
    """Lower index of the interval used for a value, the end intervals serving beyond the axis."""
    if value <= axis[0]:
        return 0
    if value >= axis[-1]:
        return len(axis) - 2
    return bisect_right(axis, value) - 1


def _fraction(axis, value):
    if len(axis) == 1:
        return 0, 0.0
    lower = _interval(axis, value)
    return lower, (value - axis[lower]) / (axis[lower + 1] - axis[lower])


def bilinear(index_1, index_2, values, x, y):
    """Value of a 2-D table at (x, y), values[i][j] at (index_1[i], index_2[j]), extrapolated linearly."""
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise ValueError(f"table of {len(values)} rows does not match its {len(index_1)} x {len(index_2)} index")
    for axis in (index_1, index_2):
        if not axis or any(b <= a for a, b in zip(axis, axis[1:])):
            raise ValueError(f"index {list(axis)} is empty or not increasing")
    i, dx = _fraction(index_1, x)
    j, dy = _fraction(index_2, y)
    i1 = min(i + 1, len(index_1) - 1)
    j1 = min(j + 1, len(index_2) - 1)
    return ((1 - dx) * (1 - dy) * values[i][j] + dx * (1 - dy) * values[i1][j]
            + (1 - dx) * dy * values[i][j1] + dx * dy * values[i1][j1])
