# =============================================================================
# chain.py : pulse-capture chain, its benches and decoder
# =============================================================================
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field, replace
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
PASS_STAGES     = 12         # stages of the deck of the five-stage delay
WIDE_SPAN       = 10         # stages over which that deck reads the width of its pulse
FIVE            = (5, 10)    # chain nodes of the five-stage delay
WIDE_PULSE      = 1e-9
PASS_LOW_LET    = 1.0
PASS_HIGH_LET   = 100.0
PASS_RATIO      = 1.01       # LET bracket of the propagation limit
PASS_ROUNDS     = 12

# captures: twelve charges, and check LETs at 2 x 1.15^k for k = 0 to 27, of which
# CI judges every second one and `asqcrit chain` all
CAPTURE_LETS   = (1.5, 2.0, 3.0, 4.0, 6.0, 8.0, 12.0, 16.0, 25.0, 40.0, 60.0, 100.0)
CHECK_BASE     = 2.0
CHECK_RATIO    = 1.15
CHECK_COUNT    = 28
CI_CHECKS      = tuple(range(0, CHECK_COUNT, 2))
ALL_CHECKS     = tuple(range(CHECK_COUNT))
CAPTURE_MODELS = ("dexp", "bias")
CAPTURE_WINDOW = 3e-9        # simulated time after the strike
HELD_CURRENT   = 1e-3
HELD_EDGE      = 5e-12
DECODE_BOUND   = 1.0

# hold phase (doc/chain.rst, section 3)
TRIM_MIN       = 0.42        # least width of a sky130_fd_pr__nfet_01v8, um
TRIM_MAX       = 8.0         # greatest trim width that the phase runs try, um
TRIM_ROUNDS    = 14
DELAY_TOL      = 0.5e-12     # trigger delay found by trim width within this
QUARTER        = 0.25        # hold moved by this share of a stage delay for the robustness figure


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
    limit:       float                # path limit of the capture's current model

    @property
    def count(self) -> int:
        return len(self.changed)

    @property
    def clamped(self) -> bool:
        """A run whose count times the stage delay lies below the path limit."""
        return self.status == "width" and self.count * self.stage_delay < self.limit

    @property
    def width(self) -> float | None:
        """Decoded width: the greater of count times the stage delay and the path
        limit, since a latched pulse has crossed the whole path; a pattern that is
        split or overflowed gives none, and no changed stage gives zero."""
        if self.status == "width":
            return max(self.count * self.stage_delay, self.limit)
        return 0.0 if self.status == "none" else None

    @property
    def lower_bound(self) -> float | None:
        return self.count * self.stage_delay if self.status == "overflow" else None

    def text(self) -> str:
        if self.status == "none":
            return "no stage changed"
        span = f"{self.count} stage{'s' if self.count > 1 else ''} ({self.changed[0]} to {self.changed[-1]})"
        if self.status == "split":
            return f"{self.count} stages in more than one run ({', '.join(map(str, self.changed))}), not decoded"
        if self.status == "overflow":
            return f"overflow, {span}, at least {self.lower_bound * 1e12:.1f} ps"
        if self.clamped:
            return f"{span}, {self.width * 1e12:.1f} ps (the path limit)"
        return f"{span}, {self.width * 1e12:.1f} ps"


def _positive_time(value, what: str) -> None:
    if not (isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0):
        raise DecodeError(f"{what} {value!r} is not a positive time")


def changed_stages(rest, latched, stages: int = STAGES) -> tuple[int, ...]:
    """Stage numbers, from 1, whose latched value differs from the rest pattern."""
    for name, bits in (("rest", rest), ("latched", latched)):
        if len(bits) != stages:
            raise DecodeError(f"the {name} pattern holds {len(bits)} stages; the chain has {stages}")
        if any(isinstance(bit, bool) or bit not in (0, 1) for bit in bits):
            raise DecodeError(f"the {name} pattern holds a value that is neither 0 nor 1")
    return tuple(k for k, (a, b) in enumerate(zip(rest, latched), start=1) if a != b)


