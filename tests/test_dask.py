# =============================================================================
# test_dask.py : batches on a Dask cluster against the local pool
# =============================================================================
import time

import pytest
from distributed import Client, LocalCluster, get_task_stream

from asqcrit.deck import Circuit, Point
from asqcrit.executor import CONNECT_TIMEOUT, Runner, SchedulerError, dask_executor

from conftest import CASES

ANALYSIS = "tran 1p 4n 0 1p"
STOP     = 4e-9
COUNT    = 40


def rc_points(text: str, cap: float) -> list[Point]:
    circuit = Circuit.build(text, {"res": 1e3})
    return [Point.make(circuit, {"res": 1e3 * (1 + 0.1 * i)}, ANALYSIS, STOP, ("v(n)",),
                       "charge", node="v(n)", cap=cap)
            for i in range(COUNT)]


@pytest.fixture(scope="module")
def cluster():
    # Without a dashboard the scheduler still serves HTTP, on port 8787 unless told.
    with LocalCluster(n_workers=1, threads_per_worker=2, processes=True, host="127.0.0.1",
                      dashboard_address=None,
                      scheduler_kwargs={"dashboard_address": "127.0.0.1:0"}) as local:
        yield local


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def test_dask_figures_match_local_pool(tmp_path, cluster):
    fast = (CASES / "rc.spice").read_text()
    slow = fast.replace("C1 n 0 1p", "C1 n 0 2p")
    assert slow != fast
    groups = [rc_points(fast, 1e-12), rc_points(slow, 2e-12)]
    points = groups[0] + groups[1]

    remote = Runner(tmp_path / "dask", workers=2, progress=False,
                    executor=dask_executor(cluster.scheduler_address))
    try:
        with Client(cluster, set_as_default=False) as observer, get_task_stream(observer) as stream:
            dask_figures = remote.run(points)
    finally:
        remote.close()

    local = Runner(tmp_path / "local", workers=2, progress=False)
    try:
        local_figures = local.run(points)
    finally:
        local.close()

    # batches overlap in one worker
    batches = [task for task in stream.data if "run_batch" in str(task["key"])]
    assert len(batches) == 2
    assert len({task["worker"] for task in batches}) == 1
    assert len({task["thread"] for task in batches}) == 2
    first, second = ([span for span in task["startstops"] if span["action"] == "compute"][0]
                     for task in batches)
    assert first["start"] < second["stop"] and second["start"] < first["stop"]

    assert remote.simulated == local.simulated == len(points)
    for group in groups:
        assert len({local_figures[point.key]["v_end"] for point in group}) == COUNT
    assert dask_figures == local_figures


# -----------------------------------------------------------------------------
# Scheduler errors
# -----------------------------------------------------------------------------
def test_unreachable_scheduler_fails_within_timeout():
    start = time.monotonic()
    with pytest.raises(SchedulerError, match="127.0.0.1:1") as error:
        dask_executor("tcp://127.0.0.1:1")
    assert time.monotonic() - start < CONNECT_TIMEOUT + 5
    assert "\n" not in str(error.value)


@pytest.mark.parametrize("address", ["", "nonsense", "tcp://127.0.0.1:port", "foo://host:1"])
def test_bad_address_fails_at_once(address):
    start = time.monotonic()
    with pytest.raises(SchedulerError) as error:
        dask_executor(address)
    assert time.monotonic() - start < 1
    assert "\n" not in str(error.value)


def test_shut_down_executor_is_not_replaced_by_local_pool(tmp_path, cluster):
    runner = Runner(tmp_path / "build", workers=2, progress=False,
                    executor=dask_executor(cluster.scheduler_address))
    runner.close()
    with pytest.raises(RuntimeError, match="shut down"):
        runner.executor()


def test_study_with_a_bad_scheduler_fails_in_one_line(tmp_path, capsys):
    from asqcrit.cli import main

    code = main(["--build", str(tmp_path / "build"), "study", "--cells", "clkinvkapwr_8",
                 "--reports", str(tmp_path / "reports"), "--scheduler", "nonsense"])
    assert code == 1
    err = capsys.readouterr().err
    assert err.startswith("asqcrit: bad Dask scheduler address") and err.count("\n") == 1
    assert not (tmp_path / "reports").exists()
