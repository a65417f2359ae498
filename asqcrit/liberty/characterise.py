# =============================================================================
# liberty/characterise.py : decks, rounds of runs and the tables of each cell
# =============================================================================
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field

from asqcrit.deck import Circuit, Point, fmt, template
from asqcrit.kit import Corner, Setup
from asqcrit.liberty import grid as g
from asqcrit.liberty.cells import RAILS, LibCell, when
from asqcrit.liberty.header import ConstraintGrid, Grid, Header, unit_value
from asqcrit.liberty.measure import MeasureError, slowest, timing_sense

GMIN          = 1e-15     # gmin of every run; ngspice's default of 1e-12 S carries most of the leakage
LEAD          = 20e-12    # input held before its first edge
PROBE_SETTLE  = 40e-9     # settling time after each edge in the probe run
PROBE_STEP    = 10e-12    # time step of the probe runs, whose transitions are hundreds of ps
SETTLE_FLOOR  = 0.5e-9    # least settling time after an edge
SETTLE_SCALE  = 8.0       # settling time per probe transition, scaled by the load
MAX_STEP      = 20e-12    # largest time step
MIN_STEP      = 1e-12     # time step where the output edge is fast
STEP_SHARE    = 1 / 50    # time step as a share of the output transition that the probe scales to the load
# between-point check: 0.7 of the bound that the arcs are judged by (5% or 2 ps),
# which leaves room for the step control of another simulator set-up
CHECK_SHARE   = 0.035
CHECK_FLOOR   = 1.4e-12
LEVELS        = 3         # rounds of added points
HELD_SETTLE   = 2e-9      # settling time after each edge of the held pins' run
STAGE_LOAD_PROBE = 0.1    # pF: load of the stage's first run for its last load
STAGE_TRIES   = 4
GAP           = 1e-9      # quiet time after an edge of the latch's enable run that moves no output
QUIET_SETTLE  = 2e-9      # settling time after an input edge that moves no output


class CharacteriseError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def node(port: str) -> str:
    return port.lower()


def cell_netlist(setup: Setup, cell: LibCell) -> tuple[str, tuple[str, ...]]:
    """Netlist lines of the cell and its ports."""
    path = cell.netlist_path()
    if path is None:
        sub = setup.subckt(cell.name)
        return sub.text, sub.ports
    if not path.is_file():
        raise CharacteriseError(f"{path} is missing")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell.name:
            return f".include {path}\n", tuple(words[2:])
    raise CharacteriseError(f"{path} has no subcircuit {cell.name}")


def _ports(cell: LibCell, ports: tuple[str, ...]) -> str:
    known = set(cell.inputs) | {cell.output} | set(cell.supplies) | set(cell.open_ports)
    unknown = [p for p in ports if p not in known]
    if unknown:
        raise CharacteriseError(f"{cell.name}: ports {unknown} are neither pins, supplies nor open")
    missing = [p for p in (*cell.inputs, cell.output, *cell.supplies) if p not in ports]
    if missing:
        raise CharacteriseError(f"{cell.name}: the netlist has no port {', '.join(missing)}")
    return " ".join(f"open_{node(p)}" if p in cell.open_ports else node(p) for p in ports)


def supply_lines(cell: LibCell, vdd: float) -> tuple[str, list[tuple[str, float]]]:
    lines, sources = [], []
    for port in cell.supplies:
        volts = vdd if RAILS[port] == "vdd" else 0.0
        lines.append(f"V{node(port)} {node(port)} 0 {fmt(volts)}")
        sources.append((f"i(v{node(port)})", volts))
    return "\n".join(lines), sources


def edge_params(header: Header, slew: float) -> dict[str, float]:
    """Times of the driver waveform's points for an input slew, in seconds."""
    scale = header.seconds()
    return {f"w{k}": t * scale for k, (t, _) in enumerate(header.edge_times(slew))}


def edge_source(pin: str, shares: tuple[float, ...], time: str = "t1") -> str:
    """A source that stands at lv_<pin> from the operating point on and moves
    to le_<pin> along the driver waveform from time."""
    n = node(pin)
    points = " ".join(f"{{{time}+w{k}}} {{lv_{n}+(le_{n}-lv_{n})*{fmt(v)}}}" for k, v in enumerate(shares))
    return f"V{n} {n} 0 PWL(0 {{lv_{n}}} {points})"


def edge_levels(pin: str, vdd: float, rising: bool) -> dict[str, float]:
    low, high = 0.0, vdd
    return {f"lv_{node(pin)}": low if rising else high, f"le_{node(pin)}": high if rising else low}


def _pwl(pin: str, vdd: float, shares: tuple[float, ...], up: bool) -> str:
    """A source that moves along the driver waveform at t1 and back at t2:
    up first where up, else down first."""
    to = [(v if up else 1 - v) * vdd for v in shares]
    back = [(1 - v if up else v) * vdd for v in shares]
    first = " ".join(f"{{t1+w{k}}} {fmt(x)}" for k, x in enumerate(to))
    second = " ".join(f"{{t2+w{k}}} {fmt(x)}" for k, x in enumerate(back))
    return f"V{node(pin)} {node(pin)} 0 PWL(0 {fmt(back[-1])} {first} {second})"


