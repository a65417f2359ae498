# =============================================================================
# test_table.py : lookup, refinement, playback bounds and table files
# =============================================================================
import copy
import json
import math
import sys

import pytest

from asqcrit import report, study, table as t, tables as tb
from asqcrit import strike as s
from asqcrit.cli import main
from asqcrit.search import Bisection

from conftest import inverter_case

FF, PS, FC = 1e-15, 1e-12, 1e-15
CORNER = "tt_025C_1v80"
INV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"


# -----------------------------------------------------------------------------
# A table whose corners all differ
# -----------------------------------------------------------------------------
# Width is linear in log u and log load, and log Q in log load, which PCHIP
# reproduces, so every answer has a hand value.
def hand_width(u, load):
    return (40 + 6 * math.log(u) + 9 * math.log(load / FF)) * PS


def hand_charge(load):
    return 5 * (load / FF) ** 0.4 * FC


def hand_extremes(loads):
    """The struck node's (peak, trough) at each critical charge: an n-hit that swings
    by the charge over the load from 1.8 V, past -0.7 V at 1 and 3 fF and not at 10 fF."""
    return [(1.8, 1.8 - hand_charge(l) / l) for l in loads]


def hand_table(loads=(1 * FF, 3 * FF, 10 * FF)):
    charge = t.ChargeTable(list(loads), [hand_charge(l) for l in loads], 1.5, None, hand_extremes(loads), 1.8)
    columns = []
    for k, load in enumerate(loads):
        below = charge.let_crit(loads[k - 1]) if k else None
        us = t.column_nodes(charge.let_crit(load), below)
        columns.append(t.Column(load, charge.let_crit(load), us, [hand_width(u, load) for u in us]))
    return t.WidthTable(charge, columns)


def test_corners_of_the_hand_table_all_differ():
    table = hand_table()
    corners = [table.width_at(u, l) for u in (0.005, 1.0) for l in (1 * FF, 10 * FF)]
    assert len(set(round(c / PS, 6) for c in corners)) == 4


@pytest.mark.parametrize("u, load", [
    (0.37, 2.2 * FF),     # off the grid in both axes
    (0.37, 7.0 * FF),     # last load interval
])
def test_width_off_the_grid(u, load):
    assert hand_table().width_at(u, load) == pytest.approx(hand_width(u, load), rel=1e-9, abs=0)


def test_width_in_last_overdrive_interval():
    table = hand_table()
    column = table.columns[0]
    u = math.sqrt(column.u[-2] * column.u[-1])
    assert table.width_at(u, 1 * FF) == pytest.approx(hand_width(u, 1 * FF), rel=1e-9, abs=0)


def test_width_at_one_point_by_hand():
    # 40 + 6 ln 0.5 + 9 ln 2 = 40 - 4.1589 + 6.2383 = 42.0794 ps
    assert hand_table().width_at(0.5, 2 * FF) / PS == pytest.approx(42.0794, abs=1e-3)


def test_charge_off_the_grid_and_in_last_interval():
    charge = hand_table().charge
    for load in (2.2 * FF, 7.0 * FF):
        assert charge.charge(load) == pytest.approx(hand_charge(load), rel=1e-12, abs=0)


def test_lookup_near_the_top_uses_the_extension_node():
    table = hand_table()
    load = 7.0 * FF
    u = t.LET_TOP / table.charge.let_crit(load) - 1
    answer = table.lookup(t.LET_TOP, load)
    assert answer.upset and answer.u == pytest.approx(u)
    assert answer.width == pytest.approx(hand_width(u, load), rel=1e-9, abs=0)


# -----------------------------------------------------------------------------
# Critical edge and range
# -----------------------------------------------------------------------------
def test_just_below_the_critical_let_is_no_upset():
    table = hand_table()
    critical = table.charge.let_crit(2 * FF)
    assert table.lookup(critical * (1 - 1e-6), 2 * FF).text() == "no upset"


def test_just_above_the_critical_let_answers_at_the_edge():
    table = hand_table()
    critical = table.charge.let_crit(2 * FF)
    answer = table.lookup(critical * 1.001, 2 * FF)
    assert answer.upset and answer.edge
    assert answer.width == pytest.approx(hand_width(t.EDGE_U, 2 * FF) * math.sqrt(0.001 / t.EDGE_U), rel=1e-6, abs=0)
    beyond = table.lookup(critical * 1.006, 2 * FF)
    assert not beyond.edge and beyond.u == pytest.approx(0.006, rel=1e-6)


def test_below_the_first_node_by_hand():
    # 40 + 6 ln 0.005 + 9 ln 2 = 40 - 31.7900 + 6.2383 = 14.4483 ps at the first
    # node, and 14.4483 x sqrt(0.002 / 0.005) = 9.1379 ps at u = 0.002
    table = hand_table()
    column = table.columns[1]
    assert column.load == 3 * FF and column.width[0] != column.width[1]
    answer = table.lookup(table.charge.let_crit(2 * FF) * 1.002, 2 * FF)
    assert answer.edge and answer.u == pytest.approx(0.002, rel=1e-6)
    assert answer.width / PS == pytest.approx(9.1379, abs=2e-4)
    # the first node itself is no longer an edge answer
    assert not table.lookup(table.charge.let_crit(2 * FF) * 1.0051, 2 * FF).edge


