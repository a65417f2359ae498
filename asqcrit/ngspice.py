# =============================================================================
# ngspice.py : batch runs, failure signals and measurement
# =============================================================================
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import uuid
from dataclasses import dataclass
from pathlib import Path

from asqcrit import measure as m
from asqcrit.deck import SPICEINIT, Point, batch_deck
from asqcrit.liberty import measure as lm
from asqcrit.raw import RawError, read_raw, trace_names

# Log lines that fail the point whose segment holds them.
_FAILURE = re.compile(r"^\s*error\b|error:|simulation\(s\) aborted|timestep too small|"
                      r"fatal|singular matrix|no such (vector|file)|unknown (subckt|model)|"
                      r"step count limit of \d+ time points reached",
                      re.IGNORECASE)
_BEGIN = re.compile(r"^asqcrit-point-begin (\w+)")
_END = re.compile(r"^asqcrit-point-end (\w+)")

# Process ids of the ngspice runs of this process, so that a pool worker can end them
RUNNING: set[int] = set()


@dataclass
class Outcome:
    key:     str
    figures: dict | None
    error:   str = ""


# -----------------------------------------------------------------------------
# Measurements, by name
# -----------------------------------------------------------------------------
def _measure_strike(traces: dict, args: dict) -> dict:
    figures = m.strike_response(traces["time"], traces[args["out"]], args["vdd"], args["t_strike"])
    figures["bias"] = m.junction_bias(traces[args["n_side"]], traces[args["p_side"]])
    if args["struck"] not in traces:
        raise m.MeasureError(f"the struck node's trace {args['struck']} is missing")
    figures["struck_peak"], figures["struck_trough"] = m.struck_extremes(
        traces["time"], traces[args["struck"]], figures["start"])
    return figures


def _measure_charge(traces: dict, args: dict) -> dict:
    node = traces[args["node"]]
    return {"charge": args["cap"] * (float(node[0]) - float(node[-1])),
            "v_start": float(node[0]), "v_end": float(node[-1])}


def _measure_op(traces: dict, args: dict) -> dict:
    return {"voltages": {name: float(wave[0]) for name, wave in traces.items()}}


def _measure_chain_delay(traces: dict, args: dict) -> dict:
    time, vdd = traces["time"], args["vdd"]
    figures = {}
    for part in ("stage", "inverter"):
        out = traces[args[f"{part}_out"]]
        delays = m.edge_delays(time, traces[args[f"{part}_in"]], out, vdd)
        slews = m.transitions(time, out, vdd)
        for edge in ("rise", "fall"):
            if edge not in delays or edge not in slews:
                raise m.MeasureError(f"the {part} output has no whole {edge} edge")
            figures[f"{part}_{edge}"] = delays[edge]
            figures[f"{part}_{edge}_slew"] = slews[edge]
    return figures


def _measure_chain_pass(traces: dict, args: dict) -> dict:
    time, vdd = traces["time"], args["vdd"]
    five = m.edge_delays(time, traces[args["five_in"]], traces[args["five_out"]], vdd) if "five_in" in args else {}
    return {"width_in":  m.pulse_width(time, traces[args["first"]], vdd),
            "width_out": m.pulse_width(time, traces[args["last"]], vdd),
            "five_rise": five.get("rise"), "five_fall": five.get("fall")}


def _measure_capture(traces: dict, args: dict) -> dict:
    time, vdd, stages = traces["time"], args["vdd"], args["stages"]
    waves = [traces[f"v(q{k})"] for k in range(1, stages + 1)]
    rest = m.logic_levels([w[0] for w in waves], vdd, "at rest")
    if rest != [k % 2 for k in range(1, stages + 1)]:
        raise m.MeasureError("the chain does not rest with its odd stages high")
    latched = m.logic_levels([w[-1] for w in waves], vdd, "at the end of the window")
    struck = m.strike_response(time, traces[args["struck"]], vdd, args["t_strike"])
    hold = m.first_crossing(time, traces[args["hold"]], vdd, -1, args["t_strike"])
    if hold is None and latched != rest:
        raise m.MeasureError("the latched pattern changed with no hold")
    if hold is not None and float(time[-1]) - hold < m.SETTLE:
        raise m.MeasureError(f"the hold at {hold:.4g} s comes less than {m.SETTLE:.3g} s before the end")
    return {"rest": rest, "latched": latched, "upset": struck["upset"], "struck_start": struck["start"],
            "struck_width": struck["width"],
            "trigger": m.first_crossing(time, traces[args["trigger"]], vdd, -1, args["t_strike"]),
            "hold": hold, "t_end": float(time[-1])}


