# =============================================================================
# table.py : critical-charge and pulse-width lookup tables
# =============================================================================
from __future__ import annotations

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from asqcrit import strike as s
from asqcrit.measure import MeasureError, past_forward_bias
from asqcrit.search import CEILING_LET

LOADS   = (1e-15, 2e-15, 5e-15, 10e-15, 20e-15, 50e-15)
U_GRID  = (0.005, 0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.0, 2.0, 5.0, 10.0, 20.0, 50.0)
LET_TOP = 100.0    # MeV cm2/mg, the study's highest LET
EDGE_U  = 0.005    # first node, the resolution of the critical-charge search
LEVELS  = 5        # midpoint refinement levels
GAP_RATIO = 2.0    # greatest ratio of the critical LETs of neighbouring columns

WIDTH_REL,  WIDTH_ABS  = 0.05, 2e-12
CHARGE_REL, CHARGE_ABS = 0.05, 0.2e-15

FORMAT = "asqcrit-lookup-2"


class TableError(RuntimeError):
    pass


def width_bound(reference: float) -> float:
    return max(WIDTH_REL * abs(reference), WIDTH_ABS)


def charge_bound(reference: float) -> float:
    return max(CHARGE_REL * abs(reference), CHARGE_ABS)


def _pchip(x: list[float], y: list[float], at: float) -> float:
    """Monotone cubic through (x, y) at one point inside the span; two nodes are a line."""
    if len(x) == 1:
        if not math.isclose(at, x[0], rel_tol=1e-12):
            raise TableError("a single node answers only at itself")
        return float(y[0])
    if not (x[0] * (1 - 1e-12) <= at <= x[-1] * (1 + 1e-12)):
        raise TableError(f"{at:g} lies outside the nodes {x[0]:g} to {x[-1]:g}")
    return float(PchipInterpolator(np.log(x), y)(math.log(min(max(at, x[0]), x[-1]))))


# -----------------------------------------------------------------------------
# Critical charge against load
# -----------------------------------------------------------------------------
def _in_loads(load: float, low: float, high: float) -> bool:
    return low * (1 - 1e-12) <= load <= high * (1 + 1e-12)


@dataclass
class ChargeTable:
    """Critical charge against load; above quiet_above no LET up to 100 upsets.
    extremes holds the struck node's (peak, trough) in volts at each critical
    charge, and vdd the corner's supply, for the overdrive mark."""
    loads:       list[float]
    charges:     list[float]
    depth_um:    float
    quiet_above: float | None = None
    extremes:    list | None = None
    vdd:         float | None = None

    def __post_init__(self):
        _check_axis("load", self.loads)
        if len(self.charges) != len(self.loads):
            raise TableError("the charge table needs one charge for each load")
        for q in self.charges:
            if not (isinstance(q, (int, float)) and math.isfinite(q) and q > 0):
                raise TableError(f"critical charge {q!r} is not a positive number")
        if self.quiet_above is not None and not (
                isinstance(self.quiet_above, (int, float)) and _in_loads(self.quiet_above, self.loads[0], self.loads[-1])):
            raise TableError(f"the load {self.quiet_above!r} above which no upset is answered lies outside the "
                             f"charge table's loads")
        if (self.extremes is None) != (self.vdd is None):
            raise TableError("the struck node's peaks need the corner's VDD, and VDD needs the peaks")
        if self.extremes is not None:
            if len(self.extremes) != len(self.loads):
                raise TableError("the charge table needs the struck node's peak and trough for each load")
            try:
                self.marks
            except (MeasureError, TypeError, ValueError) as exc:
                raise TableError(f"a struck-node peak or trough is garbled: {exc}") from None

    @property
    def marks(self) -> list[bool]:
        """For each load, whether its critical charge drove the struck node past the
        junction's forward bias (VDD + 0.7 V or -0.7 V)."""
        if self.extremes is None:
            raise TableError("the charge table holds no struck-node peaks")
        return [past_forward_bias(peak, trough, self.vdd) for peak, trough in self.extremes]

    @property
    def top(self) -> float:
        """Highest load that the table answers."""
        return LOADS[-1] if self.quiet_above is not None else self.loads[-1]

    def charge(self, load: float) -> float:
        """PCHIP of log Q against log load, which follows the steep rise at high load."""
        if not _in_loads(load, self.loads[0], self.loads[-1]):
            raise TableError(f"load {load * 1e15:g} fF lies outside the charge table's loads "
                             f"{self.loads[0] * 1e15:g} to {self.loads[-1] * 1e15:g} fF")
        return math.exp(_pchip(self.loads, [math.log(q) for q in self.charges], load))

    def let_crit(self, load: float) -> float:
        if self.quiet_above is not None and self.quiet_above < load and _in_loads(load, self.loads[0], self.top):
            return math.inf
        return s.let_from_charge(self.charge(load), self.depth_um)


