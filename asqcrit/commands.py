# =============================================================================
# commands.py : study, lookup, bench and rows commands
# =============================================================================
from __future__ import annotations

import argparse
import contextlib
import os
import shlex
import sys
import time
from collections import Counter
from pathlib import Path

from asqcrit import bench, chain, publish, report, ring_report, study, table
from asqcrit.corner import run_corner
from asqcrit.deck import DeckError
from asqcrit.executor import Runner, SchedulerError, SimulationError, dask_executor
from asqcrit.kit import CELLS, KitError, corner, kit_setup, setup_from_env
from asqcrit.search import SearchError
from asqcrit.signals import Interrupted
from asqcrit.strike import StrikeError

from asqcrit.liberty import kit_compare as kc
from asqcrit.liberty.characterise import CharacteriseError
from asqcrit.liberty.header import HeaderError
from asqcrit.liberty.mapping import MappingError
from asqcrit.liberty.measure import MeasureError
from asqcrit.liberty.ring import RingError
from asqcrit.liberty.write import WriteError

LibertyErrors = (CharacteriseError, HeaderError, kc.KitCompareError, MappingError, MeasureError, WriteError)
SEED = bench.SEED
TT_CORNERS = ["tt_n40C_1v80", "tt_025C_1v80", "tt_125C_1v80"]
SAMPLE = ["sky130_fd_sc_hd__lpflow_clkinvkapwr_8", "sky130_fd_sc_hd__lpflow_inputiso1p_1"]
# The CI sample's first cut (architecture section 6): inputiso1p_1's strike rows hold at
# tt_025C_1v80 alone. signoff/set.toml gives its playback rows the same corners and reason.
CUT_CORNERS = {"sky130_fd_sc_hd__lpflow_inputiso1p_1": ["tt_025C_1v80"]}
CUT_REASON = ("CI sample cut of architecture section 6: .ci/run took 57.2 minutes on two cores on an "
              "idle machine (commit f1f4bdc), past 54, so CI judges inputiso1p_1's strike rows at "
              "tt_025C_1v80 alone; signoff/release.toml is to judge every corner")
# The third cut: inputiso1p_1 is struck on its output and the NOR output alone, as
# the strike bench's --nodes in signoff/set.toml gives.
CUT_NODES = {"sky130_fd_sc_hd__lpflow_inputiso1p_1": ("X", "a_68_297#")}


class PathError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Checks before the first simulation
# -----------------------------------------------------------------------------
def _at_least_one(text: str) -> int:
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} is too few; it must be at least 1")
    return value


def _check_names(parser: argparse.ArgumentParser, args) -> None:
    """Every cell and corner is known and no cell, corner or model is named twice."""
    cells = []
    for name in args.cells or list(CELLS):
        try:
            cells.append(study.cell_spec(name).name)
        except KitError as exc:
            parser.error(f"--cells: {exc}")
    for name in args.corners:
        try:
            corner(name)
        except KitError as exc:
            parser.error(f"--corners: {exc}")
    for option, names in (("--cells", cells), ("--corners", args.corners), ("--models", args.models)):
        twice = [name for name, count in Counter(names).items() if count > 1]
        if twice:
            parser.error(f"{option} names {', '.join(twice)} twice")
    args.cells = cells


def _check_folder(path: Path, option: str) -> None:
    """A folder option names a folder, or a path below one where it can be made."""
    probe = path
    while not probe.exists() and not probe.is_symlink() and probe.parent != probe:
        probe = probe.parent
    if not probe.is_dir():
        where = "is a file" if probe == path else f"lies below {probe}, which is a file"
        raise PathError(f"{option} {path} {where}, not a folder")
    if not os.access(probe, os.W_OK | os.X_OK):
        raise PathError(f"{option} {path}: {probe} is not writable")


def output_folders(args) -> tuple[Path, Path, Path]:
    """The build, reports and tables folders, resolved so that a linked output
    folder is replaced behind its link, and checked."""
    build, reports, tables = (Path(p).expanduser().resolve() for p in (args.build, args.reports, args.tables))
    _check_outputs(build, reports, tables)
    return build, reports, tables


