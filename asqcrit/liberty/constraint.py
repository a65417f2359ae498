# =============================================================================
# liberty/constraint.py : a latch's setup, hold and minimum pulse width, each by
#                         bisection on its own pass criterion, and the check of
#                         the written values by a second simulation
# =============================================================================
# Definitions (the written library's own, the Liberty datasheet, section 3). Times run
# between the crossings of the library's input thresholds (50% of VDD); the
# enable is SLEEP_B, the data D, the output Q, and every run loads Q with the
# least load of its delay grid.
# - setup_falling, for an edge of D: the least time from D's crossing to the
#   enable's falling crossing at which the latch stores D's new level: Q lies
#   within 10% of VDD of that level at every sample from SETTLE after the later
#   of the two crossings to STAND after that. It may be negative (D may come
#   after the enable's crossing).
# - hold_falling, for an edge of D: the least time from the enable's falling
#   crossing to D's crossing at which the latch keeps the level that D had: Q
#   lies within 10% of VDD of that level at every sample of the run. It may be
#   negative (D may move before the enable's crossing).
# - min_pulse_width of the enable's high phase: the least time from its rising
#   crossing to its falling crossing at which the latch, storing the other
#   level, takes D's level and keeps it: Q lies within 10% of VDD of D's level
#   at every sample from SETTLE after the falling crossing to STAND after that;
#   the worse of D = 0 and D = 1. Where the two edges overlap, the enable follows
#   the lower of them (smoothed: at most 0.5 mV off, where they meet).
# Every run of a search lies on a lattice that divides the full bracket into
# 2^STEPS steps, and the search writes the least step that passed above one that
# failed, so it lies at most the resolution above the least passing time. A
# search starts from the full bracket, or from NEAR steps around a guess, moved
# and widened until its ends fail and pass. The full bracket's end with more time
# must pass and the other fail, or the search fails and no value is written. A
# pulse-width search whose zero-width end passes writes zero, the least width
# that two 50% crossings can bound, and is not bisected.
from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

from asqcrit.deck import Circuit, Point, fmt, template
from asqcrit.kit import Corner, Setup
from asqcrit.liberty import characterise as ch
from asqcrit.liberty.cells import LibCell
from asqcrit.liberty.header import ConstraintGrid, Header

SHARE     = 0.10        # Q must lie within this share of VDD of its level
SETTLE    = 2e-9        # from the later crossing to the first sample judged
STAND     = 0.5e-9      # samples judged after that
BRACKET   = 1e-9        # setup and hold are searched from -BRACKET to +BRACKET
PULSE_MAX = 2e-9        # the pulse width is searched from 0 to PULSE_MAX
STEPS     = 13          # halvings of each bracket: 2 ns / 2^13 = 0.244 ps
NEAR      = 2 ** 6      # lattice steps of a bracket around a guess: 15.6 ps
# largest time step of a search run. Not a whole picosecond: the edges of these
# runs lie whole picoseconds apart, and at a step of exactly 1 ps ngspice's summed
# time fell 1.25e-24 s short of an edge ("Timestep too small", pulse width at a
# 1.5 ns slew); a step that does not divide the gaps between edges leaves no such sliver.
STEP      = 0.997e-12
CHECK_STEP_SHARE = 0.25  # the second simulation's largest step, as a share of STEP
SHORT     = 0.10        # the check's run short of the written value, as a share of its size
SMOOTH    = 1e-3        # volts: the pulse's lower-of-two is smooth within this (at most half of it off)
KINDS     = ("setup", "hold", "pulse")
EDGES     = ("rise", "fall")


class ConstraintError(ch.CharacteriseError):
    pass


def resolution(kind: str) -> float:
    width = PULSE_MAX if kind == "pulse" else 2 * BRACKET
    return width / 2 ** STEPS


