# =============================================================================
# liberty/measure.py : delay, transition, pin charge, switching energy and
#                      leakage of one characterisation run
# =============================================================================
# Definitions (the written library's own, doc/liberty.rst section 3):
# - delay: from the input's crossing of input_threshold_pct_<input edge> to the
#   output's crossing of output_threshold_pct_<output edge>, shares of VDD;
# - transition: time between the slew thresholds of the output's edge, over
#   slew_derate_from_library;
# - pin charge: charge that the input source gives during its edge and the
#   settling after it, less its settled current over that time; capacitance is
#   that charge over VDD;
# - energy: energy that every supply gives from the start of an input edge to
#   the start of the next (or the end), less the settled supply power over that
#   time, less C_load VDD^2 where the output rises;
# - leakage: power that every source gives, supplies and inputs, at the
#   operating point of one input state (of a latch: one input state and the
#   stored level, reached by a DC sweep from the open latch).
# - the latch's enable arc: delay, transition and energy of each edge that opens
#   the latch as above; the enable's falling capacitance is the charge of the
#   closing edge, which moves no output, over VDD.
from __future__ import annotations

import math

import numpy as np

from asqcrit.measure import MeasureError, crossings

SETTLED = 0.02          # an output counts as settled within this share of VDD of a rail


def _integral(time, wave, start: float, end: float) -> float:
    keep = (time >= start) & (time <= end)
    t, w = time[keep], wave[keep]
    if len(t) < 2:
        raise MeasureError(f"fewer than two samples between {start:.4g} s and {end:.4g} s")
    return float(np.trapezoid(w, t))


def _last_index(time, end: float) -> int:
    k = int(np.searchsorted(time, end, side="right")) - 1
    if k < 1:
        raise MeasureError(f"no sample before {end:.4g} s")
    return k


def _crossing(time, wave, level: float, sense: int, start: float, end: float, what: str) -> float:
    found = [t for t, s in crossings(time, wave, level) if s == sense and start <= t <= end]
    if not found:
        raise MeasureError(f"{what} does not cross {level:.4g} V {'up' if sense > 0 else 'down'} "
                           f"between {start:.4g} s and {end:.4g} s")
    return found[0]


def edge(time, vin, vout, vdd: float, thresholds: dict, derate: float,
         start: float, end: float) -> dict:
    """Input and output edge of one window [start, end] of a run: senses,
    delay and transition by the library's thresholds. The output must move
    from one rail to the other and be settled at the window's end."""
    k1 = _last_index(time, end)
    first = int(np.searchsorted(time, start, side="left"))
    in_rise = vin[k1] > vin[min(first, len(vin) - 1)]
    in_sense = 1 if in_rise else -1
    out_from, out_to = float(vout[min(first, len(vout) - 1)]), float(vout[k1])
    for level, where in ((out_from, "start"), (out_to, "end")):
        if min(abs(level), abs(level - vdd)) > SETTLED * vdd:
            raise MeasureError(f"the output is at {level:.4g} V at the window's {where} ({start:.4g} s to "
                               f"{end:.4g} s), not within {SETTLED:.0%} of a rail")
    if (out_from > vdd / 2) == (out_to > vdd / 2):
        raise MeasureError(f"the output does not switch between {start:.4g} s and {end:.4g} s")
    out_sense = 1 if out_to > out_from else -1
    in_edge = "rise" if in_sense > 0 else "fall"
    out_edge = "rise" if out_sense > 0 else "fall"
    t_in = _crossing(time, vin, thresholds[f"input_threshold_pct_{in_edge}"] * vdd, in_sense, start, end, "the input")
    t_out = _crossing(time, vout, thresholds[f"output_threshold_pct_{out_edge}"] * vdd, out_sense, start, end,
                      "the output")
    low = thresholds[f"slew_lower_threshold_pct_{out_edge}"] * vdd
    high = thresholds[f"slew_upper_threshold_pct_{out_edge}"] * vdd
    first_level, second_level = (low, high) if out_sense > 0 else (high, low)
    t_a = _crossing(time, vout, first_level, out_sense, start, end, "the output")
    t_b = _crossing(time, vout, second_level, out_sense, t_a, end, "the output")
    return {"input": in_edge, "output": out_edge, "delay": t_out - t_in, "transition": (t_b - t_a) / derate}


def window_energy(time, supplies: dict[str, tuple[float, np.ndarray]], start: float, end: float) -> float:
    """Energy that the supplies give over [start, end], less their settled power
    (at the window's last sample) over that time. A source's current is ngspice's
    branch current, positive into its + node, so it gives -V I."""
    k = _last_index(time, end)
    total = 0.0
    for volts, current in supplies.values():
        power = -volts * current
        total += _integral(time, power, start, end) - float(power[k]) * (end - start)
    return total


