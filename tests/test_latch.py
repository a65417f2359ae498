# =============================================================================
# test_latch.py : the latch's states, its constraint searches and checks, and
#                 its groups in the written Liberty
# =============================================================================
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from asqcrit.kit import CORNERS, kit_setup
from asqcrit.liberty import characterise as ch
from asqcrit.liberty import constraint as cs
from asqcrit.liberty import latch_grid as lg
from asqcrit.liberty.cells import CellError, lib_cell
from asqcrit.liberty.command import pending_mismatch
from asqcrit.liberty.header import ConstraintGrid, HeaderError, read_constraint_grid, read_header, shipped_liberty
from asqcrit.liberty.measure import MeasureError, constraint_run, latch_leakage_run
from asqcrit.liberty.write import constraint_key, library_text

LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"


# -----------------------------------------------------------------------------
# States
# -----------------------------------------------------------------------------
def test_leakage_states_hold_the_stored_level_while_closed():
    cell = lib_cell("inputisolatch_1")
    states = cell.leakage_states()
    assert len(states) == 6
    # open: Q follows D; closed: Q stores either level whatever D is
    assert {(s["D"], s["Q"]) for s in states if s["SLEEP_B"]} == {(0, 0), (1, 1)}
    assert {(s["D"], s["Q"]) for s in states if not s["SLEEP_B"]} == {(0, 0), (0, 1), (1, 0), (1, 1)}
    assert all(cell.value(s) == s["Q"] for s in states)


def test_the_data_arc_runs_with_the_latch_open_and_the_enable_has_no_side_state():
    cell = lib_cell("inputisolatch_1")
    assert cell.side_states("D") == [{"SLEEP_B": 1}]
    with pytest.raises(CellError, match="enable"):
        cell.side_states("SLEEP_B")
    with pytest.raises(CellError, match="latch"):
        cell.states()


# -----------------------------------------------------------------------------
# The pass criterion
# -----------------------------------------------------------------------------
def _traces(q_end: float, level: int = 1):
    time = np.linspace(0, 4e-9, 401)
    out = np.where(time < 2e-9, (1 - level) * 1.8, q_end)
    return {"time": time, "v(q)": out}


@pytest.mark.parametrize("off, passed", [(0.1 - 1e-6, True), (0.1 + 1e-6, False)])
def test_criterion_just_met_and_just_missed(off, passed):
    traces = _traces(1.8 * (1 - off))
    figures = constraint_run(traces, {"out": "v(q)", "vdd": 1.8, "level": 1, "check": 3e-9, "share": 0.1})
    assert figures["passed"] is passed
    assert figures["worst"] == pytest.approx(off, abs=1e-9)


def test_criterion_judges_every_sample_of_the_window():
    traces = _traces(1.8)
    traces["v(q)"][350] = 1.5          # one sample 17% off, inside the window
    figures = constraint_run(traces, {"out": "v(q)", "vdd": 1.8, "level": 1, "check": 3e-9, "share": 0.1})
    assert not figures["passed"] and figures["at"] == pytest.approx(3.5e-9, rel=1e-9, abs=0)


@pytest.mark.parametrize("args, message", [
    ({"level": 1, "check": 5e-9}, "fewer than two samples"),
    ({"level": 2, "check": 3e-9}, "neither 0 nor 1"),
])
def test_criterion_with_no_window_or_a_garbled_level_fails(args, message):
    with pytest.raises(MeasureError, match=message):
        constraint_run(_traces(1.8), {"out": "v(q)", "vdd": 1.8, "share": 0.1, **args})


def test_a_leakage_point_holding_the_wrong_level_fails():
    traces = {"v(q)": np.array([1.8]), "i(vvpwr)": np.array([-1e-12])}
    args = {"out": "v(q)", "vdd": 1.8, "stored": 0, "sources": (("i(vvpwr)", 1.8),)}
    with pytest.raises(MeasureError, match="not its stored 0"):
        latch_leakage_run(traces, args)
    assert latch_leakage_run(traces, dict(args, stored=1))["power"] == pytest.approx(1.8e-12, rel=1e-9, abs=0)


