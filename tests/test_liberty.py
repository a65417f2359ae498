# =============================================================================
# test_liberty.py : header reading, lookup, picks, measurement and the writer
# =============================================================================
import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from asqcrit.deck import fmt
from asqcrit.kit import CORNERS, kit_setup
from asqcrit.liberty import characterise as ch
from asqcrit.liberty import grid as g
from asqcrit.liberty.cells import CellError, LibCell, evaluate, lib_cell
from asqcrit.liberty.header import HeaderError, read_grid, read_header, shipped_liberty
from asqcrit.liberty.measure import MeasureError, edge, slowest, timing_sense
from asqcrit.liberty.write import library_text
from asqcrit.measure import MeasureError as BaseMeasureError

CASES = Path(__file__).parent / "cases"
HEADER = CASES / "liberty_header.lib"


# -----------------------------------------------------------------------------
# Header
# -----------------------------------------------------------------------------
def test_header_values_of_the_case():
    h = read_header(HEADER)
    assert h.unit("time_unit") == "1ps" and h.seconds() == pytest.approx(1e-12, rel=1e-6, abs=0)
    assert h.farads() == pytest.approx(1e-15, rel=1e-6, abs=0)
    assert h.threshold("input_threshold_pct_rise") == pytest.approx(0.45)
    assert h.threshold("slew_upper_threshold_pct_fall") == pytest.approx(0.85)
    assert h.slew_derate == 0.8 and h.driver == "bent" and h.max_transition == 900


def test_driver_edge_between_the_waveform_slews():
    h = read_header(HEADER)
    # 55 lies half way from 10 to 100: times half way between the two rows
    assert h.edge_times(55) == [(0.0, 0.0), pytest.approx((22.0, 0.5)), pytest.approx((110.0, 1.0))]
    with pytest.raises(HeaderError, match="outside"):
        h.edge_times(101)


@pytest.mark.parametrize("change, message", [
    (('    time_unit : "1ps";\n', ""), "no time_unit"),
    (("slew_derate_from_library : 0.8", "slew_derate_from_library : fast"), "slew_derate_from_library"),
    (("input_threshold_pct_rise : 45", "input_threshold_pct_rise : 145"), "not a percentage"),
    (('capacitive_load_unit (1, "ff")', 'capacitive_load_unit (1, "gallon")'), "capacitive_load_unit"),
    (('driver_waveform_name : "bent";', ""), "no name"),
    (('"0, 40, 200"', '"0, 40"'), "driver waveform"),
    (("library (", "library ( ("), "could not be parsed"),
])
def test_missing_or_garbled_header_fails(tmp_path, change, message):
    text = HEADER.read_text()
    assert change[0] in text
    path = tmp_path / "h.lib"
    path.write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(HeaderError, match=message):
        read_header(path)


def test_missing_header_file_fails(tmp_path):
    with pytest.raises(HeaderError, match="missing"):
        read_header(tmp_path / "none.lib")


def test_grid_of_a_cell():
    grid = read_grid(HEADER, "nokit_inv", "Y")
    assert grid.slews == (10, 20, 40) and grid.loads == (1, 5, 30) and grid.max_capacitance == 30


def test_grid_of_a_missing_cell_or_pin_fails():
    with pytest.raises(HeaderError, match="not in liberty_header.lib"):
        read_grid(HEADER, "nokit_nand", "Y")
    with pytest.raises(HeaderError, match="no single pin"):
        read_grid(HEADER, "nokit_inv", "Z")


def test_grids_that_differ_fail(tmp_path):
    path = tmp_path / "h.lib"
    path.write_text(HEADER.read_text().replace('index_1 ("10.00001, 20, 40")', 'index_1 ("10, 25, 40")'))
    with pytest.raises(HeaderError, match="different index grids"):
        read_grid(path, "nokit_inv", "Y")


def test_shipped_header_reads():
    h = read_header(shipped_liberty("tt_025C_1v80"))
    assert h.seconds() == pytest.approx(1e-9, rel=1e-6, abs=0) and h.farads() == pytest.approx(1e-12, rel=1e-6, abs=0)
    assert h.driver == "ramp"


