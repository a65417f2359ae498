#!/usr/bin/env python3
# =============================================================================
# points_per_second.py : batch deck against one ngspice per point
# =============================================================================
import argparse
import tempfile
import time
from pathlib import Path

from asqcrit import study
from asqcrit import strike as s
from asqcrit.kit import kit_setup
from asqcrit.ngspice import run_batch

CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--points", type=int, default=40)
    parser.add_argument("--corner", default="tt_025C_1v80")
    args = parser.parse_args()

    # same strike points for both ways
    setup = kit_setup(args.corner, [CELL])
    sc = study.build_circuits(setup, [CELL], ["dexp"])[(CELL, "dexp")]
    junction = next(j for j in sc.junctions if j.polarity == "n")
    charges = [s.charge_from_let(1 + 49 * k / (args.points - 1), 1.5) for k in range(args.points)]
    points = [sc.point((0,), setup.corner.vdd, 100e-12, junction, q) for q in charges]

    with tempfile.TemporaryDirectory() as folder:
        root = Path(folder)

        # one deck for all points
        started = time.perf_counter()
        batched = run_batch(points, root / "batch")
        batch_seconds = time.perf_counter() - started

        # one ngspice process for each point
        started = time.perf_counter()
        single = [run_batch([p], root / "single")[0] for p in points]
        single_seconds = time.perf_counter() - started

    failed = [o for o in batched + single if o.figures is None]
    if failed:
        raise SystemExit(f"{len(failed)} point(s) failed: {failed[0].error}")
    for a, b in zip(batched, single):
        if a.figures != b.figures:
            raise SystemExit("the two ways gave different figures for one point")

    print(f"{args.points} points of {CELL} at {args.corner}, one core, same figures both ways")
    print(f"{'way':<28}{'seconds':>10}{'points/s':>12}")
    print(f"{'batch deck':<28}{batch_seconds:>10.2f}{args.points / batch_seconds:>12.2f}")
    print(f"{'one process per point':<28}{single_seconds:>10.2f}{args.points / single_seconds:>12.2f}")
    print(f"speed-up {single_seconds / batch_seconds:.1f}")


if __name__ == "__main__":
    main()
