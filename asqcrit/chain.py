# =============================================================================
# chain.py : pulse-capture chain, its benches and decoder
# =============================================================================
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

from asqcrit import strike as s
from asqcrit.deck import Circuit, Point, fmt, template
from asqcrit.kit import Setup

CELLS_DIR = Path(__file__).resolve().parent.parent / "cells"

# chain, after On Chip Characterization of Single Event Transient Pulse Widths, Chapter VI (0.13 um design)
STRUCK_STAGE  = 2
TRIGGER_STAGE = 11
STAGES        = 20

# benches
STEP            = 1e-12
T_START         = 100e-12    # first input edge, and the strike time of every model
EDGE            = 40e-12     # 0 to 100% edge of a chain input
DELAY_STAGES    = 10
PROBE_STAGE     = 6          # stage whose delay is measured inside the delay deck
PASS_STAGES     = 12
PASS_SPAN       = 10         # stages a pulse passes for the propagation limit
FIVE            = (5, 10)    # chain nodes of the five-stage delay
WIDE_PULSE      = 1e-9
PASS_LOW_LET    = 1.0
PASS_HIGH_LET   = 100.0
PASS_RATIO      = 1.01       # LET bracket of the propagation limit
PASS_ROUNDS     = 12

# captures
CAPTURE_LETS   = (1.5, 2.0, 3.0, 4.0, 6.0, 8.0, 12.0, 16.0, 25.0, 40.0, 60.0, 100.0)
CAPTURE_MODELS = ("dexp", "bias")
CAPTURE_WINDOW = 3e-9        # simulated time after the strike
SETTLE         = 0.3e-9      # least time between the hold and the end of the window
HELD_CURRENT   = 1e-3
HELD_EDGE      = 5e-12
DECODE_BOUND   = 1.0


class ChainError(RuntimeError):
    pass


class DecodeError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Decoder
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Decoded:
    status:      str                  # none, width, split or overflow
    changed:     tuple[int, ...]      # stage numbers, from 1
    stage_delay: float

    @property
    def count(self) -> int:
        return len(self.changed)

    @property
    def width(self) -> float | None:
        """Decoded width; a pattern that is split or overflowed gives none."""
        if self.status == "width":
            return self.count * self.stage_delay
        return 0.0 if self.status == "none" else None

    @property
    def lower_bound(self) -> float | None:
        return self.count * self.stage_delay if self.status == "overflow" else None

    def text(self) -> str:
        if self.status == "none":
            return "no stage changed"
        span = f"{self.count} stages ({self.changed[0]} to {self.changed[-1]})"
        if self.status == "split":
            return f"{self.count} stages in more than one run ({', '.join(map(str, self.changed))}), not decoded"
        if self.status == "overflow":
            return f"overflow, {span}, at least {self.lower_bound * 1e12:.1f} ps"
        return f"{span}, {self.width * 1e12:.1f} ps"


def decode(rest, latched, stage_delay: float, stages: int = STAGES, struck: int = STRUCK_STAGE) -> Decoded:
    """Changed stages of a latched pattern against the rest pattern."""
    for name, bits in (("rest", rest), ("latched", latched)):
        if len(bits) != stages:
            raise DecodeError(f"the {name} pattern holds {len(bits)} stages; the chain has {stages}")
        if any(bit not in (0, 1) for bit in bits):
            raise DecodeError(f"the {name} pattern holds a value that is neither 0 nor 1")
    if not (isinstance(stage_delay, (int, float)) and math.isfinite(stage_delay) and stage_delay > 0):
        raise DecodeError(f"stage delay {stage_delay!r} is not a positive time")
    changed = tuple(k for k, (a, b) in enumerate(zip(rest, latched), start=1) if a != b)
    if not changed:
        return Decoded("none", changed, stage_delay)
    if changed[-1] - changed[0] + 1 != len(changed):
        return Decoded("split", changed, stage_delay)
    if changed[0] <= struck or changed[-1] >= stages:
        return Decoded("overflow", changed, stage_delay)
    return Decoded("width", changed, stage_delay)


