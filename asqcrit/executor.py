# =============================================================================
# executor.py : batches onto local or Dask workers, with the cache
# =============================================================================
from __future__ import annotations

import ctypes
import os
import signal
import sys
from concurrent.futures import Executor, Future, ProcessPoolExecutor, as_completed
from pathlib import Path

from asqcrit import ngspice
from asqcrit.cache import Cache
from asqcrit.deck import Point
from asqcrit.ngspice import check_figures, run_batch
from asqcrit.signals import deferred_signals

# Least points a batch holds when a group is split, so the model load stays small.
MIN_BATCH = 36


# Rounds of stopping the pool's processes while a new child may still appear
STOP_ROUNDS = 5


# prctl option that names the signal sent when the parent process dies
_PR_SET_PDEATHSIG = 1


def _worker_start(parent: int) -> None:
    # A pool worker and its ngspice leave stopping to the main process, which
    # ends them by process id; a terminal's SIGINT would otherwise reach them all.
    # A worker whose main process dies (even by SIGKILL) gets SIGTERM from the
    # kernel, ends its ngspice runs and exits.
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGTERM, _worker_end)
    try:
        ctypes.CDLL(None, use_errno=True).prctl(_PR_SET_PDEATHSIG, signal.SIGTERM, 0, 0, 0)
    except (OSError, AttributeError):
        pass
    if os.getppid() != parent:
        _worker_end(signal.SIGTERM, None)


