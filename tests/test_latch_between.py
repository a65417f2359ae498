# =============================================================================
# test_latch_between.py : the latch's constraint tables read between their
#                         grid points, and the bench's direct searches
# =============================================================================
import math

import pytest

from asqcrit.kit import CORNERS
from asqcrit.liberty import between as bt
from asqcrit.liberty import constraint as cs
from asqcrit.liberty import grid as g
from asqcrit.liberty import latch_grid as lg
from asqcrit.liberty.cells import lib_cell
from asqcrit.liberty.header import ConstraintGrid, read_header, shipped_liberty
from asqcrit.liberty.write import constraint_key, library_text
from test_latch import LATCH, _Edges, _latch_result

CELL = lib_cell("inputisolatch_1")


def _library(tmp_path, left_out=frozenset(), result=None):
    header = read_header(shipped_liberty("tt_025C_1v80"))
    text = library_text([result or _latch_result()], header, CORNERS["tt_025C_1v80"], "test", left_out, areas={})
    path = tmp_path / "latch.lib"
    path.write_text(text)
    return path


# -----------------------------------------------------------------------------
# The bound
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("table, direct, over", [
    (110.001e-12, 100e-12, True), (109.999e-12, 100e-12, False),      # 10% of 100 ps
    (89.999e-12, 100e-12, True),
    (14.001e-12, 10e-12, True), (13.999e-12, 10e-12, False),          # the 4 ps floor
    (-14.001e-12, -10e-12, True), (-6.001e-12, -10e-12, False),
])
def test_the_class_bound_is_ten_percent_or_four_ps(table, direct, over):
    assert (bt.ratio(table, direct) > 1) is over


@pytest.mark.parametrize("table, direct, over", [
    (105.001e-12, 100e-12, True), (104.999e-12, 100e-12, False),      # the arcs' 5% of 100 ps
    (12.001e-12, 10e-12, True), (11.999e-12, 10e-12, False),          # and their 2 ps floor
])
def test_the_arcs_bound_is_five_percent_or_two_ps(table, direct, over):
    assert (bt.ratio(table, direct, bt.ARC_SHARE, bt.ARC_FLOOR) > 1) is over


@pytest.mark.parametrize("table, direct", [(math.nan, 1e-10), (1e-10, math.inf)])
def test_a_value_that_is_not_finite_fails(table, direct):
    with pytest.raises(bt.BetweenError, match="not a finite number"):
        bt.ratio(table, direct)


@pytest.mark.parametrize("table, direct, optimistic", [(94e-12, 107e-12, True), (107e-12, 94e-12, False)])
def test_a_table_below_the_direct_value_is_optimistic(table, direct, optimistic):
    entry = bt.Entry("hold", "rise", 0.3, 0.03, table, direct)
    assert entry.optimistic is optimistic
    assert entry.text().endswith(", optimistic") is optimistic


# -----------------------------------------------------------------------------
# One index, as a timer reads it
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("x, value", [(0.255, 125.0), (1.2, 101.4), (1.0, 101.0)])
def test_linear_off_the_grid_and_in_the_last_interval(x, value):
    # 150 at 0.01, 100 at 0.5 and 102 at 1.5 ns: a fall, then a rise
    assert g.linear((0.01, 0.5, 1.5), (150.0, 100.0, 102.0), x) == pytest.approx(value, rel=1e-9, abs=0)


def test_linear_refuses_a_table_that_does_not_fit():
    with pytest.raises(g.GridError, match="does not fit"):
        g.linear((0.01, 0.5, 1.5), (1.0, 2.0), 0.3)


# -----------------------------------------------------------------------------
# The written tables
# -----------------------------------------------------------------------------
def test_the_written_tables_read_back_in_the_library_s_units(tmp_path):
    found = bt.written_tables(_library(tmp_path), CELL)
    assert found.seconds == 1e-9 and found.load == pytest.approx(0.001, rel=1e-9, abs=0)
    index_1, index_2, rows = found.tables[("hold", "fall")]
    assert index_1 == (0.01, 0.5, 1.5) and index_2 == (0.01, 0.5, 1.5)
    # every entry differs: kind and edge in the hundreds, row in tens, column in ones (ps)
    assert rows[2][1] == pytest.approx(0.421, rel=1e-9, abs=0)
    assert found.tables[("setup", "rise")][2][0][2] == pytest.approx(0.102, rel=1e-9, abs=0)
    assert found.pulse == ((0.01, 0.5, 1.5), pytest.approx([0.15, 0.12, 0.08], rel=1e-9, abs=0))


