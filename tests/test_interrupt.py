# =============================================================================
# test_interrupt.py : SIGINT and SIGTERM during a running batch
# =============================================================================
import os
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from asqcrit import deck, executor
from asqcrit.cache import Cache
from asqcrit.deck import Circuit, Point
from asqcrit.executor import Runner
from asqcrit.signals import Interrupted, deferred_signals, stopping_on_signals
from asqcrit.ngspice import Outcome

from conftest import decks_run

POLLS = 600      # tenths of a second that a test waits for a child to appear


def state(pid: int) -> str:
    """Process state letter, or X for a process that no longer exists."""
    try:
        return Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except (FileNotFoundError, ProcessLookupError):
        return "X"


def gone(pids) -> bool:
    for _ in range(50):
        if all(state(p) in "XZ" for p in pids):
            return True
        time.sleep(0.1)
    return False


def children(pid: int) -> list[int]:
    found = []
    for entry in Path("/proc").iterdir():
        if entry.name.isdigit():
            try:
                fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
            except OSError:
                continue
            if int(fields[1]) == pid:
                found.append(int(entry.name))
    return found


def wait_for(check) -> None:
    for _ in range(POLLS):
        if check():
            return
        time.sleep(0.1)
    raise AssertionError("the awaited state never came")


def end_all(pids) -> None:
    for pid in pids:
        try:
            os.kill(pid, signal.SIGKILL)
        except ProcessLookupError:
            pass


# -----------------------------------------------------------------------------
# Runner
# -----------------------------------------------------------------------------
def batch_with_a_slow_circuit(points, run_root):
    """Answers at once, except for the slow circuit, whose batch waits on a sleeping child."""
    if points[0].circuit.text.startswith("* slow"):
        child = subprocess.Popen(["sleep", "600"])
        (Path(run_root) / f"child.{child.pid}").write_text("")
        child.wait()
    return [Outcome(p.key, {"voltages": {"v(a)": 0.9}}) for p in points]


def op_point(title: str) -> Point:
    circuit = Circuit.build(f"* {title}\nR1 a 0 1k\n", {})
    return Point.make(circuit, {}, "op", None, (), "op", nets=("a",))


def test_sigterm_ends_the_workers_and_their_children_and_keeps_finished_points(tmp_path, monkeypatch):
    monkeypatch.setattr(deck, "ngspice_version", lambda: "ngspice-0")
    monkeypatch.setattr(executor, "run_batch", batch_with_a_slow_circuit)
    monkeypatch.chdir(tmp_path)
    fast, slow = op_point("fast"), op_point("slow")
    runner = Runner(tmp_path / "build", workers=2, progress=False)
    seen = {}

    def send():
        try:
            wait_for(lambda: list(runner.run_root.glob("child.*"))
                     and runner.cache._path(fast.key).is_file())
            seen["workers"] = list(runner._executor._processes)
            seen["children"] = [int(p.suffix[1:]) for p in runner.run_root.glob("child.*")]
        finally:
            os.kill(os.getpid(), signal.SIGTERM)

    try:
        with stopping_on_signals(restore_after_stop=True):
            threading.Thread(target=send, daemon=True).start()
            with pytest.raises(Interrupted) as stop:
                runner.run([fast, slow])
        assert stop.value.signum == signal.SIGTERM
        assert gone(seen["workers"]) and gone(seen["children"])
        assert Cache(tmp_path / "build" / "cache").get(fast.key) == {"voltages": {"v(a)": 0.9}}
        assert Cache(tmp_path / "build" / "cache").get(slow.key) is None
    finally:
        end_all(seen.get("children", []))
        runner.close()


def test_signal_handlers_are_restored(monkeypatch):
    before = signal.getsignal(signal.SIGTERM), signal.getsignal(signal.SIGINT)
    with stopping_on_signals(restore_after_stop=True):
        assert signal.getsignal(signal.SIGTERM) not in before
    assert (signal.getsignal(signal.SIGTERM), signal.getsignal(signal.SIGINT)) == before


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
SEQUENCES = {
    "SIGINT":         [signal.SIGINT],
    "SIGTERM":        [signal.SIGTERM],
    "SIGINT-SIGTERM": [signal.SIGINT, signal.SIGTERM],
    "SIGTERM-SIGINT": [signal.SIGTERM, signal.SIGINT],
}


@pytest.mark.parametrize("sequence", SEQUENCES)
def test_a_signal_ends_the_study_its_workers_and_its_ngspice_runs(tmp_path, stand_in, monkeypatch, sequence):
    signals = SEQUENCES[sequence]
    proc, runs, workers, err = stopped_study(tmp_path, stand_in, monkeypatch, signals)
    assert proc.returncode == 128 + signals[0]
    assert "Traceback" not in err
    assert err.strip().splitlines()[-1].startswith(f"asqcrit: stopped by {signals[0].name}")
    assert gone(runs) and gone(workers)
    assert not (tmp_path / "reports").exists() and not (tmp_path / "tables").exists()


def test_workers_and_their_ngspice_runs_end_with_a_killed_study(tmp_path, stand_in, monkeypatch):
    proc, runs, workers, _ = stopped_study(tmp_path, stand_in, monkeypatch, [signal.SIGKILL])
    assert proc.returncode == -signal.SIGKILL
    assert gone(runs) and gone(workers)


