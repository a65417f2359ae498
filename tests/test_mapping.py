# =============================================================================
# test_mapping.py : Yosys map, OpenSTA path and ngspice path of a design
# =============================================================================
import json
import math
from pathlib import Path

import numpy as np
import pytest

from asqcrit.executor import Runner
from asqcrit.kit import kit_setup
from asqcrit.liberty import mapping as mp
from asqcrit.liberty.measure import arc_run

CASES = Path(__file__).parent / "cases"
CELLS_LIB = CASES / "map_cells.lib"
INV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"


@pytest.fixture(scope="module")
def cells():
    return mp.library_cells(CELLS_LIB)


def _mapped(instances, inputs=("a", "b", "c"), outputs=("y",), cells=None):
    mapped = mp.Mapped("t", tuple(inputs), tuple(outputs),
                       tuple(mp.Instance(n, c, tuple(p.items())) for n, c, p in instances), 0)
    if cells is None:
        return mapped
    return mp.Mapped(mapped.top, mapped.inputs, mapped.outputs, mapped.instances, mp.depth(mapped, cells))


# a | b, and c, inverted: three cells from a to y
CHAIN = [("u1", "case_or2", {"A": "a", "B": "b", "X": "n1"}),
         ("u2", "case_and2", {"A": "n1", "B": "c", "X": "n2"}),
         ("u3", "case_inv", {"A": "n2", "Y": "y"})]


# -----------------------------------------------------------------------------
# Library cells
# -----------------------------------------------------------------------------
def test_cells_of_the_case_library(cells):
    assert set(cells) == {"case_inv", "case_stage", "case_and2", "case_or2", "case_andn2"}
    assert cells["case_stage"].dont_use and not cells["case_inv"].dont_use
    assert cells["case_andn2"].inputs == ("A", "B") and cells["case_andn2"].outputs == (("X", "(A&!B)"),)


def test_a_missing_or_garbled_library_fails(tmp_path):
    with pytest.raises(mp.MappingError, match="missing"):
        mp.library_cells(tmp_path / "none.lib")
    bad = tmp_path / "bad.lib"
    bad.write_text("library (x) { cell (y) { pin (A) { direction : input; }\n")
    with pytest.raises(mp.MappingError, match="could not be parsed"):
        mp.library_cells(bad)


# -----------------------------------------------------------------------------
# Yosys
# -----------------------------------------------------------------------------
def test_the_design_maps_to_the_case_library(tmp_path, cells):
    mapped = mp.map_design(CELLS_LIB, tmp_path)
    assert set(mapped.cell_names()) <= {n for n, c in cells.items() if not c.dont_use}
    assert mapped.depth >= 4
    assert mapped.inputs == ("a", "b", "c", "d", "e") and mapped.outputs == ("y",)
    # the netlist computes the design's function at every input
    for k in range(32):
        bits = {p: (k >> i) & 1 for i, p in enumerate(mapped.inputs)}
        want = int(not (((bits["a"] | bits["b"]) & bits["c"]) & (1 - bits["d"]))) | bits["e"]
        assert mp.levels(mapped, cells, bits)["y"] == want
    # the Verilog names the same instances as the JSON
    text = mapped.verilog.read_text()
    assert all(f" {i.name} (" in text for i in mapped.instances)


def test_a_flip_flop_is_left_unmapped(tmp_path):
    with pytest.raises(mp.MappingError, match=r"unmapped.*\$_DFF_P_"):
        mp.map_design(CELLS_LIB, tmp_path, CASES / "map_flop.v", "map_flop")


def test_a_yosys_warning_fails(tmp_path):
    with pytest.raises(mp.MappingError, match="Yosys gave 2 warnings: Warning: Wire map_undriven"):
        mp.map_design(CELLS_LIB, tmp_path, CASES / "map_undriven.v", "map_undriven")


def test_a_yosys_error_fails(tmp_path):
    with pytest.raises(mp.MappingError, match="yosys exited with status 1: .*map_garbled.v:3: ERROR: syntax error"):
        mp.map_design(CELLS_LIB, tmp_path, CASES / "map_garbled.v", "map_garbled")