def test_a_table_left_out_is_not_read(tmp_path):
    left = {(LATCH, constraint_key("D", "setup", "fall")), (LATCH, constraint_key("SLEEP_B", "pulse", "rise"))}
    found = bt.written_tables(_library(tmp_path, left), CELL)
    assert set(found.tables) == {("setup", "rise"), ("hold", "rise"), ("hold", "fall")}
    assert found.pulse is None


@pytest.mark.parametrize("after, old, new, message", [
    ("setup_falling", 'values ("0.1, 0.101', 'values ("x, 0.101', "could not be read"),
    ("min_pulse_width", 'values ("0.15, 0.12, 0.08")', 'values ("0.15, 0.12")', "2 values for an index of 3"),
    ("hold_falling", '"0.41, 0.411, 0.412", \\\n', "", "do not fit its index"),
    ("cell_fall", 'index_2 ("0.001, 0.16");', 'index_2 ("0.002, 0.16");', "start at 2 loads"),
])
def test_a_garbled_table_fails(tmp_path, after, old, new, message):
    path = _library(tmp_path)
    text = path.read_text()
    at = text.index(old, text.index(after))
    path.write_text(text[:at] + new + text[at + len(old):])
    with pytest.raises(bt.BetweenError, match=message):
        bt.written_tables(path, CELL)


def test_a_table_written_twice_fails(tmp_path):
    path = _library(tmp_path)
    text = path.read_text()
    start = text.index("                rise_constraint", text.index('timing_type : "hold_falling"'))
    end = text.index("                }\n", start) + len("                }\n")
    path.write_text(text[:end] + text[start:end] + text[end:])
    with pytest.raises(bt.BetweenError, match="hold rise_constraint is written twice"):
        bt.written_tables(path, CELL)


def test_a_missing_library_fails(tmp_path):
    with pytest.raises(bt.BetweenError, match="missing"):
        bt.written_tables(tmp_path / "none.lib", CELL)


# -----------------------------------------------------------------------------
# The bench, on a stand-in for the runner
# -----------------------------------------------------------------------------
def _bench(tmp_path, monkeypatch, edges_at, left_out=frozenset()):
    """The bench with every search's edge given by edges_at(search)."""
    path = _library(tmp_path, left_out)
    searches = {}

    class _Stand(_Edges):
        def make(self, s, x, step=cs.STEP):
            searches[s.name] = s
            self.edges[s.name] = edges_at(s)
            return super().make(s, x, step)

    stand_in = _Stand({})
    monkeypatch.setattr(bt.cs, "point_maker", lambda *args: stand_in.make)
    return bt.unseen(stand_in, None, path, CELL)


def test_each_written_table_is_judged_at_the_bench_s_points(tmp_path, monkeypatch):
    # setup of a rising D: table at (0.3, 0.03) by hand, with the direct value 12.6 ps later
    table = g.bilinear((0.01, 0.5, 1.5), (0.01, 0.5, 1.5),
                       [[(100 + 10 * r + c) * 1e-12 for c in range(3)] for r in range(3)], 0.3, 0.03)
    entries, missing = _bench(tmp_path, monkeypatch, lambda s: table + 12.6e-12 if s.kind == "setup" else 50e-12)
    assert missing == []
    assert len(entries) == 4 * len(bt.UNSEEN) + len(bt.UNSEEN_PULSE)
    (first,) = [e for e in entries if (e.kind, e.edge, e.related, e.constrained) == ("setup", "rise", 0.3, 0.03)]
    assert first.table == pytest.approx(table, rel=1e-9, abs=0)
    assert 0 <= first.direct - (table + 12.6e-12) <= cs.resolution("setup")
    assert first.optimistic and first.ratio == pytest.approx((first.direct - table) / max(0.1 * first.direct, 4e-12),
                                                             rel=1e-9, abs=0)
    assert "of the arcs' 5% or 2 ps" in first.text()