# -----------------------------------------------------------------------------
# Bisection, on a stand-in for the runner
# -----------------------------------------------------------------------------
class _Point:
    def __init__(self, key, x):
        self.key, self.x = key, x


class _Threshold:
    """Stands in for the runner: a run passes when its time is at least the edge."""
    def __init__(self, edge: float):
        self.edge, self.runs = edge, 0

    def make(self, s, x, step=cs.STEP):
        return _Point(f"{s.name}@{x!r}", x)

    def run(self, points):
        self.runs += len(points)
        return {p.key: {"passed": p.x >= self.edge, "worst": 0.0 if p.x >= self.edge else 1.0, "at": 0.0}
                for p in points}


@pytest.mark.parametrize("kind, edge", [("setup", -63.47e-12), ("hold", 412.3e-12), ("pulse", 158.4e-12)])
def test_bisection_lands_within_its_resolution_above_the_edge(kind, edge):
    stand_in = _Threshold(edge)
    s = cs.Search(kind, "rise", 0.5, 0.5)
    cs.bisect(stand_in, stand_in.make, [s])
    assert 0 <= s.good - edge <= cs.resolution(kind)
    assert s.steps == cs.STEPS and stand_in.runs == 2 + cs.STEPS


def test_a_bracket_that_never_passes_fails_and_writes_nothing():
    stand_in = _Threshold(5e-9)           # beyond every bracket
    s = cs.Search("setup", "fall", 1.5, 0.01)
    with pytest.raises(cs.ConstraintError, match=r"no constraint is written: setup fall .* never passes"):
        cs.bisect(stand_in, stand_in.make, [s])
    assert s.steps == 0


def test_a_bracket_whose_failing_end_passes_fails():
    stand_in = _Threshold(-5e-9)
    s = cs.Search("hold", "rise", 0.01, 0.01)
    with pytest.raises(cs.ConstraintError, match="already passes"):
        cs.bisect(stand_in, stand_in.make, [s])


class _Edges(_Threshold):
    """A stand-in whose edge is given for each search by its name; a search
    named in garbled passes at zero and fails at every other time."""
    def __init__(self, edges: dict, garbled: tuple = (), default: float | None = None):
        super().__init__(0.0)
        self.edges, self.garbled, self.calls, self.default = edges, garbled, 0, default

    def make(self, s, x, step=cs.STEP):
        point = _Point(f"{s.name}@{x!r}@{step!r}", x)
        edge = self.edges[s.name] if self.default is None else self.edges.get(s.name, self.default)
        point.edge, point.garbled, point.step = edge, s.name in self.garbled, step
        return point

    def run(self, points):
        self.runs += len(points)
        self.calls += 1
        figures = {}
        for p in points:
            passed = p.x == 0 if p.garbled else p.x >= p.edge
            figures[p.key] = {"passed": passed, "worst": 0.0 if passed else 1.0, "at": 0.0}
        return figures


def test_a_pulse_whose_zero_width_passes_writes_zero_unbisected():
    s = cs.Search("pulse", "rise", 1.5, 1.5)
    stand_in = _Edges({s.name: -3e-12})
    cs.bisect(stand_in, stand_in.make, [s])
    assert s.good == 0.0 and s.zero and s.steps == 0
    assert stand_in.runs == 2 and stand_in.calls == 1


def test_a_setup_whose_failing_end_passes_still_fails():
    s = cs.Search("setup", "fall", 1.5, 1.5)
    stand_in = _Edges({s.name: -5e-9})
    with pytest.raises(cs.ConstraintError, match=r"setup fall .* end at -1000\.0 ps already passes"):
        cs.bisect(stand_in, stand_in.make, [s])
    assert not s.zero


@pytest.mark.parametrize("garbled", [False, True])
def test_a_pulse_whose_widest_end_fails_fails(garbled):
    s = cs.Search("pulse", "fall", 1.5, 1.5)
    stand_in = _Edges({s.name: 5e-9}, (s.name,) if garbled else ())
    with pytest.raises(cs.ConstraintError, match=r"no constraint is written: pulse fall at slews 1\.5 and 1\.5: "
                                                 r"the bracket's end at \+2000\.0 ps never passes"):
        cs.bisect(stand_in, stand_in.make, [s])
    assert not s.zero


