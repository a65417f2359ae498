# =============================================================================
# report.py : side-by-side table and run record
# =============================================================================
from __future__ import annotations

import csv
import io
import json
import math
import shutil
from pathlib import Path

from asqcrit import plots, publish
from asqcrit import strike as s
from asqcrit.kit import corner
from asqcrit.measure import past_forward_bias
from asqcrit.search import NO_UPSET

# Files of the reports folder that a study writes; others there are kept
STUDY_FILES = ("side_by_side.csv", "side_by_side.md", "study.md", "run_record.json",
               "width_playback.png", "charge_playback.png", "model_difference.png")

COLUMNS = ["cell", "state", "node", "polarity", "corner", "bias_V",
           "qcrit_dexp_fC", "let_dexp", "qcrit_bias_fC", "let_bias",
           "width10_dexp_ps", "width10_bias_ps", "width50_dexp_ps", "width50_bias_ps",
           "qcrit_difference_pct", "struck_dexp_V", "struck_bias_V"]
MARK = "past forward bias"


def _charge(result, depth_um: float) -> tuple[str, str]:
    if result is None:
        return "not run", ""
    if result.search.failed:
        return "ngspice failed", ""
    if result.critical is None:
        return NO_UPSET, ""
    return f"{result.critical * 1e15:.3f}", f"{s.let_from_charge(result.critical, depth_um):.3f}"


def step_text() -> str:
    """The time steps of each current model's strike transients."""
    parts = []
    for name, model in s.MODELS.items():
        text = f"{name} at a maximum step of {model.step * 1e12:g} ps"
        if model.fine_step is not None:
            text += f" with a time point every {model.fine_step * 1e12:g} ps for {model.fine_span * 1e12:g} ps from the strike"
        parts.append(text)
    return ", ".join(parts)


def struck_text(result, polarity: str, vdd: float) -> str:
    """The struck node's extreme at the critical charge in the sense of the strike
    (the trough of an n-hit, the peak of a p-hit), marked where the node went past
    VDD + 0.7 V or below -0.7 V before the output crossed VDD/2."""
    if result is None or result.critical is None:
        return ""
    peak, trough = result.extremes
    shown = f"{in_sense(polarity, peak, trough):.3f}"
    return f"{shown} ({MARK})" if past_forward_bias(peak, trough, vdd) else shown


def in_sense(polarity: str, peak: float, trough: float) -> float:
    """The struck node's extreme in the sense of the strike."""
    return trough if polarity == "n" else peak


