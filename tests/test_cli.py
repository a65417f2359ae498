# =============================================================================
# test_cli.py : study arguments, paths and ngspice checked before simulating
# =============================================================================
import os
import stat
import subprocess
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

from asqcrit import commands, publish, report
from asqcrit.cli import main
from asqcrit.commands import run_record
from asqcrit.executor import Runner

from conftest import decks_run

CELL   = "clkinvkapwr_8"
CORNER = "tt_025C_1v80"


def study(tmp_path, *options, build=None, reports=None, tables=None, workers=None):
    """Arguments of a one-cell study with every path inside tmp_path."""
    front = ["--build", str(build or tmp_path / "build")]
    if workers is not None:
        front += ["--workers", workers]
    return front + ["study", "--reports", str(reports or tmp_path / "reports"),
                    "--tables", str(tables or tmp_path / "tables"), *options]


def refused(capsys, argv) -> str:
    """Error text of arguments that argparse must refuse."""
    with pytest.raises(SystemExit) as exit_info:
        main(argv)
    assert exit_info.value.code == 2
    return capsys.readouterr().err


# -----------------------------------------------------------------------------
# Arguments
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("workers", ["0", "-1"])
def test_workers_below_one_are_refused(tmp_path, capsys, stand_in, workers):
    err = refused(capsys, study(tmp_path, "--cells", CELL, "--corners", CORNER, workers=workers))
    assert "--workers" in err and "at least 1" in err
    assert decks_run(stand_in) == []


def test_one_worker_is_taken(tmp_path, capsys, stand_in):
    # the stand-in fails every deck, so the study ends in a simulation error
    assert main(study(tmp_path, "--cells", CELL, "--corners", CORNER, workers="1")) == 1
    assert len(decks_run(stand_in)) == 1


@pytest.mark.parametrize("option, values, named", [
    ("--models",  ["dexp", "dexp"],                                        "dexp"),
    ("--corners", [CORNER, CORNER],                                        CORNER),
    ("--cells",   [CELL, "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"],         "lpflow_clkinvkapwr_8"),
], ids=["models", "corners", "cells-short-and-full"])
def test_a_name_given_twice_is_refused(tmp_path, capsys, stand_in, option, values, named):
    options = {"--cells": [CELL], "--corners": [CORNER], "--models": ["dexp"]}
    options[option] = values
    argv = study(tmp_path, *[word for key, words in options.items() for word in (key, *words)])
    err = refused(capsys, argv)
    assert f"{option} names" in err and named in err and "twice" in err
    assert decks_run(stand_in) == []


@pytest.mark.parametrize("option, values", [
    ("--corners", [CORNER, "nocorner"]),
    ("--cells",   [CELL, "nocell"]),
])
def test_an_unknown_name_after_a_known_one_fails_before_any_simulation(tmp_path, capsys, stand_in,
                                                                     option, values):
    options = {"--cells": [CELL], "--corners": [CORNER]}
    options[option] = values
    err = refused(capsys, study(tmp_path, *[w for k, ws in options.items() for w in (k, *ws)]))
    assert values[1] in err
    assert decks_run(stand_in) == []
    assert not (tmp_path / "build" / "run").exists()


# -----------------------------------------------------------------------------
# Paths and ngspice
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("option", ["build", "reports", "tables"])
def test_a_folder_option_naming_a_file_fails_in_one_line_before_simulating(tmp_path, capsys,
                                                                         stand_in, option):
    blocker = tmp_path / "a_file"
    blocker.write_text("not a folder\n")
    code = main(study(tmp_path, "--cells", CELL, "--corners", CORNER, **{option: blocker}))
    err = capsys.readouterr().err
    assert code == 1
    assert err.startswith(f"asqcrit: --{option} ") and str(blocker) in err and err.count("\n") == 1
    assert decks_run(stand_in) == []