@pytest.mark.parametrize("greater", ["rise", "fall"])
def test_the_pulse_entry_is_the_greater_data_level_in_both_orders(tmp_path, monkeypatch, greater):
    def edge(s):
        if s.kind != "pulse":
            return 0.0
        return 160e-12 if s.edge == greater else 40e-12
    entries, _ = _bench(tmp_path, monkeypatch, edge)
    pulses = [e for e in entries if e.kind == "pulse"]
    assert [e.related for e in pulses] == list(bt.UNSEEN_PULSE)
    assert all(e.edge == greater and 0 <= e.direct - 160e-12 <= cs.resolution("pulse") for e in pulses)


def test_a_table_left_out_is_named_and_not_judged(tmp_path, monkeypatch):
    left = {(LATCH, constraint_key("D", "hold", "rise"))}
    entries, missing = _bench(tmp_path, monkeypatch, lambda s: 0.0, left)
    assert missing == ["hold_falling rise_constraint"]
    assert not [e for e in entries if (e.kind, e.edge) == ("hold", "rise")]


def test_a_library_with_no_constraint_table_fails(tmp_path, monkeypatch):
    left = {(LATCH, constraint_key("D", k, e)) for k in ("setup", "hold") for e in cs.EDGES}
    left.add((LATCH, constraint_key("SLEEP_B", "pulse", "rise")))
    with pytest.raises(bt.BetweenError, match="no constraint table to judge"):
        _bench(tmp_path, monkeypatch, lambda s: 0.0, left)


# -----------------------------------------------------------------------------
# Searches from a bracket around a guess
# -----------------------------------------------------------------------------
class _Function:
    """Stands in for the runner: a run passes when its time is at least
    edge(search), in seconds."""
    def __init__(self, edge):
        self.edge, self.runs, self.simulated = edge, 0, 0
        self.cache = type("Cache", (), {"hits": 0})()

    def make(self, s, x, step=cs.STEP):
        point = type("Point", (), {})()
        point.key, point.x, point.edge = f"{s.name}@{x!r}@{step!r}", x, self.edge(s)
        return point

    def run(self, points):
        self.runs += len(points)
        self.simulated += len(points)
        return {p.key: {"passed": p.x >= p.edge, "worst": 0.0 if p.x >= p.edge else 1.0, "at": 0.0} for p in points}


@pytest.mark.parametrize("kind, edge, guess, widened", [
    ("hold", 106.9e-12, 104.0e-12, 0),         # inside the bracket of 15.6 ps
    ("hold", 106.9e-12, 94.3e-12, 1),          # above it: moved up and widened
    ("setup", -98.6e-12, -85.7e-12, 1),        # below it
    ("setup", -998.0e-12, -995.0e-12, 0),      # held inside the full bracket at its failing end
    ("pulse", 1995.0e-12, 2100.0e-12, 0),      # and at its passing end
    ("pulse", 155.2e-12, 20.0e-12, 3),         # far off
])
def test_a_bracket_around_a_guess_lands_on_the_full_search_s_step(kind, edge, guess, widened):
    full = cs.Search(kind, "rise", 0.3, 0.03)
    near = cs.Search(kind, "rise", 0.3, 0.03, guess)
    stand_in = _Function(lambda s: edge)
    cs.bisect(stand_in, stand_in.make, [full])
    runs = stand_in.runs
    cs.bisect(stand_in, stand_in.make, [near])
    assert near.good == full.good and near.good - near.fail == pytest.approx(cs.resolution(kind), rel=1e-9, abs=0)
    assert 0 <= near.good - edge <= cs.resolution(kind)
    assert stand_in.runs - runs == 2 + near.widened + near.steps
    assert near.widened == widened and full.widened == 0


def test_a_bracket_around_a_guess_widens_to_the_full_bracket_s_end_and_fails_there():
    s = cs.Search("hold", "fall", 1.5, 1.5, 980e-12)
    stand_in = _Function(lambda s: 1.2e-9)
    with pytest.raises(cs.ConstraintError, match=r"end at \+1000\.0 ps never passes"):
        cs.bisect(stand_in, stand_in.make, [s])
    s = cs.Search("setup", "fall", 1.5, 1.5, -900e-12)
    stand_in = _Function(lambda s: -1.2e-9)
    with pytest.raises(cs.ConstraintError, match=r"end at -1000\.0 ps already passes"):
        cs.bisect(stand_in, stand_in.make, [s])


