# =============================================================================
# liberty/between.py : a latch's constraint tables between their grid points
# =============================================================================
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from asqcrit.kit import Setup
from asqcrit.liberty import constraint as cs
from asqcrit.liberty import grid as g
from asqcrit.liberty.cells import LibCell
from asqcrit.liberty.header import HeaderError, numbers, pin_group, read_header, unquote

# The bound of the constraint class: 10% of the direct value or 4 ps, the
# greater, twice the arcs' 5% or 2 ps. At 5% or 2 ps the latch's four setup and
# hold tables needed 9 x 9, 7 x 6, 9 x 9 and 7 x 6 points at tt_025C_1v80, 3676
# runs, twice the runs of the rest of the library (doc/liberty.rst, section 4).
SHARE      = 0.10
FLOOR      = 4e-12
ARC_SHARE  = 0.05       # the arcs' bound, printed beside it
ARC_FLOOR  = 2e-12

# Points of the bench, in the library's time unit, off every grid point and every
# middle that halving the kit's index (0.01, 0.5, 1.5 ns) can reach: (SLEEP_B
# slew, D slew) for setup and hold, the SLEEP_B slew for the pulse width.
UNSEEN       = ((0.3, 0.03), (0.2, 0.9), (1.2, 1.2))
UNSEEN_PULSE = (0.2, 0.9, 1.2)
TYPES        = {"setup_falling": "setup", "hold_falling": "hold"}
TABLES       = {"rise_constraint": "rise", "fall_constraint": "fall"}


class BetweenError(RuntimeError):
    pass


def ratio(table: float, direct: float, share: float = SHARE, floor: float = FLOOR) -> float:
    """A table value's error over the bound at the direct value."""
    if not (math.isfinite(table) and math.isfinite(direct)):
        raise BetweenError(f"table {table!r} or direct value {direct!r} is not a finite number")
    return abs(table - direct) / max(share * abs(direct), floor)


@dataclass(frozen=True)
class Entry:
    kind:        str
    edge:        str                # D's edge; the pulse: the data level that gave the greater width
    related:     float              # library units
    constrained: float | None       # None for the pulse width
    table:       float              # seconds
    direct:      float

    @property
    def ratio(self) -> float:
        return ratio(self.table, self.direct)

    @property
    def optimistic(self) -> bool:
        """Less time than the latch needs: more time is the safe side of every kind."""
        return self.table < self.direct

    def text(self) -> str:
        where = (f"SLEEP_B {self.related:g} ns" if self.constrained is None
                 else f"SLEEP_B {self.related:g} ns, D {self.constrained:g} ns")
        what = "min_pulse_width" if self.kind == "pulse" else f"{self.kind}_falling, D {self.edge}s"
        arcs = ratio(self.table, self.direct, ARC_SHARE, ARC_FLOOR)
        return (f"{what} at {where}: table {self.table * 1e12:.1f} ps, direct {self.direct * 1e12:.1f} ps, "
                f"{self.ratio:.2f} of the bound ({arcs:.2f} of the arcs' 5% or 2 ps)"
                + (", optimistic" if self.optimistic and self.ratio > 1 else ""))


# -----------------------------------------------------------------------------
# The written tables
# -----------------------------------------------------------------------------
@dataclass
class Written:
    seconds: float                                  # the library's time unit
    load:    float                                  # Q's least delay-table load, library units
    tables:  dict                                   # (kind, edge) -> (index_1, index_2, rows)
    pulse:   tuple | None                           # (index_1, values) of the SLEEP_B high pulse


def _values(table, what: str) -> list[list[float]]:
    try:
        rows = table.get_array("values")
    except Exception:                   # the parser raises its own error kinds
        raise BetweenError(f"{what}: the values could not be read") from None
    out = [[float(v) for v in row] for row in rows]
    if not out or not all(math.isfinite(v) for row in out for v in row):
        raise BetweenError(f"{what}: the values are empty or not finite")
    return out


