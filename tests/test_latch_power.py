# =============================================================================
# test_latch_power.py : the latch's leakage and switching energy, run twice
# =============================================================================
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from asqcrit.deck import SPICEINIT, fmt
from asqcrit.kit import kit_setup
from asqcrit.liberty import characterise as ch
from asqcrit.liberty.cells import lib_cell
from asqcrit.liberty.header import read_header, shipped_liberty
from asqcrit.liberty.measure import SETTLED, MeasureError, latch_leakage_run

CORNER = "tt_025C_1v80"
RAIL_LEVELS = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}

# The second runs agreed with the project's figures within 1e-4. A bound of 1%
# catches a factor of 2, a sign, and a C V^2 term left out (10% of the rising
# energy); it lies under half the 4% that separates the two stored states (and
# the two enable windows), so a swap of states or edges fails too. Every
# comparison gives approx abs=0, because its default floor of 1e-12 would pass
# any figure in pW or fJ.
BOUND = 0.01

# Stored states that an operating point alone cannot hold
STORED = ({"D": 1, "SLEEP_B": 0, "Q": 0}, {"D": 0, "SLEEP_B": 0, "Q": 1})

# Stored-state hold
HOLD_WRITE = 2e-9         # the latch closes at 2 ns, and D moves 2 ns later
HOLD_EDGE  = 10e-12
HOLD_STOP  = 1e-3
HOLD_FROM  = 0.9e-3       # start of the averaging window
HOLD_STEP  = 1e-6         # largest time step of the hold


def _ngspice(folder: Path, text: str, control: list[str]) -> dict[str, float]:
    """Runs a deck with the project's .spiceinit and returns every printed
    name = value line."""
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / "second.sp"
    deck.write_text(f"{text}\n.control\n" + "\n".join(control) + "\nquit\n.endc\n.end\n")
    out = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True, cwd=folder,
                         stdin=subprocess.DEVNULL, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert out.returncode == 0, (out.stdout + out.stderr)[-2000:]
    found = re.findall(r"^([\w()]+)\s*=\s*([-+0-9.eE]+)", out.stdout, re.MULTILINE)
    return {k.lower(): float(v) for k, v in found}


def _latch():
    cell = lib_cell("inputisolatch_1")
    return cell, kit_setup(CORNER, [cell.name])


# -----------------------------------------------------------------------------
# Leakage of the stored states
# -----------------------------------------------------------------------------
def _hold_deck(setup, cell, state: dict[str, int]) -> tuple[str, str]:
    """A deck of its own in which the open latch takes the level to store from
    D, closes, and D moves to its own level; and the power that every source
    gives, as an ngspice expression."""
    vdd = setup.corner.vdd
    sub = setup.subckt(cell.name)
    closes = HOLD_WRITE
    moves = 2 * HOLD_WRITE + HOLD_EDGE
    stored, data = fmt(state["Q"] * vdd), fmt(state["D"] * vdd)
    levels = {port: level * vdd for port, level in RAIL_LEVELS.items()}
    levels.update({"D": state["D"] * vdd, "SLEEP_B": 0.0})
    lines = [f"* {cell.name} holds Q = {state['Q']} with D = {state['D']}",
             setup.header.rstrip(),
             sub.text.rstrip(),
             f".option gmin={fmt(ch.GMIN)} abstol=1e-15 method=gear",
             *(f"V{port.lower()} {port.lower()} 0 {fmt(level * vdd)}" for port, level in RAIL_LEVELS.items()),
             f"Vsleep_b sleep_b 0 PWL(0 {fmt(vdd)} {fmt(closes)} {fmt(vdd)} {fmt(closes + HOLD_EDGE)} 0)",
             f"Vd d 0 PWL(0 {stored} {fmt(moves)} {stored} {fmt(moves + HOLD_EDGE)} {data})",
             f"Xdut {' '.join(p.lower() for p in sub.ports)} {cell.name}"]
    power = " ".join(f"-{fmt(v)}*i(v{p.lower()})" for p, v in levels.items() if v)
    return "\n".join(lines), power


def test_stored_state_leakage_against_a_long_hold(tmp_path, runner):
    cell, setup = _latch()
    corner = setup.corner
    project = {(s["D"], s["SLEEP_B"], s["Q"]): watts for s, watts in ch.latch_leakage(runner, setup, cell)}
    writer = ch.latch_write_circuit(setup, cell)

    for state in STORED:
        watts = project[(state["D"], state["SLEEP_B"], state["Q"])]

        # stored level at the project's operating point
        written = ch.latch_write_point(writer, corner, cell, state)
        voltages = runner.run([written])[written.key]["voltages"]
        point = ch.latch_leakage_point(ch.latch_leakage_circuit(setup, cell, voltages), corner, cell, state)
        control = [f"alterparam {n}={fmt(v)}" for n, v in point.values] + ["reset", "op", "print v(q)"]
        level = _ngspice(tmp_path, point.circuit.text, control)["v(q)"]
        assert level == pytest.approx(state["Q"] * corner.vdd, abs=SETTLED * corner.vdd)

        # D's edge couples the node between its own transistor and the closed
        # pass transistor past the rail (2.1 V or -0.3 V), and that node drains
        # back through leakage alone over about 100 us, so the hold runs 1 ms
        text, power = _hold_deck(setup, cell, state)
        second = _ngspice(tmp_path, text, [
            f"tran 10p {fmt(HOLD_STOP)} 0 {fmt(HOLD_STEP)}",
            f"let power = {power}",
            f"meas tran leak avg power from={fmt(HOLD_FROM)} to={fmt(HOLD_STOP)}",
            f"meas tran stored find v(q) at={fmt(HOLD_STOP)}",
        ])
        assert second["stored"] == pytest.approx(state["Q"] * corner.vdd, abs=SETTLED * corner.vdd)
        assert watts > 0
        assert watts == pytest.approx(second["leak"], rel=BOUND, abs=0)

    # the two stored states must lie more than twice the bound apart
    low, high = sorted(project[(s["D"], s["SLEEP_B"], s["Q"])] for s in STORED)
    assert high - low > 2 * BOUND * high