@pytest.mark.parametrize("let, load", [(100.01, 2 * FF), (20, 0.9 * FF), (20, 10.1 * FF), (-1, 2 * FF)])
def test_outside_the_table_raises(let, load):
    with pytest.raises(t.TableError):
        hand_table().lookup(let, load)


# -----------------------------------------------------------------------------
# Playback bounds
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("direct, table, passes", [
    (100 * PS, 104.9 * PS, True), (100 * PS, 105.1 * PS, False),     # 5%
    (20 * PS, 21.9 * PS, True), (20 * PS, 22.1 * PS, False),         # 2 ps
])
def test_width_bound(direct, table, passes):
    ratio, _, _ = tb.width_ratio(t.Answer(True, table, 1.0), direct)
    assert (ratio <= 1.0) is passes


@pytest.mark.parametrize("direct, table, passes", [
    (10 * FC, 10.49 * FC, True), (10 * FC, 10.51 * FC, False),       # 5%
    (2 * FC, 2.19 * FC, True), (2 * FC, 2.21 * FC, False),           # 0.2 fC
])
def test_charge_bound(direct, table, passes):
    assert (tb._miss(table, direct, t.charge_bound) <= 1.0) is passes


def test_upset_against_no_upset_fails():
    assert tb.width_ratio(t.Answer(True, 30 * PS, 0.01), "no upset")[0] > 1
    assert tb.width_ratio(t.Answer(False), 30 * PS)[0] > 1
    assert tb.width_ratio(t.Answer(False), "no upset")[0] == 0
    assert tb.width_ratio(t.Answer(True, 30 * PS, 0.01), "unrecovered")[0] == math.inf


@pytest.mark.parametrize("order", [(0.4, 0.9), (0.9, 0.4)])
def test_worst_pick_in_either_order(order):
    errors = [("a", 1.0, 2e-15, r, 1.0, 1.0) for r in order]
    assert tb.worst(errors)[3] == 0.9


# -----------------------------------------------------------------------------
# Refinement and playback with a stand-in for ngspice
# -----------------------------------------------------------------------------
class FunctionRunner:
    """Answers strike points from closed forms of critical charge and width."""

    def __init__(self, width):
        self.width = width
        self.charge_scale = 1.0
        self.quarter_scale = 1.0     # critical charge at a quarter of the step, over that at the step
        self.fails_from = math.inf
        self.points = 0
        self.quarter_points = 0

    def run(self, points, tolerate=False):
        figures = {}
        for point in points:
            values = dict(point.values)
            charge, load = values["strike"], values["load"]
            if charge >= self.fails_from:
                assert tolerate
                figures[point.key] = {"error": "Timestep too small"}
                continue
            critical = hand_charge(load) * self.charge_scale
            if point.analysis.startswith(f"tran {s.quarter_step(s.model('dexp')).step:.9g} "):
                critical *= self.quarter_scale
                self.quarter_points += 1
            upset = charge >= critical
            width = self.width(charge / critical - 1, load) if upset else None
            only = len(point.early) == 1
            # the struck node swings by the charge over the load, from 1.8 V
            figures[point.key] = {"upset": upset, "returned": upset and not only,
                                  "width": None if only else width, "bias": 1.8,
                                  "struck_peak": 1.8, "struck_trough": 1.8 - charge / load}
            self.points += 1
        return figures


@pytest.fixture(scope="module")
def inverter():
    _, circuits, case = inverter_case(CORNER)
    return circuits, case


def smooth(u, load):
    """Rises as the square root of u near the edge, as measured widths do."""
    return (60 + 12 * math.log(1 + 20 * u) + 5 * math.log(load / FF)) * math.sqrt(u / (u + 0.1)) * PS


def stepped(u, load):
    return smooth(u, load) * (1.4 if u > 0.3 else 1.0)


def test_smooth_table_is_written_and_plays_back(inverter):
    circuits, case = inverter
    job = tb.Job(case, "dexp", 1.5)
    tb.build(FunctionRunner(smooth), circuits, [job], 20261222)
    assert job.has_width and not job.pending_rows()
    assert len(job.width_errors) == 10 and len(job.charge_errors) == 4
    assert {e[0] for e in job.width_errors} >= {"off the grid", "last overdrive interval", "last load interval",
                                                "u = 0.007", "u = 0.03", "last interval of the highest load",
                                                "u = 0.002"}
    assert tb.worst(job.width_errors)[3] < 1.0
    assert tb.worst(job.charge_errors)[2] < 1.0