def _check_outputs(build: Path, reports: Path, tables: Path) -> None:
    """The build folder and its parts, and the two output folders, which are put
    in place by rename beside themselves."""
    for path in (build, build / "cache", build / "run"):
        _check_folder(path, "--build")
    here = Path.cwd().resolve()
    for path, option in ((reports, "--reports"), (tables, "--tables")):
        _check_folder(path, option)
        if path == here or here.is_relative_to(path):
            raise PathError(f"{option} {path} holds the working folder, which would be replaced")
        if path.exists():
            _check_folder(path.parent, option)
        if build == path or build.is_relative_to(path):
            raise PathError(f"{option} {path} holds the build folder {build}")
        mounts = publish.mounts_at_or_below(path)
        if mounts:
            raise PathError(f"{option} {path} is or holds the mount point {mounts[0]}, which is never replaced")
        blocked = publish.unreadable(path)
        if blocked:
            raise PathError(f"{option} {path} holds {blocked[0]}, which cannot be read to carry it over")
    if reports == tables or reports.is_relative_to(tables) or tables.is_relative_to(reports):
        raise PathError(f"--reports {reports} and --tables {tables} must be separate folders")


@contextlib.contextmanager
def _running(runner: Runner):
    """A runner that is aborted on any exception or signal and closed after."""
    try:
        yield runner
    except BaseException:
        runner.abort()
        raise
    finally:
        runner.close()


# -----------------------------------------------------------------------------
# Commands
# -----------------------------------------------------------------------------
def run_record(args, runner: Runner, cases: list, command: str, started: float) -> dict:
    return {
        "command":               command,
        "date":                  time.strftime("%Y-%m-%d"),
        "seed":                  SEED,
        "corners":               args.corners,
        "cells":                 args.cells,
        "models":                args.models,
        "cases":                 len(cases),
        "points":                runner.cache.hits + runner.simulated,
        "simulated":             runner.simulated,
        "cache_hits":            runner.cache.hits,
        "repeated":              runner.repeated,
        "garbled_cache_entries": runner.cache.garbled,
        "workers":               runner.workers if not args.scheduler else f"Dask at {args.scheduler}",
        "cores":                 len(os.sched_getaffinity(0)),
        "seconds":               round(time.time() - started, 1),
        "highest_strike_let":    round(study.StrikeCircuit.highest_let, 4),
    }


def _study(args) -> int:
    build, reports, tables = output_folders(args)

    # every corner's set-up and circuits before the first simulation
    plans = []
    for name in args.corners:
        setup = kit_setup(name, args.cells)
        plans.append((setup, study.build_circuits(setup, args.cells, args.models)))

    executor = dask_executor(args.scheduler) if args.scheduler else None
    started = time.time()
    study.StrikeCircuit.highest_let = 0.0
    cases = []
    with _running(Runner(build, args.workers, executor=executor)) as runner:
        for setup, circuits in plans:
            cases += run_corner(runner, setup, args.cells, args.models, seed=SEED,
                                      circuits=circuits)
    command = recorded_command(sys.argv[1:])
    record = run_record(args, runner, cases, command, started)
    written = report.write_reports(cases, reports, tables, command, record)
    print(f"{len(cases)} cases; {runner.simulated} points simulated, {runner.cache.hits} from the cache, "
          f"{runner.repeated} repeated within this run; reports in {reports}/, {written} lookup files in {tables}/")
    return 0


# Options that only place files or choose workers, left out of a recorded command
UNRECORDED = ("--build", "--workers", "--scheduler", "--out")


def recorded_command(argv: list[str]) -> str:
    """The command for a report's record, without the options that only place
    files or choose workers, which name scratch folders."""
    words, skip = [], False
    for word in argv:
        if skip:
            skip = False
            continue
        name = word.split("=", 1)[0]
        if name in UNRECORDED:
            skip = "=" not in word
            continue
        words.append(word)
    return " ".join(["asqcrit", *(shlex.quote(w) for w in words)])