@pytest.mark.parametrize("level, stored, holds", [
    (0.0,   1, False),
    (0.9,   0, False),
    (0.9,   1, False),
    (1.765, 1, True),
    (1.763, 1, False),
])
def test_leakage_is_refused_where_the_latch_holds_another_level(level, stored, holds):
    # 2% of 1.8 V is 36 mV: 1.765 V lies just inside, 1.763 V just outside
    traces = {"v(q)": np.array([level]), "i(vvpwr)": np.array([-2e-11])}
    args = {"out": "v(q)", "vdd": 1.8, "stored": stored, "sources": (("i(vvpwr)", 1.8),)}
    if holds:
        assert latch_leakage_run(traces, args)["power"] == pytest.approx(3.6e-11, rel=1e-9, abs=0)
    else:
        with pytest.raises(MeasureError, match=f"not its stored {stored}"):
            latch_leakage_run(traces, args)


# -----------------------------------------------------------------------------
# Switching energy of the enable arc
# -----------------------------------------------------------------------------
def test_enable_energy_against_ngspice_integ_at_a_quarter_step(tmp_path, runner):
    cell, setup = _latch()
    header = read_header(shipped_liberty(CORNER))
    vdd = setup.corner.vdd
    circuit = ch.enable_circuit(setup, header, cell)
    points = [ch.enable_point(circuit, header, setup.corner, cell, 0.01, 0.0005, 2e-9, rising=r) for r in (True, False)]
    figures = runner.run(points)
    supplies = " ".join(f"-{fmt(vdd)}*i(v{p.lower()})" for p, level in RAIL_LEVELS.items() if level)
    second = {}
    for point in points:
        values = dict(point.values)
        t1, stop = values["t1"], point.stop

        # second run at a quarter of the project's time step
        step = ch.MIN_STEP / 4
        control = [f"alterparam {n}={fmt(v)}" for n, v in point.values] + [
            "reset",
            f"tran {fmt(step)} {fmt(stop)} 0 {fmt(step)}",
            f"let supply = {supplies}",
            f"meas tran e1 integ supply from={fmt(t1)} to={fmt(stop)}",
            f"meas tran p1 find supply at={fmt(stop - 1e-15)}",
        ]
        found = _ngspice(tmp_path, circuit.text, control)
        # less the settled power, and C V^2 where Q rises
        second[point.key] = found["e1"] - found["p1"] * (stop - t1) - (values["cload"] * vdd ** 2 if values["le_d"] else 0)

    first_window, second_window = (figures[p.key] for p in points)
    rise_energy, fall_energy = (second[p.key] for p in points)
    assert (first_window["output"], second_window["output"]) == ("rise", "fall")
    assert first_window["energy"] > 0
    assert first_window["energy"] == pytest.approx(rise_energy, rel=BOUND, abs=0)
    assert second_window["energy"] == pytest.approx(fall_energy, rel=BOUND, abs=0)
    assert abs(rise_energy - fall_energy) > 2 * BOUND * max(rise_energy, fall_energy)


# -----------------------------------------------------------------------------
# Energy of the edges that move no output
# -----------------------------------------------------------------------------
def test_closing_and_data_edge_energy_against_ngspice_integ_at_a_quarter_step(tmp_path, runner):
    """The latch holds 0: SLEEP_B's closing edge and D's rise move no output. signoff
    does not simulate SLEEP_B's energy, so this second run stands in for it."""
    cell, setup = _latch()
    header = read_header(shipped_liberty(CORNER))
    vdd = setup.corner.vdd
    circuit = ch.enable_circuit(setup, header, cell)
    point = ch.enable_point(circuit, header, setup.corner, cell, 0.1224745, 0.0005, ch.QUIET_SETTLE,
                            rising=True, opens=False)
    figures = runner.run([point])[point.key]
    values = dict(point.values)
    ta, tb, stop = values["ta"], values["tb"], point.stop
    step = ch.MIN_STEP / 4
    supplies = " ".join(f"-{fmt(vdd)}*i(v{p.lower()})" for p, level in RAIL_LEVELS.items() if level)
    control = [f"alterparam {n}={fmt(v)}" for n, v in point.values] + [
        "reset",
        f"tran {fmt(step)} {fmt(stop)} 0 {fmt(step)}",
        f"let supply = {supplies}",
        f"meas tran e1 integ supply from={fmt(ta)} to={fmt(tb)}",
        f"meas tran p1 find supply at={fmt(tb)}",
        f"meas tran e2 integ supply from={fmt(tb)} to={fmt(stop)}",
        f"meas tran p2 find supply at={fmt(stop - 1e-15)}",
    ]
    second = _ngspice(tmp_path, circuit.text, control)
    close = second["e1"] - second["p1"] * (tb - ta)
    data = second["e2"] - second["p2"] * (stop - tb)
    assert figures["close"]["level"] == 0 and figures["data"]["input"] == "rise"
    assert figures["close"]["energy"] == pytest.approx(close, rel=BOUND, abs=0)
    assert figures["data"]["energy"] == pytest.approx(data, rel=BOUND, abs=0)
    # the two edges differ by far more than the bound, so a swap of windows fails
    assert abs(close - data) > 2 * BOUND * max(abs(close), abs(data))