def test_missing_yosys_design_or_library_fails(tmp_path, monkeypatch):
    with pytest.raises(mp.MappingError, match="design .* is missing"):
        mp.map_design(CELLS_LIB, tmp_path, CASES / "none.v")
    with pytest.raises(mp.MappingError, match="library .* is missing"):
        mp.map_design(tmp_path / "none.lib", tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(mp.MappingError, match="yosys is not on PATH"):
        mp.map_design(CELLS_LIB, tmp_path)


@pytest.mark.parametrize("code, log, message", [
    (0, "ABC: Warning: The network is combinational.\nEnd of script. Logfile hash: 1\n", None),
    (0, "Warning: Wire t.\\z is used but has no driver.\nWarnings: 1 unique messages, 1 total\n"
        "End of script. Logfile hash: 1\n", "Yosys gave 1 warnings"),
    (0, "Executing ABC pass\n", "does not reach the end"),
    (6, "ERROR: ABC failed with status 6\n", "status 6: ERROR: ABC failed"),
])
def test_yosys_verdict(code, log, message):
    if message is None:
        mp.yosys_verdict(code, log)
    else:
        with pytest.raises(mp.MappingError, match=message):
            mp.yosys_verdict(code, log)


def _netlist(tmp_path, cell_types, inputs=("a",)):
    module = {"ports": {p: {"direction": "input", "bits": [2 + k]} for k, p in enumerate(inputs)},
              "cells": {}, "netnames": {}}
    module["ports"]["y"] = {"direction": "output", "bits": [9]}
    for k, kind in enumerate(cell_types):
        module["cells"][f"u{k}"] = {"type": kind, "connections": {"A": [2], "Y": [9]}}
    path = tmp_path / "t.json"
    path.write_text(json.dumps({"modules": {"t": module}}))
    return path


def test_a_dont_use_or_foreign_cell_fails(tmp_path, cells):
    assert mp.read_mapped(_netlist(tmp_path, ["case_inv"]), "t", cells).depth == 1
    with pytest.raises(mp.MappingError, match="dont_use cells were mapped: case_stage"):
        mp.read_mapped(_netlist(tmp_path, ["case_stage"]), "t", cells)
    with pytest.raises(mp.MappingError, match="unmapped or not in the library: nokit_cell"):
        mp.read_mapped(_netlist(tmp_path, ["nokit_cell"]), "t", cells)
    with pytest.raises(mp.MappingError, match="more than one driver"):
        mp.read_mapped(_netlist(tmp_path, ["case_inv", "case_inv"]), "t", cells)
    with pytest.raises(mp.MappingError, match="holds no module"):
        mp.read_mapped(_netlist(tmp_path, ["case_inv"]), "other", cells)


# -----------------------------------------------------------------------------
# Depth, levels and sensitizing states
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("outputs", [("y", "z"), ("z", "y")])
def test_depth_is_the_longest_path_in_either_order(cells, outputs):
    # y is three cells from a; z is one cell from c
    extra = ("u4", "case_inv", {"A": "c", "Y": "z"})
    assert _mapped(CHAIN + [extra], outputs=outputs, cells=cells).depth == 3
    assert _mapped([CHAIN[2], extra], inputs=("n2", "c"), outputs=outputs, cells=cells).depth == 1


def test_a_loop_or_an_undriven_net_fails(cells):
    loop = [("u1", "case_inv", {"A": "n2", "Y": "n1"}), ("u2", "case_inv", {"A": "n1", "Y": "n2"}),
            ("u3", "case_inv", {"A": "n2", "Y": "y"})]
    with pytest.raises(mp.MappingError, match="loops"):
        _mapped(loop, cells=cells)
    with pytest.raises(mp.MappingError, match="net n2 has no driver"):
        _mapped(CHAIN[2:], cells=cells)


def test_the_only_sensitizing_state_of_a_chain(cells):
    mapped = _mapped(CHAIN, cells=cells)
    assert mp.sensitizing(mapped, cells, "a", ["u1", "u2", "u3"]) == [{"b": 0, "c": 1}]
    # from c, b and a are free as long as one of them is high
    assert mp.sensitizing(mapped, cells, "c", ["u2", "u3"]) == [{"a": 0, "b": 1}, {"a": 1, "b": 0},
                                                               {"a": 1, "b": 1}]


def test_side_states_just_inside_and_past_the_input_limit(cells):
    wide = [("u1", "case_inv", {"A": "a", "Y": "y"})]
    names = [f"i{k}" for k in range(mp.MAX_SIDE_INPUTS)]
    assert len(mp.sensitizing(_mapped(wide, inputs=["a", *names], cells=cells), cells, "a", ["u1"])) == \
        2 ** mp.MAX_SIDE_INPUTS
    with pytest.raises(mp.MappingError, match="tried only up to"):
        mp.sensitizing(_mapped(wide, inputs=["a", *names, "extra"], cells=cells), cells, "a", ["u1"])


# -----------------------------------------------------------------------------
# OpenSTA
# -----------------------------------------------------------------------------
def test_the_path_in_opensta_and_one_cell_past_the_depth(tmp_path):
    mapped = mp.map_design(CELLS_LIB, tmp_path)
    paths = mp.run_sta(CELLS_LIB, mapped, tmp_path)
    assert len(paths["worst"].cells) == mapped.depth
    assert paths["worst"].delay == max(paths["rise"].delay, paths["fall"].delay)
    assert paths["rise"].delay != paths["fall"].delay
    deeper = mp.Mapped(mapped.top, mapped.inputs, mapped.outputs, mapped.instances, mapped.depth + 1,
                       mapped.verilog)
    with pytest.raises(mp.MappingError, match=f"crosses {mapped.depth} cells, fewer than the mapped depth"):
        mp.run_sta(CELLS_LIB, deeper, tmp_path)


def test_an_opensta_warning_fails(tmp_path):
    mapped = mp.Mapped("mapped_warn", ("a",), ("y",), (), 1, CASES / "mapped_warn.v")
    with pytest.raises(mp.MappingError, match="OpenSTA: OpenSTA warned"):
        mp.run_sta(CELLS_LIB, mapped, tmp_path)
    assert "Warning" in (tmp_path / "sta.log").read_text()


def test_missing_sta_fails(tmp_path, monkeypatch):
    mapped = mp.map_design(CELLS_LIB, tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(mp.MappingError, match="sta is not on PATH"):
        mp.run_sta(CELLS_LIB, mapped, tmp_path)


GOOD = ("asqcrit-sta worst b y 0.495363 2 _6_ _8_\n"
        "asqcrit-sta rise b y 0.411275 2 _6_ _8_\n"
        "asqcrit-sta fall b y 0.495363 2 _6_ _8_\n")


def test_sta_lines_in_ns_become_seconds():
    paths = mp.parse_sta("Startpoint: b\n" + GOOD)
    assert paths["rise"].delay == pytest.approx(411.275e-12, rel=1e-6, abs=0)
    assert paths["fall"].cells == ("_6_", "_8_") and paths["worst"].end == "y"


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("asqcrit-sta rise", "asqcrit-sta rose"), "unparsed"),
    (GOOD.replace("0.411275", "fast"), "unparsed"),
    (GOOD.replace("0.411275 2", "0.411275 3"), "not a path of 3 cells"),
    (GOOD.replace("0.411275", "0"), "with a delay"),
    (GOOD.replace("rise b y", "rise a y"), "not at one input"),
    ("\n".join(GOOD.splitlines()[:2]), "no fall path"),
    (GOOD + "asqcrit-sta fall b y 0.4 2 _6_ _8_\n", "unparsed"),
    (GOOD + "asqcrit-sta error: ASQCRIT_TOP is not set\n", "ASQCRIT_TOP is not set"),
    ("", "no worst or rise or fall path"),
])
def test_garbled_sta_lines_fail(text, message):
    with pytest.raises(mp.MappingError, match=message):
        mp.parse_sta(text)


