# =============================================================================
# rescale.py : the chain's width axis rescaled from a ring frequency
# =============================================================================
from __future__ import annotations

import json
import math
from dataclasses import dataclass
from pathlib import Path

from asqcrit.chain import STAGES, Decoded, run_status

RING_REPORT = Path(__file__).resolve().parent.parent / "reports" / "ring.json"
MODELS      = ("dexp", "bias")
CHOICES     = (*MODELS, "both")


class RescaleError(ValueError):
    pass


@dataclass(frozen=True)
class Rescaled:
    status:      str                  # none, width, split or overflow, as the decoder gives it
    changed:     tuple[int, ...]
    width:       float | tuple[float, float] | None   # s; (dexp, bias) for both models
    lower_bound: float | None = None  # s, of an overflow

    def text(self) -> str:
        if self.status == "none":
            return "no capture"
        if self.status == "split":
            return "more than one run, not decoded"
        if self.status == "overflow":
            return f"overflow, at least {self.lower_bound * 1e12:.1f} ps"
        if isinstance(self.width, tuple):
            return " / ".join(f"{w * 1e12:.1f} ps" for w in self.width)
        return f"{self.width * 1e12:.1f} ps"


def _positive(value, what: str) -> float:
    if not (isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0):
        raise RescaleError(f"{what} {value!r} is not a positive finite number")
    return float(value)


# -----------------------------------------------------------------------------
# Ring report
# -----------------------------------------------------------------------------
def ring_record(corner: str, report: Path = RING_REPORT) -> dict:
    """The simulated ring frequency, the chain's stage delay and both path
    limits at one corner, from the file that `asqcrit ring` writes."""
    report = Path(report)
    try:
        corners = json.loads(report.read_text())["corners"]
    except FileNotFoundError:
        raise RescaleError(f"there is no ring report {report}; `make ring` writes it") from None
    except (OSError, ValueError, KeyError, TypeError) as exc:
        raise RescaleError(f"ring report {report} is garbled: {exc}") from None
    if not isinstance(corners, dict) or corner not in corners:
        known = ", ".join(corners) if isinstance(corners, dict) else "none"
        raise RescaleError(f"ring report {report} holds no corner {corner!r} (it holds {known})")
    entry = corners[corner]
    try:
        record = {"frequency_hz":  _positive(entry["frequency_hz"], "ring frequency"),
                  "stage_delay_s": _positive(entry["stage_delay_s"], "stage delay"),
                  "path_limit_s":  {m: _positive(entry["path_limit_s"][m], f"{m} path limit") for m in MODELS}}
    except (KeyError, TypeError) as exc:
        raise RescaleError(f"ring report {report}: corner {corner} lacks {exc}") from None
    return record


# -----------------------------------------------------------------------------
# Rescale
# -----------------------------------------------------------------------------
def _run(capture) -> tuple[int, ...]:
    """The changed stages of a decoder's record or of a run given as stage numbers."""
    changed = capture.changed if isinstance(capture, Decoded) else capture
    try:
        changed = tuple(changed)
    except TypeError:
        raise RescaleError(f"capture {capture!r} is neither a decoder's record nor stage numbers") from None
    if not all(isinstance(k, int) and not isinstance(k, bool) and 1 <= k <= STAGES for k in changed) or \
            any(b <= a for a, b in zip(changed, changed[1:])):
        raise RescaleError(f"capture {capture!r} is not rising stage numbers of 1 to {STAGES}")
    return changed


def rescale_widths(captures, ring_frequency_hz: float, corner: str, model: str,
                   report: Path = RING_REPORT) -> list[Rescaled]:
    """Widths of the decoder's records with every time of the corner scaled by
    the ring's simulated frequency over the given one: the greater of count times
    the stage delay and the model's path limit, both scaled; "both" gives the
    pair of widths under the two limits. An empty run is no capture, and a run
    that reaches the struck or the last stage an overflow with its lower bound."""
    frequency = _positive(ring_frequency_hz, "ring frequency")
    if model not in CHOICES:
        raise RescaleError(f"current model {model!r} is not one of {', '.join(CHOICES)}")
    record = ring_record(corner, report)
    scale = record["frequency_hz"] / frequency
    delay = record["stage_delay_s"] * scale
    limits = {m: record["path_limit_s"][m] * scale for m in MODELS}
    named = MODELS if model == "both" else (model,)

    out = []
    for capture in captures:
        changed = _run(capture)
        status = run_status(changed)
        decoded = {m: Decoded(status, changed, delay, limits[m]) for m in named}
        first = decoded[named[0]]
        if status == "width":
            widths = tuple(decoded[m].width for m in named)
            out.append(Rescaled(status, changed, widths if model == "both" else widths[0]))
        else:
            out.append(Rescaled(status, changed, None, first.lower_bound))
    return out
