# =============================================================================
# test_study.py : window doubling and least junction bias
# =============================================================================
import pytest

from asqcrit import study
from asqcrit.search import Bisection, SearchError

from conftest import inverter_case

CORNER = "tt_025C_1v80"
INV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"


class WindowRunner:
    """Answers every point as an upset that returns once the window reaches returns_at."""

    def __init__(self, returns_at):
        self.returns_at = returns_at
        self.stops = []

    def run(self, points, tolerate=False):
        figures = {}
        for point in points:
            self.stops.append(point.stop)
            back = point.stop - 100e-12 >= self.returns_at * (1 - 1e-9)
            figures[point.key] = {"upset": True, "returned": back, "width": 1e-9 if back else None,
                                  "bias": 1.8, "struck_peak": 1.8, "struck_trough": -0.2}
        return figures


@pytest.fixture(scope="module")
def inverter():
    setup, circuits, case = inverter_case(CORNER)
    case.results["dexp"] = study.ModelResult(Bisection())
    return setup, circuits, case


# -----------------------------------------------------------------------------
# Window doubling
# -----------------------------------------------------------------------------
def test_window_doubles_until_the_output_returns(inverter):
    setup, circuits, case = inverter
    runner = WindowRunner(returns_at=8e-9)
    study.pulse_widths(runner, circuits, [case], ["dexp"], lets=(10.0,))
    assert [round(s * 1e9, 1) for s in runner.stops] == [2.1, 4.1, 8.1]
    assert case.results["dexp"].widths[10.0] == 1e-9


def test_output_never_back_is_unrecovered_after_three_doublings(inverter):
    setup, circuits, case = inverter
    runner = WindowRunner(returns_at=1.0)
    study.pulse_widths(runner, circuits, [case], ["dexp"], lets=(10.0,))
    assert len(runner.stops) == 4
    assert case.results["dexp"].widths[10.0] == "unrecovered"


class FailingRunner:
    """Fails every point at or above a charge, as a runner that tolerates failures."""

    def __init__(self, fails_from):
        self.fails_from = fails_from

    def run(self, points, tolerate=False):
        assert tolerate
        figures = {}
        for point in points:
            charge = dict(point.values)["strike"]
            if charge >= self.fails_from:
                figures[point.key] = {"error": "Timestep too small"}
            else:
                figures[point.key] = {"upset": False, "returned": False, "width": None, "bias": 1.8,
                                      "struck_peak": 1.8, "struck_trough": -0.2}
        return figures


def test_failed_search_point_gives_no_charge(inverter):
    setup, circuits, case = inverter
    result = study.ModelResult(Bisection())
    item = study.Search(case, "dexp", 2e-15, result.search)
    study.run_searches(FailingRunner(fails_from=40e-15), circuits, [item])
    assert result.search.done and result.critical is None and not result.search.no_upset
    assert result.search.failed.startswith("ngspice failed at 40 fC (Timestep too small")
    with pytest.raises(SearchError, match="ngspice failed"):
        result.search.critical


def test_failed_width_point_is_failed_with_its_reason(inverter):
    setup, circuits, case = inverter
    item = study.Width(case, "dexp", 2e-15, 50e-15)
    study.run_widths(FailingRunner(fails_from=40e-15), circuits, [item])
    assert item.result == "failed" and "50 fC, 2 fF (Timestep too small)" in item.error


# -----------------------------------------------------------------------------
# Least junction bias
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("order", [(1.2, 1.7), (1.7, 1.2)])
def test_least_bias_is_kept_in_either_order(order):
    result = study.ModelResult(Bisection())
    for bias in order:
        study._note_bias(result, bias)
    assert result.bias == 1.2


# -----------------------------------------------------------------------------
# Overdrive mark in the side-by-side table
# -----------------------------------------------------------------------------
class _Result:
    def __init__(self, critical, extremes):
        self.critical, self.extremes = critical, extremes


@pytest.mark.parametrize("polarity, extremes, shown", [
    ("n", (1.8, -0.7001), "-0.700 (past forward bias)"),
    ("n", (1.8, -0.6999), "-0.700"),
    ("p", (2.5001, 0.0), "2.500 (past forward bias)"),
    ("p", (2.4999, 0.0), "2.500"),
])
def test_side_by_side_shows_the_extreme_in_the_strike_sense_with_its_mark(polarity, extremes, shown):
    from asqcrit.report import struck_text

    assert struck_text(_Result(30e-15, extremes), polarity, 1.8) == shown


def test_side_by_side_leaves_the_column_empty_without_a_critical_charge():
    from asqcrit.report import struck_text

    assert struck_text(_Result(None, None), "n", 1.8) == ""


def test_study_report_names_the_marked_critical_charges():
    from types import SimpleNamespace

    from asqcrit.report import forward_lines

    def case(name, trough):
        return SimpleNamespace(name=name, corner="tt_025C_1v80", junction=SimpleNamespace(polarity="n"),
                               results={"dexp": SimpleNamespace(critical=30e-15, extremes=(1.8, trough),
                                                                tables=None)})
    (line,) = forward_lines([case("inv.A0.y_n", -0.9), case("inv.A1.y_n", -0.5)])
    assert "inv.A0.y_n.dexp at tt_025C_1v80 (-0.90 V at 2 fF)" in line and "inv.A1" not in line
    assert forward_lines([case("inv.A1.y_n", -0.5)]) == [
        "No critical charge drove its struck node past VDD + 0.7 V or below -0.7 V."]