def test_a_pulse_guessed_near_zero_whose_zero_passes_writes_zero():
    s = cs.Search("pulse", "rise", 1.5, 1.5, 30e-12)
    stand_in = _Function(lambda s: -1e-12)
    cs.bisect(stand_in, stand_in.make, [s])
    assert s.zero and s.good == 0.0 and s.steps == 0 and s.widened == 1


# -----------------------------------------------------------------------------
# The tables refined between their grid points, on a stand-in
# -----------------------------------------------------------------------------
KIT = ConstraintGrid((0.01, 0.5, 1.5), (0.01, 0.5, 1.5), (0.01, 0.5, 1.5))
OFFSET = {("setup", "rise"): 0.0, ("setup", "fall"): 300e-12, ("hold", "rise"): 600e-12,
          ("hold", "fall"): -300e-12}


def _plane(s):
    """Bilinear in both slews, so every middle lies on the table's lookup."""
    if s.kind == "pulse":
        return (120 + 20 * s.related) * 1e-12 if s.edge == "fall" else 40e-12
    return OFFSET[(s.kind, s.edge)] + (30 * s.related - 20 * s.constrained + 10 * s.related * s.constrained) * 1e-12


def _refine(edge, levels=None):
    stand_in = _Function(edge)
    grids, probes, left = lg.refine(stand_in, stand_in.make, KIT, levels)
    return grids, probes, left, stand_in


def test_tables_that_are_bilinear_keep_the_kit_s_grid():
    grids, probes, left, _ = _refine(_plane)
    assert left == {}
    assert all((g.related, g.constrained) == (KIT.related, KIT.constrained) for t, g in grids.items() if t != lg.PULSE)
    assert grids[lg.PULSE].related == KIT.pulse
    # the middles of 6 intervals on the grid lines of each index, and of 4 cells
    assert len(grids[("hold", "rise")].checks()) == 6 + 6 + 4 and len(grids[lg.PULSE].checks()) == 2
    assert probes.value(("hold", "fall"), 0.5, 1.5) == pytest.approx(_plane(cs.Search("hold", "fall", 0.5, 1.5)),
                                                                     rel=0, abs=cs.resolution("hold"))


def _bent(s):
    """Setup of a rising D bends along the enable's slew, the pulse width of D = 0
    along its own; the other tables are bilinear."""
    if (s.kind, s.edge) == ("setup", "rise"):
        return (150 * s.related - 80 * s.related ** 2 - 20 * s.constrained) * 1e-12
    if s.kind == "pulse":
        return (160 - 40 * s.related ** 2) * 1e-12 if s.edge == "fall" else 10e-12
    return _plane(s)


def test_a_table_that_bends_gets_slews_added_on_its_own_axis():
    grids, probes, left, _ = _refine(_bent)
    assert left == {}
    setup = grids[("setup", "rise")]
    assert 0.255 in setup.related and setup.added["related"] and not setup.added["constrained"]
    assert setup.constrained == KIT.constrained
    assert grids[("setup", "fall")].related == KIT.related            # each table keeps its own grid
    assert 1.0 in grids[lg.PULSE].related
    assert probes.value(("setup", "rise"), 0.255, 0.01) == \
        pytest.approx(_bent(cs.Search("setup", "rise", 0.255, 0.01)), rel=0, abs=cs.resolution("setup"))


def _saddle(s):
    """Hold of a falling D bends up along SLEEP_B and down along D by as much,
    so that the middle of each cell lies on the lookup while the middles of
    its edges miss, as the kit's grid does at 1.5 ns."""
    if (s.kind, s.edge) == ("hold", "fall"):
        return (-200 + 100 * s.related ** 2 - 100 * s.constrained ** 2) * 1e-12
    return _plane(s)


def test_a_miss_on_a_grid_line_that_the_cell_s_middle_hides_is_caught():
    grids, _, left, _ = _refine(_saddle, levels=0)
    assert set(left) == {("hold", "fall")}
    assert left[("hold", "fall")]["constrained"] is not None and left[("hold", "fall")]["ratio"] > lg.CHECK
    centres = [(r, c) for w, _, _, r, c in grids[("hold", "fall")].checks() if w == "centre"]
    assert (left[("hold", "fall")]["related"], left[("hold", "fall")]["constrained"]) not in centres


