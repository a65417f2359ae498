# =============================================================================
# liberty/write.py : the Liberty file of one corner, written from the templates
# =============================================================================
from __future__ import annotations

import math
import os
import re
from importlib import resources
from pathlib import Path
from string import Template

from asqcrit.kit import Corner
from asqcrit.liberty.cells import BIAS_PINS, PG_TYPES, when
from asqcrit.liberty import grid as g
from asqcrit.liberty.characterise import Arc, CellResult
from asqcrit.liberty.header import Header, unit_value

LIBRARY = "asqcrit_lpflow"


class WriteError(RuntimeError):
    pass


def _template(name: str) -> Template:
    return Template(resources.files("asqcrit").joinpath(f"templates/{name}").read_text())


def num(value: float) -> str:
    text = f"{value:.6g}"
    return "0" if text in ("-0", "0") else text


def _list(values) -> str:
    return ", ".join(num(v) for v in values)


def _values(rows, indent: str) -> str:
    lines = [f'"{_list(row)}"' for row in rows]
    return (", \\\n" + indent).join(lines)


def library_name(corner: Corner, netlists: str = "plain") -> str:
    """asqcrit_lpflow__CORNER from the kit's netlists, asqcrit_lpflow_extracted__CORNER
    from the extracted ones."""
    if netlists not in ("plain", "extracted"):
        raise WriteError(f"netlists {netlists!r} are neither plain nor extracted")
    return f"{LIBRARY}{'_extracted' if netlists == 'extracted' else ''}__{corner.name}"


def lef_areas(pdk_root: str | None = None) -> dict[str, float]:
    """Cell areas from the kit's LEF (SIZE w BY h), the view that the area agrees with."""
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT", "")
    path = Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
    if not path.is_file():
        raise WriteError(f"{path} is missing")
    areas, macro = {}, None
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "MACRO":
            macro = words[1]
        elif macro and len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY":
            areas[macro] = float(words[1]) * float(words[3].rstrip(";"))
            macro = None
    return areas


class Units:
    def __init__(self, header: Header):
        self.time = header.seconds()
        self.cap = header.farads()
        volt = unit_value(header.unit("voltage_unit"), "V")
        self.energy = volt * volt * self.cap
        self.power = unit_value(header.unit("leakage_power_unit"), "W")


# -----------------------------------------------------------------------------
# Pieces
# -----------------------------------------------------------------------------
def _table(kind: str, name: str, arc: Arc, rows) -> str:
    return _template("liberty_table.lib").substitute(
        kind=kind, template=name, index_1=_list(arc.slews), index_2=_list(arc.loads),
        values=_values(rows, " " * 28)).rstrip("\n")


def _size(arc: Arc) -> str:
    return f"{len(arc.slews)}x{len(arc.loads)}"


def _constraint_table(kind: str, name: str, index_1, index_2, rows) -> str:
    lines = [f"                {kind} (\"{name}\") {{", f"                    index_1 (\"{_list(index_1)}\");"]
    if index_2 is not None:
        lines.append(f"                    index_2 (\"{_list(index_2)}\");")
    lines += [f"                    values ({_values(rows, ' ' * 28)});", "                }"]
    return "\n".join(lines)


def constraint_groups(result: CellResult, units: Units, left_out: set[tuple[str, str]]) -> dict[str, str]:
    """The timing groups of a latch's constraints, by the pin that carries them:
    setup_falling and hold_falling on the data pin, min_pulse_width on the
    enable; each table on its own indices."""
    found = result.constraints
    data, enable = result.cell.latch
    groups = {data: [], enable: []}
    for kind in ("setup", "hold"):
        tables = []
        for edge in ("rise", "fall"):
            if (result.cell.name, constraint_key(data, kind, edge)) in left_out:
                continue
            related, constrained = found.axis(kind, edge)
            rows = [[v / units.time for v in row] for row in found.tables[(kind, edge)]]
            tables.append(_constraint_table(f"{edge}_constraint", f"asq_constraint_{len(related)}x{len(constrained)}",
                                            related, constrained, rows))
        if tables:
            groups[data].append("\n".join([
                "            timing () {", f'                related_pin : "{enable}";',
                f'                timing_type : "{kind}_falling";', *tables, "            }"]))
    if (result.cell.name, constraint_key(enable, "pulse", "rise")) not in left_out:
        widths, _ = found.worst_pulse()
        slews, _ = found.axis("pulse", "rise")
        table = _constraint_table("rise_constraint", f"asq_pulse_{len(slews)}", slews, None,
                                  [[w / units.time for w in widths]])
        groups[enable].append("\n".join([
            "            timing () {", f'                related_pin : "{enable}";',
            f'                related_output_pin : "{result.cell.output}";',
            '                timing_type : "min_pulse_width";', table, "            }"]))
    return {pin: "\n".join(g) for pin, g in groups.items()}


def constraint_sizes(result: CellResult) -> tuple[set[tuple[int, int]], set[int]]:
    """The sizes of a latch's setup and hold tables, and of its pulse-width tables."""
    found = result.constraints
    pairs = {(len(r), len(c)) for r, c in (found.axis(k, e) for k in ("setup", "hold") for e in ("rise", "fall"))}
    return pairs, {len(found.axis("pulse", "rise")[0])}


