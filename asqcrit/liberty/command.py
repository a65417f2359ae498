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

from asqcrit.kit import corner as corner_of, kit_setup
from asqcrit.liberty import characterise as ch
from asqcrit.liberty.cells import PLAIN, lib_cell
from asqcrit.liberty.header import read_grid, read_header, shipped_liberty
from asqcrit.liberty.mapping import MappingError, map_design, run_sta
from asqcrit.liberty.write import library_name, library_text

# Units, thresholds, slew derate and the driver waveform come from this shipped
# file at every corner (architecture section 5.1), and so do the kit cells' index grids.
HEADER_CORNER = "tt_025C_1v80"


def _commit() -> str:
    try:
        out = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                             check=False, stdin=subprocess.DEVNULL)
    except OSError:
        return "no git"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                           text=True, check=False, stdin=subprocess.DEVNULL).stdout.strip()
    return (out.stdout.strip() or "no commit") + (" with local changes" if dirty else "")


def banner(corner_name: str, command: str, started: str) -> str:
    return (f"Written by asqcrit/liberty (command: {command}) on {started} from commit {_commit()}. "
            f"Every table is from asqcrit's own ngspice runs at {corner_name}; only units, thresholds, "
            f"slew derate, the driver waveform and the kit cells' index grids were read from the shipped "
            f"sky130_fd_sc_hd__{HEADER_CORNER} Liberty. doc/liberty.rst defines each figure.")


def report(results, corner_name: str, cpu: float, wall: float, points: int, hits: int) -> dict:
    cells = {}
    for r in results:
        arcs = {}
        for a in r.arcs:
            arcs[a.pin] = {
                "sense": a.sense(), "slews": list(a.slews), "loads": list(a.loads),
                "added_slews": a.added["slews"], "added_loads": a.added["loads"],
                "centres_checked": a.checked, "miss": a.miss,
            }
        cells[r.cell.name] = {"grid": r.grid_source, "max_capacitance": r.max_capacitance,
                              "capacitance_F": r.capacitance,
                              "leakage_W": [[s, w] for s, w in r.leakage], "arcs": arcs}
    return {"corner": corner_name, "gmin": ch.GMIN, "cpu_seconds": round(cpu, 1), "wall_seconds": round(wall, 1),
            "points": points, "cache_hits": hits, "cells": cells}


def _n(values) -> str:
    return ", ".join(f"{v:.6g}" for v in values) or "none"