def test_a_folder_option_below_a_file_fails_in_one_line(tmp_path, capsys, stand_in):
    blocker = tmp_path / "a_file"
    blocker.write_text("not a folder\n")
    code = main(study(tmp_path, "--cells", CELL, "--corners", CORNER, reports=blocker / "reports"))
    err = capsys.readouterr().err
    assert code == 1 and err.startswith("asqcrit: --reports ") and err.count("\n") == 1
    assert decks_run(stand_in) == []


def test_a_cache_folder_that_is_a_file_fails_in_one_line_before_simulating(tmp_path, capsys, stand_in):
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "cache").write_text("not a folder\n")
    code = main(study(tmp_path, "--cells", CELL, "--corners", CORNER))
    err = capsys.readouterr().err
    assert code == 1 and err.startswith("asqcrit: --build ") and "cache" in err and err.count("\n") == 1
    assert decks_run(stand_in) == []


@pytest.mark.parametrize("reports, tables, says", [
    (".",              "tables",          "working folder"),
    ("..",             "tables",          "working folder"),
    ("out",            "out",             "separate"),
    ("out",            "out/tables",      "separate"),
    ("out/reports",    "out",             "separate"),
    ("out",            "tables",          "build folder"),
], ids=["here", "above", "same", "tables-inside", "reports-inside", "holds-build"])
def test_output_folders_that_would_swallow_others_are_refused(tmp_path, capsys, stand_in, monkeypatch,
                                                            reports, tables, says):
    work = tmp_path / "work"
    work.mkdir()
    monkeypatch.chdir(work)
    build = work / "out" / "build" if says == "build folder" else work / "build"
    code = main(study(tmp_path, "--cells", CELL, "--corners", CORNER, build=build,
                      reports=reports, tables=tables))
    err = capsys.readouterr().err
    assert code == 1 and says in err and err.count("\n") == 1
    assert decks_run(stand_in) == []


@pytest.fixture
def denied(monkeypatch):
    """Paths that os.access refuses, as for a user other than root."""
    paths = set()
    real_access = os.access
    monkeypatch.setattr(os, "access", lambda path, mode: Path(path) not in paths and real_access(path, mode))
    return paths


def test_an_output_folder_whose_parent_cannot_be_written_is_refused(tmp_path, capsys, stand_in, denied):
    parent = tmp_path / "locked"
    (parent / "reports").mkdir(parents=True)
    denied.add(parent)
    code = main(study(tmp_path, "--cells", CELL, "--corners", CORNER, reports=parent / "reports"))
    err = capsys.readouterr().err
    assert code == 1 and err.startswith("asqcrit: --reports ") and "not writable" in err
    assert decks_run(stand_in) == []


def test_a_linked_output_folder_is_replaced_behind_its_link(tmp_path):
    (tmp_path / "real_reports").mkdir()
    (tmp_path / "reports").symlink_to("real_reports")
    args = SimpleNamespace(build=str(tmp_path / "build"), reports=str(tmp_path / "reports"),
                           tables=str(tmp_path / "tables"))
    build, reports, tables = commands.output_folders(args)
    assert reports == tmp_path.resolve() / "real_reports"
    report.write_reports([], reports, tables, "asqcrit study", dict(RECORD))
    assert (tmp_path / "reports").is_symlink()
    assert (tmp_path / "reports" / "study.md").is_file()


def test_workers_and_build_may_follow_the_command(tmp_path, capsys, stand_in):
    code = main(["study", "--cells", CELL, "--corners", CORNER, "--workers", "1",
                 "--build", str(tmp_path / "later"), "--reports", str(tmp_path / "reports"),
                 "--tables", str(tmp_path / "tables")])
    assert code == 1 and (tmp_path / "later" / "run").is_dir()
    assert len(decks_run(stand_in)) == 1