def decode(rest, latched, stage_delay: float, limit: float, stages: int = STAGES,
           struck: int = STRUCK_STAGE) -> Decoded:
    """Changed stages of a latched pattern against the rest pattern, decoded with
    the stage delay and the path limit of the capture's current model."""
    changed = changed_stages(rest, latched, stages)
    _positive_time(stage_delay, "stage delay")
    _positive_time(limit, "path limit")
    return Decoded(run_status(changed, stages, struck), changed, stage_delay, limit)


def run_status(changed: tuple[int, ...], stages: int = STAGES, struck: int = STRUCK_STAGE) -> str:
    """none, split, overflow (the run reaches the struck or the last stage) or width."""
    if not changed:
        return "none"
    if changed[-1] - changed[0] + 1 != len(changed):
        return "split"
    if changed[0] <= struck or changed[-1] >= stages:
        return "overflow"
    return "width"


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
    """Decoded-width error over the stage delay of every capture above the path
    limit of its current model. A capture of a current model that overflows
    shows a chain sized too short and is a miss; only the held-current captures
    beside the overflow limit may overflow. A held-current capture takes the
    greatest limit. Captures below their limit are listed and not judged."""
    out = Judgement()
    for c in captures:
        status, width = c.decoded.status, c.struck_width
        held = c.model not in limits
        limit = max(limits.values()) if held else limits[c.model]
        if status == "overflow":
            if held:
                out.listed.append((c.label, c.decoded.text()))
            else:
                out.misses.append((c.label, f"{c.decoded.text()}, inside the capture list"))
        elif not c.figures["upset"]:
            out.listed.append((c.label, "no upset at the struck node"))
        elif width is None:
            out.misses.append((c.label, "the struck node has not returned by the end of the window "
                                        "and the pattern does not overflow"))
        elif width < limit:
            out.listed.append((c.label, f"struck width {width * 1e12:.1f} ps, below the path limit"))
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
    and again WIDE_SPAN stages later, and its edges through five stages."""
    first, last = 1, 1 + WIDE_SPAN
    names = tuple(dict.fromkeys((f"v(y{first})", f"v(y{last})", f"v(y{FIVE[0]})", f"v(y{FIVE[1]})")))
    stop = T_START + 2 * EDGE + pulse + 2.5e-9
    return Point.make(circuit, {"pulse": pulse}, _tran(stop), stop, names, "chain_pass",
                      first=f"v(y{first})", last=f"v(y{last})", five_in=f"v(y{FIVE[0]})",
                      five_out=f"v(y{FIVE[1]})", vdd=setup.corner.vdd)


def strike_pass_point(setup: Setup, circuit: Circuit, model, let: float, end: int) -> Point:
    """A strike on the chain held in the pass state; the pulse is read at the
    struck node and at the output of stage end."""
    if not STRUCK_STAGE < end <= STAGES:
        raise ChainError(f"the path ends at stage {end}, outside stages {STRUCK_STAGE + 1} to {STAGES}")
    struck, last = f"v(xs{STRUCK_STAGE}.m)", f"v(y{end})"
    stop = T_START + 2.5e-9
    charge = s.charge_from_let(let, model.depth_um)
    return Point.make(circuit, {"strike": model.value(charge)}, _tran(stop), stop, (struck, last), "chain_pass",
                      first=struck, last=last, vdd=setup.corner.vdd)


def _trigger_line(trim: float | None) -> str:
    line = f"Xtrigger q{TRIGGER_STAGE} reset_b 0 0 vdd vdd en en_b asqcrit_trigger"
    return line if trim is None else f"{line} trim_w={{trim}}"


def _hold_control(setup: Setup, trim: float | None) -> str:
    return f"{_trigger_line(trim)}\nVreset reset_b 0 PWL(0 0 20p 0 40p {fmt(setup.corner.vdd)})"


def capture_circuit(setup: Setup, model_name: str, trigger: bool = True, trim: float | None = None) -> Circuit:
    """The whole chain with its trigger, the input held low, a strike at the struck
    stage; without the trigger the chain stays in the pass state. A trim width
    replaces the design's gate load on sb, for the phase-robustness runs."""
    vdd = setup.corner.vdd
    node = f"xs{STRUCK_STAGE}.m"
    control = _hold_control(setup, trim) if trigger else _pass_control(vdd)
    extra = {"trim": trim} if trigger and trim is not None else {}
    if model_name == "held":
        model = None
        on = T_START + HELD_EDGE
        strikes = (f"* held current, for the captures beside the overflow limit\n"
                   f"Istrike vdd {node} PWL(0 0 {fmt(T_START)} 0 {fmt(on)} {fmt(HELD_CURRENT)} "
                   f"{{{fmt(on)}+held}} {fmt(HELD_CURRENT)} {{{fmt(on + HELD_EDGE)}+held}} 0)")
        params = {"held": 1e-9, **extra}
    else:
        model = s.model(model_name)
        if model.t_strike != T_START:
            raise ChainError(f"the {model_name} model strikes at {model.t_strike} s, not at {T_START} s")
        # the struck node rests low, so its p-diffusion junction to the n-well collects
        strikes = model.element("strike", "vdd", node, "strike")
        params = {"strike": 0.0, **extra}
    title = f"capture under the {model_name} current" if trigger else f"{model_name} strike through the chain"
    return _circuit(setup, title, params, control, "0", stage_lines(STAGES), model, strikes)


