#!/usr/bin/env python3
# =============================================================================
# settled_start.py : an arc's second edge against longer settling
# =============================================================================
"""Runs isobufsrc_4's SLEEP arc at one grid point of tt_025C_1v80 (1.07537 ns,
0.01128 pF) with the falling second edge after longer and longer settling, on the
kit's netlist and on the extracted one, and prints the delay and transition of X.

    python bench/settled_start.py --build build --extracted build/extracted
"""
import argparse
from pathlib import Path

from asqcrit.executor import Runner
from asqcrit.kit import extracted_setup, kit_setup
from asqcrit.liberty import characterise as ch
from asqcrit.liberty.cells import lib_cell
from asqcrit.liberty.header import read_header, shipped_liberty

CORNER = "tt_025C_1v80"
SLEW   = 1.07537
LOAD   = 0.01128
SETTLE = (2e-9, 5e-9, 20e-9, 80e-9)


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--build", default="build")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args()

    cell = lib_cell("isobufsrc_4")
    header = read_header(shipped_liberty(CORNER))
    setups = (("kit", kit_setup(CORNER, [cell.name])),
              ("extracted", extracted_setup(CORNER, [cell.name], args.extracted)))
    runner = Runner(Path(args.build), args.workers, progress=False)
    try:
        print("| netlist | settling before the second edge (ns) | X fall delay (ps) | X rise delay (ps) | X rise transition (ps) |")
        print("|---|---|---|---|---|")
        for label, setup in setups:
            circuit = ch.arc_circuit(setup, header, cell, "SLEEP", cell.side_states("SLEEP")[0])
            for settle in SETTLE:
                point = ch.arc_point(circuit, header, setup.corner, cell, "SLEEP", SLEW, LOAD, settle)
                found = runner.run([point])[point.key]
                print(f"| {label} | {settle * 1e9:g} | {found['first']['delay'] * 1e12:.2f} | "
                      f"{found['second']['delay'] * 1e12:.2f} | {found['second']['transition'] * 1e12:.2f} |")
    finally:
        runner.close()


if __name__ == "__main__":
    main()
