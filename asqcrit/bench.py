# =============================================================================
# bench.py : sign-off command benches that print figures
# =============================================================================
from __future__ import annotations

import os
from pathlib import Path

from asqcrit import chain as c
from asqcrit import convergence as cv
from asqcrit import strike as s
from asqcrit.deck import Circuit, Point, fmt, template
from asqcrit.executor import Runner
from asqcrit.kit import KitError, Setup, cell_spec
from asqcrit.liberty import between as bt
from asqcrit.liberty import mapping as mp
from asqcrit.liberty import ring as rg
from asqcrit.liberty.cells import PLAIN, lib_cell
from asqcrit.liberty.header import read_header
from asqcrit.liberty.write import library_name
from asqcrit.measure import least
from asqcrit.search import NO_UPSET, START_CHARGE
from asqcrit.corner import run_corner
from asqcrit.study import LOAD, WINDOW, build_circuits, find_cases
from asqcrit.tables import worst

SEED                = 20261222
MODELS              = ["dexp", "bias"]
HAND_LET            = 10.0
HAND_CAP            = 1e-12
HAND_HOLD           = 1.8
LIBRARIES           = Path("build/lib")             # written by asqcrit liberty, one folder a corner
LIBRARIES_EXTRACTED = Path("build/lib_extracted")   # the same from the extracted netlists
EXTRACTED_NETLISTS  = Path("build/extracted")       # written by signoff extract
LATCH               = "sky130_fd_sc_hd__lpflow_inputisolatch_1"


# -----------------------------------------------------------------------------
# Charge delivered into a held node
# -----------------------------------------------------------------------------
def charge_point(setup: Setup, model) -> Point:
    param = f"{model.param}_hand"
    text = template("charge.spice").substitute(
        model=model.name,
        header=setup.header.rstrip(),
        netlist=setup.netlist([]).rstrip(),
        model_subckt=model.subckt.rstrip(),
        params=f"{param}=0",
        options=f".options {model.options}" if model.options else "",
        vdd=fmt(HAND_HOLD),
        cap=fmt(HAND_CAP),
        strike=s.strike_lines(model, "hand", "node", "0", param),
    )
    circuit = Circuit.build(text, {param: 0.0})
    charge = s.charge_from_let(HAND_LET, model.depth_um)
    stop = model.t_strike + WINDOW
    return Point.make(circuit, {param: model.value(charge)},
                      f"tran {fmt(model.step)} {fmt(stop)} 0 {fmt(model.step)}",
                      stop, ("v(node)",), "charge", node="v(node)", cap=HAND_CAP)


def delivered_charge(runner: Runner, setup: Setup, model_name: str) -> float:
    point = charge_point(setup, s.model(model_name))
    return runner.run([point])[point.key]["charge"]


# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------
def let_to_charge(runner: Runner, setup: Setup, cell: str | None) -> list[tuple[str, float]]:
    return [("charge_pC", delivered_charge(runner, setup, "dexp") * 1e12)]


def bias_model_charge(runner: Runner, setup: Setup, cell: str | None) -> list[tuple[str, float]]:
    return [("charge_pC", delivered_charge(runner, setup, "bias") * 1e12)]


def junction_bias(runner: Runner, setup: Setup, cell: str | None) -> list[tuple[str, float]]:
    """Least quiescent reverse bias over VDD, read from one strike point of each junction."""
    spec = cell_spec(cell)
    sc = build_circuits(setup, [spec.name], ["dexp"])[(spec.name, "dexp")]
    cases = find_cases(runner, setup, {spec.name: sc})
    vdd = setup.corner.vdd
    points = {case_label(case): sc.point(case.state, case.junction, START_CHARGE, LOAD, case.rest_high,
                                         upset_only=True)
              for case in cases}
    figures = runner.run(list(points.values()))
    ratios = {f"bias_{label}": figures[p.key]["bias"] / vdd for label, p in points.items()}
    name, value = least(ratios)
    print(f"least reverse bias at {name.removeprefix('bias_')}")
    return list(ratios.items()) + [("least_bias_over_vdd", value)]


