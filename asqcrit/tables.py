# =============================================================================
# tables.py : table building, midpoint refinement and playback
# =============================================================================
from __future__ import annotations

import math
import random
from dataclasses import dataclass, field

from asqcrit import strike as s
from asqcrit import table as t
from asqcrit.search import CEILING_LET, NO_UPSET, Bisection, ceiling_charge
from asqcrit.study import LOAD as FIRST_LOAD
from asqcrit.study import Case, Search, StrikeCircuit, Width, run_searches, run_widths

EDGE_POINTS   = (0.007, 0.03)   # playback overdrives just above the critical edge
BELOW_EDGE    = 0.002           # playback overdrive below the first node
RANDOM_WIDTH  = 3               # random interior width points of a table
RANDOM_CHARGE = 2               # random interior loads of a charge table
TOP_RESOLUTION = 1.01           # load ratio of the search for the load where LET 100 stops upsetting
GRID_SLOPE    = 0.2             # d log Q / d log load of the estimate at the other grid loads
GRID_SPREAD   = 0.5             # spread of the bracket around that estimate
NEAR_SPREAD   = 0.005           # spread of a bracket around a value of the table

# Playback points kept from a score near the edge (seed 20261224), by table and
# corner, as (LET, load): each missed there before the square-root rule.
EDGE_SCORE = {
    ("inputiso1p_1.A1_SLEEP1.x_n.dexp", "tt_025C_1v80"): ((2.3455, 20.0e-15),),
}


# -----------------------------------------------------------------------------
# One case under one model
# -----------------------------------------------------------------------------
@dataclass
class UCheck:
    load:  float
    low:   float
    high:  float
    level: int
    item:  Width

    @property
    def mid(self) -> float:
        return math.sqrt(self.low * self.high)


@dataclass
class LoadCheck:
    low:    float
    high:   float
    level:  int
    search: Search | None = None
    column: dict | None = None

    @property
    def mid(self) -> float:
        return math.sqrt(self.low * self.high)


