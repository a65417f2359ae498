# =============================================================================
# test_chain.py : decoder, decode error and chain measurements
# =============================================================================
import re
import subprocess

import numpy as np
import pytest

from asqcrit import chain as c
from asqcrit import measure as m
from asqcrit import strike as s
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
LIMIT = 150 * PS     # below two stage delays of D


def test_no_changed_stage_decodes_to_none():
    out = c.decode(REST, list(REST), D, LIMIT)
    assert (out.status, out.count, out.width) == ("none", 0, 0.0)


def test_one_changed_stage_decodes_to_the_path_limit():
    out = c.decode(REST, latched(14), D, LIMIT)
    assert (out.status, out.count, out.changed) == ("width", 1, (14,))
    assert out.clamped and out.width == pytest.approx(LIMIT, rel=1e-6, abs=0)
    assert "(the path limit)" in out.text()


def test_a_count_below_the_limit_takes_the_limit_and_one_above_takes_the_count():
    below = c.decode(REST, latched(14), D, 101 * PS)
    above = c.decode(REST, latched(13, 14), D, 199 * PS)
    assert below.width == pytest.approx(101 * PS, rel=1e-6, abs=0) and below.clamped
    assert above.width == pytest.approx(2 * D, rel=1e-6, abs=0) and not above.clamped
    assert c.decode(REST, latched(13, 14), D, 201 * PS).width == pytest.approx(201 * PS, rel=1e-6, abs=0)


def test_a_run_is_count_times_stage_delay():
    out = c.decode(REST, latched(12, 13, 14, 15), 97e-12, LIMIT)
    assert out.width == pytest.approx(4 * 97e-12, rel=1e-6, abs=0)
    assert out.lower_bound is None and not out.clamped


def test_full_chain_is_overflow_with_a_lower_bound():
    out = c.decode(REST, latched(*range(1, N + 1)), D, LIMIT)
    assert (out.status, out.count, out.width) == ("overflow", N, None)
    assert out.lower_bound == pytest.approx(N * D, rel=1e-6, abs=0)


def test_a_split_pattern_is_not_decoded():
    out = c.decode(REST, latched(10, 11, 13), D, LIMIT)
    assert (out.status, out.width, out.lower_bound) == ("split", None, None)
    assert "not decoded" in out.text()


@pytest.mark.parametrize("stages", [(c.STRUCK_STAGE, 3, 4), (N - 2, N - 1, N)], ids=["struck", "last"])
def test_a_run_that_reaches_the_struck_or_last_stage_overflows(stages):
    out = c.decode(REST, latched(*stages), D, LIMIT)
    assert out.status == "overflow"
    assert out.lower_bound == pytest.approx(3 * D, rel=1e-6, abs=0)


def test_a_run_next_to_the_struck_stage_decodes():
    assert c.decode(REST, latched(3, 4), D, LIMIT).status == "width"


@pytest.mark.parametrize("rest, bits, delay, limit, words", [
    (REST, REST[:-1], D, LIMIT, "holds 19 stages; the chain has 20"),
    (REST + [0], REST + [0], D, LIMIT, "holds 21 stages"),
    (REST, REST[:-1] + [2], D, LIMIT, "neither 0 nor 1"),
    (REST, [True] + REST[1:], D, LIMIT, "neither 0 nor 1"),
    (REST, REST, 0.0, LIMIT, "stage delay 0.0 is not a positive time"),
    (REST, REST, float("nan"), LIMIT, "stage delay nan is not a positive time"),
    (REST, REST, D, 0.0, "path limit 0.0 is not a positive time"),
    (REST, REST, D, None, "path limit None is not a positive time"),
], ids=["short", "long", "garbled", "flag-bit", "zero-delay", "nan-delay", "zero-limit", "no-limit"])
def test_a_wrong_pattern_delay_or_limit_fails_clearly(rest, bits, delay, limit, words):
    with pytest.raises(c.DecodeError, match=words):
        c.decode(rest, bits, delay, limit)


# -----------------------------------------------------------------------------
# Decode error
# -----------------------------------------------------------------------------
LIMITS = {"dexp": 200 * PS, "bias": 250 * PS}


def capture(label, struck, stages, model="dexp", upset=True, limits=LIMITS):
    figures = {"struck_width": struck, "upset": upset}
    limit = limits.get(model, max(limits.values()))
    return c.Capture(label, model, figures, c.decode(REST, latched(*stages), D, limit))


