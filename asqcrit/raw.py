# =============================================================================
# raw.py : ngspice raw files into NumPy arrays
# =============================================================================
from __future__ import annotations

import logging
from pathlib import Path

import numpy as np
from spicelib import RawRead

logging.getLogger("spicelib").setLevel(logging.ERROR)


class RawError(RuntimeError):
    pass


def read_raw(path: Path, names: list[str]) -> dict[str, np.ndarray]:
    """The named traces of a raw file, lower-cased, as real arrays."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"raw file {path.name} is missing")
    try:
        raw = RawRead(str(path), verbose=False)
        available = {n.lower(): n for n in raw.get_trace_names()}
        traces = {}
        for name in names:
            key = name.lower()
            if key not in available:
                raise RawError(f"raw file {path.name} has no trace {name}")
            traces[key] = np.real(np.asarray(raw.get_trace(available[key]).get_wave(), dtype=complex))
    except RawError:
        raise
    except Exception as exc:
        raise RawError(f"raw file {path.name} is unreadable: {exc}") from exc
    lengths = {len(v) for v in traces.values()}
    if len(lengths) != 1 or 0 in lengths:
        raise RawError(f"raw file {path.name} holds traces of unequal or zero length")
    for name, wave in traces.items():
        if not np.all(np.isfinite(wave)):
            raise RawError(f"raw file {path.name}: trace {name} holds a value that is not finite")
    return traces


def trace_names(path: Path) -> list[str]:
    try:
        return [n.lower() for n in RawRead(str(path), verbose=False).get_trace_names()]
    except Exception as exc:
        raise RawError(f"raw file {Path(path).name} is unreadable: {exc}") from exc
