# =============================================================================
# test_sim.py : ngspice runs, failure signals and second simulations
# =============================================================================
import dataclasses
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from asqcrit import bench, corner, study
from asqcrit.cli import main
from asqcrit import strike as s
from asqcrit.deck import Circuit, Point, SPICEINIT, batch_deck, fmt
from asqcrit.executor import Runner, SimulationError
from asqcrit.kit import kit_setup
from asqcrit.ngspice import run_batch
from asqcrit.raw import read_raw
from asqcrit.search import Bisection

from conftest import CASES

CORNER = "tt_025C_1v80"
INV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
ISO = "sky130_fd_sc_hd__lpflow_inputiso1p_1"


def case_point(text_file, values, analysis, stop, saves=("v(n)",)):
    text = (CASES / text_file).read_text()
    defaults = {m.group(1): 0.0 for m in re.finditer(r"^\.param (\w+)=", text, re.M)}
    circuit = Circuit.build(text, defaults)
    return Point.make(circuit, values, analysis, stop, saves, "charge", node="v(n)", cap=1e-12)


# -----------------------------------------------------------------------------
# Failure signals
# -----------------------------------------------------------------------------
def test_timestep_abort_fails_every_point(tmp_path):
    points = [case_point("timestep_abort.spice", {"cap": c}, "tran 1n 1u 0 1n uic", 1e-6)
              for c in (1e-12, 2e-12)]
    outcomes = run_batch(points, tmp_path)
    assert [o.figures for o in outcomes] == [None, None]
    assert all("Timestep too small" in o.error for o in outcomes)


def test_tolerant_runner_returns_failures_and_caches_none(tmp_path):
    points = [case_point("timestep_abort.spice", {"cap": c}, "tran 1n 1u 0 1n uic", 1e-6)
              for c in (1e-12, 2e-12)]
    run = Runner(tmp_path / "build", workers=1, progress=False)
    try:
        figures = run.run(points, tolerate=True)
        assert all("Timestep too small" in figures[p.key]["error"] for p in points)
        assert all(run.cache.get(p.key) is None for p in points)
        # a failed point is not simulated again in the same process
        simulated = run.simulated
        assert run.run(points, tolerate=True) == figures and run.simulated == simulated
        with pytest.raises(SimulationError):
            run.run(points)
    finally:
        run.close()


def test_singular_operating_point_fails(tmp_path):
    point = case_point("singular_op.spice", {"high": 2.0}, "tran 1n 1u", 1e-6)
    (outcome,) = run_batch([point], tmp_path)
    assert outcome.figures is None
    assert re.search(r"aborted|error|singular", outcome.error, re.I)


def test_raw_short_of_stop_time_fails(tmp_path):
    point = case_point("rc.spice", {"res": 1e3}, "tran 1p 2n 0 1p", 4e-9)
    (outcome,) = run_batch([point], tmp_path)
    assert outcome.figures is None
    assert "short of the stop time" in outcome.error


def test_complete_run_passes(tmp_path):
    point = case_point("rc.spice", {"res": 1e3}, "tran 1p 4n 0 1p", 4e-9)
    (outcome,) = run_batch([point], tmp_path)
    assert outcome.figures is not None
    assert not list(tmp_path.iterdir())


# -----------------------------------------------------------------------------
# Current models
# -----------------------------------------------------------------------------
def test_exchanged_time_constants_give_one_waveform(tmp_path):
    forward = s.DoubleExponential(tau_r=2e-12, tau_f=70e-12)
    backward = s.DoubleExponential(tau_r=70e-12, tau_f=2e-12)
    charge = s.charge_from_let(10, 1.5)
    text = "\n".join([
        "* exchanged time constants",
        f".param q={fmt(charge)}",
        "C1 one 0 1p", "C2 two 0 1p",
        forward.element("one", "0", "one", "q"),
        backward.element("two", "0", "two", "q"),
        ".control", "tran 1p 2.1n 0 1p", "write swap.raw v(one) v(two)", ".endc", ".end", ""])
    (tmp_path / "swap.sp").write_text(text)
    subprocess.run(["ngspice", "-b", "swap.sp"], cwd=tmp_path, capture_output=True, check=True)
    traces = read_raw(tmp_path / "swap.raw", ["time", "v(one)", "v(two)"])
    assert np.max(np.abs(traces["v(one)"] - traces["v(two)"])) < 1e-9
    assert traces["v(one)"][-1] * 1e-12 == pytest.approx(charge, rel=0.002, abs=0)