def constraint_key(pin: str, kind: str, edge: str) -> str:
    """The name of a constraint table in the list of parts left out: PIN.KIND_EDGE."""
    return f"{pin}.{kind}_{edge}"


def timing_group(arc: Arc, units: Units) -> str:
    tables = []
    for kind, edge, quantity in (("cell_fall", "fall", "delay"), ("cell_rise", "rise", "delay"),
                                 ("fall_transition", "fall", "transition"),
                                 ("rise_transition", "rise", "transition")):
        rows = [[v / units.time for v in row] for row in arc.table(edge, quantity)]
        tables.append(_table(kind, f"asq_delay_{_size(arc)}", arc, rows))
    return _template("liberty_timing.lib").substitute(pin=arc.pin, sense=arc.sense(), type=arc.kind,
                                                      tables="\n".join(tables)).rstrip("\n")


def power_group(arc: Arc, units: Units) -> str:
    tables = []
    for kind, edge in (("fall_power", "fall"), ("rise_power", "rise")):
        rows = [[v / units.energy for v in row] for row in arc.energy_table(edge)]
        tables.append(_table(kind, f"asq_power_{_size(arc)}", arc, rows))
    return _template("liberty_power.lib").substitute(pin=arc.pin, tables="\n".join(tables)).rstrip("\n")


def pin_power_group(group, units: Units) -> str:
    """The internal_power of an input pin's edges that move no output, by input slew."""
    lines = ["            internal_power () {"]
    if group.when:
        lines.append(_attr(16, "when", group.when))
    for kind, edge in (("fall_power", "fall"), ("rise_power", "rise")):
        if edge not in group.edges:
            continue
        lines += [f'                {kind} ("asq_pin_power_{len(group.slews)}") {{',
                  f'                    index_1 ("{_list(group.slews)}");',
                  f'                    values ("{_list(e / units.energy for e in group.table(edge))}");',
                  "                }"]
    return "\n".join(lines + ["            }"])


def output_max_transition(result: CellResult) -> float:
    """The greatest output transition at max_capacitance, as a timer reads the
    tables there, over every arc, edge and input slew of the grid, in seconds."""
    worst = None
    for arc in result.arcs:
        if not arc.loads[0] < result.max_capacitance <= arc.loads[-1] * (1 + 1e-4):
            raise WriteError(f"{result.cell.name} {arc.pin}: max_capacitance {result.max_capacitance:g} lies "
                             f"outside its grid's loads")
        for edge in ("rise", "fall"):
            table = arc.table(edge, "transition")
            for slew in arc.slews:
                value = g.bilinear(arc.slews, arc.loads, table, slew, result.max_capacitance)
                if not math.isfinite(value) or value <= 0:
                    raise WriteError(f"{result.cell.name} {arc.pin}: transition {value!r} is not a positive number")
                worst = value if worst is None else max(worst, value)
    if worst is None:
        raise WriteError(f"{result.cell.name} has no arc to take its output's max_transition from")
    return worst


def _attr(indent: int, name: str, value) -> str:
    text = f'"{value}"' if isinstance(value, str) else ("true" if value is True else num(value))
    return f"{' ' * indent}{name} : {text};"