def _lookup(args) -> int:
    case, tables = table.load_json(Path(args.file))
    if not isinstance(case.get("corner"), str):
        raise table.TableError(f"{args.file} names no corner")
    if args.model not in tables:
        raise table.TableError(f"{args.file} holds no model {args.model!r}; it holds {', '.join(tables)}")
    charge, width = tables[args.model]
    where = f"{args.model} at {case['corner']}"
    if width is None:
        # a case with no width table still answers below its critical LET
        if charge is not None and 0 < args.let <= table.LET_TOP and args.let < charge.let_crit(args.load * 1e-15):
            print(f"{where}: no upset")
            return 0
        raise table.TableError(f"{args.file} holds no width table for {args.model}")
    print(f"{where}: {width.lookup(args.let, args.load * 1e-15).text()}")
    return 0


def _bench(args) -> int:
    if args.nodes and args.name != "strike":
        raise study.StudyError(f"--nodes chooses the struck nodes of the strike bench, not of {args.name}")
    cells = [args.cell] if args.cell else []
    names = [study.cell_spec(c).name for c in cells]
    names += [c for c in bench.BENCH_CELLS.get(args.name, []) if c not in names]
    setup = setup_from_env(args.corner, names, bench.BENCH_NETLISTS.get(args.name))
    chosen = {"nodes": tuple(args.nodes)} if args.nodes else {}
    with _running(Runner(Path(args.build), args.workers, progress=False)) as runner:
        figures = bench.BENCHES[args.name](runner, setup, args.cell, **chosen)
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


def _chain(args) -> int:
    """The chain benches at each corner, written to one report."""
    out = Path(args.out).expanduser().resolve()
    if out.is_dir() or not out.parent.is_dir():
        raise PathError(f"--out {args.out} must name a file in a folder that exists")
    setups = [kit_setup(name, []) for name in args.corners]
    started = time.time()
    with _running(Runner(Path(args.build), args.workers, progress=False)) as runner:
        studies = [chain.study_corner(runner, setup, robust=not args.no_phase) for setup in setups]
    command = recorded_command(sys.argv[1:])
    record = (f"{time.strftime('%Y-%m-%d')}, {runner.simulated} points simulated and "
              f"{runner.cache.hits} from the cache in {time.time() - started:.0f} s")
    partial = out.with_name(f".{out.name}.partial-{os.getpid()}")
    partial.write_text(chain.report(studies, command, record))
    os.replace(partial, out)
    for study in studies:
        result = study.result
        print(f"{result.corner}: stage delay {result.stage_delay * 1e12:.1f} ps, worst decode ratio "
              f"{chain.verdict_text(result)}")
        for side, (_, moved) in study.moved.items():
            print(f"{result.corner}: hold {chain.QUARTER:g} stage delay {side}: {chain.verdict_text(moved)}")
    print(f"wrote {out}")
    return 0


def _ring(args) -> int:
    """Both ring periods at each corner, into one report and its record."""
    from asqcrit.liberty.command import _commit
    out = Path(args.out).expanduser().resolve()
    if out.is_dir() or not out.parent.is_dir() or out.suffix != ".md":
        raise PathError(f"--out {args.out} must name a .md file in a folder that exists")
    started = time.time()
    with _running(Runner(Path(args.build), args.workers, progress=False)) as runner:
        studies = ring_report.study_ring(runner, args.corners, Path(args.libraries), Path(args.build))
    command = recorded_command(sys.argv[1:])
    generated = (f"Generated by `{command}` on {time.strftime('%Y-%m-%d')} from commit {_commit()}, "
                 f"{runner.simulated} points simulated and {runner.cache.hits} from the cache in "
                 f"{time.time() - started:.0f} s")
    for found in studies:
        r = found.ring
        print(f"{r.corner}: OpenSTA {r.sta.period * 1e9:.4f} ns, ngspice {r.spice.period * 1e9:.4f} ns, "
              f"error {r.error_pct:.2f}%, step check {r.spice.check_pct:.4f}%, period over "
              f"{2 * ring_report.ring.STAGES} {r.stage_delay * 1e12:.2f} ps, chain's stage delay "
              f"{found.chain.stage_delay * 1e12:.2f} ps")
    for path in ring_report.write(studies, out, generated):
        print(f"wrote {path}")
    return 0


