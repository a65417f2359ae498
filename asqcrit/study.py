# =============================================================================
# study.py : strike study over cells, states, junctions and models
# =============================================================================
from __future__ import annotations

from dataclasses import dataclass, field

from asqcrit import strike as s
from asqcrit.deck import Circuit, Point, fmt, template
from asqcrit.executor import Runner
from asqcrit.kit import CellSpec, Setup, cell_spec
from asqcrit.search import Bisection

WINDOW       = 2e-9    # simulated time after the strike
WINDOW_REDOS = 3       # doublings of the window for an unreturned output
STEP         = 1e-12   # maxstep of every transient
LOAD         = 2e-15   # output load of the critical-charge search
WIDTH_LETS   = (10.0, 50.0)


class StudyError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Strike circuit of one cell under one current model
# -----------------------------------------------------------------------------
@dataclass
class StrikeCircuit:
    spec:      CellSpec
    model:     object
    circuit:   Circuit
    junctions: list
    nets:      dict

    def param(self, junction: s.Junction) -> str:
        return strike_param(self.model, junction)

    def net(self, node: str) -> str:
        return deck_net(self.nets, node)

    def point(self, state: tuple[int, ...], vdd: float, t_strike: float,
              junction: s.Junction | None = None, charge: float = 0.0,
              load: float = LOAD, window: float = WINDOW, analysis: str = "tran") -> Point:
        values = {"load": load}
        values.update({f"in_{pin.lower()}": level * vdd for pin, level in zip(self.spec.inputs, state)})
        values.update({self.param(j): 0.0 for j in self.junctions})
        if analysis == "op":
            return Point.make(self.circuit, values, "op", None, (), "op")
        if junction is None:
            raise StudyError("a transient point needs a struck junction")
        values[self.param(junction)] = self.model.value(charge)
        stop = t_strike + window
        n_net, p_net = self.sides(junction)
        out = f"v({self.net(self.spec.output)})"
        saves = tuple(dict.fromkeys((out, f"v({n_net})", f"v({p_net})")))
        return Point.make(self.circuit, values, f"tran {fmt(STEP)} {fmt(stop)} 0 {fmt(STEP)}", stop,
                          saves, "strike", out=out, n_side=f"v({n_net})", p_side=f"v({p_net})",
                          vdd=vdd, t_strike=t_strike)

    def sides(self, junction: s.Junction) -> tuple[str, str]:
        return junction.sides(self.net(junction.node))


def strike_param(model, junction: s.Junction) -> str:
    return f"{model.param}_{junction.label}"


def deck_net(nets: dict, node: str) -> str:
    """Deck name of a cell node: the port's own net, or the node inside Xdut."""
    return nets.get(node, f"xdut.{node}").lower()


def strike_circuit(setup: Setup, spec: CellSpec, model) -> StrikeCircuit:
    sub = setup.subckt(spec.name)
    rails = s.rail_ports(spec, sub)
    for kind, port in (("n", "VNB"), ("p", "VPB")):
        if sub.body_of(kind) != port:
            raise StudyError(f"{spec.name}: {kind}-device bodies are not on {port}")
    nets = {port: port.lower() for port in sub.ports}
    junctions = s.candidate_junctions(sub)
    vdd = setup.corner.vdd

    params = {"load": LOAD}
    params.update({f"in_{pin.lower()}": 0.0 for pin in spec.inputs})
    params.update({strike_param(model, j): 0.0 for j in junctions})

    strikes = []
    for k, junction in enumerate(junctions):
        plus, minus = junction.sides(deck_net(nets, junction.node))
        strikes.append(model.element(f"strike{k}", plus, minus, strike_param(model, junction)))

    text = template("strike.spice").substitute(
        cell=spec.name,
        model=model.name,
        header=setup.header.rstrip(),
        netlist=setup.netlist([spec.name]).rstrip(),
        model_subckt=model.subckt.rstrip(),
        params=" ".join(f"{k}={fmt(v)}" for k, v in params.items()),
        options=f".options {model.options}" if model.options else "",
        supplies="\n".join(f"V{p.lower()} {p.lower()} 0 {fmt(vdd if rail == 'vdd' else 0.0)}"
                           for p, rail in rails.items()),
        inputs="\n".join(f"Vin_{pin.lower()} {pin.lower()} 0 {{in_{pin.lower()}}}" for pin in spec.inputs),
        ports=" ".join(nets[p] for p in sub.ports),
        output=nets[spec.output],
        strikes="\n".join(strikes),
    )
    return StrikeCircuit(spec, model, Circuit.build(text, params), junctions, nets)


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
    results:   dict = field(default_factory=dict)

    @property
    def name(self) -> str:
        return f"{self.cell.short}.{self.cell.state_name(self.state)}.{self.junction.label}"