def _measure_ring(traces: dict, args: dict) -> dict:
    return {"rising": m.ring_cycles(traces["time"], traces[args["out"]], args["vdd"], args["low"], args["high"],
                                    args["cycles"])}


MEASURES = {"strike": _measure_strike, "charge": _measure_charge, "op": _measure_op,
            "chain_delay": _measure_chain_delay, "chain_pass": _measure_chain_pass,
            "capture": _measure_capture, "liberty_arc": lm.arc_run, "liberty_leakage": lm.leakage_run,
            "liberty_charge": lm.charge_run, "liberty_enable": lm.enable_run, "liberty_edge": lm.edge_run,
            "liberty_quiet": lm.quiet_run, "liberty_latch_quiet": lm.latch_quiet_run,
            "liberty_constraint": lm.constraint_run, "liberty_latch_leakage": lm.latch_leakage_run,
            "liberty_last": lm.last_run, "ring": _measure_ring}


def measure_point(point: Point, traces: dict) -> dict:
    return MEASURES[point.measure](traces, dict(point.args))


# -----------------------------------------------------------------------------
# Figure checks, by name, for entries read back from the cache
# -----------------------------------------------------------------------------
def _number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _fields(figures: dict, kinds: dict) -> str | None:
    for name, kind in kinds.items():
        if name not in figures:
            return f"no {name}"
        value = figures[name]
        if kind == "number" and not _number(value):
            return f"{name} is not a finite number"
        if kind == "flag" and not isinstance(value, bool):
            return f"{name} is not true or false"
        if kind == "number or none" and value is not None and not _number(value):
            return f"{name} is neither a finite number nor empty"
    return None


def _check_strike(figures: dict, args: dict) -> str | None:
    fault = _fields(figures, {"rest_high": "flag", "peak": "number", "upset": "flag",
                              "returned": "flag", "start": "number or none",
                              "width": "number or none", "t_end": "number", "bias": "number",
                              "struck_peak": "number", "struck_trough": "number"})
    if fault:
        return fault
    if figures["upset"] != (figures["start"] is not None):
        return "upset and start disagree"
    if figures["returned"] != (figures["width"] is not None) or (figures["returned"] and not figures["upset"]):
        return "returned and width disagree"
    return None


def _check_charge(figures: dict, args: dict) -> str | None:
    return _fields(figures, {"charge": "number", "v_start": "number", "v_end": "number"})


def _check_op(figures: dict, args: dict) -> str | None:
    voltages = figures.get("voltages")
    if not isinstance(voltages, dict) or not voltages:
        return "no voltages"
    if not all(isinstance(k, str) and _number(v) for k, v in voltages.items()):
        return "a voltage is not a finite number"
    missing = [n for n in args.get("nets", ()) if f"v({n})" not in voltages]
    return f"no voltage of {', '.join(missing)}" if missing else None


def _check_chain_delay(figures: dict, args: dict) -> str | None:
    return _fields(figures, {f"{part}_{edge}{slew}": "number" for part in ("stage", "inverter")
                             for edge in ("rise", "fall") for slew in ("", "_slew")})


def _check_chain_pass(figures: dict, args: dict) -> str | None:
    return _fields(figures, {name: "number or none" for name in ("width_in", "width_out", "five_rise", "five_fall")})