# -----------------------------------------------------------------------------
# Comparison and measurement
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("sta, spice, edge, error", [
    ({"rise": 110.0, "fall": 96.0}, {"rise": 100.0, "fall": 100.0}, "rise", 10.0),
    ({"rise": 96.0, "fall": 110.0}, {"rise": 100.0, "fall": 100.0}, "fall", 10.0),
    ({"rise": 100.0, "fall": 88.0}, {"rise": 95.0, "fall": 100.0}, "fall", 12.0),
    ({"rise": 88.0, "fall": 100.0}, {"rise": 100.0, "fall": 95.0}, "rise", 12.0),
])
def test_the_worse_edge_in_both_orders(sta, spice, edge, error):
    found = mp.path_error(sta, spice)
    assert found[0] == edge and found[1] == pytest.approx(error)


@pytest.mark.parametrize("sta, spice", [
    ({"rise": 1.0}, {"rise": 1.0, "fall": 1.0}),
    ({"rise": 1.0, "fall": 1.0}, {"rise": 1.0, "fall": 0.0}),
    ({"rise": 1.0, "fall": math.nan}, {"rise": 1.0, "fall": 1.0}),
    ({"rise": 1.0, "fall": None}, {"rise": 1.0, "fall": 1.0}),
])
def test_missing_or_garbled_delays_fail(sta, spice):
    with pytest.raises(mp.MappingError):
        mp.path_error(sta, spice)


