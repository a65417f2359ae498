# =============================================================================
# test_chain.py : decoder, decode error and chain measurements
# =============================================================================
import re
import subprocess

import numpy as np
import pytest

from asqcrit import chain as c
from asqcrit import measure as m
from asqcrit.deck import SPICEINIT, fmt
from asqcrit.kit import kit_setup
from asqcrit.ngspice import check_figures
from asqcrit.raw import read_raw

N = c.STAGES
REST = [k % 2 for k in range(1, N + 1)]
D = 100e-12
VDD = 1.8
PS = 1e-12


def latched(*stages):
    """The rest pattern with the given stages (from 1) inverted."""
    bits = list(REST)
    for k in stages:
        bits[k - 1] ^= 1
    return bits


# -----------------------------------------------------------------------------
# Decoder
# -----------------------------------------------------------------------------
def test_no_changed_stage_decodes_to_none():
    out = c.decode(REST, list(REST), D)
    assert (out.status, out.count, out.width) == ("none", 0, 0.0)


def test_one_changed_stage_is_one_stage_delay():
    out = c.decode(REST, latched(14), D)
    assert (out.status, out.count, out.changed) == ("width", 1, (14,))
    assert out.width == pytest.approx(D)


def test_a_run_is_count_times_stage_delay():
    out = c.decode(REST, latched(12, 13, 14, 15), 97e-12)
    assert out.width == pytest.approx(4 * 97e-12)
    assert out.lower_bound is None


def test_full_chain_is_overflow_with_a_lower_bound():
    out = c.decode(REST, latched(*range(1, N + 1)), D)
    assert (out.status, out.count, out.width) == ("overflow", N, None)
    assert out.lower_bound == pytest.approx(N * D)


def test_a_split_pattern_is_not_decoded():
    out = c.decode(REST, latched(10, 11, 13), D)
    assert (out.status, out.width, out.lower_bound) == ("split", None, None)
    assert "not decoded" in out.text()


@pytest.mark.parametrize("stages", [(c.STRUCK_STAGE, 3, 4), (N - 2, N - 1, N)], ids=["struck", "last"])
def test_a_run_that_reaches_the_struck_or_last_stage_overflows(stages):
    out = c.decode(REST, latched(*stages), D)
    assert out.status == "overflow"
    assert out.lower_bound == pytest.approx(3 * D)


def test_a_run_next_to_the_struck_stage_decodes():
    assert c.decode(REST, latched(3, 4), D).status == "width"


@pytest.mark.parametrize("rest, bits, delay, words", [
    (REST, REST[:-1], D, "holds 19 stages; the chain has 20"),
    (REST + [0], REST + [0], D, "holds 21 stages"),
    (REST, REST[:-1] + [2], D, "neither 0 nor 1"),
    (REST, REST, 0.0, "not a positive time"),
    (REST, REST, float("nan"), "not a positive time"),
], ids=["short", "long", "garbled", "zero-delay", "nan-delay"])
def test_a_wrong_pattern_or_delay_fails_clearly(rest, bits, delay, words):
    with pytest.raises(c.DecodeError, match=words):
        c.decode(rest, bits, delay)


# -----------------------------------------------------------------------------
# Decode error
# -----------------------------------------------------------------------------
def capture(label, struck, stages, model="dexp", upset=True):
    figures = {"struck_width": struck, "upset": upset}
    return c.Capture(label, model, figures, c.decode(REST, latched(*stages), D))


LIMITS = {"dexp": 200 * PS, "bias": 250 * PS}


@pytest.mark.parametrize("order", [1, -1], ids=["small-first", "large-first"])
def test_worst_pick_takes_the_greater_error_in_either_order(order):
    small = capture("small", 390 * PS, (12, 13, 14, 15))     # 0.1 stage off
    large = capture("large", 330 * PS, (12, 13, 14, 15))     # 0.7 stage off
    ratios = c.judge([small, large][::order], LIMITS).ratios
    assert c.worst(ratios) == ("large", pytest.approx(0.7))