@pytest.mark.parametrize("zero_first", [True, False])
def test_a_zero_pulse_beside_a_bisected_one(zero_first):
    zero, other = cs.Search("pulse", "rise", 1.5, 1.5), cs.Search("pulse", "fall", 1.5, 1.5)
    stand_in = _Edges({zero.name: 0.0, other.name: 17.1e-12})
    cs.bisect(stand_in, stand_in.make, [zero, other] if zero_first else [other, zero])
    assert zero.good == 0.0 and zero.zero and zero.steps == 0
    assert 0 <= other.good - 17.1e-12 <= cs.resolution("pulse") and not other.zero and other.steps == cs.STEPS
    assert stand_in.runs == 4 + cs.STEPS


@pytest.mark.parametrize("edge, ok", [(0.0, True), (1e-15, False)])
def test_a_zero_pulse_width_is_checked_at_zero_alone(edge, ok):
    check = cs.Check("pulse", "rise", 1.5, 1.5, 0.0, 0.0)
    stand_in = _Edges({cs.Search("pulse", "rise", 1.5, 1.5).name: edge})
    made = []
    cs.run_checks(stand_in, lambda s, x, step: made.append((x, step)) or stand_in.make(s, x, step), [check])
    assert made == [(0.0, cs.STEP * cs.CHECK_STEP_SHARE)]
    assert check.short is None and check.at_short == {} and check.ok is ok


def test_a_setup_written_at_zero_still_needs_a_failing_run_short_of_it():
    check = cs.Check("setup", "rise", 0.5, 0.5, 0.0, 0.0)
    stand_in = _Edges({cs.Search("setup", "rise", 0.5, 0.5).name: 0.0})
    cs.run_checks(stand_in, stand_in.make, [check])
    assert check.short == 0.0 and check.at_value["passed"] and check.at_short["passed"] and not check.ok


def test_the_zero_widths_are_recorded_and_reported(monkeypatch):
    from types import SimpleNamespace

    from asqcrit.liberty.command import constraint_lines, constraint_record
    grid = ConstraintGrid((0.01, 0.5, 1.5), (0.01, 0.5, 1.5), (0.01, 0.5, 1.5))
    edges = {cs.Search(k, e, r, c).name: 1e-10 for k in ("setup", "hold") for e in cs.EDGES
             for r in grid.related for c in grid.constrained}
    edges.update({cs.Search("pulse", e, r, r).name: 1.7e-11 for e in cs.EDGES for r in grid.pulse})
    # zero at both levels at the middle slew, where the pulse width is checked
    for e, r in (("rise", 0.5), ("fall", 0.5), ("rise", 1.5)):
        edges[cs.Search("pulse", e, r, r).name] = -1e-12
    # no slew is added, so that the zeros stay at the first grid's slews; the
    # middles between them stand at 17 ps
    stand_in = _Edges(edges, default=1.7e-11)
    stand_in.simulated, stand_in.cache = 0, SimpleNamespace(hits=0)
    monkeypatch.setattr(cs, "point_maker", lambda *args: stand_in.make)
    monkeypatch.setattr(lg, "LEVELS", 0)
    found = lg.characterise_constraints(stand_in, None, None, None, grid, 0.0005)
    assert found.zero == [("rise", 0.5), ("rise", 1.5), ("fall", 0.5)]
    near = pytest.approx(1.7e-11, rel=0.02, abs=0)
    assert found.pulses == {"rise": [near, 0.0, 0.0], "fall": [near, 0.0, near]}
    pulse = found.checks[-1]
    assert (pulse.kind, pulse.value, pulse.short, pulse.ok) == ("pulse", 0.0, None, True)
    assert all(c.ok for c in found.checks)
    record = constraint_record(found)
    assert record["pulse_zero"] == [["rise", 0.5], ["rise", 1.5], ["fall", 0.5]]
    text = "\n".join(constraint_lines(LATCH, record))
    assert ("The pulse width of D = 1 at SLEEP_B slews of 0.5 and 1.5 ns and of D = 0 at a SLEEP_B slew of "
            "0.5 ns is written as zero") in text
    assert "| pulse rise | 0.5, 0.5 | 0.0 | 0.00% | no shorter width | none | yes |" in text


