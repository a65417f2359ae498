# =============================================================================
# test_liberty_edges.py : gmin, one edge a run, quiet edges, max_transition
# =============================================================================
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from asqcrit.deck import SPICEINIT, fmt
from asqcrit.kit import CORNERS, kit_setup
from asqcrit.liberty import characterise as ch
from asqcrit.liberty import constraint as cs
from asqcrit.liberty.cells import CellError, LibCell, lib_cell
from asqcrit.liberty.header import read_header, shipped_liberty
from asqcrit.liberty.measure import MeasureError, edge_run, latch_quiet_run, quiet_run
from asqcrit.liberty.write import WriteError, library_text, output_max_transition

CORNER = "tt_025C_1v80"
THRESHOLDS = (("input_threshold_pct_rise", 0.5), ("input_threshold_pct_fall", 0.5),
              ("output_threshold_pct_rise", 0.5), ("output_threshold_pct_fall", 0.5),
              ("slew_lower_threshold_pct_rise", 0.2), ("slew_lower_threshold_pct_fall", 0.2),
              ("slew_upper_threshold_pct_rise", 0.8), ("slew_upper_threshold_pct_fall", 0.8))


@pytest.fixture(scope="module")
def header():
    return read_header(shipped_liberty(CORNER))


# -----------------------------------------------------------------------------
# gmin
# -----------------------------------------------------------------------------
def _decks(header) -> dict[str, str]:
    iso = lib_cell("isobufsrc_4")
    latch = lib_cell("inputisolatch_1")
    stage = lib_cell("asqcrit_stage")
    setup = kit_setup(CORNER, [iso.name, latch.name])
    return {
        "arc": ch.arc_circuit(setup, header, iso, "A", {"SLEEP": 0}).text,
        "enable": ch.enable_circuit(setup, header, latch).text,
        "held": ch.held_circuit(setup, header, stage).text,
        "leakage": ch.leakage_circuit(setup, iso).text,
        "latch write": ch.latch_write_circuit(setup, latch).text,
        "constraint": cs.constraint_circuit(setup, header, latch, "setup", "rise").text,
    }


def test_every_characterisation_deck_sets_gmin(header):
    for name, text in _decks(header).items():
        assert re.findall(r"^\.option.*\bgmin=(\S+)", text, re.MULTILINE) == ["1e-15"], name


@pytest.mark.parametrize("option, message", [
    (".option method=gear", "0 times"),
    (".option gmin=1e-12 method=gear", "1e-12 S, not 1e-15"),
    (".option gmin=1.1e-15", "1.1e-15 S"),
    (".option gmin=1e-15\n.option gmin=1e-15", "2 times"),
    (".option gmin=tiny", "'tiny'"),
])
def test_a_deck_without_gmin_of_1e_15_is_refused(option, message):
    with pytest.raises(ch.CharacteriseError, match=message):
        ch.liberty_circuit(f"* title\n{option}\nR1 a 0 1\n", {})


# -----------------------------------------------------------------------------
# Each edge from its own operating point
# -----------------------------------------------------------------------------
def test_the_two_edges_are_runs_of_their_own_from_different_levels(header):
    cell = lib_cell("isobufsrc_4")
    setup = kit_setup(CORNER, [cell.name])
    circuit = ch.arc_circuit(setup, header, cell, "A", {"SLEEP": 0})
    rise, fall = ch.arc_points(circuit, header, setup.corner, cell, "A", 0.1224745, 0.01, 1e-9)
    assert rise.key != fall.key
    assert (dict(rise.values)["lv_a"], dict(rise.values)["le_a"]) == (0.0, 1.8)
    assert (dict(fall.values)["lv_a"], dict(fall.values)["le_a"]) == (1.8, 0.0)
    # the source stands at its starting level at the operating point, and the
    # transient starts from that operating point (no uic)
    assert re.search(r"^Va a 0 PWL\(0 \{lv_a\} ", circuit.text, re.MULTILINE)
    for point in (rise, fall):
        assert "uic" not in point.analysis
        assert dict(point.args)["input"] == ("rise" if point is rise else "fall")