def stopped_study(tmp_path, stand_in, monkeypatch, signals):
    """A study whose operating points sleep in the stand-in, sent the signals 3 ms apart."""
    monkeypatch.setenv("ASQ_STAND_IN", "sleep")
    argv = [sys.executable, "-m", "asqcrit", "--build", str(tmp_path / "build"), "--workers", "2",
            "study", "--cells", "clkinvkapwr_8", "inputiso1p_1", "--corners", "tt_025C_1v80",
            "--reports", str(tmp_path / "reports"), "--tables", str(tmp_path / "tables")]
    proc = subprocess.Popen(argv, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    runs, workers, err = [], [], ""
    try:
        # one batch for each cell's operating points
        wait_for(lambda: len(decks_run(stand_in)) == 2)
        runs = [int(p.suffix[1:]) for p in decks_run(stand_in)]
        workers = children(proc.pid)
        for signum in signals:
            proc.send_signal(signum)
            time.sleep(0.003)
        _, err = proc.communicate(timeout=60)
    finally:
        # what is left holds the pipes open, so it is ended before the last read
        if proc.poll() is None:
            proc.kill()
        if not gone(runs + workers):
            end_all(runs + workers)
            proc.communicate(timeout=60)
            raise AssertionError("processes of the study were left running")
    return proc, runs, workers, err


# -----------------------------------------------------------------------------
# Signal handlers
# -----------------------------------------------------------------------------
def test_a_second_signal_while_stopping_is_ignored():
    with stopping_on_signals(restore_after_stop=True):
        with pytest.raises(Interrupted) as first:
            os.kill(os.getpid(), signal.SIGTERM)
            time.sleep(1)
        os.kill(os.getpid(), signal.SIGINT)
        time.sleep(0.05)
    assert first.value.signum == signal.SIGTERM and not first.value.published


def test_a_signal_while_deferred_is_raised_after_the_block():
    done = []
    with stopping_on_signals(restore_after_stop=True):
        with pytest.raises(Interrupted) as stop:
            with deferred_signals(published=True):
                os.kill(os.getpid(), signal.SIGINT)
                time.sleep(0.05)
                done.append("block ran to its end")
    assert done and stop.value.signum == signal.SIGINT and stop.value.published
    with stopping_on_signals(restore_after_stop=True):
        with pytest.raises(Interrupted) as stop:
            with deferred_signals():
                os.kill(os.getpid(), signal.SIGTERM)
                time.sleep(0.05)
    assert stop.value.signum == signal.SIGTERM and not stop.value.published


def test_a_fault_inside_a_deferred_block_is_raised_and_not_the_signal():
    with stopping_on_signals(restore_after_stop=True):
        with pytest.raises(OSError):
            with deferred_signals():
                os.kill(os.getpid(), signal.SIGTERM)
                time.sleep(0.05)
                raise OSError("disk full")


@pytest.fixture
def kept_handlers():
    """The test's SIGINT and SIGTERM handlers, put back after it."""
    before = {s: signal.getsignal(s) for s in (signal.SIGINT, signal.SIGTERM)}
    yield before
    for s, handler in before.items():
        signal.signal(s, handler)


def test_after_a_stop_both_signals_stay_ignored_through_the_exit(kept_handlers):
    with pytest.raises(Interrupted):
        with stopping_on_signals():
            os.kill(os.getpid(), signal.SIGTERM)
            time.sleep(1)
    assert {signal.getsignal(s) for s in kept_handlers} == {signal.SIG_IGN}


def test_after_a_deferred_signal_both_signals_are_ignored():
    with stopping_on_signals(restore_after_stop=True):
        with pytest.raises(Interrupted):
            with deferred_signals():
                os.kill(os.getpid(), signal.SIGTERM)
                time.sleep(0.05)
            assert False, "the held signal was not raised"
        assert {signal.getsignal(s) for s in (signal.SIGINT, signal.SIGTERM)} == {signal.SIG_IGN}


@pytest.mark.parametrize("command, published, says", [
    ("study", False, "no report or lookup file was written"),
    ("study", True,  "once the reports and lookup files were in place"),
    ("rows",  False, "no rows file was written"),
    ("bench", False, "finished points are kept in the cache"),
])
def test_each_command_says_what_a_stop_left(monkeypatch, capsys, kept_handlers, command, published, says):
    from asqcrit import cli, commands

    def stopped(argv):
        stop = Interrupted(signal.SIGTERM, published=published)
        stop.command = command
        raise stop

    monkeypatch.setattr(commands, "main", stopped)
    assert cli.main([command]) == 128 + signal.SIGTERM
    err = capsys.readouterr().err
    assert err.startswith("asqcrit: stopped by SIGTERM") and says in err and err.count("\n") == 1


# a signal while the commands are imported, from a finder that sends it then
IMPORT_STOP = """
import importlib.abc, os, signal, sys, time
class Stop(importlib.abc.MetaPathFinder):
    def find_spec(self, name, path, target=None):
        if name == "asqcrit.commands":
            os.kill(os.getpid(), signal.SIGINT)
            time.sleep(0.2)
        return None
sys.meta_path.insert(0, Stop())
from asqcrit.cli import main
sys.exit(main(["lookup", "none.json", "--let", "1", "--load", "1"]))
"""


def test_a_signal_while_the_commands_load_is_a_clean_stop(tmp_path):
    proc = subprocess.run([sys.executable, "-c", IMPORT_STOP], capture_output=True, text=True,
                          cwd=tmp_path, timeout=120)
    assert proc.returncode == 128 + signal.SIGINT
    assert proc.stderr == "asqcrit: stopped by SIGINT\n"


def test_the_process_entry_ignores_signals_once_its_command_has_ended(tmp_path, capsys, kept_handlers):
    from asqcrit import cli

    lookup = ["lookup", str(tmp_path / "none.json"), "--let", "1", "--load", "1"]
    assert cli.main(lookup, ignore_after=True) == 1
    assert {signal.getsignal(s) for s in kept_handlers} == {signal.SIG_IGN}
    for s, handler in kept_handlers.items():
        signal.signal(s, handler)
    assert cli.main(lookup) == 1
    assert {s: signal.getsignal(s) for s in kept_handlers} == kept_handlers