@dataclass
class QuietTable:
    """A case with no upset below LET 200 at any load of the grid."""
    depth_um: float
    loads:    tuple[float, float] = (LOADS[0], LOADS[-1])

    def let_crit(self, load: float) -> float:
        if not _in_loads(load, *self.loads):
            raise TableError(f"load {load * 1e15:g} fF lies outside the loads "
                             f"{self.loads[0] * 1e15:g} to {self.loads[-1] * 1e15:g} fF")
        return math.inf


# -----------------------------------------------------------------------------
# Pulse width against overdrive and load
# -----------------------------------------------------------------------------
@dataclass
class Column:
    load:     float
    let_crit: float
    u:        list[float]
    width:    list[float]

    def __post_init__(self):
        _check_axis("overdrive", self.u)
        if len(self.width) != len(self.u):
            raise TableError(f"column at {self.load * 1e15:g} fF needs one width for each overdrive")
        for w in self.width:
            if not (isinstance(w, (int, float)) and math.isfinite(w) and w > 0):
                raise TableError(f"width {w!r} is not a positive number")
        if not (math.isfinite(self.let_crit) and self.let_crit > 0):
            raise TableError(f"critical LET {self.let_crit!r} is not a positive number")

    @property
    def top(self) -> float:
        return self.u[-1]

    def covers(self, u: float) -> bool:
        return self.u[0] * (1 - 1e-12) <= u <= self.u[-1] * (1 + 1e-12)

    def width_at(self, u: float) -> float:
        return _pchip(self.u, self.width, u)


def column_nodes(let_crit: float, let_below: float | None) -> list[float]:
    """Overdrive nodes of one load's column. Below LET 100: the grid below u_max,
    the node at LET 100 (u_max), and, where the next lower column upsets below
    LET 100, an extension node at that column's u_max. The first column at or
    above LET 100 above such a column closes the table: it holds the grid from
    0.005 up to its extension node. No other load holds a column. A node above
    the charge of LET 200 is refused."""
    u_max = LET_TOP / let_crit - 1
    u_ext = LET_TOP / let_below - 1 if let_below is not None and let_below < LET_TOP else None
    if u_max >= EDGE_U:
        nodes = [u for u in U_GRID if u < u_max * (1 - 1e-9)] + [u_max]
        if u_ext is not None and u_ext > u_max * (1 + 1e-6):
            nodes.append(u_ext)
    elif u_ext is not None:
        top = max(u_ext, EDGE_U)
        nodes = [u for u in U_GRID if u < top * (1 - 1e-9)] + [top]
    else:
        return []
    if (1 + nodes[-1]) * let_crit > CEILING_LET * (1 + 1e-9):
        raise TableError(f"the column at critical LET {let_crit:.4g} would strike at LET "
                         f"{(1 + nodes[-1]) * let_crit:.4g}, above {CEILING_LET:g}: the critical LETs of it and "
                         f"of its lower neighbour ({let_below:.4g}) differ by more than {GAP_RATIO:g}")
    return nodes


@dataclass
class Answer:
    upset: bool
    width: float | None = None
    u:     float | None = None
    edge:  bool = False

    def text(self) -> str:
        if not self.upset:
            return "no upset"
        mark = " (at the critical edge)" if self.edge else ""
        return f"{self.width * 1e12:.1f} ps at u = {self.u:.4g}{mark}"


@dataclass
class WidthTable:
    charge:  ChargeTable
    columns: list[Column] = field(default_factory=list)

    def __post_init__(self):
        self.columns.sort(key=lambda c: c.load)
        _check_axis("column load", [c.load for c in self.columns])

    def width_at(self, u: float, load: float) -> float:
        """Width at fixed overdrive across the columns that reach it."""
        if not self.columns:
            raise TableError("the width table has no column")
        loads = [c.load for c in self.columns]
        if not (loads[0] * (1 - 1e-12) <= load <= loads[-1] * (1 + 1e-12)):
            raise TableError(f"load {load * 1e15:g} fF lies outside the columns "
                             f"{loads[0] * 1e15:g} to {loads[-1] * 1e15:g} fF")
        for column in self.columns:
            if math.isclose(column.load, load, rel_tol=1e-12):
                if not column.covers(u):
                    raise TableError(f"u = {u:g} lies outside the column at {load * 1e15:g} fF")
                return column.width_at(u)
        upper = next(k for k, l in enumerate(loads) if l > load)
        lower = upper - 1
        if not (self.columns[lower].covers(u) and self.columns[upper].covers(u)):
            raise TableError(f"u = {u:g} at {load * 1e15:g} fF lies beyond the neighbouring columns")
        first, last = lower, upper
        while first > 0 and self.columns[first - 1].covers(u):
            first -= 1
        while last < len(loads) - 1 and self.columns[last + 1].covers(u):
            last += 1
        run = self.columns[first:last + 1]
        return _pchip([c.load for c in run], [c.width_at(u) for c in run], load)

    def lookup(self, let: float, load: float) -> Answer:
        """Width for a LET and load, or no upset below the critical LET. Below the
        first node the width falls as the square root of the overdrive."""
        if not (math.isfinite(let) and let > 0):
            raise TableError(f"LET {let!r} is not a positive number")
        if let > LET_TOP * (1 + 1e-9):
            raise TableError(f"LET {let:g} lies above the table's range of {LET_TOP:g}")
        critical = self.charge.let_crit(load)
        if let < critical:
            return Answer(False)
        u = let / critical - 1
        if u < EDGE_U:
            return Answer(True, self.width_at(EDGE_U, load) * math.sqrt(u / EDGE_U), u, True)
        return Answer(True, self.width_at(u, load), u, False)