def test_refinement_stops_at_the_fifth_level(inverter, tmp_path):
    circuits, case = inverter
    job = tb.Job(case, "dexp", 1.5)
    tb.build(FunctionRunner(stepped), circuits, [job], 20261222)
    assert not job.has_width
    assert "after 5 levels" in job.width_fail
    ((key, _),) = job.pending_rows()
    assert key == f"asqcrit:width_table:{case.name}.dexp.{CORNER}"
    assert job.width_errors == []

    # the failed width table is left out of the file; the charge table stays
    case.results = {"dexp": study.ModelResult(None, tables=job)}
    report.write_tables([case], tmp_path)
    data = json.loads((tmp_path / CORNER / f"{case.name}.json").read_text())
    assert "width" not in data["models"]["dexp"] and "charge" in data["models"]["dexp"]


def drift_before_playback(monkeypatch, change):
    """Playback against a runner changed after the table was built."""
    real = tb.playback

    def drifted(runner, *args):
        change(runner)
        return real(runner, *args)
    monkeypatch.setattr(tb, "playback", drifted)


def kinked_charge(load):
    """Critical charge whose slope against load triples above 3 fF."""
    return (5 + 0.2 * load / FF + 0.4 * max(0.0, load / FF - 3)) * FC


def judged_again(job):
    """Inserts that one more judgement of every passed midpoint would make."""
    again = copy.deepcopy(job)
    again.u_checks, again.passed_u = again.passed_u, []
    again.load_checks, again.passed_load = again.passed_load, []
    again.inserted = False
    tb.evaluate(again)
    return again.inserted, again.width_fail, again.charge_fail


@pytest.mark.parametrize("judge_again", [True, False])
def test_every_passed_midpoint_holds_on_the_final_table(inverter, monkeypatch, judge_again):
    circuits, case = inverter
    monkeypatch.setattr(sys.modules[__name__], "hand_charge", kinked_charge)
    if not judge_again:
        monkeypatch.setattr(tb, "reopen", lambda job: None)
    job = tb.Job(case, "dexp", 1.5)
    tb.build(FunctionRunner(smooth), circuits, [job], 20261222)
    assert job.has_width
    inserted, width_fail, charge_fail = judged_again(job)
    # without the second judgement a passed midpoint misses on the final table
    assert bool(inserted or width_fail or charge_fail) == (not judge_again)


def test_width_table_that_misses_playback_is_left_out(inverter, monkeypatch, tmp_path):
    circuits, case = inverter
    job = tb.Job(case, "dexp", 1.5)
    drift_before_playback(monkeypatch, lambda r: setattr(r, "width", lambda u, load: smooth(u, load) * 1.2))
    tb.build(FunctionRunner(smooth), circuits, [job], 20261222)
    assert tb.worst(job.width_errors)[3] > 1.0
    assert not job.has_width and job.charge_fail is None
    assert job.width_fail.startswith("width misses playback by")
    ((key, _),) = job.pending_rows()
    assert key == f"asqcrit:width_table:{case.name}.dexp.{CORNER}"
    case.results = {"dexp": study.ModelResult(None, tables=job)}
    report.write_tables([case], tmp_path)
    data = json.loads((tmp_path / CORNER / f"{case.name}.json").read_text())
    assert "width" not in data["models"]["dexp"] and "charge" in data["models"]["dexp"]


def test_charge_table_that_misses_playback_is_left_out(inverter, monkeypatch):
    circuits, case = inverter
    job = tb.Job(case, "dexp", 1.5)
    drift_before_playback(monkeypatch, lambda r: setattr(r, "charge_scale", 1.1))
    tb.build(FunctionRunner(smooth), circuits, [job], 20261222)
    assert tb.worst(job.charge_errors)[2] > 1.0
    assert job.charge_fail.startswith("critical charge misses playback by") and not job.has_width
    ((key, _),) = job.pending_rows()
    assert key == f"asqcrit:charge_table:{case.name}.dexp.{CORNER}"


def test_case_above_let_100_at_every_load_has_charge_table_only(inverter, monkeypatch, tmp_path, capsys):
    circuits, case = inverter
    # critical LET about 150 at 1 fF and higher above it
    monkeypatch.setattr(sys.modules[__name__], "hand_charge", lambda load: 2.4e-12 * (1 + load / (10 * FF)))
    job = tb.Job(case, "dexp", 1.5)
    tb.build(FunctionRunner(smooth), circuits, [job], 20261222)
    assert job.beyond and not job.has_width and not job.pending_rows()
    assert job.width_errors == [] and len(job.charge_errors) == 4
    case.results = {"dexp": study.ModelResult(None, tables=job)}
    report.write_tables([case], tmp_path)
    path = tmp_path / CORNER / f"{case.name}.json"
    assert "width" not in json.loads(path.read_text())["models"]["dexp"]
    assert main(["lookup", str(path), "--let", "90", "--load", "2"]) == 0
    assert capsys.readouterr().out == f"dexp at {CORNER}: no upset\n"
    assert main(["lookup", str(path), "--let", "150", "--load", "2"]) == 1


