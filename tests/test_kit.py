# =============================================================================
# test_kit.py : process kit, model sections and cell netlists
# =============================================================================
import os
from pathlib import Path

import pytest

from asqcrit.kit import (KitError, _model_section, cell_spec, kit_setup, parse_subckt,
                         signoff_setup)

PDK_ROOT = os.environ["PDK_ROOT"]
LIB = Path(PDK_ROOT) / "sky130A/libs.tech/combined/sky130.lib.spice"
ISO = "sky130_fd_sc_hd__lpflow_inputiso1p_1"

CELL = """\
* leading comment
.subckt tiny A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""


# -----------------------------------------------------------------------------
# Kit location
# -----------------------------------------------------------------------------
def test_unset_pdk_root_raises(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit_setup("tt_025C_1v80", [ISO], pdk_root=None)


def test_other_kit_raises():
    with pytest.raises(KitError, match="nokit"):
        kit_setup("tt_025C_1v80", [ISO], pdk_root=PDK_ROOT, pdk="nokit")


def test_kit_setup_loads_cell_and_temperature():
    setup = kit_setup("tt_n40C_1v80", [ISO], pdk_root=PDK_ROOT, pdk="sky130A")
    assert setup.header.endswith(".temp -40\n")
    assert len(setup.subckt(ISO).devices) == 6


# -----------------------------------------------------------------------------
# Cells
# -----------------------------------------------------------------------------
def test_unknown_cell_raises_in_cell_spec():
    with pytest.raises(KitError, match="nosuchcell"):
        cell_spec("nosuchcell")


def test_unknown_cell_raises_in_parse_subckt():
    with pytest.raises(KitError, match="not in"):
        parse_subckt(CELL, "nosuchcell", "tiny.spice")


def test_short_name_finds_cell():
    assert cell_spec("inputiso1p_1").name == ISO


def test_two_input_states_in_order():
    assert cell_spec(ISO).all_states() == ((0, 0), (0, 1), (1, 0), (1, 1))


# -----------------------------------------------------------------------------
# Netlist parsing
# -----------------------------------------------------------------------------
def test_parse_reads_ports_and_devices():
    sub = parse_subckt(CELL, "tiny", "tiny.spice")
    assert sub.ports == ("A", "Y", "VGND", "VNB", "VPB", "VPWR")
    assert [(d.name, d.kind) for d in sub.devices] == [("X0", "n"), ("X1", "p")]
    assert sub.text.startswith(".subckt tiny")
    assert "leading comment" not in sub.text


def test_parse_joins_continuation_lines():
    text = CELL.replace("X0 Y A VGND", "X0 Y A\n+ VGND")
    device = parse_subckt(text, "tiny", "tiny.spice").devices[0]
    assert (device.drain, device.gate, device.source, device.body) == ("Y", "A", "VGND", "VNB")
    assert device.model == "sky130_fd_pr__nfet_01v8"


def test_device_that_is_no_instance_raises():
    text = CELL.replace("X1 Y A VPWR", "M1 Y A VPWR")
    with pytest.raises(KitError, match="unparsed line"):
        parse_subckt(text, "tiny", "tiny.spice")


def test_missing_ends_raises():
    with pytest.raises(KitError, match=".ends"):
        parse_subckt(CELL.replace(".ends\n", ""), "tiny", "tiny.spice")


# -----------------------------------------------------------------------------
# Model sections
# -----------------------------------------------------------------------------
def test_tt_section_holds_params_and_absolute_includes():
    lines = _model_section(LIB, "tt")
    heads = {line.split()[0] for line in lines}
    paths = [Path(line.split(maxsplit=1)[1]) for line in lines if line.startswith(".include")]
    assert heads == {".param", ".include"}
    assert not any(line.lower().startswith(".lib") for line in lines)
    assert paths and all(path.is_absolute() and path.is_file() for path in paths)


def test_unknown_section_raises():
    with pytest.raises(KitError, match="no section"):
        _model_section(LIB, "zz")


def test_unclosed_section_raises(tmp_path):
    lib = tmp_path / "open.lib.spice"
    lib.write_text(".lib tt\n.param a=1\n")
    with pytest.raises(KitError, match="not closed"):
        _model_section(lib, "tt")


# -----------------------------------------------------------------------------
# Signoff set-up
# -----------------------------------------------------------------------------
@pytest.fixture
def environ(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* models\n")
    netlist.write_text(CELL)
    return {
        "SIGNOFF_HEADER":  str(header),
        "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_CORNER":  "tt_025C_1v80",
        "SIGNOFF_PROCESS": "tt",
        "SIGNOFF_VDD":     "1.8",
        "SIGNOFF_TEMP":    "25",
    }


def test_signoff_setup_reads_environ(environ):
    setup = signoff_setup(["tiny"], environ)
    assert setup.corner.vdd == 1.8
    assert setup.netlist(["tiny"]) == f".include {environ['SIGNOFF_NETLIST']}\n"


def test_signoff_without_header_raises(environ):
    del environ["SIGNOFF_HEADER"]
    with pytest.raises(KitError, match="SIGNOFF_HEADER"):
        signoff_setup(["tiny"], environ)


@pytest.mark.parametrize("vdd", ["1v8", "", "nan"])
def test_signoff_garbled_vdd_raises(environ, vdd):
    environ["SIGNOFF_VDD"] = vdd
    with pytest.raises(KitError, match="garbled"):
        signoff_setup(["tiny"], environ)
