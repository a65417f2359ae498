# =============================================================================
# study.py : strike study over cells, states, junctions and models
# =============================================================================
from __future__ import annotations

import math
from dataclasses import dataclass, field

from asqcrit import strike as s
from asqcrit.deck import Circuit, Point, fmt, template
from asqcrit.kit import CellSpec, Setup, cell_spec
from asqcrit.search import CEILING_LET, Bisection

WINDOW       = 2e-9    # simulated time after the strike
WINDOW_REDOS = 3       # doublings of the window for an unreturned output
STEP_LIMIT   = 10      # time points a strike may take, over the count of maxsteps to its stop
LOAD         = 2e-15   # load of the side-by-side table
WIDTH_LETS   = (10.0, 50.0)


class StudyError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Strike circuits of one cell under one current model
# -----------------------------------------------------------------------------
class StrikeCircuit:
    """The cell, its load and one strike source; one circuit for each junction."""

    highest_let = 0.0    # highest LET of any strike asked of any circuit in this process

    def __init__(self, setup: Setup, spec: CellSpec, model):
        sub = setup.subckt(spec.name)
        self.rails = s.rail_ports(spec, sub)
        for kind, port in (("n", "VNB"), ("p", "VPB")):
            if sub.body_of(kind) != port:
                raise StudyError(f"{spec.name}: {kind}-device bodies are not on {port}")
        self.spec = spec
        self.model = model
        self.setup = setup
        self.sub = sub
        self.vdd = setup.corner.vdd
        self.nets = {port: port.lower() for port in sub.ports}
        self.junctions = s.candidate_junctions(sub)
        self._circuits: dict[str, Circuit] = {}

    def net(self, node: str) -> str:
        return deck_net(self.nets, node)

    @property
    def out(self) -> str:
        return f"v({self.net(self.spec.output)})"

    def circuit(self, junction: s.Junction | None) -> Circuit:
        label = junction.label if junction else ""
        if label in self._circuits:
            return self._circuits[label]
        spec, model = self.spec, self.model
        params = {"load": LOAD}
        params.update({f"in_{pin.lower()}": 0.0 for pin in spec.inputs})
        nodeset = ""
        if spec.storage:
            params["stored"] = 0.0
            nodeset = f".nodeset v({self.net(spec.storage)})={{stored}}"
        strikes = ""
        if junction is not None:
            if junction not in self.junctions:
                raise StudyError(f"{spec.name} has no junction {junction.label}")
            params["strike"] = 0.0
            plus, minus = junction.sides(self.net(junction.node))
            strikes = s.strike_lines(model, "strike", plus, minus, "strike")
        text = template("strike.spice").substitute(
            cell=spec.name,
            model=model.name,
            header=self.setup.header.rstrip(),
            netlist=self.setup.netlist([spec.name]).rstrip(),
            model_subckt=model.subckt.rstrip() if junction else "",
            params=" ".join(f"{k}={fmt(v)}" for k, v in params.items()),
            options=f".options {model.options}" if model.options and junction else "",
            supplies="\n".join(f"V{p.lower()} {p.lower()} 0 {fmt(self.vdd if rail == 'vdd' else 0.0)}"
                               for p, rail in self.rails.items()),
            inputs="\n".join(f"Vin_{pin.lower()} {pin.lower()} 0 {{in_{pin.lower()}}}" for pin in spec.inputs),
            ports=" ".join(self.nets[p] for p in self.sub.ports),
            output=self.nets[spec.output],
            nodeset=nodeset,
            strikes=strikes,
        )
        self._circuits[label] = Circuit.build(text, params)
        return self._circuits[label]

    def _values(self, state: tuple[int, ...], load: float) -> dict:
        values = {"load": load}
        values.update({f"in_{pin.lower()}": level * self.vdd for pin, level in zip(self.spec.inputs, state)})
        stored = self.spec.stored(state)
        if stored is not None:
            # The storage node holds the inverse of the output.
            values["stored"] = (1 - stored) * self.vdd
        return values

    def op_point(self, state: tuple[int, ...]) -> Point:
        # the nets that find_cases reads, so a cache entry without one is run again
        nets = {self.net(self.spec.output), "vnb", "vpb"} | {self.net(j.node) for j in self.junctions}
        return Point.make(self.circuit(None), self._values(state, LOAD), "op", None, (), "op",
                          nets=tuple(sorted(nets)))

    def point(self, state: tuple[int, ...], junction: s.Junction, charge: float, load: float,
              rest_high: bool, window: float = WINDOW, upset_only: bool = False) -> Point:
        """A strike; the run ends at the return crossing, or at the upset when only that is asked.
        A strike above the charge of LET 200 is never run: asking for one is a fault of the caller."""
        let = s.let_from_charge(charge, self.model.depth_um)
        if not (charge > 0 and let <= CEILING_LET * (1 + 1e-9)):
            raise StudyError(f"{self.spec.short}: a strike of {charge * 1e15:.4g} fC (LET {let:.4g}) at "
                             f"{load * 1e15:.4g} fF was asked, outside the study's range up to LET {CEILING_LET:g}")
        StrikeCircuit.highest_let = max(StrikeCircuit.highest_let, let)
        values = self._values(state, load)
        values["strike"] = self.model.value(charge)
        stop = self.model.t_strike + window
        n_net, p_net = junction.sides(self.net(junction.node))
        out = self.out
        half = fmt(self.vdd / 2)
        leave, back = (f"{out} lt {half}", f"{out} gt {half}")
        if not rest_high:
            leave, back = back, leave
        early = (leave,) if upset_only else (leave, back)
        saves = tuple(dict.fromkeys((out, f"v({n_net})", f"v({p_net})")))
        step = self.model.step
        steps = math.ceil(STEP_LIMIT * stop / step * (1 - 1e-12))
        return Point.make(self.circuit(junction), values, f"tran {fmt(step)} {fmt(stop)} 0 {fmt(step)}",
                          stop, saves, "strike", early=early, steps=steps, out=out, n_side=f"v({n_net})",
                          p_side=f"v({p_net})", struck=f"v({self.net(junction.node)})", vdd=self.vdd,
                          t_strike=self.model.t_strike, rest_high=rest_high)


