# =============================================================================
# test_ci.py : the pending-list check of .ci/run
# =============================================================================
import re
import subprocess
from pathlib import Path

import pytest

CI = Path(__file__).resolve().parents[1] / ".ci" / "run"


def accuracy_pattern() -> str:
    match = re.search(r"grep -E '([^']+)'", CI.read_text())
    assert match, ".ci/run holds no grep -E of the accuracy rows"
    return match.group(1)


@pytest.mark.parametrize("row, accuracy", [
    ("set:spec:step_convergence.charge.bias   tool: no figure", True),
    ("set:spec:step_convergence.width.dexp   missed", True),
    ("set:spec:width_playback.inputiso1p_1   missed", True),
    ("set:spec:decode_error   missed", True),
    ("lpflow:spec:mapped_path   3652% against 10", True),
    ("lpflow:spec:mapped_paths   not a row of the design", False),
    ("lpflow:spec:ring_period   49.7% against 10", True),
    ("lpflow:spec:ring_step   0.2% against 0.1", True),
    ("lpflow:spec:ring_periods   not a row of the design", False),
    ("lpflow:spec:latch_between   3.31 against 1", True),
    ("lpflow:spec:latch_betweens   not a row of the design", False),
    ("asqcrit:ring:tt_125C_1v80   judged by make ring alone", False),
    ("asqcrit:charge_table:inputiso1p_1.A0_SLEEP1.a_150_297_p.dexp.tt_025C_1v80   +0.2314%", False),
    ("asqcrit:heldout:inputiso1p_1.A0_SLEEP0.x_p.bias.tt_025C_1v80   1.30 of the bound", False),
    ("asqcrit:step:inputiso1p_1.A0_SLEEP1.a_150_297_p.dexp.tt_025C_1v80   0.80%", False),
    ("set:spec:stage_delay   stretch", False),
    ("lpflow:arcs:sky130_fd_sc_hd__lpflow_isobufsrc_4/tt_025C_1v80/delay/A-X/rise   missed", True),
    ("lpflow:reference   median over 25%", True),
    ("lpflow:liberty:asqcrit_stage/tt_025C_1v80/present   left out", False),
    ("lpflow_extracted:reference   median 10.4% over 10%", True),
    ("lpflow_extracted:arcs:sky130_fd_sc_hd__lpflow_isobufsrc_1/tt_025C_1v80/delay/A-X/fall   missed", True),
    ("lpflow_extracted:liberty:sky130_fd_sc_hd__lpflow_isobufsrc_1/tt_025C_1v80/present   left out", False),
    ("asqcrit:liberty_extracted:arc:isobufsrc_1/SLEEP/tt_025C_1v80   1.3 of the bound", False),
])
def test_an_accuracy_row_on_the_pending_list_is_found(tmp_path, row, accuracy):
    pending = tmp_path / "pending"
    pending.write_text(row + "\n")
    found = subprocess.run(["grep", "-E", accuracy_pattern(), str(pending)], capture_output=True, text=True)
    assert found.returncode in (0, 1), found.stderr
    assert (found.returncode == 0) is accuracy
