# =============================================================================
# liberty/mapping.py : mapped design, its OpenSTA path and ngspice path
# =============================================================================
from __future__ import annotations

import itertools
import json
import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path
from string import Template

from liberty.parser import parse_liberty

from asqcrit.deck import Circuit, Point, fmt, template
from asqcrit.kit import RAILS, KitError, Setup
from asqcrit.liberty.cells import CellError, evaluate, when
from asqcrit.liberty.characterise import GMIN, LEAD, MIN_STEP, _pwl, edge_params
from asqcrit.liberty.header import Header
from asqcrit.liberty.measure import slowest

ROOT       = Path(__file__).resolve().parents[2]
MAP_SCRIPT = ROOT / "synth" / "map.ys"
STA_SCRIPT = ROOT / "sta" / "mapped_path.tcl"
DESIGN     = ROOT / "tests" / "cases" / "asqcrit_path.v"
TOP        = "asqcrit_path"

# input slew and output load of the timed path, both off the index grids
SLEW_NS    = 0.15
LOAD_PF    = 0.02
SETTLE     = 2e-9      # settling time after each input edge
EDGES      = ("rise", "fall")
MAX_SIDE_INPUTS = 12   # other inputs whose states are tried one by one


class MappingError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Cells of a written library
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class LibraryCell:
    name:     str
    dont_use: bool
    inputs:   tuple[str, ...]
    outputs:  tuple[tuple[str, str], ...]     # (pin, function)


def _text(value) -> str:
    return str(value).strip().strip('"') if value is not None else ""


def library_cells(path: Path) -> dict[str, LibraryCell]:
    """Name, dont_use, input pins and output functions of every cell."""
    path = Path(path)
    if not path.is_file():
        raise MappingError(f"library {path} is missing")
    try:
        library = parse_liberty(path.read_text())
    except Exception as exc:           # the parser raises its own error kinds
        first = str(exc).splitlines()[0] if str(exc) else type(exc).__name__
        raise MappingError(f"library {path} could not be parsed: {first}") from None
    cells = {}
    for group in library.get_groups("cell"):
        name = _text(group.args[0])
        inputs, outputs = [], []
        for pin in group.get_groups("pin"):
            pin_name, direction = _text(pin.args[0]), _text(pin["direction"])
            if direction == "input":
                inputs.append(pin_name)
            elif direction == "output":
                outputs.append((pin_name, _text(pin["function"])))
        cells[name] = LibraryCell(name, _text(group["dont_use"]).lower() == "true", tuple(inputs), tuple(outputs))
    if not cells:
        raise MappingError(f"library {path} holds no cell")
    return cells


# -----------------------------------------------------------------------------
# Mapped netlist
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: tuple[tuple[str, str], ...]     # (pin, net)

    def net(self, pin: str) -> str:
        return dict(self.pins)[pin]


@dataclass(frozen=True)
class Mapped:
    top:       str
    inputs:    tuple[str, ...]
    outputs:   tuple[str, ...]
    instances: tuple[Instance, ...]
    depth:     int
    verilog:   Path | None = None

    def cell_names(self) -> list[str]:
        return sorted({i.cell for i in self.instances})

    def instance(self, name: str) -> Instance:
        for inst in self.instances:
            if inst.name == name:
                return inst
        raise MappingError(f"the mapped netlist has no instance {name}")


CONSTANTS = {"0": "0", "1": "1"}


def _net_names(module: dict) -> dict:
    """A name for every bit: the port's, else a visible net's, else n<bit>."""
    names: dict = {}
    for port, info in module.get("ports", {}).items():
        bits = info["bits"]
        for k, bit in enumerate(bits):
            names.setdefault(bit, port if len(bits) == 1 else f"{port}[{k}]")
    for net, info in sorted(module.get("netnames", {}).items(), key=lambda item: item[1].get("hide_name", 0)):
        bits = info["bits"]
        for k, bit in enumerate(bits):
            if not info.get("hide_name", 0):
                names.setdefault(bit, net if len(bits) == 1 else f"{net}[{k}]")
            else:
                names.setdefault(bit, f"n{bit}")
    return names


