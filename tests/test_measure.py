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
    assert rise == pytest.approx(0.5 * NS, rel=1e-12)
    assert fall == pytest.approx(2.5625 * NS, rel=1e-12)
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
    assert got["start"] == pytest.approx(1.6 * NS, rel=1e-12)
    assert got["width"] == pytest.approx(2.15 * NS, rel=1e-12)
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
    assert got["start"] == pytest.approx(1.6 * NS, rel=1e-12)
    assert got["width"] == pytest.approx(2.15 * NS, rel=1e-12)
    assert got["peak"] == 1.0


@pytest.mark.parametrize("rest", [0.9, 1.0, 0.8])
def test_rest_near_half_supply_raises(rest):
    with pytest.raises(MeasureError, match="10%"):
        response([rest, rest, 0.0, 0.0, rest, rest])


def test_crossing_before_strike_is_ignored():
    time = np.arange(8) * NS
    wave = np.array([1.8, 0.0, 1.8, 1.8, 1.8, 0.0, 1.8, 1.8])
    got = strike_response(time, wave, VDD, 3 * NS)
    assert got["start"] == pytest.approx(4.5 * NS, rel=1e-12)
    assert got["width"] == pytest.approx(1.0 * NS, rel=1e-12)


def test_crossing_in_the_step_that_holds_the_strike_counts():
    # the strike at 3.9 ns; the step from 3 to 4 ns crosses at 3.5 ns by interpolation
    time = np.arange(8) * NS
    wave = np.array([0.0, 0.0, 0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    got = strike_response(time, wave, VDD, 3.9 * NS)
    assert got["upset"] and got["returned"]
    assert got["start"] == pytest.approx(3.5 * NS, rel=1e-12)
    assert got["width"] == pytest.approx(2.0 * NS, rel=1e-12)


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
