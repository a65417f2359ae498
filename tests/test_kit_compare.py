# =============================================================================
# test_kit_compare.py : written Liberty and model sets against the kit's
# =============================================================================
import copy
import json
import math
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from asqcrit import commands
from asqcrit.kit import MODEL_SETS, KitError, kit_setup
from asqcrit.liberty import command
from asqcrit.liberty import kit_compare as kc
from asqcrit.liberty.cells import lib_cell
from asqcrit.liberty.characterise import CharacteriseError
from asqcrit.liberty.command import HEADER_CORNER
from asqcrit.liberty.header import read_header, shipped_liberty

CASES = Path(__file__).parent / "cases"
OURS = CASES / "kit_compare_ours.lib"
KIT = CASES / "kit_compare_kit.lib"
CORNER = "tt_025C_1v80"
INV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
ISO = "sky130_fd_sc_hd__lpflow_isobufsrc_1"
STAGE = "asqcrit_stage"
CELLS = [lib_cell(INV), lib_cell(ISO)]
OTHERS = ("sky130_fd_sc_hd__lpflow_inputiso1p_1", "sky130_fd_sc_hd__lpflow_inputiso0n_1",
          "sky130_fd_sc_hd__lpflow_isobufsrc_4", "sky130_fd_sc_hd__lpflow_inputisolatch_1")
STAGE_CELL = f'''    cell ("{STAGE}") {{
        cell_leakage_power : 0.001;
    }}
'''


def compared() -> dict:
    ours = kc.written_figures(OURS, CORNER).cells
    return {c.cell: c for c in kc.compare_cells(ours, kc.kit_figures(KIT, CORNER, CELLS))}


def garbled(tmp_path, source: Path, old: str, new: str) -> Path:
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, 1))
    return path


def without_cell(text: str, name: str) -> str:
    start = text.index(f'    cell ("{name}")')
    end = text.index("\n    }\n", start) + len("\n    }\n")
    return text[:start] + text[end:]


def at_corner(text: str, corner_name: str) -> str:
    volts, temp = {"tt_025C_1v80": (1.8, 25), "ss_100C_1v60": (1.6, 100), "ff_n40C_1v95": (1.95, -40),
                   "tt_n40C_1v80": (1.8, -40)}[corner_name]
    return text.replace("nom_voltage : 1.8;", f"nom_voltage : {volts};").replace(
        "nom_temperature : 25;", f"nom_temperature : {temp};")


def corner_folder(root: Path, corner_name: str, netlists: str = "plain", text: str | None = None) -> Path:
    """A corner folder as asqcrit liberty writes it, holding the test library."""
    path = kc.written_path(root, corner_name, netlists)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(at_corner(OURS.read_text() if text is None else text, corner_name))
    return path.parent


def kit_root(root: Path, corners=(CORNER,)) -> str:
    """A PDK_ROOT that holds the stand-in for the kit's Liberty at each corner."""
    for name in corners:
        path = shipped_liberty(name, str(root))
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(at_corner(KIT.read_text(), name))
    return str(root)


# -----------------------------------------------------------------------------
# Ratios in each library's own units
# -----------------------------------------------------------------------------
def test_ratios_across_units():
    found = compared()
    inv, iso = found[INV], found[ISO]
    assert inv.leakage.ours == pytest.approx(12e-12)
    assert inv.leakage.kit == pytest.approx(6e-12)
    assert inv.leakage.ratio == pytest.approx(2.0)
    (pin, pairs), = inv.pins
    assert pin == "A"
    assert [p.ratio for p in pairs] == pytest.approx([1.25, 1.2, 19 / 14])
    assert pairs[0].ours == pytest.approx(20e-15)
    assert iso.leakage.ratio == pytest.approx(1.5)
    assert dict((p, [x.ratio for x in pairs]) for p, pairs in iso.pins) == {
        "A": pytest.approx([1.25, 1.0, 1.4]), "SLEEP": pytest.approx([0.8, 1.0, 1.0])}


def test_missing_pin_fails(tmp_path):
    kit = garbled(tmp_path, KIT, 'pin ("SLEEP")', 'pin ("SLEEP_B")')
    with pytest.raises(kc.KitCompareError, match="has no input pin SLEEP"):
        kc.kit_figures(kit, CORNER, CELLS)


def test_unknown_input_pin_fails(tmp_path):
    ours = garbled(tmp_path, OURS, 'pin ("Y") {\n            direction : "output";',
                   'pin ("B") {\n            direction : "input";')
    with pytest.raises(kc.KitCompareError, match="input pins B, which asqcrit does not know"):
        kc.written_figures(ours, CORNER)


