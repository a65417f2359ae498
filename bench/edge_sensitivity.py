#!/usr/bin/env python3
# =============================================================================
# edge_sensitivity.py : critical charge against load, width near the edge
# =============================================================================
"""Critical charge of one case at each load, and its width just above the critical LET.

    python bench/edge_sensitivity.py inputiso1p_1 A0_SLEEP1.a_68_297_p --loads 31.6 39.8 44.7 47.3 50
"""
import argparse
from pathlib import Path

from asqcrit import strike as s
from asqcrit import study
from asqcrit.executor import Runner
from asqcrit.kit import cell_spec, kit_setup
from asqcrit.search import Bisection

OVERDRIVES = (0.002, 0.004, 0.005, 0.006, 0.01, 0.02)


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("cell")
    parser.add_argument("case", help="STATE.JUNCTION, as in the case name")
    parser.add_argument("--loads", type=float, nargs="+", required=True, help="fF")
    parser.add_argument("--model", default="dexp")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--build", default="build")
    args = parser.parse_args()

    # the case, from the operating point
    name = cell_spec(args.cell).name
    setup = kit_setup(args.corner, [name])
    runner = Runner(Path(args.build), None, progress=False)
    try:
        circuits = study.build_circuits(setup, [name], [args.model])
        cases = study.find_cases(runner, setup, {name: circuits[(name, args.model)]})
        matches = [c for c in cases if c.name.endswith("." + args.case)]
        if len(matches) != 1:
            raise SystemExit(f"edge_sensitivity: {args.case} names {len(matches)} cases")
        case = matches[0]
        depth = circuits[(name, args.model)].model.depth_um

        # critical charge at each load
        loads = [l * 1e-15 for l in args.loads]
        searches = [study.Search(case, args.model, l, Bisection()) for l in loads]
        study.run_searches(runner, circuits, searches)
        lets = {}
        print(f"{case.name} {args.model} {args.corner}")
        print("load_fF  qcrit_fC  let_crit")
        for load, item in zip(loads, searches):
            if item.search.no_upset:
                raise SystemExit(f"edge_sensitivity: no upset at {load * 1e15:g} fF")
            lets[load] = s.let_from_charge(item.search.critical, depth)
            print(f"{load * 1e15:7.3f}  {item.search.critical * 1e15:8.4f}  {lets[load]:.5f}")

        # width just above the critical LET
        widths = [(load, u, study.Width(case, args.model, load, s.charge_from_let((1 + u) * lets[load], depth)))
                  for load in loads for u in OVERDRIVES]
        study.run_widths(runner, circuits, [w for _, _, w in widths])
        print("load_fF  " + "  ".join(f"u={u:<6g}" for u in OVERDRIVES) + "  (ps)")
        for load in loads:
            row = [w.result for l, _, w in widths if l == load]
            print(f"{load * 1e15:7.3f}  " + "  ".join(f"{r * 1e12:8.2f}" if isinstance(r, float) else f"{r:>8}"
                                                     for r in row))
    finally:
        runner.close()


if __name__ == "__main__":
    main()