@pytest.mark.parametrize("out", ["no_folder/rows.toml", "."])
def test_rows_output_that_cannot_be_written_is_refused_before_simulating(tmp_path, capsys, stand_in,
                                                                       monkeypatch, out):
    monkeypatch.chdir(tmp_path)
    code = main(["--build", str(tmp_path / "build"), "rows", "--out", out])
    assert code == 1 and capsys.readouterr().err.startswith("asqcrit: --out ")
    assert decks_run(stand_in) == []


def test_a_ring_corner_with_no_written_library_fails_before_simulating(tmp_path, capsys, stand_in):
    libraries = tmp_path / "lib"
    (libraries / CORNER).mkdir(parents=True)
    (libraries / CORNER / f"asqcrit_lpflow__{CORNER}.lib").write_text("library (x) { }\n")
    code = main(["--build", str(tmp_path / "build"), "ring", "--corners", CORNER, "tt_125C_1v80",
                 "--libraries", str(libraries), "--out", str(tmp_path / "ring.md")])
    err = capsys.readouterr().err
    assert code == 1 and err.count("\n") == 1
    assert "asqcrit_lpflow__tt_125C_1v80.lib is missing" in err and "asqcrit liberty --corners tt_125C_1v80" in err
    assert decks_run(stand_in) == [] and not (tmp_path / "ring.md").exists()


@pytest.mark.parametrize("out", ["no_folder/ring.md", ".", "ring.txt"])
def test_ring_output_that_is_no_report_file_is_refused_before_simulating(tmp_path, capsys, stand_in,
                                                                       monkeypatch, out):
    monkeypatch.chdir(tmp_path)
    code = main(["--build", str(tmp_path / "build"), "ring", "--out", out])
    assert code == 1 and capsys.readouterr().err.startswith("asqcrit: --out ")
    assert decks_run(stand_in) == []


def test_ngspice_vanishing_after_its_version_fails_in_one_line(tmp_path, capsys, stand_in, monkeypatch):
    monkeypatch.setenv("ASQ_STAND_IN", "vanish")
    # the stand-in alone on PATH, so no other ngspice is found once it is gone
    monkeypatch.setenv("PATH", str(stand_in))
    code = main(study(tmp_path, "--cells", CELL, "--corners", CORNER))
    err = capsys.readouterr().err
    assert code == 1
    assert err.startswith("asqcrit: ") and "ngspice" in err and err.count("\n") == 1
    assert not (tmp_path / "reports").exists()


# -----------------------------------------------------------------------------
# Reports
# -----------------------------------------------------------------------------
def test_a_failed_study_leaves_the_previous_reports_whole(tmp_path, capsys, stand_in):
    reports = tmp_path / "reports"
    reports.mkdir()
    (reports / "study.md").write_text("previous study\n")
    assert main(study(tmp_path, "--cells", CELL, "--corners", CORNER)) == 1
    assert [p.name for p in reports.iterdir()] == ["study.md"]
    assert (reports / "study.md").read_text() == "previous study\n"
    assert sorted(p.name for p in tmp_path.iterdir()) == ["build", "reports", "stand_in"]


RECORD = {"command": "asqcrit study", "date": "2026-12-22", "seed": 1, "workers": 2, "cores": 2,
          "seconds": 60.0, "simulated": 0, "cache_hits": 0, "repeated": 0,
          "highest_strike_let": 0.0}


def test_reports_that_fail_halfway_leave_the_previous_ones_whole(tmp_path, monkeypatch):
    reports, tables = tmp_path / "reports", tmp_path / "tables"
    reports.mkdir()
    for name in ("side_by_side.md", "side_by_side.csv", "study.md", "run_record.json"):
        (reports / name).write_text(f"previous {name}\n")

    def broken(*args):
        raise OSError("disk full")

    monkeypatch.setattr(report, "write_study", broken)
    with pytest.raises(OSError, match="disk full"):
        report.write_reports([], reports, tables, "asqcrit study", dict(RECORD))
    assert sorted(p.name for p in reports.iterdir()) == ["run_record.json", "side_by_side.csv",
                                                        "side_by_side.md", "study.md"]
    assert all(p.read_text() == f"previous {p.name}\n" for p in reports.iterdir())
    assert sorted(p.name for p in tmp_path.iterdir()) == ["reports"]


