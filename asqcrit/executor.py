# =============================================================================
# executor.py : batches onto a process pool, with the cache
# =============================================================================
from __future__ import annotations

import os
import sys
from concurrent.futures import Executor, ProcessPoolExecutor, as_completed
from pathlib import Path

from asqcrit.cache import Cache
from asqcrit.deck import Point
from asqcrit.ngspice import run_batch

# Least points a batch holds when a group is split, so the model load stays small.
MIN_BATCH = 36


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
        self.workers = workers or os.cpu_count() or 1
        self.cache = Cache(self.build / "cache")
        self.run_root = self.build / "run"
        self._executor = executor
        self.progress = progress
        self.simulated = 0

    def executor(self) -> Executor:
        if self._executor is None:
            self._executor = ProcessPoolExecutor(max_workers=self.workers)
        return self._executor

    def close(self) -> None:
        if self._executor is not None:
            self._executor.shutdown()
            self._executor = None

    def run(self, points: list[Point]) -> dict[str, dict]:
        """Figures of every point, by key; a failed point fails the call."""
        unique = {p.key: p for p in points}
        figures: dict[str, dict] = {}
        todo = []
        for key, point in unique.items():
            hit = self.cache.get(key)
            if hit is None:
                todo.append(point)
            else:
                figures[key] = hit
        failures = []
        if todo:
            self.run_root.mkdir(parents=True, exist_ok=True)
            pool = self.executor()
            futures = [pool.submit(run_batch, batch, self.run_root.resolve())
                       for batch in split(todo, self.workers)]
            done = 0
            for future in as_completed(futures):
                for outcome in future.result():
                    done += 1
                    if outcome.figures is None:
                        failures.append((unique[outcome.key], outcome.error))
                    else:
                        self.cache.put(outcome.key, outcome.figures)
                        figures[outcome.key] = outcome.figures
                self._bar(done, len(todo))
            self.simulated += len(todo)
        if failures:
            raise SimulationError(failures)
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