# -----------------------------------------------------------------------------
# Lookup between grid points
# -----------------------------------------------------------------------------
SLEWS, LOADS = (1.0, 2.0, 4.0), (10.0, 20.0, 50.0)
# f = 3 + 2 s + 0.1 c + 0.05 s c is bilinear, so the lookup is exact; every corner differs
TABLE = [[3 + 2 * s + 0.1 * c + 0.05 * s * c for c in LOADS] for s in SLEWS]


@pytest.mark.parametrize("slew, load", [(1.5, 12.0), (3.0, 35.0), (3.9, 49.0), (1.2, 45.0)])
def test_bilinear_off_the_grid_in_both_axes(slew, load):
    assert g.bilinear(SLEWS, LOADS, TABLE, slew, load) == pytest.approx(3 + 2 * slew + 0.1 * load + 0.05 * slew * load)


def test_bilinear_in_the_last_interval_by_hand():
    table = [[1.0, 2.0, 4.0], [3.0, 7.0, 8.0], [5.0, 6.0, 11.0]]
    # row 2 to 4 at a third, column 20 to 50 at two thirds:
    # (1-1/3)(1-2/3) 7 + (1-1/3)(2/3) 8 + (1/3)(1/3) 6 + (1/3)(2/3) 11
    hand = (2 / 3) * (1 / 3) * 7 + (2 / 3) * (2 / 3) * 8 + (1 / 3) * (1 / 3) * 6 + (1 / 3) * (2 / 3) * 11
    assert g.bilinear(SLEWS, LOADS, table, 2 + 2 / 3, 40.0) == pytest.approx(hand)


def test_bilinear_refuses_a_table_that_does_not_fit():
    with pytest.raises(g.GridError):
        g.bilinear(SLEWS, LOADS, TABLE[:2], 1.5, 12.0)
    with pytest.raises(g.GridError):
        g.bilinear((1.0, 1.0, 4.0), LOADS, TABLE, 1.5, 12.0)


def test_split_adds_the_middles():
    assert g.split((1.0, 2.0, 4.0), {1}) == (1.0, 2.0, 3.0, 4.0)
    assert g.split((1.0, 2.0, 4.0), set()) == (1.0, 2.0, 4.0)


def test_geometric_index_ends_on_its_last_point():
    axis = g.geometric(0.0005, 0.121, 7)
    assert axis[0] == 0.0005 and axis[-1] == 0.121 and len(axis) == 7
    with pytest.raises(g.GridError):
        g.geometric(0.1, 0.01, 7)


def test_within_just_inside_and_past_each_limit():
    assert g.within(103.4, 100.0, 0.035, 1.4)
    assert not g.within(103.6, 100.0, 0.035, 1.4)
    assert g.within(11.39, 10.0, 0.035, 1.4)
    assert not g.within(11.41, 10.0, 0.035, 1.4)
    assert not g.within(math.nan, 10.0, 0.035, 1.4)


def test_the_axis_that_bends_is_split():
    slews, loads = (1.0, 2.0, 3.0), (1.0, 2.0, 3.0)
    bent_in_slew = [[s * s + c for c in loads] for s in slews]
    bent_in_load = [[s + c * c for c in loads] for s in slews]
    assert g.bent_axes(slews, loads, bent_in_slew, 0, 0) == {"slew"}
    assert g.bent_axes(slews, loads, bent_in_load, 0, 0) == {"load"}
    assert g.bent_axes(slews, loads, [[s * s + c * c for c in loads] for s in slews], 1, 1) == {"slew", "load"}


# -----------------------------------------------------------------------------
# Picks and senses
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("values, expected", [({"0": 1.0, "1": 2.0}, ("1", 2.0)), ({"0": 2.0, "1": 1.0}, ("0", 2.0))])
def test_slowest_side_state_in_both_orders(values, expected):
    assert slowest(values) == expected


@pytest.mark.parametrize("values", [{}, {"0": math.nan, "1": 1.0}, {"0": "slow"}])
def test_slowest_of_nothing_or_garbled_fails(values):
    with pytest.raises(MeasureError):
        slowest(values)


