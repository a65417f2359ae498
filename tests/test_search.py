# =============================================================================
# test_search.py : critical-charge bisection
# =============================================================================
import pytest

from asqcrit.search import Bisection, SearchError

FC = 1e-15


def narrowed(width: float, high: float) -> Bisection:
    """A search left with the bracket [high - width, high] after a miss."""
    middle = high - width
    search = Bisection(start=middle, low=high - 2 * width, high=high)
    search.record(middle, False)
    return search


# -----------------------------------------------------------------------------
# Resolution
# -----------------------------------------------------------------------------
# upper end, width just inside, width just outside
REGIMES = {
    "absolute": (0.5 * FC, 0.000099 * FC, 0.000101 * FC),
    "relative": (100 * FC, 0.0099 * FC, 0.0101 * FC),
}


@pytest.mark.parametrize("regime", REGIMES)
def test_bracket_narrower_than_resolution_stops(regime):
    high, inside, _ = REGIMES[regime]
    search = narrowed(inside, high)
    assert search.done
    assert search.critical == high


@pytest.mark.parametrize("regime", REGIMES)
def test_bracket_just_wider_takes_one_more_round(regime):
    high, _, outside = REGIMES[regime]
    search = narrowed(outside, high)
    assert not search.done
    assert search.trial == pytest.approx(high - outside / 2)
    search.record(search.trial, True)
    assert search.done
    assert search.rounds == 2


# -----------------------------------------------------------------------------
# Bracketing
# -----------------------------------------------------------------------------
def test_upset_at_first_trial_brackets_zero_to_start():
    search = Bisection()
    search.record(search.trial, True)
    assert (search.low, search.high) == (0.0, 5e-15)
    assert search.trial == 2.5e-15


def test_no_upset_up_to_ceiling():
    search = Bisection()
    trials = []
    while not search.done:
        trials.append(search.trial)
        search.record(search.trial, False)
    assert search.no_upset
    assert trials[-1] == search.ceiling == pytest.approx(81.92e-12)
    assert len(trials) == 15
    with pytest.raises(SearchError, match="no upset below 82 pC"):
        search.critical


def test_result_for_another_charge_raises():
    search = Bisection()
    with pytest.raises(SearchError):
        search.record(search.trial * 2, True)
    assert search.rounds == 0


def test_result_after_done_raises_without_naming_none():
    search = narrowed(0.00005 * FC, 1 * FC)
    assert search.done
    with pytest.raises(SearchError, match="closed") as raised:
        search.record(search.high, True)
    assert "None" not in str(raised.value)
    with pytest.raises(SearchError, match="closed") as raised:
        search.fail(search.high, "Timestep too small")
    assert "None" not in str(raised.value)


def test_critical_of_open_search_raises():
    with pytest.raises(SearchError, match="still open"):
        Bisection().critical


# -----------------------------------------------------------------------------
# Bracket around an estimate
# -----------------------------------------------------------------------------
def test_bracket_near_an_estimate_simulates_both_ends():
    search = Bisection.near(10 * FC)
    assert search.trial == pytest.approx(11 * FC)
    search.record(search.trial, True)
    assert search.trial == pytest.approx(9 * FC)
    search.record(search.trial, False)
    assert (search.low, search.high) == (pytest.approx(9 * FC), pytest.approx(11 * FC))
    assert search.trial == pytest.approx(10 * FC)


def test_bracket_near_an_estimate_widens_upwards():
    search = Bisection.near(10 * FC)
    search.record(search.trial, False)
    assert search.trial == pytest.approx(22 * FC)
    assert search.ceiling >= 82e-12


def test_lower_end_that_upsets_bisects_from_zero():
    search = Bisection.near(10 * FC)
    search.record(search.trial, True)
    search.record(search.trial, True)
    assert search.high == pytest.approx(9 * FC) and search.low == 0
    assert search.trial == pytest.approx(4.5 * FC)


@pytest.mark.parametrize("estimate", [0.0, -1 * FC, float("nan")])
def test_bracket_near_a_bad_estimate_raises(estimate):
    with pytest.raises(SearchError):
        Bisection.near(estimate)


def test_failed_trial_ends_the_search_with_no_charge():
    search = Bisection()
    search.record(search.trial, False)
    with pytest.raises(SearchError, match="does not answer"):
        search.fail(search.trial * 2, "Timestep too small")
    search.fail(search.trial, "Timestep too small")
    assert search.done and not search.no_upset
    assert search.failed == "ngspice failed at 10 fC (Timestep too small)"
    with pytest.raises(SearchError, match="ngspice failed at 10 fC"):
        search.critical
    with pytest.raises(SearchError):
        search.record(10e-15, True)