def test_hand_value_of_bias_model():
    tau1, tau2, duration = 0.5e-12, 70e-12, 1.5e-12
    deposited = s.charge_from_let(10, 1.5)
    imax = deposited / ((duration + tau2 - tau1) - (tau2 - tau1) * np.exp(-duration / tau1))
    delivered = imax * (duration + tau2 - tau1) * 2000 / 2100
    assert deposited * 1e12 == pytest.approx(0.15525, rel=1e-9)
    assert delivered * 1e12 == pytest.approx(0.15543, abs=5e-6)


@pytest.mark.parametrize("name, low, high", [("dexp", 0.1537, 0.1568), ("bias", 0.1539, 0.1570)])
def test_delivered_charge_by_simulation(runner, name, low, high):
    setup = kit_setup(CORNER, [])
    charge = bench.delivered_charge(runner, setup, name) * 1e12
    assert low <= charge <= high


# -----------------------------------------------------------------------------
# Rendered decks
# -----------------------------------------------------------------------------
def test_decks_hold_no_lib_and_bias_instances_set_start():
    setup = kit_setup(CORNER, [INV, ISO])
    circuits = study.build_circuits(setup, [INV, ISO], ["dexp", "bias"])
    texts = [sc.circuit(j).text for sc in circuits.values() for j in sc.junctions]
    texts += [bench.charge_point(setup, s.model(m)).circuit.text for m in ("dexp", "bias")]
    for text in texts:
        assert not re.search(r"^\s*\.lib\b", text, re.I | re.M)
    instances = [line for text in texts for line in text.splitlines()
                 if line.startswith("X") and "Bias_Dep_SET" in line]
    assert instances
    assert all("see_start_time=1e-10" in line for line in instances)
    for sc in circuits.values():
        if sc.model.name == "bias":
            assert all(".options vntol=1e-10 abstol=1e-15" in sc.circuit(j).text for j in sc.junctions)


def test_included_file_change_changes_key(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "inner.spice").write_text("R1 a 0 1k\n")
    text = "* key\n.include inner.spice\n"
    before = Circuit.build(text, {}).key
    (tmp_path / "inner.spice").write_text("R1 a 0 2k\n")
    assert Circuit.build(text, {}).key != before


# -----------------------------------------------------------------------------
# Struck junctions
# -----------------------------------------------------------------------------
def test_series_stack_output_junction_is_struck(runner):
    nand = study.cell_spec("inputiso0n_1")
    setup = kit_setup(CORNER, [nand.name])
    circuit = study.StrikeCircuit(setup, nand, s.model("dexp"))
    cases = study.find_cases(runner, setup, {nand.name: circuit})
    struck = {(c.cell.state_name(c.state), c.junction.node, c.junction.polarity) for c in cases}
    # output-side nfet on, ground-side nfet off: the NAND output still collects
    assert ("A1_SLEEP_B0", "a_59_75#", "n") in struck
    assert all(c.op_bias >= 0.9 for c in cases)


# -----------------------------------------------------------------------------
# Second simulations
# -----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def inverter():
    setup = kit_setup(CORNER, [INV])
    circuits = study.build_circuits(setup, [INV], ["dexp"])
    return setup, circuits[(INV, "dexp")]


def test_critical_charge_brackets_the_upset(tmp_path, inverter):
    setup, sc = inverter
    run = Runner(tmp_path / "build", workers=2, progress=False)
    try:
        (case,) = [c for c in study.find_cases(run, setup, {INV: sc}) if c.state == (0,)]
        study.critical_charges(run, {(INV, "dexp"): sc}, [case], ["dexp"])
        critical = case.results["dexp"].critical
        points = [sc.point(case.state, case.junction, critical * k, study.LOAD, case.rest_high)
                  for k in (0.995, 1.005)]
        figures = run.run(points)
    finally:
        run.close()
    assert [figures[p.key]["upset"] for p in points] == [False, True]
    # junction bias from the transient's first sample against the operating point
    assert figures[points[0].key]["bias"] == pytest.approx(case.op_bias, abs=1e-3)


def test_python_width_matches_ngspice_meas(tmp_path, inverter):
    setup, sc = inverter
    (junction,) = [j for j in sc.junctions if j.polarity == "n"]
    point = sc.point((0,), junction, s.charge_from_let(10, 1.5), study.LOAD, True)
    control = point.control().replace(
        "write", "meas tran width trig v(y) val=0.9 fall=1 targ v(y) val=0.9 rise=1\nwrite")
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    (tmp_path / "meas.sp").write_text(f"{point.circuit.text}\n.control\n{control}quit\n.endc\n.end\n")
    out = subprocess.run(["ngspice", "-b", "meas.sp"], cwd=tmp_path, capture_output=True, text=True)
    ngspice_width = float(re.search(r"^width\s*=\s*(\S+)", out.stdout, re.M).group(1))
    (outcome,) = run_batch([point], tmp_path / "run")
    assert outcome.figures["width"] == pytest.approx(ngspice_width, abs=0.5e-12)
    assert ngspice_width > 10e-12


