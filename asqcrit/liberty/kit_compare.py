# =============================================================================
# liberty/kit_compare.py : written library and model sets against the kit's
# =============================================================================
# The kit's Liberty is read here at run time for a comparison only. None of its
# values goes into a written library, and the report that holds them is not
# committed.
from __future__ import annotations

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from asqcrit.deck import Point
from asqcrit.kit import CORNERS, corner as corner_of
from asqcrit.liberty import characterise as ch
from asqcrit.liberty.cells import CELLS, EXTRACTED, LibCell, lib_cell
from asqcrit.liberty.header import Header, HeaderError, _group_end, shipped_liberty, unit_value
from asqcrit.liberty.header import _number as _header_number, _parse as _header_parse
from asqcrit.liberty.write import library_name


class KitCompareError(RuntimeError):
    pass


# Corners at which the kit ships sky130_fd_sc_hd Liberty
KIT_CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")
PIN_FIGURES = ("capacitance", "rise_capacitance", "fall_capacitance")
NETLISTS    = ("plain", "extracted")
KIT_CELLS   = EXTRACTED              # the six lpflow cells, which the kit has as well

# A library states its corner within these
VOLTS_MATCH   = 0.005
DEGREES_MATCH = 0.5

# What asqcrit kit-compare reads when given no --library or no --report
LIBRARIES = ("build/lib/tt_025C_1v80", "build/lib_corners/ss_100C_1v60", "build/lib_extracted/tt_025C_1v80")
REPORTS   = ("build/signoff/lpflow/report.json", "build/signoff/lpflow_corners/report.json",
             "build/signoff/lpflow_extracted/report.json")

# signoff's bound of an arcs item: 5% of ngspice's value or 2 ps, the greater
ARC_ERROR_SHARE = 0.05
ARC_ERROR_PS    = 2.0

# The arc measured under both model sets
ARC_CELL   = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
ARC_PIN    = "A"
ARC_SLEW   = 0.0531329     # ns, a point of the kit's slew index
ARC_LOAD   = 0.0039923     # pF
ARC_SETTLE = 2e-9          # s after each edge, many output transitions at this load
MODEL_SETS = ("combined", "ngspice")


# -----------------------------------------------------------------------------
# Values and units
# -----------------------------------------------------------------------------
def _text(value) -> str:
    return str(value).strip().strip('"') if value is not None else ""


def _number(group, name: str, what: str) -> float:
    """A numeric attribute, read as the shipped header's are; a missing,
    garbled or infinite one fails."""
    try:
        return _header_number(group, name, what)
    except HeaderError as exc:
        raise KitCompareError(str(exc)) from None


def _scales(library, what: str) -> tuple[float, float]:
    """Watts of one leakage_power_unit and farads of one capacitive_load_unit."""
    if library["leakage_power_unit"] is None:
        raise KitCompareError(f"{what} has no leakage_power_unit")
    try:
        watts = unit_value(_text(library["leakage_power_unit"]), "W")
    except HeaderError as exc:
        raise KitCompareError(f"{what}: leakage_power_unit: {exc}") from None
    cap = library["capacitive_load_unit"]
    suffix = _text(cap[1]).lower() if isinstance(cap, list) and len(cap) == 2 else ""
    if len(suffix) != 2 or suffix[0] not in "fpnum" or suffix[1] != "f":
        raise KitCompareError(f"{what}: capacitive_load_unit is {cap!r}, not (number, \"pf\") or the like")
    try:
        farads = float(_text(cap[0])) * unit_value(f"1{suffix}", "F")
    except (ValueError, HeaderError):
        raise KitCompareError(f"{what}: capacitive_load_unit is {cap!r}") from None
    if not (math.isfinite(farads) and farads > 0 and watts > 0):
        raise KitCompareError(f"{what}: a unit is not above zero")
    return watts, farads


