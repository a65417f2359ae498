# =============================================================================
# liberty/latch_grid.py : a latch's constraint tables, refined between grid points
# =============================================================================
from __future__ import annotations

import math
from dataclasses import dataclass, field

from asqcrit.kit import Setup
from asqcrit.liberty import between as bt
from asqcrit.liberty import constraint as cs
from asqcrit.liberty import grid as g
from asqcrit.liberty.cells import LibCell
from asqcrit.liberty.header import ConstraintGrid, Header

# A check between grid points misses past this share of the class's bound, so
# that points between the checks keep within the bound.
CHECK  = 0.85
LEVELS = 3                  # rounds of added slews
PULSE  = ("pulse", "rise")  # the pulse width's table: the greater of the two data levels
TABLES = (("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall"), PULSE)


def window(table: float) -> float:
    """Seconds each side of a table value within which every direct value lies
    within CHECK of the bound at that direct value."""
    share = CHECK * bt.SHARE
    return max(share * abs(table) / (1 + share), CHECK * bt.FLOOR)


# -----------------------------------------------------------------------------
# Searches by point
# -----------------------------------------------------------------------------
class Probes:
    """One search for each point of each table, kept from round to round."""

    def __init__(self):
        self.searches: dict = {}

    @staticmethod
    def keys(table: tuple[str, str], related: float, constrained: float | None) -> list[tuple]:
        if table == PULSE:
            return [("pulse", level, related, related) for level in cs.EDGES]
        return [(*table, related, constrained)]

    def get(self, key: tuple, guess: float | None = None, half: float | None = None) -> cs.Search:
        if key not in self.searches:
            self.searches[key] = cs.Search(*key, guess, half)
        return self.searches[key]

    def bounds(self, table: tuple[str, str], related: float, constrained: float | None) -> tuple[float, float]:
        """The least and greatest value that the runs so far allow; the pulse
        width's is the greater of its two levels'."""
        lows, highs = [], []
        for key in self.keys(table, related, constrained):
            s = self.searches[key]
            if s.zero:
                low = high = 0.0
            elif s.done:
                low = high = cs.time_at(s.kind, s.high)
            else:
                low, high = -math.inf, math.inf
                if s.low_passed is False:
                    low = max(low, cs.time_at(s.kind, s.low))
                if s.high_passed is False:
                    low = max(low, cs.time_at(s.kind, s.high))
                if s.high_passed is True:
                    high = min(high, cs.time_at(s.kind, s.high))
                if s.low_passed is True:
                    high = min(high, cs.time_at(s.kind, s.low))
            lows.append(low)
            highs.append(high)
        return max(lows), max(highs)

    def value(self, table: tuple[str, str], related: float, constrained: float | None) -> float:
        low, high = self.bounds(table, related, constrained)
        if low != high:
            raise cs.ConstraintError(f"{table[0]} {table[1]} at slews {related:g} and {constrained}: not searched yet")
        return low


# -----------------------------------------------------------------------------
# One table's grid
# -----------------------------------------------------------------------------
@dataclass
class Grid:
    table:       tuple[str, str]
    related:     tuple[float, ...]
    constrained: tuple[float, ...] | None          # None for the pulse width
    added:       dict = field(default_factory=lambda: {"related": [], "constrained": []})

    def points(self) -> list[tuple[float, float | None]]:
        if self.constrained is None:
            return [(r, None) for r in self.related]
        return [(r, c) for r in self.related for c in self.constrained]

    def rows(self, probes: Probes) -> list[list[float]]:
        if self.constrained is None:
            return [[probes.value(self.table, r, None) for r in self.related]]
        return [[probes.value(self.table, r, c) for c in self.constrained] for r in self.related]

    def lookup(self, rows, related: float, constrained: float | None) -> float:
        if self.constrained is None:
            return g.linear(self.related, rows[0], related)
        return g.bilinear(self.related, self.constrained, rows, related, constrained)

    def checks(self) -> list[tuple[str, int, int, float, float | None]]:
        """The points checked between grid points: (where, i, j, related,
        constrained), where is "related" for the middle of an interval of the
        related index on a grid line, "constrained" likewise, "centre" for the
        middle of a cell; i and j name the intervals."""
        r = self.related
        if self.constrained is None:
            return [("related", i, 0, g.middle(r[i], r[i + 1]), None) for i in range(len(r) - 1)]
        c = self.constrained
        out = [("related", i, j, g.middle(r[i], r[i + 1]), c[j]) for i in range(len(r) - 1) for j in range(len(c))]
        out += [("constrained", i, j, r[i], g.middle(c[j], c[j + 1])) for i in range(len(r)) for j in range(len(c) - 1)]
        out += [("centre", i, j, g.middle(r[i], r[i + 1]), g.middle(c[j], c[j + 1]))
                for i in range(len(r) - 1) for j in range(len(c) - 1)]
        return out

    def split(self, rows: set[int], cols: set[int]) -> None:
        new = g.split(self.related, rows)
        self.added["related"] += sorted(set(new) - set(self.related))
        self.related = new
        if self.constrained is not None:
            new = g.split(self.constrained, cols)
            self.added["constrained"] += sorted(set(new) - set(self.constrained))
            self.constrained = new


def decide(probes: Probes, grid: Grid, table_value: float, related: float, constrained: float | None) -> bool | None:
    """Whether the direct value lies within the window of the table's value:
    None where the runs so far do not tell."""
    low, high = probes.bounds(grid.table, related, constrained)
    half = window(table_value)
    if table_value - half <= low and high <= table_value + half:
        return True
    if high < table_value - half or low > table_value + half:
        return False
    return None