def _edge_traces(vin, vout, supply):
    time = np.linspace(0, 2e-9, 2001)
    return time, {"time": time, "v(a)": vin(time), "v(x)": vout(time), "i(va)": np.zeros_like(time),
                  "i(vvpwr)": supply(time)}


def _args(**more):
    args = {"vdd": 1.8, "cload": 1e-15, "pin": "v(a)", "out": "v(x)", "pin_current": "i(va)",
            "supplies": (("i(vvpwr)", 1.8),), "thresholds": THRESHOLDS, "derate": 1.0, "t1": 0.0}
    args.update(more)
    return args


def _ramp(start, end, t0, width):
    return lambda t: start + (end - start) * np.clip((t - t0) / width, 0, 1)


def test_an_edge_run_measures_one_edge_and_refuses_the_other_sense():
    _, traces = _edge_traces(_ramp(0, 1.8, 0.1e-9, 0.1e-9), _ramp(0, 1.8, 0.2e-9, 0.2e-9),
                             lambda t: np.where((t > 0.2e-9) & (t < 0.4e-9), -1e-5, 0.0))
    found = edge_run(traces, _args(input="rise"))
    assert (found["input"], found["output"]) == ("rise", "rise")
    assert found["delay"] == pytest.approx(150e-12, abs=2e-15)
    # the supply gives 1e-5 A for 200 ps: 2 fC, 3.6 fJ, less C V^2 of the rising output
    assert found["supply_charge"] == pytest.approx(2e-15, rel=0.02, abs=0)
    assert found["energy"] == pytest.approx(3.6e-15 - 1e-15 * 1.8 ** 2, rel=0.05, abs=0)
    with pytest.raises(MeasureError, match="does not fall"):
        edge_run(traces, _args(input="fall"))


# -----------------------------------------------------------------------------
# Edges that move no output
# -----------------------------------------------------------------------------
def test_quiet_states_are_the_states_in_which_the_pin_moves_nothing():
    assert lib_cell("isobufsrc_4").quiet_states("A") == [{"SLEEP": 1}]
    assert lib_cell("isobufsrc_4").quiet_states("SLEEP") == [{"A": 0}]
    assert lib_cell("inputiso1p_1").quiet_states("A") == [{"SLEEP": 1}]
    assert lib_cell("inputiso0n_1").quiet_states("SLEEP_B") == [{"A": 0}]
    assert lib_cell("clkinvkapwr_8").quiet_states("A") == []
    assert lib_cell("asqcrit_stage").quiet_states("A") == []
    assert lib_cell("inputisolatch_1").quiet_states("D") == [{"SLEEP_B": 0}]
    with pytest.raises(CellError, match="closing edge"):
        lib_cell("inputisolatch_1").quiet_states("SLEEP_B")
    with pytest.raises(CellError, match="not a switching input"):
        lib_cell("asqcrit_stage").quiet_states("EN")


def _quiet(vout, level=0, input_edge="rise"):
    vin = _ramp(0, 1.8, 0.1e-9, 0.1e-9) if input_edge == "rise" else _ramp(1.8, 0, 0.1e-9, 0.1e-9)
    _, traces = _edge_traces(vin, vout, lambda t: np.where((t > 0.1e-9) & (t < 0.2e-9), -1e-5, 0.0))
    return quiet_run(traces, _args(input=input_edge, level=level))


def test_a_quiet_edge_gives_its_energy_and_glitch():
    found = _quiet(lambda t: 0.3 * np.exp(-((t - 0.2e-9) / 0.05e-9) ** 2))
    assert found["glitch"] == pytest.approx(0.3 / 1.8, rel=1e-3, abs=0)
    assert found["energy"] == pytest.approx(1.8e-15, rel=0.02, abs=0)