def test_table_closed_by_its_second_column_is_played_back_below_let_100(inverter, monkeypatch):
    circuits, case = inverter
    # LET 77.3 at 1 fF and 109.3 at 2 fF: only the 1 fF column lies below LET 100,
    # and the 2 fF column closes the table; u = 0.007 reaches LET 100 at
    # (100 / 1.007 / 77.29)^2 = 1.651 fF
    monkeypatch.setattr(sys.modules[__name__], "hand_charge", lambda load: 1.2e-12 * (load / FF) ** 0.5)
    job = tb.Job(case, "dexp", 1.5)
    tb.build(FunctionRunner(smooth), circuits, [job], 20261222)
    columns = job.width_table().columns
    assert [c.load for c in columns] == [1 * FF, 2 * FF]
    u_ext = 100 / columns[0].let_crit - 1
    assert columns[1].u == [0.005, 0.01, 0.02, 0.05, 0.1, 0.2, pytest.approx(u_ext)]
    assert job.has_width and not job.pending_rows() and len(job.width_errors) >= 7
    upsets = [e for e in job.width_errors if e[0] != "above the last load that upsets"]
    assert all(e[1] <= 100 * (1 + 1e-9) and e[2] <= 1.652 * FF for e in upsets)
    (point,) = [e for e in job.width_errors if e[0] == "u = 0.007 where LET 100 stops upsetting"]
    assert 1 * FF <= point[2] <= 1.652 * FF and point[3] < 1.0


def test_failed_search_leaves_the_case_out_with_its_reason(inverter):
    circuits, case = inverter
    job = tb.Job(case, "dexp", 1.5)
    runner = FunctionRunner(smooth)
    runner.fails_from = 9 * FC      # the doubling from 5 fC reaches 10 fC above 1 fF
    tb.build(runner, circuits, [job], 20261222)
    assert job.charge_fail.startswith("ngspice failed at 10 fC") and not job.has_width
    ((key, why),) = job.pending_rows()
    assert key == f"asqcrit:charge_table:{case.name}.dexp.{CORNER}" and "Timestep too small" in why


def test_failed_width_node_leaves_the_width_table_out(inverter):
    circuits, case = inverter
    job = tb.Job(case, "dexp", 1.5)
    runner = FunctionRunner(smooth)
    runner.fails_from = 400 * FC    # above every critical charge, inside the width columns
    tb.build(runner, circuits, [job], 20261222)
    assert job.charge_fail is None and not job.has_width
    assert job.width_fail.startswith("ngspice failed at")


def test_failed_playback_point_fails_the_table(inverter, monkeypatch):
    circuits, case = inverter
    job = tb.Job(case, "dexp", 1.5)
    drift_before_playback(monkeypatch, lambda r: setattr(r, "fails_from", 0.0))
    tb.build(FunctionRunner(smooth), circuits, [job], 20261222)
    assert tb.worst(job.charge_errors)[2] == math.inf and tb.worst(job.width_errors)[3] == math.inf
    assert "gave no charge" in job.charge_fail and not job.has_width


def test_histograms_plot_finite_errors_and_count_the_rest(inverter, monkeypatch, tmp_path):
    circuits, case = inverter
    job = tb.Job(case, "dexp", 1.5)
    job.charge_errors = [("random", 2 * FF, 0.3, 1.0, 1.0), ("random", 3 * FF, math.inf, 1.0, None)]
    job.width_errors = [("random", 5.0, 2 * FF, 0.2, 1.0, 1.0)]
    case.results = {"dexp": study.ModelResult(None, tables=job)}
    titles = []
    monkeypatch.setattr("asqcrit.plots.histogram", lambda values, path, title, *rest: titles.append((title, values)))
    report.write_histograms([case], tmp_path)
    assert ("Critical-charge playback error (1 points gave no value)", [0.3]) in titles


# -----------------------------------------------------------------------------
# Table files
# -----------------------------------------------------------------------------
def write_hand_file(path):
    table = hand_table()
    path.write_text(t.to_json({"cell": INV, "corner": CORNER}, {"dexp": (table.charge, table, [])}))
    return table


def test_file_round_trip_and_command(tmp_path, capsys):
    table = write_hand_file(tmp_path / "case.json")
    _, tables = t.load_json(tmp_path / "case.json")
    charge, width = tables["dexp"]
    assert width.lookup(30, 2.2 * FF).width == pytest.approx(table.lookup(30, 2.2 * FF).width, rel=1e-12, abs=0)
    assert main(["lookup", str(tmp_path / "case.json"), "--let", "30", "--load", "2.2"]) == 0
    assert capsys.readouterr().out.endswith(" ps at u = " + f"{table.lookup(30, 2.2 * FF).u:.4g}\n")
    assert main(["lookup", str(tmp_path / "case.json"), "--let", "0.1", "--load", "2.2"]) == 0
    assert capsys.readouterr().out == f"dexp at {CORNER}: no upset\n"


def test_the_answer_names_its_model_and_corner_and_the_help_its_default(tmp_path, capsys):
    table = write_hand_file(tmp_path / "case.json")
    assert main(["lookup", str(tmp_path / "case.json"), "--let", "30", "--load", "2.2"]) == 0
    assert capsys.readouterr().out == f"dexp at {CORNER}: {table.lookup(30, 2.2 * FF).text()}\n"
    with pytest.raises(SystemExit):
        main(["lookup", "--help"])
    assert "default: dexp, the double exponential" in " ".join(capsys.readouterr().out.split())
    data = json.loads((tmp_path / "case.json").read_text())
    del data["corner"]
    (tmp_path / "case.json").write_text(json.dumps(data))
    assert main(["lookup", str(tmp_path / "case.json"), "--let", "30", "--load", "2.2"]) == 1
    assert "names no corner" in capsys.readouterr().err


