# =============================================================================
# test_convergence.py : the step_convergence figures
# =============================================================================
import pytest

from asqcrit import convergence as cv
from asqcrit import strike as s

FC, PS = 1e-15, 1e-12


@pytest.mark.parametrize("share, passes", [(2.49e-4, True), (2.51e-4, False)])
@pytest.mark.parametrize("sense", [1, -1])
def test_charge_shift_just_inside_and_just_past_0_025_percent(share, passes, sense):
    fine = 40 * FC
    ratio = cv.charge_ratio(fine * (1 + sense * share), fine)
    assert (ratio <= 1.0) is passes
    assert ratio == pytest.approx(share / 2.5e-4, rel=1e-6)


@pytest.mark.parametrize("shift, passes", [(1.24, True), (1.26, False)])
@pytest.mark.parametrize("sense", [1, -1])
def test_width_shift_against_a_quarter_of_the_bound(shift, passes, sense):
    # 100 ps: bound 5 ps, a quarter 1.25 ps
    assert (cv.width_ratio((100 + sense * shift) * PS, 100 * PS) <= 1.0) is passes


def test_width_shift_below_40_ps_counts_against_a_quarter_of_2_ps():
    assert cv.width_ratio(20.4 * PS, 20 * PS) == pytest.approx(0.8)


@pytest.mark.parametrize("value", [None, "no upset", -1.0 * FC, 0.0, float("nan")])
def test_a_missing_or_garbled_figure_raises(value):
    with pytest.raises(cv.ConvergenceError):
        cv.charge_ratio(value, 40 * FC)
    with pytest.raises(cv.ConvergenceError):
        cv.width_ratio(20 * PS, value)


def test_each_model_names_a_case_and_runs_at_its_own_step():
    assert set(cv.CASES) == set(s.MODELS)
    for model, (cell, name, load) in cv.CASES.items():
        assert cell.startswith("sky130_fd_sc_hd__lpflow_") and load == 50e-15
    quarter = s.quarter_step(s.model("bias"))
    assert (quarter.step, quarter.fine_step, quarter.fine_span) == (0.25e-12, 0.0625e-12, 20e-12)
    assert s.quarter_step(s.model("dexp")).fine_step is None


def test_fine_window_puts_a_corner_at_every_fine_step():
    model = s.model("bias")
    text = s.fine_window(model)
    times = [float(v) for v in " ".join(l[1:] for l in text.splitlines() if l.startswith("+ ")).replace(")", "").split()[::2]]
    assert len(times) == 81
    assert times[0] == pytest.approx(100e-12, rel=1e-6, abs=0) and times[-1] == pytest.approx(120e-12, rel=1e-6, abs=0)
    assert max(b - a for a, b in zip(times, times[1:])) == pytest.approx(0.25e-12, rel=1e-3, abs=0)
    assert s.fine_window(s.model("dexp")) == ""


@pytest.mark.parametrize("step, span", [(0.0, 20e-12), (-0.1e-12, 20e-12), (0.1e-12, 0.05e-12)])
def test_a_garbled_fine_window_raises(step, span):
    import dataclasses

    with pytest.raises(s.StrikeError):
        s.fine_window(dataclasses.replace(s.model("bias"), fine_step=step, fine_span=span))


def test_settings_of_one_step_with_and_without_a_fine_window_are_kept_apart():
    import dataclasses

    bias = s.model("bias")
    plain = dataclasses.replace(bias, fine_step=None)
    other = dataclasses.replace(bias, fine_step=0.1e-12, fine_span=20e-12)
    assert len({cv.key("bias", m) for m in (bias, plain, other)}) == 3


def test_the_bench_loads_the_cell_of_each_case():
    from asqcrit import bench

    assert set(bench.BENCH_CELLS["step_convergence"]) == {cell for cell, _, _ in cv.CASES.values()}
    assert "step_convergence" in bench.BENCHES
