# =============================================================================
# corner.py : whole strike study at one corner
# =============================================================================
from __future__ import annotations

from asqcrit import tables as t
from asqcrit.kit import Setup, cell_spec
from asqcrit.study import (StudyError, build_circuits, critical_charges, find_cases, pulse_widths)


def struck_on(cases: list, nodes: tuple[str, ...]) -> list:
    """The cases struck on the named nodes; each node must be struck in some state."""
    struck = {case.junction.node for case in cases}
    unknown = [n for n in nodes if n not in struck]
    if unknown:
        raise StudyError(f"no case is struck on {', '.join(unknown)}; struck nodes: {', '.join(sorted(struck))}")
    return [case for case in cases if case.junction.node in nodes]


def run_corner(runner, setup: Setup, cells: list[str], models: list[str],
               widths: bool = True, tables: bool = True, seed: int = 0,
               circuits: dict | None = None, nodes: tuple[str, ...] | None = None) -> list:
    """Every struck case of the cells at one corner; given nodes, only the cases
    struck on those nodes, each of which must be struck in some state."""
    if circuits is None:
        circuits = build_circuits(setup, cells, models)
    op_circuits = {cell_spec(c).name: circuits[(cell_spec(c).name, models[0])] for c in cells}
    cases = find_cases(runner, setup, op_circuits)
    if nodes is not None:
        cases = struck_on(cases, nodes)
    if not cases:
        raise StudyError("no struck junction was found")
    critical_charges(runner, circuits, cases, models)
    if widths:
        pulse_widths(runner, circuits, cases, models)
    if tables:
        jobs = [t.Job(case, name, circuits[(case.cell.name, name)].model.depth_um)
                for case in cases for name in models]
        t.build(runner, circuits, jobs, seed)
        for job in jobs:
            job.case.results[job.model].tables = job
    return cases
