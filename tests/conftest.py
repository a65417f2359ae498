# =============================================================================
# conftest.py : shared fixtures for the tests
# =============================================================================
from pathlib import Path

import pytest

from asqcrit.executor import Runner

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def runner(tmp_path):
    run = Runner(tmp_path / "build", workers=2, progress=False)
    yield run
    run.close()
