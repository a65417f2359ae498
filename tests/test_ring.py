# =============================================================================
# test_ring.py : ring period by ngspice and by OpenSTA
# =============================================================================
import dataclasses
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from asqcrit import measure as m
from asqcrit.deck import SPICEINIT, Circuit, DeckError, Point, batch_deck, fmt
from asqcrit.kit import kit_setup
from asqcrit.liberty import ring
from asqcrit.liberty.grid import bilinear
from asqcrit.liberty.header import read_header
from asqcrit.ngspice import _outcome, check_figures, run_batch

ROOT = Path(__file__).resolve().parents[1]
STAGE_LIB = ROOT / "lib" / "asqcrit_lpflow__tt_025C_1v80.asqcrit_stage.lib"
VDD = 1.8
NS = 1e-9


# -----------------------------------------------------------------------------
# Period measurement
# -----------------------------------------------------------------------------
def square(period: float, cycles: float, low: float = 0.0, high: float = VDD, edge: float = 0.1e-9,
           delay: float = 0.37e-9):
    """A trapezoid wave that rises through VDD/2 at delay + k * period, sampled
    at uneven steps."""
    t = np.cumsum(np.tile([3e-12, 7e-12, 11e-12], int(cycles * period / 21e-12) + 3))
    phase = np.mod(t - delay + edge / 2, period)
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - period / 2) / edge, 0, 1)
    return t, low + (high - low) * (up - down)


def test_a_made_up_wave_of_known_period_gives_that_period():
    t, v = square(6.0e-9, 10)
    rising = m.ring_cycles(t, v, VDD, 0.2, 0.8, 8)
    assert len(rising) == 9
    assert rising[0] == pytest.approx(0.37e-9, rel=0, abs=1e-15)
    assert m.mean_cycle(rising, 3, 8) == pytest.approx(6.0e-9, rel=1e-9, abs=0)
    assert m.mean_cycle(rising, 3, 4) == pytest.approx(6.0e-9, rel=1e-9, abs=0)


def test_the_mean_takes_cycles_three_to_eight_only():
    # cycles 1 and 2 of 5 ns, then 6 ns: only the later ones count
    rising = [0.0, 5e-9, 10e-9] + [10e-9 + 6e-9 * k for k in range(1, 7)]
    assert m.mean_cycle(rising, 3, 8) == pytest.approx(6e-9, rel=1e-12, abs=0)
    assert m.mean_cycle(rising, 1, 2) == pytest.approx(5e-9, rel=1e-12, abs=0)


def test_seven_cycles_fail():
    t, v = square(6.0e-9, 7.6)
    with pytest.raises(m.MeasureError, match="holds 7 whole cycles .* fewer than 8"):
        m.ring_cycles(t, v, VDD, 0.2, 0.8, 8)
    assert len(m.ring_cycles(t, v, VDD, 0.2, 0.8, 7)) == 8


def test_a_wave_that_never_crosses_half_vdd_fails():
    t, v = square(6.0e-9, 10, low=0.0, high=0.85)
    with pytest.raises(m.MeasureError, match="does not oscillate"):
        m.ring_cycles(t, v, VDD, 0.2, 0.8, 8)
    with pytest.raises(m.MeasureError, match="does not oscillate"):
        m.ring_cycles(t, np.full_like(t, VDD / 2 - 0.1), VDD, 0.2, 0.8, 8)


# 20% and 80% of 1.8 V are 0.36 and 1.44 V
@pytest.mark.parametrize("low, high, passes", [
    (0.37, VDD, False), (0.35, VDD, True),
    (0.0, 1.43, False), (0.0, 1.45, True),
    (0.37, 1.43, False),
])
def test_a_wave_that_does_not_swing_past_both_slew_thresholds_fails(low, high, passes):
    t, v = square(6.0e-9, 10, low=low, high=high)
    if passes:
        assert len(m.ring_cycles(t, v, VDD, 0.2, 0.8, 8)) == 9
    else:
        with pytest.raises(m.MeasureError, match="not past both slew thresholds"):
            m.ring_cycles(t, v, VDD, 0.2, 0.8, 8)