@dataclass
class Job:
    case:        Case
    model:       str
    depth_um:    float
    charges:     dict = field(default_factory=dict)    # load -> critical charge
    struck:      dict = field(default_factory=dict)    # load -> struck node's (peak, trough) there
    columns:     dict = field(default_factory=dict)    # load -> (critical LET, {u: Width})
    u_checks:    list = field(default_factory=list)
    load_checks: list = field(default_factory=list)
    passed_u:    list = field(default_factory=list)    # judged again on the final table
    passed_load: list = field(default_factory=list)
    inserted:    bool = False                          # a node went in since the last full judgement
    quiet:       bool = False                          # no upset below LET 200 at any load
    quiet_above: float | None = None                   # no upset up to LET 100 above this load
    charge_fail: str | None = None
    width_fail:  str | None = None
    latched:     bool = False
    beyond:      bool = False                          # critical LET above 100 at every load
    notes:       list = field(default_factory=list)
    width_points:  list = field(default_factory=list)  # (what, LET, load, Width)
    charge_points: list = field(default_factory=list)  # (what, load, Search)
    width_errors:  list = field(default_factory=list)  # (what, ratio, table, direct)
    charge_errors: list = field(default_factory=list)
    charge_nodes:  list = field(default_factory=list)  # loads that hold a charge and no column
    quiet_loads:   list = field(default_factory=list)  # loads with no upset below LET 200
    levels:        dict = field(default_factory=dict)  # load -> halvings of the gap rule that placed it
    gap_loads:     list = field(default_factory=list)  # loads inserted by the gap rule
    bias_checks:   list = field(default_factory=list)  # forward-bias checks at a quarter of the step

    @property
    def name(self) -> str:
        return f"{self.case.name}.{self.model}"

    @property
    def has_charge(self) -> bool:
        return self.charge_fail is None and not self.quiet

    @property
    def has_width(self) -> bool:
        return self.has_charge and self.width_fail is None and not self.latched and not self.beyond

    # tables as they stand
    def charge_table(self, vdd: float | None = None) -> t.ChargeTable:
        """The table as it stands; given the corner's VDD, with the struck node's
        peak and trough at each critical charge, which every load must hold."""
        loads = sorted(self.charges)
        extremes = None
        if vdd is not None:
            missing = [l for l in loads if l not in self.struck]
            if missing:
                raise t.TableError(f"{self.name}: the struck node's peak at {missing[0] * 1e15:.4g} fF "
                                   f"was not recorded")
            extremes = [self.struck[l] for l in loads]
        return t.ChargeTable(loads, [self.charges[l] for l in loads], self.depth_um, self.quiet_above,
                             extremes, vdd)

    def search(self, load: float, estimate: float | None = None, spread: float = NEAR_SPREAD) -> Search:
        ceiling = ceiling_charge(self.depth_um)
        bisection = Bisection(ceiling=ceiling) if estimate is None else Bisection.near(estimate, ceiling, spread)
        return Search(self.case, self.model, load, bisection)

    def width_table(self) -> t.WidthTable:
        columns = [t.Column(load, let, sorted(nodes), [nodes[u].result for u in sorted(nodes)])
                   for load, (let, nodes) in self.columns.items()]
        return t.WidthTable(self.charge_table(), columns)

    # construction
    def width(self, load: float, let_crit: float, u: float) -> Width:
        charge = s.charge_from_let((1 + u) * let_crit, self.depth_um)
        return Width(self.case, self.model, load, charge)

    def column_items(self, load: float, charge: float, let_below: float | None) -> tuple[float, dict]:
        let = s.let_from_charge(charge, self.depth_um)
        try:
            us = t.column_nodes(let, let_below)
        except t.TableError as exc:
            self.fail_width(f"{exc}, at {load * 1e15:.4g} fF")
            return let, {}
        return let, {u: self.width(load, let, u) for u in us}

    def add_column(self, load: float, let: float, nodes: dict) -> None:
        if not nodes:
            if self.width_fail is None:
                self.notes.append(f"no column at {load * 1e15:.4g} fF: critical LET {let:.1f}, and the column "
                                  f"below does not upset below LET {t.LET_TOP:g}")
            return
        self.columns[load] = (let, nodes)
        us = sorted(nodes)
        for low, high in zip(us, us[1:]):
            self.u_checks.append(UCheck(load, low, high, 1, self.width(load, let, math.sqrt(low * high))))

    def fail_width(self, why: str) -> None:
        if self.width_fail is None:
            self.width_fail = why
        self.u_checks.clear()

    def fail_charge(self, why: str) -> None:
        if self.charge_fail is None:
            self.charge_fail = why
        self.fail_width(why)
        self.load_checks.clear()

    # open work
    def open_widths(self) -> list[Width]:
        items = []
        if self.has_width:
            for _, nodes in self.columns.values():
                items += nodes.values()
            items += [c.item for c in self.u_checks]
        for check in self.load_checks:
            if check.column is not None and self.has_width:
                items += check.column[1].values()
        return [w for w in items if w.result is None]

    def pending_rows(self) -> list[tuple[str, str]]:
        key = f"{self.case.name}.{self.model}.{self.case.corner}"
        rows = []
        if self.charge_fail:
            rows.append((f"asqcrit:charge_table:{key}", self.charge_fail))
        elif self.width_fail:
            rows.append((f"asqcrit:width_table:{key}", self.width_fail))
        return rows


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------
def _miss(table_value: float, direct: float, bound) -> float:
    """Error over the full bound; a midpoint misses above 0.5."""
    return abs(table_value - direct) / bound(direct)


def _numbers(items, depth_um: float) -> str | None:
    """What the first node that is no width holds, or None when all are widths."""
    for item in items:
        if item.error:
            return item.error
        if not isinstance(item.result, float):
            let = s.let_from_charge(item.charge, depth_um)
            return f"width table node is {item.result} at LET {let:.4g} and {item.load * 1e15:g} fF"
    return None