# -----------------------------------------------------------------------------
# Captures and their judgement
# -----------------------------------------------------------------------------
@dataclass
class Capture:
    label:   str
    model:   str
    figures: dict
    decoded: Decoded
    let:     float | None = None
    charge:  float | None = None

    @property
    def struck_width(self) -> float | None:
        return self.figures["struck_width"]

    def struck_text(self, unit: str = "") -> str:
        width = self.struck_width
        if width is not None:
            return f"{width * 1e12:.1f}{unit}"
        return "no upset" if not self.figures["upset"] else "not returned"


@dataclass
class Judgement:
    ratios: list[tuple[str, float]] = field(default_factory=list)
    listed: list[tuple[str, str]] = field(default_factory=list)
    misses: list[tuple[str, str]] = field(default_factory=list)


def judge(captures: list[Capture], limits: dict[str, float]) -> Judgement:
    """Decoded-width error over the stage delay of every capture above the
    propagation limit of its current model that did not overflow; the others
    are listed. A held-current capture takes the greatest limit."""
    out = Judgement()
    for c in captures:
        status, width = c.decoded.status, c.struck_width
        limit = limits[c.model] if c.model in limits else max(limits.values())
        if status == "overflow":
            out.listed.append((c.label, c.decoded.text()))
        elif not c.figures["upset"]:
            out.listed.append((c.label, "no upset at the struck node"))
        elif width is None:
            out.misses.append((c.label, "the struck node has not returned by the end of the window "
                                        "and the pattern does not overflow"))
        elif width < limit:
            out.listed.append((c.label, f"struck width {width * 1e12:.1f} ps, below the propagation limit"))
        elif status == "split":
            out.misses.append((c.label, c.decoded.text()))
        else:
            out.ratios.append((c.label, abs(c.decoded.width - width) / c.decoded.stage_delay))
    return out


def worst(ratios: list[tuple[str, float]]) -> tuple[str, float] | None:
    """The greatest ratio, the first of equal ones; None when there is none."""
    for label, value in ratios:
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise ChainError(f"decode ratio of {label} is {value!r}")
    return max(ratios, key=lambda item: item[1]) if ratios else None


def within_bound(ratio: float) -> bool:
    return ratio <= DECODE_BOUND


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def cell_file(name: str) -> Path:
    path = CELLS_DIR / name
    if not path.is_file():
        raise ChainError(f"{path} is missing")
    return path


def stage_lines(count: int) -> list[str]:
    lines = [f"Xs{k} y{k - 1} en en_b 0 0 vdd vdd q{k} y{k} asqcrit_stage" for k in range(1, count + 1)]
    lines += ["* the last stage's own load",
              f"Xs{count + 1} y{count} en en_b 0 0 vdd vdd q{count + 1} y{count + 1} asqcrit_stage"]
    return lines


def inverter_lines(count: int) -> list[str]:
    lines = ["* bare inverters of the stage's sizes, from the same input"]
    lines += [f"Xb{k} {'y0' if k == 1 else f'b{k - 1}'} 0 0 vdd vdd b{k} asqcrit_inverter"
              for k in range(1, count + 2)]
    return lines


def _pass_control(vdd: float) -> str:
    return f"Ven en 0 {fmt(vdd)}\nVen_b en_b 0 0"


def _circuit(setup: Setup, title: str, params: dict, control: str, source: str, stages: list[str],
             model=None, strikes: str = "") -> Circuit:
    text = template("chain.spice").substitute(
        title=title,
        header=setup.header.rstrip(),
        stage=cell_file("asqcrit_stage.spice"),
        trigger=cell_file("asqcrit_trigger.spice"),
        model_subckt=model.subckt.rstrip() if model else "",
        params=" ".join(f"{k}={fmt(v)}" for k, v in params.items()),
        options=f".options {model.options}" if model and model.options else "",
        vdd=fmt(setup.corner.vdd),
        control=control,
        input=source,
        stages="\n".join(stages),
        strikes=strikes,
    )
    return Circuit.build(text, params)


