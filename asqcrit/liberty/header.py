# =============================================================================
# header.py : units, thresholds, driver waveform and index grids of the shipped
#             Liberty, read at run time with liberty-parser
# =============================================================================
# Only header values and index grids are read here. No table value of the
# shipped file is read, copied or written.
from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty


class HeaderError(RuntimeError):
    pass


# Attributes of the library group that the written file repeats
UNITS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit")
THRESHOLDS = tuple(f"{kind}_threshold_pct_{edge}" for kind in ("input", "output") for edge in ("rise", "fall")) + \
    tuple(f"slew_{level}_threshold_pct_{edge}" for level in ("lower", "upper") for edge in ("rise", "fall"))

# Each unit in seconds, volts, amperes, watts, ohms and farads
_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


@dataclass(frozen=True)
class Header:
    source:        str                       # the shipped file that was read
    units:         tuple[tuple[str, str], ...]
    capacitive:    tuple[float, str]         # capacitive_load_unit
    thresholds:    tuple[tuple[str, float], ...]
    slew_derate:   float
    driver:        str                       # driver_waveform_name of the normalized waveform
    waveform:      tuple[tuple[float, tuple[float, ...]], ...]   # (slew, times at each voltage)
    voltages:      tuple[float, ...]         # normalized voltages of the waveform
    max_transition: float

    def unit(self, name: str) -> str:
        return dict(self.units)[name]

    def threshold(self, name: str) -> float:
        return dict(self.thresholds)[name] / 100.0

    def seconds(self) -> float:
        return unit_value(self.unit("time_unit"), "s")

    def farads(self) -> float:
        value, suffix = self.capacitive
        return value * unit_value(f"1{suffix}F", "F")

    def edge_times(self, slew: float) -> list[tuple[float, float]]:
        """The library's driver edge for an input transition of slew (in the
        library's time unit): (time, share of swing) pairs from the normalized
        waveform, interpolated linearly between its slews."""
        slews = [s for s, _ in self.waveform]
        if not slews[0] <= slew <= slews[-1]:
            raise HeaderError(f"slew {slew:g} lies outside the driver waveform's {slews[0]:g} to {slews[-1]:g}")
        k = max(i for i, s in enumerate(slews) if s <= slew)
        k = min(k, len(slews) - 2)
        (s0, t0), (s1, t1) = self.waveform[k], self.waveform[k + 1]
        f = (slew - s0) / (s1 - s0)
        return [(a + f * (b - a), v) for a, b, v in zip(t0, t1, self.voltages)]


def unit_value(text: str, base: str) -> float:
    """A Liberty unit such as "1ns" or "1kohm" in its base unit."""
    match = re.fullmatch(rf"\s*([0-9.eE+-]+)\s*([fpnumk]?){base}\s*", text.strip('"'), re.IGNORECASE)
    if not match:
        raise HeaderError(f"unit {text!r} is not a multiple of {base}")
    prefix = match.group(2)
    return float(match.group(1)) * _SCALE[prefix if prefix in _SCALE else prefix.lower()]


# -----------------------------------------------------------------------------
# Cutting groups out of a large file
# -----------------------------------------------------------------------------
def _group_end(text: str, start: int) -> int:
    depth = 0
    for k in range(text.index("{", start), len(text)):
        if text[k] == "{":
            depth += 1
        elif text[k] == "}":
            depth -= 1
            if depth == 0:
                return k + 1
    raise HeaderError("a group is not closed")


def _cell_at(text: str, name: str, where: str) -> int:
    match = re.search(rf'\bcell\s*\(\s*"?{re.escape(name)}"?\s*\)', text)
    if not match:
        raise HeaderError(f"cell {name} is not in {where}")
    return match.start()


def _parse(text: str, what: str):
    try:
        return parse_liberty(text)
    except Exception as exc:           # the parser raises its own error kinds
        raise HeaderError(f"{what} could not be parsed: {str(exc).splitlines()[0] if str(exc) else type(exc).__name__}") from None


def unquote(value) -> str:
    return str(value).strip().strip('"')