def _cliff(s):
    """Hold of a falling D jumps by 100 ps at a SLEEP_B slew of 0.3 ns, which
    no slew added at a middle reaches in three rounds."""
    if (s.kind, s.edge) == ("hold", "fall"):
        return -200e-12 + (100e-12 if s.related > 0.3 else 0.0)
    return _plane(s)


def test_a_table_that_still_misses_after_the_last_round_is_left_out(monkeypatch):
    stand_in = _Function(_cliff)
    monkeypatch.setattr(cs, "point_maker", lambda *args: stand_in.make)
    found = lg.characterise_constraints(stand_in, None, None, None, KIT, 0.0005)
    assert set(found.misses) == {("hold", "fall")} and found.left_out() == [("hold", "fall")]
    miss = found.misses[("hold", "fall")]
    assert miss["ratio"] > 1 and 0.01 < miss["related"] < 0.5
    assert abs(miss["direct"] - _cliff(cs.Search("hold", "fall", miss["related"], 0.5))) <= cs.resolution("hold")
    related, constrained = found.axis("hold", "fall")
    assert len(found.added[("hold", "fall")]["related"]) == lg.LEVELS and related == tuple(sorted(related))
    assert len(found.tables[("hold", "fall")]) == len(related)
    assert found.axis("setup", "rise") == (KIT.related, KIT.constrained)
    # the check of the written values stays at the first grid's middle point
    assert {(c.related, c.constrained) for c in found.checks} == {(0.5, 0.5)}


@pytest.mark.parametrize("greater", ["rise", "fall"])
def test_a_pulse_middle_is_judged_by_the_greater_level_in_both_orders(greater):
    def edge(s):
        if s.kind != "pulse":
            return _plane(s)
        if s.edge != greater:
            return 10e-12
        return 150e-12 + (20e-12 if s.related == 1.0 else 0.0)    # 20 ps high at the middle of the last interval
    _, _, left, _ = _refine(edge, levels=0)
    miss = left[lg.PULSE]
    assert miss["related"] == 1.0 and miss["constrained"] is None
    assert miss["direct"] - miss["table"] == pytest.approx(20e-12, rel=0, abs=cs.resolution("pulse"))


# -----------------------------------------------------------------------------
# The window of a check
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("table", [300e-12, -300e-12, 10e-12, -1e-12])
def test_every_value_inside_the_window_is_within_the_check_s_share_of_the_bound(table):
    half = lg.window(table)
    for direct in (table - half, table + half):
        assert bt.ratio(table, direct) <= lg.CHECK * (1 + 1e-9)
    # and just past it, one side at least is not
    assert max(bt.ratio(table, table - half * 1.01), bt.ratio(table, table + half * 1.01)) > lg.CHECK


def _probe(kind, low, high, low_passed, high_passed, edge="rise"):
    s = cs.Search(kind, edge, 0.3, 0.03)
    s.low, s.high, s.low_passed, s.high_passed = low, high, low_passed, high_passed
    return s


@pytest.mark.parametrize("low, high, low_passed, high_passed, verdict", [
    (-1, 1, False, True, True),              # the steps just inside the window each side of 0 ps
    (-3, 1, False, True, None),              # the lower end lies too far down to tell
    (2, 3, False, None, False),              # fails just above the window
    (-3, -2, True, None, False),             # passes just below it
])
def test_a_check_is_decided_by_the_runs_so_far(low, high, low_passed, high_passed, verdict):
    # ends in windows: -1 and 1 are the last steps inside, 2 and -2 the first outside
    inside = int(lg.window(0.0) / cs.resolution("hold"))
    steps = {-3: -3 * inside, -2: -inside - 1, -1: -inside + 1, 1: inside, 2: inside + 1, 3: 3 * inside}
    probes = lg.Probes()
    probes.searches[("hold", "rise", 0.3, 0.03)] = _probe("hold", 4096 + steps[low], 4096 + steps[high],
                                                          low_passed, high_passed)
    grid = lg.Grid(("hold", "rise"), KIT.related, KIT.constrained)
    assert cs.time_at("hold", 4096) == 0.0
    assert lg.decide(probes, grid, 0.0, 0.3, 0.03) is verdict


@pytest.mark.parametrize("first, second", [((0, 2, True, True), (4096, 4097, False, True)),
                                           ((4096, 4097, False, True), (0, 2, True, True))])