def _check_corner(library, corner_name: str, what: str) -> None:
    """The library states the corner's voltage and temperature."""
    c = corner_of(corner_name)
    volts = _number(library, "nom_voltage", what)
    temp = _number(library, "nom_temperature", what)
    if abs(volts - c.vdd) > VOLTS_MATCH or abs(temp - c.temp) > DEGREES_MATCH:
        raise KitCompareError(f"{what} states {volts:g} V and {temp:g} C, not {corner_name}")


def _parse(text: str, what: str):
    try:
        return _header_parse(text, what)
    except HeaderError as exc:
        raise KitCompareError(str(exc)) from None


# -----------------------------------------------------------------------------
# Figures of one library
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class CellFigures:
    leakage: float                                   # W
    pins:    tuple[tuple[str, tuple[float, ...]], ...]   # pin, farads by PIN_FIGURES


def cell_figures(group, cell: LibCell, watts: float, farads: float, what: str) -> CellFigures:
    """cell_leakage_power and every input pin's capacitances, in W and F. The
    input pins must be exactly the cell's."""
    where = f"{what}, cell {cell.name}"
    leakage = _number(group, "cell_leakage_power", where) * watts
    inputs = {_text(p.args[0]): p for p in group.get_groups("pin") if _text(p["direction"]) == "input"}
    missing = [p for p in cell.inputs if p not in inputs]
    if missing:
        raise KitCompareError(f"{where} has no input pin {', '.join(missing)}")
    extra = sorted(set(inputs) - set(cell.inputs))
    if extra:
        raise KitCompareError(f"{where} has the input pins {', '.join(extra)}, which asqcrit does not know")
    pins = tuple((pin, tuple(_number(inputs[pin], name, f"{where}, pin {pin}") * farads for name in PIN_FIGURES))
                 for pin in cell.inputs)
    return CellFigures(leakage, pins)


@dataclass(frozen=True)
class WrittenFigures:
    cells:   dict[str, CellFigures]      # the kit's cells that the library holds
    lacking: tuple[str, ...]             # the kit's cells that it does not hold
    own:     tuple[str, ...]             # asqcrit's own cells, which the kit has not


def written_figures(path: Path, corner_name: str) -> WrittenFigures:
    """The figures of every kit cell that a written library holds. A library
    that holds none of them, or a cell that asqcrit does not know, fails."""
    path = Path(path)
    what = f"written library {path}"
    if not path.is_file():
        raise KitCompareError(f"{what} is missing")
    library = _parse(path.read_text(), what)
    _check_corner(library, corner_name, what)
    watts, farads = _scales(library, what)
    groups = {}
    for group in library.get_groups("cell"):
        name = _text(group.args[0])
        if name in groups:
            raise KitCompareError(f"{what} holds cell {name} twice")
        if name not in CELLS:
            raise KitCompareError(f"{what} holds cell {name}, which asqcrit does not know")
        groups[name] = group
    held = [name for name in KIT_CELLS if name in groups]
    if not held:
        raise KitCompareError(f"{what} holds none of the kit's cells {', '.join(map(short_name, KIT_CELLS))}")
    return WrittenFigures({name: cell_figures(groups[name], lib_cell(name), watts, farads, what) for name in held},
                          tuple(name for name in KIT_CELLS if name not in groups),
                          tuple(name for name in groups if name not in KIT_CELLS))