@pytest.mark.parametrize("vout, level, input_edge, message", [
    (lambda t: 0.89 + 0 * t, 0, "rise", "not within 2%"),                                # never at the rail
    (_ramp(0, 1.8, 0.2e-9, 0.1e-9), 0, "rise", "not within 2%"),                        # the output moves
    (lambda t: 0.91 * np.exp(-((t - 0.2e-9) / 0.05e-9) ** 2), 0, "rise", "leaves its level"),   # just past VDD/2
    (lambda t: 0 * t, 1, "rise", "not within 2%"),                                       # the wrong level
    (lambda t: 0 * t, 0, "fall", "does not fall"),                                      # the input rises
])
def test_a_quiet_edge_that_moves_the_output_or_the_wrong_input_fails(vout, level, input_edge, message):
    vin = _ramp(0, 1.8, 0.1e-9, 0.1e-9)
    _, traces = _edge_traces(vin, vout, lambda t: 0 * t)
    with pytest.raises(MeasureError, match=message):
        quiet_run(traces, _args(input=input_edge, level=level))


def test_a_glitch_just_under_vdd_over_two_passes():
    _quiet(lambda t: 0.89 * np.exp(-((t - 0.2e-9) / 0.05e-9) ** 2))


def test_a_garbled_quiet_level_fails():
    with pytest.raises(MeasureError, match="neither 0 nor 1"):
        _quiet(lambda t: 0 * t, level=2)


def test_the_latch_quiet_run_refuses_a_run_that_opens_again():
    _, traces = _edge_traces(_ramp(1.8, 0, 0.1e-9, 0.1e-9), lambda t: 0 * t, lambda t: 0 * t)
    traces["v(d)"], traces["i(vd)"] = _ramp(0, 1.8, 1e-9, 0.1e-9)(traces["time"]), np.zeros(2001)
    args = _args(ta=0.0, tb=0.9e-9, t1=1.5e-9, stored=0, data="v(d)", data_current="i(vd)")
    with pytest.raises(MeasureError, match="opens again"):
        latch_quiet_run(traces, args)
    found = latch_quiet_run(traces, dict(args, t1=3e-9))
    assert found["close"]["input"] == "fall" and found["data"]["input"] == "rise"


@pytest.mark.parametrize("energies, picked", [((1e-15, 2e-15), 1), ((2e-15, 1e-15), 0), ((-3e-15, -1e-15), 1)])
def test_the_greater_energy_in_both_orders(energies, picked):
    windows = [{"energy": e, "tag": k} for k, e in enumerate(energies)]
    assert ch.greater_energy(windows)["tag"] == picked


@pytest.mark.parametrize("windows", [[], [{"energy": float("nan")}], [{"charge": 1.0}]])
def test_the_greater_energy_of_nothing_or_garbled_fails(windows):
    with pytest.raises(ch.CharacteriseError):
        ch.greater_energy(windows)


@pytest.mark.parametrize("energy, charge, faults", [
    (-1e-18, -1e-21, 0),     # negative, and the supplies took charge back
    (-1e-18, 0.0, 1),        # negative with no charge returned
    (-1e-18, 1e-21, 1),
    (0.0, 1e-21, 0),         # zero is no negative energy
    (1e-18, -1e-21, 0),
])
def test_a_negative_energy_stands_only_with_charge_returned(energy, charge, faults):
    found = ch.returned_charge_faults("x", [{"energy": energy, "supply_charge": charge}])
    assert len(found) == faults


