# =============================================================================
# test_search.py : critical-charge bisection
# =============================================================================
import pytest

from asqcrit.search import CEILING, Bisection, SearchError, ceiling_charge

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
    assert search.trial == pytest.approx(high - outside / 2, rel=1e-6, abs=0)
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


def test_ceiling_is_the_charge_of_let_200_at_the_depth():
    # 1.035e-2 pC/um x 200 x 1.5 um = 3.105 pC
    assert ceiling_charge(1.5) == pytest.approx(3.105e-12, rel=1e-12, abs=0)
    assert Bisection.at_depth(3.0).ceiling == pytest.approx(6.21e-12, rel=1e-12, abs=0)


def test_no_upset_up_to_ceiling():
    search = Bisection()
    trials = []
    while not search.done:
        trials.append(search.trial)
        search.record(search.trial, False)
    assert search.no_upset
    # 5 fC doubled ten times passes the ceiling, which is tried itself
    assert trials[-2] == pytest.approx(2.56e-12, rel=1e-6, abs=0)
    assert trials[-1] == search.ceiling == CEILING
    assert len(trials) == 11
    with pytest.raises(SearchError, match="no upset below LET 200"):
        search.critical


def test_upset_at_the_ceiling_is_a_charge():
    search = Bisection()
    while search.trial < CEILING:
        search.record(search.trial, False)
    search.record(search.trial, True)
    assert (search.low, search.high) == (pytest.approx(2.56e-12, rel=1e-6, abs=0), CEILING)
    while not search.done:
        search.record(search.trial, search.trial > 3.0e-12)
    assert search.critical == pytest.approx(3.0e-12, rel=2e-4, abs=0)


@pytest.mark.parametrize("ceiling", [0.0, -1 * FC, float("nan")])
def test_bad_ceiling_raises(ceiling):
    with pytest.raises(SearchError):
        Bisection(ceiling=ceiling)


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
    search = Bisection.near(10 * FC, CEILING)
    assert search.trial == pytest.approx(11 * FC, rel=1e-6, abs=0)
    search.record(search.trial, True)
    assert search.trial == pytest.approx(9 * FC, rel=1e-6, abs=0)
    search.record(search.trial, False)
    assert (search.low, search.high) == (pytest.approx(9 * FC, rel=1e-6, abs=0), pytest.approx(11 * FC, rel=1e-6, abs=0))
    assert search.trial == pytest.approx(10 * FC, rel=1e-6, abs=0)


def test_bracket_near_an_estimate_widens_upwards():
    search = Bisection.near(10 * FC, CEILING)
    search.record(search.trial, False)
    # 10 x (1 + 0.1 x 4), then 10 x (1 + 0.1 x 16)
    assert search.trial == pytest.approx(14 * FC, rel=1e-6, abs=0)
    search.record(search.trial, False)
    assert search.trial == pytest.approx(26 * FC, rel=1e-6, abs=0)
    search.record(search.trial, True)
    assert (search.low, search.high) == (pytest.approx(14 * FC, rel=1e-6, abs=0), pytest.approx(26 * FC, rel=1e-6, abs=0))
    assert search.trial == pytest.approx(20 * FC, rel=1e-6, abs=0)
    assert search.ceiling == CEILING


def test_bracket_near_the_ceiling_starts_at_it():
    search = Bisection.near(3.0e-12, CEILING)
    assert search.trial == CEILING
    search.record(search.trial, False)
    assert search.done and search.no_upset


def test_lower_end_that_upsets_moves_down_then_bisects_from_zero():
    search = Bisection.near(10 * FC, CEILING)
    search.record(search.trial, True)
    search.record(search.trial, True)
    # 10 x (1 - 0.1 x 4)
    assert search.high == pytest.approx(9 * FC, rel=1e-6, abs=0) and search.trial == pytest.approx(6 * FC, rel=1e-6, abs=0)
    search.record(search.trial, True)
    # 10 x (1 - 0.1 x 16) lies below zero
    assert search.high == pytest.approx(6 * FC, rel=1e-6, abs=0) and search.low == 0
    assert search.trial == pytest.approx(3 * FC, rel=1e-6, abs=0)


def test_lower_end_that_holds_after_moving_down_bisects_between():
    search = Bisection.near(10 * FC, CEILING)
    for upset in (True, True, False):
        search.record(search.trial, upset)
    assert (search.low, search.high) == (pytest.approx(6 * FC, rel=1e-6, abs=0), pytest.approx(9 * FC, rel=1e-6, abs=0))
    assert search.trial == pytest.approx(7.5 * FC, rel=1e-6, abs=0)


@pytest.mark.parametrize("estimate", [0.0, -1 * FC, float("nan")])
def test_bracket_near_a_bad_estimate_raises(estimate):
    with pytest.raises(SearchError):
        Bisection.near(estimate, CEILING)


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