def test_a_capture_just_past_the_bound_fails_and_one_just_inside_passes():
    inside = capture("inside", 300.1 * PS, (12, 13, 14, 15))
    past = capture("past", 299.9 * PS, (12, 13, 14, 15))
    (_, r_in), (_, r_past) = c.judge([inside, past], LIMITS).ratios
    assert c.within_bound(r_in) and r_in == pytest.approx(0.999)
    assert not c.within_bound(r_past) and r_past == pytest.approx(1.001)


def test_below_limit_overflowed_and_unstruck_captures_are_listed_not_judged():
    below = capture("below", 240 * PS, (14, 15), model="bias")    # under the bias limit
    over = capture("over", 2e-9, range(2, 20))
    quiet = capture("quiet", None, (), upset=False)
    judged = c.judge([below, over, quiet], LIMITS)
    assert judged.ratios == [] and judged.misses == []
    assert [label for label, _ in judged.listed] == ["below", "over", "quiet"]


def test_a_split_capture_above_the_limit_is_a_miss():
    judged = c.judge([capture("split", 400 * PS, (10, 11, 13))], LIMITS)
    assert judged.ratios == [] and judged.misses[0][0] == "split"


def test_worst_of_nothing_is_none_and_a_garbled_ratio_fails():
    assert c.worst([]) is None
    with pytest.raises(c.ChainError):
        c.worst([("a", 0.2), ("b", float("nan"))])


# -----------------------------------------------------------------------------
# Edge measurements on made-up waves
# -----------------------------------------------------------------------------
T = np.arange(0, 11) * 10 * PS


def test_edge_delays_pair_each_input_edge_with_the_opposite_output_edge():
    wave_in = np.array([0, 0, 1.8, 1.8, 1.8, 1.8, 0, 0, 0, 0, 0])
    wave_out = np.array([1.8, 1.8, 1.8, 0, 0, 0, 0, 0, 1.8, 1.8, 1.8])
    delays = m.edge_delays(T, wave_in, wave_out, VDD)
    assert delays["fall"] == pytest.approx(10 * PS)
    assert delays["rise"] == pytest.approx(20 * PS)


def test_transitions_take_twenty_to_eighty_percent():
    wave = np.array([0, 0, 1.8, 1.8, 1.8, 1.8, 1.8, 0.0, 0, 0, 0])
    found = m.transitions(T, wave, VDD)
    assert found["rise"] == pytest.approx(6 * PS)
    assert found["fall"] == pytest.approx(6 * PS)


def test_pulse_width_of_a_returned_and_an_unreturned_pulse():
    wave = np.array([0, 0, 1.8, 1.8, 1.8, 0, 0, 0, 0, 0, 0.0])
    assert m.pulse_width(T, wave, VDD) == pytest.approx(30 * PS)
    assert m.pulse_width(T, np.where(T > 15 * PS, 1.8, 0.0), VDD) is None


def test_a_level_near_half_supply_is_no_logic_level():
    assert m.logic_levels([0.0, 1.7], VDD, "at rest") == [0, 1]
    with pytest.raises(m.MeasureError, match="Q2 is at 0.950 V at rest"):
        m.logic_levels([0.0, 0.95], VDD, "at rest")


@pytest.mark.parametrize("figures, fault", [
    ({"rest": REST, "latched": REST[:-1]}, "latched is not a pattern"),
    ({"rest": REST, "latched": [True] + REST[1:]}, "latched is not a pattern"),
    ({"struck_start": None}, "upset and struck_start disagree"),
    ({"hold": "late"}, "hold is neither"),
], ids=["short", "flag-bit", "upset", "garbled-hold"])
def test_capture_figures_from_the_cache_are_checked(figures, fault):
    whole = {"rest": REST, "latched": latched(14), "upset": True, "struck_start": 1e-10,
             "struck_width": 3e-10, "trigger": 1e-9, "hold": 1.6e-9, "t_end": 3.1e-9}
    point = c.capture_point(kit_setup("tt_025C_1v80", []), c.capture_circuit(kit_setup("tt_025C_1v80", []), "dexp"),
                            {"strike": 1e-13})
    assert check_figures(point, whole) is None
    assert fault in check_figures(point, {**whole, **figures})