def _fake_arc(delays: list[float]) -> ch.Arc:
    cell = LibCell("nokit_and2", ("A", "B", "C"), "X", "(A&(B|C))")
    arc = ch.Arc(cell, "A", [{"B": 1, "C": 0}, {"B": 0, "C": 1}], (0.01, 0.1), (0.001, 0.01))
    for k, d in enumerate(delays):
        for s in arc.slews:
            for c in arc.loads:
                window = lambda i, o, x: {"input": i, "output": o, "delay": x, "transition": 2 * x,
                                          "energy": 10 * x + k, "charge": 1e-15}
                arc.runs[(k, s, c)] = {"first": window("rise", "rise", d), "second": window("fall", "fall", d / 2)}
    return arc


@pytest.mark.parametrize("delays, side", [([1e-10, 2e-10], 1), ([2e-10, 1e-10], 0)])
def test_tables_hold_the_slowest_side_state(delays, side):
    arc = _fake_arc(delays)
    assert arc.table("rise", "delay")[1][1] == max(delays)
    assert arc.table("fall", "transition")[0][0] == max(delays)
    # energy goes with the side whose delay was taken
    assert arc.energy_table("rise")[0][1] == pytest.approx(10 * max(delays) + side, rel=1e-6, abs=0)
    assert arc.sense() == "positive_unate"


def test_timing_sense_of_inverting_non_inverting_and_mixed_pairs():
    assert timing_sense([("rise", "rise"), ("fall", "fall")]) == "positive_unate"
    assert timing_sense([("rise", "fall"), ("fall", "rise")]) == "negative_unate"
    assert timing_sense([("rise", "rise"), ("rise", "fall")]) == "non_unate"
    with pytest.raises(MeasureError):
        timing_sense([("rise", "up")])


def test_side_states_of_the_cells():
    iso = lib_cell("isobufsrc_1")
    assert iso.side_states("A") == [{"SLEEP": 0}] and iso.side_states("SLEEP") == [{"A": 1}]
    stage = lib_cell("asqcrit_stage")
    assert stage.switching == ("A",) and stage.side_states("A") == [{"EN": 1, "EN_B": 0}]
    with pytest.raises(CellError):
        stage.side_states("EN")


def test_garbled_function_fails():
    with pytest.raises(CellError, match="unknown sign"):
        evaluate("A ^ B", {"A": 1, "B": 0})
    with pytest.raises(CellError, match="no level"):
        evaluate("A & C", {"A": 1})
    with pytest.raises(CellError, match="not well formed"):
        evaluate("A & ", {"A": 1})


# -----------------------------------------------------------------------------
# Measurement of one window
# -----------------------------------------------------------------------------
THRESHOLDS = {"input_threshold_pct_rise": 0.5, "input_threshold_pct_fall": 0.5,
              "output_threshold_pct_rise": 0.5, "output_threshold_pct_fall": 0.5,
              "slew_lower_threshold_pct_rise": 0.2, "slew_lower_threshold_pct_fall": 0.2,
              "slew_upper_threshold_pct_rise": 0.8, "slew_upper_threshold_pct_fall": 0.8}


def _ramps(out_end: float):
    time = np.linspace(0, 1e-9, 1001)
    vin = np.clip((time - 100e-12) / 100e-12, 0, 1) * 1.8
    vout = 1.8 - np.clip((time - 200e-12) / 200e-12, 0, 1) * (1.8 - out_end)
    return time, vin, vout


def test_edge_of_straight_ramps_by_hand():
    time, vin, vout = _ramps(0.0)
    found = edge(time, vin, vout, 1.8, THRESHOLDS, 1.0, 0.0, 1e-9)
    # input at 50% at 150 ps, output at 50% at 300 ps; output 80% to 20% over 0.6 x 200 ps
    assert found["input"] == "rise" and found["output"] == "fall"
    assert found["delay"] == pytest.approx(150e-12, abs=1e-15)
    assert found["transition"] == pytest.approx(120e-12, abs=1e-15)
    # a derate of 0.5 doubles the table's transition
    assert edge(time, vin, vout, 1.8, THRESHOLDS, 0.5, 0.0, 1e-9)["transition"] == pytest.approx(240e-12, abs=1e-15)