def kit_figures(path: Path, corner_name: str, cells: list[LibCell]) -> dict[str, CellFigures]:
    """The kit's file is large, so its header and each cell are cut out and
    parsed alone."""
    path = Path(path)
    if not path.is_file():
        raise KitCompareError(f"the kit's Liberty {path} is missing")
    text = path.read_text(errors="replace")
    what = f"the kit's Liberty {path}"
    first = re.search(r"\bcell\s*\(", text)
    if not first:
        raise KitCompareError(f"{what} holds no cell")
    library = _parse(text[:first.start()] + "\n}\n", f"header of {what}")
    _check_corner(library, corner_name, what)
    watts, farads = _scales(library, what)
    found = {}
    for cell in cells:
        starts = [m.start() for m in re.finditer(rf'\bcell\s*\(\s*"?{re.escape(cell.name)}"?\s*\)', text)]
        if len(starts) != 1:
            raise KitCompareError(f"{what} holds cell {cell.name} {len(starts)} times, not once")
        try:
            end = _group_end(text, starts[0])
        except HeaderError:
            raise KitCompareError(f"{what}: cell {cell.name} is not closed") from None
        cut = _parse("library (cut) {\n" + text[starts[0]:end] + "\n}\n", f"{what}, cell {cell.name}")
        (group,) = cut.get_groups("cell")
        found[cell.name] = cell_figures(group, cell, watts, farads, what)
    return found


# -----------------------------------------------------------------------------
# Written libraries
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class WrittenLibrary:
    corner:   str
    netlists: str
    path:     Path


def written_path(libraries: Path, corner_name: str, netlists: str) -> Path:
    return Path(libraries) / corner_name / f"{library_name(corner_of(corner_name), netlists)}.lib"


def find_library(folder: Path) -> WrittenLibrary:
    """The library in a corner folder, as build/lib/tt_025C_1v80. The folder's
    name gives the corner and the library's file name whether it was written
    from plain or from extracted netlists."""
    folder = Path(folder)
    if not folder.is_dir():
        raise KitCompareError(f"corner folder {folder} of a written library is missing")
    if folder.name not in CORNERS:
        raise KitCompareError(f"{folder} is not a corner folder: {folder.name} is no corner of "
                              f"{', '.join(CORNERS)}")
    found = [WrittenLibrary(folder.name, netlists, written_path(folder.parent, folder.name, netlists))
             for netlists in NETLISTS]
    held = [library for library in found if library.path.is_file()]
    if len(held) != 1:
        names = " and ".join(library.path.name for library in found)
        raise KitCompareError(f"{folder} holds {'both' if held else 'neither'} of {names}, and must hold one")
    return held[0]


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Pair:
    ours:  float
    kit:   float
    ratio: float


def pair(ours: float, kit: float, what: str) -> Pair:
    if kit == 0:
        raise KitCompareError(f"the kit's {what} is 0, which gives no ratio")
    return Pair(ours, kit, ours / kit)


@dataclass(frozen=True)
class CellComparison:
    cell:    str
    leakage: Pair
    pins:    tuple[tuple[str, tuple[Pair, ...]], ...]     # pin, pairs by PIN_FIGURES


@dataclass(frozen=True)
class LibraryComparison:
    netlists: str
    corner:   str
    ours:     str                          # the written library as the report names it
    kit:      str | None                   # the kit's Liberty below PDK_ROOT; None where it ships none
    cells:    tuple[CellComparison, ...]
    lacking:  tuple[str, ...]              # the kit's cells that ours does not hold
    own:      tuple[str, ...]              # cells of ours that the kit has not


def compare_cells(ours: dict[str, CellFigures], kit: dict[str, CellFigures]) -> tuple[CellComparison, ...]:
    found = []
    for name, mine in ours.items():
        theirs = kit[name]
        pins = []
        for (pin, values), (kit_pin, kit_values) in zip(mine.pins, theirs.pins):
            if pin != kit_pin:
                raise KitCompareError(f"{name}: pin {pin} stands against the kit's {kit_pin}")
            pins.append((pin, tuple(pair(v, k, f"{name} {pin} {figure}")
                                    for v, k, figure in zip(values, kit_values, PIN_FIGURES))))
        found.append(CellComparison(name, pair(mine.leakage, theirs.leakage, f"{name} cell_leakage_power"),
                                    tuple(pins)))
    return tuple(found)