def _natural(name: str) -> list:
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def read_mapped(path: Path, top: str, cells: dict[str, LibraryCell], verilog: Path | None = None) -> Mapped:
    """The mapped netlist from Yosys's JSON: every cell a cell of the library,
    none dont_use, and the depth of its longest input-to-output path."""
    try:
        module = json.loads(Path(path).read_text())["modules"][top]
    except (OSError, ValueError, KeyError) as exc:
        raise MappingError(f"mapped netlist {path} holds no module {top}: {exc}") from None
    names = _net_names(module)

    def net(bit) -> str:
        if isinstance(bit, str):
            if bit not in CONSTANTS:
                raise MappingError(f"{top}: a pin is tied to {bit!r}")
            return CONSTANTS[bit]
        return names.get(bit, f"n{bit}")

    inputs, outputs = [], []
    for port, info in module["ports"].items():
        if len(info["bits"]) != 1:
            raise MappingError(f"{top}: port {port} is a bus; the path bench takes single-bit ports")
        if info["direction"] not in ("input", "output"):
            raise MappingError(f"{top}: port {port} is {info['direction']}")
        (inputs if info["direction"] == "input" else outputs).append(port)

    unmapped = sorted({c["type"] for c in module["cells"].values() if c["type"] not in cells})
    if unmapped:
        raise MappingError(f"{top}: cells left unmapped or not in the library: {', '.join(unmapped)}")
    banned = sorted({c["type"] for c in module["cells"].values() if cells[c["type"]].dont_use})
    if banned:
        raise MappingError(f"{top}: dont_use cells were mapped: {', '.join(banned)}")

    instances = []
    for name, info in sorted(module["cells"].items(), key=lambda item: _natural(item[0])):
        pins = []
        for pin, bits in sorted(info["connections"].items()):
            if len(bits) != 1:
                raise MappingError(f"{top}: pin {name}/{pin} holds {len(bits)} bits")
            pins.append((pin, net(bits[0])))
        instances.append(Instance(name.lstrip("\\"), info["type"], tuple(pins)))
    mapped = Mapped(top, tuple(inputs), tuple(outputs), tuple(instances), 0, verilog)
    return Mapped(top, mapped.inputs, mapped.outputs, mapped.instances, depth(mapped, cells), verilog)


def _driver(mapped: Mapped, cells: dict[str, LibraryCell]) -> dict[str, Instance]:
    drivers: dict[str, Instance] = {}
    for inst in mapped.instances:
        for pin, _ in cells[inst.cell].outputs:
            net = inst.net(pin)
            if net in drivers or net in mapped.inputs or net in CONSTANTS:
                raise MappingError(f"{mapped.top}: net {net} has more than one driver")
            drivers[net] = inst
    return drivers


def depth(mapped: Mapped, cells: dict[str, LibraryCell]) -> int:
    """Cells on the longest path from an input to an output."""
    drivers = _driver(mapped, cells)
    found: dict[str, int] = {}
    open_nets: set[str] = set()

    def level(net: str) -> int:
        if net in mapped.inputs or net in CONSTANTS:
            return 0
        if net in found:
            return found[net]
        if net not in drivers:
            raise MappingError(f"{mapped.top}: net {net} has no driver")
        if net in open_nets:
            raise MappingError(f"{mapped.top}: the netlist loops through net {net}")
        open_nets.add(net)
        inst = drivers[net]
        found[net] = 1 + max((level(inst.net(p)) for p in cells[inst.cell].inputs), default=0)
        open_nets.discard(net)
        return found[net]

    return max((level(out) for out in mapped.outputs), default=0)


def levels(mapped: Mapped, cells: dict[str, LibraryCell], inputs: dict[str, int]) -> dict[str, int]:
    """Logic level of every net for the given input levels."""
    drivers = _driver(mapped, cells)
    values = {"0": 0, "1": 1, **inputs}

    def value(net: str) -> int:
        if net not in values:
            if net not in drivers:
                raise MappingError(f"{mapped.top}: net {net} has no driver and no level")
            inst = drivers[net]
            pin = next(p for p, _ in cells[inst.cell].outputs if inst.net(p) == net)
            function = dict(cells[inst.cell].outputs)[pin]
            try:
                values[net] = evaluate(function, {p: value(inst.net(p)) for p in cells[inst.cell].inputs})
            except CellError as exc:
                raise MappingError(f"{inst.cell}: {exc}") from None
        return values[net]

    for net in list(drivers) + list(mapped.outputs):
        value(net)
    return values


