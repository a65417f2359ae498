# =============================================================================
# liberty/command.py : asqcrit liberty, one library a corner
# =============================================================================
from __future__ import annotations

import json
import os
import resource
import shlex
import subprocess
import sys
import time
from pathlib import Path

from asqcrit.kit import CORNERS, corner as corner_of, extracted_setup, kit_setup
from asqcrit.liberty import characterise as ch
from asqcrit.liberty import latch_grid as lg
from asqcrit.liberty.cells import EXTRACTED, PLAIN, lib_cell
from asqcrit.liberty.header import read_constraint_grid, read_grid, read_header, shipped_liberty
from asqcrit.liberty.mapping import MappingError, map_design, run_sta
from asqcrit.liberty.write import constraint_key, library_name, library_text

# Units, thresholds, slew derate and the driver waveform come from this shipped
# file at every corner (architecture section 5.1), and so do the kit cells' index grids.
HEADER_CORNER = "tt_025C_1v80"
ROOT          = Path(__file__).resolve().parents[2]

# options of asqcrit liberty in the header's command
PLACING       = ("out", "build", "workers", "scheduler")                # left out
SHOWN         = ("corners", "cells", "extracted", "sample", "pending")  # named, in this order
PATHS         = ("extracted", "pending")                                # relative to ROOT


def _commit(root: Path = ROOT) -> str:
    """The project's commit, read in its root whatever the current folder."""
    try:
        out = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                             check=False, stdin=subprocess.DEVNULL, cwd=root)
    except OSError:
        return "no git"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                           text=True, check=False, stdin=subprocess.DEVNULL, cwd=root).stdout.strip()
    return (out.stdout.strip() or "no commit") + (" with local changes" if dirty else "")


# -----------------------------------------------------------------------------
# The command as run from the project's root
# -----------------------------------------------------------------------------
def project_root() -> Path:
    if not (ROOT / "pyproject.toml").is_file():
        raise ch.CharacteriseError(f"{ROOT} holds no pyproject.toml, so the project's root is not known")
    return ROOT


def project_path(value: str, option: str) -> str:
    """A path argument written relative to the project's root."""
    root = project_root()
    given = Path(value).expanduser()
    # The unresolved path is tried first, so that a linked folder inside the
    # root keeps its name there
    for path in (Path(os.path.abspath(given)), given.resolve()):
        if path.is_relative_to(root):
            return path.relative_to(root).as_posix()
    raise ch.CharacteriseError(f"{option} {value} lies outside the project's root {root}; the header "
                               f"of what it writes names the command as run from that root, so give a path inside it")


def command_line(args, name: str = "liberty", shown: tuple[str, ...] = SHOWN, paths: tuple[str, ...] = PATHS,
                 repeated: tuple[str, ...] = ()) -> str:
    """The command that writes the same figures when run from the project's
    root, without the options that only place files or choose workers. The
    options in repeated are named once for each value."""
    unknown = sorted(set(vars(args)) - {"command", "handler", *PLACING, *shown})
    if unknown:
        raise ch.CharacteriseError(f"the header's command cannot name the option {', '.join(unknown)}")
    words = ["asqcrit", name]
    for option in shown:
        value = getattr(args, option, None)
        if value is None:
            continue
        values = value if isinstance(value, list) else [value]
        flag = f"--{option.replace('_', '-')}"
        if option in paths:
            values = [project_path(v, flag) for v in values]
        if option in repeated:
            words += [w for v in values for w in (flag, v)]
        else:
            words += [flag, *values]
    return " ".join(shlex.quote(str(w)) for w in words)


# -----------------------------------------------------------------------------
# Banner and report
# -----------------------------------------------------------------------------
def netlist_words(extracted: str | None) -> str:
    if extracted is None:
        return "the kit's SPICE netlists"
    return f"the netlists that signoff extract wrote from the kit's layouts with Magic into {extracted}"


def banner(corner_name: str, command: str, started: str, extracted: str | None = None) -> str:
    return (f"Written by asqcrit/liberty (command: {command}) on {started} from commit {_commit()}. "
            f"Every table is from asqcrit's own ngspice runs at {corner_name} on {netlist_words(extracted)}; "
            f"only units, thresholds, slew derate, the driver waveform and the kit cells' index grids were read "
            f"from the shipped sky130_fd_sc_hd__{HEADER_CORNER} Liberty. doc/liberty.rst defines each figure.")