def test_missing_attribute_fails(tmp_path):
    ours = garbled(tmp_path, OURS, "rise_capacitance : 0.021;", "")
    with pytest.raises(kc.KitCompareError, match="pin A has no rise_capacitance"):
        kc.written_figures(ours, CORNER)


@pytest.mark.parametrize("value, message", [("6.0.1", "is '6.0.1', not a number"), ("inf", "is not finite")])
def test_garbled_value_fails(tmp_path, value, message):
    kit = garbled(tmp_path, KIT, "cell_leakage_power : 6.0;", f"cell_leakage_power : {value};")
    with pytest.raises(kc.KitCompareError, match=message):
        kc.kit_figures(kit, CORNER, CELLS)


def test_kit_value_of_zero_fails(tmp_path):
    kit = garbled(tmp_path, KIT, "cell_leakage_power : 6.0;", "cell_leakage_power : 0;")
    ours = kc.written_figures(OURS, CORNER).cells
    with pytest.raises(kc.KitCompareError, match="is 0, which gives no ratio"):
        kc.compare_cells(ours, kc.kit_figures(kit, CORNER, CELLS))


def test_cell_missing_from_the_kit_or_twice_in_it_fails(tmp_path):
    kit = garbled(tmp_path, KIT, f'cell ("{ISO}")', 'cell ("sky130_fd_sc_hd__lpflow_isobufsrc_4")')
    with pytest.raises(kc.KitCompareError, match=f"holds cell {ISO} 0 times"):
        kc.kit_figures(kit, CORNER, CELLS)
    kit = garbled(tmp_path, KIT, f'cell ("{ISO}")', f'cell ("{INV}")')
    with pytest.raises(kc.KitCompareError, match=f"holds cell {INV} 2 times"):
        kc.kit_figures(kit, CORNER, CELLS)


@pytest.mark.parametrize("unit", ['(1, "pw")', '(1, "f")', '("one", "pf")', '(0, "pf")'])
def test_garbled_unit_fails(tmp_path, unit):
    ours = garbled(tmp_path, OURS, 'capacitive_load_unit (1, "pf");', f"capacitive_load_unit {unit};")
    with pytest.raises(kc.KitCompareError, match="capacitive_load_unit|not above zero"):
        kc.written_figures(ours, CORNER)


def test_garbled_library_fails(tmp_path):
    ours = garbled(tmp_path, OURS, 'pin ("Y") {', 'pin ("Y") {{')
    with pytest.raises(kc.KitCompareError, match="could not be parsed"):
        kc.written_figures(ours, CORNER)


def test_other_corner_fails():
    with pytest.raises(kc.KitCompareError, match="not ss_100C_1v60"):
        kc.written_figures(OURS, "ss_100C_1v60")


@pytest.mark.parametrize("old, inside, past", [
    ("nom_voltage : 1.8;", "nom_voltage : 1.8049;", "nom_voltage : 1.8051;"),
    ("nom_voltage : 1.8;", "nom_voltage : 1.7951;", "nom_voltage : 1.7949;"),
    ("nom_temperature : 25;", "nom_temperature : 25.49;", "nom_temperature : 25.51;"),
    ("nom_temperature : 25;", "nom_temperature : 24.51;", "nom_temperature : 24.49;"),
])
def test_corner_is_matched_within_its_limits(tmp_path, old, inside, past):
    assert kc.written_figures(garbled(tmp_path, OURS, old, inside), CORNER).cells
    with pytest.raises(kc.KitCompareError, match=f"not {CORNER}"):
        kc.written_figures(garbled(tmp_path, OURS, old, past), CORNER)


# -----------------------------------------------------------------------------
# Libraries that hold some of the kit's cells
# -----------------------------------------------------------------------------
def test_cells_that_the_library_lacks_are_named():
    found = kc.written_figures(OURS, CORNER)
    assert list(found.cells) == [ISO, INV]
    assert found.lacking == OTHERS
    assert found.own == ()


def test_own_cell_is_kept_apart(tmp_path):
    ours = garbled(tmp_path, OURS, "    cell (", STAGE_CELL + "    cell (")
    found = kc.written_figures(ours, CORNER)
    assert found.own == (STAGE,)
    assert list(found.cells) == [ISO, INV]


