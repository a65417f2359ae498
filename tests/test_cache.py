# =============================================================================
# test_cache.py : figure cache and the digests keying it
# =============================================================================
import json
import os

import pytest

from asqcrit import deck
from asqcrit.cache import Cache
from asqcrit.deck import Circuit, DeckError, include_digest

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
