"""Netlist step: a missing or garbled SPICE file fails with the file and line named."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from ignel import netlist

GOOD = """* test cell
.subckt t A Y VPWR VGND
XP1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XN1 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
"""


def write(tmp_path: Path, text: str) -> Path:
    path = tmp_path / "t.spice"
    path.write_text(text)
    return path


def test_good_cell(tmp_path: Path) -> None:
    cell = netlist.read(write(tmp_path, GOOD))
    assert [d.name for d in cell.devices] == ["XP1", "XN1"]
    assert cell.devices[0].kind == "p" and cell.devices[0].w == 0.63


def test_missing_file_names_the_file(tmp_path: Path) -> None:
    path = tmp_path / "absent.spice"
    with pytest.raises(netlist.NetlistError, match=re.escape(f"{path}: no such SPICE file")):
        netlist.read(path)


def test_bad_line_names_file_and_line(tmp_path: Path) -> None:
    path = write(tmp_path, GOOD.replace("XN1 Y A", "R1 Y A 100\nXN1 Y A"))
    with pytest.raises(netlist.NetlistError, match=re.escape(f"{path}:4: cannot read line")):
        netlist.read(path)


def test_bad_model_names_file_and_line(tmp_path: Path) -> None:
    path = write(tmp_path, GOOD.replace("sky130_fd_pr__nfet_01v8", "nokit_nfet"))
    with pytest.raises(netlist.NetlistError, match=re.escape(f"{path}:4: unknown model 'nokit_nfet'")):
        netlist.read(path)


def test_missing_width_names_file_and_line(tmp_path: Path) -> None:
    path = write(tmp_path, GOOD.replace(" w=0.63", ""))
    with pytest.raises(netlist.NetlistError, match=re.escape(f"{path}:3: transistor XP1 has no w=")):
        netlist.read(path)


def test_unreadable_size_names_file_and_line(tmp_path: Path) -> None:
    path = write(tmp_path, GOOD.replace("w=0.42", "w=wide"))
    with pytest.raises(netlist.NetlistError, match=re.escape(f"{path}:4: cannot read size 'wide'")):
        netlist.read(path)


def test_missing_ends_names_the_file(tmp_path: Path) -> None:
    path = write(tmp_path, GOOD.replace(".ends\n", ""))
    with pytest.raises(netlist.NetlistError, match=re.escape(f"{path}: .subckt t has no .ends")):
        netlist.read(path)


def test_empty_subcircuit_only_when_asked(tmp_path: Path) -> None:
    """A fill leaf has no device: read() refuses it unless empty=True (the plug check reads fills so)."""
    path = tmp_path / "fill.spice"
    path.write_text(".subckt ignel_ncl__fill_1 VPWR VGND\n.ends\n")
    with pytest.raises(netlist.NetlistError, match="no transistors"):
        netlist.read(path)
    cell = netlist.read(path, empty=True)
    assert cell.ports == ["VPWR", "VGND"] and cell.devices == []
