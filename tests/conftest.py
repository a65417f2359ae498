# =============================================================================
# conftest.py : shared fixtures for the tests
# =============================================================================
import os
import shutil
from pathlib import Path

import pytest

from asqcrit import deck, study
from asqcrit.executor import Runner
from asqcrit.kit import kit_setup

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """ngspice on PATH replaced by the stand-in; its folder also takes its marks."""
    folder = tmp_path / "stand_in"
    folder.mkdir()
    shutil.copy(CASES / "stand_in_ngspice.sh", folder / "ngspice")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("ASQ_STAND_IN_DIR", str(folder))
    deck.ngspice_version.cache_clear()
    yield folder
    deck.ngspice_version.cache_clear()


def decks_run(folder: Path) -> list[Path]:
    """Batch decks that the stand-in was given."""
    return sorted(folder.glob("ran.*")) + sorted(folder.glob("ngspice.*"))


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