def test_library_of_one_kit_cell_is_compared_and_of_none_fails(tmp_path):
    one = tmp_path / "one.lib"
    one.write_text(without_cell(OURS.read_text(), ISO))
    found = kc.written_figures(one, CORNER)
    assert list(found.cells) == [INV] and ISO in found.lacking and len(found.lacking) == 5
    none = tmp_path / "none.lib"
    none.write_text(without_cell(one.read_text(), INV))
    with pytest.raises(kc.KitCompareError, match="holds none of the kit's cells"):
        kc.written_figures(none, CORNER)
    stage_only = tmp_path / "stage.lib"
    text = without_cell(one.read_text(), INV)
    stage_only.write_text(text[:text.rindex("}")] + STAGE_CELL + "}\n")
    with pytest.raises(kc.KitCompareError, match="holds none of the kit's cells"):
        kc.written_figures(stage_only, CORNER)


@pytest.mark.parametrize("name", ["sky130_fd_sc_hd__inv_1", "clkinvkapwr_8"])
def test_cell_that_asqcrit_does_not_know_fails(tmp_path, name):
    ours = garbled(tmp_path, OURS, f'cell ("{ISO}")', f'cell ("{name}")')
    with pytest.raises(kc.KitCompareError, match=f"holds cell {name}, which asqcrit does not know"):
        kc.written_figures(ours, CORNER)


def test_cell_twice_fails(tmp_path):
    ours = garbled(tmp_path, OURS, f'cell ("{ISO}")', f'cell ("{INV}")')
    with pytest.raises(kc.KitCompareError, match=f"holds cell {INV} twice"):
        kc.written_figures(ours, CORNER)


def test_missing_library_fails(tmp_path):
    with pytest.raises(kc.KitCompareError, match="is missing"):
        kc.written_figures(tmp_path / "none.lib", CORNER)


# -----------------------------------------------------------------------------
# Corner folders
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("netlists", kc.NETLISTS)
def test_corner_folder_gives_corner_and_kind(tmp_path, netlists):
    folder = corner_folder(tmp_path / "lib", "ss_100C_1v60", netlists)
    found = kc.find_library(folder)
    assert (found.corner, found.netlists) == ("ss_100C_1v60", netlists)
    assert found.path == kc.written_path(tmp_path / "lib", "ss_100C_1v60", netlists)


def test_missing_corner_folder_fails(tmp_path):
    corner_folder(tmp_path / "lib", CORNER)
    with pytest.raises(kc.KitCompareError, match="corner folder .*ss_100C_1v60 of a written library is missing"):
        kc.find_library(tmp_path / "lib" / "ss_100C_1v60")


def test_folder_that_is_no_corner_fails(tmp_path):
    corner_folder(tmp_path / "lib", CORNER)
    with pytest.raises(kc.KitCompareError, match="is not a corner folder: lib is no corner"):
        kc.find_library(tmp_path / "lib")


def test_folder_of_both_or_neither_library_fails(tmp_path):
    folder = corner_folder(tmp_path / "lib", CORNER, "plain")
    corner_folder(tmp_path / "lib", CORNER, "extracted")
    with pytest.raises(kc.KitCompareError, match="holds both of"):
        kc.find_library(folder)
    for path in folder.iterdir():
        path.unlink()
    with pytest.raises(kc.KitCompareError, match="holds neither of"):
        kc.find_library(folder)


def test_compare_library_against_the_kit(tmp_path):
    root = kit_root(tmp_path / "pdk")
    found = kc.compare_library(corner_folder(tmp_path / "lib", CORNER), "build/lib/tt_025C_1v80", root)
    assert found.ours == "build/lib/tt_025C_1v80/asqcrit_lpflow__tt_025C_1v80.lib"
    assert found.kit == "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    assert [c.cell for c in found.cells] == [ISO, INV]
    assert found.lacking == OTHERS
    lines = "\n".join(kc.library_lines(found))
    assert "does not hold inputiso1p_1, inputiso0n_1, isobufsrc_4 and inputisolatch_1, so they are" in lines


def test_compare_library_of_one_lacking_cell(tmp_path):
    root = kit_root(tmp_path / "pdk")
    found = kc.compare_library(corner_folder(tmp_path / "lib", CORNER), None, root)
    found = kc.LibraryComparison(found.netlists, found.corner, found.ours, found.kit, found.cells, OTHERS[:1], ())
    assert "does not hold inputiso1p_1, so it is not compared" in "\n".join(kc.library_lines(found))


def test_missing_kit_file_fails(tmp_path):
    folder = corner_folder(tmp_path / "lib", "ss_100C_1v60")
    with pytest.raises(kc.KitCompareError, match="missing, and the kit ships one at ss_100C_1v60"):
        kc.compare_library(folder, None, kit_root(tmp_path / "pdk"))