def strike(runner: Runner, setup: Setup, cell: str | None, nodes: tuple[str, ...] | None = None
           ) -> list[tuple[str, float]]:
    """Critical charge of every case, or of the cases struck on nodes, and the
    worst playback error of their tables."""
    spec = cell_spec(cell)
    cases = run_corner(runner, setup, [spec.name], MODELS, widths=False, tables=True, seed=SEED, nodes=nodes)
    figures = []
    jobs = []
    for case in cases:
        for name in MODELS:
            result = case.results[name]
            label = figure_name(case, name)
            if result.search.failed:
                print(f"{label}: {result.search.failed}")
            elif result.critical is None:
                print(f"{label}: {NO_UPSET}")
            else:
                figures.append((label, result.critical * 1e15))
            jobs.append(result.tables)
    for job in jobs:
        if job.gap_loads:
            print(f"{job.name}: loads inserted by the gap rule at "
                  f"{', '.join(f'{load * 1e15:.4g}' for load in sorted(job.gap_loads))} fF")
        for check in job.bias_checks:
            print(f"{job.name}: forward-bias check at {check.load * 1e15:.4g} fF, window "
                  f"{check.window * 100:.4f}%: {check.outcome() or 'held'}")
        for key, why in job.pending_rows():
            print(f"pending {key}: {why}")
        for note in job.notes:
            print(f"{job.name}: {note}")
        for what, let, load, ratio, table, direct in job.width_errors:
            if what.startswith("edge score point"):
                shown = [f"{w * 1e12:.2f} ps" if isinstance(w, float) else str(w) for w in (table, direct)]
                print(f"{job.name}: {what}, {load * 1e15:g} fF: table {shown[0]}, direct {shown[1]}, "
                      f"{ratio:.3f} of the bound")
    for row, errors in (("width_playback", [e for j in jobs for e in j.width_errors]),
                        ("charge_playback", [e for j in jobs for e in j.charge_errors])):
        pick = worst(errors)
        if pick is None:
            print(f"{row}: no table was written, so there is nothing to play back")
            continue
        print(f"{row}: {len(errors)} points, worst at {pick[0]}")
        figures.append((row, pick[-3]))
    return figures


def chain(runner: Runner, setup: Setup, cell: str | None) -> list[tuple[str, float]]:
    """Stage and inverter delay, propagation limit, captures and decode error of the chain."""
    result = c.run_chain(runner, setup)
    for line in c.capture_lines(result):
        print(line)
    figures = c.figures_of(result)
    if not any(name == "decode_error" for name, _ in figures):
        print("decode_error: not given, because a capture above the propagation limit was not decoded")
    return figures


def step_convergence(runner: Runner, setup: Setup, cell: str | None) -> list[tuple[str, float]]:
    """Critical charge and width at u = 0.01 at each model's step against a quarter of it."""
    return cv.bench(runner, setup)


def mapped_path(runner: Runner, setup: Setup, cell: str | None) -> list[tuple[str, float]]:
    """OpenSTA's delay of the mapped design's worst path against its ngspice run."""
    return _mapped_path(runner, setup, LIBRARIES / setup.corner.name / f"{library_name(setup.corner)}.lib")


def mapped_path_extracted(runner: Runner, setup: Setup, cell: str | None) -> list[tuple[str, float]]:
    """The same on the library and the netlists from the kit's layouts."""
    plain = [name for name, sub in setup.cell_texts.items() if not sub.capacitors]
    if plain:
        raise KitError(f"the netlist of {', '.join(plain)} holds no coupling capacitor, so it is no "
                       f"extraction; the bench needs the extracted netlists")
    name = library_name(setup.corner, "extracted")
    return _mapped_path(runner, setup, LIBRARIES_EXTRACTED / setup.corner.name / f"{name}.lib")