def step_circuit(setup: Setup, trim: float | None = None) -> Circuit:
    """The whole chain with its trigger and a rising step at the chain input, for
    the trigger delay and the stage that the leading edge reaches at the hold."""
    vdd = setup.corner.vdd
    source = f"PWL(0 0 {fmt(T_START)} 0 {fmt(T_START + EDGE)} {fmt(vdd)})"
    params = {"edge": EDGE, **({"trim": trim} if trim is not None else {})}
    return _circuit(setup, "step through the chain to the hold", params, _hold_control(setup, trim), source,
                    stage_lines(STAGES))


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
    path_end:     int
    limits:       dict
    captures:     list[Capture]
    held:         list[Capture]
    overflow_at:  float
    judgement:    Judgement
    trim:         float | None = None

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


def propagation_limits(runner, setup: Setup, stage_delay: float, end: int) -> dict[str, float]:
    """For each current model, the least struck-node width whose pulse crosses the
    path from the struck stage to stage end with its width within one stage
    delay, found by bisection of the LET on a logarithmic scale."""
    circuits = {name: capture_circuit(setup, name, trigger=False) for name in CAPTURE_MODELS}
    models = {name: s.model(name) for name in CAPTURE_MODELS}
    span = f"stages {STRUCK_STAGE} to {end}"

    def trials(lets: dict[str, float]) -> dict[str, dict]:
        points = {n: strike_pass_point(setup, circuits[n], models[n], let, end) for n, let in lets.items()}
        figures = runner.run(list(points.values()))
        return {n: figures[p.key] for n, p in points.items()}

    low = {n: PASS_LOW_LET for n in CAPTURE_MODELS}
    high = {n: PASS_HIGH_LET for n in CAPTURE_MODELS}
    for n, figures in trials(low).items():
        if passes(figures, stage_delay):
            raise ChainError(f"a {n} strike at LET {PASS_LOW_LET:g} already crosses {span}")
    top = trials(high)
    for n, figures in top.items():
        if not passes(figures, stage_delay):
            raise ChainError(f"a {n} strike at LET {PASS_HIGH_LET:g} does not cross {span}")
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
        raise ChainError(f"the path limit is not found to a LET ratio of {PASS_RATIO:g} "
                         f"in {PASS_ROUNDS} rounds")
    return {n: top[n]["width_in"] for n in CAPTURE_MODELS}


def path_end(patterns: list[tuple]) -> int:
    """The stage that the leading edge reaches at the hold: the greatest last
    changed stage over the captures whose run is whole and ends before the last
    stage."""
    ends = []
    for rest, latched in patterns:
        changed = changed_stages(rest, latched)
        if changed and changed[-1] - changed[0] + 1 == len(changed) and changed[-1] < STAGES:
            ends.append(changed[-1])
    if not ends:
        raise ChainError("no capture latched a whole run before the last stage, so the path is not known")
    return max(ends)