def test_one_cycle_that_falls_short_fails():
    t, v = square(6.0e-9, 10)
    # the whole high phase of cycle 5 (rising at 24.37 ns, falling at 27.37 ns) held to 1.2 V
    v = np.where((t > 24.3e-9) & (t < 27.5e-9), np.minimum(v, 1.2), v)
    with pytest.raises(m.MeasureError, match="cycle 5 of the ring"):
        m.ring_cycles(t, v, VDD, 0.2, 0.8, 8)


@pytest.mark.parametrize("rising, first, last, why", [
    ([0.0, 1.0, 2.0], 3, 4, "fewer than 4"),
    ([0.0, 1.0, 2.0], 2, 1, "no range"),
    ([0.0, 1.0, 2.0], 0, 1, "no range"),
])
def test_a_mean_over_cycles_that_are_not_there_fails(rising, first, last, why):
    with pytest.raises(m.MeasureError, match=why):
        m.mean_cycle(rising, first, last)


def made_up_ring_point(tmp_path, period: float, stop: float, window: float) -> Point:
    """A PWL source that moves like a ring's stage output, run by ngspice."""
    half, edge = period / 2, 0.1e-9
    points = ["0 0"]
    for k in range(int(stop / period) + 2):
        t0 = 0.37e-9 + k * period - edge / 2
        points += [f"{fmt(t0)} 0", f"{fmt(t0 + edge)} {fmt(VDD)}", f"{fmt(t0 + half)} {fmt(VDD)}",
                   f"{fmt(t0 + half + edge)} 0"]
    text = f"* made-up ring output\nVy y16 0 PWL({' '.join(points)})\nR1 y16 0 1k\n"
    circuit = Circuit.build(text, {})
    return Point.make(circuit, {}, f"tran 10p {fmt(stop)} 0 10p", window, ("v(y16)",), "ring",
                      steps=int(10 * window / 10e-12), out="v(y16)", vdd=VDD, low=0.2, high=0.8, cycles=8)


def test_ngspice_runs_a_made_up_wave_to_its_period(tmp_path):
    point = made_up_ring_point(tmp_path, 5e-9, 50e-9, 50e-9)
    (outcome,) = run_batch([point], tmp_path)
    assert outcome.error == ""
    assert check_figures(point, outcome.figures) is None
    assert m.mean_cycle(outcome.figures["rising"], 3, 8) == pytest.approx(5e-9, rel=1e-9, abs=0)


def test_a_plain_transient_that_reaches_its_time_point_limit_fails(tmp_path):
    point = dataclasses.replace(made_up_ring_point(tmp_path, 5e-9, 50e-9, 50e-9), steps=500)
    assert point.control().count("stop after 500") == 1
    (outcome,) = run_batch([point], tmp_path)
    assert outcome.figures is None and "step count limit of 500 time points reached" in outcome.error


def test_a_time_point_limit_needs_a_transient():
    circuit = Circuit.build("* no transient\nR1 a 0 1k\n", {})
    with pytest.raises(DeckError, match="needs a transient"):
        Point.make(circuit, {}, "op", None, (), "op", steps=10)


def test_a_raw_file_that_ends_short_of_the_window_fails(tmp_path):
    # eight cycles lie inside the run, which stops before the window ends
    point = made_up_ring_point(tmp_path, 1e-9, 20e-9, 50e-9)
    (outcome,) = run_batch([point], tmp_path)
    assert outcome.figures is None and "short of the stop time" in outcome.error


def test_a_garbled_truncated_or_missing_raw_file_fails(tmp_path):
    point = made_up_ring_point(tmp_path, 5e-9, 50e-9, 50e-9)
    raw = tmp_path / f"{point.key}.raw"
    outcome = _outcome(point, tmp_path, 0, [], [])
    assert outcome.figures is None and "missing" in outcome.error

    # a whole raw file from ngspice, cut to 60% of its length
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    (tmp_path / "batch.sp").write_text(batch_deck([point]))
    subprocess.run(["ngspice", "-b", "batch.sp"], cwd=tmp_path, capture_output=True, check=True,
                   stdin=subprocess.DEVNULL)
    whole = raw.read_bytes()
    raw.write_bytes(whole[:int(len(whole) * 0.6)])
    outcome = _outcome(point, tmp_path, 0, [], [])
    assert outcome.figures is None and point.key in outcome.error

    raw.write_bytes(whole[:200] + b"\x00\x07garbage" * 50)
    outcome = _outcome(point, tmp_path, 0, [], [])
    assert outcome.figures is None and point.key in outcome.error
    raw.write_bytes(whole)
    assert _outcome(point, tmp_path, 0, [], []).figures is not None


