#!/usr/bin/env python3
# =============================================================================
# step_survey.py : step_convergence figures over every case of the CI sample
# =============================================================================
"""The step_convergence figures (critical charge to 0.001% and the width at
u = 0.01, at a setting against a quarter of it) for every struck case of the CI
sample at the given loads: each model's own setting, and plain maximum steps
with no fine window where asked, for choosing the steps and the bench's case.

    python bench/step_survey.py --corner tt_025C_1v80 --plain bias=1,0.5,0.25 --out survey.md
"""
import argparse
import dataclasses
import time
from pathlib import Path

from asqcrit import convergence as cv
from asqcrit import study
from asqcrit.commands import SAMPLE
from asqcrit.executor import Runner
from asqcrit.kit import kit_setup


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--loads", type=float, nargs="+", default=[2.0, 50.0], help="fF")
    parser.add_argument("--plain", nargs="*", default=[], help="MODEL=PS[,PS...] maximum steps with no fine window")
    parser.add_argument("--window", nargs="*", default=[],
                        help="MODEL=PS:PS[,PS:PS...] fine step and span of other fine windows")
    parser.add_argument("--models", nargs="+", default=list(study.s.MODELS), help="models at their own setting")
    parser.add_argument("--build", default="build")
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    settings = {name: [study.s.model(name)] for name in args.models}
    for item in args.plain:
        name, _, values = item.partition("=")
        settings.setdefault(name, []).extend(
            dataclasses.replace(study.s.model(name), step=float(v) * 1e-12, fine_step=None)
            for v in values.split(","))
    for item in args.window:
        name, _, values = item.partition("=")
        for pair in values.split(","):
            fine, span = (float(v) * 1e-12 for v in pair.split(":"))
            settings.setdefault(name, []).append(dataclasses.replace(study.s.model(name), fine_step=fine,
                                                                     fine_span=span))
    setup = kit_setup(args.corner, SAMPLE)
    started = time.time()
    runner = Runner(Path(args.build), args.workers, progress=False)
    try:
        circuits, pairs = {}, []
        for cell in SAMPLE:
            for name, models in settings.items():
                circuits.update(cv.circuits_for(setup, cell, name, models + [study.s.quarter_step(m) for m in models]))
            spec = study.cell_spec(cell)
            op = study.StrikeCircuit(setup, spec, study.s.model("dexp"))
            for case in study.find_cases(runner, setup, {spec.name: op}):
                for name, models in settings.items():
                    for model in models:
                        for load in args.loads:
                            pairs.append(cv.Pair(case, load * 1e-15, name, model, study.s.quarter_step(model)))
        cv.run_pairs(runner, circuits, pairs)
    finally:
        runner.close()

    lines = [f"# step_convergence survey at {args.corner}", "",
             f"Made by `python bench/step_survey.py --corner {args.corner} --loads "
             f"{' '.join(f'{l:g}' for l in args.loads)} --models {' '.join(args.models)}"
             f"{' --plain ' + ' '.join(args.plain) if args.plain else ''}"
             f"{' --window ' + ' '.join(args.window) if args.window else ''}` "
             f"({time.strftime('%Y-%m-%d')}, {runner.simulated} points simulated, "
             f"{runner.cache.hits} from the cache, {time.time() - started:.0f} s).", "",
             "| case | model | load fF | setting | qcrit fC | shift % | charge ratio | width ps | fine width ps "
             "| width ratio |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for pair in pairs:
        head = f"| {pair.case.name} | {pair.model} | {pair.load * 1e15:g} | {cv.setting(pair.step)} |"
        try:
            q_step, q_fine = pair.charges()
        except cv.ConvergenceError as exc:
            lines.append(f"{head} {exc} | | | | | |")
            continue
        shift = f"{q_fine * 1e15:.4f} | {(q_step / q_fine - 1) * 100:+.4f} | {cv.charge_ratio(q_step, q_fine):.2f} |"
        try:
            w_step, w_fine = pair.width_values()
        except cv.ConvergenceError as exc:
            lines.append(f"{head} {shift} {exc} | | |")
            continue
        lines.append(f"{head} {shift} {w_step * 1e12:.3f} | {w_fine * 1e12:.3f} | "
                     f"{cv.width_ratio(w_step, w_fine):.2f} |")
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
