# =============================================================================
# kit.py : process kit, corners and cell netlists
# =============================================================================
from __future__ import annotations

import math
import os
from dataclasses import dataclass, field
from pathlib import Path


class KitError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float


CORNERS = {c.name: c for c in (
    Corner("tt_025C_1v80", "tt", 1.80,  25.0),
    Corner("tt_n40C_1v80", "tt", 1.80, -40.0),
    Corner("tt_125C_1v80", "tt", 1.80, 125.0),
    Corner("ss_100C_1v60", "ss", 1.60, 100.0),
    Corner("ff_n40C_1v95", "ff", 1.95, -40.0),
)}


def corner(name: str) -> Corner:
    try:
        return CORNERS[name]
    except KeyError:
        raise KitError(f"unknown corner {name!r}; known: {', '.join(CORNERS)}") from None


# -----------------------------------------------------------------------------
# Studied cells
# -----------------------------------------------------------------------------
# Supply ports and the rail each one is tied to.
RAILS = {"VPWR": "vdd", "KAPWR": "vdd", "VPB": "vdd", "VGND": "gnd", "VNB": "gnd"}


@dataclass(frozen=True)
class CellSpec:
    name:     str
    inputs:   tuple[str, ...]
    output:   str
    function: str
    states:   tuple[tuple[int, ...], ...] = ()
    storage:  str = ""

    # A cell with storage lists its states as the input levels followed by the
    # stored output, which the deck sets on the inverted storage node by .nodeset.

    @property
    def short(self) -> str:
        return self.name.removeprefix("sky130_fd_sc_hd__lpflow_")

    def all_states(self) -> tuple[tuple[int, ...], ...]:
        if self.states:
            return self.states
        n = len(self.inputs)
        return tuple(tuple((k >> (n - 1 - i)) & 1 for i in range(n)) for k in range(2 ** n))

    def state_name(self, state: tuple[int, ...]) -> str:
        parts = [f"{pin}{level}" for pin, level in zip(self.inputs, state)]
        if self.storage:
            parts.append(f"{self.output}{state[len(self.inputs)]}")
        return "_".join(parts)

    def stored(self, state: tuple[int, ...]) -> int | None:
        return state[len(self.inputs)] if self.storage else None


# hold states of the latch: D, SLEEP_B = 0, stored Q
HOLD = ((0, 0, 0), (0, 0, 1), (1, 0, 0), (1, 0, 1))

CELLS = {c.name: c for c in (
    CellSpec("sky130_fd_sc_hd__lpflow_inputiso1p_1",    ("A", "SLEEP"),   "X", "A | SLEEP"),
    CellSpec("sky130_fd_sc_hd__lpflow_inputiso0n_1",    ("A", "SLEEP_B"), "X", "A & SLEEP_B"),
    CellSpec("sky130_fd_sc_hd__lpflow_isobufsrc_1",     ("A", "SLEEP"),   "X", "A & !SLEEP"),
    CellSpec("sky130_fd_sc_hd__lpflow_isobufsrc_4",     ("A", "SLEEP"),   "X", "A & !SLEEP"),
    CellSpec("sky130_fd_sc_hd__lpflow_clkinvkapwr_8",   ("A",),           "Y", "!A"),
    CellSpec("sky130_fd_sc_hd__lpflow_inputisolatch_1", ("D", "SLEEP_B"), "Q", "latch", HOLD, "a_476_47#"),
)}


def cell_spec(name: str) -> CellSpec:
    for spec in CELLS.values():
        if name in (spec.name, spec.short):
            return spec
    raise KitError(f"unknown cell {name!r}; studied cells: {', '.join(CELLS)}")


# -----------------------------------------------------------------------------
# Cell netlists
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Device:
    name:   str
    drain:  str
    gate:   str
    source: str
    body:   str
    model:  str

    @property
    def kind(self) -> str:
        if "nfet" in self.model:
            return "n"
        if "pfet" in self.model:
            return "p"
        return ""


