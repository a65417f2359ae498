# =============================================================================
# test_cache.py : figure cache and the digests keying it
# =============================================================================
import json
import os
from concurrent.futures import ThreadPoolExecutor

import pytest

from asqcrit import deck, executor
from asqcrit.cache import Cache
from asqcrit.deck import Circuit, DeckError, Point, include_digest
from asqcrit.executor import Runner
from asqcrit.ngspice import Outcome, check_figures

KEY = "ab" + "0" * 62
FIGURES = {"upset": True, "width": 1.25e-10}


# -----------------------------------------------------------------------------
# Cache
# -----------------------------------------------------------------------------
def test_put_then_get_returns_figures(tmp_path):
    Cache(tmp_path).put(KEY, FIGURES)
    cache = Cache(tmp_path)
    assert cache.get(KEY) == FIGURES
    assert (cache.hits, cache.misses) == (1, 0)


def test_unknown_key_is_a_miss(tmp_path):
    cache = Cache(tmp_path)
    assert cache.get(KEY) is None
    assert (cache.hits, cache.misses) == (0, 1)


@pytest.mark.parametrize("garble", [
    lambda body: body[: len(body) // 2],
    lambda body: b"",
    lambda body: b"\xff\xfe\x00\x81 not text",
    lambda body: b"[1, 2]",
    lambda body: b'{"figures": 3}',
], ids=["truncated", "empty", "binary", "list", "figures-not-a-table"])
def test_garbled_entry_is_a_miss(tmp_path, garble):
    cache = Cache(tmp_path)
    cache.put(KEY, FIGURES)
    entry = tmp_path / KEY[:2] / f"{KEY}.json"
    entry.write_bytes(garble(entry.read_bytes()))
    assert cache.get(KEY) is None
    assert cache.misses == 1


def test_put_leaves_no_temporary_file(tmp_path):
    cache = Cache(tmp_path)
    cache.put(KEY, FIGURES)
    cache.put(KEY, {"upset": False})
    assert [p.name for p in (tmp_path / KEY[:2]).iterdir()] == [f"{KEY}.json"]
    assert json.loads((tmp_path / KEY[:2] / f"{KEY}.json").read_text())["figures"] == {"upset": False}


# -----------------------------------------------------------------------------
# Include digests
# -----------------------------------------------------------------------------
@pytest.fixture
def nested(tmp_path):
    (tmp_path / "models").mkdir()
    (tmp_path / "models" / "inner.spice").write_text("R1 a b 1k\n")
    (tmp_path / "outer.spice").write_text(".include models/inner.spice\n")
    return tmp_path


def digest(folder):
    return include_digest(".include outer.spice\n", folder)


def test_digest_follows_inner_file_content(nested):
    before = digest(nested)
    (nested / "models" / "inner.spice").write_text("R1 a b 10k\n")
    assert digest(nested) != before


def test_digest_follows_same_size_edit_with_kept_mtime(nested):
    inner = nested / "models" / "inner.spice"
    before = digest(nested)
    stamp = inner.stat().st_mtime_ns
    # as cp -p, tar or a coarse clock would leave it
    inner.write_text("R1 a b 2k\n")
    os.utime(inner, ns=(stamp, stamp))
    assert digest(nested) != before


def test_missing_included_file_raises(nested):
    (nested / "models" / "inner.spice").unlink()
    with pytest.raises(DeckError, match="inner.spice"):
        digest(nested)


# -----------------------------------------------------------------------------
# Circuits
# -----------------------------------------------------------------------------
@pytest.fixture
def no_ngspice(monkeypatch):
    monkeypatch.setattr(deck, "ngspice_version", lambda: "ngspice-test")


@pytest.mark.parametrize("line", [
    ".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt",
    "  .LIB models.spice ss",
])
def test_circuit_refuses_lib_line(no_ngspice, line):
    with pytest.raises(DeckError, match=".lib"):
        Circuit.build(f"* deck\n{line}\nR1 a 0 1k\n", {})


def test_circuit_key_follows_text(no_ngspice, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    one = Circuit.build("R1 a 0 1k\n", {"q": 0.0})
    two = Circuit.build("R1 a 0 2k\n", {"q": 0.0})
    assert one.key and one.key != two.key


def test_circuit_key_leaves_out_include_paths(no_ngspice, tmp_path, monkeypatch):
    # the same cell file in two copies of the project, as signoff's fault copies hold it
    monkeypatch.chdir(tmp_path)
    for copy in ("one", "two"):
        (tmp_path / copy).mkdir()
        (tmp_path / copy / "stage.spice").write_text("R1 a b 1k\n")
    (tmp_path / "other").mkdir()
    (tmp_path / "other" / "stage.spice").write_text("R1 a b 2k\n")
    key = {copy: Circuit.build(f".include {tmp_path / copy / 'stage.spice'}\nR2 b 0 1k\n", {}).key
           for copy in ("one", "two", "other")}
    assert key["one"] == key["two"]
    assert key["one"] != key["other"]


def test_circuit_key_leaves_out_include_paths_inside_included_files(no_ngspice, tmp_path, monkeypatch):
    # signoff's netlist file includes the project's cell by its path, which differs
    # in a fault's copy of the project
    monkeypatch.chdir(tmp_path)
    for copy, value in (("one", "1k"), ("two", "1k"), ("other", "2k")):
        (tmp_path / copy).mkdir()
        (tmp_path / copy / "stage.spice").write_text(f"R1 a b {value}\n")
        (tmp_path / copy / "cells.spice").write_text(f'* cells\n.include "{tmp_path / copy / "stage.spice"}"')
    key = {copy: Circuit.build(f".include {tmp_path / copy / 'cells.spice'}\nR2 b 0 1k\n", {}).key
           for copy in ("one", "two", "other")}
    assert key["one"] == key["two"]
    assert key["one"] != key["other"]


def test_circuit_key_follows_an_include_dropped_or_added(no_ngspice, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "a.spice").write_text("R1 a b 1k\n")
    one = Circuit.build(".include a.spice\nR2 b 0 1k\n", {})
    two = Circuit.build(".include a.spice\n.include a.spice\nR2 b 0 1k\n", {})
    three = Circuit.build("R2 b 0 1k\n", {})
    assert len({one.key, two.key, three.key}) == 3


def test_measurement_code_covers_every_measurement_and_the_run():
    # a function that turns a deck into figures must sit in a digested module
    from asqcrit import ngspice
    modules = {f.__module__ for f in ngspice.MEASURES.values()}
    modules |= {ngspice.run_batch.__module__, ngspice.measure_point.__module__}
    modules |= {obj.__name__ for obj in vars(ngspice).values()
                if isinstance(obj, type(ngspice)) and obj.__name__.startswith("asqcrit.")}
    names = {f"{m.removeprefix('asqcrit.').replace('.', '/')}.py" for m in modules}
    assert names <= set(deck.MEASUREMENT_CODE)
    assert "chain.py" not in deck.MEASUREMENT_CODE


def test_code_version_follows_a_measurement_module(tmp_path, monkeypatch):
    root = tmp_path / "asqcrit"
    (root / "templates").mkdir(parents=True)
    for name in deck.MEASUREMENT_CODE + ("chain.py",):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text("# one\n")
    (root / "templates" / "a.spice").write_text("* a\n")
    monkeypatch.setattr(deck.resources, "files", lambda package: root)

    def version():
        deck.code_version.cache_clear()
        return deck.code_version()

    try:
        before = version()
        (root / "chain.py").write_text("# the decoder, changed\n")
        assert version() == before
        (root / "measure.py").write_text("# a measurement, changed\n")
        changed = version()
        assert changed != before
        (root / "templates" / "a.spice").write_text("* b\n")
        assert version() != changed
        (root / "raw.py").unlink()
        with pytest.raises(FileNotFoundError):
            version()
    finally:
        deck.code_version.cache_clear()


# -----------------------------------------------------------------------------
# Entries checked against their kind of point
# -----------------------------------------------------------------------------
STRIKE = {"rest_high": True, "peak": 0.2, "upset": True, "returned": True, "start": 1.01e-10,
          "width": 8.5e-11, "t_end": 1.9e-10, "bias": 1.8, "struck_peak": 1.8, "struck_trough": -0.3}
CHARGE = {"charge": 1.5e-14, "v_start": 1.8, "v_end": 0.3}
OP     = {"voltages": {"v(a)": 0.9, "v(vnb)": 0.0}}


def points(no_ngspice):
    circuit = Circuit.build("* checked\nR1 a 0 1k\n", {})
    return {
        "strike": Point.make(circuit, {}, "tran 1p 1n", 1e-9, ("v(a)",), "strike", out="v(a)"),
        "charge": Point.make(circuit, {}, "tran 1p 1n", 1e-9, ("v(a)",), "charge", node="v(a)"),
        "op":     Point.make(circuit, {}, "op", None, (), "op", nets=("a", "vnb")),
    }


def with_change(figures, name, value):
    changed = json.loads(json.dumps(figures))
    if value is DROP:
        del changed[name]
    else:
        changed[name] = value
    return changed


DROP = object()
GOOD = {"strike": STRIKE, "charge": CHARGE, "op": OP}
BAD = [
    ("strike", with_change(STRIKE, "upset", DROP)),
    ("strike", with_change(STRIKE, "upset", "yes")),
    ("strike", with_change(STRIKE, "peak", float("nan"))),
    ("strike", with_change(STRIKE, "bias", True)),
    ("strike", with_change(STRIKE, "width", None)),
    ("strike", with_change(with_change(STRIKE, "returned", False), "upset", False)),
    ("strike", with_change(with_change(STRIKE, "upset", True), "start", None)),
    ("strike", {}),
    ("charge", with_change(CHARGE, "charge", DROP)),
    ("charge", with_change(CHARGE, "v_end", "0.3")),
    ("op",     {}),
    ("op",     {"voltages": {}}),
    ("op",     {"voltages": {"v(a)": 0.9}}),
    ("op",     {"voltages": {"v(a)": "0.9", "v(vnb)": 0.0}}),
    ("op",     {"voltages": [0.9, 0.0]}),
]


@pytest.mark.parametrize("kind", GOOD)
def test_whole_figures_pass_their_check(no_ngspice, tmp_path, monkeypatch, kind):
    monkeypatch.chdir(tmp_path)
    assert check_figures(points(no_ngspice)[kind], GOOD[kind]) is None


@pytest.mark.parametrize("kind, figures", BAD,
                         ids=[f"{kind}-{i}" for i, (kind, _) in enumerate(BAD)])
def test_figures_missing_or_mistyped_fail_their_check(no_ngspice, tmp_path, monkeypatch, kind, figures):
    monkeypatch.chdir(tmp_path)
    assert check_figures(points(no_ngspice)[kind], figures)


def test_a_point_of_an_unknown_kind_fails_its_check(no_ngspice, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    circuit = Circuit.build("* checked\nR1 a 0 1k\n", {})
    assert "no check" in check_figures(Point.make(circuit, {}, "op", None, (), "nokind"), OP)


def answer_every_point(batch, run_root):
    return [Outcome(p.key, GOOD[p.measure]) for p in batch]


def test_entries_lacking_a_figure_are_removed_and_run_again(no_ngspice, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(executor, "run_batch", answer_every_point)
    by_kind = points(no_ngspice)
    cache = Cache(tmp_path / "build" / "cache")
    cache.put(by_kind["strike"].key, {})
    cache.put(by_kind["op"].key, OP)
    cache._path(by_kind["op"].key).write_text('{"figures": {"voltages": {}}}')
    cache.put(by_kind["charge"].key, CHARGE)

    with ThreadPoolExecutor(max_workers=1) as pool:
        runner = Runner(tmp_path / "build", workers=1, executor=pool, progress=False)
        figures = runner.run(list(by_kind.values()))
    assert figures == {p.key: GOOD[kind] for kind, p in by_kind.items()}
    assert (runner.cache.garbled, runner.cache.hits, runner.simulated) == (2, 1, 2)
    again = Cache(tmp_path / "build" / "cache")
    assert again.get(by_kind["strike"].key) == STRIKE and again.garbled == 0


def test_unreadable_entry_counts_as_garbled(tmp_path):
    cache = Cache(tmp_path)
    cache.put(KEY, FIGURES)
    (tmp_path / KEY[:2] / f"{KEY}.json").write_text("{not json")
    assert cache.get(KEY) is None and cache.garbled == 1


def test_entry_nested_past_the_parser_depth_is_garbled(tmp_path):
    cache = Cache(tmp_path)
    cache.put(KEY, FIGURES)
    (tmp_path / KEY[:2] / f"{KEY}.json").write_text("[" * 200000 + "]" * 200000)
    assert cache.get(KEY) is None and cache.garbled == 1
    assert not (tmp_path / KEY[:2] / f"{KEY}.json").exists()


def test_folder_in_place_of_an_entry_is_removed_and_the_entry_written(tmp_path):
    cache = Cache(tmp_path)
    (tmp_path / KEY[:2] / f"{KEY}.json" / "inner").mkdir(parents=True)
    assert cache.get(KEY) is None and cache.garbled == 1
    cache.put(KEY, FIGURES)
    assert cache.get(KEY) == FIGURES
    assert [p.name for p in (tmp_path / KEY[:2]).iterdir()] == [f"{KEY}.json"]