def window_charge(time, current, start: float, end: float) -> float:
    """Charge that a source gives over [start, end], less its settled current
    over that time."""
    k = _last_index(time, end)
    return -(_integral(time, current, start, end) - float(current[k]) * (end - start))


def arc_run(traces: dict, args: dict) -> dict:
    """Both windows of a run whose pin rises at t1 and falls at t2, as the
    mapped path's bench runs its start: {"first": ..., "second": ...}."""
    stop = float(traces["time"][-1])
    return {"first": _edge_window(traces, args, args["t1"], args["t2"], "rise"),
            "second": _edge_window(traces, args, args["t2"], stop, "fall")}


def supply_charge(time, supplies: dict[str, tuple[float, np.ndarray]], start: float, end: float) -> float:
    """Charge that the supplies above ground give over [start, end], less their
    settled current; below zero where the cell returns charge to them."""
    return sum(window_charge(time, current, start, end) for volts, current in supplies.values() if volts > 0)


def _supplies(traces: dict, args: dict) -> dict:
    return {name: (volts, traces[name]) for name, volts in args["supplies"]}


def _edge_window(traces: dict, args: dict, start: float, end: float, input_edge: str) -> dict:
    """Edge, energy, pin charge and supply charge of a window in which the
    input moves and the output follows."""
    time = traces["time"]
    vdd, cload = args["vdd"], args["cload"]
    found = edge(time, traces[args["pin"]], traces[args["out"]], vdd, dict(args["thresholds"]), args["derate"],
                 start, end)
    if found["input"] != input_edge:
        raise MeasureError(f"the input does not {input_edge} between {start:.4g} s and {end:.4g} s")
    supplies = _supplies(traces, args)
    found["energy"] = window_energy(time, supplies, start, end)
    found["supply_charge"] = supply_charge(time, supplies, start, end)
    if found["output"] == "rise":
        found["energy"] -= cload * vdd * vdd
    found["charge"] = window_charge(time, traces[args["pin_current"]], start, end)
    return found


def _quiet_window(traces: dict, args: dict, pin: str, pin_current: str, start: float, end: float,
                  input_edge: str, level: int) -> dict:
    """Energy, pin charge and supply charge of a window in which the input moves
    and the output stays at level: within SETTLED of its rail at both ends,
    and on its side of VDD/2 at every sample."""
    time, vin, vout, vdd = traces["time"], traces[pin], traces[args["out"]], args["vdd"]
    k0 = min(int(np.searchsorted(time, start, side="left")), len(time) - 1)
    k1 = _last_index(time, end)
    if (vin[k1] > vin[k0]) != (input_edge == "rise") or abs(vin[k1] - vin[k0]) < vdd / 2:
        raise MeasureError(f"the input does not {input_edge} between {start:.4g} s and {end:.4g} s")
    rail = level * vdd
    for k, where in ((k0, "start"), (k1, "end")):
        if abs(vout[k] - rail) > SETTLED * vdd:
            raise MeasureError(f"the output is at {vout[k]:.4g} V at the window's {where} ({start:.4g} s to "
                               f"{end:.4g} s), not within {SETTLED:.0%} of its level {level}")
    span = np.abs(vout[k0:k1 + 1] - rail)
    if float(span.max()) >= vdd / 2:
        raise MeasureError(f"the output leaves its level {level} between {start:.4g} s and {end:.4g} s")
    supplies = _supplies(traces, args)
    return {"input": input_edge, "level": level, "glitch": float(span.max()) / vdd,
            "energy": window_energy(time, supplies, start, end),
            "supply_charge": supply_charge(time, supplies, start, end),
            "charge": window_charge(time, traces[pin_current], start, end)}


def edge_run(traces: dict, args: dict) -> dict:
    """One edge of an arc: the input moves at t1 from its operating point, and
    the window runs to the end."""
    return _edge_window(traces, args, args["t1"], float(traces["time"][-1]), args["input"])


def quiet_run(traces: dict, args: dict) -> dict:
    """One edge of a side input that moves no output, from its operating point."""
    if args.get("level") not in (0, 1):
        raise MeasureError(f"level {args.get('level')!r} is neither 0 nor 1")
    return _quiet_window(traces, args, args["pin"], args["pin_current"], args["t1"], float(traces["time"][-1]),
                         args["input"], args["level"])


def _closing(traces: dict, args: dict) -> dict:
    """The latch closes over [ta, tb] and D moves over [tb, t1], while the
    output holds the level that D had."""
    stored = args["stored"]
    close = _quiet_window(traces, args, args["pin"], args["pin_current"], args["ta"], args["tb"], "fall", stored)
    end = min(args["t1"], float(traces["time"][-1]))
    data = _quiet_window(traces, args, args["data"], args["data_current"], args["tb"], end,
                         "fall" if stored else "rise", stored)
    return {"close": close, "data": data}


