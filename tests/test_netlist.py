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


# ---------------------------------------------------------------- sizes against the rule table


@pytest.mark.parametrize("w,ok", (("0.42", True), ("0.415", False), ("0.30", False), ("420n", True), ("415n", False)))
def test_width_not_below_difftap2(tmp_path: Path, w: str, ok: bool) -> None:
    path = write(tmp_path, GOOD.replace("w=0.42", f"w={w}"))
    if ok:
        assert netlist.read(path).devices[1].w == pytest.approx(0.42)
    else:
        with pytest.raises(netlist.NetlistError, match=re.escape(f"{path}:4: XN1 w=") + r".* is below difftap.2 \(0.42 um\)"):
            netlist.read(path)


@pytest.mark.parametrize("l,ok", (("0.15", True), ("150n", True), ("0.155", False), ("0.145", False), ("0.5", False)))
def test_length_is_poly1a(tmp_path: Path, l: str, ok: bool) -> None:
    path = write(tmp_path, GOOD.replace("w=0.63 l=0.15", f"w=0.63 l={l}"))
    if ok:
        assert netlist.read(path).devices[0].l == pytest.approx(0.15)
    else:
        with pytest.raises(netlist.NetlistError, match=re.escape(f"{path}:3: XP1 l=") + r".* is not the drawn gate length poly.1a"):
            netlist.read(path)


@pytest.mark.parametrize("w,ok", (("0.425", True), ("0.423", False), ("0.6301", False)))
def test_width_on_the_manufacturing_grid(tmp_path: Path, w: str, ok: bool) -> None:
    path = write(tmp_path, GOOD.replace("w=0.63", f"w={w}"))
    if ok:
        assert netlist.read(path).devices[0].w == pytest.approx(float(w))
    else:
        with pytest.raises(netlist.NetlistError, match=re.escape(f"{path}:3: XP1 w={w} um is off the manufacturing grid")):
            netlist.read(path)


# ---------------------------------------------------------------- ports


def test_port_no_device_uses_names_the_subckt_line(tmp_path: Path) -> None:
    path = write(tmp_path, GOOD.replace(".subckt t A Y", ".subckt t A B Y"))
    with pytest.raises(netlist.NetlistError, match=re.escape(f"{path}:2: port B of t is used by no device")):
        netlist.read(path)


def test_rail_used_only_as_bulk_is_used(tmp_path: Path) -> None:
    text = GOOD.replace("XN1 Y A VGND VGND", "XN1 Y A m VGND").replace(".ends", "XN2 m A Y VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends")
    assert netlist.read(write(tmp_path, text)).ports == ["A", "Y", "VPWR", "VGND"]


def test_gate_net_missing_from_the_ports_names_its_device(tmp_path: Path) -> None:
    path = write(tmp_path, GOOD.replace(".subckt t A Y", ".subckt t Y"))
    with pytest.raises(netlist.NetlistError, match=re.escape(f"{path}:3: net A, the gate of XP1, is not a port of t and no device drives it")):
        netlist.read(path)


def test_gate_net_driven_by_a_device_needs_no_port(tmp_path: Path) -> None:
    """Two inverters in a row: the inner net Z drives the second pair's gates and is no port."""
    text = GOOD.replace(" Y A ", " Z A ").replace(".ends", "XP2 Y Z VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.63 l=0.15\n"
                                                          "XN2 Y Z VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends")
    cell = netlist.read(write(tmp_path, text))
    assert {d.gate for d in cell.devices} == {"A", "Z"} and "Z" not in cell.ports


@pytest.mark.parametrize("ports,ok", (("VPWR VGND", True), ("A VPWR VGND", False)))
def test_fill_leaf_has_only_rails(tmp_path: Path, ports: str, ok: bool) -> None:
    path = tmp_path / "fill.spice"
    path.write_text(f".subckt ignel_ncl__fill_1 {ports}\n.ends\n")
    if ok:
        assert netlist.read(path, empty=True).ports == ["VPWR", "VGND"]
    else:
        with pytest.raises(netlist.NetlistError, match=re.escape(f"{path}:1: port A of ignel_ncl__fill_1 is used by no device")):
            netlist.read(path, empty=True)


@pytest.mark.parametrize("name", ["ignel_ncl__fill_1", "ignel_ncl__fill_2", "ignel_ncl__fill_4"])
def test_committed_fill_leaves_stay_legal(name: str) -> None:
    cell = netlist.read(netlist.cell_path(name, Path(__file__).resolve().parent.parent), empty=True)
    assert cell.ports == ["VPWR", "VGND"] and cell.devices == []


def test_device_named_twice_fails(tmp_path: Path) -> None:
    path = write(tmp_path, GOOD.replace(".ends", "XN1 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends"))
    with pytest.raises(netlist.NetlistError, match=re.escape(f"{path}:") + r"\d+: device XN1 is named twice"):
        netlist.read(path)