def _kit_compare(args) -> int:
    """Written libraries against the kit's Liberty, signoff's figures, and one
    arc under both model sets, into one report."""
    from asqcrit.liberty.command import HEADER_CORNER, _commit, command_line, project_path
    from asqcrit.liberty.header import read_header, shipped_liberty
    out = Path(args.out).expanduser().resolve()
    if out.is_dir() or not out.parent.is_dir() or out.suffix != ".md":
        raise PathError(f"--out {args.out} must name a .md file in a folder that exists")
    command = command_line(args, "kit-compare", ("library", "report", "arc_corners"), ("library", "report"),
                           ("library", "report"))
    folders = args.library or list(kc.LIBRARIES)
    report_paths = args.report or list(kc.REPORTS)
    for option, given in (("--library", folders), ("--report", report_paths)):
        twice = [path for path, count in Counter(Path(p).resolve() for p in given).items() if count > 1]
        if twice:
            raise PathError(f"{option} names {twice[0]} twice")

    # every file read before the first simulation
    libraries = [kc.compare_library(Path(folder), project_path(folder, "--library")) for folder in folders]
    kc.check_distinct(libraries)
    reports = [(project_path(path, "--report"), kc.load_report(Path(path))) for path in report_paths]
    signoff = kc.signoff_corners(libraries, reports)
    header = read_header(shipped_liberty(HEADER_CORNER))

    started = time.time()
    with _running(Runner(Path(args.build), args.workers, progress=False)) as runner:
        delays = kc.measure_model_sets(runner, args.arc_corners, header,
                                       lambda name, models: kit_setup(name, [kc.ARC_CELL], models=models))
    generated = (f"Generated by `{command}` on {time.strftime('%Y-%m-%d')} from commit {_commit()}, "
                 f"{runner.simulated} runs simulated and {runner.cache.hits} from the cache in "
                 f"{time.time() - started:.0f} s")
    partial = out.with_name(f".{out.name}.partial-{os.getpid()}")
    partial.write_text("\n".join(kc.report_lines(libraries, signoff, delays, generated)))
    os.replace(partial, out)

    # summary
    for found in libraries:
        if found.kit is None:
            print(f"{found.corner}: the kit ships no Liberty, so the {found.netlists} library is not compared")
            continue
        ratios = [p.ratio for c in found.cells for p in (c.leakage, *(x for _, pairs in c.pins for x in pairs))]
        print(f"{found.corner}: {found.netlists} library, {len(found.cells)} cells compared, ratios to the kit's "
              f"{min(ratios):.3f} to {max(ratios):.3f}")
        if found.lacking:
            print(f"{found.corner}: the {found.netlists} library does not hold "
                  f"{', '.join(kc.short_name(n) for n in found.lacking)}")
    for s in signoff:
        print(f"{s.corner}: {s.kind} reference median {s.median_pct:.3g}% (bound {s.bound_pct:g}%), worst arcs "
              f"item {s.worst.name} at {s.worst.ratio:.2f} of its bound")
    for name, _ in reports:
        if name not in {s.report for s in signoff}:
            print(f"{name} judges no library compared here and was not used")
    for d in delays:
        print(f"{d.corner}: {d.models} models, rise {d.rise * 1e12:.2f} ps, fall {d.fall * 1e12:.2f} ps")
    print(f"wrote {out}")
    return 0


def _liberty(args) -> int:
    from asqcrit.liberty import command
    return command.run(args, lambda: Runner(Path(args.build), args.workers, progress=False))