def report(results, corner_name: str, cpu: float, wall: float, points: int, hits: int,
           extracted: str | None = None) -> dict:
    cells = {}
    for r in results:
        arcs = {}
        for a in r.arcs:
            arcs[a.pin] = {
                "sense": a.sense(), "slews": list(a.slews), "loads": list(a.loads),
                "added_slews": a.added["slews"], "added_loads": a.added["loads"],
                "centres_checked": a.checked, "miss": a.miss, "fixed_checks": ch.fixed_errors(a),
            }
        cells[r.cell.name] = {"grid": r.grid_source, "max_capacitance": r.max_capacitance,
                              "capacitance_F": r.capacitance,
                              "leakage_W": [[s, w] for s, w in r.leakage], "arcs": arcs,
                              "pin_power": [{"pin": g.pin, "when": g.when, "slews": list(g.slews),
                                             **{f"{e}_J": g.table(e) for e in g.edges}} for g in r.pin_power],
                              "negative_energy": negative_energies(r)}
        if r.constraints is not None:
            cells[r.cell.name]["constraints"] = constraint_record(r.constraints)
    return {"corner": corner_name, "netlists": netlist_words(extracted), "gmin": ch.GMIN,
            "cpu_seconds": round(cpu, 1), "wall_seconds": round(wall, 1), "points": points, "cache_hits": hits,
            "cells": cells}


def negative_energies(result) -> list[dict]:
    """Every written energy table that holds a value below zero: where, how
    many entries, and the least of them with its point."""
    out = []
    for arc in result.arcs:
        for edge in ("rise", "fall"):
            table = arc.energy_table(edge)
            found = [(v, s, c) for s, row in zip(arc.slews, table) for c, v in zip(arc.loads, row) if v < 0]
            if found:
                least = min(found)
                out.append({"group": f"{result.cell.output} related to {arc.pin}", "table": f"{edge}_power",
                            "entries": len(found), "of": len(arc.slews) * len(arc.loads), "least_J": least[0],
                            "slew": least[1], "load": least[2]})
    for group in result.pin_power:
        for edge in group.edges:
            found = [(v, s) for s, v in zip(group.slews, group.table(edge)) if v < 0]
            if found:
                least = min(found)
                out.append({"group": f"{group.pin}" + (f" when {group.when}" if group.when else ""),
                            "table": f"{edge}_power", "entries": len(found), "of": len(group.slews),
                            "least_J": least[0], "slew": least[1], "load": None})
    return out


def constraint_record(found) -> dict:
    """A latch's constraints in seconds, each table on its own indices, the
    checks between grid points and the checks of the written values."""
    widths, levels = found.worst_pulse()
    tables = {}
    for kind, edge in [(k, e) for k in ("setup", "hold") for e in ("rise", "fall")] + [("pulse", "rise")]:
        related, constrained = found.axis(kind, edge)
        tables[f"{kind}_{edge}"] = {
            "related": list(related), "constrained": None if constrained is None else list(constrained),
            "values_s": found.tables.get((kind, edge)) if kind != "pulse" else [widths],
            "added": found.added.get((kind, edge), {"related": [], "constrained": []}),
            "checked": found.checked.get((kind, edge), 0), "miss": found.misses.get((kind, edge))}
    return {
        "load": found.load, "runs": found.runs, "tables": tables,
        "pulse_s": {e: found.pulses[e] for e in ("rise", "fall")}, "pulse_worst_level": levels,
        "pulse_zero": [[e, s] for e, s in found.zero],
        "checks": [{"kind": c.kind, "edge": c.edge, "related": c.related, "constrained": c.constrained,
                    "value_s": c.value, "short_s": c.short, "at_value": c.at_value, "at_short": c.at_short,
                    "ok": c.ok} for c in found.checks],
    }


def _n(values) -> str:
    return ", ".join(f"{v:.6g}" for v in values) or "none"


