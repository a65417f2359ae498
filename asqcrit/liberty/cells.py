# =============================================================================
# cells.py : the cells of the written Liberty, their pins, power pins and logic
# =============================================================================
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from asqcrit.kit import KitError

CELLS_DIR = Path(__file__).resolve().parents[2] / "cells"

# pg_type of each supply port, as the kit's Liberty gives it
PG_TYPES = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell",
            "KAPWR": "backup_power"}
# bias pin of each primary rail
BIAS_PINS = {"VPWR": "VPB", "VGND": "VNB"}
# rail of each supply port: the corner's supply or ground
RAILS = {"VPWR": "vdd", "KAPWR": "vdd", "VPB": "vdd", "VGND": "gnd", "VNB": "gnd"}


class CellError(KitError):
    pass


@dataclass(frozen=True)
class LibCell:
    name:       str
    inputs:     tuple[str, ...]            # Liberty input pins, in port order
    output:     str
    function:   str                        # Liberty's syntax: ! & | and parentheses
    held:       tuple[tuple[str, int], ...] = ()   # inputs fixed by the cell's legal state
    netlist:    str = ""                   # own netlist file under cells/, or "" for the kit's
    power:      str = "VPWR"               # related_power_pin of the signal pins
    supplies:   tuple[str, ...] = ("VGND", "VNB", "VPB", "VPWR")
    isolation:  tuple[str, str] | None = None   # (data pin, enable pin)
    always_on:  bool = False
    dont_use:   bool = False
    open_ports: tuple[str, ...] = ()       # netlist ports that are no Liberty pin, left open
    latch:      tuple[str, str] | None = None   # (data_in, enable) of a latch that is open while enable is high

    @property
    def short(self) -> str:
        return self.name.removeprefix("sky130_fd_sc_hd__lpflow_")

    @property
    def switching(self) -> tuple[str, ...]:
        """Inputs that switch: all but the held ones."""
        fixed = dict(self.held)
        return tuple(p for p in self.inputs if p not in fixed)

    def value(self, levels: dict[str, int]) -> int:
        """The output's level; a latch's comes from data_in while it is open and
        from the stored level (levels[output]) while it is closed."""
        if self.latch:
            data, enable = self.latch
            return int(levels[data] if levels[enable] else levels[self.output])
        return evaluate(self.function, levels)

    def states(self) -> list[dict[str, int]]:
        """Every input state that the held pins allow."""
        if self.latch:
            raise CellError(f"{self.name} is a latch: its states hold the stored level (leakage_states)")
        fixed = dict(self.held)
        free = self.switching
        out = []
        for bits in itertools.product((0, 1), repeat=len(free)):
            levels = dict(zip(free, bits))
            levels.update(fixed)
            out.append({p: levels[p] for p in self.inputs})
        return out

    def leakage_states(self) -> list[dict[str, int]]:
        """The states of the leakage groups: every input state of a combinational
        cell, and for a latch every input state with the output's level, one while
        it is open and two while it is closed (storing 0 and 1)."""
        if not self.latch:
            return self.states()
        data, enable = self.latch
        out = []
        for bits in itertools.product((0, 1), repeat=2):
            levels = dict(zip((data, enable), bits))
            for stored in ((levels[data],) if levels[enable] else (0, 1)):
                out.append({p: levels[p] for p in self.inputs} | {self.output: stored})
        return out

    def side_states(self, pin: str) -> list[dict[str, int]]:
        """States of the other inputs under which pin moves the output. A latch's
        data pin moves it while the latch is open; its enable moves it on an edge,
        which is no side state (an edge arc of its own)."""
        if pin not in self.switching:
            raise CellError(f"{self.name}: {pin} is not a switching input")
        if self.latch:
            data, enable = self.latch
            if pin == enable:
                raise CellError(f"{self.name}: {pin} is the latch's enable, whose arc is an edge")
            return [{enable: 1}]
        sides = []
        for state in self.states():
            if state[pin] != 0:
                continue
            high = dict(state, **{pin: 1})
            if self.value(state) != self.value(high):
                sides.append({p: v for p, v in state.items() if p != pin})
        return sides

    def quiet_states(self, pin: str) -> list[dict[str, int]]:
        """States of the other inputs under which pin's edges move no output.
        A latch's data pin moves none while the latch holds; its enable's
        closing edge is the latch's own run, no side state."""
        if pin not in self.switching:
            raise CellError(f"{self.name}: {pin} is not a switching input")
        if self.latch:
            data, enable = self.latch
            if pin == enable:
                raise CellError(f"{self.name}: {pin} is the latch's enable, whose closing edge is a run of its own")
            return [{enable: 0}]
        moving = self.side_states(pin)
        quiet = []
        for state in self.states():
            side = {p: v for p, v in state.items() if p != pin}
            if state[pin] == 0 and side not in moving:
                quiet.append(side)
        return quiet

    def netlist_path(self) -> Path | None:
        return CELLS_DIR / self.netlist if self.netlist else None