def evaluate(job: Job) -> None:
    """Judge every check whose runs are in, then insert the midpoints that missed."""
    if not job.has_charge:
        return
    inserts_u, inserts_load, keep_u, keep_load = [], [], [], []

    for check in job.u_checks if job.has_width else []:
        let, nodes = job.columns[check.load]
        items = list(nodes.values()) + [check.item]
        if any(i.result is None for i in items):
            keep_u.append(check)
            continue
        bad = _numbers(items, job.depth_um)
        if bad:
            job.fail_width(bad)
            return
        column = t.Column(check.load, let, sorted(nodes), [nodes[u].result for u in sorted(nodes)])
        error = _miss(column.width_at(check.mid), check.item.result, t.width_bound)
        if error > 0.5:
            if check.level >= t.LEVELS:
                job.fail_width(f"width misses its midpoint at u = {check.mid:.4g}, {check.load * 1e15:g} fF "
                               f"after {t.LEVELS} levels by {error:.2f} of the bound "
                               f"({abs(column.width_at(check.mid) - check.item.result) * 1e12:.1f} ps)")
                return
            inserts_u.append(check)
        else:
            job.passed_u.append(check)

    need_width = job.has_width
    for check in job.load_checks:
        if check.search is None or not check.search.search.done:
            keep_load.append(check)
            continue
        if check.search.search.failed:
            job.fail_charge(f"{check.search.search.failed} at {check.mid * 1e15:.3g} fF")
            return
        if check.search.search.no_upset:
            job.fail_charge(f"{NO_UPSET} at {check.mid * 1e15:.3g} fF, between two loads that upset")
            return
        if need_width and (check.column is None or any(i.result is None for i in check.column[1].values())):
            keep_load.append(check)
            continue
        direct_q = check.search.search.critical
        charge_error = _miss(job.charge_table().charge(check.mid), direct_q, t.charge_bound)
        width_error, width_at, direct_error = 0.0, "", 0.0
        if need_width:
            bad = _numbers(check.column[1].values(), job.depth_um)
            if bad:
                job.fail_width(bad)
                need_width = False
            else:
                # Judged as the lookup answers, by LET, so that an error of the
                # interpolated critical LET near the edge counts as a width miss.
                table = job.width_table()
                let_direct = check.column[0]
                for u, item in check.column[1].items():
                    let = (1 + u) * let_direct
                    if let > t.LET_TOP * (1 + 1e-9):
                        continue
                    try:
                        answer = table.lookup(let, check.mid)
                    except t.TableError:
                        continue
                    ratio, table_width, _ = width_ratio(answer, item.result)
                    if ratio > width_error:
                        shown = f"{table_width * 1e12:.1f} ps" if table_width else "no upset"
                        width_error, width_at = ratio, (f" at LET {let:.4g} (u = {u:.4g}), table {shown}, "
                                                        f"direct {item.result * 1e12:.1f} ps")
                    # the same node read at the directly searched overdrive
                    try:
                        direct_error = max(direct_error, _miss(table.width_at(u, check.mid), item.result,
                                                               t.width_bound))
                    except t.TableError:
                        continue
        if charge_error > 0.5 or width_error > 0.5:
            if check.level >= t.LEVELS:
                what = "critical charge" if charge_error > 0.5 else "width"
                why = (f"{what} misses its midpoint at {check.mid * 1e15:.3g} fF after {t.LEVELS} levels "
                       f"by {max(charge_error, width_error):.2f} of the bound"
                       + ("" if charge_error > 0.5 else width_at))
                if charge_error > 0.5:
                    job.fail_charge(why)
                    return
                job.fail_width(why)
                need_width = False
                continue
            # A width that misses by LET and holds at the direct overdrive misses
            # through the critical charge alone, which one charge node mends.
            charge_only = need_width and charge_error <= 0.5 and direct_error <= 0.5
            inserts_load.append((check, direct_q, charge_only))
        else:
            job.passed_load.append(check)

    # insert what missed
    job.inserted = job.inserted or bool(inserts_u or inserts_load)
    job.u_checks = keep_u if need_width else []
    for check in inserts_u if need_width else []:
        let, nodes = job.columns[check.load]
        nodes[check.mid] = check.item
        for low, high in ((check.low, check.mid), (check.mid, check.high)):
            job.u_checks.append(UCheck(check.load, low, high, check.level + 1,
                                       job.width(check.load, let, math.sqrt(low * high))))
    next_load = []
    for check, charge, charge_only in inserts_load:
        job.charges[check.mid] = charge
        job.struck[check.mid] = check.search.search.critical_extremes
        if charge_only:
            job.charge_nodes.append(check.mid)
        elif need_width:
            job.add_column(check.mid, *check.column)
        for low, high in ((check.low, check.mid), (check.mid, check.high)):
            next_load.append(LoadCheck(low, high, check.level + 1))
    job.load_checks = keep_load + next_load