def compare_library(folder: Path, shown: str | None = None, pdk_root: str | None = None) -> LibraryComparison:
    """The written library in one corner folder against the kit's Liberty of
    that corner, for every kit cell that it holds. shown names the folder in
    the report (default: its path)."""
    library = find_library(folder)
    shown = f"{shown or folder}/{library.path.name}"
    ours = written_figures(library.path, library.corner)
    if library.corner not in KIT_CORNERS:
        return LibraryComparison(library.netlists, library.corner, shown, None, (), ours.lacking, ours.own)
    try:
        kit_path = shipped_liberty(library.corner, pdk_root)
    except HeaderError as exc:
        raise KitCompareError(str(exc)) from None
    if not kit_path.is_file():
        raise KitCompareError(f"the kit's Liberty {kit_path} is missing, and the kit ships one at {library.corner}")
    kit = kit_figures(kit_path, library.corner, [lib_cell(name) for name in ours.cells])
    return LibraryComparison(library.netlists, library.corner, shown, Path(*kit_path.parts[-5:]).as_posix(),
                             compare_cells(ours.cells, kit), ours.lacking, ours.own)


def check_distinct(libraries: list[LibraryComparison]) -> None:
    """Each corner and kind once, since one signoff report judges each."""
    seen = {}
    for found in libraries:
        key = (found.corner, found.netlists)
        if key in seen:
            raise KitCompareError(f"{seen[key]} and {found.ours} are both {found.netlists} libraries at "
                                  f"{found.corner}; give one")
        seen[key] = found.ours


# -----------------------------------------------------------------------------
# signoff's report
# -----------------------------------------------------------------------------
# build/signoff/NAME/report.json holds "verdict", "figures" ({name: value}) and
# "checks" ({check: {"status", "items", "figures", "notes"}}). Each item holds
# "name", "status" and "text". The reference check's figure
# kit_median_error_CORNER_KIND_pct is the median error against the kit's
# tables, and its item CORNER/KIND gives the bound as "(at most N)". An arcs
# item CELL/CORNER/delay|slew/ARC/EDGE[/between] holds "table_ps" and
# "ngspice_ps", ngspice's least and greatest value.
MEDIAN_FIGURE = re.compile(r"kit_median_error_(?P<corner>\w+?)_(?P<kind>plain|extracted)_pct")


@dataclass(frozen=True)
class ArcItem:
    name:       str
    status:     str
    table_ps:   float
    ngspice_ps: tuple[float, ...]

    @property
    def ratio(self) -> float:
        """Distance from ngspice's furthest value over signoff's bound there."""
        return max(abs(self.table_ps - v) / max(ARC_ERROR_SHARE * abs(v), ARC_ERROR_PS) for v in self.ngspice_ps)


@dataclass(frozen=True)
class SignoffCorner:
    report:     str
    corner:     str
    kind:       str
    verdict:    str
    median_pct: float
    bound_pct:  float
    entries:    int
    items:      int                # arcs items with a table value at the corner
    worst:      ArcItem