def test_output_just_inside_and_past_the_settled_limit():
    time, vin, vout = _ramps(0.0359)   # within 2% of 1.8 V
    edge(time, vin, vout, 1.8, THRESHOLDS, 1.0, 0.0, 1e-9)
    time, vin, vout = _ramps(0.0361)
    with pytest.raises(BaseMeasureError, match="not within 2%"):
        edge(time, vin, vout, 1.8, THRESHOLDS, 1.0, 0.0, 1e-9)


def test_output_that_does_not_switch_fails():
    time, vin, _ = _ramps(0.0)
    with pytest.raises(BaseMeasureError, match="does not switch"):
        edge(time, vin, np.full_like(time, 1.8), 1.8, THRESHOLDS, 1.0, 0.0, 1e-9)


# -----------------------------------------------------------------------------
# Against ngspice's own meas on the same deck
# -----------------------------------------------------------------------------
def _meas(point, folder: Path, lines: list[str]) -> dict[str, float]:
    """Runs the point's circuit again with ngspice's meas lines in place of the write."""
    control = [f"alterparam {n}={fmt(v)}" for n, v in point.values] + ["reset", point.analysis] + lines
    deck = folder / "meas.sp"
    deck.write_text(f"{point.circuit.text}\n.control\n" + "\n".join(control) + "\nquit\n.endc\n.end\n")
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder,
                         stdin=subprocess.DEVNULL)
    found = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", out.stdout, re.MULTILINE))
    return {k.lower(): float(v) for k, v in found.items()}


@pytest.mark.parametrize("short, pin, sense", [("clkinvkapwr_8", "A", "negative_unate"),
                                               ("isobufsrc_1", "A", "positive_unate")])
def test_delay_and_transition_against_ngspice_meas(tmp_path, runner, short, pin, sense):
    cell = lib_cell(short)
    header = read_header(shipped_liberty("tt_025C_1v80"))
    setup = kit_setup("tt_025C_1v80", [cell.name])
    circuit = ch.arc_circuit(setup, header, cell, pin, cell.side_states(pin)[0])
    rise, fall = ch.arc_points(circuit, header, setup.corner, cell, pin, 0.1224745, 0.01, 1.5e-9)
    figures = runner.run([rise, fall])
    out = cell.output.lower()
    first_out = "fall" if sense == "negative_unate" else "rise"
    second_out = "rise" if first_out == "fall" else "fall"
    meas_rise = _meas(rise, tmp_path, [
        f"meas tran d1 trig v({pin.lower()}) val=0.9 rise=1 targ v({out}) val=0.9 {first_out}=1",
        f"meas tran s1 trig v({out}) val={0.36 if first_out == 'rise' else 1.44} {first_out}=1 "
        f"targ v({out}) val={1.44 if first_out == 'rise' else 0.36} {first_out}=1",
    ])
    meas_fall = _meas(fall, tmp_path, [
        f"meas tran d2 trig v({pin.lower()}) val=0.9 fall=1 targ v({out}) val=0.9 {second_out}=1",
    ])
    first, second = figures[rise.key], figures[fall.key]
    assert first["output"] == first_out and second["output"] == second_out
    assert abs(first["delay"] - meas_rise["d1"]) < 0.5e-12
    assert abs(second["delay"] - meas_fall["d2"]) < 0.5e-12
    assert abs(first["transition"] - meas_rise["s1"]) < 0.5e-12
    arc = ch.Arc(cell, pin, cell.side_states(pin), (0.1224745,), (0.01,))
    arc.runs[(0, 0.1224745, 0.01)] = ch.both_edges(first, second)
    assert arc.sense() == sense