def deck_net(nets: dict, node: str) -> str:
    """Deck name of a cell node: the port's own net, or the node inside Xdut."""
    return nets.get(node, f"xdut.{node}").lower()


def build_circuits(setup: Setup, cells: list[str], models: list[str]) -> dict:
    circuits = {}
    for cell in cells:
        spec = cell_spec(cell)
        for name in models:
            circuits[(spec.name, name)] = StrikeCircuit(setup, spec, s.model(name))
    return circuits


# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------
@dataclass
class Case:
    cell:      CellSpec
    state:     tuple[int, ...]
    junction:  s.Junction
    op_bias:   float
    corner:    str
    rest_high: bool = True
    results:   dict = field(default_factory=dict)

    @property
    def name(self) -> str:
        return f"{self.cell.short}.{self.cell.state_name(self.state)}.{self.junction.label}"


@dataclass
class ModelResult:
    search:  Bisection
    widths:  dict = field(default_factory=dict)
    bias:    float | None = None
    tables:  object = None

    @property
    def critical(self) -> float | None:
        return None if self.search.no_upset or self.search.failed else self.search.critical

    @property
    def extremes(self) -> tuple[float, float] | None:
        """The struck node's (peak, trough) at the critical charge."""
        return None if self.critical is None else self.search.critical_extremes


def find_cases(runner, setup: Setup, circuits: dict) -> list[Case]:
    """Struck junctions of every state, from the operating point."""
    vdd = setup.corner.vdd
    points = {}
    for cell, sc in circuits.items():
        for state in sc.spec.all_states():
            points[(cell, state)] = sc.op_point(state)
    figures = runner.run(list(points.values()))
    cases = []
    for (cell, state), point in points.items():
        sc = circuits[cell]
        volts = {k.removeprefix("v(").removesuffix(")"): v
                 for k, v in figures[point.key]["voltages"].items()}
        out = volts[sc.net(sc.spec.output)]
        if abs(out - vdd / 2) < 0.1 * vdd:
            raise StudyError(f"{sc.spec.short} {sc.spec.state_name(state)}: output rests at {out:.3f} V")
        rest_high = out > vdd / 2
        stored = sc.spec.stored(state)
        if stored is not None and rest_high != bool(stored):
            raise StudyError(f"{sc.spec.short} {sc.spec.state_name(state)}: the latch does not hold Q = {stored}")
        nodes = {j.node: volts[sc.net(j.node)] for j in sc.junctions}
        body = {"n": volts["vnb"], "p": volts["vpb"]}
        for junction, bias in s.struck_junctions(sc.sub, nodes, vdd, body):
            cases.append(Case(sc.spec, state, junction, bias, setup.corner.name, rest_high))
    return cases