def report_text(record: dict, command: str, stamp: str, path: Path) -> str:
    """A short report of one corner's characterisation, from its record."""
    lines = [f"# Liberty characterisation at {record['corner']}", "",
             f"Written by `{command}` on {stamp} from commit {_commit()} into `{path}`, "
             f"from {record['netlists']}. "
             f"{record['points']} points, {record['cache_hits']} of them from the cache, "
             f"{record['cpu_seconds'] / 60:.1f} core-minutes of ngspice and measurement, "
             f"{record['wall_seconds']:.0f} s. Every run uses gmin = {record['gmin']:g} S.", "",
             "| cell | related pin | sense | grid | slews added (ns) | loads added (pF) | middles checked | written |",
             "|---|---|---|---|---|---|---|---|"]
    for name, cell in record["cells"].items():
        short = name.removeprefix("sky130_fd_sc_hd__lpflow_")
        for pin, arc in cell["arcs"].items():
            miss = arc["miss"]
            state = "yes" if not miss else (f"no: {miss['ratio']:.2f} of the bound, {miss['edge']} "
                                            f"{miss['quantity']} at {miss['slew']:.4g} ns, {miss['load']:.4g} pF")
            lines.append(f"| {short} | {pin} | {arc['sense']} | {len(arc['slews'])} x {len(arc['loads'])} | "
                         f"{_n(sorted(arc['added_slews']))} | {_n(sorted(arc['added_loads']))} | "
                         f"{arc['centres_checked']} | {state} |")
    for name, cell in record["cells"].items():
        for pin, arc in cell["arcs"].items():
            for f in arc["fixed_checks"]:
                lines += ["", f"{name.removeprefix('sky130_fd_sc_hd__lpflow_')} {pin}: at the fixed check point "
                          f"(slew {f['slew']:.6g} ns, load {f['load']:.6g} pF) the worst table entry is the "
                          f"{f['edge']} {f['quantity']}, {f['table'] * 1e12:.2f} ps against {f['simulated'] * 1e12:.2f} "
                          f"ps from ngspice, {f['ratio']:.2f} of signoff's bound."]
    lines += ["", "| cell | grid | last load (pF) | pin capacitance, rise / fall (fF) | leakage by state (pW) |",
              "|---|---|---|---|---|"]
    for name, cell in record["cells"].items():
        short = name.removeprefix("sky130_fd_sc_hd__lpflow_")
        caps = "; ".join(f"{pin} {r * 1e15:.3f} / {f * 1e15:.3f}" for pin, (r, f) in cell["capacitance_F"].items())
        leak = "; ".join(f"{'&'.join(p if v else '!' + p for p, v in state.items())} {w * 1e12:.3g}"
                         for state, w in cell["leakage_W"])
        lines.append(f"| {short} | {cell['grid']} | {cell['max_capacitance']:.6g} | {caps} | {leak} |")
    negative = [(name, n) for name, cell in record["cells"].items() for n in cell["negative_energy"]]
    if negative:
        lines += ["", "Energies below zero are written only where the supplies took back more charge than "
                  "they gave over the window (the cell returned charge). They are listed below.", "",
                  "| cell | group | table | entries below zero | least (fJ) | at slew (ns), load (pF) |",
                  "|---|---|---|---|---|---|"]
        for name, n in negative:
            where = f"{n['slew']:.6g}" + ("" if n["load"] is None else f", {n['load']:.6g}")
            lines.append(f"| {name.removeprefix('sky130_fd_sc_hd__lpflow_')} | {n['group']} | {n['table']} | "
                         f"{n['entries']} of {n['of']} | {n['least_J'] * 1e15:.3f} | {where} |")
    for name, cell in record["cells"].items():
        if "constraints" in cell:
            lines += constraint_lines(name, cell["constraints"])
    return "\n".join(lines) + "\n"


def miss_text(miss: dict) -> str:
    """A constraint table's worst miss between grid points: where, and its values."""
    where = f"{miss['related']:g}" + ("" if miss["constrained"] is None else f" and {miss['constrained']:g}")
    return (f"{miss['ratio']:.2f} of the bound at slews {where} ns (table {miss['table'] * 1e12:.1f} ps, "
            f"search {miss['direct'] * 1e12:.1f} ps)")