def test_corner_without_kit_file_says_so(tmp_path):
    folder = corner_folder(tmp_path / "lib", "tt_n40C_1v80")
    found = kc.compare_library(folder, None, str(tmp_path))
    assert found.kit is None and not found.cells
    assert "The kit ships no Liberty at tt_n40C_1v80" in kc.library_lines(found)[0]


def test_garbled_library_at_a_corner_without_kit_file_fails(tmp_path):
    folder = corner_folder(tmp_path / "lib", "tt_n40C_1v80")
    corner_folder(tmp_path / "lib", "tt_n40C_1v80", text=OURS.read_text().replace("nom_voltage", "nom_volts"))
    with pytest.raises(kc.KitCompareError, match="has no nom_voltage"):
        kc.compare_library(folder, None, str(tmp_path))


def test_two_libraries_of_one_corner_and_kind_fail(tmp_path):
    root = kit_root(tmp_path / "pdk")
    plain = kc.compare_library(corner_folder(tmp_path / "a", CORNER), None, root)
    extracted = kc.compare_library(corner_folder(tmp_path / "b", CORNER, "extracted"), None, root)
    kc.check_distinct([plain, extracted])
    other = kc.compare_library(corner_folder(tmp_path / "c", CORNER), None, root)
    with pytest.raises(kc.KitCompareError, match="are both plain libraries at tt_025C_1v80"):
        kc.check_distinct([plain, extracted, other])


# -----------------------------------------------------------------------------
# signoff's report
# -----------------------------------------------------------------------------
def arc(name: str, table: float, spread: list) -> dict:
    return {"name": name, "status": "pass", "text": "", "gate": True, "table_ps": table, "ngspice_ps": spread}


def signoff_report(judged: list[tuple[str, str]], median: float = 12.4) -> dict:
    figures = {f"kit_median_error_{c}_{k}_pct": {"value": median, "recorded": False, "scale": None}
               for c, k in judged}
    items = [{"name": f"{c}/{k}", "status": "pass", "gate": True,
              "text": f"{median} % (at most 25), the median of 3352 entries; inputisolatch_1 is furthest, at 15.6%"}
             for c, k in judged]
    arcs = [arc(f"{INV}/{c}/delay/A-Y/rise", 100.0, [101.0, 102.0]) for c in dict(judged)]
    return {"version": "0", "name": "lpflow", "verdict": "PASS", "figures": {},
            "checks": {"reference": {"status": "pass", "notes": [], "figures": figures, "items": items},
                       "arcs": {"status": "pass", "notes": [], "figures": {}, "items": [
                           {"name": f"{INV}/{CORNER}/capacitance/A", "status": "pass", "text": ""}, *arcs,
                           arc(f"{ISO}/ss_100C_1v60/delay/A-X/rise", 10.0, [30.0])]}}}


REPORT = signoff_report([(CORNER, "plain")])


def test_worst_item_in_both_orders():
    small = kc.ArcItem("a", "pass", 100.0, (103.0,))           # 3 ps over 5.15 ps
    large = kc.ArcItem("b", "pass", 20.0, (21.0, 18.5))         # 1.5 ps over 2 ps
    assert small.ratio == pytest.approx(3 / 5.15)
    assert large.ratio == pytest.approx(0.75)
    assert kc.worst_item([small, large]) is large
    assert kc.worst_item([large, small]) is large


def test_furthest_ngspice_value_in_both_orders():
    assert kc.ArcItem("a", "pass", 20.0, (21.0, 18.5)).ratio == pytest.approx(0.75)
    assert kc.ArcItem("a", "pass", 20.0, (18.5, 21.0)).ratio == pytest.approx(0.75)


def test_bound_turns_from_picoseconds_to_share_at_forty_ps():
    assert kc.ArcItem("a", "pass", 40.0, (39.0,)).ratio == pytest.approx(1 / 2.0)
    assert kc.ArcItem("a", "pass", 42.0, (41.0,)).ratio == pytest.approx(1 / 2.05)


def test_signoff_corner_reads_median_bound_and_worst():
    report = copy.deepcopy(REPORT)
    report["checks"]["arcs"]["items"].append(arc(f"{ISO}/{CORNER}/slew/SLEEP-X/fall/between", 50.0, [45.0]))
    found = kc.signoff_corner(report, CORNER, "plain", "report.json")
    assert (found.median_pct, found.bound_pct, found.entries, found.items) == (12.4, 25.0, 3352, 2)
    assert found.worst.name.endswith("/slew/SLEEP-X/fall/between")
    assert found.worst.ratio == pytest.approx(5 / 2.25)


