# =============================================================================
# conftest.py : shared fixtures for the tests
# =============================================================================
from pathlib import Path

import pytest

from asqcrit import study
from asqcrit.executor import Runner
from asqcrit.kit import kit_setup

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def runner(tmp_path):
    run = Runner(tmp_path / "build", workers=2, progress=False)
    yield run
    run.close()


def inverter_case(corner: str = "tt_025C_1v80"):
    """Set-up, circuits and the n-hit case of clkinvkapwr_8 with A low."""
    inv = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
    setup = kit_setup(corner, [inv])
    circuits = study.build_circuits(setup, [inv], ["dexp"])
    (junction,) = [j for j in circuits[(inv, "dexp")].junctions if j.polarity == "n"]
    return setup, circuits, study.Case(study.cell_spec(inv), (0,), junction, 1.8, corner)
