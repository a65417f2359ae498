# =============================================================================
# ring_report.py : both ring periods at each corner, into reports/ring.md
# =============================================================================
from __future__ import annotations

import json
import os
from dataclasses import dataclass
from pathlib import Path

from asqcrit import chain
from asqcrit.kit import corner as corner_of
from asqcrit.kit import kit_setup
from asqcrit.liberty import ring
from asqcrit.liberty.header import read_header
from asqcrit.liberty.write import library_name


class RingReportError(RuntimeError):
    pass


@dataclass(frozen=True)
class CornerRing:
    ring:  ring.RingResult
    chain: chain.ChainResult


def library_path(libraries: Path, corner_name: str) -> Path:
    path = Path(libraries) / corner_name / f"{library_name(corner_of(corner_name))}.lib"
    if not path.is_file():
        raise RingReportError(f"{path} is missing; `asqcrit liberty --corners {corner_name}` writes it")
    return path


def study_ring(runner, corners: list[str], libraries: Path, build: Path) -> list[CornerRing]:
    """Both periods of the ring, and the chain's stage delay and path limits over
    the CI capture list, at each corner whose Liberty is written."""
    paths = {name: library_path(libraries, name) for name in corners}
    setups = {name: kit_setup(name, []) for name in corners}
    results = ring.rings(runner, [(setups[name], read_header(liberty), liberty, Path(build) / "ring" / name)
                                  for name, liberty in paths.items()])
    return [CornerRing(result, chain.run_chain(runner, setups[result.corner])) for result in results]


# -----------------------------------------------------------------------------
# Reports
# -----------------------------------------------------------------------------
def record(studies: list[CornerRing], generated: str) -> dict:
    """reports/ring.json: what rescale_widths reads, and the figures behind reports/ring.md."""
    corners = {}
    for study in studies:
        r, c = study.ring, study.chain
        corners[r.corner] = {
            "frequency_hz":       1.0 / r.spice.period,
            "spice_period_s":     r.spice.period,
            "sta_period_s":       r.sta.period,
            "error_pct":          r.error_pct,
            "sta_trip_s":         {edge: trip.arrival for edge, trip in r.sta.trips.items()},
            "break_slew_s":       dict(zip(("rise", "fall"), r.sta.slew)),
            "slew_iterations":    len(r.sta.slews),
            "step_s":             r.spice.step,
            "cycles_3_4_s":       list(r.spice.check),
            "step_check_pct":     r.spice.check_pct,
            "ring_stage_delay_s": r.stage_delay,
            "stage_delay_s":      c.stage_delay,
            "path_limit_s":       dict(c.limits),
            "path_end_stage":     c.path_end,
        }
    return {"generated": generated, "corners": corners}


def markdown(studies: list[CornerRing], generated: str) -> str:
    names = [s.ring.corner for s in studies]
    lines = ["# Ring oscillator", "", f"{generated}; do not edit.", "",
             f"The ring holds {ring.STAGES} stages of `cells/asqcrit_stage.spice` with EN high and EN_B low. "
             f"ngspice's period is the mean of cycles {ring.FIRST_CYCLE} to {ring.CYCLES} at stage {ring.PROBE}'s "
             f"output, and OpenSTA's is the sum of the rising and the falling trip around the ring, broken at "
             f"stage 1's A (`sta/ring_period.tcl`). The step check compares cycles 3 and 4 at the ring's step and at "
             f"a quarter of it (bound {ring.STEP_BOUND:g}%). The chain's stage delay and path limits come from the "
             f"chain benches over the CI capture list at the same corner. The figures are given below.", "",
             "| figure | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]

    def row(label: str, cells) -> None:
        lines.append(f"| {label} | " + " | ".join(cells) + " |")

    rs = [s.ring for s in studies]
    cs = [s.chain for s in studies]
    row("period by OpenSTA (ns)", [f"{r.sta.period * 1e9:.4f}" for r in rs])
    row(f"period by ngspice, cycles {ring.FIRST_CYCLE} to {ring.CYCLES} (ns)",
        [f"{r.spice.period * 1e9:.4f}" for r in rs])
    row("error of OpenSTA (bound 10%)", [f"{r.error_pct:.2f}%" for r in rs])
    row("OpenSTA's rising and falling trip (ns)",
        [f"{r.sta.trips['rise'].arrival * 1e9:.4f} / {r.sta.trips['fall'].arrival * 1e9:.4f}" for r in rs])
    row("settled input slew at the break, rise and fall (ps)",
        [f"{r.sta.slew[0] * 1e12:.2f} / {r.sta.slew[1] * 1e12:.2f} ({len(r.sta.slews)} iterations)" for r in rs])
    row(f"cycles 3 and 4 at {ring.STEP * 1e12:g} ps and at {ring.STEP * ring.QUARTER * 1e12:g} ps (ns)",
        [f"{r.spice.check[0] * 1e9:.5f} / {r.spice.check[1] * 1e9:.5f}" for r in rs])
    row("step check", [f"{r.spice.check_pct:.4f}%" for r in rs])
    row(f"period over {2 * ring.STAGES} (ps)", [f"{r.stage_delay * 1e12:.2f}" for r in rs])
    row("chain's stage delay (ps)", [f"{c.stage_delay * 1e12:.2f}" for c in cs])
    row("difference", [f"{(r.stage_delay - c.stage_delay) / c.stage_delay * 100:+.3f}%" for r, c in zip(rs, cs)])
    row("chain's path limit, dexp and bias (ps)",
        [f"{c.limits['dexp'] * 1e12:.1f} / {c.limits['bias'] * 1e12:.1f}" for c in cs])
    return "\n".join(lines) + "\n"


def write(studies: list[CornerRing], out: Path, generated: str) -> tuple[Path, Path]:
    """The report and its record beside it, each put in place whole."""
    out = Path(out)
    data = out.with_suffix(".json")
    for path, text in ((out, markdown(studies, generated)),
                       (data, json.dumps(record(studies, generated), indent=2) + "\n")):
        partial = path.with_name(f".{path.name}.partial-{os.getpid()}")
        partial.write_text(text)
        os.replace(partial, path)
    return out, data
