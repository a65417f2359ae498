# =============================================================================
# test_measure.py : crossings, strike responses and picks
# =============================================================================
import math

import numpy as np
import pytest

from asqcrit.measure import MeasureError, crossings, least, strike_response

NS = 1e-9
VDD = 1.8
T_STRIKE = 1 * NS
TIME = np.arange(6) * NS


# -----------------------------------------------------------------------------
# Crossings
# -----------------------------------------------------------------------------
def test_rising_and_falling_crossings():
    time = np.array([0, 1, 2, 3]) * NS
    wave = np.array([0.0, 1.8, 1.8, 0.2])
    (rise, up), (fall, down) = crossings(time, wave, 0.9)
    # 0.9 of 1.8 up; 0.9 of 1.6 down
    assert rise == pytest.approx(0.5 * NS, rel=1e-12, abs=0)
    assert fall == pytest.approx(2.5625 * NS, rel=1e-12, abs=0)
    assert (up, down) == (1, -1)


@pytest.mark.parametrize("time, wave", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 1.0]),
    ([0.0, math.nan, 2.0], [0.0, 1.0, 0.0]),
], ids=["unequal", "one-sample", "nan-value", "nan-time"])
def test_garbled_waveform_raises(time, wave):
    with pytest.raises(MeasureError):
        crossings(np.array(time), np.array(wave), 0.5)


# -----------------------------------------------------------------------------
# Strike response
# -----------------------------------------------------------------------------
def response(wave):
    return strike_response(TIME, np.array(wave), VDD, T_STRIKE)


def test_dip_that_returns_gives_width():
    got = response([1.8, 1.8, 0.3, 0.0, 1.2, 1.8])
    # down at 1 + 0.9/1.5 ns, back at 3 + 0.9/1.2 ns
    assert got["rest_high"] and got["upset"] and got["returned"]
    assert got["start"] == pytest.approx(1.6 * NS, rel=1e-12, abs=0)
    assert got["width"] == pytest.approx(2.15 * NS, rel=1e-12, abs=0)
    assert got["peak"] == 0.0


def test_dip_that_stays_is_upset_without_width():
    got = response([1.8, 1.8, 0.3, 0.0, 0.0, 0.1])
    assert got["upset"]
    assert not got["returned"]
    assert got["width"] is None


def test_dip_short_of_half_supply_is_no_upset():
    got = response([1.8, 1.8, 1.0, 0.95, 1.5, 1.8])
    assert not got["upset"]
    assert got["width"] is None
    assert got["peak"] == pytest.approx(0.95 / VDD)


def test_rise_from_rest_low_gives_width():
    got = response([0.0, 0.0, 1.5, 1.8, 0.6, 0.0])
    assert not got["rest_high"]
    assert got["upset"] and got["returned"]
    assert got["start"] == pytest.approx(1.6 * NS, rel=1e-12, abs=0)
    assert got["width"] == pytest.approx(2.15 * NS, rel=1e-12, abs=0)
    assert got["peak"] == 1.0


@pytest.mark.parametrize("rest", [0.9, 1.0, 0.8])
def test_rest_near_half_supply_raises(rest):
    with pytest.raises(MeasureError, match="10%"):
        response([rest, rest, 0.0, 0.0, rest, rest])


def test_crossing_before_strike_is_ignored():
    time = np.arange(8) * NS
    wave = np.array([1.8, 0.0, 1.8, 1.8, 1.8, 0.0, 1.8, 1.8])
    got = strike_response(time, wave, VDD, 3 * NS)
    assert got["start"] == pytest.approx(4.5 * NS, rel=1e-12, abs=0)
    assert got["width"] == pytest.approx(1.0 * NS, rel=1e-12, abs=0)