# -----------------------------------------------------------------------------
# Against a second simulation and ngspice's own measure
# -----------------------------------------------------------------------------
def test_stage_delay_matches_five_stages_over_five(runner):
    setup = kit_setup("tt_025C_1v80", [])
    delay = c.delay_point(setup)
    wide = c.pass_point(setup, c.pass_circuit(setup), c.WIDE_PULSE)
    figures = runner.run([delay, wide])
    stage = c.stage_delay_of(figures[delay.key])
    five = figures[wide.key]
    over_five = (five["five_rise"] + five["five_fall"]) / 2 / 5
    assert over_five == pytest.approx(stage, rel=0.02)


def _ngspice_measures(tmp_path, text: str, lines: list[str], saves: list[str]) -> tuple[dict, dict]:
    deck = tmp_path / "meas.sp"
    deck.write_text(text + "\n.control\nreset\n" + "\n".join(lines)
                    + f"\nwrite meas.raw {' '.join(saves)}\nquit\n.endc\n.end\n")
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    out = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, check=True)
    found = {name: float(value) for name, value in
             re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", out.stdout, re.MULTILINE)}
    return found, read_raw(tmp_path / "meas.raw", ["time"] + saves)


def test_stage_transition_matches_ngspice_meas(tmp_path):
    setup = kit_setup("tt_025C_1v80", [])
    point = c.delay_point(setup)
    node = f"v(y{c.PROBE_STAGE})"
    low, high = fmt(0.2 * VDD), fmt(0.8 * VDD)
    found, traces = _ngspice_measures(tmp_path, point.circuit.text, [
        point.analysis,
        f"meas tran rise_slew TRIG {node} VAL={low} RISE=1 TARG {node} VAL={high} RISE=1",
        f"meas tran fall_slew TRIG {node} VAL={high} FALL=1 TARG {node} VAL={low} FALL=1",
    ], [node])
    ours = m.transitions(traces["time"], traces[node], VDD)
    assert abs(ours["rise"] - found["rise_slew"]) < 0.5 * PS
    assert abs(ours["fall"] - found["fall_slew"]) < 0.5 * PS


def test_struck_width_and_trigger_delay_of_a_capture_match_ngspice_meas(tmp_path):
    setup = kit_setup("tt_025C_1v80", [])
    circuit = c.capture_circuit(setup, "dexp")
    node, trigger = f"v(xs{c.STRUCK_STAGE}.m)", f"v(y{c.TRIGGER_STAGE})"
    half = fmt(VDD / 2)
    text = circuit.text.replace(".param strike=0", f".param strike={fmt(2e-13)}")
    found, traces = _ngspice_measures(tmp_path, text, [
        f"tran {fmt(c.STEP)} {fmt(c.T_START + c.CAPTURE_WINDOW)} 0 {fmt(c.STEP)}",
        f"meas tran width TRIG {node} VAL={half} RISE=1 TARG {node} VAL={half} FALL=1",
        f"meas tran hold TRIG {trigger} VAL={half} FALL=1 TARG v(en) VAL={half} FALL=1",
    ], [node, trigger, "v(en)"])
    time = traces["time"]
    ours = m.pulse_width(time, traces[node], VDD)
    hold = (m.first_crossing(time, traces["v(en)"], VDD, -1, c.T_START)
            - m.first_crossing(time, traces[trigger], VDD, -1, c.T_START))
    assert ours > 200 * PS and hold > 400 * PS
    assert abs(ours - found["width"]) < 0.5 * PS
    assert abs(hold - found["hold"]) < 0.5 * PS