def _number(group, name: str, what: str) -> float:
    value = group[name]
    if value is None:
        raise HeaderError(f"{what} has no {name}")
    try:
        number = float(unquote(value))
    except (TypeError, ValueError):
        raise HeaderError(f"{what}: {name} is {value!r}, not a number") from None
    if not math.isfinite(number):
        raise HeaderError(f"{what}: {name} is not finite")
    return number


def numbers(value, what: str) -> tuple[float, ...]:
    if value is None:
        raise HeaderError(f"{what} is missing")
    items = value if isinstance(value, list) else [value]
    text = ",".join(unquote(v) for v in items)
    try:
        numbers = tuple(float(v) for v in text.replace(" ", "").split(",") if v)
    except ValueError:
        raise HeaderError(f"{what} holds a value that is not a number: {text[:80]!r}") from None
    if not numbers or not all(math.isfinite(v) for v in numbers):
        raise HeaderError(f"{what} is empty or not finite")
    return numbers


# -----------------------------------------------------------------------------
# Header
# -----------------------------------------------------------------------------
def read_header(path: Path) -> Header:
    path = Path(path)
    if not path.is_file():
        raise HeaderError(f"shipped Liberty {path} is missing")
    text = path.read_text(errors="replace")
    first = re.search(r"\bcell\s*\(", text)
    head = (text[:first.start()] if first else text.rstrip().rstrip("}")) + "\n}\n"
    lib = _parse(head, f"header of {path.name}")
    what = f"header of {path.name}"

    units = []
    for name in UNITS:
        if lib[name] is None:
            raise HeaderError(f"{what} has no {name}")
        units.append((name, unquote(lib[name])))
    base = {"time_unit": "s", "voltage_unit": "V", "current_unit": "A", "leakage_power_unit": "W",
            "pulling_resistance_unit": "ohm"}
    for name, value in units:
        unit_value(value, base[name])
    cap = lib["capacitive_load_unit"]
    if not (isinstance(cap, list) and len(cap) == 2):
        raise HeaderError(f"{what}: capacitive_load_unit is {cap!r}")
    try:
        capacitive = (float(cap[0]), unquote(cap[1]).lower().removesuffix("f"))
        _SCALE[capacitive[1]]
    except (ValueError, KeyError):
        raise HeaderError(f"{what}: capacitive_load_unit is {cap!r}") from None

    thresholds = []
    for name in THRESHOLDS:
        value = _number(lib, name, what)
        if not 0 < value < 100:
            raise HeaderError(f"{what}: {name} is {value}, not a percentage")
        thresholds.append((name, value))
    derate = _number(lib, "slew_derate_from_library", what)
    if not 0 < derate <= 1:
        raise HeaderError(f"{what}: slew_derate_from_library is {derate}")
    max_transition = _number(lib, "default_max_transition", what)

    groups = lib.get_groups("normalized_driver_waveform")
    if len(groups) != 1:
        raise HeaderError(f"{what} holds {len(groups)} normalized_driver_waveform groups, not one")
    wave = groups[0]
    driver = unquote(wave["driver_waveform_name"]) if wave["driver_waveform_name"] is not None else ""
    if not driver:
        raise HeaderError(f"{what}: the driver waveform has no name")
    slews = numbers(wave["index_1"], "the driver waveform's index_1")
    volts = numbers(wave["index_2"], "the driver waveform's index_2")
    try:
        values = wave.get_array("values")
    except Exception:
        raise HeaderError(f"{what}: the driver waveform's values could not be read") from None
    if values.shape != (len(slews), len(volts)) or volts[0] != 0 or volts[-1] != 1:
        raise HeaderError(f"{what}: the driver waveform is {values.shape} for {len(slews)} slews and voltages {volts}")
    rows = tuple((s, tuple(float(v) for v in row)) for s, row in zip(slews, values))
    if any(b <= a for a, b in zip(slews, slews[1:])) or \
            any(any(b <= a for a, b in zip(r, r[1:])) for _, r in rows):
        raise HeaderError(f"{what}: the driver waveform does not rise in time")
    return Header(str(path), tuple(units), capacitive, tuple(thresholds), derate, driver, rows, volts,
                  max_transition)


# -----------------------------------------------------------------------------
# Index grids of the cells
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Grid:
    slews: tuple[float, ...]      # index_1, input_net_transition
    loads: tuple[float, ...]      # index_2, total_output_net_capacitance
    max_capacitance: float