def enable_run(traces: dict, args: dict) -> dict:
    """The latch's enable arc: the window from t1, where the enable opens the
    latch onto D's new level, with the closing edge's figures before it."""
    closing = _closing(traces, args)
    found = _edge_window(traces, args, args["t1"], float(traces["time"][-1]), "rise")
    wanted = "fall" if args["stored"] else "rise"
    if found["output"] != wanted:
        raise MeasureError(f"the output does not {wanted} when the latch opens")
    found["close_charge"] = closing["close"]["charge"]
    found["close_energy"] = closing["close"]["energy"]
    return found


def latch_quiet_run(traces: dict, args: dict) -> dict:
    """The latch closes and D moves while it holds: two edges that move no output."""
    if args["t1"] <= float(traces["time"][-1]):
        raise MeasureError("the latch opens again within the run")
    return _closing(traces, args)


def constraint_run(traces: dict, args: dict) -> dict:
    """Whether the output lies within share of VDD of its level at every sample
    from the check time to the end, and how far off it came."""
    time, out = traces["time"], traces[args["out"]]
    vdd = args["vdd"]
    if args["level"] not in (0, 1):
        raise MeasureError(f"level {args['level']!r} is neither 0 nor 1")
    keep = time >= args["check"]
    if int(np.count_nonzero(keep)) < 2:
        raise MeasureError(f"fewer than two samples after the check time {args['check']:.4g} s")
    off = np.abs(out[keep] - args["level"] * vdd) / vdd
    k = int(np.argmax(off))
    return {"passed": bool(off[k] <= args["share"]), "worst": float(off[k]), "at": float(time[keep][k])}


def last_run(traces: dict, args: dict) -> dict:
    """Every voltage at a transient's last sample."""
    voltages = {name: float(wave[-1]) for name, wave in traces.items() if name.startswith("v(")}
    if not voltages:
        raise MeasureError("the run has no voltage")
    return {"voltages": voltages}


def latch_leakage_run(traces: dict, args: dict) -> dict:
    """Power that every source gives at the operating point, where the latch
    must hold its stored level."""
    vdd = args["vdd"]
    if args["out"] not in traces:
        raise MeasureError(f"the operating point has no voltage {args['out']}")
    level = float(traces[args["out"]][0])
    if args["stored"] not in (0, 1) or abs(level - args["stored"] * vdd) > SETTLED * vdd:
        raise MeasureError(f"the latch holds {level:.4g} V at the operating point, not its stored {args['stored']}")
    return leakage_run(traces, args)


def charge_run(traces: dict, args: dict) -> dict:
    """Charge of each listed source in both windows of a run whose pins all
    switch at t1 and back at t2."""
    time = traces["time"]
    windows = ((args["t1"], args["t2"]), (args["t2"], float(time[-1])))
    figures = {}
    for name in args["sources"]:
        if name not in traces:
            raise MeasureError(f"the run has no current {name}")
        figures[name] = [window_charge(time, traces[name], start, end) for start, end in windows]
    return figures


def leakage_run(traces: dict, args: dict) -> dict:
    """Power that every source gives at the operating point."""
    total = 0.0
    for name, volts in args["sources"]:
        if name not in traces:
            raise MeasureError(f"the operating point has no current {name}")
        total += -volts * float(traces[name][0])
    if not math.isfinite(total):
        raise MeasureError("leakage power is not finite")
    return {"power": total}


# -----------------------------------------------------------------------------
# Picks and senses
# -----------------------------------------------------------------------------
def slowest(values: dict[str, float]) -> tuple[str, float]:
    """The side state of the greatest delay or transition: (name, value)."""
    if not values:
        raise MeasureError("no side state to pick the slowest of")
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise MeasureError(f"side state {name}: {value!r} is not a finite number")
    name = max(values, key=lambda k: values[k])
    return name, values[name]


def timing_sense(pairs: list[tuple[str, str]]) -> str:
    """timing_sense from measured (input edge, output edge) pairs over all side states."""
    if not pairs:
        raise MeasureError("no measured edge to take a timing sense from")
    senses = set()
    for edge_in, edge_out in pairs:
        if edge_in not in ("rise", "fall") or edge_out not in ("rise", "fall"):
            raise MeasureError(f"edge pair {edge_in!r}, {edge_out!r} is garbled")
        senses.add("positive_unate" if edge_in == edge_out else "negative_unate")
    return senses.pop() if len(senses) == 1 else "non_unate"