def _rows(args) -> int:
    """Spec rows of the strike benches, one for each case and model."""
    lines = [
        "# signoff/set.strike.toml: generated by `python3 -m asqcrit rows`; do not edit.",
        "# One stretch row for each struck case and current model, found from the",
        f"# operating point at {args.corner}, so that signoff records every critical charge.",
    ]
    out = Path(args.out).resolve()
    if out.is_dir() or not out.parent.is_dir():
        raise PathError(f"--out {args.out} must name a file in a folder that exists")
    with _running(Runner(Path(args.build), args.workers, progress=False)) as runner:
        for cell in map(study.cell_spec, SAMPLE):
            setup = kit_setup(args.corner, [cell.name])
            circuit = study.StrikeCircuit(setup, cell, study.s.model("dexp"))
            for case in study.find_cases(runner, setup, {cell.name: circuit}):
                if cell.name in CUT_NODES and case.junction.node not in CUT_NODES[cell.name]:
                    continue
                for model in ("dexp", "bias"):
                    figure = bench.figure_name(case, model)
                    lines += [
                        "",
                        "[[spec]]",
                        f'name = "{figure.replace("qcrit_", f"qcrit.{cell.short}.", 1)}"',
                        f'figure = "strike_{cell.short}.{figure}"',
                        'unit = "fC"',
                        f'about = "critical charge, {model} model, {case.name}"',
                        "stretch = true",
                    ]
                    if cell.name in CUT_CORNERS:
                        corners = ", ".join(f'"{c}"' for c in CUT_CORNERS[cell.name])
                        lines += [f"corners = [{corners}]", f'reason = "{CUT_REASON}"']
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"wrote {args.out}")
    return 0


def argument_parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(prog="asqcrit", description="SET characterisation of sky130 cells")
    parser.add_argument("--build", default="build", help="folder for run folders and the cache")
    parser.add_argument("--workers", type=_at_least_one, default=None,
                        help="ngspice processes at once (default: cores)")
    # the same two options after a command, where they override those before it
    running = argparse.ArgumentParser(add_help=False)
    running.add_argument("--build", default=argparse.SUPPRESS,
                         help="folder for run folders and the cache (default: build)")
    running.add_argument("--workers", type=_at_least_one, default=argparse.SUPPRESS,
                         help="ngspice processes at once (default: cores)")
    sub = parser.add_subparsers(dest="command", required=True)

    run = sub.add_parser("study", parents=[running], help="critical charge and widths of the studied cells")
    run.add_argument("--cells", nargs="+", help="cells by full or short name (default: all studied)")
    run.add_argument("--corners", nargs="+", default=TT_CORNERS, help="corners (default: the three tt)")
    run.add_argument("--models", nargs="+", default=["dexp", "bias"], choices=["dexp", "bias"],
                     help="current models (default: both)")
    run.add_argument("--reports", default="reports", help="folder for the reports")
    run.add_argument("--tables", default="tables", help="folder for the lookup files")
    run.add_argument("--scheduler", help="address of a Dask scheduler (default: local process pool)")
    run.set_defaults(handler=_study)

    look = sub.add_parser("lookup", help="generated width for a LET and load from a lookup file")
    look.add_argument("file")
    look.add_argument("--model", default="dexp", choices=["dexp", "bias"],
                      help="current model (default: dexp, the double exponential)")
    look.add_argument("--let", type=float, required=True, help="MeV cm2/mg")
    look.add_argument("--load", type=float, required=True, help="fF")
    look.set_defaults(handler=_lookup)

    one = sub.add_parser("bench", parents=[running], help="a sign-off bench; prints name = value figures")
    one.add_argument("name", choices=sorted(bench.BENCHES))
    one.add_argument("--cell")
    one.add_argument("--corner", default="tt_025C_1v80", help="corner outside signoff")
    one.add_argument("--nodes", nargs="+", help="strike bench: only the cases struck on these nodes")
    one.set_defaults(handler=_bench)

    capture = sub.add_parser("chain", parents=[running], help="chain benches at each corner, into one report")
    capture.add_argument("--corners", nargs="+", default=TT_CORNERS, help="corners (default: the three tt)")
    capture.add_argument("--out", default="reports/chain.md", help="report file")
    capture.add_argument("--no-phase", action="store_true",
                         help="leave out the hold phase and the runs with the hold moved")
    capture.set_defaults(handler=_chain)

    loop = sub.add_parser("ring", parents=[running], help="ring period by OpenSTA and by ngspice at each corner")
    loop.add_argument("--corners", nargs="+", default=TT_CORNERS, help="corners (default: the three tt)")
    loop.add_argument("--libraries", default="build/lib", help="folder of the written libraries, one folder a corner")
    loop.add_argument("--out", default="reports/ring.md", help="report file; its record is written beside it as .json")
    loop.set_defaults(handler=_ring)

    lib = sub.add_parser("liberty", parents=[running], help="Liberty of the lpflow cells and the stage")
    lib.add_argument("--corners", nargs="*", default=["tt_025C_1v80"],
                     help="corners (default: tt_025C_1v80; given with no corner: all five)")
    lib.add_argument("--cells", nargs="+", help="cells by full or short name (default: the six lpflow cells and the stage)")
    lib.add_argument("--out", default="build/lib", help="folder of the written libraries, one folder a corner")
    lib.add_argument("--extracted", metavar="FOLDER",
                     help="characterise from the netlists CELL.spice that signoff extract wrote into FOLDER "
                          "(default: the kit's SPICE netlists); the library is named asqcrit_lpflow_extracted "
                          "and holds the six lpflow cells")
    lib.add_argument("--sample", help="also write this one cell alone beside the library")
    lib.add_argument("--pending", help="pending list that must name every arc left out, and no arc written "
                                       "(rows asqcrit:liberty:arc:CELL/PIN/CORNER, or asqcrit:liberty_extracted:arc: "
                                       "with --extracted); exit 1 otherwise")
    lib.set_defaults(handler=_liberty)

    kit = sub.add_parser("kit-compare", parents=[running],
                         help="written libraries against the kit's Liberty, and one arc under both model sets")
    kit.add_argument("--library", action="append", metavar="FOLDER",
                     help="corner folder of a written library, plain or from extracted netlists (as "
                          "build/lib/tt_025C_1v80); the folder's name gives the corner. Repeat for each library "
                          f"(default: {', '.join(kc.LIBRARIES)})")
    kit.add_argument("--report", action="append", metavar="FILE",
                     help="signoff's report.json; each library compared takes its figures from the one report "
                          "that judges its corner and kind. Repeat for each report, and every report given must "
                          f"exist (default: {', '.join(kc.REPORTS)})")
    kit.add_argument("--arc-corners", nargs="+", default=list(kc.KIT_CORNERS),
                     help="corners of the arc run under both model sets (default: the kit's three)")
    kit.add_argument("--out", default="reports/kit_compare.md", help="report file")
    kit.set_defaults(handler=_kit_compare)

    rows = sub.add_parser("rows", parents=[running], help="write the strike benches' spec rows")
    rows.add_argument("--corner", default="tt_025C_1v80")
    rows.add_argument("--out", default="signoff/set.strike.toml")
    rows.set_defaults(handler=_rows)
    return parser