@pytest.mark.parametrize("keys", [("checks",), ("checks", "arcs"), ("checks", "reference"),
                                  ("checks", "reference", "figures", "kit_median_error_tt_025C_1v80_plain_pct"),
                                  ("checks", "reference", "figures", "kit_median_error_tt_025C_1v80_plain_pct",
                                   "value"),
                                  ("verdict",)])
def test_missing_report_section_fails(keys):
    report = copy.deepcopy(REPORT)
    node = report
    for key in keys[:-1]:
        node = node[key]
    del node[keys[-1]]
    with pytest.raises(kc.KitCompareError):
        kc.signoff_corner(report, CORNER, "plain", "report.json")


def test_report_of_another_kind_or_corner_fails():
    with pytest.raises(kc.KitCompareError, match="does not judge the extracted library"):
        kc.signoff_corner(REPORT, CORNER, "extracted", "report.json")
    with pytest.raises(kc.KitCompareError, match="at ff_n40C_1v95"):
        kc.signoff_corner(REPORT, "ff_n40C_1v95", "plain", "report.json")


@pytest.mark.parametrize("spread, message", [(["101"], "not a finite number"), ([math.nan], "not a finite number"),
                                             ([], "not one or two values"), ([1.0, 2.0, 3.0], "not one or two")])
def test_garbled_arcs_item_fails(spread, message):
    report = copy.deepcopy(REPORT)
    report["checks"]["arcs"]["items"][1]["ngspice_ps"] = spread
    with pytest.raises(kc.KitCompareError, match=message):
        kc.signoff_corner(report, CORNER, "plain", "report.json")


@pytest.mark.parametrize("text, message", [
    ("12.4 % (at most 2.5.1), the median of 3352 entries", "gives the bound '2.5.1'"),
    ("12.4 % (at most 25), over 3352 entries", "no bound or entry count"),
    ("12.4 %, the median of 3352 entries", "no bound or entry count"),
])
def test_garbled_reference_item_fails(text, message):
    report = copy.deepcopy(REPORT)
    report["checks"]["reference"]["items"][0]["text"] = text
    with pytest.raises(kc.KitCompareError, match=re.escape(message)):
        kc.signoff_corner(report, CORNER, "plain", "report.json")


def test_reference_item_twice_fails():
    report = copy.deepcopy(REPORT)
    report["checks"]["reference"]["items"].append(copy.deepcopy(report["checks"]["reference"]["items"][0]))
    with pytest.raises(kc.KitCompareError, match="holds 2 reference items"):
        kc.signoff_corner(report, CORNER, "plain", "report.json")


def test_corner_without_arcs_item_fails():
    report = copy.deepcopy(REPORT)
    report["checks"]["arcs"]["items"] = report["checks"]["arcs"]["items"][:1]
    with pytest.raises(kc.KitCompareError, match="holds no arcs item with table_ps"):
        kc.signoff_corner(report, CORNER, "plain", "report.json")


def test_report_that_is_no_json_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text("{")
    with pytest.raises(kc.KitCompareError, match="not JSON"):
        kc.load_report(path)
    path.write_text("[]")
    with pytest.raises(kc.KitCompareError, match="not an object"):
        kc.load_report(path)
    with pytest.raises(kc.KitCompareError, match="missing"):
        kc.load_report(tmp_path / "none.json")


def test_judged_corners_and_kinds():
    report = signoff_report([("ss_100C_1v60", "plain"), ("ff_n40C_1v95", "plain")])
    report["checks"]["reference"]["figures"]["other_figure"] = {"value": 1.0}
    assert kc.judged(report, "r") == {("ss_100C_1v60", "plain"), ("ff_n40C_1v95", "plain")}
    assert kc.judged(signoff_report([(CORNER, "extracted")]), "r") == {(CORNER, "extracted")}


def test_each_library_takes_the_one_report_that_judges_it():
    reports = [("lpflow", signoff_report([(CORNER, "plain")], 12.4)),
               ("corners", signoff_report([("ss_100C_1v60", "plain"), ("ff_n40C_1v95", "plain")], 21.6)),
               ("extracted", signoff_report([(CORNER, "extracted")], 14.0))]
    for order in (reports, reports[::-1]):
        assert kc.judging_report(order, "ss_100C_1v60", "plain")[0] == "corners"
        assert kc.judging_report(order, CORNER, "extracted")[0] == "extracted"
        assert kc.judging_report(order, CORNER, "plain")[0] == "lpflow"