# -----------------------------------------------------------------------------
# Building
# -----------------------------------------------------------------------------
def build(runner, circuits: dict, jobs: list[Job], seed: int) -> None:
    """Critical-charge and width tables of every job, refined, then played back."""
    # The side-by-side load is searched cold, and its charge starts the brackets of the others.
    first = {id(job): job.search(FIRST_LOAD) for job in jobs}
    run_searches(runner, circuits, list(first.values()))
    grid = []
    for job in jobs:
        found = first[id(job)].search
        for load in t.LOADS:
            if load == FIRST_LOAD:
                grid.append((job, load, first[id(job)]))
            elif found.failed or found.no_upset:
                grid.append((job, load, job.search(load)))
            else:
                estimate = found.critical * (load / FIRST_LOAD) ** GRID_SLOPE
                grid.append((job, load, job.search(load, estimate, GRID_SPREAD)))
    run_searches(runner, circuits, [g for _, _, g in grid])
    for job in jobs:
        _take_grid(job, [(load, item.search) for j, load, item in grid if j is job])
    _find_tops(runner, circuits, [job for job in jobs if job.has_charge and job.quiet_above is not None])
    close_gaps(runner, circuits, jobs)
    for job in jobs:
        if not job.has_charge:
            continue
        loads = sorted(job.charges)
        for k, load in enumerate(loads):
            if job.width_fail is not None:
                break
            below = s.let_from_charge(job.charges[loads[k - 1]], job.depth_um) if k else None
            job.add_column(load, *job.column_items(load, job.charges[load], below))
        if not job.columns:
            job.beyond = True
            job.u_checks.clear()
            job.notes.append(f"no width table: the critical LET is above {t.LET_TOP:g} at every load")
        job.load_checks = [LoadCheck(a, b, 1) for a, b in zip(loads, loads[1:])]

    _probe_latches(runner, circuits, jobs)

    while True:
        searches = []
        for job in jobs:
            for check in job.load_checks:
                if check.search is None:
                    check.search = job.search(check.mid, job.charge_table().charge(check.mid))
                searches.append(check.search)
        run_searches(runner, circuits, searches)
        for job in jobs:
            for check in job.load_checks:
                bisection = check.search.search
                if check.column is None and not (bisection.no_upset or bisection.failed) and job.has_width:
                    below = s.let_from_charge(job.charges[check.low], job.depth_um)
                    check.column = job.column_items(check.mid, check.search.search.critical, below)
        widths = [w for job in jobs for w in job.open_widths()]
        run_widths(runner, circuits, widths)
        before = [(len(j.u_checks), len(j.load_checks), j.width_fail, j.charge_fail) for j in jobs]
        for job in jobs:
            evaluate(job)
            reopen(job)
        if not any(j.u_checks or j.load_checks for j in jobs):
            break
        after = [(len(j.u_checks), len(j.load_checks), j.width_fail, j.charge_fail) for j in jobs]
        if after == before and not widths and not searches:
            raise RuntimeError("table refinement made no progress")

    check_forward_bias(runner, circuits, jobs)
    playback(runner, circuits, jobs, seed)


def _take_grid(job: Job, results: list[tuple[float, Bisection]]) -> None:
    """Charges of the grid loads that upset; the critical LET rises with load, so
    loads with no upset below LET 200 lie above them and answer no upset."""
    for load, bisection in results:
        if bisection.failed:
            job.fail_charge(f"{bisection.failed} at {load * 1e15:g} fF")
            return
    upsets = [load for load, b in results if not b.no_upset]
    quiet = [load for load, b in results if b.no_upset]
    if not upsets:
        job.quiet = True
        job.notes.append(f"{NO_UPSET} at any load from {t.LOADS[0] * 1e15:g} to {t.LOADS[-1] * 1e15:g} fF")
        return
    if quiet and min(quiet) < max(upsets):
        job.fail_charge(f"{NO_UPSET} at {min(quiet) * 1e15:g} fF, below the upset at {max(upsets) * 1e15:g} fF")
        return
    job.charges = {load: b.critical for load, b in results if not b.no_upset}
    job.struck = {load: b.critical_extremes for load, b in results if not b.no_upset}
    job.quiet_loads = sorted(quiet)
    job.levels = {load: 0 for load, _ in results}
    if quiet:
        job.quiet_above = max(upsets)
        job.notes.append(f"{NO_UPSET} from {min(quiet) * 1e15:g} fF")


@dataclass
class TopSearch:
    """Bisection on load for the load at which LET 100 stops upsetting."""
    job:  Job
    low:  float      # upsets at LET 100
    high: float      # does not

    @property
    def trial(self) -> float | None:
        return None if self.high / self.low <= TOP_RESOLUTION else math.sqrt(self.low * self.high)