def test_quiet_edge_energy_against_a_hand_integration(tmp_path, runner, header):
    """isobufsrc_4's A rises with SLEEP = 1 (X stays low): the project's energy of the
    window against ngspice's own integration of the supply power at a quarter step."""
    cell = lib_cell("isobufsrc_4")
    setup = kit_setup(CORNER, [cell.name])
    circuit = ch.arc_circuit(setup, header, cell, "A", {"SLEEP": 1})
    point = ch.arc_point(circuit, header, setup.corner, cell, "A", 0.1224745, 0.0005, ch.QUIET_SETTLE,
                         rising=True, quiet_level=0)
    found = runner.run([point])[point.key]
    t1, stop = dict(point.values)["t1"], point.stop
    step = ch.MIN_STEP / 4
    supplies = " ".join(f"-1.8*i(v{p})" for p in ("vpwr", "vpb"))
    control = [f"alterparam {n}={fmt(v)}" for n, v in point.values] + [
        "reset", f"tran {fmt(step)} {fmt(stop)} 0 {fmt(step)}", f"let supply = {supplies}",
        f"meas tran e1 integ supply from={fmt(t1)} to={fmt(stop)}",
        f"meas tran p1 find supply at={fmt(stop - 1e-15)}"]
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    deck = tmp_path / "second.sp"
    deck.write_text(f"{circuit.text}\n.control\n" + "\n".join(control) + "\nquit\n.endc\n.end\n")
    out = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True, cwd=tmp_path,
                         stdin=subprocess.DEVNULL, env=dict(os.environ, OMP_NUM_THREADS="1"))
    values = {k.lower(): float(v) for k, v in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", out.stdout, re.MULTILINE)}
    hand = values["e1"] - values["p1"] * (stop - t1)
    assert found["level"] == 0 and found["glitch"] < 0.5
    assert abs(found["energy"]) > 1e-17
    assert found["energy"] == pytest.approx(hand, rel=0.05, abs=0)


# -----------------------------------------------------------------------------
# The written groups of input pins and max_transition
# -----------------------------------------------------------------------------
def _arc(cell, transitions):
    """An arc whose transition at (slew, load) is transitions[(slew index, load index)]."""
    arc = ch.Arc(cell, "A", [{"SLEEP": 0}], (0.01, 0.1), (0.001, 0.05))
    for i, s in enumerate(arc.slews):
        for j, c in enumerate(arc.loads):
            t = transitions[(i, j)]
            window = lambda a, b, x: {"input": a, "output": b, "delay": 1e-10, "transition": x, "energy": 1e-14,
                                      "charge": 1e-15}
            arc.runs[(0, s, c)] = {"first": window("rise", "rise", t), "second": window("fall", "fall", t / 2)}
    return arc


def _iso_result(transitions, max_capacitance=0.05):
    cell = lib_cell("isobufsrc_4")
    arc = _arc(cell, transitions)
    quiet = ch.PinPower(cell, "A", "SLEEP", (0.01, 0.1))
    quiet.edges = {"rise": [{"energy": 2e-15}, {"energy": 3e-15}], "fall": [{"energy": -1e-15}, {"energy": 4e-15}]}
    leakage = [(s, 1e-12) for s in cell.states()]
    return ch.CellResult(cell, [arc], {"A": (2e-15, 2e-15), "SLEEP": (3e-15, 3e-15)}, leakage, max_capacitance,
                         "kit", None, [quiet])


@pytest.mark.parametrize("last, expected", [((3e-10, 5e-10), 5e-10), ((5e-10, 3e-10), 5e-10)])
def test_output_max_transition_is_the_greatest_at_max_capacitance_in_both_orders(last, expected):
    transitions = {(0, 0): 9e-10, (1, 0): 9e-10, (0, 1): last[0], (1, 1): last[1]}
    # the lighter load's greater transition is not taken
    assert output_max_transition(_iso_result(transitions)) == expected


def test_output_max_transition_needs_max_capacitance_within_the_grid():
    transitions = {(i, j): 1e-10 for i in range(2) for j in range(2)}
    with pytest.raises(WriteError, match="outside its grid"):
        output_max_transition(_iso_result(transitions, max_capacitance=0.06))
    with pytest.raises(WriteError, match="outside its grid"):
        output_max_transition(_iso_result(transitions, max_capacitance=0.0005))
    # just under the last load: the lookup there
    found = output_max_transition(_iso_result({(0, 0): 1e-10, (1, 0): 1e-10, (0, 1): 3e-10, (1, 1): 3e-10},
                                              max_capacitance=0.0255))
    assert found == pytest.approx(1e-10 + 2e-10 * (0.0255 - 0.001) / 0.049, rel=1e-9, abs=0)


def test_the_written_pins_carry_max_transition_and_quiet_power(header):
    transitions = {(0, 0): 1e-10, (1, 0): 2e-10, (0, 1): 4e-10, (1, 1): 6e-10}
    text = library_text([_iso_result(transitions)], header, CORNERS[CORNER], "test", areas={})
    (cell,) = parse_liberty(text).get_groups("cell")
    pins = {str(p.args[0]).strip('"'): p for p in cell.get_groups("pin")}
    assert float(pins["A"]["max_transition"]) == 1.5 and float(pins["SLEEP"]["max_transition"]) == 1.5
    assert float(pins["X"]["max_transition"]) == pytest.approx(0.6, rel=1e-6, abs=0)
    (group,) = pins["A"].get_groups("internal_power")
    assert str(group["when"]).strip('"') == "SLEEP"
    # fJ in the library's pJ
    assert list(group.get_groups("rise_power")[0].get_array("values")[0]) == pytest.approx([0.002, 0.003])
    assert list(group.get_groups("fall_power")[0].get_array("values")[0]) == pytest.approx([-0.001, 0.004])
    # an edge that moves the output has no group of the input pin
    assert not pins["SLEEP"].get_groups("internal_power")


@pytest.mark.parametrize("name, volts, temp", [("ss_100C_1v60", 1.6, 100), ("ff_n40C_1v95", 1.95, -40)])
def test_each_corner_file_states_its_own_supply_and_temperature(header, name, volts, temp):
    transitions = {(i, j): 1e-10 for i in range(2) for j in range(2)}
    library = parse_liberty(library_text([_iso_result(transitions)], header, CORNERS[name], "test", areas={}))
    assert float(library["nom_voltage"]) == volts and float(library["nom_temperature"]) == temp
    (conditions,) = library.get_groups("operating_conditions")
    assert float(conditions["voltage"]) == volts and float(conditions["temperature"]) == temp
    text = library_text([_iso_result(transitions)], header, CORNERS[name], "test", areas={})
    assert f'voltage_map ("VPWR", {volts:g});' in text and 'voltage_map ("VGND", 0);' in text


# -----------------------------------------------------------------------------
# A fixed point among the checks between grid points
# -----------------------------------------------------------------------------
def _sleep_arc(fixed_delay):
    """isobufsrc_4's SLEEP arc on a 3 by 3 grid, bilinear in both axes, except
    at the fixed point, whose run gives fixed_delay."""
    cell = lib_cell("isobufsrc_4")
    arc = ch.Arc(cell, "SLEEP", [{"A": 1}], (0.01, 0.05, 0.1), (0.0005, 0.001, 0.01))
    (fixed,) = ch.FIXED_CHECKS[(cell.name, "SLEEP")]
    for i, j, s, c in [(0, 0, s, c) for s in arc.slews for c in arc.loads] + arc.check_points():
        d = fixed_delay if (s, c) == fixed else 1e-10 + 1e-9 * s + 1e-8 * c
        window = lambda a, b: {"input": a, "output": b, "delay": d, "transition": d, "energy": 0.0, "charge": 0.0}
        arc.runs[(0, s, c)] = {"first": window("rise", "fall"), "second": window("fall", "rise")}
    return arc, fixed


def test_the_fixed_point_is_checked_and_splits_its_cell_of_the_grid():
    arc, (slew, load) = _sleep_arc(None)
    looked = 1e-10 + 1e-9 * slew + 1e-8 * load
    assert (0, 0, slew, load) in arc.check_points()
    arc, _ = _sleep_arc(looked * 1.03)           # within 0.7 of the bound: no split
    assert ch.next_level(arc, final=False) is False
    arc, _ = _sleep_arc(looked * 1.05)           # past it: the cell that holds the point is split
    assert ch.next_level(arc, final=False) is True
    assert arc.added["slews"] == [0.03] and arc.added["loads"] == [0.00075]
    assert arc.miss["slew"] == slew and arc.miss["load"] == load


@pytest.mark.parametrize("rise_share, fall_share, worst", [(1.03, 1.06, "fall"), (1.06, 1.03, "rise")])
def test_the_fixed_point_error_is_its_worst_entry_in_both_orders(rise_share, fall_share, worst):
    arc, (slew, load) = _sleep_arc(None)
    looked = 1e-10 + 1e-9 * slew + 1e-8 * load
    first, second = arc.runs[(0, slew, load)]["first"], arc.runs[(0, slew, load)]["second"]
    # the input rises in the first run, so the inverting arc's output falls there
    first["delay"] = first["transition"] = looked * fall_share
    second["delay"] = second["transition"] = looked * rise_share
    (error,) = ch.fixed_errors(arc)
    share = max(rise_share, fall_share)
    assert error["edge"] == worst and (error["slew"], error["load"]) == (slew, load)
    assert error["simulated"] == pytest.approx(looked * share, rel=1e-12)
    assert error["table"] == pytest.approx(looked, rel=1e-9)
    assert error["ratio"] == pytest.approx(abs(1 - share) / 0.05 / share, rel=1e-6)


def test_a_fixed_point_outside_the_grid_fails():
    from asqcrit.liberty.grid import GridError, inside
    with pytest.raises(GridError, match="outside"):
        inside((0.01, 0.1), (0.001, 0.01), [(0.2, 0.005)])
    with pytest.raises(GridError, match="outside"):
        inside((0.01, 0.1), (0.001, 0.01), [(0.05, 0.0005)])
    assert inside((0.01, 0.05, 0.1), (0.001, 0.01), [(0.09, 0.002)]) == [(1, 0, 0.09, 0.002)]


@pytest.mark.parametrize("last, settle, step, expected", [
    (9.52e-9, 15.37e-9, 20e-12, 24.9e-9),               # 768.5 steps: one more
    (9.52e-9, 15.36e-9, 20e-12, 24.88e-9),              # a whole number stays
    (9.52e-9, 15.3600001e-9, 20e-12, 24.9e-9),          # just past it
    (2.16614168e-9, 0.8295e-9, 1e-12, 2.99614168e-9),
    (1e-9, 1e-9, 2.0648e-12, 1e-9 + 485 * 2.0648e-12),
])
def test_stop_times_a_whole_number_of_steps_after_the_last_edge(last, settle, step, expected):
    stop = ch.stop_time(last, settle, step)
    assert stop == pytest.approx(expected, rel=1e-12, abs=0)
    assert stop >= last + settle * (1 - 1e-9)
    steps = (stop - last) / step
    assert steps == pytest.approx(round(steps), abs=1e-6)


def _steps_after(point, last_edge: float) -> float:
    tran = point.analysis.split()
    step, stop = float(tran[1]), float(tran[2])
    assert stop == pytest.approx(point.stop, rel=1e-9)
    return (stop - last_edge) / step


def test_edge_and_enable_runs_stop_a_whole_number_of_steps_after_their_last_edge(header):
    iso, latch = lib_cell("isobufsrc_4"), lib_cell("inputisolatch_1")
    setup = kit_setup("tt_n40C_1v80", [iso.name, latch.name])
    circuit = ch.arc_circuit(setup, header, iso, "A", {"SLEEP": 0})
    edge = ch.edge_params(header, 1.5)
    for rising in (True, False):
        point = ch.arc_point(circuit, header, setup.corner, iso, "A", 1.5, 0.1, 15.37e-9, 20e-12, rising)
        steps = _steps_after(point, ch.LEAD + max(edge.values()))
        assert steps == pytest.approx(round(steps), abs=1e-6) and steps >= 768.5

    # the run that stopped 768.5 steps after its last edge, and now runs
    enable = ch.enable_circuit(setup, header, latch)
    for opens in (True, False):
        point = ch.enable_point(enable, header, setup.corner, latch, 1.5, 0.162058, 15.37e-9, 20e-12, True, opens)
        values = dict(point.values)
        last = (values["t1"] if opens else values["tb"]) + max(edge.values())
        steps = _steps_after(point, last)
        assert steps == pytest.approx(round(steps), abs=1e-6) and steps >= 768.5


def test_the_latch_run_that_ended_half_a_step_short_runs_to_its_stop(runner, header):
    latch = lib_cell("inputisolatch_1")
    setup = kit_setup("tt_n40C_1v80", [latch.name])
    enable = ch.enable_circuit(setup, header, latch)
    point = ch.enable_point(enable, header, setup.corner, latch, 1.5, 0.162058, 15.37e-9, 20e-12, True)
    assert point.stop == pytest.approx(24.9e-9, rel=1e-9)
    figures = runner.run([point])[point.key]
    assert figures["output"] == "rise"