def test_no_report_or_two_reports_judging_a_library_fail():
    reports = [("lpflow", signoff_report([(CORNER, "plain")])),
               ("extracted", signoff_report([(CORNER, "extracted")]))]
    with pytest.raises(kc.KitCompareError, match="no signoff report given judges the plain library at "
                                                 "ss_100C_1v60.*given: lpflow, extracted"):
        kc.judging_report(reports, "ss_100C_1v60", "plain")
    reports.append(("again", signoff_report([(CORNER, "plain"), ("ss_100C_1v60", "plain")])))
    with pytest.raises(kc.KitCompareError, match="signoff reports lpflow and again all judge the plain library"):
        kc.judging_report(reports, CORNER, "plain")
    with pytest.raises(kc.KitCompareError, match="no signoff report given"):
        kc.judging_report([], CORNER, "plain")


def test_report_without_reference_figures_fails_when_searched():
    report = copy.deepcopy(REPORT)
    del report["checks"]["reference"]["figures"]
    with pytest.raises(kc.KitCompareError, match="signoff report broken has no section checks.reference.figures"):
        kc.judging_report([("lpflow", REPORT), ("broken", report)], CORNER, "plain")


def test_signoff_corners_skip_a_library_without_kit_file(tmp_path):
    root = kit_root(tmp_path / "pdk", [CORNER, "ss_100C_1v60"])
    libraries = [kc.compare_library(corner_folder(tmp_path / "lib", name), None, root)
                 for name in (CORNER, "ss_100C_1v60", "tt_n40C_1v80")]
    reports = [("corners", signoff_report([("ss_100C_1v60", "plain")], 21.6)), ("lpflow", REPORT)]
    found = kc.signoff_corners(libraries, reports)
    assert [(s.report, s.corner, s.median_pct) for s in found] == [("lpflow", CORNER, 12.4),
                                                                    ("corners", "ss_100C_1v60", 21.6)]


# -----------------------------------------------------------------------------
# Model sets
# -----------------------------------------------------------------------------
def includes(text: str) -> list[str]:
    return [line.split()[1] for line in text.splitlines() if line.lower().startswith(".include")]


@pytest.mark.parametrize("models, other", [("ngspice", "combined"), ("combined", "ngspice")])
def test_deck_names_its_model_set_only(models, other):
    setup = kit_setup(CORNER, [INV], models=models)
    header = read_header(shipped_liberty(HEADER_CORNER))
    rising, falling = kc.model_set_points(setup, header)
    assert rising.circuit.text == falling.circuit.text
    names = includes(rising.circuit.text)
    assert names and all(f"/libs.tech/{models}/" in name for name in names)
    assert f"libs.tech/{other}" not in rising.circuit.text
    assert setup.models == models
    assert (dict(rising.args)["input"], dict(falling.args)["input"]) == ("rise", "fall")
    assert rising.measure == falling.measure == "liberty_edge"


def test_unknown_model_set_fails():
    with pytest.raises(KitError, match="unknown model set 'hspice'"):
        kit_setup(CORNER, [INV], models="hspice")
    assert set(MODEL_SETS) == set(kc.MODEL_SETS)


def edge(input_edge: str, output: str, delay: float) -> dict:
    return {"input": input_edge, "output": output, "delay": delay, "transition": 3e-11, "energy": 1e-15,
            "charge": 1e-15, "supply_charge": 1e-15}


def test_delays_by_output_edge():
    found = kc.arc_delays(edge("rise", "fall", 25e-12), edge("fall", "rise", 29e-12), CORNER, "ngspice")
    assert (found.rise, found.fall, found.corner, found.models) == (29e-12, 25e-12, CORNER, "ngspice")


@pytest.mark.parametrize("output", ["rise", "fall"])
def test_run_without_both_edges_fails(output):
    with pytest.raises(kc.KitCompareError, match=f"both runs give an output {output}, not one rise and one fall"):
        kc.arc_delays(edge("rise", output, 2e-11), edge("fall", output, 3e-11), CORNER, "ngspice")


@pytest.mark.parametrize("field", ["input", "output", "delay"])
@pytest.mark.parametrize("which", [0, 1])
def test_run_without_a_figure_fails(field, which):
    runs = [edge("rise", "fall", 25e-12), edge("fall", "rise", 29e-12)]
    del runs[which][field]
    with pytest.raises(kc.KitCompareError, match=f"input should {('rise', 'fall')[which]} has no {field}"):
        kc.arc_delays(*runs, CORNER, "combined")


