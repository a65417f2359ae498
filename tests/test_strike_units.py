# =============================================================================
# test_strike_units.py : deposited charge, current sources, struck junctions
# =============================================================================
import pytest

from asqcrit.kit import parse_subckt
from asqcrit.strike import (DoubleExponential, Junction, StrikeError, candidate_junctions,
                            charge_from_let, let_from_charge, struck_junctions)

VDD = 1.8
BODY = {"n": 0.0, "p": VDD}

# two nfets in series under one pfet
STACK = """\
.subckt stack A B Y VGND VNB VPB VPWR
X0 Y A mid VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 mid B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
.ends
"""


# -----------------------------------------------------------------------------
# Charge and LET
# -----------------------------------------------------------------------------
def test_charge_of_unit_let_and_depth():
    assert charge_from_let(1, 1) == pytest.approx(10.35e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("let, depth", [(1, 1), (37.5, 1.5), (0.2, 3)])
def test_let_from_charge_inverts(let, depth):
    assert let_from_charge(charge_from_let(let, depth), depth) == pytest.approx(let, rel=1e-12)


# -----------------------------------------------------------------------------
# Double exponential
# -----------------------------------------------------------------------------
def test_element_text():
    source = DoubleExponential(tau_r=2e-12, tau_f=70e-12, t_strike=100e-12)
    assert source.element("s", "a", "b", "q") == \
        "Is a b EXP(0 {q/(7e-11-(2e-12))} 1e-10 2e-12 1e-10 7e-11)"


def test_exchanged_constants_flip_denominator():
    source = DoubleExponential(tau_r=70e-12, tau_f=2e-12, t_strike=100e-12)
    assert source.element("s", "a", "b", "q") == \
        "Is a b EXP(0 {q/(2e-12-(7e-11))} 1e-10 7e-11 1e-10 2e-12)"


def test_equal_constants_raise():
    with pytest.raises(StrikeError):
        DoubleExponential(tau_r=5e-12, tau_f=5e-12).element("s", "a", "b", "q")


# -----------------------------------------------------------------------------
# Struck junctions
# -----------------------------------------------------------------------------
@pytest.fixture
def stack():
    return parse_subckt(STACK, "stack", "stack.spice")


def picked(stack, middle):
    # A high, B low: Y at VDD through the pfet, X0 on, X1 off
    voltages = {"Y": VDD, "mid": middle}
    return [(j.node, j.polarity, bias) for j, bias in struck_junctions(stack, voltages, VDD, BODY)]


def test_candidates_are_non_rail_diffusions(stack):
    assert candidate_junctions(stack) == [Junction("Y", "n"), Junction("mid", "n"),
                                          Junction("Y", "p")]


def test_bias_of_exactly_half_supply_is_taken(stack):
    assert picked(stack, VDD / 2) == [("Y", "n", VDD), ("mid", "n", VDD / 2)]


def test_bias_just_below_half_supply_is_left_out(stack):
    assert picked(stack, VDD / 2 - 1e-6) == [("Y", "n", VDD)]


def test_output_drain_of_on_series_device_is_taken(stack):
    # mid one threshold below VDD
    assert picked(stack, 1.2) == [("Y", "n", VDD), ("mid", "n", 1.2)]