def report_text(record: dict, command: str, stamp: str, path: Path) -> str:
    """A short report of one corner's characterisation, from its record."""
    lines = [f"# Liberty characterisation at {record['corner']}", "",
             f"Written by `{command}` on {stamp} from commit {_commit()} into `{path}`. "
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
    lines += ["", "| cell | grid | last load (pF) | pin capacitance, rise / fall (fF) | leakage by state (pW) |",
              "|---|---|---|---|---|"]
    for name, cell in record["cells"].items():
        short = name.removeprefix("sky130_fd_sc_hd__lpflow_")
        caps = "; ".join(f"{pin} {r * 1e15:.3f} / {f * 1e15:.3f}" for pin, (r, f) in cell["capacitance_F"].items())
        leak = "; ".join(f"{'&'.join(p if v else '!' + p for p, v in state.items())} {w * 1e12:.3g}"
                         for state, w in cell["leakage_W"])
        lines.append(f"| {short} | {cell['grid']} | {cell['max_capacitance']:.6g} | {caps} | {leak} |")
    return "\n".join(lines) + "\n"


PENDING_KEY = "asqcrit:liberty:arc:"


def pending_mismatch(pending: Path, corner_name: str, left_out: set[tuple[str, str]]) -> list[str]:
    """What the pending list gets wrong about the arcs left out at a corner:
    an arc left out with no row (asqcrit:liberty:arc:CELL/PIN/CORNER), or a row
    whose arc was written."""
    if not Path(pending).is_file():
        raise ch.CharacteriseError(f"pending list {pending} is missing")
    rows = set()
    for line in Path(pending).read_text().splitlines():
        words = line.split()
        if words and words[0].startswith(PENDING_KEY):
            parts = words[0].removeprefix(PENDING_KEY).split("/")
            if len(parts) != 3 or not all(parts):
                raise ch.CharacteriseError(f"pending row {words[0]} is not {PENDING_KEY}CELL/PIN/CORNER")
            if len(words) < 2:
                raise ch.CharacteriseError(f"pending row {words[0]} gives no measured error")
            rows.add(tuple(parts))
    wanted = {(lib_cell(cell).short, pin, corner_name) for cell, pin in left_out}
    faults = [f"{cell} {pin} at {corner} is left out of the library, and {pending} has no row "
              f"{PENDING_KEY}{cell}/{pin}/{corner} with its measured error"
              for cell, pin, corner in sorted(wanted - rows)]
    faults += [f"{pending} lists {PENDING_KEY}{cell}/{pin}/{corner}, but that arc was written"
               for cell, pin, corner in sorted(r for r in rows - wanted if r[2] == corner_name)]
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
    cells = [lib_cell(n) for n in (args.cells or PLAIN)]
    out_root = Path(args.out)
    command = "asqcrit " + " ".join(shlex.quote(a) for a in sys.argv[1:])
    shipped = shipped_liberty(HEADER_CORNER)
    header = read_header(shipped)
    kit_cells = [c for c in cells if not c.netlist]
    grids = {c.name: read_grid(shipped, c.name, c.output) for c in kit_cells}
    if not grids:
        grids = {"sky130_fd_sc_hd__lpflow_clkinvkapwr_8": read_grid(shipped, "sky130_fd_sc_hd__lpflow_clkinvkapwr_8", "Y")}
    failed = 0
    for name in args.corners:
        started, stamp = time.time(), time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        setup = kit_setup(name, [c.name for c in kit_cells])
        runner = runner_factory()
        try:
            results = ch.characterise(runner, setup, header, cells, grids,
                                      progress=lambda text: print(f"{name}: {text}", flush=True))
        finally:
            runner.close()
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        left_out = {(r.cell.name, a.pin) for r in results for a in r.arcs if a.miss}
        folder = out_root / name
        folder.mkdir(parents=True, exist_ok=True)
        text = library_text(results, header, corner_of(name), banner(name, command, stamp), left_out)
        path = folder / f"{library_name(corner_of(name))}.lib"
        partial = path.with_name(f".{path.name}.partial-{os.getpid()}")
        partial.write_text(text)
        os.replace(partial, path)
        record = report(results, name, cpu, time.time() - started, runner.cache.hits + runner.simulated,
                        runner.cache.hits)
        (folder / "characterisation.json").write_text(json.dumps(record, indent=1) + "\n")
        (folder / "characterisation.md").write_text(report_text(record, command, stamp, path))
        if args.sample:
            one = [r for r in results if args.sample in (r.cell.name, r.cell.short)]
            if not one:
                raise ch.CharacteriseError(f"--sample {args.sample} is not among the characterised cells")
            sample = folder / f"{library_name(corner_of(name))}.{one[0].cell.short}.lib"
            sample.write_text(library_text(one, header, corner_of(name), banner(name, command, stamp), left_out))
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
        if args.cells:
            print(f"{name}: the design is not mapped, because --cells writes a part of the library")
        else:
            try:
                print(f"{name}: {mapping_line(path, folder / 'mapped')}")
            except MappingError as exc:
                print(f"{name}: mapping failed: {exc}", file=sys.stderr)
                failed += 1
        if args.pending:
            faults = pending_mismatch(Path(args.pending), name, left_out)
            for fault in faults:
                print(f"{name}: {fault}", file=sys.stderr)
            failed += len(faults)
        print(f"{name}: wrote {path} ({runner.simulated} runs, {runner.cache.hits} from the cache, "
              f"{cpu / 60:.1f} core-minutes, {time.time() - started:.0f} s)")
    return 1 if failed else 0