@pytest.mark.parametrize("runs, message", [
    ((edge("fall", "rise", 2e-11), edge("rise", "fall", 3e-11)), "has the input edge 'fall'"),
    ((edge("rise", "none", 2e-11), edge("fall", "rise", 3e-11)), "has the output edge 'none'"),
    ((edge("rise", "fall", math.inf), edge("fall", "rise", 3e-11)), "its delay is inf, not a finite number"),
    ((edge("rise", "fall", 2e-11), None), "gave no figures"),
])
def test_garbled_run_fails(runs, message):
    with pytest.raises(kc.KitCompareError, match=re.escape(message)):
        kc.arc_delays(*runs, CORNER, "combined")


class StandInRunner:
    """Figures of an inverter for each run, without ngspice: cell_fall from the
    rising input, cell_rise from the falling one, each model set its own."""

    def __init__(self, *args, **kwargs):
        self.simulated = 0
        self.cache = SimpleNamespace(hits=0)
        self.points = []

    def run(self, points):
        self.points += points
        self.simulated += len(points)
        figures = {}
        for point in points:
            ngspice = "/libs.tech/ngspice/" in point.circuit.text
            rising = dict(point.args)["input"] == "rise"
            figures[point.key] = edge(dict(point.args)["input"], "fall" if rising else "rise",
                                      (25e-12 if rising else 29e-12) * (0.98 if ngspice else 1.0))
        return figures

    def abort(self):
        pass

    def close(self):
        pass


def test_two_runs_at_each_corner_and_model_set():
    header = read_header(shipped_liberty(HEADER_CORNER))
    runner = StandInRunner()
    asked = []

    def setup_of(name, models):
        asked.append((name, models))
        return kit_setup(name, [INV], models=models)

    found = kc.measure_model_sets(runner, [CORNER, "ss_100C_1v60"], header, setup_of)
    assert asked == [(CORNER, "combined"), (CORNER, "ngspice"), ("ss_100C_1v60", "combined"),
                     ("ss_100C_1v60", "ngspice")]
    assert len(runner.points) == 8 and len({p.key for p in runner.points}) == 8
    assert [(d.corner, d.models) for d in found] == asked
    assert found[1].rise == pytest.approx(29e-12 * 0.98) and found[1].fall == pytest.approx(25e-12 * 0.98)
    lines = "\n".join(kc.model_set_lines(found))
    assert "| tt_025C_1v80 | ngspice | 28.42 | 24.50 | rise -0.58 ps (-2.00%), fall -0.50 ps (-2.00%) |" in lines


# -----------------------------------------------------------------------------
# The command
# -----------------------------------------------------------------------------
@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project's root in tmp_path with the written libraries, signoff's
    reports and the kit's Liberty that the command reads by default."""
    root = tmp_path / "project"
    (root / "reports").mkdir(parents=True)
    (root / "pyproject.toml").write_text("")
    monkeypatch.setattr(command, "ROOT", root)
    monkeypatch.chdir(root)
    pdk = Path(kit_root(tmp_path / "pdk", kc.KIT_CORNERS))
    monkeypatch.setattr(kc, "shipped_liberty", lambda name, pdk_root=None: shipped_liberty(name, str(pdk)))
    corner_folder(root / "build/lib", CORNER)
    corner_folder(root / "build/lib_corners", "ss_100C_1v60", text=without_cell(OURS.read_text(), ISO))
    corner_folder(root / "build/lib_extracted", CORNER, "extracted")
    for name, judged in (("lpflow", [(CORNER, "plain")]),
                         ("lpflow_corners", [("ss_100C_1v60", "plain")]),
                         ("lpflow_extracted", [(CORNER, "extracted")])):
        path = root / "build/signoff" / name / "report.json"
        path.parent.mkdir(parents=True)
        path.write_text(json.dumps(signoff_report(judged)))
    monkeypatch.setattr(commands, "Runner", StandInRunner)
    return root


