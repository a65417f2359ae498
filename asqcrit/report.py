# =============================================================================
# report.py : side-by-side table and run record
# =============================================================================
from __future__ import annotations

import csv
import io
import json
from pathlib import Path

from asqcrit import strike as s

COLUMNS = ["cell", "state", "node", "polarity", "corner", "bias_V",
           "qcrit_dexp_fC", "let_dexp", "qcrit_bias_fC", "let_bias",
           "width10_dexp_ps", "width10_bias_ps", "width50_dexp_ps", "width50_bias_ps",
           "qcrit_difference_pct"]


def _charge(result, depth_um: float) -> tuple[str, str]:
    if result is None:
        return "not run", ""
    if result.critical is None:
        return f"no upset below {result.search.ceiling * 1e12:.0f} pC", ""
    return f"{result.critical * 1e15:.3f}", f"{s.let_from_charge(result.critical, depth_um):.3f}"


def _width(result, let: float) -> str:
    if result is None:
        return "not run"
    value = result.widths.get(let, "not run")
    return value if isinstance(value, str) else f"{value * 1e12:.1f}"


def rows(cases: list) -> list[dict]:
    table = []
    for case in cases:
        dexp, bias = case.results.get("dexp"), case.results.get("bias")
        q_d, l_d = _charge(dexp, s.model("dexp").depth_um)
        q_b, l_b = _charge(bias, s.model("bias").depth_um)
        diff = ""
        if dexp and bias and dexp.critical is not None and bias.critical is not None:
            diff = f"{(bias.critical - dexp.critical) / dexp.critical * 100:+.2f}"
        table.append({
            "cell": case.cell.short, "state": case.cell.state_name(case.state),
            "node": case.junction.node, "polarity": case.junction.polarity,
            "corner": case.corner,
            "bias_V": f"{min(r.bias for r in case.results.values()):.3f}",
            "qcrit_dexp_fC": q_d, "let_dexp": l_d, "qcrit_bias_fC": q_b, "let_bias": l_b,
            "width10_dexp_ps": _width(dexp, 10.0), "width10_bias_ps": _width(bias, 10.0),
            "width50_dexp_ps": _width(dexp, 50.0), "width50_bias_ps": _width(bias, 50.0),
            "qcrit_difference_pct": diff,
        })
    return table


def write_side_by_side(table: list[dict], folder: Path, command: str) -> None:
    folder.mkdir(parents=True, exist_ok=True)
    buffer = io.StringIO()
    writer = csv.DictWriter(buffer, fieldnames=COLUMNS, lineterminator="\n")
    writer.writeheader()
    writer.writerows(table)
    (folder / "side_by_side.csv").write_text(buffer.getvalue())

    lines = [
        "# Critical charge and generated pulse width under both current models",
        "",
        f"Made by `{command}`. Load 2 fF, strike at 100 ps, collection depth 1.5 um.",
        "Critical charge is the least deposited charge that moves the output across VDD/2.",
        "The difference is that of the bias-dependent model from the double exponential.",
        "",
        "| " + " | ".join(COLUMNS) + " |",
        "|" + "---|" * len(COLUMNS),
    ]
    lines += ["| " + " | ".join(row[c] for c in COLUMNS) + " |" for row in table]
    (folder / "side_by_side.md").write_text("\n".join(lines) + "\n")


def write_record(folder: Path, record: dict) -> None:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run_record.json").write_text(json.dumps(record, indent=2, sort_keys=True) + "\n")