def sensitizing(mapped: Mapped, cells: dict[str, LibraryCell], start: str, path: list[str]) -> list[dict[str, int]]:
    """Levels of the other inputs under which a change at start moves the
    output of every instance on the path."""
    others = [p for p in mapped.inputs if p != start]
    if len(others) > MAX_SIDE_INPUTS:
        raise MappingError(f"{mapped.top} has {len(others)} other inputs; their states are tried only up to "
                           f"{MAX_SIDE_INPUTS}")
    outs = []
    for name in path:
        inst = mapped.instance(name)
        outs += [inst.net(p) for p, _ in cells[inst.cell].outputs]
    sides = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        low = levels(mapped, cells, {**side, start: 0})
        high = levels(mapped, cells, {**side, start: 1})
        if all(low[n] != high[n] for n in outs):
            sides.append(side)
    return sides


# -----------------------------------------------------------------------------
# Yosys
# -----------------------------------------------------------------------------
_WARNINGS = re.compile(r"^Warnings: (\d+) unique messages?, (\d+) total", re.MULTILINE)


def yosys_verdict(code: int, log: str) -> None:
    """Fails on Yosys's exit status (ABC's among it), on a log that does not
    reach the script's end and on any warning by Yosys's own count. ABC's
    lines that begin "ABC: Warning" are no Yosys warning."""
    if code != 0:
        errors = [line.strip() for line in log.splitlines() if "ERROR:" in line]
        raise MappingError(f"yosys exited with status {code}: {errors[-1] if errors else 'no ERROR line'}")
    if "End of script." not in log:
        raise MappingError("the Yosys log does not reach the end of the script")
    count = _WARNINGS.findall(log)
    if count:
        lines = [line for line in log.splitlines() if line.startswith("Warning:")]
        raise MappingError(f"Yosys gave {count[-1][1]} warnings: {'; '.join(lines[:3])}")