def cell_group(result: CellResult, header: Header, units: Units, areas: dict[str, float],
               left_out: set[tuple[str, str]]) -> str:
    cell = result.cell
    attrs = []
    if cell.name in areas:
        attrs.append(_attr(8, "area", areas[cell.name]))
    if cell.isolation:
        attrs.append(_attr(8, "is_isolation_cell", True))
    if cell.always_on:
        attrs.append(_attr(8, "always_on", True))
    if cell.dont_use:
        attrs.append(_attr(8, "dont_use", True))
    leakage = []
    for state, watts in result.leakage:
        leakage += ["        leakage_power () {", _attr(12, "when", when(state)),
                    _attr(12, "value", watts / units.power), "        }"]
    mean = sum(w for _, w in result.leakage) / len(result.leakage)
    pg = []
    for port in cell.supplies:
        pg.append(f'        pg_pin ("{port}") {{')
        pg.append(_attr(12, "pg_type", PG_TYPES[port]))
        pg.append(_attr(12, "voltage_name", port))
        if port in BIAS_PINS:
            pg.append(_attr(12, "related_bias_pin", BIAS_PINS[port]))
        if PG_TYPES[port] in ("nwell", "pwell"):
            pg.append(_attr(12, "physical_connection", "device_layer"))
        pg.append("        }")
    constraints = constraint_groups(result, units, left_out) if cell.latch else {}
    pins = []
    for pin in cell.inputs:
        lines = ""
        if pin in result.capacitance:
            rise, fall = result.capacitance[pin]
            lines = "\n".join([_attr(12, "capacitance", (rise + fall) / 2 / units.cap),
                               _attr(12, "rise_capacitance", rise / units.cap),
                               _attr(12, "fall_capacitance", fall / units.cap)]) + "\n"
        extra = []
        if cell.isolation and pin == cell.isolation[0]:
            extra.append(_attr(12, "isolation_cell_data_pin", True))
        if cell.isolation and pin == cell.isolation[1]:
            extra.append(_attr(12, "isolation_cell_enable_pin", True))
        if cell.latch and pin == cell.latch[1]:
            extra.append(_attr(12, "clock", True))
        if constraints.get(pin):
            extra.append(constraints[pin])
        power = "".join(pin_power_group(group, units) + "\n" for group in result.pin_power if group.pin == pin)
        pins.append(_template("liberty_input.lib").substitute(
            name=pin, power=cell.power, capacitance=lines, internal_power=power,
            max_transition=num(header.max_transition), attributes="\n".join(extra)).rstrip("\n"))
    kept = [a for a in result.arcs if (cell.name, a.pin) not in left_out]
    pins.append(_template("liberty_output.lib").substitute(
        name=cell.output, function=cell.function, max_capacitance=num(result.max_capacitance),
        max_transition=num(output_max_transition(result) / units.time),
        power_down=f"(!{cell.power}+VGND)", power=cell.power,
        internal_power="\n".join(power_group(a, units) for a in kept),
        timing="\n".join(timing_group(a, units) for a in kept)).rstrip("\n"))
    groups = ""
    if cell.latch:
        groups = "\n".join([f'        latch ("I{cell.output}","I{cell.output}_N") {{',
                            _attr(12, "data_in", cell.latch[0]), _attr(12, "enable", cell.latch[1]), "        }"])
    text = _template("liberty_cell.lib").substitute(
        name=cell.name, attributes="\n".join(attrs), cell_leakage=num(mean / units.power), driver=header.driver,
        leakage="\n".join(leakage), groups=groups, pg_pins="\n".join(pg), pins="\n".join(pins))
    return re.sub(r"\n\s*\n(?=\s*(pin|pg_pin|timing|internal_power|\}))", "\n", text)


def library_text(results: list[CellResult], header: Header, corner: Corner, banner: str,
                 left_out: set[tuple[str, str]] = frozenset(), areas: dict[str, float] | None = None,
                 netlists: str = "plain") -> str:
    units = Units(header)
    areas = lef_areas() if areas is None else areas
    supplies = sorted({p for r in results for p in r.cell.supplies})
    rails = {"VPWR": corner.vdd, "KAPWR": corner.vdd, "VPB": corner.vdd, "VGND": 0.0, "VNB": 0.0}
    maps = "\n".join(f'    voltage_map ("{p}", {num(rails[p])});' for p in supplies)
    sizes = sorted({_size(a) for r in results for a in r.arcs})
    templates = []
    ones = lambda count: ", ".join(str(k + 1) for k in range(count))
    pairs, singles = set(), set()
    for r in results:
        if r.constraints is not None:
            more = constraint_sizes(r)
            pairs, singles = pairs | more[0], singles | more[1]
    for n, m in sorted(pairs):
        templates += [f'    lu_table_template ("asq_constraint_{n}x{m}") {{', '        variable_1 : "related_pin_transition";',
                      '        variable_2 : "constrained_pin_transition";', f'        index_1 ("{ones(n)}");',
                      f'        index_2 ("{ones(m)}");', "    }"]
    for p in sorted(singles):
        templates += [f'    lu_table_template ("asq_pulse_{p}") {{', '        variable_1 : "related_pin_transition";',
                      f'        index_1 ("{ones(p)}");', "    }"]
    for count in sorted({len(group.slews) for r in results for group in r.pin_power}):
        templates += [f'    power_lut_template ("asq_pin_power_{count}") {{', '        variable_1 : "input_transition_time";',
                      f'        index_1 ("{ones(count)}");', "    }"]
    for size in sizes:
        n, m = (int(x) for x in size.split("x"))
        for name, v1 in (("lu_table_template", "input_net_transition"), ("power_lut_template", "input_transition_time")):
            prefix = "asq_delay" if name == "lu_table_template" else "asq_power"
            templates += [f'    {name} ("{prefix}_{size}") {{', f'        variable_1 : "{v1}";',
                          '        variable_2 : "total_output_net_capacitance";',
                          f'        index_1 ("{ones(n)}");', f'        index_2 ("{ones(m)}");', "    }"]
    values = [list(times) for _, times in header.waveform]
    subst = dict(header.units)
    subst.update({name: num(value) for name, value in header.thresholds})
    subst.update(
        banner=banner, name=library_name(corner, netlists), cap_value=num(header.capacitive[0]),
        cap_unit=f"{header.capacitive[1]}f", max_transition=num(header.max_transition),
        slew_derate=num(header.slew_derate), vdd=num(corner.vdd), temp=num(corner.temp), corner=corner.name,
        voltage_maps=maps, driver=header.driver, driver_slews=_list(s for s, _ in header.waveform),
        driver_voltages=_list(header.voltages), driver_values=_values(values, " " * 16),
        templates="\n".join(templates),
        cells="".join(cell_group(r, header, units, areas, set(left_out)) for r in results))
    return _template("liberty_library.lib").substitute(subst)