@pytest.mark.parametrize("order", [1, -1], ids=["small-first", "large-first"])
def test_worst_pick_takes_the_greater_error_in_either_order(order):
    small = capture("small", 390 * PS, (12, 13, 14, 15))     # 0.1 stage off
    large = capture("large", 330 * PS, (12, 13, 14, 15))     # 0.7 stage off
    ratios = c.judge([small, large][::order], LIMITS).ratios
    assert c.worst(ratios) == ("large", pytest.approx(0.7))


@pytest.mark.parametrize("limits", [{"dexp": 180 * PS, "bias": 260 * PS}, {"dexp": 260 * PS, "bias": 180 * PS}],
                         ids=["dexp-lower", "bias-lower"])
def test_each_model_takes_its_own_limit_in_either_order(limits):
    # one stage each, struck 270 ps: the decoded width is that model's limit
    pair = [capture(model, 270 * PS, (16,), model=model, limits=limits) for model in ("dexp", "bias")]
    ratios = dict(c.judge(pair, limits).ratios)
    for model in ("dexp", "bias"):
        assert ratios[model] == pytest.approx((270 - limits[model] / PS) / 100)


def test_a_held_current_capture_takes_the_greater_limit():
    held = capture("held", 270 * PS, (16,), model="held")
    assert c.judge([held], LIMITS).ratios == [("held", pytest.approx(0.2))]


def test_a_capture_just_past_the_bound_fails_and_one_just_inside_passes():
    inside = capture("inside", 300.1 * PS, (12, 13, 14, 15))
    past = capture("past", 299.9 * PS, (12, 13, 14, 15))
    (_, r_in), (_, r_past) = c.judge([inside, past], LIMITS).ratios
    assert c.within_bound(r_in) and r_in == pytest.approx(0.999)
    assert not c.within_bound(r_past) and r_past == pytest.approx(1.001)


def test_below_limit_and_unstruck_captures_are_listed_not_judged():
    below = capture("below", 240 * PS, (14, 15), model="bias")    # under the bias limit
    quiet = capture("quiet", None, (), upset=False)
    judged = c.judge([below, quiet], LIMITS)
    assert judged.ratios == [] and judged.misses == []
    assert [label for label, _ in judged.listed] == ["below", "quiet"]


def test_an_overflow_inside_the_capture_list_is_a_miss_and_a_held_one_is_listed():
    over = capture("over", 2e-9, range(2, 20))
    held = capture("held above", 2e-9, range(2, 20), model="held")
    judged = c.judge([over, held], LIMITS)
    assert [label for label, _ in judged.misses] == ["over"]
    assert "inside the capture list" in judged.misses[0][1]
    assert [label for label, _ in judged.listed] == ["held above"]


def test_a_capture_above_the_limit_with_no_changed_stage_is_judged_at_zero_width():
    judged = c.judge([capture("lost", 300 * PS, ())], LIMITS)
    assert judged.ratios == [("lost", pytest.approx(3.0))]


def test_a_split_capture_above_the_limit_is_a_miss():
    judged = c.judge([capture("split", 400 * PS, (10, 11, 13))], LIMITS)
    assert judged.ratios == [] and judged.misses[0][0] == "split"


def test_worst_of_nothing_is_none_and_a_garbled_ratio_fails():
    assert c.worst([]) is None
    with pytest.raises(c.ChainError):
        c.worst([("a", 0.2), ("b", float("nan"))])


def _result(captures, held):
    delay = {"stage_rise": D, "stage_fall": D, "inverter_rise": D / 3, "inverter_fall": D / 3,
             "stage_rise_slew": D, "stage_fall_slew": D, "inverter_rise_slew": D / 3, "inverter_fall_slew": D / 3}
    return c.ChainResult("tt_025C_1v80", delay, D, 17, LIMITS, captures, held, 1.4e-9,
                         c.judge(captures + held, LIMITS))


def _timed(cap, struck_start=1.0e-10, trigger=1.0e-9, hold=1.6e-9):
    cap.figures.update(struck_start=struck_start, trigger=trigger, hold=hold)
    return cap


def test_an_overflow_inside_the_list_leaves_decode_error_out_and_a_held_overflow_does_not():
    good = _timed(capture("good", 390 * PS, (14, 15, 16, 17)))
    held = [_timed(capture("held below", 1.3e-9, range(4, 17), model="held")),
            _timed(capture("held above", 1.5e-9, range(2, 20), model="held"))]
    with_held = dict(c.figures_of(_result([good], held)))
    assert with_held["decode_error"] == pytest.approx(0.1) and with_held["overflow_pair"] == 1.0
    over = _timed(capture("over", 1.5e-9, range(2, 20)))
    figures = dict(c.figures_of(_result([good, over], held)))
    assert "decode_error" not in figures and figures["missed_captures"] == 1.0