def _find_tops(runner, circuits: dict, jobs: list[Job]) -> None:
    """For a case whose highest loads give no upset, the load at which the critical
    LET reaches 100, to 1%, and its critical charge as the table's last node."""
    tops = []
    for job in jobs:
        loads = sorted(job.charges)
        under = [l for l in loads if s.let_from_charge(job.charges[l], job.depth_um) <= t.LET_TOP]
        # a table load above LET 100 already bounds it, and no load under it leaves none
        if under and under[-1] == loads[-1]:
            tops.append(TopSearch(job, loads[-1], min(l for l in t.LOADS if l > loads[-1])))
    while True:
        open_tops = [top for top in tops if top.trial is not None and top.job.has_charge]
        if not open_tops:
            break
        points = []
        for top in open_tops:
            job, sc = top.job, circuits[(top.job.case.cell.name, top.job.model)]
            charge = s.charge_from_let(t.LET_TOP, job.depth_um)
            points.append((top, sc.point(job.case.state, job.case.junction, charge, top.trial,
                                         job.case.rest_high, upset_only=True)))
        figures = runner.run([p for _, p in points], tolerate=True)
        for top, point in points:
            got = figures[point.key]
            if "error" in got:
                top.job.fail_charge(f"ngspice failed at LET {t.LET_TOP:g}, {top.trial * 1e15:.4g} fF "
                                    f"({got['error']})")
            elif got["upset"]:
                top.low = top.trial
            else:
                top.high = top.trial

    # The critical charges at both ends of the bisection: the lower end upsets
    # at LET 100, and the upper end, where it upsets below LET 200, closes the
    # table with the first column above LET 100.
    searches = []
    for top in tops:
        if not top.job.has_charge:
            continue
        at_top = s.charge_from_let(t.LET_TOP, top.job.depth_um)
        if top.low > max(top.job.charges):
            searches.append((top, top.low, top.job.search(top.low, at_top / 1.05, 0.1)))
        if top.high not in top.job.quiet_loads:
            searches.append((top, top.high, top.job.search(top.high, at_top * 1.05, 0.1)))
    run_searches(runner, circuits, [item for _, _, item in searches])
    for top, load, item in searches:
        bisection = item.search
        if not top.job.has_charge:
            continue
        if bisection.failed:
            top.job.fail_charge(f"{bisection.failed} at {load * 1e15:.4g} fF")
        elif bisection.no_upset and load == top.low:
            top.job.fail_charge(f"{NO_UPSET} at {load * 1e15:.4g} fF, where LET {t.LET_TOP:g} upset")
        elif bisection.no_upset:
            top.job.quiet_loads = sorted(top.job.quiet_loads + [load])
            top.job.levels[load] = 0
        else:
            top.job.charges[load] = bisection.critical
            top.job.struck[load] = bisection.critical_extremes
            top.job.levels[load] = 0
    for top in tops:
        if top.job.has_charge:
            top.job.notes.append(f"LET {t.LET_TOP:g} stops upsetting between {top.low * 1e15:.4g} and "
                                 f"{top.high * 1e15:.4g} fF (to {(TOP_RESOLUTION - 1) * 100:g}% in load)")


# -----------------------------------------------------------------------------
# Gaps between neighbouring columns
# -----------------------------------------------------------------------------
def gaps(job: Job) -> list[tuple[float, float]]:
    """Neighbouring loads whose critical LETs differ by more than the gap ratio
    where the lower one upsets below LET 100; a load with no upset below LET 200
    counts as above 200."""
    lets = {load: s.let_from_charge(q, job.depth_um) for load, q in job.charges.items()}
    lets.update({load: math.inf for load in job.quiet_loads})
    loads = sorted(lets)
    return [(a, b) for a, b in zip(loads, loads[1:]) if lets[a] < t.LET_TOP and lets[b] > t.GAP_RATIO * lets[a]]


def settle_quiet(job: Job) -> None:
    """Loads with no upset must lie above every load that upsets; the charge
    table answers no upset above the highest load that upsets."""
    if not job.has_charge:
        return
    top = max(job.charges)
    below = [load for load in job.quiet_loads if load < top]
    if below:
        job.fail_charge(f"{NO_UPSET} at {below[0] * 1e15:.4g} fF, below the upset at {top * 1e15:.4g} fF")
        return
    job.quiet_above = top if job.quiet_loads else None


def close_gaps(runner, circuits: dict, jobs: list[Job]) -> None:
    """Loads inserted at the log midpoint of every gap, at most LEVELS halvings
    deep; a gap that stays open leaves the width table out."""
    for _ in range(t.LEVELS):
        searches = []
        for job in jobs:
            if not job.has_charge:
                continue
            for low, high in gaps(job):
                level = max(job.levels.get(low, 0), job.levels.get(high, 0))
                if level >= t.LEVELS:
                    continue
                mid = math.sqrt(low * high)
                estimate = (math.sqrt(job.charges[low] * job.charges[high]) if high in job.charges
                            else job.charges[low] * t.GAP_RATIO)
                searches.append((job, mid, level + 1, job.search(mid, estimate, GRID_SPREAD)))
        if not searches:
            break
        run_searches(runner, circuits, [item for _, _, _, item in searches])
        for job, mid, level, item in searches:
            bisection = item.search
            if not job.has_charge:
                continue
            if bisection.failed:
                job.fail_charge(f"{bisection.failed} at {mid * 1e15:.4g} fF")
                continue
            if bisection.no_upset:
                job.quiet_loads = sorted(job.quiet_loads + [mid])
            else:
                job.charges[mid] = bisection.critical
                job.struck[mid] = bisection.critical_extremes
            job.levels[mid] = level
            job.gap_loads.append(mid)
        for job in jobs:
            settle_quiet(job)
    for job in jobs:
        settle_quiet(job)
        if not job.has_charge:
            continue
        for low, high in gaps(job):
            lets = [s.let_from_charge(job.charges[x], job.depth_um) if x in job.charges else None for x in (low, high)]
            upper = f"{lets[1]:.4g}" if lets[1] is not None else f"no upset below LET {CEILING_LET:g}"
            job.fail_width(f"critical LET {lets[0]:.4g} at {low * 1e15:.4g} fF and {upper} at {high * 1e15:.4g} fF "
                           f"differ by more than {t.GAP_RATIO:g} after {t.LEVELS} levels of inserted loads")
            break


