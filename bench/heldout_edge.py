#!/usr/bin/env python3
# =============================================================================
# heldout_edge.py : two points of the score near the edge against finer decks
# =============================================================================
"""Builds the bias-model tables of inputiso1p_1 at tt_025C_1v80 at the model's
setting and reads the two points that missed the score near the edge (seed 20261224)
against direct runs at a plain 0.25 ps step and at a quarter of the model's setting.

    python bench/heldout_edge.py --build build --out heldout_edge.md
"""
import argparse
import dataclasses
import time
from pathlib import Path

from asqcrit import convergence as cv
from asqcrit import strike as s
from asqcrit import study
from asqcrit.bench import SEED
from asqcrit.corner import run_corner
from asqcrit.executor import Runner
from asqcrit.kit import kit_setup
from asqcrit.tables import width_ratio

CELL = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
CORNER = "tt_025C_1v80"
# (case, load, overdrive over the table's critical LET) of the two survivors
POINTS = (("inputiso1p_1.A0_SLEEP0.x_p", 6.01e-15, 0.00408),
          ("inputiso1p_1.A0_SLEEP1.x_n", 30.4e-15, 0.00537))


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--build", default="build")
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    model = s.model("bias")
    references = [dataclasses.replace(model, step=0.25e-12, fine_step=None), s.quarter_step(model)]
    setup = kit_setup(CORNER, [CELL])
    started = time.time()
    runner = Runner(Path(args.build), args.workers, progress=False)
    try:
        cases = run_corner(runner, setup, [CELL], ["bias"], widths=False, tables=True, seed=SEED)
        by_name = {c.name: c for c in cases}
        circuits = {(CELL, cv.key("bias", m)): study.StrikeCircuit(setup, study.cell_spec(CELL), m)
                    for m in references}
        rows = []
        for name, load, u in POINTS:
            job = by_name[name].results["bias"].tables
            if not job.has_width:
                rows.append((name, load, u, None, f"no width table: {job.pending_rows()}", []))
                continue
            table = job.width_table()
            let = (1 + u) * table.charge.let_crit(load)
            answer = table.lookup(let, load)
            items = [study.Width(by_name[name], cv.key("bias", m), load, s.charge_from_let(let, model.depth_um))
                     for m in references]
            study.run_widths(runner, circuits, items)
            rows.append((name, load, u, let, answer, items))
    finally:
        runner.close()

    lines = ["# Two points of the score near the edge against finer decks", "",
             f"Made by `python bench/heldout_edge.py` ({time.strftime('%Y-%m-%d')}, {runner.simulated} points "
             f"simulated, {runner.cache.hits} from the cache, {time.time() - started:.0f} s). Tables of the "
             f"bias-dependent model at its setting ({cv.setting(model)}), {CORNER}. The ratio is "
             f"the error over the width bound (5% or 2 ps).", "",
             "| case | load fF | u | LET | table ps | " + " | ".join(f"direct at {cv.setting(m)} | ratio"
                                                                  for m in references) + " |",
             "|---|---|---|---|---|" + "---|---|" * len(references)]
    for name, load, u, let, answer, items in rows:
        if let is None:
            lines.append(f"| {name} | {load * 1e15:g} | {u:g} | | {answer} |" + " | |" * len(references))
            continue
        cells = []
        for item in items:
            ratio, _, direct = width_ratio(answer, item.result)
            shown = f"{direct * 1e12:.3f}" if isinstance(direct, float) else str(item.error or direct)
            cells.append(f"{shown} | {ratio:.2f}")
        lines.append(f"| {name} | {load * 1e15:g} | {u:g} | {let:.5g} | {answer.width * 1e12:.3f} | "
                     + " | ".join(cells) + " |")
    Path(args.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