def _check_axis(name: str, values: list[float]) -> None:
    if not values:
        raise TableError(f"the {name} axis is empty")
    for v in values:
        if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
            raise TableError(f"{name} {v!r} is not a positive number")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise TableError(f"the {name} axis does not rise strictly")


# -----------------------------------------------------------------------------
# JSON files
# -----------------------------------------------------------------------------
def to_json(case: dict, tables: dict) -> str:
    """One case at one corner; tables maps a model to (charge, width, notes), where
    charge is a ChargeTable, a QuietTable or None and width a WidthTable or None."""
    models = {}
    for name, (charge, width, notes) in tables.items():
        entry = {"notes": notes}
        if isinstance(charge, QuietTable):
            entry["no_upset"] = {"depth_um": charge.depth_um, "load_fF": [l * 1e15 for l in charge.loads]}
        elif charge is not None:
            if charge.extremes is None:
                raise TableError(f"model {name}: a lookup file needs the struck node's peak at each critical charge")
            entry["charge"] = {"depth_um": charge.depth_um,
                               "load_fF": [l * 1e15 for l in charge.loads],
                               "qcrit_fC": [q * 1e15 for q in charge.charges],
                               "vdd_V": charge.vdd,
                               "struck_peak_V": [p for p, _ in charge.extremes],
                               "struck_trough_V": [v for _, v in charge.extremes],
                               "past_forward_bias": charge.marks}
            if charge.quiet_above is not None:
                entry["charge"]["no_upset_above_fF"] = charge.quiet_above * 1e15
        if width is not None:
            entry["width"] = [{"load_fF": c.load * 1e15, "let_crit": c.let_crit,
                               "u": c.u, "width_ps": [w * 1e12 for w in c.width]}
                              for c in width.columns]
        models[name] = entry
    return json.dumps({"format": FORMAT, **case, "models": models}, indent=1) + "\n"


def load_json(path: Path) -> tuple[dict, dict]:
    """Case fields and, by model, (charge, width) as to_json takes them."""
    path = Path(path)
    if path.is_dir():
        raise TableError(f"table file {path} is a folder")
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise TableError(f"table file {path} is missing") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as exc:
        raise TableError(f"table file {path} is garbled: {exc}") from None
    try:
        if data.get("format") != FORMAT:
            raise TableError(f"format {data.get('format')!r} is not {FORMAT}")
        tables = {}
        for name, entry in data["models"].items():
            charge = width = None
            if "charge" in entry and "no_upset" in entry:
                raise TableError(f"model {name} has both a charge table and no upset at any load")
            if "charge" in entry:
                c = entry["charge"]
                above = c.get("no_upset_above_fF")
                peaks, troughs = list(c["struck_peak_V"]), list(c["struck_trough_V"])
                if len(peaks) != len(troughs):
                    raise TableError(f"model {name} has {len(peaks)} struck-node peaks and {len(troughs)} troughs")
                charge = ChargeTable([l * 1e-15 for l in c["load_fF"]],
                                     [q * 1e-15 for q in c["qcrit_fC"]], float(c["depth_um"]),
                                     None if above is None else float(above) * 1e-15,
                                     list(zip(peaks, troughs)), float(c["vdd_V"]))
                if list(c["past_forward_bias"]) != charge.marks:
                    raise TableError(f"model {name}: the overdrive marks disagree with the struck-node peaks")
            elif "no_upset" in entry:
                q = entry["no_upset"]
                low, high = (float(l) * 1e-15 for l in q["load_fF"])
                if not (0 < low < high):
                    raise TableError(f"model {name} has no-upset loads {q['load_fF']!r} that do not rise")
                charge = QuietTable(float(q["depth_um"]), (low, high))
            if "width" in entry:
                if not isinstance(charge, ChargeTable):
                    raise TableError(f"model {name} has a width table and no charge table")
                width = WidthTable(charge, [Column(col["load_fF"] * 1e-15, col["let_crit"], list(col["u"]),
                                                   [w * 1e-12 for w in col["width_ps"]])
                                            for col in entry["width"]])
            tables[name] = (charge, width)
        case = {k: v for k, v in data.items() if k not in ("format", "models")}
    except TableError as exc:
        raise TableError(f"table file {path}: {exc}") from None
    except (AttributeError, KeyError, TypeError, ValueError) as exc:
        raise TableError(f"table file {path} is garbled: {type(exc).__name__} {exc}") from None
    return case, tables