def _mapped_path(runner: Runner, setup: Setup, liberty: Path) -> list[tuple[str, float]]:
    folder = Path(os.environ.get("SIGNOFF_DIR") or Path(runner.build) / "mapped" / liberty.stem)
    result = mp.time_path(runner, setup, read_header(liberty), liberty, folder)
    cells = ", ".join(f"{i.name} {i.cell}" for i in result.mapped.instances)
    print(f"{result.mapped.top} mapped to {len(result.mapped.instances)} cells, depth {result.mapped.depth}: {cells}")
    figures = []
    for edge in mp.EDGES:
        path = result.sta[edge]
        print(f"{edge} at {path.start}: OpenSTA {path.delay * 1e12:.1f} ps to {path.end} through "
              f"{' '.join(path.cells)}, ngspice {result.spice[edge] * 1e12:.1f} ps with {result.sides[edge]}")
        figures += [(f"sta_{edge}_ps", path.delay * 1e12), (f"spice_{edge}_ps", result.spice[edge] * 1e12)]
    print(f"greater error at the {result.edge} of {result.sta['worst'].start}")
    return figures + [("error_pct", result.error)]


def ring_period(runner: Runner, setup: Setup, cell: str | None) -> list[tuple[str, float]]:
    """OpenSTA's period of the ring from the written library against the transistor ring."""
    liberty = LIBRARIES / setup.corner.name / f"{library_name(setup.corner)}.lib"
    folder = Path(os.environ.get("SIGNOFF_DIR") or Path(runner.build) / "ring" / liberty.stem)
    result = rg.ring(runner, setup, read_header(liberty), liberty, folder)
    for edge, trip in result.sta.trips.items():
        delays = sorted(arc.delay for arc in trip.arcs)
        print(f"OpenSTA {edge} trip: {trip.arrival * 1e12:.1f} ps over {len(trip.arcs)} stage arcs of "
              f"{delays[0] * 1e12:.2f} to {delays[-1] * 1e12:.2f} ps")
    rise, fall = result.sta.slew
    print(f"input slew at the break settled at {rise * 1e12:.2f} ps rising and {fall * 1e12:.2f} ps falling "
          f"in {len(result.sta.slews)} iterations")
    print(f"ngspice: cycles {rg.FIRST_CYCLE} to {rg.CYCLES} at {rg.STEP * 1e12:g} ps, cycles "
          f"{' and '.join(map(str, rg.CHECK_CYCLES))} also at {rg.STEP * rg.QUARTER * 1e12:g} ps")
    return result.figures()


def latch_between(runner: Runner, setup: Setup, cell: str | None) -> list[tuple[str, float]]:
    """The latch's setup, hold and pulse-width tables of the written library,
    read between their grid points, against direct searches there."""
    liberty = LIBRARIES / setup.corner.name / f"{library_name(setup.corner)}.lib"
    latch = lib_cell(LATCH)
    entries, missing = bt.unseen(runner, setup, liberty, latch)
    for entry in entries:
        print(entry.text())
    for table in missing:
        print(f"{latch.short} {table} is not written, so it is not judged here")
    worst = max(entries, key=lambda entry: entry.ratio)
    misses = [entry for entry in entries if entry.ratio > 1]
    print(f"{len(misses)} of {len(entries)} entries miss; the worst is {worst.text()}")
    return [("entries", len(entries)), ("misses", len(misses)), ("worst_ratio", worst.ratio)]


def case_label(case) -> str:
    return f"{case.cell.state_name(case.state).lower()}_{case.junction.label}"


def figure_name(case, model_name: str) -> str:
    return f"qcrit_{model_name}_{case_label(case)}"


# cells that a bench reads beyond the one named on its command line
BENCH_CELLS = {"step_convergence": sorted({cell for cell, _, _ in cv.CASES.values()}),
               # the combinational kit cells, which ABC maps to; it leaves the latch alone
               "mapped_path":      [c for c in PLAIN if not lib_cell(c).netlist and not lib_cell(c).latch]}
BENCH_CELLS["mapped_path_extracted"] = BENCH_CELLS["mapped_path"]
BENCH_CELLS["latch_between"] = [LATCH]
# benches whose netlists outside signoff are the extracted ones
BENCH_NETLISTS = {"mapped_path_extracted": EXTRACTED_NETLISTS}

BENCHES = {
    "let_to_charge":         let_to_charge,
    "bias_model_charge":     bias_model_charge,
    "junction_bias":         junction_bias,
    "strike":                strike,
    "chain":                 chain,
    "step_convergence":      step_convergence,
    "mapped_path":           mapped_path,
    "mapped_path_extracted": mapped_path_extracted,
    "ring_period":           ring_period,
    "latch_between":         latch_between,
}