def bracket(kind: str) -> tuple[float, float]:
    """(the end that must fail, the end that must pass)."""
    return (0.0, PULSE_MAX) if kind == "pulse" else (-BRACKET, BRACKET)


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def crossing_offset(edge: dict[str, float], shares: tuple[float, ...], share: float) -> float:
    """Time from the start of a driver edge (its times w0, w1, ... in edge) to
    its crossing of share of the swing."""
    times = [edge[f"w{k}"] for k in range(len(shares))]
    if not shares[0] <= share <= shares[-1]:
        raise ConstraintError(f"share {share} lies outside the driver waveform")
    return float(np.interp(share, shares, times))


def _prefixed(edge: dict[str, float], prefix: str) -> dict[str, float]:
    return {prefix + name[1:]: value for name, value in edge.items()}


def constraint_circuit(setup: Setup, header: Header, cell: LibCell, kind: str, edge: str) -> Circuit:
    """The run of one constraint and one edge: for setup and hold, D moves once
    (rise: up) and the enable falls once; for the pulse, D sits at the level to
    take (rise: 1), the latch stores the other, and the enable's high pulse is
    the lower of a source that falls and rises and one that falls later."""
    if not cell.latch:
        raise ConstraintError(f"{cell.name} is no latch")
    if kind not in KINDS or edge not in EDGES:
        raise ConstraintError(f"no constraint {kind} {edge}")
    data, enable = cell.latch
    d, e = ch.node(data), ch.node(enable)
    vdd = setup.corner.vdd
    shares = header.voltages
    count = len(shares)
    if kind == "pulse":
        inputs = [ch.pwl_edges(enable, vdd, shares, True, ["ta", "tp"], "rw", f"{e}_a"),
                  ch.pwl_edges(enable, vdd, shares, True, ["tq"], "rw", f"{e}_b"),
                  # the lower of the two, smoothed over SMOOTH volts so that the step control holds
                  f"B{e} {e} 0 V = (v({e}_a) + v({e}_b) - sqrt((v({e}_a) - v({e}_b))^2 + {fmt(SMOOTH ** 2)})) / 2",
                  ch.pwl_edges(data, vdd, shares, edge == "fall", ["tdat"], "rw")]
        times = ("ta", "tp", "tq", "tdat")
    else:
        inputs = [ch.pwl_edges(enable, vdd, shares, True, ["te"], "rw"),
                  ch.pwl_edges(data, vdd, shares, edge == "fall", ["tdat"], "cw")]
        times = ("te", "tdat")
    netlist, ports = ch.cell_netlist(setup, cell)
    supplies, _ = ch.supply_lines(cell, vdd)
    params = {"cload": 1e-15, **{name: ch.LEAD + 1e-9 * k for k, name in enumerate(times)}}
    params.update({f"{p}{k}": 1e-12 * (k + 1) for p in ("rw", "cw") for k in range(count)})
    what = {"setup": f"{data} {edge}s before {enable} falls", "hold": f"{data} {edge}s after {enable} falls",
            "pulse": f"a high pulse of {enable} takes {data} = {int(edge == 'rise')}"}[kind]
    text = template("liberty_constraint.spice").substitute(
        title=f"{cell.name} {kind}: {what}", header=setup.header.rstrip(), netlist=netlist.rstrip(),
        params=" ".join(f"{k}={fmt(v)}" for k, v in params.items()), gmin=fmt(ch.GMIN),
        supplies=supplies, inputs="\n".join(inputs), out=ch.node(cell.output),
        ports=ch._ports(cell, ports), cell=cell.name)
    return ch.liberty_circuit(text, params)