def _tran(stop: float) -> str:
    return f"tran {fmt(STEP)} {fmt(stop)} 0 {fmt(STEP)}"


def delay_point(setup: Setup) -> Point:
    """A step up and back down through the chain and the bare inverters, EN high."""
    vdd = setup.corner.vdd
    back = T_START + 1e-9
    source = (f"PWL(0 0 {fmt(T_START)} 0 {fmt(T_START + EDGE)} {fmt(vdd)} {fmt(back)} {fmt(vdd)} "
              f"{fmt(back + EDGE)} 0)")
    circuit = _circuit(setup, "stage and bare inverter delay", {"edge": EDGE}, _pass_control(vdd), source,
                       stage_lines(DELAY_STAGES) + inverter_lines(DELAY_STAGES))
    probe = PROBE_STAGE
    names = (f"v(y{probe - 1})", f"v(y{probe})", f"v(b{probe - 1})", f"v(b{probe})")
    return Point.make(circuit, {}, _tran(back + 1.1e-9), back + 1.1e-9, names, "chain_delay",
                      stage_in=names[0], stage_out=names[1], inverter_in=names[2], inverter_out=names[3],
                      vdd=vdd)


def pass_circuit(setup: Setup) -> Circuit:
    vdd = setup.corner.vdd
    rise = T_START + EDGE
    source = (f"PWL(0 0 {fmt(T_START)} 0 {fmt(rise)} {fmt(vdd)} {{{fmt(rise)}+pulse}} {fmt(vdd)} "
              f"{{{fmt(rise + EDGE)}+pulse}} 0)")
    return _circuit(setup, "pulse through the chain", {"pulse": 100e-12}, _pass_control(vdd), source,
                    stage_lines(PASS_STAGES))


def pass_point(setup: Setup, circuit: Circuit, pulse: float) -> Point:
    """An input pulse of the given flat top; its width is read after stage 1
    and again PASS_SPAN stages later, and its edges through five stages."""
    first, last = 1, 1 + PASS_SPAN
    names = tuple(dict.fromkeys((f"v(y{first})", f"v(y{last})", f"v(y{FIVE[0]})", f"v(y{FIVE[1]})")))
    stop = T_START + 2 * EDGE + pulse + 2.5e-9
    return Point.make(circuit, {"pulse": pulse}, _tran(stop), stop, names, "chain_pass",
                      first=f"v(y{first})", last=f"v(y{last})", five_in=f"v(y{FIVE[0]})",
                      five_out=f"v(y{FIVE[1]})", vdd=setup.corner.vdd)


def strike_pass_point(setup: Setup, circuit: Circuit, model, let: float) -> Point:
    """A strike on the chain held in the pass state; the pulse is read at the
    struck node and PASS_SPAN stages later."""
    struck, last = f"v(xs{STRUCK_STAGE}.m)", f"v(y{STRUCK_STAGE + PASS_SPAN})"
    stop = T_START + 2.5e-9
    charge = s.charge_from_let(let, model.depth_um)
    return Point.make(circuit, {"strike": model.value(charge)}, _tran(stop), stop, (struck, last), "chain_pass",
                      first=struck, last=last, vdd=setup.corner.vdd)


