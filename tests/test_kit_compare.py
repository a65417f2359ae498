# =============================================================================
# test_kit_compare.py : written Liberty and model sets against the kit's
# =============================================================================
import copy
from pathlib import Path

import pytest

from asqcrit.kit import MODEL_SETS, KitError, kit_setup
from asqcrit.liberty import kit_compare as kc
from asqcrit.liberty.cells import lib_cell
from asqcrit.liberty.command import HEADER_CORNER
from asqcrit.liberty.header import read_header, shipped_liberty

CASES = Path(__file__).parent / "cases"
OURS = CASES / "kit_compare_ours.lib"
KIT = CASES / "kit_compare_kit.lib"
CORNER = "tt_025C_1v80"
INV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
ISO = "sky130_fd_sc_hd__lpflow_isobufsrc_1"
CELLS = [lib_cell(INV), lib_cell(ISO)]


def compared() -> dict:
    ours, _ = kc.written_figures(OURS, CORNER, CELLS)
    return {c.cell: c for c in kc.compare_cells(ours, kc.kit_figures(KIT, CORNER, CELLS))}


def garbled(tmp_path, source: Path, old: str, new: str) -> Path:
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, 1))
    return path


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


def test_missing_attribute_fails(tmp_path):
    ours = garbled(tmp_path, OURS, "rise_capacitance : 0.021;", "")
    with pytest.raises(kc.KitCompareError, match="pin A has no rise_capacitance"):
        kc.written_figures(ours, CORNER, CELLS)


def test_garbled_value_fails(tmp_path):
    kit = garbled(tmp_path, KIT, "cell_leakage_power : 6.0;", "cell_leakage_power : 6.0.1;")
    with pytest.raises(kc.KitCompareError, match="cell_leakage_power is '6.0.1', not a number"):
        kc.kit_figures(kit, CORNER, CELLS)


def test_missing_cell_fails(tmp_path):
    ours = garbled(tmp_path, OURS, f'cell ("{ISO}")', 'cell ("sky130_fd_sc_hd__lpflow_isobufsrc_4")')
    with pytest.raises(kc.KitCompareError, match=f"holds no cell {ISO}"):
        kc.written_figures(ours, CORNER, CELLS)
    kit = garbled(tmp_path, KIT, f'cell ("{ISO}")', 'cell ("sky130_fd_sc_hd__lpflow_isobufsrc_4")')
    with pytest.raises(kc.KitCompareError, match=f"holds cell {ISO} 0 times"):
        kc.kit_figures(kit, CORNER, CELLS)


def test_garbled_unit_fails(tmp_path):
    ours = garbled(tmp_path, OURS, 'capacitive_load_unit (1, "pf");', 'capacitive_load_unit (1, "pw");')
    with pytest.raises(kc.KitCompareError, match="capacitive_load_unit"):
        kc.written_figures(ours, CORNER, CELLS)


def test_other_corner_fails():
    with pytest.raises(kc.KitCompareError, match="not ss_100C_1v60"):
        kc.written_figures(OURS, "ss_100C_1v60", CELLS)


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(kc.KitCompareError, match="missing, and the kit ships one at ss_100C_1v60"):
        kc.compare_library(tmp_path, "ss_100C_1v60", "plain", pdk_root=str(tmp_path))


def test_corner_without_kit_file_says_so(tmp_path):
    found = kc.compare_library(tmp_path, "tt_n40C_1v80", "plain", pdk_root=str(tmp_path))
    assert found.kit is None and not found.cells
    assert "The kit ships no Liberty at tt_n40C_1v80" in kc.library_lines(found)[0]


# -----------------------------------------------------------------------------
# signoff's report
# -----------------------------------------------------------------------------
def arc(name: str, table: float, spread: list) -> dict:
    return {"name": name, "status": "pass", "text": "", "gate": True, "table_ps": table, "ngspice_ps": spread}


REPORT = {
    "version": "0", "name": "lpflow", "verdict": "PASS", "figures": {"kit_median_error_tt_025C_1v80_plain_pct": 12.4},
    "checks": {
        "reference": {"status": "pass", "notes": [], "figures": {
            "kit_median_error_tt_025C_1v80_plain_pct": {"value": 12.4, "recorded": False, "scale": None}},
            "items": [{"name": "tt_025C_1v80/plain", "status": "pass", "gate": True,
                       "text": "12.4 % (at most 25), the median of 3352 entries; inputisolatch_1 is furthest, at 15.6%"}]},
        "arcs": {"status": "pass", "notes": [], "figures": {}, "items": [
            {"name": f"{INV}/{CORNER}/capacitance/A", "status": "pass", "text": ""},
            arc(f"{INV}/{CORNER}/delay/A-Y/rise", 100.0, [101.0, 102.0]),
            arc(f"{ISO}/ss_100C_1v60/delay/A-X/rise", 10.0, [30.0]),
        ]},
    },
}