@pytest.mark.parametrize("figures, fault", [
    ({"rising": [1.0 * k for k in range(9)]}, None),
    ({"rising": [1.0 * k for k in range(8)]}, "not 9 crossings"),
    ({"rising": [1.0, 2.0, 3.0, 4.0, 6.0, 5.0, 7.0, 8.0, 9.0]}, "do not follow"),
    ({"rising": [1.0] * 8 + [float("nan")]}, "not 9 crossings"),
    ({}, "not 9 crossings"),
])
def test_a_cached_ring_entry_is_checked(tmp_path, figures, fault):
    point = made_up_ring_point(tmp_path, 5e-9, 50e-9, 50e-9)
    found = check_figures(point, figures)
    assert (found is None) if fault is None else (fault in found)


# -----------------------------------------------------------------------------
# Transistor ring deck
# -----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def points():
    setup = kit_setup("tt_025C_1v80", [])
    return ring.step_points(setup, read_header(STAGE_LIB))


def test_the_ring_deck_holds_31_stages_each_driving_the_next(points):
    full, _ = points
    text = full.circuit.text
    stages = re.findall(r"^Xs(\d+) (\S+) en en_b 0 0 vdd vdd (\S+) (\S+) asqcrit_stage$", text, re.MULTILINE)
    assert len(stages) == 31
    outputs = {f"y{k}" for k in range(1, 32)}
    for k, a, q, y in stages:
        assert y == f"y{k}" and a == (f"y{int(k) - 1}" if k != "1" else "y31")
        assert q == f"q{k}" and text.count(f" {q} ") == 1
    # every output drives exactly one A pin
    assert sorted(a for _, a, _, _ in stages) == sorted(outputs)
    assert "Ven en 0 1.8" in text and "Ven_b en_b 0 0" in text
    assert "cells/asqcrit_stage.spice" in text


def test_the_ring_starts_from_alternate_levels(points):
    full, _ = points
    (ic,) = re.findall(r"^\.ic (.*)$", full.circuit.text, re.MULTILINE)
    levels = dict(re.findall(r"v\((y\d+)\)=(\S+)", ic))
    assert len(levels) == 31
    assert all(float(levels[f"y{k}"]) == (VDD if k % 2 else 0.0) for k in range(1, 32))


def test_each_run_has_ten_times_its_maximum_steps_as_its_time_point_limit(points):
    full, quarter = points
    assert full.steps == 560000 and quarter.steps == 1200000
    assert "stop after 560000" in full.control() and "stop after 1200000" in quarter.control()
    assert "tran 1e-12 5.6e-08 0 1e-12" in full.control()
    assert "tran 2.5e-13 3e-08 0 2.5e-13" in quarter.control()
    # the two steps are two circuits, which run as two batches side by side
    assert full.circuit.key != quarter.circuit.key
    assert dict(full.args)["cycles"] == 8 and dict(quarter.args)["cycles"] == 4
    assert (dict(full.args)["low"], dict(full.args)["high"]) == (0.2, 0.8)


@pytest.mark.parametrize("rise, fall", [((20.0, 80.0), (30.0, 70.0)), ((30.0, 70.0), (20.0, 80.0))])
def test_the_swing_takes_the_lowest_lower_and_the_highest_upper_threshold(rise, fall):
    header = read_header(STAGE_LIB)
    levels = dict(header.thresholds)
    levels.update({"slew_lower_threshold_pct_rise": rise[0], "slew_upper_threshold_pct_rise": rise[1],
                   "slew_lower_threshold_pct_fall": fall[0], "slew_upper_threshold_pct_fall": fall[1]})
    header = dataclasses.replace(header, thresholds=tuple(levels.items()))
    assert ring.swing(header) == pytest.approx((0.2, 0.8), rel=1e-12, abs=0)


def test_the_step_check_is_the_difference_over_the_quarter_step_period():
    found = ring.SpiceRing(6.0e-9, (6.0066e-9, 6.0e-9), 1e-12)
    assert found.check_pct == pytest.approx(0.11, rel=1e-9, abs=0)