# -----------------------------------------------------------------------------
# Forward-bias check at a quarter of the step
# -----------------------------------------------------------------------------
QUARTER = "quarter"       # suffix of the model key of the strike circuits at a quarter of the step
RESOLUTION = 1e-4         # the critical-charge search's resolution, taken off each side of the window
RESEARCH   = 1e-5         # resolution of the search again after a failed check


def forward_bias_window(width: float | None) -> float:
    """Relative charge shift that moves the width at u = 0.005 by half its bound:
    0.005 times the larger of 5% and 2 ps over that width. With no width, the
    5% share, the narrowest window."""
    if width is None:
        return t.EDGE_U * t.WIDTH_REL
    if not (isinstance(width, float) and math.isfinite(width) and width > 0):
        raise t.TableError(f"width {width!r} at u = {t.EDGE_U:g} is not a positive number")
    return t.EDGE_U * max(t.WIDTH_REL, t.WIDTH_ABS / width)


@dataclass
class BiasCheck:
    job:     Job
    load:    float
    charge:  float
    width:   float | None      # width at u = 0.005, where the table holds one
    window:  float
    lower:   object = None     # figures of the run below the charge
    upper:   object = None
    search:  Search | None = None

    @property
    def points(self) -> tuple[float, float]:
        step = self.window - RESOLUTION
        return self.charge * (1 - step), self.charge * (1 + step)

    def outcome(self) -> str | None:
        """What failed, or None where the lower point holds and the upper upsets."""
        faults = []
        for name, got, want in (("lower", self.lower, False), ("upper", self.upper, True)):
            if not isinstance(got, dict) or "error" in got:
                faults.append(f"the {name} point did not simulate ({(got or {}).get('error', 'no run')})")
            elif got["upset"] != want:
                faults.append(f"the {name} point {'upset' if got['upset'] else 'did not upset'}")
        return "; ".join(faults) or None


def quarter_key(model: str) -> str:
    return f"{model}@{QUARTER}"


def _edge_width(job: Job, load: float) -> float | None:
    if not (job.has_width and job.columns):
        return None
    try:
        width = job.width_table().width_at(t.EDGE_U, load)
    except t.TableError:
        return None
    return width


def check_forward_bias(runner, circuits: dict, jobs: list[Job]) -> None:
    """Every critical charge that drove its struck node past forward bias is
    checked at a quarter of its model's step: the point the window less the
    resolution below must not upset and the one above must. A charge that fails
    is searched again at the quarter step, and its table is left out."""
    checks = []
    for job in jobs:
        if not job.has_charge:
            continue
        sc = circuits[(job.case.cell.name, job.model)]
        table = job.charge_table(sc.vdd)
        for load, marked in zip(table.loads, table.marks):
            if marked:
                width = _edge_width(job, load)
                checks.append(BiasCheck(job, load, job.charges[load], width, forward_bias_window(width)))
    if not checks:
        return
    for check in checks:
        key = (check.job.case.cell.name, quarter_key(check.job.model))
        if key not in circuits:
            sc = circuits[(check.job.case.cell.name, check.job.model)]
            circuits[key] = StrikeCircuit(sc.setup, sc.spec, s.quarter_step(sc.model))
    points = []
    for check in checks:
        sc = circuits[(check.job.case.cell.name, quarter_key(check.job.model))]
        case = check.job.case
        points.append([sc.point(case.state, case.junction, q, check.load, case.rest_high, upset_only=True)
                       for q in check.points])
    figures = runner.run([p for pair in points for p in pair], tolerate=True)
    failed = []
    for check, (low, high) in zip(checks, points):
        check.lower, check.upper = figures[low.key], figures[high.key]
        check.job.bias_checks.append(check)
        if check.outcome():
            check.search = Search(check.job.case, quarter_key(check.job.model), check.load,
                                  Bisection.near(check.charge, ceiling_charge(check.job.depth_um), 0.01,
                                                 rel=RESEARCH))
            failed.append(check)
    run_searches(runner, circuits, [c.search for c in failed])
    for check in failed:
        found = check.search.search
        if found.failed or found.no_upset:
            shift = f"its search at a quarter of the step gave {found.failed or NO_UPSET}"
        else:
            moved = found.critical / check.charge - 1
            shift = (f"it moves by {moved * 100:+.4f}% at a quarter of the step, {abs(moved) / check.window:.2f} "
                     f"of its window of {check.window * 100:.4f}%")
        check.job.fail_charge(f"forward-bias check at {check.load * 1e15:.4g} fF failed ({check.outcome()}): "
                              f"{shift}")


