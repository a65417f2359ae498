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
from asqcrit.liberty.cells import lib_cell
from asqcrit.liberty.header import read_header, shipped_liberty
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
    (105.001e-12, 100e-12, True), (104.999e-12, 100e-12, False),      # 5% of 100 ps
    (94.999e-12, 100e-12, True),
    (12.001e-12, 10e-12, True), (11.999e-12, 10e-12, False),          # the 2 ps floor
    (-12.001e-12, -10e-12, True), (-8.001e-12, -10e-12, False),
])
def test_the_bound_is_five_percent_or_two_ps(table, direct, over):
    assert (bt.ratio(table, direct) > 1) is over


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
    assert first.optimistic and first.ratio == pytest.approx((first.direct - table) / (0.05 * first.direct),
                                                             rel=1e-9, abs=0)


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