def test_the_zero_sentence_fails_on_a_garbled_list():
    from asqcrit.liberty.command import zero_sentence
    with pytest.raises(ch.CharacteriseError, match="garbled"):
        zero_sentence([["up", 1.5]])


@pytest.mark.parametrize("rise, fall, worst, level", [
    ([1e-10, 3e-10, 2e-10], [2e-10, 1e-10, 2.5e-10], [2e-10, 3e-10, 2.5e-10], ["fall", "rise", "fall"]),
    ([2e-10, 1e-10, 2.5e-10], [1e-10, 3e-10, 2e-10], [2e-10, 3e-10, 2.5e-10], ["rise", "fall", "rise"]),
])
def test_the_written_pulse_width_is_the_greater_level_in_both_orders(rise, fall, worst, level):
    assert cs.worst_pulse({"rise": rise, "fall": fall}) == (worst, level)


def test_pulse_widths_of_one_level_alone_fail():
    with pytest.raises(cs.ConstraintError):
        cs.worst_pulse({"rise": [1e-10]})


@pytest.mark.parametrize("value, short", [(100e-12, 90e-12), (-100e-12, -110e-12)])
def test_ten_percent_short_gives_less_time_whatever_the_sign(value, short):
    assert cs.short_of(value) == pytest.approx(short, rel=1e-9, abs=0)


@pytest.mark.parametrize("at_value, at_short, ok", [(True, False, True), (False, False, False),
                                                    (True, True, False)])
def test_a_check_holds_only_when_the_value_passes_and_short_of_it_fails(at_value, at_short, ok):
    check = cs.Check("hold", "rise", 0.5, 0.5, 1e-10, 9e-11, {"passed": at_value}, {"passed": at_short})
    assert check.ok is ok


# -----------------------------------------------------------------------------
# Run times, against the definitions
# -----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def header():
    return read_header(shipped_liberty("tt_025C_1v80"))


@pytest.mark.parametrize("kind, x", [("setup", 63.5e-12), ("setup", -155e-12), ("hold", -42e-12), ("hold", 163e-12)])
def test_the_data_edge_crosses_x_from_the_enable_s_crossing(header, kind, x):
    values, check, stop, level = cs.constraint_times(header, kind, "rise", 0.5, 1.5, x)
    r_cross = values["te"] + cs.crossing_offset({f"w{k}": values[f"rw{k}"] for k in range(3)}, header.voltages, 0.5)
    d_cross = values["tdat"] + cs.crossing_offset({f"w{k}": values[f"cw{k}"] for k in range(3)}, header.voltages, 0.5)
    # a ramp of 0.5 ns (20% to 80%) crosses its middle 0.4167 ns after it starts
    assert r_cross - values["te"] == pytest.approx(0.41666667e-9, rel=1e-6, abs=0)
    assert (r_cross - d_cross if kind == "setup" else d_cross - r_cross) == pytest.approx(x, rel=1e-6, abs=0)
    later = max(r_cross, d_cross) + cs.SETTLE
    # setup judges Q from SETTLE after the later crossing; hold judges the whole run
    assert (check, stop) == pytest.approx((later if kind == "setup" else 0.0, later + cs.STAND), rel=1e-9, abs=1e-18)
    assert level == (1 if kind == "setup" else 0)
    assert values["tdat"] >= ch.LEAD and values["te"] >= ch.LEAD


def test_the_pulse_is_w_wide_between_its_crossings(header):
    values, check, stop, level = cs.constraint_times(header, "pulse", "fall", 1.5, 1.5, 158e-12)
    edge = {f"w{k}": values[f"rw{k}"] for k in range(3)}
    up = values["tp"] + cs.crossing_offset(edge, header.voltages, 0.5)
    down = values["tq"] + cs.crossing_offset(edge, header.voltages, 0.5)
    assert down - up == pytest.approx(158e-12, rel=1e-6, abs=0)
    assert check == pytest.approx(down + cs.SETTLE, rel=1e-9, abs=0) and level == 0