def reopen(job: Job) -> None:
    """Once a job's checks are closed, judge every passed midpoint again on the final
    table, because a cubic's node slopes follow the nodes inserted beside them."""
    if job.u_checks or job.load_checks or not job.inserted or not job.has_charge:
        return
    job.inserted = False
    job.load_checks, job.passed_load = job.passed_load, []
    job.u_checks, job.passed_u = (job.passed_u if job.has_width else []), []


def _probe_latches(runner, circuits: dict, jobs: list[Job]) -> None:
    """A storage cell whose first node never returns is a latched upset, with no width."""
    probes = []
    for job in jobs:
        if job.case.cell.storage and job.has_charge:
            for let, nodes in job.columns.values():
                probes.append((job, nodes[min(nodes)]))
    run_widths(runner, circuits, [w for _, w in probes])
    for job, item in probes:
        if item.result == "latched":
            job.latched = True
            job.u_checks.clear()
    for job in jobs:
        if job.latched:
            job.notes.append("latched upset: the strike flips the stored state, so the case has no width")


# -----------------------------------------------------------------------------
# Playback at unseen points
# -----------------------------------------------------------------------------
def _log_uniform(rng: random.Random, low: float, high: float) -> float:
    return math.exp(rng.uniform(math.log(low), math.log(high)))


def _between(rng: random.Random, axis: list[float], last: bool = False) -> float:
    k = len(axis) - 2 if last else rng.randrange(len(axis) - 1)
    return _log_uniform(rng, axis[k], axis[k + 1])


def _u_axis(table: t.WidthTable, load: float) -> list[float]:
    u_max = t.LET_TOP / table.charge.let_crit(load) - 1
    return [u for u in t.U_GRID if u < u_max * (1 - 1e-9)] + [u_max]


def _u_max(table: t.WidthTable, load: float) -> float:
    return t.LET_TOP / table.charge.let_crit(load) - 1


def reach(table: t.WidthTable) -> tuple[float, float] | None:
    """The interval that holds the load where LET 100 stops upsetting, from the
    last column below LET 100 up to the load where u = 0.007 reaches LET 100;
    None where the table ends below LET 100 or no such load lies above the column."""
    below = [c.load for c in table.columns if _u_max(table, c.load) > EDGE_POINTS[0]]
    above = [c.load for c in table.columns if below and c.load > below[-1]]
    if not above:
        return None
    low, high = below[-1], above[0]
    for _ in range(60):
        mid = math.sqrt(low * high)
        low, high = (mid, high) if _u_max(table, mid) > EDGE_POINTS[0] else (low, mid)
    return below[-1], low


def draw_width_points(job: Job, rng: random.Random) -> list[tuple[str, float, float]]:
    """(what, LET, load) of the width playback of one table. The loads run over
    the columns whose overdrive axis reaches u = 0.007 and, beside the column
    that closes the table above LET 100, up to the load where u = 0.007 reaches LET 100."""
    table = job.width_table()
    closing = reach(table)
    loads = [c.load for c in table.columns if _u_max(table, c.load) > EDGE_POINTS[0]]
    if closing is not None and closing[1] > closing[0] * (1 + 1e-6):
        loads.append(closing[1])
    if not loads:
        raise t.TableError(f"no column reaches u = {EDGE_POINTS[0]} below LET {t.LET_TOP:g}, so the width table "
                           f"has no load to be played back at")
    if len(loads) == 1:
        grid = lambda: loads[0]
    else:
        grid = lambda: _between(rng, loads)
    points = []
    load = grid()
    points.append(("off the grid", _between(rng, _u_axis(table, load)), load))
    load = grid()
    points.append(("last overdrive interval", _between(rng, _u_axis(table, load), last=True), load))
    if len(loads) > 1:
        load = _between(rng, loads, last=True)
        points.append(("last load interval", _between(rng, _u_axis(table, load)), load))
    points.append((f"u = {EDGE_POINTS[0]}", EDGE_POINTS[0], rng.choice(loads)))
    points.append((f"u = {EDGE_POINTS[1]}", EDGE_POINTS[1], grid()))
    points.append(("last interval of the highest load", _between(rng, _u_axis(table, loads[-1]), last=True),
                   loads[-1]))
    for _ in range(RANDOM_WIDTH):
        load = _log_uniform(rng, loads[0], loads[-1])
        axis = _u_axis(table, load)
        points.append(("random", _log_uniform(rng, axis[0], axis[-1]), load))
    # at a column's load, so that the square-root rule is judged apart from the charge
    points.append((f"u = {BELOW_EDGE}", BELOW_EDGE, rng.choice(loads)))
    points = [(what, (1 + u) * table.charge.let_crit(load), load) for what, u, load in points]

    if closing is not None:
        load = _log_uniform(rng, *closing) if closing[1] > closing[0] else closing[0]
        points.append((f"u = {EDGE_POINTS[0]} where LET {t.LET_TOP:g} stops upsetting",
                       (1 + EDGE_POINTS[0]) * table.charge.let_crit(load), load))
    for let, load in EDGE_SCORE.get((job.name, job.case.corner), ()):
        points.append((f"edge score point at LET {let:g}", let, load))
    if job.quiet_above is not None and job.quiet_above * TOP_RESOLUTION < t.LOADS[-1]:
        points.append(("above the last load that upsets", t.LET_TOP,
                       _log_uniform(rng, job.quiet_above * TOP_RESOLUTION, t.LOADS[-1])))
    return points


