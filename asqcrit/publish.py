# =============================================================================
# publish.py : staged output folders put in place whole
# =============================================================================
from __future__ import annotations

import os
import shutil
import stat
import uuid
from pathlib import Path

from asqcrit.executor import deferred_signals

PARTIAL = "partial"
OLD     = "old"


def _beside(target: Path, kind: str) -> Path:
    return target.parent / f".{target.name}.{kind}-{os.getpid()}-{uuid.uuid4().hex[:8]}"


def _running(pid: int) -> bool:
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def clear_leftovers(target: Path) -> list[Path]:
    """Staging and old folders beside target whose process no longer runs."""
    removed = []
    prefix = f".{target.name}."
    for path in target.parent.glob(f"{prefix}*"):
        kind, _, rest = path.name[len(prefix):].partition("-")
        pid = rest.split("-", 1)[0]
        if kind not in (PARTIAL, OLD) or not pid.isdigit():
            continue
        if int(pid) == os.getpid() or _running(int(pid)):
            continue
        shutil.rmtree(path, ignore_errors=True)
        removed.append(path)
    return removed


def stage(target: Path) -> Path:
    """An empty folder beside target, with its mode, to write the new contents in."""
    target.parent.mkdir(parents=True, exist_ok=True)
    clear_leftovers(target)
    staged = _beside(target, PARTIAL)
    staged.mkdir()
    if target.is_dir():
        os.chmod(staged, stat.S_IMODE(target.stat().st_mode))
    return staged


def _carry_over(staged: Path, target: Path, owned: set[str]) -> None:
    for path in sorted(target.rglob("*")):
        relative = path.relative_to(target)
        destination = staged / relative
        if path.is_dir() or relative.as_posix() in owned or destination.exists():
            continue
        destination.parent.mkdir(parents=True, exist_ok=True)
        try:
            os.link(path, destination)
        except OSError:
            shutil.copy2(path, destination)


def publish(moves: list[tuple[Path, Path, set[str]]]) -> None:
    """Puts every staged folder in the place of its target, all or none. Files of
    a target that the run does not own are carried over; files that it owns but
    did not write again go. A signal that comes during the renames is raised
    after them."""
    for staged, target, owned in moves:
        target.parent.mkdir(parents=True, exist_ok=True)
        if target.exists():
            _carry_over(staged, target, owned)
    done = []
    with deferred_signals():
        try:
            for staged, target, _ in moves:
                old = _beside(target, OLD) if target.exists() else None
                if old is not None:
                    os.replace(target, old)
                done.append((staged, target, old))
                os.replace(staged, target)
        except BaseException:
            # each target back as it was, the new folder back to its staging name
            for staged, target, old in reversed(done):
                if not staged.exists() and target.exists():
                    os.replace(target, staged)
                if old is not None and old.exists():
                    os.replace(old, target)
            raise
        for _, _, old in done:
            if old is not None:
                shutil.rmtree(old, ignore_errors=True)