# -----------------------------------------------------------------------------
# The constraint grid of the shipped Liberty
# -----------------------------------------------------------------------------
def test_constraint_grid_of_the_kit():
    grid = read_constraint_grid(shipped_liberty("tt_025C_1v80"), LATCH, "D", "SLEEP_B")
    assert grid == ConstraintGrid((0.01, 0.5, 1.5), (0.01, 0.5, 1.5), (0.01, 0.5, 1.5))


def _cut(tmp_path, body: str) -> Path:
    path = tmp_path / "cut.lib"
    path.write_text(f'library (cut) {{\n cell ("{LATCH}") {{\n{body}\n }}\n}}\n')
    return path


_SETUP = '''pin ("D") { timing () { related_pin : "SLEEP_B"; timing_type : "setup_falling";
  rise_constraint ("t") { index_1 ("0.01, 0.5, 1.5"); index_2 ("%s"); values ("1, 2, 3", "1, 2, 3", "1, 2, 3"); } } }'''
_PULSE = '''pin ("SLEEP_B") { timing () { related_pin : "SLEEP_B"; timing_type : "min_pulse_width";
  rise_constraint ("p") { index_1 ("0.01, 0.5, 1.5"); values ("1, 2, 3"); } } }'''


@pytest.mark.parametrize("body, message", [
    (_SETUP % "0.01, 0.5, 1.5", "no single pin SLEEP_B"),
    (_SETUP % "0.01, 0.5, 1.5" + 'pin ("SLEEP_B") { direction : "input"; }', "min_pulse_width index_1 is missing"),
    ('pin ("D") { direction : "input"; }' + _PULSE, "setup and hold index_1 is missing"),
    (_SETUP % "0.01, x, 1.5" + _PULSE, "not a number"),
    (_SETUP % "0.5, 0.01, 1.5" + _PULSE, "does not rise"),
])
def test_a_missing_or_garbled_constraint_grid_fails(tmp_path, body, message):
    with pytest.raises(HeaderError, match=message):
        read_constraint_grid(_cut(tmp_path, body), LATCH, "D", "SLEEP_B")


# -----------------------------------------------------------------------------
# The written groups
# -----------------------------------------------------------------------------
def _latch_result() -> ch.CellResult:
    cell = lib_cell("inputisolatch_1")
    grid = ConstraintGrid((0.01, 0.5, 1.5), (0.01, 0.5, 1.5), (0.01, 0.5, 1.5))
    found = cs.LatchConstraints(grid, 0.0005)
    for n, (kind, edge) in enumerate((k, e) for k in ("setup", "hold") for e in cs.EDGES):
        # every entry differs: kind and edge in the hundreds, row in tens, column in ones (ps)
        found.tables[(kind, edge)] = [[(100 * (n + 1) + 10 * r + c) * 1e-12 for c in range(3)] for r in range(3)]
    found.pulses = {"rise": [150e-12, 90e-12, 80e-12], "fall": [100e-12, 120e-12, 70e-12]}
    data = ch.Arc(cell, "D", [{"SLEEP_B": 1}], (0.01, 0.1), (0.001, 0.16))
    enable = ch.Arc(cell, "SLEEP_B", [{}], (0.01, 0.1), (0.001, 0.16), kind="rising_edge")
    for arc in (data, enable):
        for s in arc.slews:
            for c in arc.loads:
                window = lambda i, o: {"input": i, "output": o, "delay": 1e-10, "transition": 2e-11,
                                       "energy": 1e-14, "charge": 2e-15}
                arc.runs[(0, s, c)] = {"first": window("rise", "rise"),
                                       "second": window("rise" if arc is enable else "fall", "fall")}
    leakage = [(s, (10 + k) * 1e-12) for k, s in enumerate(cell.leakage_states())]
    return ch.CellResult(cell, [data, enable], {"D": (1e-15, 1e-15), "SLEEP_B": (1.2e-15, 1.2e-15)},
                         leakage, 0.16, "kit", found)