def written_tables(liberty: Path, cell: LibCell) -> Written:
    """The setup, hold and pulse-width tables of a latch in a written library."""
    data, enable = cell.latch
    try:
        seconds = read_header(liberty).seconds()
        tables = {}
        for timing in pin_group(liberty, cell.name, data).get_groups("timing"):
            kind = TYPES.get(unquote(timing["timing_type"]))
            if kind is None:
                continue
            for name, edge in TABLES.items():
                for table in timing.get_groups(name):
                    what = f"{cell.short} {kind} {name}"
                    if (kind, edge) in tables:
                        raise BetweenError(f"{what} is written twice")
                    index_1 = numbers(table["index_1"], f"{what} index_1")
                    index_2 = numbers(table["index_2"], f"{what} index_2")
                    rows = _values(table, what)
                    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
                        raise BetweenError(f"{what}: {len(rows)} rows do not fit its index")
                    tables[(kind, edge)] = (index_1, index_2, rows)
        pulses = [t for timing in pin_group(liberty, cell.name, enable).get_groups("timing")
                  if unquote(timing["timing_type"]) == "min_pulse_width" for t in timing.get_groups("rise_constraint")]
        if len(pulses) > 1:
            raise BetweenError(f"{cell.short} has {len(pulses)} min_pulse_width tables of {enable} high")
        pulse = None
        if pulses:
            index = numbers(pulses[0]["index_1"], f"{cell.short} min_pulse_width index_1")
            rows = _values(pulses[0], f"{cell.short} min_pulse_width")
            if len(rows) != 1 or len(rows[0]) != len(index):
                raise BetweenError(f"{cell.short} min_pulse_width: {len(rows)} rows of {len(rows[0])} values "
                                   f"for an index of {len(index)}")
            pulse = (index, rows[0])
        loads = set()
        for timing in pin_group(liberty, cell.name, cell.output).get_groups("timing"):
            for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                for table in timing.get_groups(name):
                    loads.add(numbers(table["index_2"], f"{cell.short} {name} index_2")[0])
    except HeaderError as exc:
        raise BetweenError(f"{liberty}: {exc}") from None
    if len(loads) != 1:
        raise BetweenError(f"{liberty}: {cell.short}'s delay tables start at {len(loads)} loads, not one")
    return Written(seconds, loads.pop(), tables, pulse)


# -----------------------------------------------------------------------------
# The bench: direct searches at points off the grid
# -----------------------------------------------------------------------------
def unseen(runner, setup: Setup, liberty: Path, cell: LibCell) -> tuple[list[Entry], list[str]]:
    """Every written table read at the bench's points against a search there:
    (entries, the tables that are not written)."""
    found = written_tables(liberty, cell)
    header = read_header(liberty)
    make = cs.point_maker(setup, header, cell, found.load)
    s = found.seconds
    searches, wanted, missing = [], [], []
    for kind in ("setup", "hold"):
        for edge in cs.EDGES:
            if (kind, edge) not in found.tables:
                missing.append(f"{kind}_falling {edge}_constraint")
                continue
            index_1, index_2, rows = found.tables[(kind, edge)]
            for related, constrained in UNSEEN:
                search = cs.Search(kind, edge, related, constrained)
                searches.append(search)
                table = g.bilinear(index_1, index_2, rows, related, constrained) * s
                wanted.append((kind, edge, related, constrained, table, [search]))
    if found.pulse is None:
        missing.append("min_pulse_width rise_constraint")
    else:
        index, row = found.pulse
        for related in UNSEEN_PULSE:
            pair = [cs.Search("pulse", edge, related, related) for edge in cs.EDGES]
            searches += pair
            wanted.append(("pulse", None, related, None, g.linear(index, row, related) * s, pair))
    if not searches:
        raise BetweenError(f"{liberty}: {cell.short} has no constraint table to judge")
    cs.bisect(runner, make, searches)
    entries = []
    for kind, edge, related, constrained, table, runs in wanted:
        worst = max(runs, key=lambda r: r.good)
        entries.append(Entry(kind, edge or worst.edge, related, constrained, table, worst.good))
    return entries, missing