def main(argv: list[str] | None = None) -> int:
    """Parses the arguments and runs one command; stop signals are handled by the caller."""
    parser = argument_parser()
    args = parser.parse_args(argv)
    if args.command == "study":
        _check_names(parser, args)
    if args.command in ("chain", "liberty", "ring"):
        for name in args.corners:
            try:
                corner(name)
            except KitError as exc:
                parser.error(f"--corners: {exc}")
    if args.command == "kit-compare":
        for name in args.arc_corners:
            try:
                corner(name)
            except KitError as exc:
                parser.error(f"--arc-corners: {exc}")
        twice = [name for name, count in Counter(args.arc_corners).items() if count > 1]
        if twice:
            parser.error(f"--arc-corners names {', '.join(twice)} twice")
    try:
        return args.handler(args)
    except Interrupted as stop:
        stop.command = args.command
        raise
    except (KitError, DeckError, StrikeError, SearchError, SimulationError, SchedulerError,
            PathError, publish.PublishError, study.StudyError, table.TableError, chain.ChainError,
            chain.DecodeError, RingError, ring_report.RingReportError, *LibertyErrors) as exc:
        print(f"asqcrit: {exc}", file=sys.stderr)
        return 1
    except OSError as exc:
        where = f" ({exc.filename})" if exc.filename else ""
        print(f"asqcrit: {exc.strerror or exc}{where}", file=sys.stderr)
        return 1
    except RuntimeError as exc:
        print(f"asqcrit: {exc}", file=sys.stderr)
        return 1