def _groups(text):
    (cell,) = parse_liberty(text).get_groups("cell")
    pins = {str(p.args[0]).strip('"'): p for p in cell.get_groups("pin")}
    return cell, pins


def test_the_latch_s_groups_are_written_in_the_library_s_units():
    header = read_header(shipped_liberty("tt_025C_1v80"))
    text = library_text([_latch_result()], header, CORNERS["tt_025C_1v80"], "test", areas={LATCH: 13.76})
    cell, pins = _groups(text)
    (latch,) = cell.get_groups("latch")
    assert str(latch["data_in"]).strip('"') == "D" and str(latch["enable"]).strip('"') == "SLEEP_B"
    assert str(pins["SLEEP_B"]["clock"]) == "true"
    types = {str(t["timing_type"]).strip('"'): t for t in pins["D"].get_groups("timing")}
    assert set(types) == {"setup_falling", "hold_falling"}
    hold_fall = types["hold_falling"].get_groups("fall_constraint")[0].get_array("values")
    assert hold_fall[2][1] == pytest.approx(0.421, rel=1e-6, abs=0)        # 421 ps in ns: hold fall, row 2, column 1
    (pulse,) = pins["SLEEP_B"].get_groups("timing")
    assert str(pulse["timing_type"]).strip('"') == "min_pulse_width"
    assert str(pulse["related_output_pin"]).strip('"') == "Q"
    # the greater of the two data levels at each slew
    assert list(pulse.get_groups("rise_constraint")[0].get_array("values")[0]) == pytest.approx([0.15, 0.12, 0.08], rel=1e-6, abs=0)
    arcs = {str(t["related_pin"]).strip('"'): str(t["timing_type"]).strip('"') for t in pins["Q"].get_groups("timing")}
    assert arcs == {"D": "combinational", "SLEEP_B": "rising_edge"}
    whens = {str(g["when"]).strip('"') for g in cell.get_groups("leakage_power")}
    assert "D&!SLEEP_B&!Q" in whens and "!D&!SLEEP_B&Q" in whens and len(whens) == 6


def test_a_table_left_out_is_not_written_and_needs_its_row(tmp_path):
    header = read_header(shipped_liberty("tt_025C_1v80"))
    left = {(LATCH, constraint_key("D", "hold", "rise")), (LATCH, constraint_key("SLEEP_B", "pulse", "rise"))}
    text = library_text([_latch_result()], header, CORNERS["tt_025C_1v80"], "test", left, areas={})
    _, pins = _groups(text)
    types = {str(t["timing_type"]).strip('"'): t for t in pins["D"].get_groups("timing")}
    assert not types["hold_falling"].get_groups("rise_constraint")
    assert types["hold_falling"].get_groups("fall_constraint")
    assert not pins["SLEEP_B"].get_groups("timing")
    pending = tmp_path / "pending"
    pending.write_text("asqcrit:liberty:arc:inputisolatch_1/D.hold_rise/tt_025C_1v80   10%-short run passed\n")
    faults = pending_mismatch(pending, "tt_025C_1v80", left)
    assert len(faults) == 1 and "SLEEP_B.pulse_rise" in faults[0]


# -----------------------------------------------------------------------------
# The 10%-short check at one point, in ngspice
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_ten_percent_short_check_at_one_point(runner, header, kind):
    """The search at the grid's middle point, then the check's second simulation:
    at the value found Q holds its level, 10% short of it it does not."""
    cell = lib_cell("inputisolatch_1")
    setup = kit_setup("tt_025C_1v80", [cell.name])
    make = cs.point_maker(setup, header, cell, 0.0005)
    s = cs.Search(kind, "rise", 0.5, 0.5)
    cs.bisect(runner, make, [s])
    check = cs.Check(kind, "rise", 0.5, 0.5, s.good, 0.0)
    cs.run_checks(runner, make, [check])
    assert check.at_value["passed"] and not check.at_short["passed"], (s.good, check.at_value, check.at_short)
    assert check.ok
