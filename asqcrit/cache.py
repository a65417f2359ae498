# =============================================================================
# cache.py : measured figures keyed by point
# =============================================================================
from __future__ import annotations

import json
import os
import shutil
import tempfile
from pathlib import Path

from asqcrit.deck import code_version


class Cache:
    """Figures of finished points, one JSON file each, written atomically."""

    def __init__(self, root: Path):
        self.root = Path(root)
        self.hits = 0
        self.misses = 0
        self.garbled = 0

    def _path(self, key: str) -> Path:
        return self.root / key[:2] / f"{key}.json"

    def get(self, key: str, check=None, count: bool = True) -> dict | None:
        """Figures of a key, or None; check(figures) names a fault of an entry or gives None.
        A read with count false, of a point already given in this run, is no hit."""
        path = self._path(key)
        if not path.exists() and not path.is_symlink():
            self.misses += 1
            return None
        figures = None
        if path.is_file():
            try:
                entry = json.loads(path.read_text())
                figures = entry["figures"] if isinstance(entry, dict) else None
            except (ValueError, KeyError, UnicodeDecodeError, RecursionError):
                figures = None
        if not isinstance(figures, dict) or (check is not None and check(figures)):
            # A garbled entry, or a folder in its place, is run again, never read as figures.
            if path.is_dir() and not path.is_symlink():
                shutil.rmtree(path)
            else:
                path.unlink(missing_ok=True)
            self.misses += 1
            self.garbled += 1
            return None
        if count:
            self.hits += 1
        return figures

    def put(self, key: str, figures: dict) -> None:
        path = self._path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        body = json.dumps({"code": code_version(), "figures": figures}, sort_keys=True)
        handle, temp = tempfile.mkstemp(dir=path.parent, prefix=".tmp-")
        try:
            with os.fdopen(handle, "w") as out:
                out.write(body)
            os.replace(temp, path)
        except BaseException:
            Path(temp).unlink(missing_ok=True)
            raise
