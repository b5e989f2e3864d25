# NLDM table lookup
from bisect import bisect_right

import numpy as np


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


# Planes over two voltages
class Plane:
    """A quantity tabulated on a rectilinear grid, looked up bilinearly for arrays of points.

    Points beyond an axis take the value at its end, so the caller must keep to the range it checked.
    """

    def __init__(self, axis_1, axis_2, values, name="plane"):
        self.axis_1 = np.asarray(axis_1, dtype=float)
        self.axis_2 = np.asarray(axis_2, dtype=float)
        self.values = np.asarray(values, dtype=float)
        self.name = name
        for label, axis in (("axis 1", self.axis_1), ("axis 2", self.axis_2)):
            if axis.ndim != 1 or axis.size < 2 or np.any(np.diff(axis) <= 0):
                raise ValueError(f"{name}: {label} is not an increasing list of two or more values")
        if self.values.shape != (self.axis_1.size, self.axis_2.size):
            raise ValueError(f"{name}: values are {self.values.shape}, the axes {self.axis_1.size} "
                             f"by {self.axis_2.size}")
        if not np.all(np.isfinite(self.values)):
            raise ValueError(f"{name}: a value is not finite")

    def row(self, x):
        """Values along axis 2 at one point of axis 1."""
        x = min(max(float(x), self.axis_1[0]), self.axis_1[-1])
        i = min(max(int(np.searchsorted(self.axis_1, x, side="right")) - 1, 0), self.axis_1.size - 2)
        fx = (x - self.axis_1[i]) / (self.axis_1[i + 1] - self.axis_1[i])
        return (1 - fx) * self.values[i] + fx * self.values[i + 1]

    def __call__(self, x, y):
        if np.ndim(x) == 0:
            return np.interp(y, self.axis_2, self.row(x))
        x, y = np.broadcast_arrays(np.asarray(x, dtype=float), np.asarray(y, dtype=float))
        x = np.clip(x, self.axis_1[0], self.axis_1[-1])
        y = np.clip(y, self.axis_2[0], self.axis_2[-1])
        i = np.clip(np.searchsorted(self.axis_1, x, side="right") - 1, 0, self.axis_1.size - 2)
        j = np.clip(np.searchsorted(self.axis_2, y, side="right") - 1, 0, self.axis_2.size - 2)
        fx = (x - self.axis_1[i]) / (self.axis_1[i + 1] - self.axis_1[i])
        fy = (y - self.axis_2[j]) / (self.axis_2[j + 1] - self.axis_2[j])
        z = self.values
        return ((1 - fx) * (1 - fy) * z[i, j] + fx * (1 - fy) * z[i + 1, j]
                + (1 - fx) * fy * z[i, j + 1] + fx * fy * z[i + 1, j + 1])

    def covers(self, low_1, high_1, low_2, high_2, slack=1e-6):
        return (self.axis_1[0] <= low_1 + slack and self.axis_1[-1] >= high_1 - slack
                and self.axis_2[0] <= low_2 + slack and self.axis_2[-1] >= high_2 - slack)