def test_published_reports_replace_the_study_files_and_keep_the_rest(tmp_path):
    reports = tmp_path / "reports"
    reports.mkdir()
    (reports / "study.md").write_text("previous study\n")
    (reports / "width_playback.png").write_text("previous histogram\n")
    (reports / "chain.md").write_text("capture table\n")
    report.write_reports([], reports, tmp_path / "tables", "asqcrit study", dict(RECORD))
    names = sorted(p.name for p in reports.iterdir())
    # no histogram this time, so the previous one must not stand beside the new study
    assert names == ["chain.md", "run_record.json", "side_by_side.csv", "side_by_side.md", "study.md"]
    assert (reports / "study.md").read_text() != "previous study\n"
    assert (reports / "chain.md").read_text() == "capture table\n"
    assert sorted(p.name for p in tmp_path.iterdir()) == ["reports", "tables"]


def test_publish_drops_owned_files_not_written_again_and_keeps_others(tmp_path):
    target, staged = tmp_path / "tables", tmp_path / ".tables.partial"
    (target / "tt_025C_1v80").mkdir(parents=True)
    (target / "tt_025C_1v80" / "ran_again.json").write_text("old\n")
    (target / "tt_025C_1v80" / "left_out_now.json").write_text("old\n")
    (target / "tt_025C_1v80" / "other_cell.json").write_text("old\n")
    (staged / "tt_025C_1v80").mkdir(parents=True)
    (staged / "tt_025C_1v80" / "ran_again.json").write_text("new\n")
    owned = {"tt_025C_1v80/ran_again.json", "tt_025C_1v80/left_out_now.json"}
    publish.publish([(staged, target, owned)])
    files = {p.name: p.read_text() for p in (target / "tt_025C_1v80").iterdir()}
    assert files == {"ran_again.json": "new\n", "other_cell.json": "old\n"}
    assert sorted(p.name for p in tmp_path.iterdir()) == ["tables"]


def test_publish_into_a_new_folder(tmp_path):
    staged = tmp_path / ".reports.partial"
    staged.mkdir()
    (staged / "study.md").write_text("new\n")
    publish.publish([(staged, tmp_path / "deep" / "reports", {"study.md"})])
    assert (tmp_path / "deep" / "reports" / "study.md").read_text() == "new\n"
    assert not staged.exists()


def test_a_failed_second_move_puts_the_first_target_back(tmp_path, monkeypatch):
    targets = [tmp_path / "tables", tmp_path / "reports"]
    staged = [tmp_path / ".tables.partial", tmp_path / ".reports.partial"]
    for folder, new in zip(targets, staged):
        folder.mkdir()
        (folder / "old.txt").write_text("old\n")
        new.mkdir()
        (new / "new.txt").write_text("new\n")
    real_replace = os.replace

    def replace(source, destination):
        if Path(source) == staged[1]:
            raise OSError("no space left")
        real_replace(source, destination)

    monkeypatch.setattr(publish.os, "replace", replace)
    with pytest.raises(OSError, match="no space left"):
        publish.publish([(staged[0], targets[0], {"old.txt"}), (staged[1], targets[1], {"old.txt"})])
    for folder, new in zip(targets, staged):
        assert [p.name for p in folder.iterdir()] == ["old.txt"]
        assert [p.name for p in new.iterdir()] == ["new.txt"]
    assert sorted(p.name for p in tmp_path.iterdir()) == [".reports.partial", ".tables.partial",
                                                          "reports", "tables"]


def test_staging_folder_takes_the_mode_of_its_target(tmp_path):
    target = tmp_path / "reports"
    target.mkdir(mode=0o755)
    target.chmod(0o751)
    staged = publish.stage(target)
    assert stat.S_IMODE(staged.stat().st_mode) == 0o751