def test_the_report_gives_the_phase_the_rule_and_the_moved_holds():
    good = _timed(capture("good", 390 * PS, (14, 15, 16, 17)))
    held = [_timed(capture("held below", 1.3e-9, range(4, 17), model="held")),
            _timed(capture("held above", 1.5e-9, range(2, 20), model="held"))]
    over = _timed(capture("over", 1.5e-9, range(2, 20)))
    phase = c.Phase(3.01, 603 * PS, 614 * PS, 100 * PS, 70 * PS, "dexp", rule_trim=3.1)
    moved = {"earlier": (c.Step(2.4, 578 * PS, 17), _result([good, over], held)),
             "later": (c.Step(3.6, 628 * PS, 17), _result([good], held))}
    text = c.report([c.CornerStudy(_result([good], held), phase, moved)], "asqcrit chain", "a test")
    assert "| worst decode ratio | 0.100 (good, within the bound) |" in text
    assert "| hold phase | 0.890 of a stage delay |" in text
    assert "0.850 (b = 70.0 ps, dexp at LET 100)" in text
    assert "trim width of 3.100 um over these corners" in text
    assert "earlier (trim 2.400 um, D -25.0 ps) | not judged: 1 missed (over) |" in text
    assert "later (trim 3.600 um, D +25.0 ps) | 0.100 (good, within the bound) |" in text


# -----------------------------------------------------------------------------
# Capture list, path and hold phase
# -----------------------------------------------------------------------------
def test_the_ci_list_holds_twelve_charges_and_every_second_check_let():
    ci, whole = c.capture_list(c.CI_CHECKS), c.capture_list(c.ALL_CHECKS)
    assert (len(ci), len(whole)) == (26, 40)
    assert ci[12] == ("check 0 (LET 2)", pytest.approx(2.0))
    assert ci[-1][1] == pytest.approx(2 * 1.15 ** 26) and whole[-1][1] == pytest.approx(2 * 1.15 ** 27)


@pytest.mark.parametrize("k", [-1, 28, 2.0])
def test_a_check_let_outside_the_list_fails(k):
    with pytest.raises(c.ChainError, match="not one of 0 to 27"):
        c.check_let(k)


@pytest.mark.parametrize("order", [1, -1], ids=["short-first", "long-first"])
def test_the_path_ends_at_the_greatest_whole_run_in_either_order(order):
    patterns = [(REST, latched(15, 16)), (REST, latched(14, 15, 16, 17))][::order]
    split, full = (REST, latched(10, 18)), (REST, latched(*range(3, N + 1)))
    assert c.path_end(patterns + [split, full, (REST, list(REST))]) == 17


def test_no_whole_run_gives_no_path():
    with pytest.raises(c.ChainError, match="path is not known"):
        c.path_end([(REST, list(REST)), (REST, latched(10, 12))])
    with pytest.raises(c.DecodeError):
        c.path_end([(REST, REST[:-1])])


def test_the_phase_and_the_rule_by_hand():
    # D 591.8 ps, one more stage from 614.8 ps, d 97.4 ps, b 74.3 ps
    phase = c.Phase(2.84, 591.8 * PS, 614.8 * PS, 97.4 * PS, 74.3 * PS, "dexp")
    assert phase.phase == pytest.approx(1 - 23.0 / 97.4)
    assert phase.target == pytest.approx(0.5 + 74.3 / 194.8)
    assert phase.rule_delay == pytest.approx((614.8 - (0.5 - 74.3 / 194.8) * 97.4) * PS, rel=1e-6, abs=0)


@pytest.mark.parametrize("order", [1, -1], ids=["low-first", "high-first"])
def test_the_rule_trim_lies_midway_between_the_corners_own_in_either_order(order):
    phases = [c.Phase(2.84, 1.0, 1.1, 0.1, 0.05, "dexp", rule_trim=x) for x in (3.255, 3.13, 2.774)][::order]
    assert c.rule_trim(phases) == pytest.approx((3.255 + 2.774) / 2)


def test_a_corner_without_its_rule_trim_fails():
    with pytest.raises(c.ChainError, match="not all found"):
        c.rule_trim([c.Phase(2.84, 1.0, 1.1, 0.1, 0.05, "dexp", rule_trim=None)])
    with pytest.raises(c.ChainError, match="not all found"):
        c.rule_trim([])


def _fake_steps(monkeypatch, delay_of):
    calls = []

    def fake(runner, setup, trims):
        calls.extend(trims)
        return [c.Step(t, delay_of(t), 17 + int(delay_of(t) > 614.8 * PS)) for t in trims]
    monkeypatch.setattr(c, "steps", fake)
    return calls


