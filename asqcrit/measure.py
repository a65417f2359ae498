# =============================================================================
# measure.py : crossings, upsets, widths and junction bias
# =============================================================================
from __future__ import annotations

import math

import numpy as np

SETTLE  = 0.3e-9    # least time between the hold of the capture chain and the end of its window
FORWARD = 0.7       # V past a rail at which the struck junction would be forward-biased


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


def struck_extremes(time, struck, until: float | None) -> tuple[float, float]:
    """Highest and lowest voltage of the struck node up to a time (the output's
    upset crossing), with the node's value at that time interpolated; the whole
    wave when until is None."""
    t = np.asarray(time, dtype=float)
    v = np.asarray(struck, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 2:
        raise MeasureError("the struck node needs matching time and value arrays of two samples or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the struck node's wave holds a value that is not finite")
    if until is None:
        return float(np.max(v)), float(np.min(v))
    if not (t[0] <= until <= t[-1]):
        raise MeasureError(f"the upset at {until:.4g} s lies outside the struck node's wave")
    kept = v[t <= until]
    at = float(np.interp(until, t, v))
    return max(float(np.max(kept)), at), min(float(np.min(kept)), at)


def past_forward_bias(peak: float, trough: float, vdd: float) -> bool:
    """The struck node went past VDD + 0.7 V or below -0.7 V, where the junction
    that the strike crosses would be forward-biased and would clamp it in silicon."""
    for value in (peak, trough, vdd):
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise MeasureError(f"struck-node voltage {value!r} is not a finite number")
    return peak > vdd + FORWARD or trough < -FORWARD


def junction_bias(v_n: np.ndarray, v_p: np.ndarray) -> float:
    """Quiescent reverse bias V(n) - V(p) from the first sample."""
    return float(v_n[0]) - float(v_p[0])


# -----------------------------------------------------------------------------
# Edges of the capture chain
# -----------------------------------------------------------------------------
def edge_delays(time, wave_in, wave_out, vdd: float) -> dict[str, float]:
    """Delay from each crossing of the input at VDD/2 to the next opposite
    crossing of the output, by the sense of the output (rise, fall); the first
    edge of each sense counts."""
    outs = crossings(time, wave_out, vdd / 2)
    delays: dict[str, float] = {}
    for at, sense in crossings(time, wave_in, vdd / 2):
        name = "fall" if sense > 0 else "rise"
        if name in delays:
            continue
        after = [t for t, s in outs if t >= at and s == -sense]
        if after:
            delays[name] = after[0] - at
    return delays


def transitions(time, wave, vdd: float, low: float = 0.2, high: float = 0.8) -> dict[str, float]:
    """First rising and falling transition time between the low and high shares of VDD."""
    lows, highs = crossings(time, wave, low * vdd), crossings(time, wave, high * vdd)
    found: dict[str, float] = {}
    for at, sense in lows:
        if sense > 0 and "rise" not in found:
            ends = [t for t, s in highs if t > at and s > 0]
            if ends:
                found["rise"] = ends[0] - at
    for at, sense in highs:
        if sense < 0 and "fall" not in found:
            ends = [t for t, s in lows if t > at and s < 0]
            if ends:
                found["fall"] = ends[0] - at
    return found


def pulse_width(time, wave, vdd: float) -> float | None:
    """Width at VDD/2 of the first pulse away from the rest level, or None
    when the wave never leaves it or has not come back by its end."""
    high = rest_is_high(wave, vdd)
    leave = -1 if high else 1
    start = None
    for at, sense in crossings(time, wave, vdd / 2):
        if start is None and sense == leave:
            start = at
        elif start is not None and sense == -leave:
            return at - start
    return None


def first_crossing(time, wave, vdd: float, sense: int, after: float = 0.0) -> float | None:
    """First crossing of VDD/2 in the given sense at or after a time."""
    for at, s in crossings(time, wave, vdd / 2):
        if s == sense and at >= after:
            return at
    return None


def logic_levels(values, vdd: float, where: str) -> list[int]:
    """Each value as 0 or 1; a value within 10% of VDD/2 is no level."""
    bits = []
    for k, value in enumerate(values, start=1):
        if abs(float(value) - vdd / 2) < 0.1 * vdd:
            raise MeasureError(f"Q{k} is at {float(value):.3f} V {where}, within 10% of VDD/2")
        bits.append(1 if value > vdd / 2 else 0)
    return bits


# -----------------------------------------------------------------------------
# Ring oscillator
# -----------------------------------------------------------------------------
def ring_cycles(time, wave, vdd: float, low: float, high: float, cycles: int) -> list[float]:
    """Rising crossings of VDD/2 that bound cycles 1 to cycles of a ring's
    stage output, each cycle swinging below the low and above the high share
    of VDD."""
    if not (isinstance(cycles, int) and cycles >= 1):
        raise MeasureError(f"{cycles!r} cycles is no whole count")
    if not 0 < low < 0.5 < high < 1:
        raise MeasureError(f"swing thresholds {low!r} and {high!r} are not shares of VDD about one half")
    t = np.asarray(time, dtype=float)
    v = np.asarray(wave, dtype=float)
    rising = [at for at, sense in crossings(t, v, vdd / 2) if sense > 0]
    if len(rising) < 2:
        raise MeasureError(f"the ring does not oscillate: its output rises through VDD/2 {len(rising)} times")
    if len(rising) < cycles + 1:
        raise MeasureError(f"the ring holds {len(rising) - 1} whole cycles by {float(t[-1]):.4g} s, "
                           f"fewer than {cycles}")
    rising = rising[:cycles + 1]
    for k, (start, end) in enumerate(zip(rising, rising[1:]), start=1):
        inside = v[(t >= start) & (t <= end)]
        if inside.size == 0 or inside.min() > low * vdd or inside.max() < high * vdd:
            lowest, highest = (float(inside.min()), float(inside.max())) if inside.size else (vdd / 2, vdd / 2)
            raise MeasureError(f"cycle {k} of the ring swings from {lowest:.3f} to {highest:.3f} V, not past "
                               f"both slew thresholds ({low * vdd:.3f} and {high * vdd:.3f} V)")
    return rising


def mean_cycle(rising: list[float], first: int, last: int) -> float:
    """Mean period of cycles first to last (counted from 1) between rising crossings."""
    if not (isinstance(first, int) and isinstance(last, int) and 1 <= first <= last):
        raise MeasureError(f"cycles {first!r} to {last!r} are no range")
    if len(rising) < last + 1:
        raise MeasureError(f"{len(rising)} rising crossings bound {len(rising) - 1} cycles, fewer than {last}")
    return (rising[last] - rising[first - 1]) / (last - first + 1)


# -----------------------------------------------------------------------------
# Picks
# -----------------------------------------------------------------------------
def least(values: dict[str, float]) -> tuple[str, float]:
    if not values:
        raise MeasureError("nothing to pick the least of")
    name = min(values, key=lambda k: values[k])
    return name, values[name]