# -----------------------------------------------------------------------------
# Searches and widths in rounds
# -----------------------------------------------------------------------------
@dataclass
class Search:
    case:   Case
    model:  str
    load:   float
    search: Bisection
    bias:   float | None = None


@dataclass
class Width:
    case:   Case
    model:  str
    load:   float
    charge: float
    result: object = None     # seconds, or "no upset", "latched", "unrecovered", "failed"
    bias:   float | None = None
    error:  str | None = None


def run_searches(runner, circuits: dict, searches: list[Search]) -> None:
    """Bisections on deposited charge, one round of open trials at a time."""
    while True:
        trials = []
        for item in searches:
            if item.search.done:
                continue
            sc = circuits[(item.case.cell.name, item.model)]
            trials.append((item, sc.point(item.case.state, item.case.junction, item.search.trial,
                                          item.load, item.case.rest_high, upset_only=True)))
        if not trials:
            return
        figures = runner.run([p for _, p in trials], tolerate=True)
        for item, point in trials:
            got = figures[point.key]
            if "error" in got:
                item.search.fail(item.search.trial, got["error"])
                continue
            item.bias = got["bias"] if item.bias is None else min(item.bias, got["bias"])
            item.search.extremes[item.search.trial] = (got["struck_peak"], got["struck_trough"])
            item.search.record(item.search.trial, got["upset"])


def run_widths(runner, circuits: dict, widths: list[Width]) -> None:
    """Generated widths, doubling the window while the output has not returned."""
    open_items = [(item, WINDOW) for item in widths if item.result is None]
    redo = 0
    while open_items:
        trials = []
        for item, window in open_items:
            sc = circuits[(item.case.cell.name, item.model)]
            trials.append((item, window, sc.point(item.case.state, item.case.junction, item.charge,
                                                  item.load, item.case.rest_high, window=window)))
        figures = runner.run([p for _, _, p in trials], tolerate=True)
        again = []
        for item, window, point in trials:
            got = figures[point.key]
            if "error" in got:
                item.result = "failed"
                item.error = (f"ngspice failed at {item.charge * 1e15:.4g} fC, "
                              f"{item.load * 1e15:g} fF ({got['error']})")
                continue
            item.bias = got["bias"] if item.bias is None else min(item.bias, got["bias"])
            if not got["upset"]:
                item.result = "no upset"
            elif got["returned"]:
                item.result = got["width"]
            elif redo < WINDOW_REDOS:
                again.append((item, window * 2))
            else:
                item.result = "latched" if item.case.cell.storage else "unrecovered"
        open_items, redo = again, redo + 1


def critical_charges(runner, circuits: dict, cases: list[Case], models: list[str]) -> None:
    """Critical charge of every case at the side-by-side load."""
    searches = []
    for case in cases:
        for name in models:
            case.results[name] = ModelResult(Bisection.at_depth(circuits[(case.cell.name, name)].model.depth_um))
            searches.append(Search(case, name, LOAD, case.results[name].search))
    run_searches(runner, circuits, searches)
    for item in searches:
        _note_bias(item.case.results[item.model], item.bias)


def pulse_widths(runner, circuits: dict, cases: list[Case], models: list[str], lets=WIDTH_LETS) -> None:
    """Generated width at each LET at the side-by-side load."""
    items = []
    for case in cases:
        for name in models:
            depth = circuits[(case.cell.name, name)].model.depth_um
            items += [(let, Width(case, name, LOAD, s.charge_from_let(let, depth))) for let in lets]
    run_widths(runner, circuits, [w for _, w in items])
    for let, item in items:
        result = item.case.results[item.model]
        result.widths[let] = item.result
        _note_bias(result, item.bias)


def _note_bias(result: ModelResult, bias: float | None) -> None:
    if bias is None:
        return
    result.bias = bias if result.bias is None else min(result.bias, bias)