def pwl_edges(pin: str, vdd: float, shares: tuple[float, ...], high_first: bool, starts: list[str],
              prefix: str = "w", source: str | None = None) -> str:
    """A source that starts high (or low) and moves along the driver waveform at
    each named start time, down and up in turn. The waveform's times are the
    parameters prefix0, prefix1, ..."""
    level_high = high_first
    points = [f"0 {fmt(vdd if high_first else 0.0)}"]
    for name in starts:
        to = [((1 - v) if level_high else v) * vdd for v in shares]
        points += [f"{{{name}+{prefix}{k}}} {fmt(x)}" for k, x in enumerate(to)]
        level_high = not level_high
    return f"V{source or node(pin)} {source or node(pin)} 0 PWL({' '.join(points)})"


GMIN_OPTION = re.compile(r"^\.options?\b.*\bgmin=(\S+)", re.IGNORECASE | re.MULTILINE)


def liberty_circuit(text: str, params: dict[str, float]) -> Circuit:
    """A characterisation deck, refused unless its options set gmin to GMIN."""
    found = GMIN_OPTION.findall(text)
    if len(found) != 1:
        raise CharacteriseError(f"a characterisation deck sets gmin {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise CharacteriseError(f"a characterisation deck sets gmin to {found[0]!r}") from None
    if value != GMIN:
        raise CharacteriseError(f"a characterisation deck sets gmin = {value:g} S, not {GMIN:g} S")
    return Circuit.build(text, params)


def _edge_circuit(setup: Setup, header: Header, cell: LibCell, title: str, inputs: list[str],
                  times: tuple[str, ...] = ("t1",), levels: dict[str, float] | None = None) -> Circuit:
    netlist, ports = cell_netlist(setup, cell)
    supplies, _ = supply_lines(cell, setup.corner.vdd)
    params = {"cload": 1e-15, **{name: LEAD + 1e-9 * k for k, name in enumerate(times)}}
    params.update({f"w{k}": 1e-12 * (k + 1) for k in range(len(header.voltages))})
    params.update(levels or {})
    text = template("liberty_arc.spice").substitute(
        title=title, header=setup.header.rstrip(), netlist=netlist.rstrip(),
        params=" ".join(f"{k}={fmt(v)}" for k, v in params.items()), gmin=fmt(GMIN),
        supplies=supplies, inputs="\n".join(inputs), out=node(cell.output),
        ports=_ports(cell, ports), cell=cell.name)
    return liberty_circuit(text, params)


def arc_circuit(setup: Setup, header: Header, cell: LibCell, pin: str, side: dict[str, int]) -> Circuit:
    """pin moves once at t1, from lv_<pin> to le_<pin>; the other inputs are
    held at the side state. A run starts from the operating point with pin at
    its starting level, so each edge is a run of its own."""
    vdd = setup.corner.vdd
    inputs = [edge_source(pin, header.voltages)]
    levels = dict(side)
    levels.update(dict(cell.held))
    for other in cell.inputs:
        if other != pin:
            inputs.append(f"V{node(other)} {node(other)} 0 {fmt(levels[other] * vdd)}")
    return _edge_circuit(setup, header, cell, f"{cell.name} {pin} with {when(side) or 'no side input'}", inputs,
                         levels=edge_levels(pin, vdd, True))


def stop_time(last_edge: float, settle: float, step: float) -> float:
    """The stop time a whole number of maximum steps after the last edge, at
    least settle after it. Where the time left after the last edge came to a
    whole number and a half of steps (24.89 ns, 768.5 steps of 20 ps after
    it), ngspice's last step came to about 1e-23 s ("Timestep too small"); a
    whole number of steps ends."""
    return last_edge + math.ceil(round(settle / step, 6)) * step


def time_step(transition: float) -> float:
    """Largest time step for an output transition of about this many seconds."""
    return min(MAX_STEP, max(MIN_STEP, transition * STEP_SHARE))


def _edge_args(header: Header, corner: Corner, cell: LibCell, pin: str, cload: float) -> dict:
    _, sources = supply_lines(cell, corner.vdd)
    return {"vdd": corner.vdd, "cload": cload, "pin": f"v({node(pin)})", "out": f"v({node(cell.output)})",
            "pin_current": f"i(v{node(pin)})", "supplies": tuple(sources),
            "thresholds": tuple((n, v / 100) for n, v in header.thresholds), "derate": header.slew_derate}


def arc_point(circuit: Circuit, header: Header, corner: Corner, cell: LibCell, pin: str,
              slew: float, load: float, settle: float, step: float = MIN_STEP, rising: bool = True,
              quiet_level: int | None = None) -> Point:
    """One edge of pin at t1 (rising or falling) from its own operating point,
    and the window after it. Given quiet_level, the edge moves no output, which
    stays at that level."""
    edge = edge_params(header, slew)
    ramp = max(edge.values())
    stop = stop_time(LEAD + ramp, settle, step)
    values = {"cload": load * header.farads(), "t1": LEAD, **edge_levels(pin, corner.vdd, rising), **edge}
    args = _edge_args(header, corner, cell, pin, values["cload"])
    saves = (args["pin"], args["out"], args["pin_current"], *(s for s, _ in args["supplies"]))
    return Point.make(circuit, values, f"tran {fmt(step)} {fmt(stop)} 0 {fmt(step)}", stop, saves,
                      "liberty_edge" if quiet_level is None else "liberty_quiet", t1=LEAD,
                      input="rise" if rising else "fall", **args,
                      **({} if quiet_level is None else {"level": quiet_level}))


def arc_points(circuit: Circuit, header: Header, corner: Corner, cell: LibCell, pin: str,
               slew: float, load: float, settle: float, step: float = MIN_STEP) -> tuple[Point, Point]:
    """The rising and the falling edge of pin, each a run of its own."""
    return tuple(arc_point(circuit, header, corner, cell, pin, slew, load, settle, step, rising)
                 for rising in (True, False))


def both_edges(first: dict, second: dict) -> dict:
    """The figures of an arc at one point: the run whose input rises as the first
    window, the run whose input falls (the latch: whose output falls) as the second."""
    return {"first": first, "second": second}


# The latch's enable runs. The latch starts open, with D at the level it is
# about to leave, from its operating point; the enable falls at ta (the latch
# closes), D moves to its new level at tb, and the enable rises at t1, opening
# the latch onto it. One run takes D up (the output rises at t1), the other
# down. Every edge follows the driver waveform at the point's slew. Set t1 past
# the stop time and the run holds only edges that move no output: the closing
# edge over [ta, tb] and D's edge while the latch holds over [tb, stop].
ENABLE_TIMES = ("ta", "tb", "t1")


def enable_circuit(setup: Setup, header: Header, cell: LibCell) -> Circuit:
    if not cell.latch:
        raise CharacteriseError(f"{cell.name} is no latch")
    data, enable = cell.latch
    vdd = setup.corner.vdd
    inputs = [pwl_edges(enable, vdd, header.voltages, True, ["ta", "t1"]),
              edge_source(data, header.voltages, "tb")]
    return _edge_circuit(setup, header, cell, f"{cell.name} {enable} closes, {data} moves, {enable} opens", inputs,
                         ENABLE_TIMES, edge_levels(data, vdd, True))


def enable_times(ramp: float, settle: float, step: float, opens: bool = True) -> tuple[dict[str, float], float]:
    """Start times of the enable run's edges, and its stop time. A run that
    does not open the latch again stops settle after D's edge."""
    times = {"ta": LEAD}
    times["tb"] = times["ta"] + ramp + GAP
    times["t1"] = times["tb"] + ramp + GAP
    if opens:
        return times, stop_time(times["t1"] + ramp, settle, step)
    stop = stop_time(times["tb"] + ramp, settle, step)
    times["t1"] = stop + GAP
    return times, stop


def enable_point(circuit: Circuit, header: Header, corner: Corner, cell: LibCell, slew: float, load: float,
                 settle: float, step: float = MIN_STEP, rising: bool = True, opens: bool = True) -> Point:
    """The run in which D moves up (rising) or down while the latch is closed,
    and the latch then opens (opens) or stays closed."""
    data, enable = cell.latch
    edge = edge_params(header, slew)
    times, stop = enable_times(max(edge.values()), settle, step, opens)
    values = {"cload": load * header.farads(), **times, **edge_levels(data, corner.vdd, rising), **edge}
    args = _edge_args(header, corner, cell, enable, values["cload"])
    args["data"], args["data_current"] = f"v({node(data)})", f"i(v{node(data)})"
    saves = (args["pin"], args["data"], args["out"], args["pin_current"], args["data_current"],
             *(s for s, _ in args["supplies"]))
    return Point.make(circuit, values, f"tran {fmt(step)} {fmt(stop)} 0 {fmt(step)}", stop, saves,
                      "liberty_enable" if opens else "liberty_latch_quiet", stored=0 if rising else 1,
                      **{name: times[name] for name in ENABLE_TIMES}, **args)


def held_circuit(setup: Setup, header: Header, cell: LibCell) -> Circuit:
    """The held pins all come to their held level at t1 and leave it at t2 (the
    stage from hold to pass and back), the other inputs low, the output at the
    grid's least load."""
    vdd = setup.corner.vdd
    held = dict(cell.held)
    inputs = [_pwl(p, vdd, header.voltages, bool(held[p])) if p in held else f"V{node(p)} {node(p)} 0 0"
              for p in cell.inputs]
    return _edge_circuit(setup, header, cell, f"{cell.name} held pins {', '.join(held)} switched", inputs,
                         ("t1", "t2"))


def held_point(circuit: Circuit, header: Header, corner: Corner, cell: LibCell, slew: float, load: float) -> Point:
    edge = edge_params(header, slew)
    ramp = max(edge.values())
    t2 = LEAD + ramp + HELD_SETTLE
    stop = t2 + ramp + HELD_SETTLE
    values = {"cload": load * header.farads(), "t1": LEAD, "t2": t2, **edge}
    sources = tuple(f"i(v{node(p)})" for p, _ in cell.held)
    return Point.make(circuit, values, f"tran {fmt(MIN_STEP)} {fmt(stop)} 0 {fmt(MIN_STEP)}", stop, sources,
                      "liberty_charge", t1=LEAD, t2=t2, sources=sources)


def leakage_circuit(setup: Setup, cell: LibCell, nodeset: str = "") -> Circuit:
    netlist, ports = cell_netlist(setup, cell)
    vdd = setup.corner.vdd
    params = {f"lv_{node(p)}": 0.0 for p in cell.inputs}
    inputs = [f"V{node(p)} {node(p)} 0 {{lv_{node(p)}}}" for p in cell.inputs]
    supplies, _ = supply_lines(cell, vdd)
    text = template("liberty_leakage.spice").substitute(
        title=f"{cell.name} leakage", header=setup.header.rstrip(), netlist=netlist.rstrip(),
        params=" ".join(f"{k}={fmt(v)}" for k, v in params.items()), gmin=fmt(GMIN),
        supplies=supplies, inputs="\n".join(inputs), ports=_ports(cell, ports), cell=cell.name,
        nodeset=nodeset or "* none")
    return liberty_circuit(text, params)


# A latch's leakage state holds a stored level, which an operating point alone
# cannot choose. A DC sweep from the open latch did not keep it (ngspice's sweep
# points fell to either state), nor did a .nodeset of the open latch's voltages
# (released, the first Newton steps flipped the loop). So a transient writes the
# state first: the latch opens on the data at the level to store, closes, and
# the data moves to its level; the state's operating point then starts from a
# .nodeset of every node of the cell at the transient's last voltages, which
# ngspice holds for a first pass and then releases. The output must stand at
# the stored level there.
WRITE_EDGE  = 10e-12      # edges of the writing transient
WRITE_SETTLE = 2e-9       # settling after each of its edges


def latch_write_circuit(setup: Setup, cell: LibCell) -> Circuit:
    if not cell.latch:
        raise CharacteriseError(f"{cell.name} is no latch")
    netlist, ports = cell_netlist(setup, cell)
    vdd = setup.corner.vdd
    data, enable = cell.latch
    d, e = node(data), node(enable)
    t1, t2 = WRITE_SETTLE, 2 * WRITE_SETTLE + WRITE_EDGE
    params = {f"lv_{d}0": 0.0, f"lv_{d}": 0.0, f"lv_{e}": vdd}
    inputs = [f"V{e} {e} 0 PWL(0 {fmt(vdd)} {fmt(t1)} {fmt(vdd)} {fmt(t1 + WRITE_EDGE)} {{lv_{e}}})",
              f"V{d} {d} 0 PWL(0 {{lv_{d}0}} {fmt(t2)} {{lv_{d}0}} {fmt(t2 + WRITE_EDGE)} {{lv_{d}}})"]
    supplies, _ = supply_lines(cell, vdd)
    text = template("liberty_leakage.spice").substitute(
        title=f"{cell.name} writes a leakage state", header=setup.header.rstrip(), netlist=netlist.rstrip(),
        params=" ".join(f"{k}={fmt(v)}" for k, v in params.items()), gmin=fmt(GMIN),
        supplies=supplies, inputs="\n".join(inputs), ports=_ports(cell, ports), cell=cell.name, nodeset="* none")
    return liberty_circuit(text, params)


def latch_write_point(circuit: Circuit, corner: Corner, cell: LibCell, state: dict[str, int]) -> Point:
    """The transient that writes a state: every node's voltage at its end."""
    data, enable = cell.latch
    vdd = corner.vdd
    stop = 3 * WRITE_SETTLE + 2 * WRITE_EDGE
    values = {f"lv_{node(data)}0": state[cell.output] * vdd, f"lv_{node(data)}": state[data] * vdd,
              f"lv_{node(enable)}": state[enable] * vdd}
    return Point.make(circuit, values, f"tran {fmt(MIN_STEP)} {fmt(stop)}", stop, (), "liberty_last")


def latch_leakage_circuit(setup: Setup, cell: LibCell, nodes: dict[str, float]) -> Circuit:
    """The leakage circuit of a latch, whose operating point starts from the
    node voltages in nodes."""
    if not cell.latch:
        raise CharacteriseError(f"{cell.name} is no latch")
    inner = {n: v for n, v in nodes.items() if n.startswith("v(xdut.")}
    if not inner:
        raise CharacteriseError(f"{cell.name}: the writing run gave no node inside the cell")
    return leakage_circuit(setup, cell, "\n".join(f".nodeset {n}={fmt(v)}" for n, v in sorted(inner.items())))


def latch_leakage_point(circuit: Circuit, corner: Corner, cell: LibCell, state: dict[str, int]) -> Point:
    vdd = corner.vdd
    _, sources = supply_lines(cell, vdd)
    sources += [(f"i(v{node(p)})", state[p] * vdd) for p in cell.inputs]
    values = {f"lv_{node(p)}": state[p] * vdd for p in cell.inputs}
    out = f"v({node(cell.output)})"
    return Point.make(circuit, values, "op", None, (*(s for s, _ in sources), out), "liberty_latch_leakage",
                      sources=tuple(sources), vdd=vdd, out=out, stored=state[cell.output])


def latch_leakage(runner, setup: Setup, cell: LibCell) -> list[tuple[dict[str, int], float]]:
    """Leakage power of every state of a latch."""
    corner = setup.corner
    states = cell.leakage_states()
    writer = latch_write_circuit(setup, cell)
    written = [latch_write_point(writer, corner, cell, s) for s in states]
    voltages = runner.run(written)
    points = [latch_leakage_point(latch_leakage_circuit(setup, cell, voltages[w.key]["voltages"]), corner, cell, s)
              for s, w in zip(states, written)]
    figures = runner.run(points)
    return [(s, figures[p.key]["power"]) for s, p in zip(states, points)]


def leakage_point(circuit: Circuit, corner: Corner, cell: LibCell, state: dict[str, int]) -> Point:
    _, sources = supply_lines(cell, corner.vdd)
    sources += [(f"i(v{node(p)})", state[p] * corner.vdd) for p in cell.inputs]
    values = {f"lv_{node(p)}": state[p] * corner.vdd for p in cell.inputs}
    return Point.make(circuit, values, "op", None, tuple(s for s, _ in sources), "liberty_leakage",
                      sources=tuple(sources))


# Points checked between the grid's points besides the middles, by cell and
# related pin, in the library's units. A score of the extracted library at
# tt_025C_1v80 found isobufsrc_4's rise delay from SLEEP about 5% fast near the
# grid's low corner, past its bound at this point.
FIXED_CHECKS = {
    ("sky130_fd_sc_hd__lpflow_isobufsrc_4", "SLEEP"): ((0.03451, 0.0007612),),
}


# -----------------------------------------------------------------------------
# Results
# -----------------------------------------------------------------------------
QUANTITIES = ("delay", "transition")


@dataclass
class Arc:
    """One related pin of a cell: its grid and the runs of each side state."""
    cell:    LibCell
    pin:     str
    sides:   list[dict[str, int]]
    slews:   tuple[float, ...]
    loads:   tuple[float, ...]
    circuits: list[Circuit] = field(default_factory=list)
    settle_scale: float = 0.0            # seconds of settling per unit of load
    transition_scale: float = 0.0        # seconds of output transition per unit of load, from the probe
    runs:    dict = field(default_factory=dict)     # (side, slew, load) -> figures
    added:   dict = field(default_factory=lambda: {"slews": [], "loads": []})
    miss:    dict | None = None          # the worst between-point miss left after the last level
    checked: int = 0
    kind:    str = "combinational"       # timing_type: combinational, or rising_edge for a latch's enable

    def points(self, k: int, header: Header, corner: Corner, slew: float, load: float, settle: float,
               step: float) -> tuple[Point, Point]:
        """The two runs of side state k at one slew and load: the first window's
        and the second's."""
        if self.kind == "rising_edge":
            return tuple(enable_point(self.circuits[k], header, corner, self.cell, slew, load, settle, step, rising)
                         for rising in (True, False))
        return arc_points(self.circuits[k], header, corner, self.cell, self.pin, slew, load, settle, step)

    def settle(self, load: float) -> float:
        return SETTLE_FLOOR + self.settle_scale * load

    def step(self, load: float) -> float:
        return time_step(self.transition_scale * load)

    def windows(self, figures: dict) -> dict[str, dict]:
        """Figures by output edge."""
        return {w["output"]: w for w in (figures["first"], figures["second"])}

    def pick(self, slew: float, load: float, edge: str, quantity: str) -> tuple[int, float, dict]:
        """Slowest side state at one point: (side, value, its window)."""
        values, windows = {}, {}
        for k in range(len(self.sides)):
            window = self.windows(self.runs[(k, slew, load)]).get(edge)
            if window is None:
                raise CharacteriseError(f"{self.cell.name} {self.pin}: no output {edge} in side state {k}")
            values[str(k)], windows[str(k)] = window[quantity], window
        name, value = slowest(values)
        return int(name), value, windows[name]

    def table(self, edge: str, quantity: str) -> list[list[float]]:
        return [[self.pick(s, c, edge, quantity)[1] for c in self.loads] for s in self.slews]

    def energy_windows(self, edge: str) -> list[list[dict]]:
        """The window of every grid point whose energy is written: the slowest side state's."""
        return [[self.pick(s, c, edge, "delay")[2] for c in self.loads] for s in self.slews]

    def energy_table(self, edge: str) -> list[list[float]]:
        return [[w["energy"] for w in row] for row in self.energy_windows(edge)]

    def check_points(self) -> list[tuple[int, int, float, float]]:
        """The points checked between grid points: the middle of every cell of
        the grid, and the fixed points of the arc."""
        fixed = FIXED_CHECKS.get((self.cell.name, self.pin), ())
        return g.centres(self.slews, self.loads) + g.inside(self.slews, self.loads, fixed)

    def sense(self) -> str:
        pairs = []
        for k in range(len(self.sides)):
            figures = self.runs[(k, self.slews[0], self.loads[0])]
            pairs += [(figures[w]["input"], figures[w]["output"]) for w in ("first", "second")]
        return timing_sense(pairs)


def settle_probes(runner, setup: Setup, header: Header, arcs: list[Arc]) -> None:
    """One run of each side state at the grid's slowest slew and greatest load,
    with a long settling time, to size the runs' windows."""
    points = {}
    for arc in arcs:
        for k, circuit in enumerate(arc.circuits):
            points[(id(arc), k)] = arc.points(k, header, setup.corner, arc.slews[-1], arc.loads[-1],
                                              PROBE_SETTLE, PROBE_STEP)
    figures = runner.run([p for pair in points.values() for p in pair])
    for arc in arcs:
        worst = 0.0
        for k in range(len(arc.circuits)):
            first, second = (figures[p.key] for p in points[(id(arc), k)])
            worst = max(worst, first["transition"], second["transition"]) * header.slew_derate
        arc.transition_scale = worst / arc.loads[-1]
        arc.settle_scale = SETTLE_SCALE * arc.transition_scale


def run_grid(runner, setup: Setup, header: Header, arcs: list[Arc], extra: dict | None = None) -> None:
    """Every grid point of every arc that has no run yet, and the extra points
    {id(arc): [(slew, load)]}."""
    wanted, points = [], []
    for arc in arcs:
        pairs = [(s, c) for s in arc.slews for c in arc.loads]
        pairs += (extra or {}).get(id(arc), [])
        for k, circuit in enumerate(arc.circuits):
            for slew, load in pairs:
                if (k, slew, load) in arc.runs:
                    continue
                pair = arc.points(k, header, setup.corner, slew, load, arc.settle(load), arc.step(load))
                wanted.append((arc, (k, slew, load), pair))
                points += pair
    figures = runner.run(points)
    for arc, where, (first, second) in wanted:
        arc.runs[where] = both_edges(figures[first.key], figures[second.key])


def point_error(arc: Arc, tables: dict, slew: float, load: float, e: str, q: str) -> dict:
    """The table's bilinear lookup against the run at one point, as a share of
    signoff's bound there (5% or 2 ps, the greater)."""
    simulated = arc.pick(slew, load, e, q)[1]
    looked = g.bilinear(arc.slews, arc.loads, tables[(e, q)], slew, load)
    ratio = abs(looked - simulated) / max(0.05 * abs(simulated), 2e-12)
    return {"ratio": ratio, "edge": e, "quantity": q, "slew": slew, "load": load,
            "table": looked, "simulated": simulated}


def fixed_errors(arc: Arc) -> list[dict]:
    """The worst error of each fixed check point of the arc, on its last grid."""
    tables = {(e, q): arc.table(e, q) for e in ("rise", "fall") for q in QUANTITIES}
    found = []
    for slew, load in FIXED_CHECKS.get((arc.cell.name, arc.pin), ()):
        errors = [point_error(arc, tables, slew, load, e, q) for (e, q) in tables]
        found.append(max(errors, key=lambda error: error["ratio"]))
    return found


def between_misses(arc: Arc) -> tuple[set[int], set[int], dict | None]:
    """Grid intervals to split, and the worst miss, from the runs at every
    cell's middle against the bilinear lookup of the slowest side's tables."""
    rows, cols = set(), set()
    worst = None
    tables = {(e, q): arc.table(e, q) for e in ("rise", "fall") for q in QUANTITIES}
    for i, j, slew, load in arc.check_points():
        for (e, q), table in tables.items():
            error = point_error(arc, tables, slew, load, e, q)
            looked, simulated = error["table"], error["simulated"]
            if worst is None or error["ratio"] > worst["ratio"]:
                worst = error
            if not g.within(looked, simulated, CHECK_SHARE, CHECK_FLOOR):
                axes = g.bent_axes(arc.slews, arc.loads, table, i, j)
                if "slew" in axes:
                    rows.add(i)
                if "load" in axes:
                    cols.add(j)
    return rows, cols, worst


def next_level(arc: Arc, final: bool) -> bool:
    """Checks the arc between its grid points. A miss leaves the arc's worst
    error in arc.miss and, unless this was the last level, adds the middles of
    the intervals that missed and asks for another level."""
    rows, cols, worst = between_misses(arc)
    arc.checked = len(arc.check_points())
    if not rows and not cols:
        arc.miss = None
        return False
    arc.miss = worst
    if final:
        return False
    new_slews, new_loads = g.split(arc.slews, rows), g.split(arc.loads, cols)
    arc.added["slews"] += sorted(set(new_slews) - set(arc.slews))
    arc.added["loads"] += sorted(set(new_loads) - set(arc.loads))
    arc.slews, arc.loads = new_slews, new_loads
    return True


def refine(runner, setup: Setup, header: Header, arcs: list[Arc]) -> None:
    """Checks each arc between its grid points and adds points where a check
    misses, for at most LEVELS rounds."""
    open_arcs = list(arcs)
    for level in range(LEVELS + 1):
        extra = {id(a): [(s, c) for _, _, s, c in a.check_points()] for a in open_arcs}
        run_grid(runner, setup, header, open_arcs, extra)
        still = [arc for arc in open_arcs if next_level(arc, final=level == LEVELS)]
        if not still:
            return
        open_arcs = still


# -----------------------------------------------------------------------------
# Input edges that move no output
# -----------------------------------------------------------------------------
@dataclass
class PinPower:
    """The energy of a pin's edges that move no output, by input slew: one
    window's figures a slew for each edge written."""
    cell:   LibCell
    pin:    str
    when:   str                              # the state of the other inputs; "" where none is needed
    slews:  tuple[float, ...]
    edges:  dict = field(default_factory=dict)   # "rise" / "fall" -> [figures of each slew]

    def table(self, edge: str) -> list[float]:
        return [w["energy"] for w in self.edges[edge]]


def greater_energy(windows: list[dict]) -> dict:
    """The window of the greatest energy among runs of one edge."""
    if not windows:
        raise CharacteriseError("no run to take the greater energy of")
    for w in windows:
        if not (isinstance(w.get("energy"), (int, float)) and math.isfinite(w["energy"])):
            raise CharacteriseError(f"energy {w.get('energy')!r} is not a finite number")
    return max(windows, key=lambda w: w["energy"])


def pin_power(runner, setup: Setup, header: Header, cell: LibCell, slews: tuple[float, ...],
              load: float) -> list[PinPower]:
    """Every input edge of the cell that moves no output, each from its own
    operating point, at every slew of the grid and the grid's least load: a
    side input's edges in the state that blocks it, and a latch's data edges
    while it holds with its enable's closing edge."""
    corner, vdd = setup.corner, setup.corner.vdd
    groups, wanted = [], []
    if cell.latch:
        data, enable = cell.latch
        circuit = enable_circuit(setup, header, cell)
        runs = {(s, rising): enable_point(circuit, header, corner, cell, s, load, QUIET_SETTLE, MIN_STEP, rising,
                                          opens=False) for s in slews for rising in (True, False)}
        figures = runner.run(list(runs.values()))
        on_data = PinPower(cell, data, when({enable: 0}), slews)
        on_data.edges = {"rise": [figures[runs[(s, True)].key]["data"] for s in slews],
                         "fall": [figures[runs[(s, False)].key]["data"] for s in slews]}
        closing = PinPower(cell, enable, "", slews)
        closing.edges = {"fall": [greater_energy([figures[runs[(s, r)].key]["close"] for r in (True, False)])
                                  for s in slews]}
        return [on_data, closing]
    for pin in cell.switching:
        for side in cell.quiet_states(pin):
            circuit = arc_circuit(setup, header, cell, pin, side)
            group = PinPower(cell, pin, when(side), slews)
            for rising in (True, False):
                level = cell.value({**side, pin: 0 if rising else 1})
                points = [arc_point(circuit, header, corner, cell, pin, s, load, QUIET_SETTLE, MIN_STEP, rising,
                                    quiet_level=level) for s in slews]
                wanted.append((group, "rise" if rising else "fall", points))
            groups.append(group)
    figures = runner.run([p for _, _, points in wanted for p in points])
    for group, edge, points in wanted:
        group.edges[edge] = [figures[p.key] for p in points]
    return groups


def returned_charge_faults(name: str, windows: list[dict]) -> list[str]:
    """Negative energies that the run does not show as charge returned to the
    supplies: each is a fault, never written."""
    return [f"{name}: energy {w['energy'] * 1e15:.4g} fJ is negative, while the supplies gave "
            f"{w['supply_charge'] * 1e15:.4g} fC" for w in windows if w["energy"] < 0 <= w["supply_charge"]]


# -----------------------------------------------------------------------------
# The stage's own load grid
# -----------------------------------------------------------------------------
def stage_last_load(runner, setup: Setup, header: Header, cell: LibCell, slews: tuple[float, ...]) -> float:
    """The load at which the stage's slower output transition, at the grid's
    fastest input slew, reaches the library's default_max_transition; found by
    scaling the load by the ratio of transitions (the output transition grows
    about linearly with load there) until a run lands within 2% under it.
    Rounded down to three digits."""
    pin = cell.switching[0]
    side = cell.side_states(pin)[0]
    circuit = arc_circuit(setup, header, cell, pin, side)
    load = STAGE_LOAD_PROBE
    target = header.max_transition
    for _ in range(STAGE_TRIES):
        pair = arc_points(circuit, header, setup.corner, cell, pin, slews[0], load, PROBE_SETTLE, PROBE_STEP)
        figures = runner.run(list(pair))
        worst = max(figures[p.key]["transition"] for p in pair) / header.seconds()
        if 0.98 * target <= worst <= target:
            digits = 10 ** (math.floor(math.log10(load)) - 2)
            return math.floor(load / digits) * digits
        load = load * 0.99 * target / worst
    raise CharacteriseError(f"{cell.name}: no load within {STAGE_TRIES} runs gives an output transition "
                            f"2% under {target} (last {worst:.4g} at {load:.4g})")


# -----------------------------------------------------------------------------
# One library
# -----------------------------------------------------------------------------
@dataclass
class CellResult:
    cell:        LibCell
    arcs:        list[Arc]
    capacitance: dict[str, tuple[float, float]]    # pin -> (rise, fall) in farads
    leakage:     list[tuple[dict[str, int], float]]   # state, watts
    max_capacitance: float                         # library units
    grid_source: str
    constraints: object = None       # a latch's setup, hold and pulse width (constraint.LatchConstraints)
    pin_power:   list = field(default_factory=list)     # PinPower of the edges that move no output


def characterise(runner, setup: Setup, header: Header, cells: list[LibCell], grids: dict[str, Grid],
                 progress=print, constraint_grids: dict[str, ConstraintGrid] | None = None) -> list[CellResult]:
    """Characterises every cell: probes, grid, checks between grid points with
    added points, pin charge and leakage. grids holds the kit's grid of each
    kit cell; a cell with no grid there (the stage) gets its own."""
    corner = setup.corner
    slews = next(iter(grids.values())).slews if grids else None
    arcs, own = [], {}
    for cell in cells:
        if cell.name in grids:
            grid = grids[cell.name]
        else:
            if slews is None:
                raise CharacteriseError(f"{cell.name} needs the transition index of a kit cell")
            progress(f"{cell.short}: last load of its own grid")
            last = stage_last_load(runner, setup, header, cell, slews)
            grid = Grid(slews, g.geometric(0.0005, last, 7), last)
            own[cell.name] = grid
            grids = dict(grids, **{cell.name: grid})
        for pin in cell.switching:
            if cell.latch and pin == cell.latch[1]:
                arc = Arc(cell, pin, [{}], grid.slews, grid.loads, kind="rising_edge")
                arc.circuits = [enable_circuit(setup, header, cell)]
                arcs.append(arc)
                continue
            sides = cell.side_states(pin)
            if not sides:
                raise CharacteriseError(f"{cell.name}: {pin} moves the output in no state")
            arc = Arc(cell, pin, sides, grid.slews, grid.loads)
            arc.circuits = [arc_circuit(setup, header, cell, pin, side) for side in sides]
            arcs.append(arc)
    progress(f"settling probes of {len(arcs)} related pins")
    settle_probes(runner, setup, header, arcs)
    progress("index grids and the checks between their points")
    run_grid(runner, setup, header, arcs)
    refine(runner, setup, header, arcs)

    progress("leakage in every input state")
    leak_points = {}
    for cell in cells:
        if cell.latch:
            continue
        circuit = leakage_circuit(setup, cell)
        for k, state in enumerate(cell.leakage_states()):
            leak_points[(cell.name, k)] = leakage_point(circuit, corner, cell, state)
    leak = runner.run(list(leak_points.values()))

    from asqcrit.liberty import latch_grid as lg      # it builds on this module's decks
    latches = [c for c in cells if c.latch]
    found = {}
    if latches:
        if constraint_grids is None or any(c.name not in constraint_grids for c in latches):
            raise CharacteriseError("a latch needs its constraint grid")
        progress(f"setup, hold and pulse width of {', '.join(c.short for c in latches)}")
        for cell in latches:
            found[cell.name] = lg.characterise_constraints(runner, setup, header, cell, constraint_grids[cell.name],
                                                           grids[cell.name].loads[0])

    progress("input edges that move no output")
    quiet = {cell.name: pin_power(runner, setup, header, cell, grids[cell.name].slews, grids[cell.name].loads[0])
             for cell in cells}

    # pins held by the cell's legal state: charge over swing of their own run
    held_points = {}
    for cell in cells:
        if cell.held:
            grid = grids[cell.name]
            held_points[cell.name] = held_point(held_circuit(setup, header, cell), header, corner, cell,
                                                grid.slews[0], grid.loads[0])
    held = runner.run(list(held_points.values()))

    results = []
    for cell in cells:
        own_arcs = [a for a in arcs if a.cell is cell]
        caps = {}
        for arc in own_arcs:
            rises, falls = [], []
            for k in range(len(arc.sides)):
                run = arc.runs[(k, arc.slews[0], arc.loads[0])]
                if arc.kind == "rising_edge":
                    # both runs open the latch; the closing edges' charges are their own figures
                    rises += [run["first"]["charge"] / corner.vdd, run["second"]["charge"] / corner.vdd]
                    falls += [-run[w]["close_charge"] / corner.vdd for w in ("first", "second")]
                    continue
                rises.append(run["first"]["charge"] / corner.vdd)
                falls.append(-run["second"]["charge"] / corner.vdd)
            caps[arc.pin] = (max(rises), max(falls))
        if cell.name in held_points:
            charges = held[held_points[cell.name].key]
            for pin, level in cell.held:
                first, second = charges[f"i(v{node(pin)})"]
                # the first window moves the pin to its held level: up for a pin held high
                up, down = (first, second) if level else (second, first)
                caps[pin] = (up / corner.vdd, -down / corner.vdd)
        if cell.latch:
            states = latch_leakage(runner, setup, cell)
        else:
            states = [(state, leak[leak_points[(cell.name, k)].key]["power"])
                      for k, state in enumerate(cell.leakage_states())]
        grid = grids[cell.name]
        results.append(CellResult(cell, own_arcs, caps, states, grid.max_capacitance,
                                  "own" if cell.name in own else "kit", found.get(cell.name), quiet[cell.name]))
    faults = []
    for r in results:
        for arc in r.arcs:
            for edge in ("rise", "fall"):
                faults += returned_charge_faults(f"{r.cell.short} {arc.pin} {edge}_power",
                                                 [w for row in arc.energy_windows(edge) for w in row])
        for group in r.pin_power:
            for edge, windows in group.edges.items():
                faults += returned_charge_faults(f"{r.cell.short} pin {group.pin} {edge}_power", windows)
    if faults:
        raise CharacteriseError("; ".join(faults))
    return results
