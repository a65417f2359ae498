# =============================================================================
# liberty/grid.py : index grids, bilinear lookup as a timer reads a table, and
#                   the points added where a check between grid points needs them
# =============================================================================
from __future__ import annotations

import math
from bisect import bisect_right


class GridError(ValueError):
    pass


def _interval(axis: tuple[float, ...], x: float) -> int:
    """Index of the interval of axis that holds x; the first or last interval
    beyond the ends, as a timer extrapolates."""
    if len(axis) < 2:
        raise GridError("an index needs at least two points")
    if any(b <= a for a, b in zip(axis, axis[1:])):
        raise GridError(f"index {axis} does not rise")
    return min(max(bisect_right(axis, x) - 1, 0), len(axis) - 2)


def bilinear(slews: tuple[float, ...], loads: tuple[float, ...], values, slew: float, load: float) -> float:
    """Linear in both index values, within the cell of the grid that holds the
    point (index_1: slews, rows; index_2: loads, columns)."""
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise GridError(f"a table of {len(values)} rows does not fit a {len(slews)} by {len(loads)} grid")
    i, j = _interval(slews, slew), _interval(loads, load)
    fx = (slew - slews[i]) / (slews[i + 1] - slews[i])
    fy = (load - loads[j]) / (loads[j + 1] - loads[j])
    v00, v01 = values[i][j], values[i][j + 1]
    v10, v11 = values[i + 1][j], values[i + 1][j + 1]
    return (v00 * (1 - fx) * (1 - fy) + v01 * (1 - fx) * fy + v10 * fx * (1 - fy) + v11 * fx * fy)


def linear(axis: tuple[float, ...], values, x: float) -> float:
    """Linear in the index value, within the interval that holds x, as a timer
    reads a table of one index."""
    if len(values) != len(axis):
        raise GridError(f"a table of {len(values)} values does not fit an index of {len(axis)}")
    k = _interval(axis, x)
    f = (x - axis[k]) / (axis[k + 1] - axis[k])
    return values[k] * (1 - f) + values[k + 1] * f


def centres(slews: tuple[float, ...], loads: tuple[float, ...]) -> list[tuple[int, int, float, float]]:
    """The middle of every cell of the grid: (row, column, slew, load)."""
    return [(i, j, (slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2)
            for i in range(len(slews) - 1) for j in range(len(loads) - 1)]


def inside(slews: tuple[float, ...], loads: tuple[float, ...], points) -> list[tuple[int, int, float, float]]:
    """Each point (slew, load) with the cell of the grid that holds it: (row,
    column, slew, load). A point outside the grid fails."""
    out = []
    for slew, load in points:
        if not (slews[0] < slew < slews[-1] and loads[0] < load < loads[-1]):
            raise GridError(f"point {slew:g}, {load:g} lies outside the grid")
        out.append((_interval(slews, slew), _interval(loads, load), slew, load))
    return out


def middle(a: float, b: float) -> float:
    """The middle of an interval, to six digits, as an index holds it."""
    return float(f"{(a + b) / 2:.6g}")


def split(axis: tuple[float, ...], intervals: set[int]) -> tuple[float, ...]:
    """axis with the middle of each named interval added."""
    added = [middle(axis[k], axis[k + 1]) for k in sorted(intervals)]
    return tuple(sorted(set(axis) | set(added)))


def geometric(first: float, last: float, count: int) -> tuple[float, ...]:
    if not (0 < first < last and count >= 2):
        raise GridError(f"no geometric index from {first} to {last} in {count} points")
    ratio = (last / first) ** (1 / (count - 1))
    points = [first * ratio ** k for k in range(count)]
    points[-1] = last
    return tuple(float(f"{p:.6g}") for p in points)


def within(table: float, simulated: float, share: float, floor: float) -> bool:
    """A table value within share of the simulated one, or within floor."""
    if not (math.isfinite(table) and math.isfinite(simulated)):
        return False
    return abs(table - simulated) <= max(share * abs(simulated), floor)


def _bend(axis: tuple[float, ...], values: list[float], k: int) -> float:
    """How far the parabola through three neighbouring points lies from the
    straight line at the middle of interval k: the part of a between-point error
    that this axis makes."""
    if len(axis) < 3:
        return 0.0
    first = k - 1 if k > 0 else k
    first = min(first, len(axis) - 3)
    xs, ys = axis[first:first + 3], values[first:first + 3]
    x = (axis[k] + axis[k + 1]) / 2
    quad = sum(ys[a] * math.prod((x - xs[b]) / (xs[a] - xs[b]) for b in range(3) if b != a) for a in range(3))
    line = (values[k] + values[k + 1]) / 2
    return abs(quad - line)


def bent_axes(slews: tuple[float, ...], loads: tuple[float, ...], table, i: int, j: int) -> set[str]:
    """The axes to split where the middle of grid cell (i, j) misses: the one
    that bends more there, and the other too when it bends at least half as much."""
    along_slew = max(_bend(slews, [row[c] for row in table], i) for c in (j, j + 1))
    along_load = max(_bend(loads, list(table[r]), j) for r in (i, i + 1))
    big = max(along_slew, along_load)
    if big == 0:
        return {"slew", "load"}
    return {name for name, bend in (("slew", along_slew), ("load", along_load)) if bend >= big / 2}