def test_file_holds_the_overdrive_mark_of_each_critical_charge(tmp_path):
    write_hand_file(tmp_path / "case.json")
    data = json.loads((tmp_path / "case.json").read_text())["models"]["dexp"]["charge"]
    assert data["past_forward_bias"] == [True, True, False]
    assert data["struck_trough_V"][2] == pytest.approx(1.8 - hand_charge(10 * FF) / (10 * FF))
    charge, _ = t.load_json(tmp_path / "case.json")[1]["dexp"]
    assert charge.marks == [True, True, False]


@pytest.mark.parametrize("damage", ["missing", "not json", "format", "falling axis", "negative width",
                                    "no widths", "no peaks", "marks disagree", "peak not a number",
                                    "peaks without vdd"])
def test_garbled_or_missing_file_fails(tmp_path, damage, capsys):
    path = tmp_path / "case.json"
    write_hand_file(path)
    data = json.loads(path.read_text())
    column = data["models"]["dexp"]["width"][0]
    if damage == "missing":
        path.unlink()
    elif damage == "not json":
        path.write_text(path.read_text()[:-40])
    else:
        if damage == "format":
            data["format"] = "other"
        elif damage == "falling axis":
            column["u"][1], column["u"][2] = column["u"][2], column["u"][1]
        elif damage == "negative width":
            column["width_ps"][3] = -1.0
        elif damage == "no widths":
            del column["width_ps"]
        elif damage == "no peaks":
            del data["models"]["dexp"]["charge"]["struck_peak_V"]
        elif damage == "marks disagree":
            data["models"]["dexp"]["charge"]["past_forward_bias"][2] = True
        elif damage == "peak not a number":
            data["models"]["dexp"]["charge"]["struck_trough_V"][0] = "low"
        elif damage == "peaks without vdd":
            del data["models"]["dexp"]["charge"]["vdd_V"]
        path.write_text(json.dumps(data))
    with pytest.raises(t.TableError, match="missing|garbled|format|rise|positive|disagree"):
        t.load_json(path)
    assert main(["lookup", str(path), "--let", "30", "--load", "2"]) == 1
    assert "asqcrit:" in capsys.readouterr().err


# -----------------------------------------------------------------------------
# Critical charge as log Q
# -----------------------------------------------------------------------------
def steep_charge(load):
    """Critical charge that rises with the load's own charge, steeply on a log-load axis."""
    return (2 + 0.8 * load / FF) * FC


def test_log_q_holds_a_steep_last_interval_where_pchip_of_q_misses():
    from scipy.interpolate import PchipInterpolator

    loads = [l * FF for l in (1, 2, 5, 10, 20, 50)]
    table = t.ChargeTable(loads, [steep_charge(l) for l in loads], 1.5)
    plain = PchipInterpolator([math.log(l) for l in loads], [steep_charge(l) for l in loads])
    load = 36 * FF
    log_q = abs(table.charge(load) / steep_charge(load) - 1)
    q = abs(float(plain(math.log(load))) / steep_charge(load) - 1)
    assert log_q < 0.003 and q > 5 * log_q


def test_charge_outside_its_loads_names_them_in_femtofarads():
    with pytest.raises(t.TableError, match=r"load 0\.5 fF lies outside the charge table's loads 1 to 10 fF"):
        hand_table().charge.charge(0.5 * FF)


# -----------------------------------------------------------------------------
# Charge-only nodes
# -----------------------------------------------------------------------------
def edge_width(u, load):
    """Linear in log load, so a width read at the direct overdrive interpolates exactly."""
    return (200 + 50 * math.log(load / FF)) * math.sqrt(u / (u + 0.1)) * PS


def one_load_check(case, mid_charge_error, mid_width_scale):
    """A job with columns at 1 and 4 fF and one load check at 2 fF, all run."""
    job = tb.Job(case, "dexp", 1.5)
    for load in (1 * FF, 4 * FF):
        job.charges[load] = hand_charge(load)
        let, nodes = job.column_items(load, hand_charge(load), None)
        for u, item in nodes.items():
            item.result = edge_width(u, load)
        job.columns[load] = (let, nodes)
    check = tb.LoadCheck(1 * FF, 4 * FF, 1)
    bisection = Bisection()
    bisection.high, bisection.trial = job.charge_table().charge(2 * FF) * (1 + mid_charge_error), None
    bisection.extremes[bisection.high] = (1.8, -0.2)
    check.search = study.Search(case, "dexp", 2 * FF, bisection)
    check.column = job.column_items(2 * FF, bisection.critical, None)
    for u, item in check.column[1].items():
        item.result = edge_width(u, 2 * FF) * mid_width_scale
    job.load_checks = [check]
    return job