def test_command_reads_the_default_inputs(project, capsys):
    assert commands.main(["kit-compare", "--arc-corners", CORNER, "--build", str(project / "b")]) == 0
    text = (project / "reports/kit_compare.md").read_text()
    assert "Generated by `asqcrit kit-compare --arc-corners tt_025C_1v80` on " in text
    assert not re.search(r"(^|[\s(`'\"=])/", text), text
    for name in ("build/lib/tt_025C_1v80/asqcrit_lpflow__tt_025C_1v80.lib",
                 "build/lib_corners/ss_100C_1v60/asqcrit_lpflow__ss_100C_1v60.lib",
                 "build/lib_extracted/tt_025C_1v80/asqcrit_lpflow_extracted__tt_025C_1v80.lib"):
        assert f"(`{name}`)" in text
    assert "| `build/signoff/lpflow_corners/report.json` | PASS | plain at ss_100C_1v60 |" in text
    assert "| `build/signoff/lpflow_extracted/report.json` | PASS | extracted at tt_025C_1v80 |" in text
    assert text.count("does not hold inputiso1p_1, inputiso0n_1, isobufsrc_1, isobufsrc_4 and "
                      "inputisolatch_1") == 1
    out = capsys.readouterr().out
    assert "ss_100C_1v60: the plain library does not hold inputiso1p_1, inputiso0n_1, isobufsrc_1" in out
    assert "tt_025C_1v80: ngspice models, rise 28.42 ps, fall 24.50 ps" in out


def test_command_names_its_options_from_the_root(project, capsys, monkeypatch):
    monkeypatch.chdir(project / "build")
    argv = ["kit-compare", "--library", "lib_corners/ss_100C_1v60", "--library", str(project / "build/lib" / CORNER),
            "--report", "signoff/lpflow_corners/report.json", "--report", "signoff/lpflow/report.json",
            "--arc-corners", CORNER, "--out", str(project / "reports/kit.md"), "--build", str(project / "b")]
    assert commands.main(argv) == 0
    text = (project / "reports/kit.md").read_text()
    assert ("`asqcrit kit-compare --library build/lib_corners/ss_100C_1v60 --library build/lib/tt_025C_1v80 "
            "--report build/signoff/lpflow_corners/report.json --report build/signoff/lpflow/report.json "
            "--arc-corners tt_025C_1v80`") in text
    assert not re.search(r"(^|[\s(`'\"=])/", text), text
    assert "ff_n40C_1v95" not in text


@pytest.mark.parametrize("argv, message", [
    (["--library", "build/lib_corners/tt_025C_1v80"], "corner folder build/lib_corners/tt_025C_1v80 of a written "
                                                      "library is missing"),
    (["--library", "build/lib"], "is not a corner folder"),
    (["--report", "build/signoff/lpflow/report.json"], "no signoff report given judges the plain library at "
                                                       "ss_100C_1v60"),
    (["--report", "build/signoff/none/report.json"], "missing"),
    (["--report", "build/signoff/lpflow/report.json", "--report", "build/signoff/lpflow/report.json"],
     "--report names .* twice"),
    (["--library", "build/lib/tt_025C_1v80", "--library", "build/lib/tt_025C_1v80"], "--library names .* twice"),
    (["--library", "build/lib/tt_025C_1v80", "--library", "build/lib_extracted/tt_025C_1v80",
      "--library", "build/lib_corners/ss_100C_1v60", "--out", "reports/kit.txt"], "must name a .md file"),
])
def test_command_fails_before_any_run(project, capsys, monkeypatch, argv, message):
    monkeypatch.setattr(commands, "Runner", lambda *args, **kwargs: pytest.fail("a runner was made"))
    assert commands.main(["kit-compare", "--arc-corners", CORNER, *argv]) == 1
    assert re.search(message, capsys.readouterr().err)
    assert not (project / "reports/kit_compare.md").exists()


def test_command_refuses_a_path_outside_the_root(project, tmp_path, capsys):
    assert commands.main(["kit-compare", "--library", str(tmp_path / "lib" / CORNER)]) == 1
    assert "lies outside the project's root" in capsys.readouterr().err


def test_command_with_a_garbled_report_fails(project, capsys):
    (project / "build/signoff/lpflow_corners/report.json").write_text("{")
    assert commands.main(["kit-compare", "--arc-corners", CORNER]) == 1
    assert "lpflow_corners/report.json is not JSON" in capsys.readouterr().err


@pytest.mark.parametrize("corners, message", [(["tt_025C_1v81"], "unknown corner"),
                                              ([CORNER, CORNER], "names tt_025C_1v80 twice")])
def test_unknown_or_repeated_arc_corner_fails(project, capsys, corners, message):
    with pytest.raises(SystemExit):
        commands.main(["kit-compare", "--arc-corners", *corners])
    assert message in capsys.readouterr().err


def test_header_command_of_an_unknown_option_fails():
    with pytest.raises(CharacteriseError, match="cannot name the option seed"):
        command.command_line(SimpleNamespace(library=None, seed=3), "kit-compare", ("library",), ("library",))