def map_design(liberty: Path, folder: Path, design: Path = DESIGN, top: str = TOP) -> Mapped:
    """Maps the design to the library with synth/map.ys; writes the filled
    script, the log and the mapped netlist (Verilog and JSON) into folder."""
    liberty, design, folder = Path(liberty).resolve(), Path(design).resolve(), Path(folder)
    for path, what in ((liberty, "library"), (design, "design"), (MAP_SCRIPT, "mapping script")):
        if not path.is_file():
            raise MappingError(f"{what} {path} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    verilog, netlist, log = folder / f"{top}.mapped.v", folder / f"{top}.mapped.json", folder / "yosys.log"
    for stale in (verilog, netlist, log):
        stale.unlink(missing_ok=True)
    try:
        script = Template(MAP_SCRIPT.read_text()).substitute(
            liberty=liberty, design=design, top=top, netlist=verilog.resolve(), json=netlist.resolve())
    except (KeyError, ValueError) as exc:
        raise MappingError(f"{MAP_SCRIPT} is not a template of library, design, top and outputs: {exc}") from None
    (folder / "map.ys").write_text(script)
    try:
        done = subprocess.run(["yosys", "-q", "-l", str(log.resolve()), "-s", "map.ys"], cwd=folder,
                              capture_output=True, text=True, check=False, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise MappingError("yosys is not on PATH") from None
    text = log.read_text(errors="replace") if log.is_file() else ""
    yosys_verdict(done.returncode, text + done.stderr)
    return read_mapped(netlist, top, library_cells(liberty), verilog)


# -----------------------------------------------------------------------------
# OpenSTA
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class StaPath:
    edge:  str               # worst, rise or fall: the edge at the start
    start: str
    end:   str
    delay: float             # s
    cells: tuple[str, ...]


_STA_LINE = re.compile(r"^asqcrit-sta (\S+) (.*)$")


def parse_sta(text: str) -> dict[str, StaPath]:
    """The worst path and the worst path from each edge of its start, from the
    lines that sta/mapped_path.tcl prints."""
    paths: dict[str, StaPath] = {}
    for line in text.splitlines():
        match = _STA_LINE.match(line)
        if not match:
            continue
        kind, rest = match.groups()
        if kind == "error:":
            raise MappingError(f"OpenSTA: {rest}")
        words = rest.split()
        if kind not in ("worst", *EDGES) or len(words) < 4 or kind in paths:
            raise MappingError(f"unparsed OpenSTA line: {line!r}")
        try:
            delay, count = float(words[2]) * 1e-9, int(words[3])
        except ValueError:
            raise MappingError(f"unparsed OpenSTA line: {line!r}") from None
        cells = tuple(words[4:])
        if count != len(cells) or not (math.isfinite(delay) and delay > 0):
            raise MappingError(f"OpenSTA line is not a path of {count} cells with a delay: {line!r}")
        paths[kind] = StaPath(kind, words[0], words[1], delay, cells)
    missing = [k for k in ("worst", *EDGES) if k not in paths]
    if missing:
        raise MappingError(f"OpenSTA printed no {' or '.join(missing)} path")
    starts = {p.start for p in paths.values()}
    if len(starts) != 1:
        raise MappingError(f"OpenSTA's paths start at {sorted(starts)}, not at one input")
    return paths


def run_sta(liberty: Path, mapped: Mapped, folder: Path, slew_ns: float = SLEW_NS,
            load_pf: float = LOAD_PF) -> dict[str, StaPath]:
    """Runs sta/mapped_path.tcl on the mapped netlist; its log is written into folder."""
    if mapped.verilog is None or not Path(mapped.verilog).is_file():
        raise MappingError("the mapped netlist has no Verilog file")
    if not STA_SCRIPT.is_file():
        raise MappingError(f"OpenSTA script {STA_SCRIPT} is missing")
    env = dict(os.environ, ASQCRIT_LIBERTY=str(Path(liberty).resolve()),
               ASQCRIT_NETLIST=str(Path(mapped.verilog).resolve()), ASQCRIT_TOP=mapped.top,
               ASQCRIT_SLEW=fmt(slew_ns), ASQCRIT_LOAD=fmt(load_pf), ASQCRIT_DEPTH=str(mapped.depth))
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], cwd=folder,
                              env=env, capture_output=True, text=True, check=False, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise MappingError("sta is not on PATH") from None
    (Path(folder) / "sta.log").write_text(done.stdout + done.stderr)
    paths = parse_sta(done.stdout)
    if done.returncode != 0:
        raise MappingError(f"sta exited with status {done.returncode}: {done.stderr.strip()[-300:]}")
    return paths


# -----------------------------------------------------------------------------
# Transistor-level path
# -----------------------------------------------------------------------------
def _node(net: str) -> str:
    if net == "0":
        return "0"
    if net == "1":
        return "vdd"
    return "n_" + re.sub(r"[^a-z0-9_]", "_", net.lower())


def cell_lines(setup: Setup, mapped: Mapped) -> str:
    """One subcircuit call for each mapped instance, its supply ports on the rails."""
    missing = []
    for name in mapped.cell_names():
        try:
            setup.subckt(name)
        except KitError:
            missing.append(name)
    if missing:
        raise MappingError(f"the mapped netlist names {', '.join(missing)}, which the kit's cell netlist "
                           f"does not hold")
    nodes = {}
    for net in {n for i in mapped.instances for _, n in i.pins} | set(mapped.inputs) | set(mapped.outputs):
        node = _node(net)
        if node in nodes and nodes[node] != net:
            raise MappingError(f"nets {nodes[node]} and {net} both become node {node}")
        nodes[node] = net
    lines = []
    for inst in mapped.instances:
        sub = setup.subckt(inst.cell)
        pins = dict(inst.pins)
        unknown = sorted(set(pins) - set(sub.ports))
        if unknown:
            raise MappingError(f"{inst.name}: {inst.cell} has no port {', '.join(unknown)}")
        ports = []
        for port in sub.ports:
            if port in pins:
                ports.append(_node(pins[port]))
            elif port in RAILS:
                ports.append("vdd" if RAILS[port] == "vdd" else "0")
            else:
                raise MappingError(f"{inst.name}: port {port} of {inst.cell} is neither connected nor a supply")
        lines.append(f"X{re.sub(r'[^A-Za-z0-9_]', '_', inst.name)} {' '.join(ports)} {inst.cell}")
    return "\n".join(lines)


def path_circuit(setup: Setup, header: Header, mapped: Mapped, start: str, end: str) -> Circuit:
    """start rises at t1 and falls at t2 along the driver waveform; the other
    inputs stand at their parameters lv_<input>."""
    vdd = setup.corner.vdd
    params = {"cload": 1e-15, "t1": LEAD, "t2": 1e-9}
    params.update({f"w{k}": 1e-12 * (k + 1) for k in range(len(header.voltages))})
    inputs = [_pwl(_node(start), vdd, header.voltages, True)]
    for name in mapped.inputs:
        if name != start:
            params[f"lv_{_node(name)}"] = 0.0
            inputs.append(f"V{_node(name)} {_node(name)} 0 {{lv_{_node(name)}}}")
    netlist = setup.netlist(mapped.cell_names())
    text = template("mapped_path.spice").substitute(
        title=f"{mapped.top} from {start} to {end}", header=setup.header.rstrip(), netlist=netlist.rstrip(),
        params=" ".join(f"{k}={fmt(v)}" for k, v in params.items()), gmin=fmt(GMIN), vdd=fmt(vdd),
        inputs="\n".join(inputs), out=_node(end), cells=cell_lines(setup, mapped))
    return Circuit.build(text, params)


def path_point(circuit: Circuit, header: Header, vdd: float, start: str, end: str,
               side: dict[str, int], slew: float, load: float) -> Point:
    """One run of both edges at start; slew in the library's time unit, load in F."""
    edge = edge_params(header, slew)
    ramp = max(edge.values())
    t2 = LEAD + ramp + SETTLE
    stop = t2 + ramp + SETTLE
    values = {"cload": load, "t1": LEAD, "t2": t2, **edge}
    values.update({f"lv_{_node(p)}": level * vdd for p, level in side.items()})
    pin, out = f"v({_node(start)})", f"v({_node(end)})"
    current = f"i(v{_node(start)})"
    return Point.make(circuit, values, f"tran {fmt(MIN_STEP)} {fmt(stop)} 0 {fmt(MIN_STEP)}", stop,
                      (pin, out, current, "i(vvdd)"), "liberty_arc", vdd=vdd, cload=load, t1=LEAD, t2=t2,
                      pin=pin, out=out, pin_current=current, supplies=(("i(vvdd)", vdd),),
                      thresholds=tuple((n, v / 100) for n, v in header.thresholds), derate=header.slew_derate)


def window_delays(figures: dict) -> dict[str, float]:
    """Delay of each input edge from a run's two windows: the input rises in
    the first and falls in the second."""
    delays = {}
    for window, edge in (("first", "rise"), ("second", "fall")):
        found = figures[window]
        if found["input"] != edge:
            raise MappingError(f"the input does not {edge} in the {window} window")
        delays[edge] = found["delay"]
    return delays


def path_error(sta: dict[str, float], spice: dict[str, float]) -> tuple[str, float]:
    """Input edge of the greater error of OpenSTA's delay against ngspice's,
    and that error in percent."""
    errors = {}
    for edge in EDGES:
        if edge not in sta or edge not in spice:
            raise MappingError(f"no {edge} delay to compare")
        a, b = sta[edge], spice[edge]
        if not all(isinstance(v, (int, float)) and math.isfinite(v) and v > 0 for v in (a, b)):
            raise MappingError(f"the {edge} delays {a!r} and {b!r} are not both positive numbers")
        errors[edge] = abs(a - b) / b * 100
    edge = max(EDGES, key=lambda e: errors[e])
    return edge, errors[edge]


@dataclass(frozen=True)
class PathResult:
    mapped: Mapped
    sta:    dict           # edge or worst: StaPath
    spice:  dict           # edge: delay in s
    sides:  dict           # edge: side state of the slowest run, as a when string
    runs:   int
    edge:   str            # edge of the greater error
    error:  float          # %


def time_path(runner, setup: Setup, header: Header, liberty: Path, folder: Path) -> PathResult:
    """Maps the design, times its worst path in OpenSTA and runs the same path
    in ngspice for both edges at its start, from every side state that
    sensitizes it, keeping the slowest."""
    mapped = map_design(liberty, folder)
    paths = run_sta(liberty, mapped, folder)
    cells = library_cells(liberty)
    start = paths["worst"].start
    circuits, points = {}, {}
    for edge in EDGES:
        path = paths[edge]
        sides = sensitizing(mapped, cells, start, list(path.cells))
        if not sides:
            raise MappingError(f"no level of the other inputs moves every cell of the {edge} path from {start}")
        if path.end not in circuits:
            circuits[path.end] = path_circuit(setup, header, mapped, start, path.end)
        for side in sides:
            point = path_point(circuits[path.end], header, setup.corner.vdd, start, path.end, side,
                               SLEW_NS * 1e-9 / header.seconds(), LOAD_PF * 1e-12)
            points.setdefault(edge, []).append((side, point))
    figures = runner.run([p for runs in points.values() for _, p in runs])
    spice, chosen = {}, {}
    for edge, runs in points.items():
        delays = {when(side): window_delays(figures[p.key])[edge] for side, p in runs}
        chosen[edge], spice[edge] = slowest(delays)
    edge, error = path_error({e: paths[e].delay for e in EDGES}, spice)
    runs = len({p.key for r in points.values() for _, p in r})
    return PathResult(mapped, paths, spice, chosen, runs, edge, error)
