# =============================================================================
# publish.py : staged output folders put in place whole
# =============================================================================
from __future__ import annotations

import os
import shutil
import stat
import uuid
from pathlib import Path

from asqcrit.signals import deferred_signals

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


def remove_tree(path: Path) -> None:
    """Removes a folder, making each of its folders writable on the way, since a
    read-only folder in a carried-over tree would otherwise stay for ever."""
    def unlock(function, failed, _):
        parent = Path(failed).parent
        os.chmod(parent, stat.S_IMODE(parent.lstat().st_mode) | stat.S_IRWXU)
        if Path(failed).is_dir() and not Path(failed).is_symlink():
            os.chmod(failed, stat.S_IMODE(Path(failed).lstat().st_mode) | stat.S_IRWXU)
        function(failed)

    if path.is_symlink() or not path.is_dir():
        path.unlink(missing_ok=True)
    else:
        shutil.rmtree(path, onerror=unlock)


def clear_leftovers(target: Path) -> list[Path]:
    """Staging and old folders beside target whose process no longer runs. An old
    folder whose target is missing is put back, since a run stopped between its
    two renames left the only copy there."""
    removed = []
    prefix = f".{target.name}."
    for path in sorted(target.parent.glob(f"{prefix}*")):
        kind, _, rest = path.name[len(prefix):].partition("-")
        pid = rest.split("-", 1)[0]
        if kind not in (PARTIAL, OLD) or not pid.isdigit():
            continue
        if int(pid) == os.getpid() or (int(pid) > 0 and _running(int(pid))):
            continue
        if kind == OLD and path.is_dir() and not path.is_symlink() and not target.exists() \
                and not target.is_symlink():
            os.replace(path, target)
            continue
        remove_tree(path)
        removed.append(path)
    return removed


def mounts_at_or_below(folder: Path) -> list[Path]:
    """Mount points at folder or inside it, which a rename or removal must not cross."""
    if not folder.is_dir():
        return []
    found = [folder] if os.path.ismount(folder) else []
    for root, folders, _ in os.walk(folder):
        found += [Path(root) / name for name in folders if os.path.ismount(Path(root) / name)]
    return found


def stage(target: Path) -> Path:
    """An empty folder beside target, with its mode, to write the new contents in."""
    target.parent.mkdir(parents=True, exist_ok=True)
    clear_leftovers(target)
    staged = _beside(target, PARTIAL)
    staged.mkdir()
    if target.is_dir():
        os.chmod(staged, stat.S_IMODE(target.stat().st_mode))
    return staged


def unreadable(folder: Path) -> list[Path]:
    """Entries below folder that cannot be carried over: folders that cannot be
    listed or entered, and files that cannot be read."""
    found = []

    def note(error):
        found.append(Path(error.filename))

    if not folder.is_dir():
        return []
    for root, folders, files in os.walk(folder, onerror=note):
        for name in files:
            path = Path(root) / name
            if not path.is_symlink() and path.is_file() and not os.access(path, os.R_OK):
                found.append(path)
        for name in folders:
            path = Path(root) / name
            if not path.is_symlink() and not os.access(path, os.R_OK | os.X_OK):
                found.append(path)
    return found


def _raise(error: OSError) -> None:
    raise error


def _carry_over(staged: Path, target: Path, owned) -> None:
    """Files, links and folders of target that the run does not own, with their modes."""
    for root, folders, files in os.walk(target, onerror=_raise):
        here = Path(root)
        into = staged / here.relative_to(target)
        for name in list(folders) + files:
            path = here / name
            relative = path.relative_to(target).as_posix()
            destination = into / name
            if owned(relative) or destination.exists() or destination.is_symlink():
                if name in folders and not destination.is_dir():
                    folders.remove(name)
                continue
            if path.is_symlink():
                os.symlink(os.readlink(path), destination)
            elif path.is_dir():
                destination.mkdir()
            else:
                try:
                    os.link(path, destination)
                except OSError:
                    shutil.copy2(path, destination)
        # os.walk does not enter linked folders, so only real ones take a mode here
        os.chmod(into, stat.S_IMODE(here.stat().st_mode))


class PublishError(RuntimeError):
    pass


def publish(moves: list[tuple[Path, Path, object]]) -> None:
    """Puts every staged folder in the place of its target, all or none. Files of
    a target that the run does not own (a set of relative paths, or a test of one)
    are carried over, and files that it owns but did not write again go. A signal
    that comes during the renames is raised after them."""
    for staged, target, owned in moves:
        mounts = mounts_at_or_below(target)
        if mounts:
            raise PublishError(f"{target} is or holds the mount point {mounts[0]}, which is never replaced")
        blocked = unreadable(target)
        if blocked:
            raise PublishError(f"{blocked[0]} cannot be read, so {target} cannot be carried over")
    for staged, target, owned in moves:
        test = owned if callable(owned) else owned.__contains__
        target.parent.mkdir(parents=True, exist_ok=True)
        if target.exists():
            _carry_over(staged, target, test)
    done = []
    with deferred_signals(published=True):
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
                remove_tree(old)