def check_let(k: int) -> float:
    if not (isinstance(k, int) and 0 <= k < CHECK_COUNT):
        raise ChainError(f"check LET {k!r} is not one of 0 to {CHECK_COUNT - 1}")
    return CHECK_BASE * CHECK_RATIO ** k


def capture_list(checks=CI_CHECKS) -> list[tuple[str, float]]:
    """Labels and LETs of one model's captures: the twelve charges, then the
    chosen check LETs."""
    lets = [(f"LET {let:g}", let) for let in CAPTURE_LETS]
    return lets + [(f"check {k} (LET {check_let(k):.4g})", check_let(k)) for k in checks]


def make_capture(label: str, model: str, figures: dict, stage_delay: float, limit: float, **extra) -> Capture:
    decoded = decode(figures["rest"], figures["latched"], stage_delay, limit)
    return Capture(label, model, figures, decoded, **extra)


def run_chain(runner, setup: Setup, checks=CI_CHECKS, trim: float | None = None) -> ChainResult:
    """Stage delay, path limits and every capture at one corner; a trim width
    replaces the gate load on sb in the capture decks."""
    circuits = {name: capture_circuit(setup, name, trim=trim) for name in CAPTURE_MODELS}
    strikes = []
    for name in CAPTURE_MODELS:
        model = s.model(name)
        for label, let in capture_list(checks):
            charge = s.charge_from_let(let, model.depth_um)
            point = capture_point(setup, circuits[name], {"strike": model.value(charge)})
            strikes.append((f"{name} {label}", name, let, charge, point))
    delay = delay_point(setup)
    wide = pass_point(setup, pass_circuit(setup), WIDE_PULSE)
    figures = runner.run([delay, wide] + [p for *_, p in strikes])

    d = figures[delay.key]
    stage_delay = stage_delay_of(d)
    five_figures = figures[wide.key]
    if five_figures["five_rise"] is None or five_figures["five_fall"] is None:
        raise ChainError(f"a {WIDE_PULSE * 1e9:g} ns pulse did not pass stages {FIVE[0]} to {FIVE[1]}")
    five = (five_figures["five_rise"] + five_figures["five_fall"]) / 2 / (FIVE[1] - FIVE[0])
    raw = {label: figures[p.key] for label, *_, p in strikes}
    end = path_end([(f["rest"], f["latched"]) for f in raw.values()])
    limits = propagation_limits(runner, setup, stage_delay, end)
    captures = [make_capture(label, name, raw[label], stage_delay, limits[name], let=let, charge=charge)
                for label, name, let, charge, _ in strikes]

    # overflow limit: struck-node width at which the pulse still holds the struck stage at the hold
    spans = [c.figures["hold"] - c.figures["struck_start"] for c in captures
             if c.figures["hold"] is not None and c.figures["struck_start"] is not None]
    if not spans:
        raise ChainError("no capture triggered the hold, so the overflow limit is not known")
    overflow_at = min(spans)
    held_circuit = capture_circuit(setup, "held", trim=trim)
    held_points = [(side, capture_point(setup, held_circuit, {"held": overflow_at + sign * stage_delay}))
                   for side, sign in (("below", -1), ("above", 1))]
    held_figures = runner.run([p for _, p in held_points])
    held = [make_capture(f"held current {side} the overflow limit", "held", held_figures[p.key], stage_delay,
                         max(limits.values()))
            for side, p in held_points]
    judgement = judge(captures + held, limits)
    return ChainResult(setup.corner.name, d, five, end, limits, captures, held, overflow_at, judgement, trim)