def constraint_lines(name: str, found: dict) -> list[str]:
    short = name.removeprefix("sky130_fd_sc_hd__lpflow_")
    ps = lambda v: f"{v * 1e12:.1f}"
    lines = ["", f"{short}: setup_falling and hold_falling on D against SLEEP_B and min_pulse_width of SLEEP_B high "
             f"(ps; rows: SLEEP_B slew in ns; columns: D slew in ns), from {found['runs']} runs at a load of "
             f"{found['load']:g} pF"]
    for key, table in found["tables"].items():
        if key == "pulse_rise":
            continue
        lines += ["", f"| {key} | " + " | ".join(f"{c:g}" for c in table["constrained"]) + " |",
                  "|---|" + "---|" * len(table["constrained"])]
        for r, row in zip(table["related"], table["values_s"]):
            lines.append(f"| {r:g} | " + " | ".join(ps(v) for v in row) + " |")
    slews = found["tables"]["pulse_rise"]["related"]
    lines += ["", "| min_pulse_width of SLEEP_B high | " + " | ".join(f"{s:g}" for s in slews) + " |",
              "|---|" + "---|" * len(slews)]
    for edge in ("rise", "fall"):
        lines.append(f"| D = {int(edge == 'rise')} | " + " | ".join(ps(v) for v in found["pulse_s"][edge]) + " |")
    lines.append("| written (the greater) | " + " | ".join(ps(v) for v in found["tables"]["pulse_rise"]["values_s"][0])
                 + " |")
    if found["pulse_zero"]:
        lines += ["", zero_sentence(found["pulse_zero"])]
    lines += ["", "Between the grid points, each table was checked at the middle of every interval of its grid "
              "lines and of every cell. The grids and the checks of the last grid are given below.", "",
              "| table | grid | SLEEP_B slews added (ns) | D slews added (ns) | middles checked | worst miss left "
              "(of the bound) | written |", "|---|---|---|---|---|---|---|"]
    for key, table in found["tables"].items():
        size = f"{len(table['related'])}" + ("" if table["constrained"] is None else f" x {len(table['constrained'])}")
        miss = table["miss"]
        left = "none" if miss is None else miss_text(miss)
        lines.append(f"| {key} | {size} | {_n(sorted(table['added']['related']))} | "
                     f"{_n(sorted(table['added']['constrained']))} | {table['checked']} | {left} | "
                     f"{'no' if miss else 'yes'} |")
    lines += ["", "| check | slews (ns) | written (ps) | Q off its level there | 10% short (ps) | Q off there | held |",
              "|---|---|---|---|---|---|---|"]
    for c in found["checks"]:
        if c["short_s"] is None:
            short = "no shorter width | none"
        else:
            short = f"{ps(c['short_s'])} | {c['at_short']['worst']:.2%}"
        lines.append(f"| {c['kind']} {c['edge']} | {c['related']:g}, {c['constrained']:g} | {ps(c['value_s'])} | "
                     f"{c['at_value']['worst']:.2%} | {short} | {'yes' if c['ok'] else 'no'} |")
    return lines


def zero_sentence(zero: list) -> str:
    """Where the pulse-width search wrote zero, as (edge, slew) pairs."""
    parts = []
    for edge in ("rise", "fall"):
        slews = sorted(s for e, s in zero if e == edge)
        if slews:
            listed = ", ".join(f"{s:g}" for s in slews[:-1]) + (" and " if len(slews) > 1 else "") + f"{slews[-1]:g}"
            at = "SLEEP_B slews" if len(slews) > 1 else "a SLEEP_B slew"
            parts.append(f"D = {int(edge == 'rise')} at {at} of {listed} ns")
    if len(parts) != len({e for e, _ in zero}) or not parts:
        raise ch.CharacteriseError(f"garbled list of zero pulse widths: {zero}")
    return (f"The pulse width of {' and of '.join(parts)} is written as zero, because a pulse of zero "
            f"width between its 50% crossings already takes D's level there, and so does every wider pulse.")


PENDING_KEY = "asqcrit:liberty:arc:"
PENDING_KEY_EXTRACTED = "asqcrit:liberty_extracted:arc:"