@dataclass(frozen=True)
class Subckt:
    name:    str
    ports:   tuple[str, ...]
    devices: tuple[Device, ...]
    text:    str
    capacitors: int = 0                    # coupling capacitors of an extraction

    def diffusion_nodes(self, kind: str) -> list[str]:
        nodes: list[str] = []
        for dev in self.devices:
            if dev.kind != kind:
                continue
            for node in (dev.drain, dev.source):
                if node not in RAILS and node not in nodes:
                    nodes.append(node)
        return nodes

    def body_of(self, kind: str) -> str:
        bodies = {dev.body for dev in self.devices if dev.kind == kind}
        if len(bodies) != 1:
            raise KitError(f"{self.name}: expected one {kind}-device body net, found {sorted(bodies)}")
        return bodies.pop()


def _logical_lines(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _farads(word: str) -> float | None:
    """A coupling capacitor's value as Magic writes it (plain or exponent form)."""
    try:
        value = float(word)
    except ValueError:
        return None
    return value if math.isfinite(value) and value >= 0 else None


def parse_subckt(text: str, name: str, origin: str) -> Subckt:
    body: list[str] = []
    ports: tuple[str, ...] | None = None
    for line in _logical_lines(text):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if ports is None:
            if head == ".subckt" and len(words) > 1 and words[1] == name:
                ports = tuple(w for w in words[2:] if "=" not in w)
                body.append(line)
            continue
        body.append(line)
        if head == ".ends":
            break
    else:
        if ports is None:
            raise KitError(f"cell {name} is not in {origin}")
        raise KitError(f"cell {name} in {origin} has no .ends")

    devices, capacitors = [], 0
    for line in body[1:-1]:
        words = line.split()
        if not words or words[0][0] in "*$":
            continue
        if words[0][0].upper() == "C" and len(words) == 4 and _farads(words[3]) is not None:
            capacitors += 1
            continue
        if words[0][0].upper() != "X" or len(words) < 6:
            raise KitError(f"{origin}: unparsed line in {name}: {line!r}")
        devices.append(Device(words[0], words[1], words[2], words[3], words[4], words[5]))
    if not devices:
        raise KitError(f"cell {name} in {origin} holds no devices")
    return Subckt(name, ports, tuple(devices), "\n".join(body) + "\n", capacitors)


# -----------------------------------------------------------------------------
# Model sections
# -----------------------------------------------------------------------------
KIT_NAME = "sky130A"

# Model sets of the kit, each a file of .lib sections by process
MODEL_SETS = {
    "combined": "libs.tech/combined/sky130.lib.spice",
    "ngspice":  "libs.tech/ngspice/sky130.lib.spice",
}


def _model_section(lib: Path, process: str) -> list[str]:
    """The .param and .include lines of one section, paths made absolute."""
    lines: list[str] = []
    inside = found = False
    for line in lib.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".lib" and words[1] == process:
            inside = found = True
            continue
        if inside and len(words) >= 2 and words[0].lower() == ".endl" and words[1] == process:
            break
        if not inside or not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".param":
            lines.append(line.strip())
        elif head == ".include":
            path = words[1].strip("'\"")
            lines.append(f".include {(lib.parent / path).resolve()}")
        else:
            raise KitError(f"{lib}: unexpected line in section {process}: {line!r}")
    else:
        if not found:
            raise KitError(f"{lib} has no section {process!r}")
        raise KitError(f"{lib}: section {process} is not closed")
    return lines


# -----------------------------------------------------------------------------
# Set-up of a deck: models, temperature and cell netlist
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Setup:
    corner:       Corner
    header:       str
    netlist_file: Path | None
    cell_texts:   dict = field(default_factory=dict, compare=False, hash=False)
    mode:         str = "kit"
    models:       str = "combined"

    def subckt(self, name: str) -> Subckt:
        if name not in self.cell_texts:
            raise KitError(f"cell {name} is not loaded")
        return self.cell_texts[name]

    def netlist(self, names: list[str]) -> str:
        """Cell netlist lines for a deck: extracted text, or the signoff include."""
        if self.mode == "signoff":
            return f".include {self.netlist_file}\n"
        return "".join(self.subckt(n).text for n in names)


def kit_setup(corner_name: str, cells: list[str], pdk_root: str | None = None,
              pdk: str | None = None, models: str = "combined") -> Setup:
    """Set-up from the kit's netlists and one of its model sets. Both sets'
    sections hold only .param and .include lines, so one reader serves both."""
    if models not in MODEL_SETS:
        raise KitError(f"unknown model set {models!r}; known: {', '.join(MODEL_SETS)}")
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    kit = pdk if pdk is not None else os.environ.get("PDK", KIT_NAME)
    if kit != KIT_NAME:
        raise KitError(f"kit {kit!r} is not supported; asqcrit reads {KIT_NAME} only")
    base = Path(root) / kit
    lib = base / MODEL_SETS[models]
    netlist = base / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    for path in (lib, netlist):
        if not path.is_file():
            raise KitError(f"{path} is missing; PDK_ROOT={root} does not hold {kit}")
    c = corner(corner_name)
    header = "\n".join(_model_section(lib, c.process) + [f".temp {c.temp:g}"]) + "\n"
    text = netlist.read_text()
    parsed = {name: parse_subckt(text, name, str(netlist)) for name in cells}
    return Setup(c, header, None, parsed, "kit", models)


def extracted_setup(corner_name: str, cells: list[str], folder: Path | str, pdk_root: str | None = None,
                    pdk: str | None = None) -> Setup:
    """Set-up whose cell netlists are the files CELL.spice that `signoff extract`
    wrote into folder; each must hold its cell with exactly the kit's ports."""
    kit = kit_setup(corner_name, cells, pdk_root, pdk)
    parsed = {}
    for name in cells:
        path = Path(folder) / f"{name}.spice"
        if not path.is_file():
            raise KitError(f"{path} is missing: {name} has no extracted netlist in {folder} "
                           f"(signoff extract writes it)")
        sub = parse_subckt(path.read_text(), name, str(path))
        ports = kit.subckt(name).ports
        if len(set(sub.ports)) != len(sub.ports) or set(sub.ports) != set(ports):
            raise KitError(f"{path}: subcircuit {name} has the ports {' '.join(sub.ports)}, "
                           f"where the kit's netlist has {' '.join(ports)}")
        parsed[name] = sub
    return Setup(kit.corner, kit.header, None, parsed, "extracted")


def signoff_setup(cells: list[str], environ: dict | None = None) -> Setup:
    """Set-up from signoff's header and netlist for a command bench."""
    env = os.environ if environ is None else environ
    try:
        header = Path(env["SIGNOFF_HEADER"])
        netlist = Path(env["SIGNOFF_NETLIST"])
        name = env["SIGNOFF_CORNER"]
        c = Corner(name, env["SIGNOFF_PROCESS"], float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"]))
    except KeyError as missing:
        raise KitError(f"signoff variable {missing} is not set") from None
    except ValueError as bad:
        raise KitError(f"signoff corner variables are garbled: {bad}") from None
    if not (math.isfinite(c.vdd) and c.vdd > 0 and math.isfinite(c.temp)):
        raise KitError(f"signoff corner variables are garbled: VDD {c.vdd}, temperature {c.temp}")
    for path in (header, netlist):
        if not path.is_file():
            raise KitError(f"{path} is missing")
    text = netlist.read_text()
    parsed = {n: parse_subckt(text, n, str(netlist)) for n in cells}
    return Setup(c, f".include {header}\n", netlist, parsed, "signoff")


def setup_from_env(corner_name: str, cells: list[str], extracted: Path | str | None = None) -> Setup:
    """signoff's set-up inside signoff; outside, the kit's netlists, or the
    extracted ones in the folder extracted."""
    if "SIGNOFF_HEADER" in os.environ:
        return signoff_setup(cells)
    if extracted is not None:
        return extracted_setup(corner_name, cells, extracted)
    return kit_setup(corner_name, cells)