def test_miss_through_the_charge_alone_inserts_a_charge_node(inverter):
    _, case = inverter
    # 0.1% of charge moves the first node from u = 0.005 to about 0.006, a 9% width miss
    job = one_load_check(case, 0.001, 1.0)
    tb.evaluate(job)
    assert 2 * FF in job.charges and 2 * FF not in job.columns
    assert job.charge_nodes == [2 * FF]
    assert [(c.low, c.high, c.level) for c in job.load_checks] == [(1 * FF, 2 * FF, 2), (2 * FF, 4 * FF, 2)]


def test_miss_at_the_direct_overdrive_inserts_a_column(inverter):
    _, case = inverter
    job = one_load_check(case, 0.001, 1.2)
    tb.evaluate(job)
    assert 2 * FF in job.charges and 2 * FF in job.columns and job.charge_nodes == []


def test_midpoint_that_holds_inserts_nothing(inverter):
    _, case = inverter
    job = one_load_check(case, 0.0, 1.0)
    tb.evaluate(job)
    assert 2 * FF not in job.charges and job.load_checks == [] and len(job.passed_load) == 1


# -----------------------------------------------------------------------------
# No upset below LET 200
# -----------------------------------------------------------------------------
def test_case_with_no_upset_at_any_load_answers_no_upset_from_its_file(inverter, monkeypatch, tmp_path, capsys):
    circuits, case = inverter
    monkeypatch.setattr(sys.modules[__name__], "hand_charge", lambda load: 4e-12)
    job = tb.Job(case, "dexp", 1.5)
    tb.build(FunctionRunner(smooth), circuits, [job], 20261222)
    assert job.quiet and not job.has_charge and not job.pending_rows()
    assert job.width_errors == [] and job.charge_errors == []
    case.results = {"dexp": study.ModelResult(None, tables=job)}
    report.write_tables([case], tmp_path)
    path = tmp_path / CORNER / f"{case.name}.json"
    assert "no_upset" in json.loads(path.read_text())["models"]["dexp"]
    for let, load in (("100", "1"), ("0.5", "50")):
        assert main(["lookup", str(path), "--let", let, "--load", load]) == 0
        assert capsys.readouterr().out == f"dexp at {CORNER}: no upset\n"
    assert main(["lookup", str(path), "--let", "10", "--load", "60"]) == 1
    assert "60 fF lies outside the loads 1 to 50 fF" in capsys.readouterr().err


def test_case_that_upsets_at_1_ff_only_ends_where_let_100_stops_upsetting(inverter, monkeypatch, tmp_path, capsys):
    circuits, case = inverter
    # 1 pC x (load / 1 fF)^2: LET 64.4 at 1 fF, 4 pC past the ceiling at 2 fF, and
    # LET 100 (1.5525 pC) at sqrt(1.5525) fF = 1.2460 fF
    monkeypatch.setattr(sys.modules[__name__], "hand_charge", lambda load: 1e-12 * (load / FF) ** 2)
    job = tb.Job(case, "dexp", 1.5)
    tb.build(FunctionRunner(smooth), circuits, [job], 20261222)
    assert job.has_width and not job.pending_rows()
    # both ends of the load search hold a charge, and the upper one closes the table
    assert 1.2460 * FF < job.quiet_above <= 1.2460 * 1.01 * FF
    assert max(job.charges) == job.quiet_above
    assert job.charges[job.quiet_above] == pytest.approx(1e-12 * (job.quiet_above / FF) ** 2, rel=2e-4, abs=0)
    assert max(c.load for c in job.width_table().columns) == job.quiet_above
    assert any(e[0] == "above the last load that upsets" and e[3] == 0 for e in job.width_errors)
    case.results = {"dexp": study.ModelResult(None, tables=job)}
    report.write_tables([case], tmp_path)
    path = tmp_path / CORNER / f"{case.name}.json"
    assert main(["lookup", str(path), "--let", "99", "--load", "1.1"]) == 0
    # the charge at 1.1 fF is interpolated between searched charges, each 0.01% high at most
    answer = capsys.readouterr().out
    assert float(answer.split(" at u = ")[1]) == pytest.approx(99 * 0.015525 / 1.21 - 1, abs=3e-4)
    for load in ("1.3", "50"):
        assert main(["lookup", str(path), "--let", "99", "--load", load]) == 0
        assert capsys.readouterr().out == f"dexp at {CORNER}: no upset\n"


def test_no_upset_below_an_upset_fails_the_case(inverter, monkeypatch):
    circuits, case = inverter
    monkeypatch.setattr(sys.modules[__name__], "hand_charge", lambda load: 4e-12 if load < 1.5 * FF else 1e-13)
    job = tb.Job(case, "dexp", 1.5)
    tb.build(FunctionRunner(smooth), circuits, [job], 20261222)
    assert job.charge_fail == "no upset below LET 200 at 1 fF, below the upset at 50 fF"