def test_held_pin_charge_against_a_slower_second_run(tmp_path, runner):
    """The stage's EN and EN_B charge over swing, from its own run, against a run
    with edges ten times slower whose charge ngspice integrates itself."""
    cell = lib_cell("asqcrit_stage")
    header = read_header(shipped_liberty("tt_025C_1v80"))
    setup = kit_setup("tt_025C_1v80", [])
    circuit = ch.held_circuit(setup, header, cell)
    point = ch.held_point(circuit, header, setup.corner, cell, 0.01, 0.0005)
    charges = runner.run([point])[point.key]
    slow = ch.held_point(circuit, header, setup.corner, cell, 0.1, 0.0005)
    values = dict(slow.values)
    meas = _meas(slow, tmp_path, [
        f"meas tran qen integ i(ven) from={fmt(values['t1'])} to={fmt(values['t2'])}",
        f"meas tran qenb integ i(ven_b) from={fmt(values['t1'])} to={fmt(values['t2'])}",
    ])
    # the source gives minus its branch current; EN rises and EN_B falls in the first window
    assert charges["i(ven)"][0] > 0 > charges["i(ven_b)"][0]
    assert charges["i(ven)"][0] == pytest.approx(-meas["qen"], rel=0.03, abs=0)
    assert charges["i(ven_b)"][0] == pytest.approx(-meas["qenb"], rel=0.03, abs=0)


# -----------------------------------------------------------------------------
# Writer
# -----------------------------------------------------------------------------
def _result(corner) -> ch.CellResult:
    arc = _fake_arc([1e-10, 2e-10])
    cell = LibCell("nokit_and2", ("A", "B", "C"), "X", "(A&(B|C))")
    arc.cell = cell
    return ch.CellResult(cell, [arc], {"A": (1e-15, 1.2e-15)}, [({"A": 0, "B": 0, "C": 0}, 2e-12),
                                                                 ({"A": 1, "B": 0, "C": 0}, 4e-12)], 0.01, "kit")


def test_the_corner_s_own_voltage_and_temperature_are_written():
    corner = CORNERS["ss_100C_1v60"]
    header = read_header(shipped_liberty("tt_025C_1v80"))
    text = library_text([_result(corner)], header, corner, "test", areas={"nokit_and2": 5.0})
    lib = parse_liberty(text)
    (oc,) = lib.get_groups("operating_conditions")
    assert float(oc["voltage"]) == 1.6 and float(oc["temperature"]) == 100
    assert float(lib["nom_voltage"]) == 1.6 and float(lib["nom_temperature"]) == 100
    maps = {str(a.value[0]).strip('"'): float(a.value[1]) for a in lib.attributes if a.name == "voltage_map"}
    assert maps["VPWR"] == 1.6 and maps["VPB"] == 1.6 and maps["VGND"] == 0
    (cell,) = lib.get_groups("cell")
    assert float(cell["cell_leakage_power"]) == pytest.approx(0.003)      # 3 pW in nW
    (x,) = [p for p in cell.get_groups("pin") if str(p.args[0]).strip('"') == "X"]
    (timing,) = x.get_groups("timing")
    # 200 ps in ns, from the slower side state
    assert timing.get_groups("cell_rise")[0].get_array("values")[1][1] == pytest.approx(0.2)


# -----------------------------------------------------------------------------
# The stage's last load
# -----------------------------------------------------------------------------
class _LinearStage:
    """Stands in for the runner: the output transition grows as load, in seconds."""

    def __init__(self, per_farad: float, ceiling: float = math.inf):
        self.per_farad, self.ceiling, self.loads = per_farad, ceiling, []

    def run(self, points):
        out = {}
        for point in points:
            load = dict(point.values)["cload"]
            self.loads.append(load)
            t = min(self.per_farad * load, self.ceiling)
            rising = dict(point.args)["input"] == "rise"
            out[point.key] = {"transition": t if rising else 0.9 * t}
        return out


def _stage_inputs():
    cell = lib_cell("asqcrit_stage")
    header = read_header(shipped_liberty("tt_025C_1v80"))
    return kit_setup("tt_025C_1v80", []), header, cell


def test_stage_last_load_lands_just_under_the_max_transition():
    setup, header, cell = _stage_inputs()
    runner = _LinearStage(1.2e-9 / 0.1e-12)       # 1.2 ns at 0.1 pF
    last = ch.stage_last_load(runner, setup, header, cell, (0.01, 1.5))
    # 0.1 pF x 0.99 x 1.5 / 1.2 = 0.12375 pF gives 1.485 ns; rounded down to three digits
    assert last == pytest.approx(0.123)
    assert len(runner.loads) == 4                 # two tries, each edge a run