def _check_capture(figures: dict, args: dict) -> str | None:
    fault = _fields(figures, {"upset": "flag", "struck_start": "number or none", "struck_width": "number or none",
                              "trigger": "number or none", "hold": "number or none", "t_end": "number"})
    if fault:
        return fault
    for name in ("rest", "latched"):
        bits = figures.get(name)
        if not isinstance(bits, list) or len(bits) != args.get("stages") or \
                not all(isinstance(b, int) and not isinstance(b, bool) and b in (0, 1) for b in bits):
            return f"{name} is not a pattern of {args.get('stages')} stages"
    if figures["upset"] != (figures["struck_start"] is not None):
        return "upset and struck_start disagree"
    return None


def _check_window(window, name: str, output: bool = True) -> str | None:
    if not isinstance(window, dict):
        return f"no {name} window"
    if window.get("input") not in ("rise", "fall"):
        return f"the {name} window's input edge is garbled"
    if output and window.get("output") not in ("rise", "fall"):
        return f"the {name} window's output edge is garbled"
    if not output and window.get("level") not in (0, 1):
        return f"the {name} window's output level is garbled"
    names = ("delay", "transition", "energy", "charge", "supply_charge") if output else \
        ("energy", "charge", "supply_charge", "glitch")
    fault = _fields(window, {k: "number" for k in names})
    return f"{name} window: {fault}" if fault else None


def _check_liberty_arc(figures: dict, args: dict) -> str | None:
    for name in ("first", "second"):
        window = figures.get(name)
        if not isinstance(window, dict):
            return f"no {name} window"
        if window.get("input") not in ("rise", "fall") or window.get("output") not in ("rise", "fall"):
            return f"the {name} window's edges are garbled"
        fault = _fields(window, {k: "number" for k in ("delay", "transition", "energy", "charge")})
        if fault:
            return f"{name} window: {fault}"
    return None


def _check_liberty_edge(figures: dict, args: dict) -> str | None:
    return _check_window(figures, "edge")


def _check_liberty_quiet(figures: dict, args: dict) -> str | None:
    return _check_window(figures, "quiet", output=False)


def _check_liberty_enable(figures: dict, args: dict) -> str | None:
    return _check_window(figures, "opening") or _fields(figures, {"close_charge": "number", "close_energy": "number"})


def _check_liberty_latch_quiet(figures: dict, args: dict) -> str | None:
    return _check_window(figures.get("close"), "closing", output=False) or \
        _check_window(figures.get("data"), "data", output=False)


def _check_liberty_constraint(figures: dict, args: dict) -> str | None:
    return _fields(figures, {"passed": "flag", "worst": "number", "at": "number"})


def _check_liberty_leakage(figures: dict, args: dict) -> str | None:
    return _fields(figures, {"power": "number"})


def _check_liberty_charge(figures: dict, args: dict) -> str | None:
    for name in args.get("sources", ()):
        pair = figures.get(name)
        if not (isinstance(pair, list) and len(pair) == 2 and all(_number(v) for v in pair)):
            return f"no pair of charges for {name}"
    return None


def _check_ring(figures: dict, args: dict) -> str | None:
    rising = figures.get("rising")
    if not (isinstance(rising, list) and len(rising) == args.get("cycles", 0) + 1 and all(map(_number, rising))):
        return f"rising is not {args.get('cycles', 0) + 1} crossings"
    if any(b <= a for a, b in zip(rising, rising[1:])):
        return "the rising crossings do not follow each other in time"
    return None


CHECKS = {"strike": _check_strike, "charge": _check_charge, "op": _check_op,
          "chain_delay": _check_chain_delay, "chain_pass": _check_chain_pass, "capture": _check_capture,
          "liberty_arc": _check_liberty_arc, "liberty_leakage": _check_liberty_leakage,
          "liberty_charge": _check_liberty_charge, "liberty_enable": _check_liberty_enable,
          "liberty_edge": _check_liberty_edge, "liberty_quiet": _check_liberty_quiet,
          "liberty_latch_quiet": _check_liberty_latch_quiet,
          "liberty_constraint": _check_liberty_constraint, "liberty_latch_leakage": _check_liberty_leakage,
          "liberty_last": _check_op, "ring": _check_ring}


def check_figures(point: Point, figures) -> str | None:
    """What is wrong with figures for this kind of point, or None when they are whole."""
    if point.measure not in CHECKS:
        return f"no check for {point.measure} points"
    if not isinstance(figures, dict):
        return "figures are not a table"
    return CHECKS[point.measure](figures, dict(point.args))