def capture_circuit(setup: Setup, model_name: str, trigger: bool = True) -> Circuit:
    """The whole chain with its trigger, the input held low, a strike at the struck
    stage; without the trigger the chain stays in the pass state."""
    vdd = setup.corner.vdd
    node = f"xs{STRUCK_STAGE}.m"
    control = (f"Xtrigger q{TRIGGER_STAGE} reset_b 0 0 vdd vdd en en_b asqcrit_trigger\n"
               f"Vreset reset_b 0 PWL(0 0 20p 0 40p {fmt(vdd)})") if trigger else _pass_control(vdd)
    if model_name == "held":
        model = None
        on = T_START + HELD_EDGE
        strikes = (f"* held current, for the captures beside the overflow limit\n"
                   f"Istrike vdd {node} PWL(0 0 {fmt(T_START)} 0 {fmt(on)} {fmt(HELD_CURRENT)} "
                   f"{{{fmt(on)}+held}} {fmt(HELD_CURRENT)} {{{fmt(on + HELD_EDGE)}+held}} 0)")
        params = {"held": 1e-9}
    else:
        model = s.model(model_name)
        if model.t_strike != T_START:
            raise ChainError(f"the {model_name} model strikes at {model.t_strike} s, not at {T_START} s")
        # the struck node rests low, so its p-diffusion junction to the n-well collects
        strikes = model.element("strike", "vdd", node, "strike")
        params = {"strike": 0.0}
    title = f"capture under the {model_name} current" if trigger else f"{model_name} strike through the chain"
    return _circuit(setup, title, params, control, "0", stage_lines(STAGES), model, strikes)


def capture_point(setup: Setup, circuit: Circuit, values: dict) -> Point:
    stop = T_START + CAPTURE_WINDOW
    struck, trigger = f"v(xs{STRUCK_STAGE}.m)", f"v(y{TRIGGER_STAGE})"
    names = tuple(f"v(q{k})" for k in range(1, STAGES + 1)) + (struck, trigger, "v(en)")
    return Point.make(circuit, values, _tran(stop), stop, names, "capture", stages=STAGES, struck=struck,
                      trigger=trigger, hold="v(en)", vdd=setup.corner.vdd, t_strike=T_START)


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------
@dataclass
class ChainResult:
    corner:       str
    delay:        dict
    five:         float
    limits:       dict
    captures:     list[Capture]
    held:         list[Capture]
    overflow_at:  float
    judgement:    Judgement

    @property
    def stage_delay(self) -> float:
        return (self.delay["stage_rise"] + self.delay["stage_fall"]) / 2

    @property
    def inverter_delay(self) -> float:
        return (self.delay["inverter_rise"] + self.delay["inverter_fall"]) / 2

    @property
    def transition_ratio(self) -> float:
        stage = (self.delay["stage_rise_slew"] + self.delay["stage_fall_slew"]) / 2
        bare = (self.delay["inverter_rise_slew"] + self.delay["inverter_fall_slew"]) / 2
        return stage / bare


def stage_delay_of(delay: dict) -> float:
    return (delay["stage_rise"] + delay["stage_fall"]) / 2


def passes(figures: dict, stage_delay: float) -> bool:
    """A pulse that reaches the far node with its width within one stage delay."""
    w_in, w_out = figures["width_in"], figures["width_out"]
    return w_in is not None and w_out is not None and abs(w_out - w_in) <= stage_delay


def propagation_limits(runner, setup: Setup, stage_delay: float) -> dict[str, float]:
    """For each current model, the least struck-node width whose pulse passes
    PASS_SPAN stages, found by bisection of the LET on a logarithmic scale."""
    circuits = {name: capture_circuit(setup, name, trigger=False) for name in CAPTURE_MODELS}
    models = {name: s.model(name) for name in CAPTURE_MODELS}

    def trials(lets: dict[str, float]) -> dict[str, dict]:
        points = {n: strike_pass_point(setup, circuits[n], models[n], let) for n, let in lets.items()}
        figures = runner.run(list(points.values()))
        return {n: figures[p.key] for n, p in points.items()}

    low = {n: PASS_LOW_LET for n in CAPTURE_MODELS}
    high = {n: PASS_HIGH_LET for n in CAPTURE_MODELS}
    for n, figures in trials(low).items():
        if passes(figures, stage_delay):
            raise ChainError(f"a {n} strike at LET {PASS_LOW_LET:g} already passes {PASS_SPAN} stages")
    top = trials(high)
    for n, figures in top.items():
        if not passes(figures, stage_delay):
            raise ChainError(f"a {n} strike at LET {PASS_HIGH_LET:g} does not pass {PASS_SPAN} stages")
    for _ in range(PASS_ROUNDS):
        open_ = {n: math.sqrt(low[n] * high[n]) for n in CAPTURE_MODELS if high[n] / low[n] > PASS_RATIO}
        if not open_:
            break
        for n, figures in trials(open_).items():
            if passes(figures, stage_delay):
                high[n], top[n] = open_[n], figures
            else:
                low[n] = open_[n]
    else:
        raise ChainError(f"the propagation limit is not found to a LET ratio of {PASS_RATIO:g} "
                         f"in {PASS_ROUNDS} rounds")
    return {n: top[n]["width_in"] for n in CAPTURE_MODELS}