def _worker_end(signum, frame) -> None:
    for pid in list(ngspice.RUNNING):
        try:
            os.kill(pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
    os._exit(128 + signum)


def descendants(roots: list[int]) -> list[int]:
    """Process ids below the roots, from the parent field of /proc/<pid>/stat."""
    parents: dict[int, list[int]] = {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
        except (OSError, IndexError):
            continue
        parents.setdefault(int(fields[1]), []).append(int(entry.name))
    found, todo = [], list(roots)
    while todo:
        for child in parents.get(todo.pop(), []):
            if child not in found:
                found.append(child)
                todo.append(child)
    return found


def _signal_all(pids, signum: int) -> None:
    for pid in pids:
        try:
            os.kill(pid, signum)
        except (ProcessLookupError, PermissionError):
            pass


def end_process_trees(roots: list[int]) -> list[int]:
    """Stops the roots and every process below them, then kills them all."""
    seen: list[int] = []
    for _ in range(STOP_ROUNDS):
        # stopped processes start no new child, so a later round finds them all
        fresh = [p for p in list(roots) + descendants(list(roots) + seen) if p not in seen]
        if not fresh:
            break
        _signal_all(fresh, signal.SIGSTOP)
        seen += fresh
    _signal_all(seen, signal.SIGKILL)
    return seen


class SimulationError(RuntimeError):
    def __init__(self, failures: list[tuple[Point, str]]):
        self.failures = failures
        lines = [f"{len(failures)} point(s) failed:"]
        lines += [f"  {p.key[:12]} ({p.measure}, {p.analysis}): {why}" for p, why in failures[:10]]
        super().__init__("\n".join(lines))


def split(points: list[Point], workers: int) -> list[list[Point]]:
    """Batches of one circuit each, split across workers but never below MIN_BATCH."""
    groups: dict[str, list[Point]] = {}
    for point in points:
        groups.setdefault(point.circuit.key, []).append(point)
    batches = []
    for group in groups.values():
        count = max(1, min(workers, len(group) // MIN_BATCH))
        size = -(-len(group) // count)
        batches += [group[i:i + size] for i in range(0, len(group), size)]
    return batches


class Runner:
    """Runs points through the cache and a concurrent.futures executor."""

    def __init__(self, build: Path = Path("build"), workers: int | None = None,
                 executor: Executor | None = None, progress: bool = True):
        self.build = Path(build)
        self.workers = workers or len(os.sched_getaffinity(0))
        self.cache = Cache(self.build / "cache")
        self.run_root = self.build / "run"
        self._executor = executor
        self._local = executor is None
        self.progress = progress
        self.simulated = 0
        self.repeated = 0                  # requests for a point that this runner had already given
        self.failed: dict[str, str] = {}   # key -> reason, so a failed point runs once a process
        self._given: set[str] = set()

    def executor(self) -> Executor:
        if self._executor is None:
            # a given executor, once shut down, is never replaced by the local pool
            if not self._local:
                raise RuntimeError("the runner's executor is shut down")
            self._executor = ProcessPoolExecutor(max_workers=self.workers, initializer=_worker_start,
                                                 initargs=(os.getpid(),))
        return self._executor

    def close(self) -> None:
        if self._executor is not None:
            self._executor.shutdown()
            self._executor = None

    def abort(self, futures: list[Future] = ()) -> None:
        """Cancels the futures and ends the local pool's workers and their ngspice runs."""
        with deferred_signals(raise_after=False):
            for future in futures:
                future.cancel()
            pool, self._executor = self._executor, None
            if pool is None:
                return
            try:
                if isinstance(pool, ProcessPoolExecutor):
                    # private table of the pool's worker processes, by process id
                    end_process_trees(list(getattr(pool, "_processes", None) or {}))
            finally:
                pool.shutdown(wait=False, cancel_futures=True)

    def run(self, points: list[Point], tolerate: bool = False) -> dict[str, dict]:
        """Figures of every point, by key. A failed point fails the call, or with
        tolerate its figures are {"error": why}, which are never cached."""
        unique = {p.key: p for p in points}
        figures: dict[str, dict] = {}
        todo = []
        failures = []
        for key, point in unique.items():
            if key in self.failed:
                failures.append((point, self.failed[key]))
                continue
            repeat = key in self._given
            hit = self.cache.get(key, lambda figures, point=point: check_figures(point, figures), count=not repeat)
            if repeat and hit is not None:
                self.repeated += 1
            if hit is None:
                todo.append(point)
            else:
                figures[key] = hit
                self._given.add(key)
        if todo:
            self.run_root.mkdir(parents=True, exist_ok=True)
            pool = self.executor()
            futures = []
            done = 0
            try:
                for batch in split(todo, self.workers):
                    futures.append(pool.submit(run_batch, batch, self.run_root.resolve()))
                for future in as_completed(futures):
                    for outcome in future.result():
                        done += 1
                        if outcome.figures is None:
                            failures.append((unique[outcome.key], outcome.error))
                            self.failed[outcome.key] = outcome.error
                        else:
                            self.cache.put(outcome.key, outcome.figures)
                            figures[outcome.key] = outcome.figures
                            self._given.add(outcome.key)
                    self._bar(done, len(todo))
            except BaseException:
                # a signal or a batch that raised leaves no batch running
                self.abort(futures)
                self.simulated += done
                if self.progress and 0 < done < len(todo):
                    sys.stderr.write("\n")
                raise
            self.simulated += len(todo)
        if failures and not tolerate:
            raise SimulationError(failures)
        for point, why in failures:
            figures[point.key] = {"error": why}
        return figures

    def _bar(self, done: int, total: int) -> None:
        if not self.progress:
            return
        width = 30
        filled = width * done // total
        sys.stderr.write(f"\r[{'#' * filled}{'.' * (width - filled)}] {done}/{total} points")
        if done == total:
            sys.stderr.write("\n")
        sys.stderr.flush()


# -----------------------------------------------------------------------------
# Dask distributed
# -----------------------------------------------------------------------------
# Seconds to reach the scheduler; no other Dask wait has a time-out.
CONNECT_TIMEOUT = 10


class SchedulerError(RuntimeError):
    pass


class DaskExecutor(Executor):
    """The executor of a Dask client, closing the client on shutdown."""

    def __init__(self, client):
        self.client = client
        # fresh task keys, since equal batches must each run
        self._executor = client.get_executor(pure=False)

    def submit(self, function, /, *args, **kwargs) -> Future:
        return self._executor.submit(function, *args, **kwargs)

    def shutdown(self, wait: bool = True, *, cancel_futures: bool = False) -> None:
        try:
            self._executor.shutdown(wait=wait and not cancel_futures)
        finally:
            self.client.close()


def dask_executor(address: str, timeout: float = CONNECT_TIMEOUT) -> Executor:
    """Executor on the Dask scheduler at address; no scheduler raises SchedulerError."""
    from distributed import Client
    from distributed.comm import get_address_host_port

    # Client starts a local cluster when given no address, and keeps its event
    # loop running after an address it cannot parse, so both are refused here.
    if not isinstance(address, str) or not address:
        raise SchedulerError("no Dask scheduler address given")
    try:
        get_address_host_port(address)
    except ValueError as exc:
        raise SchedulerError(f"bad Dask scheduler address {address!r}: {exc}") from None

    try:
        client = Client(address, timeout=timeout, set_as_default=False)
    except (OSError, ValueError, ImportError) as exc:
        reason = (str(exc).splitlines() or [type(exc).__name__])[0]
        raise SchedulerError(f"no Dask scheduler at {address}: {reason}") from None
    return DaskExecutor(client)