# -----------------------------------------------------------------------------
# Log reading
# -----------------------------------------------------------------------------
def split_log(text: str, keys: list[str]) -> tuple[dict[str, list[str]], list[str]]:
    """Failure lines of each point's segment, and those outside every segment."""
    own: dict[str, list[str]] = {k: [] for k in keys}
    stray: list[str] = []
    current = None
    for line in text.splitlines():
        begin, end = _BEGIN.match(line), _END.match(line)
        if begin:
            current = begin.group(1)
            continue
        if end:
            current = None
            continue
        if _FAILURE.search(line):
            (own[current] if current in own else stray).append(line.strip())
    return own, stray


# -----------------------------------------------------------------------------
# Batch run
# -----------------------------------------------------------------------------
def ngspice_env() -> dict:
    env = dict(os.environ)
    env["OMP_NUM_THREADS"] = "1"
    return env


def run_batch(points: list[Point], run_root: Path, keep: bool = False) -> list[Outcome]:
    """Run one batch deck in a fresh folder and measure every point."""
    folder = Path(run_root) / f"{points[0].key[:12]}-{uuid.uuid4().hex[:8]}"
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / "batch.sp"
    deck.write_text(batch_deck(points))
    log = folder / "batch.log"
    try:
        proc = subprocess.Popen(["ngspice", "-b", "-o", log.name, deck.name], cwd=folder,
                                env=ngspice_env(), stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as exc:
        # a missing ngspice stops the study, where a failed point would only fail itself
        raise RuntimeError(f"ngspice could not be started: {exc.strerror or exc}") from None
    RUNNING.add(proc.pid)
    try:
        output, _ = proc.communicate()
    finally:
        RUNNING.discard(proc.pid)
    text = (log.read_text(errors="replace") if log.is_file() else "") + "\n" + output
    own, stray = split_log(text, [p.key for p in points])

    outcomes = []
    for point in points:
        outcomes.append(_outcome(point, folder, proc.returncode, own[point.key], stray))
    if not keep and all(o.figures is not None for o in outcomes):
        shutil.rmtree(folder, ignore_errors=True)
    return outcomes


def _outcome(point: Point, folder: Path, code: int, lines: list[str], stray: list[str]) -> Outcome:
    raw = folder / f"{point.key}.raw"
    where = f"(run folder {folder})"
    if code != 0:
        return Outcome(point.key, None, f"ngspice exited with {code} {where}")
    if stray:
        return Outcome(point.key, None, f"ngspice log outside any point: {stray[0]} {where}")
    if lines:
        return Outcome(point.key, None, f"ngspice log: {' | '.join(lines[:3])} {where}")
    names = ["time"] if point.stop is not None else []
    names += list(point.saves)
    try:
        traces = read_raw(raw, names) if point.saves else _all_traces(raw)
    except RawError as exc:
        return Outcome(point.key, None, f"{exc} {where}")
    try:
        figures = measure_point(point, traces)
    except m.MeasureError as exc:
        return Outcome(point.key, None, f"measurement failed: {exc} {where}")
    if point.stop is not None:
        last = float(traces["time"][-1])
        if last < point.stop * (1 - 1e-6) and not ended_at_return(point, traces["time"], figures):
            return Outcome(point.key, None,
                           f"raw file ends at {last:.4g} s, short of the stop time {point.stop:.4g} s {where}")
    raw.unlink(missing_ok=True)
    return Outcome(point.key, figures)


def ended_at_return(point: Point, time, figures: dict) -> bool:
    """A run that stopped early did so on the sample just past the crossing that
    it waited for: the upset alone, or the return."""
    if len(time) < 2 or not point.early or not figures.get("upset"):
        return False
    if len(point.early) == 1:
        end = figures["start"]
    elif figures.get("returned"):
        end = figures["start"] + figures["width"]
    else:
        return False
    return float(time[-2]) <= end <= float(time[-1])


def _all_traces(raw: Path) -> dict:
    return read_raw(raw, trace_names(raw))