def test_leftovers_of_ended_processes_are_cleared_and_others_kept(tmp_path):
    ended = subprocess.Popen(["true"])
    ended.wait()
    target = tmp_path / "reports"
    target.mkdir()
    names = [f".reports.partial-{ended.pid}-aaaa", f".reports.old-{ended.pid}-bbbb",
             f".reports.partial-{os.getpid()}-cccc", ".reports.partial-1-dddd", ".reports.notes-1"]
    for name in names:
        (tmp_path / name).mkdir()
    staged = publish.stage(target)
    left = sorted(p.name for p in tmp_path.iterdir())
    assert left == sorted(names[2:] + [staged.name, "reports"])


def test_an_old_folder_left_between_the_renames_is_put_back(tmp_path):
    ended = subprocess.Popen(["true"])
    ended.wait()
    old = tmp_path / f".reports.old-{ended.pid}-bbbb"
    old.mkdir()
    (old / "chain.md").write_text("capture table\n")
    (tmp_path / f".reports.partial-{ended.pid}-aaaa").mkdir()
    staged = publish.stage(tmp_path / "reports")
    (staged / "study.md").write_text("new\n")
    publish.publish([(staged, tmp_path / "reports", {"study.md"})])
    assert sorted(p.name for p in (tmp_path / "reports").iterdir()) == ["chain.md", "study.md"]
    assert sorted(p.name for p in tmp_path.iterdir()) == ["reports"]


def test_an_old_folder_with_a_read_only_folder_is_removed(tmp_path, monkeypatch):
    real_unlink = os.unlink

    def unlink(path, *args, **kwargs):
        # as for a user other than root, a read-only folder keeps its files
        folder = kwargs.get("dir_fd")
        mode = os.fstat(folder).st_mode if folder is not None else os.stat(Path(path).parent).st_mode
        if not mode & stat.S_IWUSR:
            raise PermissionError(13, "Permission denied", str(path))
        real_unlink(path, *args, **kwargs)

    monkeypatch.setattr(os, "unlink", unlink)
    target = tmp_path / "reports"
    (target / "frozen").mkdir(parents=True)
    (target / "frozen" / "notes.txt").write_text("kept\n")
    (target / "frozen").chmod(0o555)
    staged = publish.stage(target)
    publish.publish([(staged, target, set())])
    assert (target / "frozen" / "notes.txt").read_text() == "kept\n"
    assert stat.S_IMODE((target / "frozen").stat().st_mode) == 0o555
    assert sorted(p.name for p in tmp_path.iterdir()) == ["reports"]


def test_an_unreadable_entry_of_an_output_folder_is_refused_before_simulating(tmp_path, capsys, stand_in,
                                                                            denied):
    (tmp_path / "reports" / "closed").mkdir(parents=True)
    (tmp_path / "reports" / "foreign.txt").write_text("not ours\n")
    denied.add((tmp_path / "reports" / "foreign.txt").resolve())
    code = main(study(tmp_path, "--cells", CELL, "--corners", CORNER))
    err = capsys.readouterr().err
    assert code == 1 and err.startswith("asqcrit: --reports ") and "foreign.txt" in err
    assert decks_run(stand_in) == []


def test_publish_refuses_a_folder_that_cannot_be_listed(tmp_path, denied):
    target, staged = tmp_path / "reports", tmp_path / ".reports.partial"
    (target / "closed").mkdir(parents=True)
    staged.mkdir()
    denied.add(target / "closed")
    with pytest.raises(publish.PublishError, match="closed"):
        publish.publish([(staged, target, set())])
    assert (target / "closed").is_dir()


def test_run_record_counts_garbled_cache_entries(tmp_path):
    runner = Runner(tmp_path / "build", workers=1, progress=False)
    runner.cache.garbled = 3
    args = SimpleNamespace(corners=[CORNER], cells=[CELL], models=["dexp"], scheduler=None)
    record = run_record(args, runner, [], "asqcrit study", time.time())
    assert record["garbled_cache_entries"] == 3 and record["workers"] == 1


