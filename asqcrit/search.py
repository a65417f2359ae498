# =============================================================================
# search.py : critical-charge bisection in rounds
# =============================================================================
from __future__ import annotations

import math
from dataclasses import dataclass, field

START_CHARGE  = 5e-15     # first upper end of the bracket
DOUBLINGS     = 14        # ceiling 5 fC x 2^14 = 82 pC
REL_WIDTH     = 1e-4      # stop below 0.01% of the upper end
ABS_WIDTH     = 1e-19     # or below 0.1 aC, whichever is larger
CEILING       = START_CHARGE * 2 ** DOUBLINGS


class SearchError(RuntimeError):
    pass


@dataclass
class Bisection:
    """Least charge that upsets, bracketed by doubling and then halved."""
    start:     float = START_CHARGE
    doublings: int = DOUBLINGS
    rel:       float = REL_WIDTH
    absolute:  float = ABS_WIDTH
    low:       float = 0.0
    high:      float | None = None
    trial:     float | None = None
    tried:     int = 0
    rounds:    int = 0
    no_upset:  bool = False
    failed:    str | None = None
    low_guess: float | None = None
    history:   list = field(default_factory=list)

    def __post_init__(self):
        self.trial = self.start

    @classmethod
    def near(cls, estimate: float, spread: float = 0.1) -> "Bisection":
        """A search whose bracket starts around an estimate; both ends are simulated."""
        if not (math.isfinite(estimate) and estimate > 0 and 0 < spread < 1):
            raise SearchError(f"no bracket around {estimate!r} with spread {spread!r}")
        high = estimate * (1 + spread)
        doublings = max(0, math.ceil(math.log2(CEILING / high)))
        return cls(start=high, doublings=doublings, low_guess=estimate * (1 - spread))

    @property
    def ceiling(self) -> float:
        return self.start * 2 ** self.doublings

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
                    self.trial, self.low_guess = self.low_guess, None
                    return
            else:
                self.low = charge
                if self.tried >= self.doublings:
                    self.no_upset = True
                    self.trial = None
                    return
                self.tried += 1
                self.trial = charge * 2
                return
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
            raise SearchError(f"no upset below {self.ceiling * 1e12:.0f} pC")
        return self.high