def constraint_times(header: Header, kind: str, edge: str, related: float, constrained: float,
                     x: float) -> tuple[dict[str, float], float, float, int]:
    """Parameter values of one run at time x (setup, hold: the constraint's
    time; pulse: the width): (values, first judged sample, stop, level that Q
    must hold)."""
    rise = header.threshold("input_threshold_pct_rise")
    fall = header.threshold("input_threshold_pct_fall")
    shares = header.voltages
    r_edge = ch.edge_params(header, related)
    r_ramp = max(r_edge.values())
    values = _prefixed(r_edge, "rw")
    if kind == "pulse":
        values.update(_prefixed(r_edge, "cw"))
        level = 1 if edge == "rise" else 0
        ta = ch.LEAD
        tdat = ta + r_ramp + ch.GAP
        tp = tdat + r_ramp + ch.GAP
        up = tp + crossing_offset(r_edge, shares, rise)
        down = up + x
        tq = down - crossing_offset(r_edge, shares, 1 - fall)
        check = down + SETTLE
        values.update(ta=ta, tdat=tdat, tp=tp, tq=tq)
        return values, check, check + STAND, level
    c_edge = ch.edge_params(header, constrained)
    values.update(_prefixed(c_edge, "cw"))
    d_share = rise if edge == "rise" else 1 - fall
    t_ref = ch.LEAD + BRACKET + max(c_edge.values()) + r_ramp
    te = t_ref - crossing_offset(r_edge, shares, 1 - fall)
    t_data = t_ref - x if kind == "setup" else t_ref + x
    tdat = t_data - crossing_offset(c_edge, shares, d_share)
    values.update(te=te, tdat=tdat)
    later = max(t_ref, t_data) + SETTLE
    if kind == "setup":
        return values, later, later + STAND, 1 if edge == "rise" else 0
    return values, 0.0, later + STAND, 0 if edge == "rise" else 1


def constraint_point(circuit: Circuit, header: Header, corner: Corner, cell: LibCell, load: float, kind: str,
                     edge: str, related: float, constrained: float, x: float, step: float = STEP) -> Point:
    values, check, stop, level = constraint_times(header, kind, edge, related, constrained, x)
    values["cload"] = load * header.farads()
    out = f"v({ch.node(cell.output)})"
    return Point.make(circuit, values, f"tran {fmt(step)} {fmt(stop)} 0 {fmt(step)}", stop, (out,),
                      "liberty_constraint", vdd=corner.vdd, out=out, level=level, check=check, share=SHARE)


# -----------------------------------------------------------------------------
# Searches
# -----------------------------------------------------------------------------
@dataclass
class Search:
    kind:        str
    edge:        str
    related:     float                  # the enable's slew, library units
    constrained: float                  # D's slew (pulse: the enable's again)
    guess:       float | None = None    # seconds: start from a bracket around it
    window:      float | None = None    # seconds each side of the guess (default: NEAR / 2 steps)
    fail:        float = 0.0            # seconds
    good:        float = 0.0
    steps:       int = 0                # halvings
    widened:     int = 0                # times the bracket was widened
    zero:        bool = False           # pulse width written as zero, not bisected
    low:         int | None = None      # lattice steps of the bracket's ends, and their verdicts
    high:        int | None = None
    low_passed:  bool | None = None
    high_passed: bool | None = None
    mid:         int | None = None

    @property
    def name(self) -> str:
        return f"{self.kind} {self.edge} at slews {self.related:g} and {self.constrained:g}"

    @property
    def done(self) -> bool:
        return self.zero or (self.low_passed is False and self.high_passed is True and self.high - self.low == 1)


def time_at(kind: str, k: int) -> float:
    """Seconds at step k of the full bracket's lattice of 2^STEPS steps."""
    return bracket(kind)[0] + k * resolution(kind)