# -----------------------------------------------------------------------------
# Hold phase: the sizing rule and the robustness runs
# -----------------------------------------------------------------------------
def design_trim() -> float:
    """The trim width of the trigger's gate load on sb, from the cell."""
    path = cell_file("asqcrit_trigger.spice")
    found = re.search(r"^\.subckt\s+asqcrit_trigger\b.*\btrim_w=([0-9.]+)\s*$", path.read_text(),
                      re.IGNORECASE | re.MULTILINE)
    if not found:
        raise ChainError(f"{path} gives no trim_w on its .subckt line")
    return float(found.group(1))


@dataclass(frozen=True)
class Step:
    trim:  float
    delay: float     # trigger delay D: trigger stage to EN, both at VDD/2
    last:  int       # last stage that the step's leading edge reaches at the hold


def steps(runner, setup: Setup, trims: list[float]) -> list[Step]:
    """A rising step at the chain input, held by the trigger, at each trim width."""
    points = [capture_point(setup, step_circuit(setup, trim), {}) for trim in trims]
    figures = runner.run(points)
    out = []
    for trim, point in zip(trims, points):
        f = figures[point.key]
        if f["hold"] is None or f["trigger"] is None:
            raise ChainError(f"the step with a trim width of {trim:g} um did not trigger the hold")
        changed = changed_stages(f["rest"], f["latched"])
        if not changed or changed != tuple(range(1, changed[-1] + 1)) or changed[-1] >= STAGES:
            raise ChainError(f"the step with a trim width of {trim:g} um latched stages {changed}, "
                             f"not one run from stage 1 that ends before stage {STAGES}")
        out.append(Step(trim, f["hold"] - f["trigger"], changed[-1]))
    return out


def bisect_trim(runner, setup: Setup, low: float, high: float, above) -> Step:
    """The least trim width in [low, high] whose step satisfies above, to a
    trigger delay within DELAY_TOL; above must fail at low and hold at high."""
    lo, hi = steps(runner, setup, [low, high])
    if above(lo) or not above(hi):
        raise ChainError(f"trim widths {low:g} to {high:g} um do not bracket the phase sought "
                         f"(trigger delay {lo.delay * 1e12:.1f} to {hi.delay * 1e12:.1f} ps)")
    for _ in range(TRIM_ROUNDS):
        if hi.delay - lo.delay <= DELAY_TOL:
            return hi
        mid, = steps(runner, setup, [(lo.trim + hi.trim) / 2])
        lo, hi = (lo, mid) if above(mid) else (mid, hi)
    raise ChainError(f"the trim width is not found to {DELAY_TOL * 1e12:g} ps of trigger delay "
                     f"in {TRIM_ROUNDS} rounds")


@dataclass(frozen=True)
class Phase:
    trim:       float    # trim width of the design
    delay:      float    # trigger delay of the design
    next_delay: float    # trigger delay at which the step reaches one more stage
    stage_delay: float
    broadening: float    # greatest carried width over struck width, at LET 100, over the models
    widest:     str      # the model of that broadening
    rule_trim:  float | None = None    # trim width that puts the hold at the rule's phase

    @property
    def phase(self) -> float:
        """Share of a stage delay that the leading edge has gone past the latch
        threshold of the last stage that it reaches at the hold."""
        return 1.0 - (self.next_delay - self.delay) / self.stage_delay

    @property
    def target(self) -> float:
        """The rule's phase, 1/2 + b / 2d, which centres the count error over
        broadenings from 0 to b."""
        return 0.5 + self.broadening / (2 * self.stage_delay)

    @property
    def rule_delay(self) -> float:
        """The trigger delay that puts the hold at the rule's phase."""
        return self.next_delay - (1.0 - self.target) * self.stage_delay


def carried_broadening(runner, setup: Setup, stage_delay: float, end: int) -> tuple[float, str]:
    """For each current model at LET 100, the pulse's width at the outputs of the
    last two stages of the path (their mean, which evens out the unequal rise and
    fall delays) less its struck-node width; the greatest over the models."""
    circuits = {name: capture_circuit(setup, name, trigger=False) for name in CAPTURE_MODELS}
    points = {(name, stage): strike_pass_point(setup, circuits[name], s.model(name), PASS_HIGH_LET, stage)
              for name in CAPTURE_MODELS for stage in (end - 1, end)}
    figures = runner.run(list(points.values()))
    found = {}
    for name in CAPTURE_MODELS:
        pair = [figures[points[(name, stage)].key] for stage in (end - 1, end)]
        if any(f["width_in"] is None or f["width_out"] is None for f in pair):
            raise ChainError(f"the {name} pulse at LET {PASS_HIGH_LET:g} did not return at stages {end - 1} "
                             f"and {end}")
        found[name] = (pair[0]["width_out"] + pair[1]["width_out"]) / 2 - pair[0]["width_in"]
    name = max(found, key=found.get)
    return found[name], name


