# =============================================================================
# test_extracted.py : the extracted netlist source of the Liberty
# =============================================================================
from pathlib import Path
from types import SimpleNamespace

import pytest

from asqcrit.kit import KitError, extracted_setup, kit_setup, parse_subckt
from asqcrit.liberty import characterise as ch
from asqcrit.liberty.cells import EXTRACTED, PLAIN, lib_cell
from asqcrit.liberty.command import PENDING_KEY_EXTRACTED, pending_mismatch
from asqcrit.liberty.header import read_header, shipped_liberty
from asqcrit.liberty.write import WriteError, library_name

# isobufsrc_1 as `signoff extract signoff/lpflow_extracted.toml` writes it from the
# kit's layout (Magic, coupling capacitance only), unchanged
FIXTURES = Path(__file__).parent / "fixtures" / "extracted"
CELL = "sky130_fd_sc_hd__lpflow_isobufsrc_1"
CORNER = "tt_025C_1v80"


def _folder(tmp_path, old: str = "", new: str = "") -> Path:
    text = (FIXTURES / f"{CELL}.spice").read_text()
    assert old in text
    folder = tmp_path / "extracted"
    folder.mkdir()
    (folder / f"{CELL}.spice").write_text(text.replace(old, new, 1))
    return folder


# -----------------------------------------------------------------------------
# Netlist source
# -----------------------------------------------------------------------------
def test_the_extracted_and_the_kit_subcircuit_differ():
    kit = kit_setup(CORNER, [CELL]).subckt(CELL)
    extracted = extracted_setup(CORNER, [CELL], FIXTURES).subckt(CELL)
    assert extracted.text != kit.text
    assert set(extracted.ports) == set(kit.ports)
    assert len(extracted.devices) == len(kit.devices) == 6
    assert "Cw0 A SLEEP 4.491e-17" in extracted.text and "Cw0" not in kit.text
    assert "a_74_47#" in kit.text and "a_74_47#" not in extracted.text


def test_each_deck_holds_the_netlist_that_its_setup_names():
    cell = lib_cell(CELL)
    header = read_header(shipped_liberty(CORNER))
    texts = {}
    for name, setup in (("kit", kit_setup(CORNER, [CELL])), ("extracted", extracted_setup(CORNER, [CELL], FIXTURES))):
        circuit = ch.arc_circuit(setup, header, cell, "A", cell.side_states("A")[0])
        assert setup.subckt(CELL).text.strip() in circuit.text
        texts[name] = circuit
    assert "Cw0" in texts["extracted"].text and "Cw0" not in texts["kit"].text
    assert texts["extracted"].key != texts["kit"].key


def test_the_extracted_cell_is_slower_in_ngspice(runner):
    """One grid point of isobufsrc_1, A to X, on both netlists: the layout's coupling
    capacitance slows both edges, by less than half."""
    cell = lib_cell(CELL)
    header = read_header(shipped_liberty(CORNER))
    delays = {}
    for name, setup in (("kit", kit_setup(CORNER, [CELL])), ("extracted", extracted_setup(CORNER, [CELL], FIXTURES))):
        circuit = ch.arc_circuit(setup, header, cell, "A", cell.side_states("A")[0])
        pair = ch.arc_points(circuit, header, setup.corner, cell, "A", 0.1224745, 0.0017, 1.5e-9)
        figures = runner.run(list(pair))
        delays[name] = tuple(figures[p.key]["delay"] for p in pair)
    for kit, extracted in zip(delays["kit"], delays["extracted"]):
        assert 1.0 < extracted / kit < 1.5


# -----------------------------------------------------------------------------
# Missing and garbled extracted netlists
# -----------------------------------------------------------------------------
def test_a_cell_absent_from_the_folder_fails(tmp_path):
    with pytest.raises(KitError, match="has no extracted netlist"):
        extracted_setup(CORNER, [CELL], tmp_path)


@pytest.mark.parametrize("old, new, message", [
    ("VPWR X\n", "VPWR Y\n", "has the ports A SLEEP VGND VNB VPB VPWR Y"),
    ("VPWR X\n", "VPWR\n", "has the ports"),
    ("VPWR X\n", "VPWR X X\n", "has the ports"),
    ("VPWR X\n", "VPWR X KAPWR\n", "has the ports"),
    (f".subckt {CELL} ", ".subckt sky130_fd_sc_hd__lpflow_isobufsrc_2 ", "is not in"),
    (f".ends {CELL}", "", "has no .ends"),
    ("Cw0 A SLEEP 4.491e-17", "Cw0 A SLEEP 45aF", "unparsed line"),
    ("Cw0 A SLEEP 4.491e-17", "Cw0 A SLEEP -4.491e-17", "unparsed line"),
    ("Cw0 A SLEEP 4.491e-17", "Rw0 A SLEEP 4.491", "unparsed line"),
])
def test_a_garbled_extracted_netlist_fails(tmp_path, old, new, message):
    with pytest.raises(KitError, match=message):
        extracted_setup(CORNER, [CELL], _folder(tmp_path, old, new))