def test_the_trim_bisection_finds_the_delay_within_its_tolerance(monkeypatch):
    _fake_steps(monkeypatch, lambda t: (480 + 39.3 * t) * PS)
    found = c.bisect_trim(None, None, 0.42, 8.0, lambda step: step.delay >= 600 * PS)
    assert 600 * PS <= found.delay <= 600 * PS + c.DELAY_TOL
    nxt = c.bisect_trim(None, None, 2.84, 8.0, lambda step: step.last > 17)
    assert 614.8 * PS < nxt.delay <= 614.8 * PS + c.DELAY_TOL


def test_a_trim_bracket_that_misses_or_never_closes_fails(monkeypatch):
    _fake_steps(monkeypatch, lambda t: (480 + 39.3 * t) * PS)
    with pytest.raises(c.ChainError, match="do not bracket"):
        c.bisect_trim(None, None, 3.2, 8.0, lambda step: step.delay >= 600 * PS)
    with pytest.raises(c.ChainError, match="do not bracket"):
        c.bisect_trim(None, None, 0.42, 2.0, lambda step: step.delay >= 600 * PS)
    # a delay that jumps at the sought point never closes to the tolerance
    _fake_steps(monkeypatch, lambda t: (500 if t < 3.0 else 700) * PS)
    with pytest.raises(c.ChainError, match="in 14 rounds"):
        c.bisect_trim(None, None, 0.42, 8.0, lambda step: step.delay >= 600 * PS)


def test_the_design_trim_is_read_from_the_cell(tmp_path, monkeypatch):
    assert c.design_trim() > c.TRIM_MIN
    (tmp_path / "asqcrit_trigger.spice").write_text(".subckt asqcrit_trigger A B\n.ends\n")
    monkeypatch.setattr(c, "CELLS_DIR", tmp_path)
    with pytest.raises(c.ChainError, match="gives no trim_w"):
        c.design_trim()


# -----------------------------------------------------------------------------
# Edge measurements on made-up waves
# -----------------------------------------------------------------------------
T = np.arange(0, 11) * 10 * PS


def test_edge_delays_pair_each_input_edge_with_the_opposite_output_edge():
    wave_in = np.array([0, 0, 1.8, 1.8, 1.8, 1.8, 0, 0, 0, 0, 0])
    wave_out = np.array([1.8, 1.8, 1.8, 0, 0, 0, 0, 0, 1.8, 1.8, 1.8])
    delays = m.edge_delays(T, wave_in, wave_out, VDD)
    assert delays["fall"] == pytest.approx(10 * PS, rel=1e-6, abs=0)
    assert delays["rise"] == pytest.approx(20 * PS, rel=1e-6, abs=0)


def test_transitions_take_twenty_to_eighty_percent():
    wave = np.array([0, 0, 1.8, 1.8, 1.8, 1.8, 1.8, 0.0, 0, 0, 0])
    found = m.transitions(T, wave, VDD)
    assert found["rise"] == pytest.approx(6 * PS, rel=1e-6, abs=0)
    assert found["fall"] == pytest.approx(6 * PS, rel=1e-6, abs=0)


def test_pulse_width_of_a_returned_and_an_unreturned_pulse():
    wave = np.array([0, 0, 1.8, 1.8, 1.8, 0, 0, 0, 0, 0, 0.0])
    assert m.pulse_width(T, wave, VDD) == pytest.approx(30 * PS, rel=1e-6, abs=0)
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
    assert over_five == pytest.approx(stage, rel=0.02, abs=0)


def test_a_pulse_that_crosses_ten_stages_but_dies_before_the_hold_stage_is_below_the_path_limit(runner):
    # bias model at LET 4.626, tt_025C_1v80: about 200 ps at the struck node, about
    # 190 ps ten stages on, and gone before stage 17
    setup = kit_setup("tt_025C_1v80", [])
    circuit = c.capture_circuit(setup, "bias", trigger=False)
    model = s.model("bias")
    ten, whole = (c.strike_pass_point(setup, circuit, model, 4.626, end) for end in (c.STRUCK_STAGE + 10, 17))
    figures = runner.run([ten, whole])
    assert c.passes(figures[ten.key], 97.4 * PS)
    assert not c.passes(figures[whole.key], 97.4 * PS)


@pytest.mark.parametrize("end", [c.STRUCK_STAGE, c.STAGES + 1])
def test_a_path_outside_the_chain_fails(end):
    setup = kit_setup("tt_025C_1v80", [])
    circuit = c.capture_circuit(setup, "bias", trigger=False)
    with pytest.raises(c.ChainError, match="outside stages"):
        c.strike_pass_point(setup, circuit, s.model("bias"), 10.0, end)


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