THRESHOLDS = (("input_threshold_pct_rise", 0.5), ("input_threshold_pct_fall", 0.5),
              ("output_threshold_pct_rise", 0.5), ("output_threshold_pct_fall", 0.5),
              ("slew_lower_threshold_pct_rise", 0.2), ("slew_lower_threshold_pct_fall", 0.2),
              ("slew_upper_threshold_pct_rise", 0.8), ("slew_upper_threshold_pct_fall", 0.8))


def test_delays_of_an_inverting_path_by_hand():
    # the input rises at 100 ps and falls at 1100 ps, 100 ps ramps; the output
    # falls 250 ps after the rising input's 50% point and rises 400 ps after the falling one's
    time = np.linspace(0, 2e-9, 20001)
    up = np.clip((time - 100e-12) / 100e-12, 0, 1) - np.clip((time - 1100e-12) / 100e-12, 0, 1)
    down = np.clip((time - 350e-12) / 100e-12, 0, 1) - np.clip((time - 1500e-12) / 100e-12, 0, 1)
    traces = {"time": time, "v(a)": 1.8 * up, "v(y)": 1.8 * (1 - down), "i(va)": np.zeros_like(time),
              "i(vvdd)": np.zeros_like(time)}
    args = {"vdd": 1.8, "cload": 1e-15, "pin": "v(a)", "out": "v(y)", "pin_current": "i(va)",
            "supplies": (("i(vvdd)", 1.8),), "t1": 50e-12, "t2": 1050e-12, "thresholds": THRESHOLDS,
            "derate": 1.0}
    delays = mp.window_delays(arc_run(traces, args))
    assert delays["rise"] == pytest.approx(250e-12, abs=1e-14)
    assert delays["fall"] == pytest.approx(400e-12, abs=1e-14)
    with pytest.raises(mp.MappingError, match="does not rise in the first window"):
        mp.window_delays({"first": {"input": "fall", "delay": 1.0}, "second": {"input": "rise", "delay": 1.0}})


# -----------------------------------------------------------------------------
# Transistor-level netlist
# -----------------------------------------------------------------------------
def test_a_cell_missing_from_the_kit_fails_clearly():
    setup = kit_setup("tt_025C_1v80", [INV])
    mapped = _mapped([("u1", INV, {"A": "a", "Y": "n1"}), ("u2", "nokit_cell", {"A": "n1", "Y": "y"})],
                     inputs=("a",))
    with pytest.raises(mp.MappingError, match="names nokit_cell, which the kit's cell netlist does not hold"):
        mp.cell_lines(setup, mapped)


def test_supply_ports_go_to_the_rails():
    setup = kit_setup("tt_025C_1v80", [INV])
    lines = mp.cell_lines(setup, _mapped([("u1", INV, {"A": "a", "Y": "y"})], inputs=("a",)))
    ports = dict(zip(setup.subckt(INV).ports, lines.split()[1:-1]))
    assert ports == {"A": "n_a", "Y": "n_y", "KAPWR": "vdd", "VPWR": "vdd", "VPB": "vdd",
                     "VGND": "0", "VNB": "0"}
    with pytest.raises(mp.MappingError, match="has no port Z"):
        mp.cell_lines(setup, _mapped([("u1", INV, {"A": "a", "Y": "y", "Z": "a"})], inputs=("a",)))


def test_the_liberty_command_line_of_a_mapped_library(tmp_path):
    from asqcrit.liberty.command import mapping_line
    line = mapping_line(CELLS_LIB, tmp_path)
    assert line.startswith("mapped asqcrit_path to ") and line.endswith("with no warning")
    assert (tmp_path / "asqcrit_path.mapped.v").is_file() and (tmp_path / "sta.log").is_file()