def test_stage_last_load_that_is_never_reached_fails():
    setup, header, cell = _stage_inputs()
    with pytest.raises(ch.CharacteriseError, match="no load"):
        ch.stage_last_load(_LinearStage(1.2e-9 / 0.1e-12, ceiling=1.0e-9), setup, header, cell, (0.01, 1.5))


def test_time_step_follows_the_output_transition_within_its_limits():
    assert ch.time_step(40e-12) == ch.MIN_STEP            # a fast edge: the 1 ps floor
    assert ch.time_step(50.5e-12) == pytest.approx(1.01e-12, rel=1e-6, abs=0)
    assert ch.time_step(500e-12) == pytest.approx(10e-12, rel=1e-6, abs=0)
    assert ch.time_step(1.01e-9) == ch.MAX_STEP           # just past 20 ps: held at 20 ps


# -----------------------------------------------------------------------------
# Energy, charge and leakage of one run, by hand
# -----------------------------------------------------------------------------
def test_window_energy_and_charge_by_hand():
    from asqcrit.liberty.measure import window_charge, window_energy
    time = np.linspace(0, 1e-9, 1001)
    # a supply at 1.8 V gives 1 mA for 100 ps on top of a settled 1 uA: 1.8 V x 1 mA x 100 ps = 180 fJ
    current = -(1e-6 + np.where((time >= 200e-12) & (time < 300e-12), 1e-3, 0.0))
    energy = window_energy(time, {"i(vvpwr)": (1.8, current)}, 0.0, 1e-9)
    assert energy == pytest.approx(180e-15, rel=2e-2, abs=0)
    # a source at 0 V gives no energy; the input source's charge is minus its integral, less the settled part
    assert window_energy(time, {"i(vvgnd)": (0.0, current)}, 0.0, 1e-9) == 0.0
    assert window_charge(time, current, 0.0, 1e-9) == pytest.approx(1e-3 * 100e-12, rel=2e-2, abs=0)


def test_leakage_of_every_source_and_a_missing_current():
    from asqcrit.liberty.measure import leakage_run
    traces = {"i(vvpwr)": np.array([-2e-12]), "i(va)": np.array([-1e-12]), "i(vvgnd)": np.array([3e-12])}
    figures = leakage_run(traces, {"sources": (("i(vvpwr)", 1.8), ("i(va)", 1.8), ("i(vvgnd)", 0.0))})
    assert figures["power"] == pytest.approx(1.8 * 3e-12, rel=1e-6, abs=0)
    with pytest.raises(BaseMeasureError, match="no current"):
        leakage_run(traces, {"sources": (("i(vvpb)", 1.8),)})


def test_a_run_whose_input_falls_first_fails():
    from asqcrit.liberty.measure import arc_run
    time, vin, vout = _ramps(0.0)
    # first window: the input falls and the output rises; second window: the reverse
    traces = {"time": np.concatenate([time, time[1:] + 1e-9]),
              "v(a)": np.concatenate([1.8 - vin, vin[1:]]),
              "v(y)": np.concatenate([1.8 - vout, vout[1:]]), "i(va)": np.zeros(2001)}
    args = {"vdd": 1.8, "cload": 1e-15, "pin": "v(a)", "out": "v(y)", "pin_current": "i(va)", "supplies": (),
            "t1": 0.0, "t2": 1e-9, "thresholds": tuple(THRESHOLDS.items()), "derate": 1.0}
    with pytest.raises(BaseMeasureError, match="the input does not rise between 0 s and 1e-09 s"):
        arc_run(traces, args)


def test_stage_transition_at_its_last_load_by_a_second_run(runner):
    """The stage's last load of doc/liberty.rst (0.121 pF at tt_025C_1v80) run again at a
    finer step than its search: the slower output transition lies just under 1.5 ns."""
    setup, header, cell = _stage_inputs()
    circuit = ch.arc_circuit(setup, header, cell, "A", cell.side_states("A")[0])
    pair = ch.arc_points(circuit, header, setup.corner, cell, "A", 0.01, 0.121, 12e-9, 2e-12)
    runs = runner.run(list(pair))
    worst = max(runs[p.key]["transition"] for p in pair)
    assert 0.97 * 1.5e-9 <= worst <= 1.5e-9