def test_the_verilog_ring_is_closed_and_says_it_is_generated():
    text = ring.ring_verilog()
    assert text.startswith("// Generated by asqcrit/liberty/ring.py")
    cells = re.findall(r"asqcrit_stage s(\d+) \(\.A\((\w+)\), \.EN\(EN\), \.EN_B\(EN_B\), \.Y\((\w+)\)\);", text)
    assert len(cells) == 31
    assert cells[0] == ("1", "y31", "y1") and cells[-1] == ("31", "y30", "y31")
    for stages in (30, 1, "31"):
        with pytest.raises(ring.RingError, match="no odd count"):
            ring.ring_verilog(stages)


# -----------------------------------------------------------------------------
# OpenSTA's lines
# -----------------------------------------------------------------------------
def sta_lines(arcs=31, zero=None, slews=((1, 0.1, 0.1, 0.079237, 0.074972), (2, 0.079237, 0.074972, 0.079237,
                                                                            0.074972)), period=5.94936):
    lines = [f"asqcrit-ring slew {' '.join(map(str, s))}" for s in slews]
    for edge in ("rise", "fall"):
        delays = [0.110588 if (k % 2) == (edge == "rise") else 0.081327 for k in range(1, arcs + 1)]
        lines.append(f"asqcrit-ring trip {edge} ring_in ring_out {sum(delays):.6f} {arcs}")
        for k, delay in enumerate(delays, start=1):
            value = 0.0 if (edge, k) == zero else delay
            lines.append(f"asqcrit-ring arc {edge} s{k} A Y {value}")
    lines.append(f"asqcrit-ring period {period}")
    return "Startpoint: ring_in\n" + "\n".join(lines) + "\n"


def test_two_trips_of_31_stage_arcs_give_the_period():
    found = ring.parse_ring_sta(sta_lines())
    assert found.period == pytest.approx(5.94936e-9, rel=1e-12, abs=0)
    assert {e: len(t.arcs) for e, t in found.trips.items()} == {"rise": 31, "fall": 31}
    assert found.slew == pytest.approx((0.079237e-9, 0.074972e-9), rel=1e-12, abs=0)


def test_thirty_stage_arcs_fail():
    with pytest.raises(ring.RingError, match="holds 30 stage arcs"):
        ring.parse_ring_sta(sta_lines(arcs=30))


def test_a_stage_arc_of_zero_delay_fails():
    with pytest.raises(ring.RingError, match="through s7 has a delay of 0 ps"):
        ring.parse_ring_sta(sta_lines(zero=("fall", 7)))


def test_an_arc_counted_twice_fails():
    text = sta_lines().replace("asqcrit-ring arc rise s5 A Y", "asqcrit-ring arc rise s4 A Y")
    with pytest.raises(ring.RingError, match="not one of each"):
        ring.parse_ring_sta(text)


@pytest.mark.parametrize("text, why", [
    ("", "no ring period"),
    ("Error: cannot read\n", "no ring period"),
    ("asqcrit-ring error: OpenSTA warned\n", "OpenSTA: OpenSTA warned"),
    (sta_lines() + "asqcrit-ring period 3.0\n", "unparsed OpenSTA line"),
    (re.sub(r"arc fall s3 A Y \S+", "arc fall s3 A Y x", sta_lines()), "unparsed OpenSTA line"),
    (re.sub(r"arc fall s3 A Y \S+", "arc fall s3 A Y nan", sta_lines()), "not finite"),
    (sta_lines().replace("asqcrit-ring slew 2", "asqcrit-ring slews 2"), "unparsed OpenSTA line"),
    ("\n".join(line for line in sta_lines().splitlines() if "trip fall" not in line), "no fall trip"),
    (sta_lines().replace("trip rise ring_in", "trip rise s2/A"), "not across the break"),
    (sta_lines().replace("arc rise s9 A Y", "arc rise s9 EN Y"), "from EN to Y"),
    (sta_lines(period=-5.9), "ring period is"),
])
def test_an_unparsed_or_missing_opensta_report_fails(text, why):
    assert text != sta_lines()
    with pytest.raises(ring.RingError, match=why):
        ring.parse_ring_sta(text)