def test_carry_over_keeps_links_empty_folders_and_modes(tmp_path):
    target = tmp_path / "reports"
    (target / "shared").mkdir(parents=True)
    (target / "shared").chmod(0o2770)
    (target / "private").mkdir()
    (target / "private" / "notes.txt").write_text("kept\n")
    (target / "private").chmod(0o700)
    (target / "empty").mkdir()
    (target / "linked").symlink_to("shared")
    (target / "study.md").write_text("previous study\n")
    staged = publish.stage(target)
    (staged / "study.md").write_text("new study\n")
    publish.publish([(staged, target, {"study.md"})])
    modes = {name: stat.S_IMODE((target / name).stat().st_mode) for name in ("shared", "private")}
    assert modes == {"shared": 0o2770, "private": 0o700}
    assert (target / "empty").is_dir() and os.readlink(target / "linked") == "shared"
    assert (target / "private" / "notes.txt").read_text() == "kept\n"
    assert (target / "study.md").read_text() == "new study\n"


def test_every_lookup_file_of_a_cell_and_corner_that_ran_is_owned():
    owned = report.lookup_files_of({"corners": [CORNER], "cells": ["sky130_fd_sc_hd__lpflow_isobufsrc_1"]})
    assert owned(f"{CORNER}/isobufsrc_1.A9.y_n.json")
    assert not owned(f"{CORNER}/isobufsrc_4.A0.y_n.json")
    assert not owned(f"tt_125C_1v80/isobufsrc_1.A0.y_n.json")
    assert not owned(f"{CORNER}/isobufsrc_1.A0.y_n.txt")
    assert not owned(CORNER)


def test_a_lookup_file_of_a_case_no_longer_found_goes(tmp_path):
    tables = tmp_path / "tables"
    (tables / CORNER).mkdir(parents=True)
    (tables / CORNER / "clkinvkapwr_8.A9.y_n.json").write_text("stale\n")
    (tables / CORNER / "isobufsrc_1.A0.y_n.json").write_text("other cell\n")
    record = dict(RECORD, corners=[CORNER], cells=["sky130_fd_sc_hd__lpflow_clkinvkapwr_8"])
    report.write_reports([], tmp_path / "reports", tables, "asqcrit study", record)
    assert [p.name for p in (tables / CORNER).iterdir()] == ["isobufsrc_1.A0.y_n.json"]


@pytest.fixture
def mount_at(monkeypatch):
    """Makes one folder read as a mount point."""
    points = []
    real = os.path.ismount
    monkeypatch.setattr(publish.os.path, "ismount", lambda path: Path(path) in points or real(path))
    return points


@pytest.mark.parametrize("where", ["reports", "reports/mnt"])
def test_an_output_folder_that_is_or_holds_a_mount_is_refused_before_simulating(tmp_path, capsys, stand_in,
                                                                              mount_at, where):
    (tmp_path / "reports" / "mnt").mkdir(parents=True)
    mount_at.append((tmp_path / where).resolve())
    code = main(study(tmp_path, "--cells", CELL, "--corners", CORNER))
    err = capsys.readouterr().err
    assert code == 1 and err.startswith("asqcrit: --reports ") and "mount point" in err
    assert decks_run(stand_in) == []


def test_publish_refuses_a_target_that_holds_a_mount(tmp_path, mount_at):
    target, staged = tmp_path / "reports", tmp_path / ".reports.partial"
    (target / "mnt").mkdir(parents=True)
    (target / "mnt" / "data").write_text("precious\n")
    staged.mkdir()
    mount_at.append(target / "mnt")
    with pytest.raises(publish.PublishError, match="mount point"):
        publish.publish([(staged, target, set())])
    assert (target / "mnt" / "data").read_text() == "precious\n" and list(staged.iterdir()) == []