def test_struck_node_peak_matches_ngspice_meas_max(tmp_path):
    """The p-hit on inputiso1p_1's a_150_297# (A = 0, SLEEP = 1) under the double
    exponential, below its critical charge, so that both read the whole window."""
    setup = kit_setup(CORNER, [ISO])
    sc = study.StrikeCircuit(setup, study.cell_spec(ISO), s.model("dexp"))
    junction = s.Junction("a_150_297#", "p")
    point = sc.point((0, 1), junction, 300e-15, study.LOAD, True, upset_only=True)
    node = "v(xdut.a_150_297#)"
    assert dict(point.args)["struck"] == node
    control = point.control().replace(
        "write", f"meas tran peak max {node}\nmeas tran trough min {node}\nwrite", 1)
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    (tmp_path / "meas.sp").write_text(f"{point.circuit.text}\n.control\n{control}quit\n.endc\n.end\n")
    out = subprocess.run(["ngspice", "-b", "meas.sp"], cwd=tmp_path, capture_output=True, text=True)
    peak = float(re.search(r"^peak\s*=\s*(\S+)", out.stdout, re.M).group(1))
    trough = float(re.search(r"^trough\s*=\s*(\S+)", out.stdout, re.M).group(1))
    (outcome,) = run_batch([point], tmp_path / "run")
    assert outcome.figures["upset"] is False
    assert outcome.figures["struck_peak"] == pytest.approx(peak, abs=1e-3)
    assert outcome.figures["struck_trough"] == pytest.approx(trough, abs=1e-3)
    # driven far past the n-well at VDD: the mark's case
    assert peak > 1.8 + 0.7


# -----------------------------------------------------------------------------
# Cache
# -----------------------------------------------------------------------------
def test_second_study_takes_every_point_from_cache(tmp_path):
    setup = kit_setup(CORNER, [INV])
    counts = []
    for _ in range(2):
        run = Runner(tmp_path / "build", workers=2, progress=False)
        try:
            corner.run_corner(run, setup, [INV], ["dexp"], tables=False)
        finally:
            run.close()
        counts.append((run.simulated, run.cache.hits))
    assert counts[0][0] > 0
    assert counts[1] == (0, sum(counts[0]))


# -----------------------------------------------------------------------------
# Generated sign-off rows
# -----------------------------------------------------------------------------
def test_strike_rows_match_their_generator(tmp_path):
    out = tmp_path / "rows.toml"
    assert main(["--build", str(tmp_path / "build"), "rows", "--out", str(out)]) == 0
    committed = Path(__file__).parents[1] / "signoff" / "set.strike.toml"
    assert out.read_text() == committed.read_text()


# -----------------------------------------------------------------------------
# Early end of a strike run
# -----------------------------------------------------------------------------
def test_early_end_gives_the_width_of_the_full_window(tmp_path, inverter):
    setup, sc = inverter
    (junction,) = [j for j in sc.junctions if j.polarity == "n"]
    early = sc.point((0,), junction, s.charge_from_let(10, 1.5), study.LOAD, True)
    full = dataclasses.replace(early, early=())
    upset = sc.point((0,), junction, s.charge_from_let(10, 1.5), study.LOAD, True, upset_only=True)
    outcomes = {o.key: o for o in run_batch([early, full, upset], tmp_path)}
    assert all(o.figures is not None for o in outcomes.values()), [o.error for o in outcomes.values()]
    short, whole = outcomes[early.key].figures, outcomes[full.key].figures
    assert short["width"] == pytest.approx(whole["width"], abs=0.01e-12)
    assert short["t_end"] < whole["t_end"] == pytest.approx(early.stop, rel=1e-6, abs=0)
    assert outcomes[upset.key].figures["upset"]
    assert outcomes[upset.key].figures["t_end"] < short["t_end"]


def test_run_cut_short_away_from_its_crossing_fails():
    from asqcrit.ngspice import ended_at_return

    point = Point.make(Circuit.build("* x\n", {}), {}, "tran 1p 2n", 2e-9, (), "strike", early=("a", "b"))
    time = np.array([0.0, 1e-10, 2e-10, 3e-10])
    back = {"upset": True, "returned": True, "start": 1.5e-10, "width": 1.2e-10}
    assert ended_at_return(point, time, back)
    assert not ended_at_return(point, time, {**back, "width": 0.3e-10})
    assert not ended_at_return(point, time, {**back, "returned": False, "width": None})
    assert not ended_at_return(dataclasses.replace(point, early=()), time, back)