# -----------------------------------------------------------------------------
# Levels of added points
# -----------------------------------------------------------------------------
def _shaped_arc(delay) -> ch.Arc:
    """An arc of one side state whose runs at the grid points and the cells'
    middles follow delay(slew, load) in seconds."""
    cell = LibCell("nokit_buf", ("A",), "X", "(A)")
    arc = ch.Arc(cell, "A", [{}], (0.01, 0.1, 1.0), (0.001, 0.01, 0.1))
    points = [(s, c) for s in arc.slews for c in arc.loads]
    points += [(s, c) for _, _, s, c in g.centres(arc.slews, arc.loads)]
    for s, c in points:
        d = delay(s, c)
        window = lambda i, o: {"input": i, "output": o, "delay": d, "transition": d, "energy": 0.0, "charge": 0.0}
        arc.runs[(0, s, c)] = {"first": window("rise", "rise"), "second": window("fall", "fall")}
    return arc


def test_a_miss_that_bends_in_load_alone_adds_loads_and_goes_on():
    arc = _shaped_arc(lambda s, c: 1e-10 + 1e-6 * c * c)
    assert ch.next_level(arc, final=False) is True
    assert arc.miss is not None and arc.miss["quantity"] in ("delay", "transition")
    assert arc.added["slews"] == [] and arc.added["loads"]
    assert len(arc.loads) > 3 and arc.slews == (0.01, 0.1, 1.0)


def test_a_miss_at_the_last_level_leaves_the_arc_out():
    arc = _shaped_arc(lambda s, c: 1e-10 + 1e-9 * s * s)
    assert ch.next_level(arc, final=True) is False
    assert arc.miss["ratio"] > 1 and arc.added == {"slews": [], "loads": []}


def test_a_bilinear_arc_passes_between_its_points():
    arc = _shaped_arc(lambda s, c: 1e-10 + 2e-10 * s + 1e-9 * c + 3e-9 * s * c)
    assert ch.next_level(arc, final=False) is False and arc.miss is None


# -----------------------------------------------------------------------------
# Arcs left out and the pending list
# -----------------------------------------------------------------------------
def test_an_arc_left_out_needs_its_row_and_a_written_arc_none(tmp_path):
    from asqcrit.liberty.command import pending_mismatch
    pending = tmp_path / "pending"
    out = {("sky130_fd_sc_hd__lpflow_isobufsrc_4", "SLEEP")}
    pending.write_text("asqcrit:ring   not built\n")
    (fault,) = pending_mismatch(pending, "tt_025C_1v80", out)
    assert "isobufsrc_4 SLEEP at tt_025C_1v80 is left out" in fault
    pending.write_text("asqcrit:liberty:arc:isobufsrc_4/SLEEP/tt_025C_1v80   1.3 of the bound, fall delay\n")
    assert pending_mismatch(pending, "tt_025C_1v80", out) == []
    (fault,) = pending_mismatch(pending, "tt_025C_1v80", set())
    assert "but that arc was written" in fault
    # a row of another corner is not this run's to judge
    assert pending_mismatch(pending, "ss_100C_1v60", set()) == []
    # nor a row of a cell that this run did not characterise (--cells)
    assert pending_mismatch(pending, "tt_025C_1v80", set(), cells={"clkinvkapwr_8"}) == []
    (fault,) = pending_mismatch(pending, "tt_025C_1v80", set(), cells={"clkinvkapwr_8", "isobufsrc_4"})
    assert "but that arc was written" in fault