def pin_group(path: Path, cell: str, pin: str):
    """One pin group of a cell of a Liberty file, parsed."""
    text = Path(path).read_text(errors="replace")
    start = _cell_at(text, cell, Path(path).name)
    body = text[start:_group_end(text, start)]
    group = _parse("library (cut) {\n" + body + "\n}\n", f"cell {cell}")
    cells = group.get_groups("cell")
    pins = [p for p in cells[0].get_groups("pin") if unquote(p.args[0]) == pin] if cells else []
    if len(pins) != 1:
        raise HeaderError(f"cell {cell} has no single pin {pin}")
    return pins[0]


def read_grid(path: Path, cell: str, pin: str) -> Grid:
    """The index of the delay tables of one output pin, and its max_capacitance."""
    group = pin_group(path, cell, pin)
    what = f"{cell}/{pin}"
    grids = set()
    for timing in group.get_groups("timing"):
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            for table in timing.get_groups(name):
                grids.add((numbers(table["index_1"], f"{what} {name} index_1"),
                           numbers(table["index_2"], f"{what} {name} index_2")))
    if not grids:
        raise HeaderError(f"{what} holds no delay table")
    slews = {g[0] for g in grids}
    loads = {g[1] for g in grids}
    # the kit writes the same grid to 6 and 7 digits in different tables
    slew, load = min(slews), min(loads)
    for other in slews | loads:
        ref = slew if other in slews else load
        if len(other) != len(ref) or any(not math.isclose(a, b, rel_tol=1e-5) for a, b in zip(other, ref)):
            raise HeaderError(f"{what}: the delay tables have different index grids")
    cap = _number(group, "max_capacitance", what)
    for axis in (slew, load):
        if any(b <= a for a, b in zip(axis, axis[1:])) or axis[0] <= 0:
            raise HeaderError(f"{what}: an index does not rise")
    return Grid(slew, load, cap)


@dataclass(frozen=True)
class ConstraintGrid:
    related:     tuple[float, ...]   # index_1, related_pin_transition (the latch's enable)
    constrained: tuple[float, ...]   # index_2, constrained_pin_transition (its data)
    pulse:       tuple[float, ...]   # index_1 of the enable's min_pulse_width


def _one_index(found: set, what: str) -> tuple[float, ...]:
    if not found:
        raise HeaderError(f"{what} is missing")
    first = min(found)
    for other in found:
        if len(other) != len(first) or any(not math.isclose(a, b, rel_tol=1e-5) for a, b in zip(other, first)):
            raise HeaderError(f"{what} differs between tables")
    if any(b <= a for a, b in zip(first, first[1:])) or first[0] <= 0:
        raise HeaderError(f"{what} does not rise")
    return first


def read_constraint_grid(path: Path, cell: str, data: str, enable: str) -> ConstraintGrid:
    """The index of a latch's setup and hold tables on its data pin and of the
    min_pulse_width table on its enable, from the shipped Liberty."""
    related, constrained, pulse = set(), set(), set()
    what = f"{cell}/{data}"
    for timing in pin_group(path, cell, data).get_groups("timing"):
        if unquote(timing["timing_type"]) in ("setup_falling", "hold_falling"):
            for name in ("rise_constraint", "fall_constraint"):
                for table in timing.get_groups(name):
                    related.add(numbers(table["index_1"], f"{what} {name} index_1"))
                    constrained.add(numbers(table["index_2"], f"{what} {name} index_2"))
    for timing in pin_group(path, cell, enable).get_groups("timing"):
        if unquote(timing["timing_type"]) == "min_pulse_width":
            for table in timing.get_groups("rise_constraint"):
                pulse.add(numbers(table["index_1"], f"{cell}/{enable} min_pulse_width index_1"))
    return ConstraintGrid(_one_index(related, f"{what}: the setup and hold index_1"),
                          _one_index(constrained, f"{what}: the setup and hold index_2"),
                          _one_index(pulse, f"{cell}/{enable}: the min_pulse_width index_1"))


def shipped_liberty(corner_name: str, pdk_root: str | None = None) -> Path:
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise HeaderError("PDK_ROOT is not set")
    return Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / f"sky130_fd_sc_hd__{corner_name}.lib"