def test_worst_item_in_both_orders():
    small = kc.ArcItem("a", "pass", 100.0, (103.0,))           # 3 ps over 5.15 ps
    large = kc.ArcItem("b", "pass", 20.0, (21.0, 18.5))         # 1.5 ps over 2 ps
    assert small.ratio == pytest.approx(3 / 5.15)
    assert large.ratio == pytest.approx(0.75)
    assert kc.worst_item([small, large]) is large
    assert kc.worst_item([large, small]) is large


def test_signoff_corner_reads_median_bound_and_worst():
    report = copy.deepcopy(REPORT)
    report["checks"]["arcs"]["items"].append(arc(f"{ISO}/{CORNER}/slew/SLEEP-X/fall/between", 50.0, [45.0]))
    found = kc.signoff_corner(report, CORNER, "plain", Path("report.json"))
    assert (found.median_pct, found.bound_pct, found.entries, found.items) == (12.4, 25.0, 3352, 2)
    assert found.worst.name.endswith("/slew/SLEEP-X/fall/between")
    assert found.worst.ratio == pytest.approx(5 / 2.25)


@pytest.mark.parametrize("keys", [("checks",), ("checks", "arcs"), ("checks", "reference"),
                                  ("checks", "reference", "figures", "kit_median_error_tt_025C_1v80_plain_pct"),
                                  ("verdict",)])
def test_missing_report_section_fails(keys):
    report = copy.deepcopy(REPORT)
    node = report
    for key in keys[:-1]:
        node = node[key]
    del node[keys[-1]]
    with pytest.raises(kc.KitCompareError):
        kc.signoff_corner(report, CORNER, "plain", Path("report.json"))


def test_report_of_another_kind_or_corner_fails():
    with pytest.raises(kc.KitCompareError, match="does not judge the extracted library"):
        kc.signoff_corner(REPORT, CORNER, "extracted", Path("report.json"))
    with pytest.raises(kc.KitCompareError, match="at ff_n40C_1v95"):
        kc.signoff_corner(REPORT, "ff_n40C_1v95", "plain", Path("report.json"))


def test_garbled_arcs_item_fails():
    report = copy.deepcopy(REPORT)
    report["checks"]["arcs"]["items"][1]["ngspice_ps"] = ["101"]
    with pytest.raises(kc.KitCompareError, match="not a finite number"):
        kc.signoff_corner(report, CORNER, "plain", Path("report.json"))


def test_report_that_is_no_json_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text("{")
    with pytest.raises(kc.KitCompareError, match="not JSON"):
        kc.load_report(path)
    with pytest.raises(kc.KitCompareError, match="missing"):
        kc.load_report(tmp_path / "none.json")


# -----------------------------------------------------------------------------
# Model sets
# -----------------------------------------------------------------------------
def includes(text: str) -> list[str]:
    return [line.split()[1] for line in text.splitlines() if line.lower().startswith(".include")]


@pytest.mark.parametrize("models, other", [("ngspice", "combined"), ("combined", "ngspice")])
def test_deck_names_its_model_set_only(models, other):
    setup = kit_setup(CORNER, [INV], models=models)
    header = read_header(shipped_liberty(HEADER_CORNER))
    text = kc.model_set_point(setup, header).circuit.text
    names = includes(text)
    assert names and all(f"/libs.tech/{models}/" in name for name in names)
    assert f"libs.tech/{other}" not in text
    assert setup.models == models


def test_unknown_model_set_fails():
    with pytest.raises(KitError, match="unknown model set 'hspice'"):
        kit_setup(CORNER, [INV], models="hspice")
    assert set(MODEL_SETS) == set(kc.MODEL_SETS)


def test_run_without_both_edges_fails():
    window = {"input": "rise", "output": "fall", "delay": 2e-11}
    with pytest.raises(kc.KitCompareError, match="output edges"):
        kc.arc_delays({"first": window, "second": dict(window)}, CORNER, "ngspice")
    with pytest.raises(kc.KitCompareError, match="no second window"):
        kc.arc_delays({"first": window}, CORNER, "ngspice")