@pytest.mark.parametrize("ratio, done", [(1.0099, True), (1.0101, False)])
def test_load_search_for_let_100_stops_at_one_percent(inverter, ratio, done):
    _, case = inverter
    top = tb.TopSearch(tb.Job(case, "dexp", 1.5), 10 * FF, 10 * FF * ratio)
    assert (top.trial is None) is done


def test_a_folder_given_as_the_table_file_is_named_a_folder(tmp_path, capsys):
    assert main(["lookup", str(tmp_path), "--let", "30", "--load", "2"]) == 1
    assert capsys.readouterr().err.strip().endswith(f"table file {tmp_path} is a folder")


def test_a_file_with_both_a_charge_table_and_no_upset_is_garbled(tmp_path):
    path = tmp_path / "case.json"
    write_hand_file(path)
    data = json.loads(path.read_text())
    data["models"]["dexp"]["no_upset"] = {"depth_um": 1.5, "load_fF": [1, 50]}
    path.write_text(json.dumps(data))
    with pytest.raises(t.TableError, match="both"):
        t.load_json(path)


def _closed_table():
    """Critical LET 60, 90 and 99.8 at 1, 2 and 3 fF: the 3 fF load has u_max =
    0.002, below the first node, and closes the table with the grid from 0.005
    up to its extension node, u = 100 / 90 - 1."""
    loads = [1 * FF, 2 * FF, 3 * FF]
    charge = t.ChargeTable(loads, [s.charge_from_let(let, 1.5) for let in (60, 90, 99.8)], 1.5)
    columns = []
    for k, load in enumerate(loads):
        below = charge.let_crit(loads[k - 1]) if k else None
        us = t.column_nodes(charge.let_crit(load), below)
        columns.append(t.Column(load, charge.let_crit(load), us, [hand_width(u, load) for u in us]))
    return t.WidthTable(charge, columns)


def test_the_column_that_closes_the_table_holds_the_grid_up_to_its_extension_node():
    table = _closed_table()
    assert table.columns[2].u == [0.005, 0.01, 0.02, 0.05, 0.1, pytest.approx(1 / 9)]
    corners = [table.width_at(u, load) for u in (0.005, 0.1) for load in (1 * FF, 3 * FF)]
    assert len(set(round(c / PS, 6) for c in corners)) == 4


@pytest.mark.parametrize("load, u", [
    (2.6 * FF, 0.02),      # off the grid in both axes, in the last load interval
    (2.01 * FF, 0.105),    # in the last overdrive interval of the closing column
])
def test_a_load_between_the_last_column_and_let_100_answers(load, u):
    table = _closed_table()
    let = (1 + u) * table.charge.let_crit(load)
    assert let <= 100
    answer = table.lookup(let, load)
    assert answer.upset and answer.u == pytest.approx(u, rel=1e-9)
    assert answer.width == pytest.approx(hand_width(u, load), rel=1e-9, abs=0)


def test_a_load_next_to_the_closing_column_answers_at_the_edge():
    table = _closed_table()
    load = 2.9 * FF
    let = min(100.0, table.charge.let_crit(load) * 1.003)
    answer = table.lookup(let, load)
    assert answer.upset and answer.edge
    assert answer.width == pytest.approx(hand_width(0.005, load) * math.sqrt(answer.u / 0.005), rel=1e-9, abs=0)


# -----------------------------------------------------------------------------
# Gaps between neighbouring columns
# -----------------------------------------------------------------------------
def let_curve(let):
    """Critical charge at depth 1.5 um from a critical LET against load in fF."""
    return lambda load: s.charge_from_let(let(load / FF), 1.5)


def built(inverter, monkeypatch, charge):
    circuits, case = inverter
    monkeypatch.setattr(sys.modules[__name__], "hand_charge", charge)
    job = tb.Job(case, "dexp", 1.5)
    study.StrikeCircuit.highest_let = 0.0
    tb.build(FunctionRunner(smooth), circuits, [job], 20261222)
    return job


@pytest.mark.parametrize("k, inserted", [(1.99, []), (2.01, [math.sqrt(2) * FF])])
def test_gap_just_under_and_just_over_two(inverter, monkeypatch, k, inserted):
    # LET 90 l^2 / (l^2 + k): the 1 and 2 fF LETs differ by 4 (1 + k) / (4 + k),
    # 1.9967 and 2.0033, and every other pair by less than 1.4
    job = built(inverter, monkeypatch, let_curve(lambda load: 90 * load ** 2 / (load ** 2 + k)))
    assert job.gap_loads == pytest.approx(inserted, rel=1e-12, abs=0)
    assert job.has_width and not job.pending_rows()
    assert [c.load for c in job.width_table().columns][:2 + len(inserted)] == \
        pytest.approx([1 * FF] + inserted + [2 * FF], rel=1e-6, abs=0)
    assert study.StrikeCircuit.highest_let <= 200 * (1 + 1e-9)