def make_capture(label: str, model: str, figures: dict, stage_delay: float, **extra) -> Capture:
    decoded = decode(figures["rest"], figures["latched"], stage_delay)
    return Capture(label, model, figures, decoded, **extra)


def run_chain(runner, setup: Setup) -> ChainResult:
    """Stage delay, propagation limit and every capture at one corner."""
    circuits = {name: capture_circuit(setup, name) for name in CAPTURE_MODELS}
    strikes = []
    for name in CAPTURE_MODELS:
        model = s.model(name)
        for let in CAPTURE_LETS:
            charge = s.charge_from_let(let, model.depth_um)
            point = capture_point(setup, circuits[name], {"strike": model.value(charge)})
            strikes.append((name, let, charge, point))
    delay = delay_point(setup)
    wide = pass_point(setup, pass_circuit(setup), WIDE_PULSE)
    figures = runner.run([delay, wide] + [p for *_, p in strikes])

    d = figures[delay.key]
    stage_delay = stage_delay_of(d)
    five_figures = figures[wide.key]
    if five_figures["five_rise"] is None or five_figures["five_fall"] is None:
        raise ChainError(f"a {WIDE_PULSE * 1e9:g} ns pulse did not pass stages {FIVE[0]} to {FIVE[1]}")
    five = (five_figures["five_rise"] + five_figures["five_fall"]) / 2 / (FIVE[1] - FIVE[0])
    captures = [make_capture(f"{name} LET {let:g}", name, figures[p.key], stage_delay, let=let, charge=charge)
                for name, let, charge, p in strikes]

    # overflow limit: struck-node width at which the pulse still holds the struck stage at the hold
    spans = [c.figures["hold"] - c.figures["struck_start"] for c in captures
             if c.figures["hold"] is not None and c.figures["struck_start"] is not None]
    if not spans:
        raise ChainError("no capture triggered the hold, so the overflow limit is not known")
    overflow_at = min(spans)
    held_circuit = capture_circuit(setup, "held")
    held_points = [(side, capture_point(setup, held_circuit, {"held": overflow_at + sign * stage_delay}))
                   for side, sign in (("below", -1), ("above", 1))]
    limits = propagation_limits(runner, setup, stage_delay)
    held_figures = runner.run([p for _, p in held_points])
    held = [make_capture(f"held current {side} the overflow limit", "held", held_figures[p.key], stage_delay)
            for side, p in held_points]
    judgement = judge(captures + held, limits)
    return ChainResult(setup.corner.name, d, five, limits, captures, held, overflow_at, judgement)