def start(s: Search) -> None:
    """The bracket's ends as lattice steps: the full bracket, or the steps
    inside the window around the guess (NEAR steps where none is given), held
    inside the full bracket."""
    count = 2 ** STEPS
    if s.guess is None:
        s.low, s.high = 0, count
        return
    origin, step = time_at(s.kind, 0), resolution(s.kind)
    if s.window is None:
        low = min(max(round((s.guess - origin) / step) - NEAR // 2, 0), count - NEAR)
        high = low + NEAR
    else:
        low = max(math.ceil((s.guess - s.window - origin) / step - 1e-9), 0)
        high = min(math.floor((s.guess + s.window - origin) / step + 1e-9), count)
    if high <= low:
        raise ConstraintError(f"{s.name}: the window of {s.window!r} s around {s.guess!r} s holds no lattice step")
    s.low, s.high = low, high


def bisect(runner, make_point, searches: list[Search], rounds: int | None = None) -> None:
    """Bisects every search at once, a round of runs a step. make_point(search,
    x) gives the run at time x. A search runs both ends of its bracket first;
    where both pass or both fail, the bracket moves past the end that was
    passed, twice as wide, inside the full bracket. A search already begun
    goes on from where it stopped, and rounds, where given, stops the searches
    after that many rounds. Fails, writing nothing, when the full bracket's
    passing end fails or, except for a pulse width, its failing end passes."""
    count = 2 ** STEPS
    for s in searches:
        if s.low is None:
            start(s)
    active = [s for s in searches if not s.done]
    while active and rounds != 0:
        rounds = None if rounds is None else rounds - 1
        points = {}
        for s in active:
            for end in ("low", "high"):
                if getattr(s, f"{end}_passed") is None:
                    points[(id(s), end)] = make_point(s, time_at(s.kind, getattr(s, end)))
            if s.mid is not None:
                points[(id(s), "mid")] = make_point(s, time_at(s.kind, s.mid))
        figures = runner.run(list(points.values()))
        faults, still = [], []
        for s in active:
            done = {end: figures[points[(id(s), end)].key] for end in ("low", "high", "mid") if (id(s), end) in points}
            for end in ("low", "high"):
                if end in done:
                    setattr(s, f"{end}_passed", done[end]["passed"])
            if "mid" in done:
                s.steps += 1
                side = "high" if done["mid"]["passed"] else "low"
                setattr(s, side, s.mid)
                setattr(s, f"{side}_passed", done["mid"]["passed"])
                s.mid = None
            s.fail, s.good = time_at(s.kind, s.low), time_at(s.kind, s.high)
            if not s.high_passed:
                if s.high == count:
                    run = done.get("high", done.get("mid", {}))
                    faults.append(f"{s.name}: the bracket's end at {s.good * 1e12:+.1f} ps never passes "
                                  f"(Q {run.get('worst', float('nan')):.0%} of VDD off its level at "
                                  f"{run.get('at', float('nan')):.4g} s)")
                    continue
                width = s.high - s.low
                s.low, s.low_passed, s.high, s.high_passed = s.high, False, min(count, s.high + 2 * width), None
                s.widened += 1
            elif s.low_passed:
                if s.low == 0 and s.kind == "pulse":
                    # Zero is written and the search stops, because a pulse of zero
                    # width that passes shows every wider pulse to pass
                    s.fail, s.good, s.zero = 0.0, 0.0, True
                    continue
                if s.low == 0:
                    faults.append(f"{s.name}: the bracket's end at {s.fail * 1e12:+.1f} ps already passes")
                    continue
                width = s.high - s.low
                s.high, s.high_passed, s.low, s.low_passed = s.low, True, max(0, s.low - 2 * width), None
                s.widened += 1
            elif s.high - s.low > 1:
                s.mid = (s.low + s.high) // 2
            else:
                continue
            still.append(s)
        if faults:
            raise ConstraintError("no constraint is written: " + "; ".join(faults))
        active = still


# -----------------------------------------------------------------------------
# A latch's constraints
# -----------------------------------------------------------------------------
@dataclass
class Check:
    kind:        str
    edge:        str
    related:     float
    constrained: float
    value:       float                  # written, seconds
    short:       float | None           # the run short of it; None for a zero pulse width
    at_value:    dict = field(default_factory=dict)
    at_short:    dict = field(default_factory=dict)

    @property
    def zero(self) -> bool:
        return self.kind == "pulse" and self.value == 0.0

    @property
    def ok(self) -> bool:
        # A zero pulse width is checked by its run at zero alone, because no
        # shorter width exists
        if self.zero:
            return bool(self.at_value.get("passed"))
        return bool(self.at_value.get("passed")) and not self.at_short.get("passed", True)


@dataclass
class LatchConstraints:
    grid:    ConstraintGrid                                 # the first grid, before any slew was added
    load:    float                                          # library units
    tables:  dict = field(default_factory=dict)             # (kind, edge) -> rows of seconds
    pulses:  dict = field(default_factory=dict)             # edge -> the pulse width of each related slew
    zero:    list = field(default_factory=list)             # (edge, slew) of each pulse width written as zero
    checks:  list = field(default_factory=list)
    runs:    int = 0
    axes:    dict = field(default_factory=dict)             # (kind, edge) -> (related, constrained or None)
    added:   dict = field(default_factory=dict)             # (kind, edge) -> slews added to each index
    checked: dict = field(default_factory=dict)             # (kind, edge) -> middles checked on the last grid
    misses:  dict = field(default_factory=dict)             # (kind, edge) -> worst miss left between grid points

    def axis(self, kind: str, edge: str) -> tuple:
        """The indices of a table: (related, constrained); the pulse width's
        table is ("pulse", "rise"), with no constrained index."""
        if (kind, edge) in self.axes:
            return self.axes[(kind, edge)]
        return (self.grid.pulse, None) if kind == "pulse" else (self.grid.related, self.grid.constrained)

    def worst_pulse(self) -> tuple[list[float], list[str]]:
        return worst_pulse(self.pulses)

    def left_out(self) -> list[tuple[str, str]]:
        """Tables whose check at the grid's middle point or between grid points
        failed: (kind, edge); a pulse width is one table, ("pulse", "rise")."""
        out = []
        for c in self.checks:
            if not c.ok:
                out.append((c.kind, "rise" if c.kind == "pulse" else c.edge))
        out += [key for key in self.misses if key not in out]
        return out


def worst_pulse(pulses: dict[str, list[float]]) -> tuple[list[float], list[str]]:
    """The greater pulse width of the two data levels at each slew, and which
    level gave it."""
    if set(pulses) != set(EDGES) or len(pulses["rise"]) != len(pulses["fall"]):
        raise ConstraintError("the pulse widths of both data levels are needed at every slew")
    values, levels = [], []
    for a, b in zip(pulses["rise"], pulses["fall"]):
        values.append(max(a, b))
        levels.append("rise" if a >= b else "fall")
    return values, levels


def short_of(value: float) -> float:
    """The time 10% short of a constraint: less time, whatever its sign."""
    return value - SHORT * abs(value)


def point_maker(setup: Setup, header: Header, cell: LibCell, load: float):
    """The runs of a latch's searches: make(search, x, step) is the run of
    search at time x (seconds) with the largest time step step."""
    corner = setup.corner
    circuits = {}

    def make(s: Search, x: float, step: float = STEP) -> Point:
        if (s.kind, s.edge) not in circuits:
            circuits[(s.kind, s.edge)] = constraint_circuit(setup, header, cell, s.kind, s.edge)
        return constraint_point(circuits[(s.kind, s.edge)], header, corner, cell, load, s.kind, s.edge,
                                s.related, s.constrained, x, step)
    return make


def run_checks(runner, make_point, checks: list[Check]) -> None:
    """The second simulation of each check, at a quarter of the search's time
    step: at the written value and 10% short of it (a zero pulse width: at
    zero alone)."""
    step = STEP * CHECK_STEP_SHARE
    points = {}
    for check in checks:
        s = Search(check.kind, check.edge, check.related, check.constrained)
        check.short = None if check.zero else short_of(check.value)
        points[id(check)] = [make_point(s, check.value, step)]
        if check.short is not None:
            points[id(check)].append(make_point(s, check.short, step))
    figures = runner.run([pt for runs in points.values() for pt in runs])
    for check in checks:
        runs = [figures[pt.key] for pt in points[id(check)]]
        check.at_value, check.at_short = runs[0], (runs[1] if len(runs) > 1 else {})