def draw_charge_points(job: Job, rng: random.Random) -> list[tuple[str, float]]:
    loads = sorted(job.charges)
    points = [("off the grid", _between(rng, loads)), ("last load interval", _between(rng, loads, last=True))]
    points += [("random", _log_uniform(rng, loads[0], loads[-1])) for _ in range(RANDOM_CHARGE)]
    return points


def playback(runner, circuits: dict, jobs: list[Job], seed: int) -> None:
    searches, widths = [], []
    for job in jobs:
        rng = random.Random(f"{seed}:{job.case.corner}:{job.name}")
        if job.has_charge:
            table = job.charge_table()
            for what, load in draw_charge_points(job, rng):
                item = job.search(load, table.charge(load))
                job.charge_points.append((what, load, item))
                searches.append(item)
        if job.has_width:
            try:
                drawn = draw_width_points(job, rng)
            except t.TableError as exc:
                job.fail_width(str(exc))
                drawn = []
            for what, let, load in drawn:
                item = Width(job.case, job.model, load, s.charge_from_let(let, job.depth_um))
                job.width_points.append((what, let, load, item))
                widths.append(item)
    run_searches(runner, circuits, searches)
    run_widths(runner, circuits, widths)

    for job in jobs:
        if job.has_charge:
            table = job.charge_table()
            for what, load, item in job.charge_points:
                value = table.charge(load)
                if item.search.no_upset or item.search.failed:
                    job.charge_errors.append((what, load, math.inf, value, None))
                else:
                    direct = item.search.critical
                    job.charge_errors.append((what, load, _miss(value, direct, t.charge_bound), value, direct))
        if job.has_width:
            table = job.width_table()
            for what, let, load, item in job.width_points:
                answer = table.lookup(let, load)
                job.width_errors.append((what, let, load, *width_ratio(answer, item.result)))
        _leave_out_misses(job)


def _leave_out_misses(job: Job) -> None:
    """A table that misses its playback is not written; it stands pending with its error."""
    charge, width = worst(job.charge_errors), worst(job.width_errors)
    if charge is not None and math.isinf(charge[-3]):
        job.fail_charge(f"critical-charge playback at {charge[1] * 1e15:.3g} fF ({charge[0]}) gave no charge")
    elif width is not None and isinstance(width[-1], str) and width[-1] != "no upset":
        job.fail_width(f"width playback at LET {width[1]:.4g}, {width[2] * 1e15:.3g} fF ({width[0]}) "
                       f"gave {width[-1]}")
    elif charge is not None and charge[-3] > 1.0:
        job.fail_charge(f"critical charge misses playback by {charge[-3]:.2f} of the bound "
                        f"({charge[0]}, {charge[1] * 1e15:.3g} fF)")
    elif width is not None and width[-3] > 1.0:
        job.fail_width(f"width misses playback by {width[-3]:.2f} of the bound "
                       f"({width[0]}, LET {width[1]:.4g}, {width[2] * 1e15:.3g} fF)")


def width_ratio(answer: t.Answer, direct) -> tuple[float, float | None, object]:
    """Error over the bound of one playback point, with the table's and the direct width."""
    table_width = answer.width if answer.upset else None
    if isinstance(direct, float) and table_width is not None:
        return _miss(table_width, direct, t.width_bound), table_width, direct
    if direct == "no upset" and table_width is None:
        return 0.0, None, direct
    if direct == "no upset":
        return table_width / t.WIDTH_ABS, table_width, direct
    if isinstance(direct, float):
        return direct / t.WIDTH_ABS, None, direct
    return math.inf, table_width, direct


def worst(errors: list) -> tuple | None:
    """The entry of greatest ratio; the ratio is the third-from-last field."""
    if not errors:
        return None
    return max(errors, key=lambda e: e[-3])