def pending_mismatch(pending: Path, corner_name: str, left_out: set[tuple[str, str]],
                     key: str = PENDING_KEY, cells: set[str] | None = None) -> list[str]:
    """What the pending list gets wrong about the arcs left out at a corner:
    an arc left out with no row (KEY CELL/PIN/CORNER), or a row whose arc was
    written. Given cells (short names), rows of other cells are not judged,
    since this run wrote none of their arcs."""
    if not Path(pending).is_file():
        raise ch.CharacteriseError(f"pending list {pending} is missing")
    rows = set()
    for line in Path(pending).read_text().splitlines():
        words = line.split()
        if words and words[0].startswith(key):
            parts = words[0].removeprefix(key).split("/")
            if len(parts) != 3 or not all(parts):
                raise ch.CharacteriseError(f"pending row {words[0]} is not {key}CELL/PIN/CORNER")
            if len(words) < 2:
                raise ch.CharacteriseError(f"pending row {words[0]} gives no measured error")
            rows.add(tuple(parts))
    wanted = {(lib_cell(cell).short, pin, corner_name) for cell, pin in left_out}
    faults = [f"{cell} {pin} at {corner} is left out of the library, and {pending} has no row "
              f"{key}{cell}/{pin}/{corner} with its measured error"
              for cell, pin, corner in sorted(wanted - rows)]
    faults += [f"{pending} lists {key}{cell}/{pin}/{corner}, but that arc was written"
               for cell, pin, corner in sorted(r for r in rows - wanted if r[2] == corner_name
                                               and (cells is None or r[0] in cells))]
    return faults


def mapping_line(path: Path, folder: Path) -> str:
    """Maps the design to a written library and reads it in OpenSTA."""
    mapped = map_design(path, folder)
    paths = run_sta(path, mapped, folder)
    worst = paths["worst"]
    return (f"mapped {mapped.top} to {len(mapped.instances)} cells ({', '.join(mapped.cell_names())}), "
            f"depth {mapped.depth}; OpenSTA's worst path runs from {worst.start} to {worst.end} through "
            f"{len(worst.cells)} cells, {paths['rise'].delay * 1e12:.1f} ps from its rise and "
            f"{paths['fall'].delay * 1e12:.1f} ps from its fall, with no warning")