def test_crossing_in_the_step_that_holds_the_strike_counts():
    # the strike at 3.9 ns; the step from 3 to 4 ns crosses at 3.5 ns by interpolation
    time = np.arange(8) * NS
    wave = np.array([0.0, 0.0, 0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    got = strike_response(time, wave, VDD, 3.9 * NS)
    assert got["upset"] and got["returned"]
    assert got["start"] == pytest.approx(3.5 * NS, rel=1e-12, abs=0)
    assert got["width"] == pytest.approx(2.0 * NS, rel=1e-12, abs=0)


def test_window_ending_before_strike_raises():
    with pytest.raises(MeasureError):
        strike_response(TIME, np.full(6, 1.8), VDD, 10 * NS)


# -----------------------------------------------------------------------------
# Picks
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("values", [
    {"low": 1.0, "high": 3.0},
    {"high": 3.0, "low": 1.0},
], ids=["low-first", "high-first"])
def test_least_ignores_order(values):
    assert least(values) == ("low", 1.0)


def test_least_of_nothing_raises():
    with pytest.raises(MeasureError):
        least({})


# -----------------------------------------------------------------------------
# Struck-node peak and the overdrive mark
# -----------------------------------------------------------------------------
from asqcrit.measure import past_forward_bias, struck_extremes  # noqa: E402


def test_struck_extremes_stop_at_the_upset_with_the_value_there():
    time = np.array([0, 1, 2, 3, 4]) * NS
    wave = np.array([1.8, 0.4, -0.6, -1.4, 3.0])
    # up to 2.5 ns: the samples to 2 ns and -1.0 V interpolated at 2.5 ns
    assert struck_extremes(time, wave, 2.5 * NS) == (pytest.approx(1.8), pytest.approx(-1.0))
    # no upset: the whole wave
    assert struck_extremes(time, wave, None) == (pytest.approx(3.0), pytest.approx(-1.4))


@pytest.mark.parametrize("first, second", [(2.3, 2.6), (2.6, 2.3)])
def test_struck_peak_is_the_higher_of_two_in_either_order(first, second):
    time = np.arange(5) * NS
    wave = np.array([1.8, first, 1.8, second, 1.8])
    peak, trough = struck_extremes(time, wave, None)
    assert (peak, trough) == (2.6, 1.8)


@pytest.mark.parametrize("first, second", [(-0.2, -0.9), (-0.9, -0.2)])
def test_struck_trough_is_the_lower_of_two_in_either_order(first, second):
    time = np.arange(5) * NS
    wave = np.array([1.8, first, 1.0, second, 1.8])
    assert struck_extremes(time, wave, None)[1] == -0.9


@pytest.mark.parametrize("peak, trough, marked", [
    (VDD + 0.7 + 1e-4, 0.0, True),      # just past VDD + 0.7 V
    (VDD + 0.7 - 1e-4, 0.0, False),     # just inside
    (VDD, -0.7 - 1e-4, True),           # just below -0.7 V
    (VDD, -0.7 + 1e-4, False),
])
def test_overdrive_mark_at_its_limits(peak, trough, marked):
    assert past_forward_bias(peak, trough, VDD) is marked


@pytest.mark.parametrize("time, wave, until", [
    (np.arange(3) * NS, np.array([1.8, 1.0]), None),
    (np.arange(3) * NS, np.array([1.8, np.nan, 1.0]), None),
    (np.arange(3) * NS, np.array([1.8, 1.0, 0.2]), 5 * NS),
])
def test_garbled_struck_node_raises(time, wave, until):
    with pytest.raises(MeasureError):
        struck_extremes(time, wave, until)


def test_overdrive_mark_of_a_missing_peak_raises():
    with pytest.raises(MeasureError, match="not a finite number"):
        past_forward_bias(None, -1.0, VDD)


def test_missing_struck_trace_fails_the_strike():
    from asqcrit.ngspice import MEASURES

    time = np.arange(6) * NS
    traces = {"time": time, "v(y)": np.array([1.8, 1.8, 0.2, 0.2, 1.8, 1.8]),
              "v(a)": np.full(6, 1.8), "v(vnb)": np.zeros(6)}
    args = {"out": "v(y)", "vdd": VDD, "t_strike": T_STRIKE, "n_side": "v(a)", "p_side": "v(vnb)",
            "struck": "v(xdut.a)"}
    with pytest.raises(MeasureError, match=r"struck node's trace v\(xdut\.a\) is missing"):
        MEASURES["strike"](traces, args)
    args["struck"] = "v(a)"
    figures = MEASURES["strike"](traces, args)
    assert (figures["struck_peak"], figures["struck_trough"]) == (1.8, 1.8)
