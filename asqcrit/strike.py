# =============================================================================
# strike.py : SET current models and struck junctions
# =============================================================================
from __future__ import annotations

import dataclasses
from dataclasses import dataclass
from typing import ClassVar
from importlib import resources

from asqcrit.kit import RAILS, CellSpec, Subckt

# Charge per LET and depth (pC/um per MeV cm2/mg).
LET_TO_CHARGE = 1.035e-2


class StrikeError(RuntimeError):
    pass


def charge_from_let(let: float, depth_um: float) -> float:
    """Deposited charge in coulombs."""
    return LET_TO_CHARGE * let * depth_um * 1e-12


def let_from_charge(charge: float, depth_um: float) -> float:
    return charge / (LET_TO_CHARGE * depth_um * 1e-12)


# -----------------------------------------------------------------------------
# Current models
# -----------------------------------------------------------------------------
def fine_window(model) -> str:
    """Deck lines that put a time point every fine step from the strike over the
    model's fine span, as the corners of a source on a node of its own; ngspice
    takes every PWL corner as a breakpoint, and its maximum step holds elsewhere."""
    if model.fine_step is None:
        return ""
    if not (model.fine_step > 0 and model.fine_span > model.fine_step):
        raise StrikeError(f"no fine window of {model.fine_span!r} s at steps of {model.fine_step!r} s")
    count = round(model.fine_span / model.fine_step)
    corners = [f"{model.t_strike + k * model.fine_step:.6g} {k % 2}" for k in range(count + 1)]
    lines = ["* a time point every fine step after the strike",
             "Vasq_fine asq_fine 0 PWL(0 0"]
    lines += ["+ " + " ".join(corners[k:k + 8]) for k in range(0, len(corners), 8)]
    lines += ["+ )", "Rasq_fine asq_fine 0 1k"]
    return "\n".join(lines)


def strike_lines(model, label: str, plus: str, minus: str, param: str) -> str:
    """The strike source between two nets and, where the model asks for one, its fine window."""
    return "\n".join(filter(None, (model.element(label, plus, minus, param), fine_window(model))))


def quarter_step(model):
    """The model with its maximum step and fine step cut to a quarter."""
    return dataclasses.replace(model, step=model.step / 4,
                               fine_step=None if model.fine_step is None else model.fine_step / 4)
@dataclass(frozen=True)
class DoubleExponential:
    """I(t) = Q/(tau_f - tau_r) (exp(-t/tau_f) - exp(-t/tau_r)) from t_strike."""
    tau_r:    float = 2e-12
    tau_f:    float = 70e-12
    depth_um: float = 1.5
    t_strike: float = 100e-12
    # maximum step of its strike transients, chosen by the step_convergence row
    step:      float = 1e-12
    fine_step: float | None = None
    fine_span: float = 0.0

    name:    ClassVar[str] = "dexp"
    options: ClassVar[str] = ""
    subckt:  ClassVar[str] = ""
    param:   ClassVar[str] = "q"

    def element(self, label: str, plus: str, minus: str, param: str) -> str:
        # EXP rises with its first time constant and decays with the second, and
        # the amplitude carries the sign of their difference, so the two
        # constants may be given in either order.
        if self.tau_r == self.tau_f:
            raise StrikeError("the double exponential needs two different time constants")
        return (f"I{label} {plus} {minus} EXP(0 {{{param}/({self.tau_f:g}-({self.tau_r:g}))}} "
                f"{self.t_strike:g} {self.tau_r:g} {self.t_strike:g} {self.tau_f:g})")

    def value(self, charge: float) -> float:
        """Parameter value for a deposited charge."""
        return charge


@dataclass(frozen=True)
class BiasDependent:
    """The published bias-dependent subcircuit, started at t_strike."""
    depth_um: float = 1.5
    t_strike: float = 100e-12
    # Steps of its strike transients, chosen by the step_convergence row. The
    # published rise and collection of 0.5 ps are not followed at 1 ps, where the
    # critical charge came out up to 0.18% low, so the first 20 ps of the strike
    # hold a time point every 0.25 ps; spans of 5 and 10 ps missed at 2 fF.
    step:      float = 1e-12
    fine_step: float | None = 0.25e-12
    fine_span: float = 20e-12

    name:    ClassVar[str] = "bias"
    # The hold capacitor carries about 10 uV, near ngspice's default vntol. The
    # collection cut-off is stiff, and trapezoidal steps failed at 41 pC at -40 C.
    options: ClassVar[str] = "vntol=1e-10 abstol=1e-15 method=gear"
    param:   ClassVar[str] = "let"

    @property
    def subckt(self) -> str:
        return resources.files("asqcrit").joinpath("templates/bias_dep_set.spice").read_text()

    def element(self, label: str, plus: str, minus: str, param: str) -> str:
        return (f"X{label} {plus} {minus} Bias_Dep_SET see_start_time={self.t_strike:g} "
                f"see_let={{{param}}} see_col_len={self.depth_um * 1e-6:g}")

    def value(self, charge: float) -> float:
        return let_from_charge(charge, self.depth_um)


MODELS = {"dexp": DoubleExponential(), "bias": BiasDependent()}


def model(name: str):
    try:
        return MODELS[name]
    except KeyError:
        raise StrikeError(f"unknown current model {name!r}; known: {', '.join(MODELS)}") from None


# -----------------------------------------------------------------------------
# Struck junctions
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Junction:
    """A diffusion node and the sense of the strike on it."""
    node:     str
    polarity: str

    @property
    def label(self) -> str:
        clean = "".join(ch if ch.isalnum() else "_" for ch in self.node).strip("_")
        return f"{clean}_{self.polarity}".lower()

    def sides(self, net: str) -> tuple[str, str]:
        """(n side, p side) of the strike on the deck net of the node."""
        body = "vnb" if self.polarity == "n" else "vpb"
        return (net, body) if self.polarity == "n" else (body, net)


def candidate_junctions(sub: Subckt) -> list[Junction]:
    """Every diffusion node of the cell that is no rail, once for each polarity."""
    return ([Junction(node, "n") for node in sub.diffusion_nodes("n")]
            + [Junction(node, "p") for node in sub.diffusion_nodes("p")])


def reverse_bias(junction: Junction, voltages: dict[str, float], body_voltage: float) -> float:
    v = voltages[junction.node]
    return v - body_voltage if junction.polarity == "n" else body_voltage - v


def struck_junctions(sub: Subckt, voltages: dict[str, float], vdd: float,
                     body: dict[str, float]) -> list[tuple[Junction, float]]:
    """Junctions reverse-biased by at least VDD/2 at the operating point, whatever the gate state.

    voltages holds the operating point of every diffusion node, by its name in the cell.
    """
    chosen = []
    for junction in candidate_junctions(sub):
        bias = reverse_bias(junction, voltages, body[junction.polarity])
        if bias >= vdd / 2:
            chosen.append((junction, bias))
    return chosen


def rail_ports(spec: CellSpec, sub: Subckt) -> dict[str, str]:
    extra = set(sub.ports) - set(RAILS) - set(spec.inputs) - {spec.output}
    if extra:
        raise StrikeError(f"{sub.name}: ports {sorted(extra)} are neither rails, inputs nor the output")
    return {p: RAILS[p] for p in sub.ports if p in RAILS}
