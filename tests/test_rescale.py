# =============================================================================
# test_rescale.py : the chain's width axis rescaled from a ring frequency
# =============================================================================
import json
import math

import pytest

from asqcrit import chain as c
from asqcrit.rescale import RING_REPORT, RescaleError, rescale_widths, ring_record

TT = ("tt_n40C_1v80", "tt_025C_1v80", "tt_125C_1v80")
REST = [k % 2 for k in range(1, c.STAGES + 1)]


def run(count: int, end: int) -> tuple[int, ...]:
    """A run of count stages whose leading edge reached stage end at the hold."""
    return tuple(range(end - count + 1, end + 1))


def latched(stages) -> list[int]:
    bits = list(REST)
    for k in stages:
        bits[k - 1] ^= 1
    return bits


@pytest.fixture(scope="module")
def report():
    return json.loads(RING_REPORT.read_text())["corners"]


def test_the_committed_ring_report_holds_every_tt_corner(report):
    assert set(TT) <= set(report)
    for corner in TT:
        record = ring_record(corner)
        assert record["frequency_hz"] == pytest.approx(1 / report[corner]["spice_period_s"], rel=1e-12, abs=0)


# -----------------------------------------------------------------------------
# At the simulated frequency: the decoder's widths exactly
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("corner", TT)
@pytest.mark.parametrize("model", ["dexp", "bias"])
def test_at_the_simulated_frequency_the_widths_are_the_decoders(report, corner, model):
    entry = report[corner]
    end = entry["path_end_stage"]
    decoded = [c.decode(REST, latched(run(k, end)), entry["stage_delay_s"], entry["path_limit_s"][model])
               for k in range(0, 17)]
    out = rescale_widths(decoded, entry["frequency_hz"], corner, model)
    for d, r in zip(decoded, out):
        assert r.status == d.status and r.changed == d.changed
        if d.status == "width":
            assert r.width == d.width
        elif d.status == "overflow":
            assert r.width is None and r.lower_bound == d.lower_bound
        else:
            assert r.width is None and r.lower_bound is None


@pytest.mark.parametrize("corner", TT)
def test_runs_of_0_1_15_and_16_stages(report, corner):
    entry = report[corner]
    end, d = entry["path_end_stage"], entry["stage_delay_s"]
    limit = entry["path_limit_s"]["dexp"]
    none, one, fifteen, sixteen = rescale_widths([run(k, end) for k in (0, 1, 15, 16)], entry["frequency_hz"],
                                                 corner, "dexp")
    assert (none.status, none.width, none.text()) == ("none", None, "no capture")
    assert (one.status, one.width) == ("width", limit)
    assert (fifteen.status, fifteen.width) == ("width", 15 * d)
    # the run of 16 reaches the struck stage
    assert sixteen.changed[0] == c.STRUCK_STAGE
    assert (sixteen.status, sixteen.width, sixteen.lower_bound) == ("overflow", None, 16 * d)


def test_counts_1_and_2_under_each_model_at_tt_n40c(report):
    corner = "tt_n40C_1v80"
    entry = report[corner]
    end, d, limits = entry["path_end_stage"], entry["stage_delay_s"], entry["path_limit_s"]
    f = entry["frequency_hz"]
    runs = [run(1, end), run(2, end)]
    dexp = [r.width for r in rescale_widths(runs, f, corner, "dexp")]
    bias = [r.width for r in rescale_widths(runs, f, corner, "bias")]
    both = [r.width for r in rescale_widths(runs, f, corner, "both")]
    assert dexp == [limits["dexp"], max(2 * d, limits["dexp"])]
    assert bias == [limits["bias"], max(2 * d, limits["bias"])]
    assert both == list(zip(dexp, bias))
    # the two path limits differ, and two stage delays lie between them at this corner
    assert limits["dexp"] < 2 * d < limits["bias"]
    assert dexp[1] == 2 * d and bias[1] == limits["bias"]