def _least_bias(case) -> str:
    values = [r.bias for r in case.results.values() if r.bias is not None]
    return f"{min(values):.3f}" if values else "not read"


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
        elif any(r is not None and r.search.no_upset for r in (dexp, bias)):
            diff = "no upset"
        table.append({
            "cell": case.cell.short, "state": case.cell.state_name(case.state),
            "node": case.junction.node, "polarity": case.junction.polarity,
            "corner": case.corner,
            "bias_V": _least_bias(case),
            "qcrit_dexp_fC": q_d, "let_dexp": l_d, "qcrit_bias_fC": q_b, "let_bias": l_b,
            "width10_dexp_ps": _width(dexp, 10.0), "width10_bias_ps": _width(bias, 10.0),
            "width50_dexp_ps": _width(dexp, 50.0), "width50_bias_ps": _width(bias, 50.0),
            "qcrit_difference_pct": diff,
            "struck_dexp_V": struck_text(dexp, case.junction.polarity, corner(case.corner).vdd),
            "struck_bias_V": struck_text(bias, case.junction.polarity, corner(case.corner).vdd),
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
        f"Steps: {step_text()}.",
        "Critical charge is the least deposited charge that moves the output across VDD/2.",
        "The difference is that of the bias-dependent model from the double exponential.",
        "The struck columns give the struck node's trough (n-hit) or peak (p-hit) in the run at the",
        f"critical charge, up to the output's crossing of VDD/2, marked \"{MARK}\" where the node went",
        "past VDD + 0.7 V or below -0.7 V, where the struck junction would be forward-biased and would",
        "clamp the node in silicon. The mark does not change the figure.",
        "",
        "| " + " | ".join(COLUMNS) + " |",
        "|" + "---|" * len(COLUMNS),
    ]
    lines += ["| " + " | ".join(row[c] for c in COLUMNS) + " |" for row in table]
    (folder / "side_by_side.md").write_text("\n".join(lines) + "\n")


def write_record(folder: Path, record: dict) -> None:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run_record.json").write_text(json.dumps(record, indent=2, sort_keys=True) + "\n")


# -----------------------------------------------------------------------------
# Lookup tables, histograms and the study summary
# -----------------------------------------------------------------------------
def jobs_of(cases: list) -> list:
    return [r.tables for case in cases for r in case.results.values() if r.tables is not None]


def write_tables(cases: list, folder: Path) -> int:
    """One lookup file for each case and corner; returns the count written."""
    from asqcrit import table

    count = 0
    for case in cases:
        tables = {}
        for name, result in case.results.items():
            job = result.tables
            if job is None:
                continue
            charge = job.charge_table(corner(case.corner).vdd) if job.has_charge else None
            if job.quiet:
                charge = table.QuietTable(job.depth_um)
            width = job.width_table() if job.has_width else None
            notes = list(job.notes) + [why for _, why in job.pending_rows()]
            tables[name] = (charge, width, notes)
        if not tables:
            continue
        fields = {"cell": case.cell.name, "state": case.cell.state_name(case.state),
                  "node": case.junction.node, "polarity": case.junction.polarity, "corner": case.corner}
        path = folder / case.corner / f"{case.name}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(table.to_json(fields, tables))
        count += 1
    return count


def model_differences(cases: list) -> list[float]:
    """Critical charge of the bias-dependent model against the double exponential, in %."""
    values = []
    for case in cases:
        dexp, bias = (case.results.get(m) for m in ("dexp", "bias"))
        if not (dexp and bias and dexp.tables and bias.tables):
            continue
        for load, q in dexp.tables.charges.items():
            other = bias.tables.charges.get(load)
            if other is not None:
                values.append((other - q) / q * 100)
    return values


def write_histograms(cases: list, folder: Path) -> list[str]:
    jobs = jobs_of(cases)
    made = []
    sets = [
        ("width_playback.png", [e[-3] for j in jobs for e in j.width_errors],
         "Width playback error", "error over its bound (5% or 2 ps)", 1.0),
        ("charge_playback.png", [e[-3] for j in jobs for e in j.charge_errors],
         "Critical-charge playback error", "error over its bound (5% or 0.2 fC)", 1.0),
        ("model_difference.png", model_differences(cases),
         "Bias-dependent against double exponential", "critical-charge difference (%)", None),
    ]
    for name, values, title, label, limit in sets:
        # a playback point that gave no value has no error to plot; its table is
        # left out and named in the study report, and the title counts it
        finite = [v for v in values if math.isfinite(v)]
        if len(finite) < len(values):
            title += f" ({len(values) - len(finite)} points gave no value)"
        if finite:
            plots.histogram(finite, folder / name, title, label, limit)
            made.append(name)
    return made


def corner_summary(cases: list) -> list[dict]:
    from asqcrit.tables import worst

    rows = []
    for corner in dict.fromkeys(c.corner for c in cases):
        jobs = jobs_of([c for c in cases if c.corner == corner])
        widths = [e for j in jobs for e in j.width_errors]
        charges = [e for j in jobs for e in j.charge_errors]
        w, q = worst(widths), worst(charges)
        rows.append({
            "corner": corner,
            "cases": len({j.case.name for j in jobs}),
            "tables": len(jobs),
            "quiet": sum(j.quiet for j in jobs),
            "charge_tables": sum(j.has_charge for j in jobs),
            "width_tables": sum(j.has_width for j in jobs),
            "latched": sum(j.latched for j in jobs),
            "width_points": len(widths),
            "charge_points": len(charges),
            "worst_width": (w[-3], f"{w[0]}, {next(j.name for j in jobs if w in j.width_errors)}") if w else None,
            "worst_charge": (q[-3], f"{q[0]}, {next(j.name for j in jobs if q in j.charge_errors)}") if q else None,
            "gap_loads": sum(len(j.gap_loads) for j in jobs),
            "gap_tables": sum(bool(j.gap_loads) for j in jobs),
            "bias_checks": sum(len(j.bias_checks) for j in jobs),
            "bias_failed": sum(bool(c.outcome()) for j in jobs for c in j.bias_checks),
            "bias_points": sum(2 + (len(c.search.search.history) if c.search else 0)
                               for j in jobs for c in j.bias_checks),
        })
    return rows


def forward_lines(cases: list) -> list[str]:
    """The critical charges that drove the struck node past the junction's forward
    bias, at the side-by-side load and at the loads of the critical-charge tables."""
    found = []
    for case in cases:
        vdd = corner(case.corner).vdd
        for name, result in sorted(case.results.items()):
            loads = []
            if result.critical is not None and past_forward_bias(*result.extremes, vdd):
                loads.append(f"{in_sense(case.junction.polarity, *result.extremes):.2f} V at 2 fF")
            job = result.tables
            if job is not None and job.has_charge:
                table = job.charge_table(vdd)
                for load, extremes, mark in zip(table.loads, table.extremes, table.marks):
                    if mark and load != 2e-15:
                        loads.append(f"{in_sense(case.junction.polarity, *extremes):.2f} V at "
                                     f"{load * 1e15:.4g} fF")
            if loads:
                found.append(f"{case.name}.{name} at {case.corner} ({', '.join(loads)})")
    if not found:
        return ["No critical charge drove its struck node past VDD + 0.7 V or below -0.7 V."]
    return ["Critical charges that drove the struck node past VDD + 0.7 V or below -0.7 V before the output "
            "crossed VDD/2, where the junction would be forward-biased and would clamp the node in silicon "
            f"(marked \"{MARK}\" in the side-by-side table and in the lookup files; the figures stand as "
            "simulated): " + "; ".join(found) + "."]


def write_study(cases: list, folder: Path, command: str, record: dict) -> None:
    summary = corner_summary(cases)
    jobs = jobs_of(cases)
    lines = [
        "# Strike study: tables and playback",
        "",
        f"Made by `{command}` ({record['date']}, {record['workers']} workers on {record['cores']} cores, "
        f"{record['seconds'] / 60:.1f} min wall time, {record['simulated']} points simulated, "
        f"{record['cache_hits']} taken from the cache and {record['repeated']} repeated within the run). "
        f"Playback points are drawn with seed {record['seed']}. Steps: {step_text()}.",
        "",
        "The table below gives, for each corner, the cases (cell, state and struck junction), the tables "
        "(a case under one current model), the tables with no upset below LET 200 at any load, how many "
        "critical-charge and width tables were written, the latched upsets that have no width, and the "
        "worst playback error over its bound.",
        "",
        "| corner | cases | tables | no upset | charge tables | width tables | latched | width points | "
        "worst width | charge points | worst charge |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in summary:
        w = f"{row['worst_width'][0]:.3f} ({row['worst_width'][1]})" if row["worst_width"] else "none"
        q = f"{row['worst_charge'][0]:.3f} ({row['worst_charge'][1]})" if row["worst_charge"] else "none"
        lines.append(f"| {row['corner']} | {row['cases']} | {row['tables']} | {row['quiet']} | "
                     f"{row['charge_tables']} | {row['width_tables']} | {row['latched']} | {row['width_points']} | "
                     f"{w} | {row['charge_points']} | {q} |")
    lines += ["", "Where the critical LETs of neighbouring columns differ by more than two, loads are inserted "
              "at their log midpoint (the gap rule), and every critical charge that drove its struck node past "
              "forward bias is checked at a quarter of its model's step. The table below counts both for "
              f"each corner. The highest LET of any strike in the run was {record['highest_strike_let']:.4g} "
              "(the ceiling is 200).", "",
              "| corner | loads inserted by the gap rule | tables with inserted loads | forward-bias checks | "
              "checks failed | runs at a quarter of the step |", "|---|---|---|---|---|---|"]
    for row in summary:
        lines.append(f"| {row['corner']} | {row['gap_loads']} | {row['gap_tables']} | {row['bias_checks']} | "
                     f"{row['bias_failed']} | {row['bias_points']} |")
    failed = [(key, why) for j in jobs for key, why in j.pending_rows()]
    lines += ["", "Tables that were not written stand on signoff/pending with the rows below."
              if failed else "Every table was written.", ""]
    lines += [f"    {key}   {why}" for key, why in failed]
    latched = sorted({j.case.name for j in jobs if j.latched})
    if latched:
        lines += ["", "Latched upsets (critical charge only): " + ", ".join(latched) + "."]
    quiet = sorted(f"{j.name} at {j.case.corner}" for j in jobs if j.quiet)
    if quiet:
        lines += ["", "No upset below LET 200 at any load from 1 to 50 fF (the lookup answers no upset): "
                  + ", ".join(quiet) + "."]
    tops = sorted(f"{j.name} at {j.case.corner} above {j.quiet_above * 1e15:.4g} fF"
                  for j in jobs if j.has_charge and j.quiet_above is not None)
    if tops:
        lines += ["", "No upset up to LET 100 above the last load of the critical-charge table, the last load "
                  "that upsets below LET 200, above which the load grid or the load search for LET 100 found "
                  "no upset below LET 200: " + ", ".join(tops) + "."]
    lines += ["", *forward_lines(cases)]
    beyond = sorted(f"{j.name} at {j.case.corner}" for j in jobs if j.beyond)
    if beyond:
        lines += ["", "No width table, because the critical LET lies above 100 at every load (the lookup "
                  "answers no upset below it): " + ", ".join(beyond) + "."]
    (folder / "study.md").write_text("\n".join(lines).rstrip() + "\n")


# -----------------------------------------------------------------------------
# Publication
# -----------------------------------------------------------------------------
def lookup_files_of(record: dict):
    """Test of the lookup files that a study owns: every file of a cell and corner
    that it ran, so that a case it no longer finds leaves no file behind."""
    from asqcrit.kit import cell_spec

    corners = set(record.get("corners", ()))
    prefixes = tuple(f"{cell_spec(name).short}." for name in record.get("cells", ()))

    def owned(relative: str) -> bool:
        corner, _, name = relative.partition("/")
        return corner in corners and "/" not in name and name.startswith(prefixes) and name.endswith(".json")
    return owned


def write_reports(cases: list, reports: Path, tables: Path, command: str, record: dict) -> int:
    """Reports and lookup files, staged and put in place only once all are written;
    returns the count of lookup files."""
    staged_reports = publish.stage(reports)
    staged_tables = None
    try:
        staged_tables = publish.stage(tables)
        write_side_by_side(rows(cases), staged_reports, command)
        written = write_tables(cases, staged_tables)
        record["table_files"] = written
        record["histograms"] = write_histograms(cases, staged_reports)
        record["summary"] = corner_summary(cases)
        write_study(cases, staged_reports, command, record)
        write_record(staged_reports, record)
        publish.publish([(staged_tables, tables, lookup_files_of(record)),
                         (staged_reports, reports, set(STUDY_FILES))])
    finally:
        # a published folder is no longer there to remove
        for folder in (staged_reports, staged_tables):
            if folder is not None:
                shutil.rmtree(folder, ignore_errors=True)
    return written
