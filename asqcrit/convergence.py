# =============================================================================
# convergence.py : critical charge and near-edge width against the time step
# =============================================================================
from __future__ import annotations

import math
from dataclasses import dataclass

from asqcrit import strike as s
from asqcrit import study
from asqcrit.search import Bisection, ceiling_charge
from asqcrit.table import width_bound

REL_WIDTH    = 1e-5     # each critical charge to 0.001% of its bracket's upper end
CHARGE_BOUND = 2.5e-4   # 0.025%, the precision that the edge needs
WIDTH_SHARE  = 0.25     # a quarter of the width bound
U_CHECK      = 0.01

# The case of the CI sample whose width at the edge rises the most picoseconds per
# unit of overdrive, at the grid's highest load (doc/strike.rst, section 2)
CASES = {
    "dexp": ("sky130_fd_sc_hd__lpflow_inputiso1p_1", "A0_SLEEP1.x_n", 50e-15),
    "bias": ("sky130_fd_sc_hd__lpflow_inputiso1p_1", "A0_SLEEP1.x_n", 50e-15),
}


class ConvergenceError(RuntimeError):
    pass


@dataclass
class Pair:
    """One case, load and model at two steps."""
    case:     study.Case
    load:     float
    model:    str
    step:     object      # the model at its own setting
    fine:     object      # the model at a quarter of it
    searches: tuple = ()
    widths:   tuple = ()

    @property
    def label(self) -> str:
        return f"{self.case.name}.{self.model} at {self.load * 1e15:g} fF"

    def charges(self) -> tuple[float, float]:
        for item in self.searches:
            if item.search.failed or item.search.no_upset:
                raise ConvergenceError(f"{self.label}: {item.search.failed or 'no upset'} at "
                                       f"the setting {item.model.split('@')[1]} (s)")
        return self.searches[0].search.critical, self.searches[1].search.critical

    def width_values(self) -> tuple[float, float]:
        for item in self.widths:
            if not isinstance(item.result, float):
                why = item.error or item.result
                raise ConvergenceError(f"{self.label}: the width at u = {U_CHECK:g} is {why}")
        return self.widths[0].result, self.widths[1].result


def charge_ratio(at_step: float, at_fine: float) -> float:
    """Relative shift of the critical charge over its bound of 0.025%."""
    for value in (at_step, at_fine):
        if not (isinstance(value, float) and math.isfinite(value) and value > 0):
            raise ConvergenceError(f"critical charge {value!r} is not a positive number")
    return abs(at_step - at_fine) / at_fine / CHARGE_BOUND


def width_ratio(at_step: float, at_fine: float) -> float:
    """Width shift over a quarter of the width bound (5% or 2 ps) of the finer run."""
    for value in (at_step, at_fine):
        if not (isinstance(value, float) and math.isfinite(value) and value > 0):
            raise ConvergenceError(f"width {value!r} is not a positive number")
    return abs(at_step - at_fine) / (WIDTH_SHARE * width_bound(at_fine))


def circuits_for(setup, cell: str, model_name: str, models: list) -> dict:
    """One strike circuit of the cell for each setting of the model, keyed as the
    searches name them."""
    spec = study.cell_spec(cell)
    return {(spec.name, key(model_name, model)): study.StrikeCircuit(setup, spec, model) for model in models}


def key(model_name: str, model) -> str:
    return f"{model_name}@{model.step!r}/{model.fine_step!r}/{model.fine_span!r}"


def find_case(runner, setup, cell: str, name: str) -> study.Case:
    spec = study.cell_spec(cell)
    circuit = study.StrikeCircuit(setup, spec, s.model("dexp"))
    cases = [c for c in study.find_cases(runner, setup, {spec.name: circuit})
             if c.name == f"{spec.short}.{name}"]
    if len(cases) != 1:
        raise ConvergenceError(f"{spec.short}.{name} names {len(cases)} struck cases at {setup.corner.name}")
    return cases[0]


def run_pairs(runner, circuits: dict, pairs: list[Pair]) -> None:
    """Both critical charges of every pair, then both widths at 1.01 times the finer one."""
    for pair in pairs:
        depth = s.model(pair.model).depth_um
        pair.searches = tuple(study.Search(pair.case, key(pair.model, model), pair.load,
                                           Bisection(ceiling=ceiling_charge(depth), rel=REL_WIDTH))
                              for model in (pair.step, pair.fine))
    study.run_searches(runner, circuits, [i for p in pairs for i in p.searches])
    ready = []
    for pair in pairs:
        try:
            fine = pair.charges()[1]
        except ConvergenceError:
            continue
        pair.widths = tuple(study.Width(pair.case, key(pair.model, model), pair.load, fine * (1 + U_CHECK))
                            for model in (pair.step, pair.fine))
        ready.append(pair)
    study.run_widths(runner, circuits, [w for p in ready for w in p.widths])


def setting(model) -> str:
    text = f"maximum step {model.step * 1e12:g} ps"
    if model.fine_step is not None:
        text += f" and {model.fine_step * 1e12:g} ps for {model.fine_span * 1e12:g} ps from the strike"
    return text


def bench(runner, setup) -> list[tuple[str, float]]:
    """The step_convergence figures of both current models at this corner: the
    critical charge at the model's step and at a quarter of it, and the width at
    both steps at the same deposited charge, 1.01 times the finer critical charge,
    so that the width counts the moved edge as a lookup meets it."""
    pairs, circuits = [], {}
    for model_name, (cell, name, load) in CASES.items():
        model = s.model(model_name)
        circuits.update(circuits_for(setup, cell, model_name, [model, s.quarter_step(model)]))
        pairs.append(Pair(find_case(runner, setup, cell, name), load, model_name, model, s.quarter_step(model)))
    run_pairs(runner, circuits, pairs)
    figures = []
    for pair in pairs:
        try:
            q_step, q_fine = pair.charges()
            w_step, w_fine = pair.width_values()
        except ConvergenceError as exc:
            print(f"step_convergence {pair.model}: {exc}; no figure")
            continue
        print(f"step_convergence {pair.model}: {pair.label}, {setting(pair.step)} against "
              f"{setting(pair.fine)}: critical charge {q_step * 1e15:.5f} against {q_fine * 1e15:.5f} fC "
              f"({(q_step / q_fine - 1) * 100:+.4f}%), width at u = {U_CHECK:g} {w_step * 1e12:.3f} against "
              f"{w_fine * 1e12:.3f} ps ({(w_step / w_fine - 1) * 100:+.3f}%)")
        figures += [(f"charge_{pair.model}", charge_ratio(q_step, q_fine)),
                    (f"width_{pair.model}", width_ratio(w_step, w_fine))]
    return figures