def test_a_pulse_check_takes_the_greater_level_in_both_orders(first, second):
    probes = lg.Probes()
    for edge, state in zip(cs.EDGES, (first, second)):
        probes.searches[("pulse", edge, 0.3, 0.3)] = _probe("pulse", *state, edge=edge)
    grid = lg.Grid(lg.PULSE, KIT.pulse, None)
    width = cs.time_at("pulse", 4097)
    assert lg.decide(probes, grid, width, 0.3, None) is True
    assert lg.decide(probes, grid, width + 1.1 * lg.window(width), 0.3, None) is False


@pytest.mark.parametrize("first, second", [(30e-12, 20e-12), (20e-12, 30e-12)])
def test_the_worst_miss_of_a_table_is_its_greatest_in_both_orders(first, second):
    def edge(s):
        if (s.kind, s.edge) != ("hold", "fall"):
            return _plane(s)
        bump = first if (s.related, s.constrained) == (0.255, 0.01) else 0.0      # a middle of a related interval
        bump += second if (s.related, s.constrained) == (1.5, 1.0) else 0.0     # and of a constrained one
        return -200e-12 + bump
    _, _, left, _ = _refine(edge, levels=0)
    miss = left[("hold", "fall")]
    assert (miss["related"], miss["constrained"]) == ((0.255, 0.01) if first > second else (1.5, 1.0))
    assert miss["direct"] - miss["table"] == pytest.approx(max(first, second), rel=0, abs=cs.resolution("hold"))


# -----------------------------------------------------------------------------
# Each table on its own indices in the written file
# -----------------------------------------------------------------------------
def test_each_table_is_written_on_its_own_indices_with_its_template(tmp_path):
    result = _latch_result()
    found = result.constraints
    related, constrained = (0.01, 0.255, 0.5, 1.5), (0.01, 0.5, 1.0, 1.5)
    found.axes[("hold", "rise")] = (related, constrained)
    found.tables[("hold", "rise")] = [[(10 * r + c) * 1e-12 for c in range(4)] for r in range(4)]
    found.axes[("pulse", "rise")] = ((0.01, 0.5, 1.0, 1.5), None)
    found.pulses = {"rise": [150e-12, 90e-12, 85e-12, 80e-12], "fall": [100e-12, 120e-12, 110e-12, 70e-12]}
    path = _library(tmp_path, result=result)
    text = path.read_text()
    assert 'lu_table_template ("asq_constraint_4x4")' in text and 'lu_table_template ("asq_constraint_3x3")' in text
    assert 'lu_table_template ("asq_pulse_4")' in text
    written = bt.written_tables(path, CELL)
    assert written.tables[("hold", "rise")][:2] == (related, constrained)
    assert written.tables[("hold", "rise")][2][3][2] == pytest.approx(0.032, rel=1e-9, abs=0)
    assert written.tables[("hold", "fall")][0] == (0.01, 0.5, 1.5)
    assert written.pulse == ((0.01, 0.5, 1.0, 1.5), pytest.approx([0.15, 0.12, 0.11, 0.08], rel=1e-9, abs=0))


# -----------------------------------------------------------------------------
# The bench's figures
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_bench_s_worst_is_its_greatest_entry_in_both_orders(monkeypatch, capsys, order):
    from types import SimpleNamespace

    from asqcrit import bench
    entries = [bt.Entry("hold", "rise", 0.3, 0.03, 100e-12, 106e-12),      # 0.57 of the bound
               bt.Entry("setup", "fall", 0.2, 0.9, 376e-12, 420e-12)]      # 1.05 of it
    monkeypatch.setattr(bt, "unseen", lambda *args: ([entries[k] for k in order], ["min_pulse_width rise_constraint"]))
    setup = SimpleNamespace(corner=CORNERS["tt_025C_1v80"])
    figures = dict(bench.latch_between(None, setup, None))
    assert figures["entries"] == 2 and figures["misses"] == 1
    assert figures["worst_ratio"] == pytest.approx(44 / 42, rel=1e-9, abs=0)
    out = capsys.readouterr().out
    assert "inputisolatch_1 min_pulse_width rise_constraint is not written, so it is not judged here" in out
    assert "1 of 2 entries miss; the worst is setup_falling, D falls" in out