def splits(grid: Grid, rows, misses: list[tuple[str, int, int]]) -> tuple[set[int], set[int]]:
    """The intervals to split: a middle on a grid line splits its own interval,
    a cell's middle the axis that bends more there (both where the other bends
    at least half as much)."""
    related, constrained = set(), set()
    for where, i, j in misses:
        if where == "related":
            related.add(i)
        elif where == "constrained":
            constrained.add(j)
        else:
            axes = g.bent_axes(grid.related, grid.constrained, rows, i, j)
            related |= {i} if "slew" in axes else set()
            constrained |= {j} if "load" in axes else set()
    return related, constrained


# -----------------------------------------------------------------------------
# Refinement
# -----------------------------------------------------------------------------
def once(searches: list[cs.Search]) -> list[cs.Search]:
    """Each search that is not done, once."""
    return list({id(s): s for s in searches if not s.done}.values())


def resolve(runner, make_point, searches: list[cs.Search]) -> None:
    cs.bisect(runner, make_point, once(searches))


@dataclass
class Middle:
    """A point checked between grid points, and the table's lookup there."""
    grid:        Grid
    rows:        list                   # the table's values on its grid when it was checked
    where:       str                    # "related", "constrained" or "centre" (Grid.checks)
    i:           int
    j:           int
    related:     float
    constrained: float | None
    table:       float                  # seconds
    verdict:     bool | None = None


def refine(runner, make_point, start: ConstraintGrid, levels: int | None = None) -> tuple[dict, Probes, dict]:
    """Searches every table at its grid points, checks it at the middles of its
    grid lines and cells against the window of its lookup there, and adds the
    middle of each interval where a check misses, for at most levels rounds
    (default LEVELS): (the grid of each table, the searches, the misses of each
    table left after the last round, with the measured error of the worst)."""
    levels = LEVELS if levels is None else levels
    grids = {t: Grid(t, start.related, start.constrained) for t in TABLES if t != PULSE}
    grids[PULSE] = Grid(PULSE, start.pulse, None)
    probes = Probes()
    open_tables = list(grids.values())
    misses: dict = {}
    for level in range(levels + 1):
        # every grid point, from the window of a check where one was run
        resolve(runner, make_point, [probes.get(key) for grid in open_tables for r, c in grid.points()
                                     for key in probes.keys(grid.table, r, c)])

        # every check: its window first, then halvings until it is decided
        middles = []
        for grid in open_tables:
            rows = grid.rows(probes)
            for where, i, j, r, c in grid.checks():
                value = grid.lookup(rows, r, c)
                for key in probes.keys(grid.table, r, c):
                    probes.get(key, value, window(value))
                middles.append(Middle(grid, rows, where, i, j, r, c, value))
        while True:
            undecided = []
            for m in middles:
                m.verdict = decide(probes, m.grid, m.table, m.related, m.constrained)
                if m.verdict is None:
                    undecided += [probes.searches[key] for key in probes.keys(m.grid.table, m.related, m.constrained)]
            if not undecided:
                break
            cs.bisect(runner, make_point, once(undecided), rounds=1)

        misses = {}
        for m in middles:
            if m.verdict is False:
                misses.setdefault(m.grid.table, []).append(m)
        if not misses or level == levels:
            break
        for t, found in misses.items():
            grids[t].split(*splits(grids[t], found[0].rows, [(m.where, m.i, m.j) for m in found]))
        open_tables = [grids[t] for t in misses]

    # the measured error of the worst miss left after the last round
    left = {}
    if misses:
        resolve(runner, make_point, [probes.searches[key] for t, found in misses.items() for m in found
                                     for key in probes.keys(t, m.related, m.constrained)])
        for t, found in misses.items():
            errors = [{"kind": t[0], "edge": t[1], "related": m.related, "constrained": m.constrained,
                       "table": m.table, "direct": probes.value(t, m.related, m.constrained),
                       "ratio": bt.ratio(m.table, probes.value(t, m.related, m.constrained))} for m in found]
            left[t] = max(errors, key=lambda e: e["ratio"])
    return grids, probes, left


def characterise_constraints(runner, setup: Setup, header: Header, cell: LibCell, grid: ConstraintGrid,
                             load: float) -> cs.LatchConstraints:
    """A latch's setup, hold and pulse-width tables, refined between their grid
    points, and the check of their written values at the first grid's middle point."""
    make_point = cs.point_maker(setup, header, cell, load)
    before = runner.simulated + runner.cache.hits
    grids, probes, left = refine(runner, make_point, grid)
    result = cs.LatchConstraints(grid, load)
    for t, found in grids.items():
        result.axes[t] = (found.related, found.constrained)
        result.added[t] = found.added
        result.checked[t] = len(found.checks())
        if t != PULSE:
            result.tables[t] = found.rows(probes)
    pulse = grids[PULSE].related
    result.pulses = {e: [probes.searches[("pulse", e, r, r)].good for r in pulse] for e in cs.EDGES}
    result.zero = [(e, r) for e in cs.EDGES for r in pulse if probes.searches[("pulse", e, r, r)].zero]
    result.misses = left

    # the checks at the first grid's middle point: setup and hold of both edges,
    # and the pulse width of the data level that sets the written value
    r, c = grid.related[len(grid.related) // 2], grid.constrained[len(grid.constrained) // 2]
    checks = [cs.Check(k, e, r, c, probes.value((k, e), r, c), 0.0) for k, e in TABLES if (k, e) != PULSE]
    q = grid.pulse[len(grid.pulse) // 2]
    widths, levels = result.worst_pulse()
    at = pulse.index(q)
    checks.append(cs.Check("pulse", levels[at], q, q, widths[at], 0.0))
    cs.run_checks(runner, make_point, checks)
    result.checks = checks
    result.runs = runner.simulated + runner.cache.hits - before
    return result
