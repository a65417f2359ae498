# =============================================================================
# search.py : critical-charge bisection in rounds
# =============================================================================
from __future__ import annotations

import math
from dataclasses import dataclass, field

from asqcrit.strike import charge_from_let

START_CHARGE  = 5e-15     # first upper end of the bracket
CEILING_LET   = 200.0     # MeV cm2/mg, twice the study's highest LET, the highest of any strike
REL_WIDTH     = 1e-4      # stop below 0.01% of the upper end
WIDEN         = 4         # growth of the spread of a bracket around an estimate that missed
ABS_WIDTH     = 1e-19     # or below 0.1 aC, whichever is larger
NO_UPSET      = f"no upset below LET {CEILING_LET:g}"


def ceiling_charge(depth_um: float) -> float:
    """Highest charge that a search tries: LET 200 at the collection depth."""
    return charge_from_let(CEILING_LET, depth_um)


CEILING = ceiling_charge(1.5)   # at the depth of both current models


class SearchError(RuntimeError):
    pass


@dataclass
class Bisection:
    """Least charge that upsets, bracketed by doubling up to the ceiling and then halved."""
    start:     float = START_CHARGE
    ceiling:   float = CEILING
    rel:       float = REL_WIDTH
    absolute:  float = ABS_WIDTH
    low:       float = 0.0
    high:      float | None = None
    trial:     float | None = None
    rounds:    int = 0
    no_upset:  bool = False
    failed:    str | None = None
    estimate:  float | None = None
    spread:    float = 0.0
    low_guess: float | None = None
    widened:   int = 0
    history:   list = field(default_factory=list)
    extremes:  dict = field(default_factory=dict)   # charge -> struck node's (peak, trough) in V

    def __post_init__(self):
        if not (math.isfinite(self.ceiling) and self.ceiling > 0 and math.isfinite(self.start)
                and self.start > 0):
            raise SearchError(f"no search from {self.start!r} up to {self.ceiling!r}")
        self.trial = min(self.start, self.ceiling)

    @classmethod
    def at_depth(cls, depth_um: float) -> "Bisection":
        """A cold search up to the charge of LET 200 at the collection depth."""
        return cls(ceiling=ceiling_charge(depth_um))

    @classmethod
    def near(cls, estimate: float, ceiling: float, spread: float = 0.1, rel: float = REL_WIDTH) -> "Bisection":
        """A search whose bracket starts around an estimate; both ends are simulated,
        and an end that misses moves out by four times the last spread."""
        if not (math.isfinite(estimate) and estimate > 0 and 0 < spread < 1):
            raise SearchError(f"no bracket around {estimate!r} with spread {spread!r}")
        return cls(start=estimate * (1 + spread), ceiling=ceiling, rel=rel, estimate=estimate, spread=spread,
                   low_guess=estimate * (1 - spread))

    def _wider(self, sense: int) -> float:
        self.widened += 1
        return self.estimate * (1 + sense * self.spread * WIDEN ** self.widened)

    @property
    def done(self) -> bool:
        return self.trial is None

    def narrow_enough(self) -> bool:
        return self.high is not None and self.high - self.low < max(self.rel * self.high, self.absolute)

    def record(self, charge: float, upset: bool) -> None:
        self._check_open(charge, "result")
        self.history.append((charge, upset))
        self.rounds += 1
        if self.high is None:
            if upset:
                self.high = charge
                if self.low_guess is not None and self.low < self.low_guess < charge:
                    self.trial = self.low_guess
                    return
            else:
                self.low = charge
                if charge >= self.ceiling * (1 - 1e-12):
                    self.no_upset = True
                    self.trial = None
                    return
                self.trial = min(self._wider(+1) if self.estimate else charge * 2, self.ceiling)
                return
        elif charge == self.low_guess:
            self.low_guess = None
            if upset:
                # the lower end upset too, so it moves down while it stays above zero
                self.high = charge
                lower = self._wider(-1)
                if lower > self.low:
                    self.trial = self.low_guess = lower
                    return
            else:
                self.low = charge
        elif upset:
            self.high = charge
        else:
            self.low = charge
        self.trial = None if self.narrow_enough() else (self.low + self.high) / 2

    def _check_open(self, charge, what: str) -> None:
        if self.done:
            raise SearchError(f"{what} at {charge!r} C came after the search closed")
        if charge != self.trial:
            raise SearchError(f"{what} at {charge!r} C does not answer the open trial at {self.trial!r} C")

    def fail(self, charge: float, why: str) -> None:
        """Ends the search on a trial that did not simulate; it gives no charge."""
        self._check_open(charge, "failure")
        self.failed = f"ngspice failed at {charge * 1e15:.4g} fC ({why})"
        self.trial = None

    @property
    def critical(self) -> float:
        """The least charge seen to upset; never a number for a case with no upset."""
        if not self.done:
            raise SearchError("the search is still open")
        if self.failed:
            raise SearchError(self.failed)
        if self.no_upset:
            raise SearchError(f"{NO_UPSET} ({self.ceiling * 1e15:.4g} fC)")
        return self.high

    @property
    def critical_extremes(self) -> tuple[float, float]:
        """The struck node's (peak, trough) in the run at the critical charge."""
        charge = self.critical
        if charge not in self.extremes:
            raise SearchError(f"the struck node's peak at the critical charge {charge * 1e15:.4g} fC "
                              f"was not recorded")
        return self.extremes[charge]