def figures_of(result: ChainResult) -> list[tuple[str, float]]:
    """Figures that the chain bench prints, in ps where they are times."""
    ps = 1e12
    d = result.delay
    triggered = [c for c in result.captures if c.figures["hold"] is not None and c.figures["trigger"] is not None]
    widths = [c.struck_width for c in result.captures if c.struck_width is not None]
    if not triggered or not widths:
        raise ChainError("no model capture triggered the hold")
    trigger_delay = min(c.figures["hold"] - c.figures["trigger"] for c in triggered)
    widest = max(widths)
    leading = [c.decoded.changed[-1] for c in result.captures if c.decoded.status == "width"]
    below, above = result.held
    figures = [
        ("stage_delay_ps",        result.stage_delay * ps),
        ("stage_rise_delay_ps",   d["stage_rise"] * ps),
        ("stage_fall_delay_ps",   d["stage_fall"] * ps),
        ("inverter_delay_ps",     result.inverter_delay * ps),
        ("stage_rise_slew_ps",    d["stage_rise_slew"] * ps),
        ("stage_fall_slew_ps",    d["stage_fall_slew"] * ps),
        ("inverter_rise_slew_ps", d["inverter_rise_slew"] * ps),
        ("inverter_fall_slew_ps", d["inverter_fall_slew"] * ps),
        ("transition_ratio",      result.transition_ratio),
        ("five_stage_delay_ps",   result.five * ps),
        ("propagation_limit_ps",  max(result.limits.values()) * ps),
        ("propagation_limit_dexp_ps", result.limits["dexp"] * ps),
        ("propagation_limit_bias_ps", result.limits["bias"] * ps),
        ("trigger_delay_ps",      trigger_delay * ps),
        ("widest_capture_ps",     widest * ps),
        ("trigger_over_widest",   trigger_delay / widest),
        ("overflow_limit_ps",     result.overflow_at * ps),
        ("overflow_pair",         float(below.decoded.status == "width" and above.decoded.status == "overflow")),
        ("judged_captures",       float(len(result.judgement.ratios))),
    ]
    if leading:
        figures.append(("spare_stages", float(STAGES - max(leading))))
    pick = worst(result.judgement.ratios)
    if pick is not None and not result.judgement.misses:
        figures.append(("decode_error", pick[1]))
    return figures


def capture_lines(result: ChainResult) -> list[str]:
    """One line for each capture, for the bench log and the report."""
    lines = []
    ratios = dict(result.judgement.ratios)
    for c in result.captures + result.held:
        judged = f", ratio {ratios[c.label]:.3f}" if c.label in ratios else ""
        lines.append(f"capture {c.label}: struck {c.struck_text(' ps')}, decoded {c.decoded.text()}{judged}")
    for label, why in result.judgement.misses:
        lines.append(f"miss {label}: {why}")
    return lines


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------
def report(results: list[ChainResult], command: str, record: str) -> str:
    """reports/chain.md: a summary and the capture table of each corner."""
    lines = ["# Pulse-capture chain", "",
             f"Generated by `{command}` ({record}); do not edit.", ""]
    for result in results:
        figures = dict(figures_of(result))
        ratios = dict(result.judgement.ratios)
        pick = worst(result.judgement.ratios)
        lines += [f"## {result.corner}", "",
                  "The figures of the corner are given below.", "",
                  "| figure | value |", "|---|---|"]
        for name, label in (("stage_delay_ps", "stage delay (ps)"), ("inverter_delay_ps", "inverter delay (ps)"),
                            ("transition_ratio", "transition ratio"),
                            ("propagation_limit_dexp_ps", "propagation limit, dexp (ps)"),
                            ("propagation_limit_bias_ps", "propagation limit, bias (ps)"),
                            ("trigger_delay_ps", "trigger delay D (ps)"), ("widest_capture_ps", "widest capture (ps)"),
                            ("overflow_limit_ps", "overflow limit (ps)"), ("spare_stages", "spare stages")):
            if name in figures:
                lines.append(f"| {label} | {figures[name]:.4g} |")
        if pick is not None:
            verdict = "within" if within_bound(pick[1]) else "past"
            lines.append(f"| worst decode ratio | {pick[1]:.3f} ({pick[0]}, {verdict} the bound) |")
        lines += ["", "The captures are listed below. A ratio is given only for a judged capture.", "",
                  "| capture | struck width (ps) | decoded | ratio |", "|---|---|---|---|"]
        for c in result.captures + result.held:
            ratio = f"{ratios[c.label]:.3f}" if c.label in ratios else ""
            lines.append(f"| {c.label} | {c.struck_text()} | {c.decoded.text()} | {ratio} |")
        for label, why in result.judgement.misses:
            lines.append(f"\nMiss: {label}, {why}.")
        lines.append("")
    return "\n".join(lines)