@pytest.mark.parametrize("text, message", [
    ("asqcrit:liberty:arc:isobufsrc_4/SLEEP   1.3\n", "is not"),
    ("asqcrit:liberty:arc:isobufsrc_4/SLEEP/tt_025C_1v80\n", "no measured error"),
])
def test_a_garbled_or_missing_pending_list_fails(tmp_path, text, message):
    from asqcrit.liberty.command import pending_mismatch
    pending = tmp_path / "pending"
    pending.write_text(text)
    with pytest.raises(ch.CharacteriseError, match=message):
        pending_mismatch(pending, "tt_025C_1v80", set())
    with pytest.raises(ch.CharacteriseError, match="missing"):
        pending_mismatch(tmp_path / "none", "tt_025C_1v80", set())


# -----------------------------------------------------------------------------
# The command in the library's header
# -----------------------------------------------------------------------------
def _header_command(argv: list[str]) -> str:
    from asqcrit.commands import argument_parser
    from asqcrit.liberty import command
    args = argument_parser().parse_args(argv)
    line = command.command_line(args)
    extracted = command.project_path(args.extracted, "--extracted") if args.extracted else None
    text = command.banner("tt_025C_1v80", line, "2026-12-25 10:00 UTC", extracted)
    assert not re.search(r"(^|[\s(`'\"=])/", text), text
    return line


@pytest.mark.parametrize("place", ["inside", "outside"])
def test_options_that_place_files_are_left_out_of_the_header(tmp_path, place):
    from asqcrit.liberty.command import ROOT
    where = ROOT / "build" if place == "inside" else tmp_path
    line = _header_command(["--build", str(where / "a"), "--workers", "3", "liberty", "--corners", "tt_025C_1v80",
                            "ff_n40C_1v95", "--out", str(where / "lib"), "--build", str(where / "b"),
                            "--workers", "4", "--sample", "clkinvkapwr_8"])
    assert line == "asqcrit liberty --corners tt_025C_1v80 ff_n40C_1v95 --sample clkinvkapwr_8"


def test_a_path_inside_the_root_is_written_relative_to_it(tmp_path, monkeypatch):
    from asqcrit.liberty.command import ROOT
    monkeypatch.chdir(tmp_path)
    line = _header_command(["liberty", "--extracted", str(ROOT / "build" / "extracted"), "--out", str(tmp_path),
                            "--pending", str(ROOT / "signoff" / "pending"), "--cells", "isobufsrc_1"])
    assert line == ("asqcrit liberty --corners tt_025C_1v80 --cells isobufsrc_1 --extracted build/extracted "
                    "--pending signoff/pending")
    monkeypatch.chdir(ROOT / "signoff")
    assert _header_command(["liberty", "--pending", "pending"]) == \
        "asqcrit liberty --corners tt_025C_1v80 --pending signoff/pending"


@pytest.mark.parametrize("option", ["--extracted", "--pending"])
def test_a_path_outside_the_root_is_refused(tmp_path, option):
    with pytest.raises(ch.CharacteriseError, match=f"{option} {tmp_path} lies outside the project's root"):
        _header_command(["liberty", option, str(tmp_path)])


def test_a_liberty_run_refuses_an_extracted_folder_outside_the_root(tmp_path):
    from types import SimpleNamespace

    from asqcrit.liberty import command
    args = SimpleNamespace(cells=None, corners=["tt_025C_1v80"], out=str(tmp_path / "lib"),
                           extracted=str(tmp_path), sample=None, pending=None)
    with pytest.raises(ch.CharacteriseError, match="outside the project's root"):
        command.run(args, lambda: pytest.fail("a runner was made"))
    assert not (tmp_path / "lib").exists()


def test_an_option_the_header_cannot_name_fails():
    from types import SimpleNamespace

    from asqcrit.liberty.command import command_line
    with pytest.raises(ch.CharacteriseError, match="cannot name the option seed"):
        command_line(SimpleNamespace(corners=["tt_025C_1v80"], seed=3))


def test_the_commit_is_read_in_the_project_root(tmp_path, monkeypatch):
    import subprocess
    from asqcrit.liberty.command import ROOT, _commit
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=ROOT,
                          check=True).stdout.strip()
    monkeypatch.chdir(tmp_path)
    assert _commit().split()[0] == head
    subprocess.run(["git", "init", "-q"], cwd=tmp_path, check=True)
    assert _commit(tmp_path).split()[0] == "no"