def hold_phase(runner, setup: Setup, stage_delay: float, end: int) -> Phase:
    """The hold phase of the design and the rule's, at one corner."""
    trim = design_trim()
    base, = steps(runner, setup, [trim])
    if base.last != end:
        raise ChainError(f"the step reaches stage {base.last} at the hold and the captures reach {end}")
    following = bisect_trim(runner, setup, trim, TRIM_MAX, lambda step: step.last > base.last)
    broadening, widest = carried_broadening(runner, setup, stage_delay, end)
    phase = Phase(trim, base.delay, following.delay, stage_delay, broadening, widest)
    target = phase.rule_delay
    if target > following.delay:
        raise ChainError(f"the rule's trigger delay {target * 1e12:.1f} ps lies past the next stage")
    found = bisect_trim(runner, setup, TRIM_MIN, TRIM_MAX, lambda step: step.delay >= target)
    return replace(phase, rule_trim=found.trim)


def rule_trim(phases: list[Phase]) -> float:
    """The trim width of the sizing rule over corners: midway between the least
    and the greatest of the corners' own, so that the phase lies as near the
    rule's at the corner where it runs early as at the one where it runs late."""
    trims = [p.rule_trim for p in phases]
    if not trims or any(not (isinstance(x, float) and math.isfinite(x) and x > 0) for x in trims):
        raise ChainError(f"the corners' rule trim widths {trims} are not all found")
    return (min(trims) + max(trims)) / 2


def quarter_trims(runner, setup: Setup, stage_delay: float) -> dict[str, Step]:
    """Trim widths that move the trigger delay by a quarter of a stage delay
    earlier and later than the design's."""
    trim = design_trim()
    base, = steps(runner, setup, [trim])
    earlier = base.delay - QUARTER * stage_delay
    later = base.delay + QUARTER * stage_delay
    return {"earlier": bisect_trim(runner, setup, TRIM_MIN, trim, lambda step: step.delay >= earlier),
            "later": bisect_trim(runner, setup, trim, TRIM_MAX, lambda step: step.delay >= later)}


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
        ("path_end_stage",        float(result.path_end)),
        ("propagation_limit_ps",  max(result.limits.values()) * ps),
        ("propagation_limit_dexp_ps", result.limits["dexp"] * ps),
        ("propagation_limit_bias_ps", result.limits["bias"] * ps),
        ("trigger_delay_ps",      trigger_delay * ps),
        ("widest_capture_ps",     widest * ps),
        ("trigger_over_widest",   trigger_delay / widest),
        ("overflow_limit_ps",     result.overflow_at * ps),
        ("overflow_pair",         float(below.decoded.status == "width" and above.decoded.status == "overflow")),
        ("judged_captures",       float(len(result.judgement.ratios))),
        ("listed_captures",       float(len(result.judgement.listed))),
        ("missed_captures",       float(len(result.judgement.misses))),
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
@dataclass
class CornerStudy:
    """What `asqcrit chain` finds at one corner: the whole capture list, the hold
    phase against the rule's, and the list again with the hold moved."""
    result:    ChainResult
    phase:     Phase | None = None
    moved:     dict = field(default_factory=dict)     # earlier, later: (Step, ChainResult)


def study_corner(runner, setup: Setup, checks=ALL_CHECKS, robust: bool = True) -> CornerStudy:
    result = run_chain(runner, setup, checks)
    if not robust:
        return CornerStudy(result)
    phase = hold_phase(runner, setup, result.stage_delay, result.path_end)
    moved = {side: (step, run_chain(runner, setup, checks, trim=step.trim))
             for side, step in quarter_trims(runner, setup, result.stage_delay).items()}
    return CornerStudy(result, phase, moved)