def test_a_wall_is_closed_within_five_levels(inverter, monkeypatch):
    # LET 5 + 185 (l / 50 fF)^8: 5.1 at 20 fF and 190 at 50 fF, so every grid
    # load upsets, and the first column above LET 100 closes the table
    job = built(inverter, monkeypatch, let_curve(lambda load: 5 + 185 * (load / 50) ** 8))
    assert job.gap_loads and max(job.levels.values()) <= 5
    assert job.has_width and not job.pending_rows() and tb.gaps(job) == []
    columns = job.width_table().columns
    lets = [c.let_crit for c in columns]
    assert lets[-1] > 100 > lets[-2] and lets[-1] <= 2 * lets[-2]
    assert max((1 + c.u[-1]) * c.let_crit for c in columns) <= 200 * (1 + 1e-9)
    assert study.StrikeCircuit.highest_let <= 200 * (1 + 1e-9)


def test_a_wall_next_to_a_load_with_no_upset_stays_pending(inverter, monkeypatch):
    # LET 10 up to 30 fF and no upset below LET 200 above it
    def wall(load):
        return s.charge_from_let(10.0 if load <= 30 * FF else 400.0, 1.5)
    job = built(inverter, monkeypatch, wall)
    assert job.has_charge and not job.has_width
    assert "no upset below LET 200" in job.width_fail and "after 5 levels" in job.width_fail
    ((key, _),) = job.pending_rows()
    assert key.startswith("asqcrit:width_table:")
    assert max(job.levels.values()) == 5
    assert study.StrikeCircuit.highest_let <= 200 * (1 + 1e-9)


def test_a_strike_above_let_200_is_refused_and_never_run(inverter):
    circuits, case = inverter
    sc = circuits[(INV, "dexp")]
    with pytest.raises(study.StudyError, match="outside the study's range up to LET 200"):
        sc.point(case.state, case.junction, s.charge_from_let(200.01, 1.5), 2 * FF, case.rest_high)
    runner = FunctionRunner(smooth)
    items = [study.Width(case, "dexp", 2 * FF, s.charge_from_let(let, 1.5)) for let in (50.0, 200.01)]
    with pytest.raises(study.StudyError):
        study.run_widths(runner, circuits, items)
    assert runner.points == 0
    sc.point(case.state, case.junction, s.charge_from_let(200.0, 1.5), 2 * FF, case.rest_high)


def test_a_column_whose_extension_lies_above_let_200_is_refused():
    assert t.column_nodes(99.0, 49.6)[-1] == pytest.approx(100 / 49.6 - 1)
    with pytest.raises(t.TableError, match="above 200"):
        t.column_nodes(101.0, 50.0)


# -----------------------------------------------------------------------------
# Forward-bias check at a quarter of the step
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("width, window", [
    (50e-12, 2.5e-4), (40e-12, 2.5e-4), (39e-12, 0.005 * 2 / 39), (10e-12, 1e-3), (None, 2.5e-4)])
def test_forward_bias_window(width, window):
    assert tb.forward_bias_window(width) == pytest.approx(window, rel=1e-12)


@pytest.mark.parametrize("width", [-1e-12, math.nan, 0.0, "10 ps"])
def test_a_garbled_width_fails_the_window(width):
    with pytest.raises(t.TableError):
        tb.forward_bias_window(width)


@pytest.mark.parametrize("scale, fault", [
    (1.0, None), (0.999, "the lower point upset"), (1.001, "the upper point did not upset")])
def test_forward_bias_check_outcomes(inverter, scale, fault):
    circuits, case = inverter
    runner = FunctionRunner(smooth)
    runner.quarter_scale = scale
    job = tb.Job(case, "dexp", 1.5)
    tb.build(runner, circuits, [job], 20261222)
    # the default hand charge drives the struck node past -0.7 V up to about 5 fF
    marked = [c for c in job.bias_checks]
    assert marked and all(c.window == pytest.approx(tb.forward_bias_window(c.width)) for c in marked)
    assert runner.quarter_points >= 2 * len(marked)
    if fault is None:
        assert job.has_width and not job.pending_rows()
        assert all(c.outcome() is None for c in marked)
        return
    assert all(c.outcome() == fault for c in marked)
    assert not job.has_charge and job.charge_errors == [] and job.width_errors == []
    ((key, why),) = job.pending_rows()
    assert key == f"asqcrit:charge_table:{case.name}.dexp.{CORNER}"
    # the shift is the quarter step's 0.1%, less the first search's resolution of 0.01%
    first = min(marked, key=lambda c: c.load)
    assert why.startswith(f"forward-bias check at {first.load * 1e15:.4g} fF failed ({fault})")
    moved = float(why.split("moves by ")[1].split("%")[0])
    assert moved == pytest.approx((scale - 1) * 100, abs=0.011)
    over = float(why.split("quarter of the step, ")[1].split(" of its window")[0])
    assert over == pytest.approx(abs(moved) / 100 / first.window, abs=0.006)


def test_a_marked_charge_with_no_peak_fails_the_check(inverter):
    circuits, case = inverter
    job = tb.Job(case, "dexp", 1.5)
    tb.build(FunctionRunner(smooth), circuits, [job], 20261222)
    del job.struck[min(job.charges)]
    with pytest.raises(t.TableError, match="peak .* was not recorded"):
        tb.check_forward_bias(FunctionRunner(smooth), circuits, [job])