@dataclass
class ModelResult:
    search:  Bisection
    widths:  dict = field(default_factory=dict)
    bias:    float | None = None

    @property
    def critical(self) -> float | None:
        return None if self.search.no_upset else self.search.critical


def find_cases(runner: Runner, setup: Setup, circuits: dict) -> list[Case]:
    """Struck junctions of every state, from the operating point."""
    vdd = setup.corner.vdd
    points = {}
    for cell, sc in circuits.items():
        for state in sc.spec.all_states():
            points[(cell, state)] = sc.point(state, vdd, 0.0, analysis="op")
    figures = runner.run(list(points.values()))
    cases = []
    for (cell, state), point in points.items():
        sc = circuits[cell]
        volts = {k.removeprefix("v(").removesuffix(")"): v
                 for k, v in figures[point.key]["voltages"].items()}
        nodes = {j.node: volts[sc.net(j.node)] for j in sc.junctions}
        body = {"n": volts["vnb"], "p": volts["vpb"]}
        for junction, bias in s.struck_junctions(setup.subckt(sc.spec.name), nodes, vdd, body):
            cases.append(Case(sc.spec, state, junction, bias, setup.corner.name))
    return cases


# -----------------------------------------------------------------------------
# Critical charge and widths
# -----------------------------------------------------------------------------
def critical_charges(runner: Runner, setup: Setup, circuits: dict, cases: list[Case],
                     models: list[str]) -> None:
    vdd = setup.corner.vdd
    for case in cases:
        for name in models:
            case.results[name] = ModelResult(Bisection())
    while True:
        trials = []
        for case in cases:
            for name in models:
                result = case.results[name]
                if result.search.done:
                    continue
                sc = circuits[(case.cell.name, name)]
                point = sc.point(case.state, vdd, sc.model.t_strike, case.junction, result.search.trial)
                trials.append((result, point))
        if not trials:
            return
        figures = runner.run([p for _, p in trials])
        for result, point in trials:
            got = figures[point.key]
            _note_bias(result, got["bias"])
            result.search.record(result.search.trial, got["upset"])


def pulse_widths(runner: Runner, setup: Setup, circuits: dict, cases: list[Case],
                 models: list[str], lets=WIDTH_LETS) -> None:
    """Generated width at each LET, doubling the window while the output has not returned."""
    vdd = setup.corner.vdd
    open_items = [(case, name, let, WINDOW) for case in cases for name in models for let in lets]
    redo = 0
    while open_items:
        trials = []
        for case, name, let, window in open_items:
            sc = circuits[(case.cell.name, name)]
            charge = s.charge_from_let(let, sc.model.depth_um)
            trials.append(((case, name, let, window),
                           sc.point(case.state, vdd, sc.model.t_strike, case.junction, charge, window=window)))
        figures = runner.run([p for _, p in trials])
        again = []
        for (case, name, let, window), point in trials:
            got = figures[point.key]
            result = case.results[name]
            _note_bias(result, got["bias"])
            if not got["upset"]:
                result.widths[let] = "no upset"
            elif got["returned"]:
                result.widths[let] = got["width"]
            elif redo < WINDOW_REDOS:
                again.append((case, name, let, window * 2))
            else:
                result.widths[let] = "unrecovered"
        open_items, redo = again, redo + 1


def _note_bias(result: ModelResult, bias: float) -> None:
    result.bias = bias if result.bias is None else min(result.bias, bias)


# -----------------------------------------------------------------------------
# Whole study at one corner
# -----------------------------------------------------------------------------
def build_circuits(setup: Setup, cells: list[str], models: list[str]) -> dict:
    circuits = {}
    for cell in cells:
        spec = cell_spec(cell)
        for name in models:
            circuits[(spec.name, name)] = strike_circuit(setup, spec, s.model(name))
    return circuits


def run_corner(runner: Runner, setup: Setup, cells: list[str], models: list[str],
               widths: bool = True) -> list[Case]:
    circuits = build_circuits(setup, cells, models)
    op_circuits = {cell_spec(c).name: circuits[(cell_spec(c).name, models[0])] for c in cells}
    cases = find_cases(runner, setup, op_circuits)
    if not cases:
        raise StudyError("no struck junction was found")
    critical_charges(runner, setup, circuits, cases, models)
    if widths:
        pulse_widths(runner, setup, circuits, cases, models)
    return cases