def run(args, runner_factory) -> int:
    args.corners = args.corners or list(CORNERS)
    unknown = [name for name in args.corners if name not in CORNERS]
    if unknown:
        raise ch.CharacteriseError(f"unknown corner {', '.join(unknown)}; known: {', '.join(CORNERS)}")
    extracted = getattr(args, "extracted", None)
    cells = [lib_cell(n) for n in (args.cells or (EXTRACTED if extracted else PLAIN))]
    own = [c.name for c in cells if c.netlist]
    if extracted and own:
        raise ch.CharacteriseError(f"{', '.join(own)} has no layout, so no extracted netlist; "
                                   f"--extracted takes the kit's cells only")
    netlists = "extracted" if extracted else "plain"
    out_root = Path(args.out)
    command = command_line(args)
    shown = project_path(extracted, "--extracted") if extracted else None
    shipped = shipped_liberty(HEADER_CORNER)
    header = read_header(shipped)
    kit_cells = [c for c in cells if not c.netlist]
    grids = {c.name: read_grid(shipped, c.name, c.output) for c in kit_cells}
    constraint_grids = {c.name: read_constraint_grid(shipped, c.name, *c.latch) for c in cells if c.latch}
    if not grids:
        grids = {"sky130_fd_sc_hd__lpflow_clkinvkapwr_8": read_grid(shipped, "sky130_fd_sc_hd__lpflow_clkinvkapwr_8", "Y")}
    failed = 0
    for name in args.corners:
        started, stamp = time.time(), time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        if extracted:
            setup = extracted_setup(name, [c.name for c in kit_cells], extracted)
        else:
            setup = kit_setup(name, [c.name for c in kit_cells])
        runner = runner_factory()
        try:
            results = ch.characterise(runner, setup, header, cells, grids,
                                      progress=lambda text: print(f"{name}: {text}", flush=True),
                                      constraint_grids=constraint_grids)
        finally:
            runner.close()
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        left_out = {(r.cell.name, a.pin) for r in results for a in r.arcs if a.miss}
        for r in results:
            if r.constraints is not None:
                data, enable = r.cell.latch
                left_out |= {(r.cell.name, constraint_key(enable if k == "pulse" else data, k, e))
                             for k, e in r.constraints.left_out()}
        folder = out_root / name
        folder.mkdir(parents=True, exist_ok=True)
        text = library_text(results, header, corner_of(name), banner(name, command, stamp, shown), left_out,
                            netlists=netlists)
        path = folder / f"{library_name(corner_of(name), netlists)}.lib"
        partial = path.with_name(f".{path.name}.partial-{os.getpid()}")
        partial.write_text(text)
        os.replace(partial, path)
        record = report(results, name, cpu, time.time() - started, runner.cache.hits + runner.simulated,
                        runner.cache.hits, shown)
        (folder / "characterisation.json").write_text(json.dumps(record, indent=1) + "\n")
        (folder / "characterisation.md").write_text(report_text(record, command, stamp, path))
        if args.sample:
            one = [r for r in results if args.sample in (r.cell.name, r.cell.short)]
            if not one:
                raise ch.CharacteriseError(f"--sample {args.sample} is not among the characterised cells")
            sample = folder / f"{library_name(corner_of(name), netlists)}.{one[0].cell.short}.lib"
            sample.write_text(library_text(one, header, corner_of(name), banner(name, command, stamp, shown),
                                           left_out, netlists=netlists))
            print(f"{name}: wrote the sample {sample}")
        for r in results:
            for a in r.arcs:
                added = len(a.added["slews"]), len(a.added["loads"])
                state = "left out" if a.miss else "written"
                print(f"{name}: {r.cell.short} {a.pin}->{r.cell.output} {a.sense()}, grid "
                      f"{len(a.slews)} x {len(a.loads)} ({added[0]} slews and {added[1]} loads added), {state}"
                      + (f": worst between-point error {a.miss['ratio']:.2f} of the bound "
                         f"({a.miss['edge']} {a.miss['quantity']} at {a.miss['slew']:.4g} ns, "
                         f"{a.miss['load']:.4g} pF)" if a.miss else ""))
        for r in results:
            if r.constraints is None:
                continue
            for c in r.constraints.checks:
                pin = r.cell.latch[1] if c.kind == "pulse" else r.cell.latch[0]
                short = ("no shorter width" if c.short is None else
                         f"{c.at_short['worst']:.2%} at {c.short * 1e12:.1f} ps (10% short)")
                print(f"{name}: {r.cell.short} {constraint_key(pin, c.kind, c.edge)} at slews {c.related:g} and "
                      f"{c.constrained:g} ns: {c.value * 1e12:.1f} ps, Q {c.at_value['worst']:.2%} of VDD off its "
                      f"level there, {short}: " + ("written" if c.ok else "left out"))
            for (kind, edge), (related, constrained) in r.constraints.axes.items():
                pin = r.cell.latch[1] if kind == "pulse" else r.cell.latch[0]
                size = f"{len(related)}" + ("" if constrained is None else f" x {len(constrained)}")
                miss = r.constraints.misses.get((kind, edge))
                state = ("written" if miss is None else
                         f"left out: {miss_text(miss)} after {lg.LEVELS} rounds of added slews")
                print(f"{name}: {r.cell.short} {constraint_key(pin, kind, edge)}: grid {size}, "
                      f"{r.constraints.checked[(kind, edge)]} middles checked, {state}")
            for edge, slew in r.constraints.zero:
                print(f"{name}: {r.cell.short} pulse width of D = {int(edge == 'rise')} at {slew:g} ns written as "
                      f"zero, because its zero-width pulse passed")
        if args.cells:
            print(f"{name}: the design is not mapped, because --cells writes a part of the library")
        else:
            try:
                print(f"{name}: {mapping_line(path, folder / 'mapped')}")
            except MappingError as exc:
                print(f"{name}: mapping failed: {exc}", file=sys.stderr)
                failed += 1
        if args.pending:
            faults = pending_mismatch(Path(args.pending), name, left_out,
                                      PENDING_KEY_EXTRACTED if extracted else PENDING_KEY,
                                      {r.cell.short for r in results})
            for fault in faults:
                print(f"{name}: {fault}", file=sys.stderr)
            failed += len(faults)
        print(f"{name}: wrote {path} ({runner.simulated} runs, {runner.cache.hits} from the cache, "
              f"{cpu / 60:.1f} core-minutes, {time.time() - started:.0f} s)")
    return 1 if failed else 0