def test_the_command_fails_before_any_simulation(tmp_path, monkeypatch):
    from asqcrit.liberty import command
    # the header names --extracted from the project's root, so the folder lies inside one
    (tmp_path / "pyproject.toml").touch()
    monkeypatch.setattr(command, "ROOT", tmp_path)
    made = []
    args = SimpleNamespace(cells=[CELL, "clkinvkapwr_8"], corners=[CORNER], out=str(tmp_path / "lib"),
                           extracted=str(_folder(tmp_path)), sample=None, pending=None)
    with pytest.raises(KitError, match="clkinvkapwr_8 has no extracted netlist"):
        command.run(args, lambda: made.append(1))
    assert made == [] and not (tmp_path / "lib").exists()


def test_the_stage_has_no_extracted_netlist(tmp_path):
    from asqcrit.liberty import command
    args = SimpleNamespace(cells=["asqcrit_stage"], corners=[CORNER], out=str(tmp_path / "lib"),
                           extracted=str(FIXTURES), sample=None, pending=None)
    with pytest.raises(ch.CharacteriseError, match="asqcrit_stage has no layout"):
        command.run(args, lambda: pytest.fail("a runner was made"))


def test_a_coupling_capacitor_is_no_device():
    text = (f".subckt {CELL} A X VGND\nX0 X A VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
            "Cw0 A X 1e-17\nCw1 A VGND 0\n.ends\n")
    sub = parse_subckt(text, CELL, "case")
    assert [d.name for d in sub.devices] == ["X0"] and "Cw1 A VGND 0" in sub.text


# -----------------------------------------------------------------------------
# Names and rows of the extracted library
# -----------------------------------------------------------------------------
def test_the_extracted_library_holds_the_six_lpflow_cells():
    assert EXTRACTED == tuple(c for c in PLAIN if c != "asqcrit_stage") and len(EXTRACTED) == 6


def test_library_names():
    corner = kit_setup(CORNER, [CELL]).corner
    assert library_name(corner) == "asqcrit_lpflow__tt_025C_1v80"
    assert library_name(corner, "extracted") == "asqcrit_lpflow_extracted__tt_025C_1v80"
    with pytest.raises(WriteError, match="neither"):
        library_name(corner, "rc")


def test_the_extracted_rows_are_apart_from_the_plain_ones(tmp_path):
    pending = tmp_path / "pending"
    out = {(CELL, "SLEEP")}
    pending.write_text("asqcrit:liberty:arc:isobufsrc_1/SLEEP/tt_025C_1v80   1.3 of the bound\n")
    assert pending_mismatch(pending, CORNER, out) == []
    (fault,) = pending_mismatch(pending, CORNER, out, PENDING_KEY_EXTRACTED)
    assert f"no row {PENDING_KEY_EXTRACTED}isobufsrc_1/SLEEP/tt_025C_1v80" in fault
    pending.write_text(f"{PENDING_KEY_EXTRACTED}isobufsrc_1/SLEEP/tt_025C_1v80   1.1 of the bound\n")
    assert pending_mismatch(pending, CORNER, out, PENDING_KEY_EXTRACTED) == []
    (fault,) = pending_mismatch(pending, CORNER, set(), PENDING_KEY_EXTRACTED)
    assert "but that arc was written" in fault


# -----------------------------------------------------------------------------
# Mapped path on the extracted library
# -----------------------------------------------------------------------------
def test_the_extraction_counts_its_coupling_capacitors():
    assert extracted_setup(CORNER, [CELL], FIXTURES).subckt(CELL).capacitors == 32
    assert kit_setup(CORNER, [CELL]).subckt(CELL).capacitors == 0


def test_the_extracted_path_bench_refuses_plain_netlists(tmp_path):
    from asqcrit import bench
    with pytest.raises(KitError, match="isobufsrc_1 holds no coupling capacitor"):
        bench.mapped_path_extracted(None, kit_setup(CORNER, [CELL]), None)


def test_outside_signoff_the_bench_reads_the_extracted_folder(monkeypatch):
    from asqcrit import bench
    from asqcrit.kit import setup_from_env
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    setup = setup_from_env(CORNER, [CELL], FIXTURES)
    assert setup.subckt(CELL).capacitors == 32
    assert setup_from_env(CORNER, [CELL]).subckt(CELL).capacitors == 0
    assert bench.BENCH_NETLISTS == {"mapped_path_extracted": bench.EXTRACTED_NETLISTS}
