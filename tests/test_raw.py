# =============================================================================
# test_raw.py : reading ngspice raw files
# =============================================================================
import subprocess

import numpy as np
import pytest

from asqcrit.raw import RawError, read_raw

DECK = """\
* r-c step
V1 in 0 PULSE(0 1 1n 0.1n 0.1n 5n 20n)
R1 in out 1k
C1 out 0 1p
.control
tran 0.1n 10n
write rc.raw v(in) v(out)
quit
.endc
.end
"""
NAMES = ["time", "v(in)", "v(out)"]


# the one ngspice run of this file
@pytest.fixture(scope="module")
def good(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    (folder / "rc.cir").write_text(DECK)
    subprocess.run(["ngspice", "-b", "rc.cir"], cwd=folder, capture_output=True,
                   stdin=subprocess.DEVNULL, check=True, timeout=60)
    return folder / "rc.raw"


def test_good_file_gives_equal_float_arrays(good):
    traces = read_raw(good, NAMES)
    assert set(traces) == set(NAMES)
    assert {wave.dtype for wave in traces.values()} == {np.dtype(float)}
    assert len({wave.size for wave in traces.values()}) == 1
    # five time constants of charge
    assert traces["v(out)"].max() == pytest.approx(1.0, abs=0.01)


def test_names_are_matched_without_case(good):
    assert "v(out)" in read_raw(good, ["V(OUT)"])


def test_missing_file_raises(tmp_path):
    with pytest.raises(RawError, match="missing"):
        read_raw(tmp_path / "none.raw", NAMES)


def test_random_bytes_raise(tmp_path):
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(np.random.default_rng(7).bytes(2000))
    with pytest.raises(RawError):
        read_raw(garbled, NAMES)


@pytest.mark.parametrize("keep", [0.0, 0.5, 0.999])
def test_truncated_binary_raises(good, tmp_path, keep):
    data = good.read_bytes()
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[:start + int((len(data) - start) * keep)])
    with pytest.raises(RawError):
        read_raw(cut, NAMES)


def test_missing_trace_raises(good):
    with pytest.raises(RawError, match="v\\(nowhere\\)"):
        read_raw(good, ["time", "v(nowhere)"])