def slews(rise_move_ps: float, fall_move_ps: float = 0.0, count: int = 5):
    out = [(k, 0.1, 0.1, 0.08, 0.08) for k in range(1, count)]
    return out + [(count, 0.08, 0.075, 0.08 + rise_move_ps * 1e-3, 0.075 + fall_move_ps * 1e-3)]


@pytest.mark.parametrize("rise, fall", [(0.099, 0.05), (0.05, -0.099)])
def test_a_slew_settled_at_the_fifth_iteration_passes(rise, fall):
    found = ring.parse_ring_sta(sta_lines(slews=slews(rise, fall)))
    assert len(found.slews) == 5


@pytest.mark.parametrize("rise, fall", [(-0.101, 0.05), (0.05, 0.101)])
def test_a_slew_still_moving_at_the_fifth_iteration_fails(rise, fall):
    with pytest.raises(ring.RingError, match="still moves by 0.101 ps after 5 iterations"):
        ring.parse_ring_sta(sta_lines(slews=slews(rise, fall)))


def test_more_slew_iterations_than_five_or_none_fail():
    with pytest.raises(ring.RingError, match="more than 5"):
        ring.parse_ring_sta(sta_lines(slews=slews(0.0, count=6)))
    with pytest.raises(ring.RingError, match="not 1 to n"):
        ring.parse_ring_sta(sta_lines(slews=()))
    with pytest.raises(ring.RingError, match="not 1 to n"):
        ring.parse_ring_sta(sta_lines(slews=[(2, 0.08, 0.08, 0.08, 0.08)]))


# -----------------------------------------------------------------------------
# OpenSTA on the committed sample of the stage
# -----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def sta_ring(tmp_path_factory):
    return ring.run_ring_sta(STAGE_LIB, tmp_path_factory.mktemp("ring"))


def _tables():
    library = parse_liberty(STAGE_LIB.read_text())
    (cell,) = [c for c in library.get_groups("cell") if str(c.args[0]).strip('"') == "asqcrit_stage"]
    pins = {str(p.args[0]).strip('"'): p for p in cell.get_groups("pin")}
    (timing,) = pins["Y"].get_groups("timing")
    tables = {}
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        (group,) = timing.get_groups(name)
        slews, loads = (tuple(float(x) for x in str(group[name][0]).strip('"').split(","))
                        for name in ("index_1", "index_2"))
        tables[name] = (slews, loads, group.get_array("values").tolist())
    caps = {edge: float(pins["A"][f"{edge}_capacitance"]) for edge in ("rise", "fall")}
    return tables, caps


def test_opensta_times_both_trips_through_every_stage(sta_ring):
    assert {e: len(t.arcs) for e, t in sta_ring.trips.items()} == {"rise": 31, "fall": 31}
    assert sta_ring.period == pytest.approx(sum(t.arrival for t in sta_ring.trips.values()), rel=1e-6, abs=0)
    assert 1 <= len(sta_ring.slews) <= 5


def test_opensta_period_matches_the_tables_summed_by_hand(sta_ring):
    tables, caps = _tables()

    def look(name, slew, load):
        return bilinear(*tables[name], slew, load)

    # the ring's own slews: a rising output follows the falling output of the stage before
    rise, fall = 0.1, 0.1
    for _ in range(20):
        rise, fall = look("rise_transition", fall, caps["rise"]), look("fall_transition", rise, caps["fall"])
    hand = 31 * (look("cell_rise", fall, caps["rise"]) + look("cell_fall", rise, caps["fall"])) * NS
    assert sta_ring.period == pytest.approx(hand, rel=0.01, abs=0)
    # one trip alone would be half of it
    assert sta_ring.trips["rise"].arrival < 0.6 * hand


def test_a_library_without_the_stage_or_missing_fails(tmp_path):
    with pytest.raises(ring.RingError, match="missing"):
        ring.library_of(tmp_path / "none.lib")
    other = ROOT / "lib" / "asqcrit_lpflow__tt_025C_1v80.clkinvkapwr_8.lib"
    with pytest.raises(ring.RingError, match="holds no cell asqcrit_stage"):
        ring.library_of(other)
    bad = tmp_path / "bad.lib"
    bad.write_text("library (x) { cell (asqcrit_stage) { pin (A) {\n")
    with pytest.raises(ring.RingError, match="could not be parsed"):
        ring.library_of(bad)
