# =============================================================================
# measure.py : crossings, upsets, widths and junction bias
# =============================================================================
from __future__ import annotations

import numpy as np


class MeasureError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Crossings
# -----------------------------------------------------------------------------
def crossings(time: np.ndarray, wave: np.ndarray, level: float) -> list[tuple[float, int]]:
    """Every crossing of level, by linear interpolation, with its sense (+1 rising)."""
    t = np.asarray(time, dtype=float)
    v = np.asarray(wave, dtype=float) - level
    if t.shape != v.shape or t.ndim != 1 or t.size < 2:
        raise MeasureError("a waveform needs matching time and value arrays of two samples or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a value that is not finite")
    above = v > 0
    found: list[tuple[float, int]] = []
    for k in np.flatnonzero(above[1:] != above[:-1]):
        v0, v1 = v[k], v[k + 1]
        at = t[k] + (t[k + 1] - t[k]) * (-v0) / (v1 - v0)
        found.append((float(at), 1 if v1 > v0 else -1))
    return found


# -----------------------------------------------------------------------------
# Strike response
# -----------------------------------------------------------------------------
def rest_is_high(wave: np.ndarray, vdd: float) -> bool:
    """Rest level of the output from its first, quiescent sample."""
    first = float(wave[0])
    if abs(first - vdd / 2) < 0.1 * vdd:
        raise MeasureError(f"output rests at {first:.3f} V, within 10% of VDD/2")
    return first > vdd / 2


def strike_response(time, out, vdd: float, t_strike: float) -> dict:
    """Upset, generated pulse width and peak excursion at the cell output."""
    high = rest_is_high(out, vdd)
    t = np.asarray(time, dtype=float)
    v = np.asarray(out, dtype=float)
    after = t >= t_strike
    if not np.any(after):
        raise MeasureError("the window ends before the strike")
    peak = float(np.min(v[after]) if high else np.max(v[after])) / vdd
    leave = -1 if high else 1
    upset = returned = False
    start = end = None
    # A fast strike can cross in the step that holds the strike time, where the
    # interpolated crossing falls just before it; count from the last rest sample.
    rest = t[max(int(np.searchsorted(t, t_strike, side="right")) - 1, 0)]
    for at, sense in crossings(t, v, vdd / 2):
        if at < rest:
            continue
        if start is None and sense == leave:
            start, upset = at, True
        elif start is not None and sense == -leave:
            end, returned = at, True
            break
    return {
        "rest_high": high,
        "peak":      peak,
        "upset":     upset,
        "returned":  returned,
        "start":     start,
        "width":     (end - start) if returned else None,
        "t_end":     float(t[-1]),
    }


def junction_bias(v_n: np.ndarray, v_p: np.ndarray) -> float:
    """Quiescent reverse bias V(n) - V(p) from the first sample."""
    return float(v_n[0]) - float(v_p[0])


# -----------------------------------------------------------------------------
# Picks
# -----------------------------------------------------------------------------
def least(values: dict[str, float]) -> tuple[str, float]:
    if not values:
        raise MeasureError("nothing to pick the least of")
    name = min(values, key=lambda k: values[k])
    return name, values[name]