def load_report(path: Path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise KitCompareError(f"signoff report {path} is missing; `signoff run` writes it")
    try:
        report = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as exc:
        raise KitCompareError(f"signoff report {path} is not JSON: {exc}") from None
    if not isinstance(report, dict):
        raise KitCompareError(f"signoff report {path} is not an object")
    return report


def _section(report: dict, keys: tuple[str, ...], kind: type, where: str):
    node = report
    for k, key in enumerate(keys):
        if not isinstance(node, dict) or key not in node:
            raise KitCompareError(f"{where} has no section {'.'.join(keys[:k + 1])}")
        node = node[key]
    if not isinstance(node, kind):
        raise KitCompareError(f"{where}: section {'.'.join(keys)} is not a {kind.__name__}")
    return node


def _finite(value, what: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise KitCompareError(f"{what} is {value!r}, not a finite number")
    return float(value)


def judged(report: dict, where: str) -> set[tuple[str, str]]:
    """The corners and kinds of library that a report's reference check judges."""
    figures = _section(report, ("checks", "reference", "figures"), dict, where)
    return {(m["corner"], m["kind"]) for name in figures if (m := MEDIAN_FIGURE.fullmatch(name))}


def judging_report(reports: list[tuple[str, dict]], corner_name: str, kind: str) -> tuple[str, dict]:
    """The one report of (name, report) that judges the kind of library at the
    corner. None, or more than one, fails."""
    found = [(name, report) for name, report in reports
             if (corner_name, kind) in judged(report, f"signoff report {name}")]
    if not found:
        given = ", ".join(name for name, _ in reports) or "none"
        raise KitCompareError(f"no signoff report given judges the {kind} library at {corner_name}, and exactly "
                              f"one must (given: {given})")
    if len(found) > 1:
        names = " and ".join(name for name, _ in found)
        raise KitCompareError(f"signoff reports {names} all judge the {kind} library at {corner_name}, and exactly "
                              f"one must")
    return found[0]


def arc_items(report: dict, corner_name: str, where: str) -> list[ArcItem]:
    """The arcs items of one corner that hold a table value and ngspice's."""
    found = []
    for item in _section(report, ("checks", "arcs", "items"), list, where):
        if not isinstance(item, dict) or not isinstance(item.get("name"), str):
            raise KitCompareError(f"{where}: an arcs item has no name")
        parts = item["name"].split("/")
        if len(parts) < 2 or parts[1] != corner_name or "table_ps" not in item:
            continue
        what = f"{where}: arcs item {item['name']}"
        spread = item.get("ngspice_ps")
        if not isinstance(spread, list) or len(spread) not in (1, 2):
            raise KitCompareError(f"{what}: ngspice_ps is {spread!r}, not one or two values")
        found.append(ArcItem(item["name"], str(item.get("status")), _finite(item["table_ps"], f"{what}: table_ps"),
                             tuple(_finite(v, f"{what}: ngspice_ps") for v in spread)))
    return found


def worst_item(items: list[ArcItem]) -> ArcItem:
    if not items:
        raise KitCompareError("no arcs item to pick the worst of")
    return max(items, key=lambda item: item.ratio)


def signoff_corner(report: dict, corner_name: str, kind: str, name: str) -> SignoffCorner:
    """The reference median and the worst arcs item of one corner; name is the
    report's as the comparison names it."""
    where = f"signoff report {name}"
    verdict = _section(report, ("verdict",), str, where)
    figure = f"kit_median_error_{corner_name}_{kind}_pct"
    figures = _section(report, ("checks", "reference", "figures"), dict, where)
    if figure not in figures:
        raise KitCompareError(f"{where} has no figure {figure}: its configuration does not judge the {kind} "
                              f"library at {corner_name}")
    median = _finite(_section(figures, (figure, "value"), object, f"{where}, figure {figure}"), f"{where}: {figure}")
    named = [i for i in _section(report, ("checks", "reference", "items"), list, where)
             if isinstance(i, dict) and i.get("name") == f"{corner_name}/{kind}"]
    if len(named) != 1:
        raise KitCompareError(f"{where} holds {len(named)} reference items {corner_name}/{kind}, not one")
    text = str(named[0].get("text", ""))
    bound = re.search(r"\(at most ([0-9.eE+-]+)\)", text)
    entries = re.search(r"the median of (\d+) entries", text)
    if not bound or not entries:
        raise KitCompareError(f"{where}: reference item {corner_name}/{kind} gives no bound or entry count: {text!r}")
    try:
        bound_pct = float(bound.group(1))
    except ValueError:
        raise KitCompareError(f"{where}: reference item {corner_name}/{kind} gives the bound "
                              f"{bound.group(1)!r}") from None
    items = arc_items(report, corner_name, where)
    if not items:
        raise KitCompareError(f"{where} holds no arcs item with table_ps at {corner_name}")
    return SignoffCorner(name, corner_name, kind, verdict, median, bound_pct, int(entries.group(1)), len(items),
                         worst_item(items))


def signoff_corners(libraries: list[LibraryComparison], reports: list[tuple[str, dict]]) -> list[SignoffCorner]:
    """signoff's figures for every library compared with the kit's, each from
    the one report that judges its corner and kind."""
    found = []
    for library in libraries:
        if library.kit is None:
            continue
        name, report = judging_report(reports, library.corner, library.netlists)
        found.append(signoff_corner(report, library.corner, library.netlists, name))
    return found


# -----------------------------------------------------------------------------
# One arc under both model sets
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class ArcDelays:
    corner: str
    models: str
    rise:   float       # s, cell_rise
    fall:   float       # s, cell_fall


def model_set_points(setup, header: Header) -> tuple[Point, Point]:
    """The characteriser's two runs of the arc: the input rising, then falling,
    each from its own operating point."""
    cell = lib_cell(ARC_CELL)
    (side,) = cell.side_states(ARC_PIN)
    circuit = ch.arc_circuit(setup, header, cell, ARC_PIN, side)
    return ch.arc_points(circuit, header, setup.corner, cell, ARC_PIN, ARC_SLEW, ARC_LOAD, ARC_SETTLE, ch.MIN_STEP)


def arc_delays(rising: dict, falling: dict, corner_name: str, models: str) -> ArcDelays:
    """cell_rise and cell_fall from the run whose input rises and the run whose
    input falls. The two runs must give one output rise and one output fall."""
    delays = {}
    for edge, figures in (("rise", rising), ("fall", falling)):
        where = f"{ARC_CELL} at {corner_name} ({models}), the run whose input should {edge}"
        if not isinstance(figures, dict):
            raise KitCompareError(f"{where} gave no figures")
        for name in ("input", "output", "delay"):
            if name not in figures:
                raise KitCompareError(f"{where} has no {name}")
        if figures["input"] != edge:
            raise KitCompareError(f"{where} has the input edge {figures['input']!r}")
        if figures["output"] not in ("rise", "fall"):
            raise KitCompareError(f"{where} has the output edge {figures['output']!r}")
        if figures["output"] in delays:
            raise KitCompareError(f"{ARC_CELL} at {corner_name} ({models}): both runs give an output "
                                  f"{figures['output']}, not one rise and one fall")
        delays[figures["output"]] = _finite(figures["delay"], f"{where}: its delay")
    return ArcDelays(corner_name, models, delays["rise"], delays["fall"])


def measure_model_sets(runner, corners: list[str], header: Header, setup_of) -> list[ArcDelays]:
    """The arc at each corner under each model set; setup_of(corner, models)
    gives the set-up."""
    points = {(name, models): model_set_points(setup_of(name, models), header)
              for name in corners for models in MODEL_SETS}
    figures = runner.run([point for pair in points.values() for point in pair])
    return [arc_delays(figures[rising.key], figures[falling.key], name, models)
            for (name, models), (rising, falling) in points.items()]


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------
def short_name(name: str) -> str:
    return name.removeprefix("sky130_fd_sc_hd__lpflow_")


def _listed(names) -> str:
    names = [short_name(n) for n in names]
    return ", ".join(names[:-1]) + (" and " if len(names) > 1 else "") + names[-1]


def library_lines(found: LibraryComparison) -> list[str]:
    title = f"The {found.netlists} library at {found.corner} (`{found.ours}`)"
    if found.kit is None:
        return [f"{title}. The kit ships no Liberty at {found.corner}, so nothing is compared there.", ""]
    lines = [f"{title} against the kit's `{found.kit}`. Leakage is given in pW and capacitance in fF, each "
             f"converted by its own library's units, and the ratio is ours over the kit's.", "",
             "| cell | figure | ours | kit | ratio |", "|---|---|---|---|---|"]
    for cell in found.cells:
        p = cell.leakage
        lines.append(f"| {short_name(cell.cell)} | cell_leakage_power | {p.ours * 1e12:.4g} | "
                     f"{p.kit * 1e12:.4g} | {p.ratio:.3f} |")
        for pin, pairs in cell.pins:
            for figure, p in zip(PIN_FIGURES, pairs):
                lines.append(f"| {short_name(cell.cell)} | {pin} {figure} | {p.ours * 1e15:.4g} | "
                             f"{p.kit * 1e15:.4g} | {p.ratio:.3f} |")
    lines.append("")
    if found.lacking:
        lines += [f"The library does not hold {_listed(found.lacking)}, so "
                  f"{'they are' if len(found.lacking) > 1 else 'it is'} not compared.", ""]
    if found.own:
        lines += [f"{_listed(found.own)} {'have' if len(found.own) > 1 else 'has'} no cell in the kit and "
                  f"{'are' if len(found.own) > 1 else 'is'} not compared.", ""]
    return lines


def signoff_lines(found: list[SignoffCorner]) -> list[str]:
    lines = ["The reference median is signoff's median error of delays and slews against the kit's tables. "
             f"An arcs item's ratio is the table's distance from ngspice over the bound of "
             f"{ARC_ERROR_SHARE:.0%} or {ARC_ERROR_PS:g} ps, whichever is greater.", "",
             "| report | verdict | library | reference median (bound) | arcs items | worst arcs item | ratio | "
             "table (ps) | ngspice (ps) |", "|---|---|---|---|---|---|---|---|---|"]
    for s in found:
        w = s.worst
        lines.append(f"| `{s.report}` | {s.verdict} | {s.kind} at {s.corner} | {s.median_pct:.3g}% over "
                     f"{s.entries} entries ({s.bound_pct:g}%) | {s.items} | {w.name} ({w.status}) | {w.ratio:.2f} | "
                     f"{w.table_ps:.4g} | {' to '.join(dict.fromkeys(f'{v:.4g}' for v in w.ngspice_ps))} |")
    return lines + [""]


def model_set_lines(delays: list[ArcDelays]) -> list[str]:
    lines = [f"{short_name(ARC_CELL)} {ARC_PIN} to Y was run at each corner and model set at an input slew of "
             f"{ARC_SLEW} ns and a load of {ARC_LOAD} pF, with the kit's netlist and the characteriser's deck. "
             f"Each input edge is a run of its own from its own operating point. The difference is that of the "
             f"ngspice set from the combined set.", "",
             "| corner | model set | rise delay (ps) | fall delay (ps) | difference |", "|---|---|---|---|---|"]
    base = {d.corner: d for d in delays if d.models == "combined"}
    for d in delays:
        if d.models == "combined":
            difference = "reference"
        else:
            b = base[d.corner]
            difference = (f"rise {(d.rise - b.rise) * 1e12:+.2f} ps ({d.rise / b.rise - 1:+.2%}), "
                          f"fall {(d.fall - b.fall) * 1e12:+.2f} ps ({d.fall / b.fall - 1:+.2%})")
        lines.append(f"| {d.corner} | {d.models} | {d.rise * 1e12:.2f} | {d.fall * 1e12:.2f} | {difference} |")
    return lines + [""]


def report_lines(libraries: list[LibraryComparison], signoff: list[SignoffCorner], delays: list[ArcDelays],
                 generated: str) -> list[str]:
    lines = ["# Written Liberty against the kit's", "", generated + ".", "",
             "This report holds values read from the kit's Liberty at run time. It is a comparison only and "
             "is never committed, and no value of the kit's goes into a written library.", "",
             "## 1 Leakage and pin capacitance", ""]
    for found in libraries:
        lines += library_lines(found)
    lines += ["## 2 signoff", ""]
    lines += signoff_lines(signoff) if signoff else ["No library compared lies at a corner where the kit ships "
                                                     "Liberty, so no signoff figure is given.", ""]
    lines += ["## 3 Model sets", ""] + model_set_lines(delays)
    return lines