# -----------------------------------------------------------------------------
# Made-up frequencies
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("corner", TT)
@pytest.mark.parametrize("share, factor", [(0.5, 2.0), (2.0, 0.5)])
def test_half_and_twice_the_frequency_scale_every_width(report, corner, share, factor):
    entry = report[corner]
    f, end = entry["frequency_hz"], entry["path_end_stage"]
    runs = [run(k, end) for k in (0, 1, 2, 3, 15, 16)]
    at_sim = rescale_widths(runs, f, corner, "both")
    moved = rescale_widths(runs, f * share, corner, "both")
    for a, b in zip(at_sim, moved):
        assert a.status == b.status
        if a.status == "width":
            assert b.width == pytest.approx(tuple(w * factor for w in a.width), rel=1e-12, abs=0)
        elif a.status == "overflow":
            assert b.lower_bound == pytest.approx(a.lower_bound * factor, rel=1e-12, abs=0)
    # the floor is scaled too: one stage gives each model's limit times the factor
    assert moved[1].width == pytest.approx(tuple(entry["path_limit_s"][m] * factor for m in ("dexp", "bias")),
                                           rel=1e-12, abs=0)


def test_a_split_run_is_not_decoded(report):
    corner = "tt_025C_1v80"
    (out,) = rescale_widths([(10, 11, 13)], report[corner]["frequency_hz"], corner, "bias")
    assert (out.status, out.width, out.lower_bound) == ("split", None, None)


# -----------------------------------------------------------------------------
# Inputs that fail
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("frequency", [0.0, -1.6e8, math.inf, math.nan, True, "1.6e8", None])
def test_a_frequency_that_is_zero_negative_or_not_finite_fails(frequency):
    with pytest.raises(RescaleError, match="ring frequency .* is not a positive finite number"):
        rescale_widths([(17,)], frequency, "tt_025C_1v80", "dexp")


@pytest.mark.parametrize("model", ["held", "Dexp", "", None])
def test_an_unknown_model_fails(model):
    with pytest.raises(RescaleError, match="is not one of dexp, bias, both"):
        rescale_widths([(17,)], 1.6e8, "tt_025C_1v80", model)


def test_a_corner_with_no_ring_report_fails(tmp_path):
    with pytest.raises(RescaleError, match="holds no corner 'ss_100C_1v60'"):
        rescale_widths([(17,)], 1.6e8, "ss_100C_1v60", "dexp")
    with pytest.raises(RescaleError, match="there is no ring report"):
        rescale_widths([(17,)], 1.6e8, "tt_025C_1v80", "dexp", report=tmp_path / "ring.json")


@pytest.mark.parametrize("text, why", [
    ("{", "garbled"),
    ('{"corners": []}', "holds no corner"),
    ('{"corners": {"tt_025C_1v80": {"frequency_hz": 1.6e8, "stage_delay_s": 9.7e-11}}}', "lacks 'path_limit_s'"),
    ('{"corners": {"tt_025C_1v80": {"frequency_hz": 0, "stage_delay_s": 9.7e-11, '
     '"path_limit_s": {"dexp": 2e-10, "bias": 2e-10}}}}', "ring frequency 0"),
    ('{"corners": {"tt_025C_1v80": {"frequency_hz": 1.6e8, "stage_delay_s": 9.7e-11, '
     '"path_limit_s": {"dexp": 2e-10}}}}', "lacks 'bias'"),
])
def test_a_garbled_ring_report_fails(tmp_path, text, why):
    path = tmp_path / "ring.json"
    path.write_text(text)
    with pytest.raises(RescaleError, match=why):
        rescale_widths([(17,)], 1.6e8, "tt_025C_1v80", "dexp", report=path)


@pytest.mark.parametrize("capture", [(0,), (21,), (5, 4), (3, 3), (3.0,), 17, (True,)])
def test_a_capture_that_is_not_stage_numbers_fails(capture):
    with pytest.raises(RescaleError, match="capture"):
        rescale_widths([capture], 1.6e8, "tt_025C_1v80", "dexp")