# -----------------------------------------------------------------------------
# Latch hold states
# -----------------------------------------------------------------------------
def test_latch_holds_either_stored_level_and_flips_for_good(runner):
    latch = study.cell_spec("inputisolatch_1")
    setup = kit_setup(CORNER, [latch.name])
    sc = study.StrikeCircuit(setup, latch, s.model("dexp"))
    cases = study.find_cases(runner, setup, {latch.name: sc})
    held = {c.state: c.rest_high for c in cases}
    assert held == {state: bool(state[2]) for state in latch.states}
    (case,) = [c for c in cases if c.state == (0, 0, 1) and c.junction.node == "a_476_47#"
               and c.junction.polarity == "p"]
    item = study.Width(case, "dexp", study.LOAD, 500e-15)
    study.run_widths(runner, {(latch.name, "dexp"): sc}, [item])
    assert item.result == "latched"


def test_bias_model_strike_at_the_ceiling_at_minus_40_c_completes(runner):
    # Trapezoidal steps failed at 41 pC (LET 2638) on this junction with "Timestep
    # too small"; no strike now goes above LET 200, and one at LET 200 completes.
    setup = kit_setup("tt_n40C_1v80", [ISO])
    sc = study.StrikeCircuit(setup, study.cell_spec(ISO), s.model("bias"))
    junction = s.Junction("a_150_297#", "p")
    point = sc.point((0, 1), junction, s.charge_from_let(200.0, 1.5), 2e-15, True, upset_only=True)
    figures = runner.run([point])[point.key]
    assert figures["upset"] is False
    with pytest.raises(study.StudyError, match="outside the study's range"):
        sc.point((0, 1), junction, s.charge_from_let(2638.32528, 1.5), 2e-15, True, upset_only=True)


def test_gear_and_trapezoidal_agree_on_a_bias_model_width(runner, monkeypatch):
    setup = kit_setup(CORNER, [ISO])
    junction = s.Junction("a_68_297#", "p")
    charge = s.charge_from_let(10.0, 1.5)
    assert "method=gear" in s.BiasDependent.options
    widths = []
    for options in (s.BiasDependent.options, s.BiasDependent.options.replace(" method=gear", "")):
        monkeypatch.setattr(s.BiasDependent, "options", options)
        sc = study.StrikeCircuit(setup, study.cell_spec(ISO), s.model("bias"))
        point = sc.point((1, 1), junction, charge, 2e-15, True)
        widths.append(runner.run([point])[point.key]["width"])
    assert widths[0] == pytest.approx(widths[1], rel=5e-3, abs=0)
    assert 150e-12 < widths[0] < 250e-12


# -----------------------------------------------------------------------------
# Step count limit and repeated points
# -----------------------------------------------------------------------------
def inverter_point(charge=50e-15):
    setup = kit_setup(CORNER, [INV])
    sc = study.build_circuits(setup, [INV], ["dexp"])[(INV, "dexp")]
    (junction,) = [j for j in sc.junctions if j.polarity == "n"]
    return sc.point((0,), junction, charge, 2e-15, True)


def test_strike_points_carry_ten_maxsteps_a_step_of_the_window():
    point = inverter_point()
    # 10 x 2.1 ns / 1 ps
    assert point.steps == 21000
    assert point.control().count("stop after 21000") == 2


def test_a_point_that_reaches_its_step_count_limit_fails_and_is_never_cached(tmp_path, stand_in, monkeypatch):
    monkeypatch.setenv("ASQ_STAND_IN", "steps")
    point = inverter_point()
    run = Runner(tmp_path / "build", workers=1, progress=False)
    try:
        figures = run.run([point], tolerate=True)
    finally:
        run.close()
    assert "step count limit of 21000 time points reached" in figures[point.key]["error"]
    assert run.cache.get(point.key) is None
    assert not list((tmp_path / "build" / "cache").rglob("*.json"))


@pytest.mark.parametrize("steps, fails", [(50, True), (21000, False)])
def test_ngspice_ends_a_run_at_its_step_count_limit(tmp_path, steps, fails):
    point = dataclasses.replace(inverter_point(300e-15), steps=steps)
    (outcome,) = run_batch([point], tmp_path)
    assert (outcome.figures is None) is fails
    if fails:
        assert "step count limit of 50 time points reached" in outcome.error
    else:
        assert outcome.figures["upset"] and outcome.figures["returned"]


def test_a_point_asked_twice_counts_once_and_as_repeated(tmp_path):
    point = inverter_point()
    counts = []
    for _ in range(2):
        run = Runner(tmp_path / "build", workers=1, progress=False)
        try:
            run.run([point])
            run.run([point])
        finally:
            run.close()
        counts.append((run.simulated, run.cache.hits, run.repeated))
    assert counts == [(1, 0, 1), (0, 1, 1)]