# -----------------------------------------------------------------------------
# Logic of a Liberty function string
# -----------------------------------------------------------------------------
_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<op>[!&|()'])|(?P<bad>\S))")


def evaluate(function: str, levels: dict[str, int]) -> int:
    """Value of a Liberty function (! & | parentheses) for the given pin levels."""
    words = []
    for match in _TOKEN.finditer(function):
        if match.group("bad"):
            raise CellError(f"function {function!r}: unknown sign {match.group('bad')!r}")
        name, op = match.group("name"), match.group("op")
        if name:
            if name not in levels:
                raise CellError(f"function {function!r} names {name}, which has no level")
            words.append(str(bool(levels[name])))
        else:
            words.append({"!": " not ", "&": " and ", "|": " or ", "(": "(", ")": ")"}.get(op, op))
    if not words:
        raise CellError("empty function")
    try:
        return int(bool(eval("".join(words), {"__builtins__": {}}, {})))
    except SyntaxError:
        raise CellError(f"function {function!r} is not well formed") from None


def when(levels: dict[str, int]) -> str:
    """A Liberty when condition: the pins at 1 plain, the pins at 0 negated."""
    return "&".join(p if v else f"!{p}" for p, v in levels.items())


# -----------------------------------------------------------------------------
# The cells of the plain library
# -----------------------------------------------------------------------------
CELLS = {c.name: c for c in (
    LibCell("sky130_fd_sc_hd__lpflow_inputiso1p_1", ("A", "SLEEP"), "X", "(A|SLEEP)", isolation=("A", "SLEEP")),
    LibCell("sky130_fd_sc_hd__lpflow_inputiso0n_1", ("A", "SLEEP_B"), "X", "(A&SLEEP_B)", isolation=("A", "SLEEP_B")),
    LibCell("sky130_fd_sc_hd__lpflow_isobufsrc_1", ("A", "SLEEP"), "X", "(A&!SLEEP)", isolation=("A", "SLEEP")),
    LibCell("sky130_fd_sc_hd__lpflow_isobufsrc_4", ("A", "SLEEP"), "X", "(A&!SLEEP)", isolation=("A", "SLEEP")),
    LibCell("sky130_fd_sc_hd__lpflow_clkinvkapwr_8", ("A",), "Y", "(!A)", power="KAPWR",
            supplies=("KAPWR", "VGND", "VNB", "VPB", "VPWR"), always_on=True),
    LibCell("asqcrit_stage", ("A", "EN", "EN_B"), "Y", "(!A)", held=(("EN", 1), ("EN_B", 0)),
            netlist="asqcrit_stage.spice", dont_use=True, open_ports=("Q",)),
    LibCell("sky130_fd_sc_hd__lpflow_inputisolatch_1", ("D", "SLEEP_B"), "Q", "IQ", isolation=("D", "SLEEP_B"),
            latch=("D", "SLEEP_B")),
)}

PLAIN = tuple(CELLS)
# the cells with a layout in the kit, for the library from extracted netlists
EXTRACTED = tuple(name for name, cell in CELLS.items() if not cell.netlist)


def lib_cell(name: str) -> LibCell:
    for cell in CELLS.values():
        if name in (cell.name, cell.short):
            return cell
    raise CellError(f"unknown Liberty cell {name!r}; known: {', '.join(c.short for c in CELLS.values())}")