def test_leftovers_named_for_process_zero_or_linked_are_cleared(tmp_path):
    (tmp_path / ".reports.partial-0-aaaa").mkdir()
    (tmp_path / "elsewhere").mkdir()
    ended = subprocess.Popen(["true"])
    ended.wait()
    (tmp_path / f".reports.old-{ended.pid}-bbbb").symlink_to("elsewhere")
    staged = publish.stage(tmp_path / "reports")
    assert sorted(p.name for p in tmp_path.iterdir()) == sorted(["elsewhere", staged.name])
    assert (tmp_path / "elsewhere").is_dir()


def test_output_paths_under_home_are_expanded(tmp_path, monkeypatch):
    monkeypatch.setenv("HOME", str(tmp_path))
    monkeypatch.chdir(tmp_path)
    args = SimpleNamespace(build="~/build", reports="~/rep", tables="~/tables")
    build, reports, tables = commands.output_folders(args)
    assert reports == tmp_path.resolve() / "rep" and not (tmp_path / "~").exists()


# -----------------------------------------------------------------------------
# Recorded command
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("argv, expected", [
    (["chain", "--build", "/tmp/x", "--workers", "8", "--out", "/tmp/c.md"], "asqcrit chain"),
    (["chain", "--build=/tmp/x", "--corners", "tt_025C_1v80", "--out=/tmp/c.md"],
     "asqcrit chain --corners tt_025C_1v80"),
    (["--workers", "2", "study", "--cells", "inputiso1p_1", "--scheduler", "tcp://h:1"],
     "asqcrit study --cells inputiso1p_1"),
    (["ring", "--libraries", "build/lib", "--workers"], "asqcrit ring --libraries build/lib"),
    (["study", "--cells", "a b"], "asqcrit study --cells 'a b'"),
])
def test_a_recorded_command_leaves_out_the_placing_options(argv, expected):
    from asqcrit.commands import recorded_command
    assert recorded_command(argv) == expected


# -----------------------------------------------------------------------------
# The strike bench's struck nodes (the CI sample's third cut)
# -----------------------------------------------------------------------------
def _case(node, polarity="n"):
    return SimpleNamespace(junction=SimpleNamespace(node=node, polarity=polarity))


@pytest.mark.parametrize("nodes, kept", [(("X",), 2), (("a_68_297#", "X"), 3), (("X", "a_68_297#"), 3)])
def test_the_cases_struck_on_the_named_nodes_are_kept(nodes, kept):
    from asqcrit.corner import struck_on
    cases = [_case("X"), _case("a_150_297#", "p"), _case("a_68_297#"), _case("X", "p")]
    chosen = struck_on(cases, nodes)
    assert len(chosen) == kept and all(c.junction.node in nodes for c in chosen)


def test_a_named_node_that_no_case_strikes_fails():
    from asqcrit.corner import struck_on
    from asqcrit.study import StudyError
    with pytest.raises(StudyError, match=r"no case is struck on a_68_297; struck nodes: X, a_150_297#"):
        struck_on([_case("X"), _case("a_150_297#", "p")], ("X", "a_68_297"))


def test_nodes_are_refused_for_a_bench_other_than_the_strike(tmp_path, capsys, stand_in):
    code = main(["--build", str(tmp_path / "build"), "bench", "let_to_charge", "--nodes", "X"])
    assert code == 1 and "--nodes chooses the struck nodes of the strike bench" in capsys.readouterr().err
    assert decks_run(stand_in) == []


def test_the_sign_off_strikes_the_nodes_that_the_rows_are_written_for():
    import shlex
    import tomllib
    config = tomllib.loads((Path(__file__).parents[1] / "signoff" / "set.toml").read_text())
    (bench,) = [b for b in config["bench"] if b["name"] == "strike_inputiso1p_1"]
    words = shlex.split(bench["command"])
    nodes = tuple(words[words.index("--nodes") + 1:])
    assert nodes == commands.CUT_NODES["sky130_fd_sc_hd__lpflow_inputiso1p_1"]
