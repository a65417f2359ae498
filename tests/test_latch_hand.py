# =============================================================================
# test_latch_hand.py : a latch's setup time against a hand bisection
# =============================================================================
import os
import re
import subprocess
from pathlib import Path

from asqcrit.deck import SPICEINIT
from asqcrit.kit import kit_setup
from asqcrit.liberty import constraint as cs
from asqcrit.liberty.cells import lib_cell
from asqcrit.liberty.header import read_header, shipped_liberty

CASES = Path(__file__).parent / "cases"
FAILURE = re.compile(r"error|aborted|timestep too small|singular", re.IGNORECASE)
RUN = re.compile(r"^hand-run (\d+) x= (\S+) qmin= (\S+) passed= ([01])$", re.MULTILINE)
FOUND = re.compile(r"^setup_time = (\S+)$", re.MULTILINE)

# Both searches halve the same bracket, so both ends lie on the same grid of
# resolution("setup"). A difference in step control moves the least passing
# time by part of a step, which moves the end by at most one grid step, and the
# resolution covers that. The allowance covers only the twelve digits that the
# hand deck prints.
ALLOWANCE = 0.01e-12


def test_setup_time_of_inputisolatch_against_a_hand_bisection(tmp_path, runner):
    cell = lib_cell("inputisolatch_1")
    setup = kit_setup("tt_025C_1v80", [cell.name])
    header = read_header(shipped_liberty("tt_025C_1v80"))

    # the project's search, at both slews 0.5 ns and the grid's least load
    make = cs.point_maker(setup, header, cell, 0.0005)
    s = cs.Search("setup", "rise", 0.5, 0.5)
    cs.bisect(runner, make, [s])

    # the hand deck, with the models and the cell after its title line
    title, body = (CASES / "latch_setup_bisect.spice").read_text().split("\n", 1)
    deck = tmp_path / "hand.sp"
    deck.write_text("\n".join([title, setup.header.rstrip(), setup.subckt(cell.name).text.rstrip(), body]))
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    out = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL, env=dict(os.environ, OMP_NUM_THREADS="1"))
    text = out.stdout + out.stderr
    assert out.returncode == 0, text[-2000:]
    assert not [line for line in text.splitlines() if FAILURE.search(line)], text[-2000:]

    # the bracket's ends first: +1 ns passes, -1 ns fails
    runs = RUN.findall(out.stdout)
    assert len(runs) == 2 + cs.STEPS, text[-2000:]
    assert (float(runs[0][1]), runs[0][3]) == (1e-9, "1")
    assert (float(runs[1][1]), runs[1][3]) == (-1e-9, "0")
    found = FOUND.findall(out.stdout)
    assert len(found) == 1, text[-2000:]

    hand = float(found[0])
    assert abs(hand - s.good) <= cs.resolution("setup") + ALLOWANCE, (hand, s.good)