def verdict_text(result: ChainResult) -> str:
    """The worst ratio with its capture, or the misses that leave it out."""
    if result.judgement.misses:
        labels = ", ".join(label for label, _ in result.judgement.misses)
        return f"not judged: {len(result.judgement.misses)} missed ({labels})"
    pick = worst(result.judgement.ratios)
    if pick is None:
        return "no capture judged"
    return f"{pick[1]:.3f} ({pick[0]}, {'within' if within_bound(pick[1]) else 'past'} the bound)"


def report(studies: list[CornerStudy], command: str, record: str) -> str:
    """reports/chain.md: a summary and the capture table of each corner."""
    lines = ["# Pulse-capture chain", "",
             f"Generated by `{command}` ({record}); do not edit.", ""]
    phases = [study.phase for study in studies if study.phase is not None]
    if phases:
        lines += [f"The sizing rule gives a trim width of {rule_trim(phases):.3f} um over these corners, "
                  f"midway between the corners' own; the cell holds {phases[0].trim:.3f} um "
                  "(doc/chain.rst, section 3).", ""]
    for study in studies:
        result = study.result
        figures = dict(figures_of(result))
        ratios = dict(result.judgement.ratios)
        lines += [f"## {result.corner}", "",
                  "The figures of the corner are given below.", "",
                  "| figure | value |", "|---|---|"]
        for name, label in (("stage_delay_ps", "stage delay (ps)"), ("inverter_delay_ps", "inverter delay (ps)"),
                            ("transition_ratio", "transition ratio"),
                            ("path_end_stage", "stage reached at the hold"),
                            ("propagation_limit_dexp_ps", "path limit, dexp (ps)"),
                            ("propagation_limit_bias_ps", "path limit, bias (ps)"),
                            ("trigger_delay_ps", "trigger delay D (ps)"), ("widest_capture_ps", "widest capture (ps)"),
                            ("overflow_limit_ps", "overflow limit (ps)"), ("spare_stages", "spare stages")):
            if name in figures:
                lines.append(f"| {label} | {figures[name]:.4g} |")
        lines.append(f"| worst decode ratio | {verdict_text(result)} |")
        phase = study.phase
        if phase is not None:
            lines += [f"| hold phase | {phase.phase:.3f} of a stage delay |",
                      f"| the rule's phase, 1/2 + b / 2d | {phase.target:.3f} (b = {phase.broadening * 1e12:.1f} ps, "
                      f"{phase.widest} at LET {PASS_HIGH_LET:g}) |",
                      f"| trigger delay of the rule's phase (ps) | {phase.rule_delay * 1e12:.1f} |",
                      f"| trim width of the rule's phase (um) | {phase.rule_trim:.3f} (the cell's: {phase.trim:.3f}) |"]
        for side, (step, moved) in study.moved.items():
            shift = (step.delay - result_delay(study)) * 1e12
            lines.append(f"| hold {QUARTER:g} stage delay {side} (trim {step.trim:.3f} um, D {shift:+.1f} ps) "
                         f"| {verdict_text(moved)} |")
        lines += ["", "The captures are listed below. A ratio is given only for a judged capture.", "",
                  "| capture | struck width (ps) | decoded | ratio |", "|---|---|---|---|"]
        for c in result.captures + result.held:
            ratio = f"{ratios[c.label]:.3f}" if c.label in ratios else ""
            lines.append(f"| {c.label} | {c.struck_text()} | {c.decoded.text()} | {ratio} |")
        for label, why in result.judgement.misses:
            lines.append(f"\nMiss: {label}, {why}.")
        lines.append("")
    return "\n".join(lines)


def result_delay(study: CornerStudy) -> float:
    """The design's trigger delay of the step, from the phase runs."""
    if study.phase is None:
        raise ChainError("the hold phase was not measured")
    return study.phase.delay
