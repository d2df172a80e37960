"""Plug check: drawn fixtures (gdstk) and written CDL, each case against ignel.plugs.main."""
from __future__ import annotations

import os
import random
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from ignel import netlist, plugs

CELL = "ignel_ncl__fix_1"
HEIGHT_UM = 4.08
RAIL_UM = 0.48       # rail width
LICON_UM = 0.17      # licon.1
TAP_UM = 0.41        # licon1 + 2 x licon.7
IMPLANT_UM = 0.125   # nsd.5a / psd.5a
PLUG_PITCH_UM = 0.92
ROOT = Path(__file__).resolve().parent.parent


def _box(cell: gdstk.Cell, x: float, y: float, size: float, layer: tuple[int, int]) -> None:
    """A square of one layer centred on (x, y)."""
    half = size / 2
    cell.add(gdstk.rectangle((x - half, y - half), (x + half, y + half), layer=layer[0], datatype=layer[1]))


def _plug(cell: gdstk.Cell, x: float, y: float, kind: str) -> None:
    """A licon1 in its own tap square, with nsdm ('n') or psdm ('p') around the tap."""
    _box(cell, x, y, LICON_UM, plugs.LICON1)
    _box(cell, x, y, TAP_UM, plugs.TAP)
    _box(cell, x, y, TAP_UM + 2 * IMPLANT_UM, plugs.NSDM if kind == "n" else plugs.PSDM)


def leaf(tmp: Path, vpwr: str = "nn", vgnd: str = "pp", labels: tuple[str, ...] = ("VPWR", "VGND"),
         rails: tuple[str, ...] = ("VPWR", "VGND"), name: str = CELL, loose: str = "") -> Path:
    """Draw a small leaf: rails with labels, nwell over the top half, one tap square per plug.

    `loose` draws tap licons between the rails, under no rail's met1."""
    lib = gdstk.Library()
    cell = lib.new_cell(name)
    width = PLUG_PITCH_UM * (max(len(vpwr), len(vgnd)) + 1)
    y = {"VPWR": HEIGHT_UM, "VGND": 0.0}
    for rail in rails:
        cell.add(gdstk.rectangle((0, y[rail] - RAIL_UM / 2), (width, y[rail] + RAIL_UM / 2),
                                 layer=plugs.MET1[0], datatype=plugs.MET1[1]))
    for rail in labels:
        cell.add(gdstk.Label(rail, (0.23, y[rail]), layer=plugs.MET1_LABEL[0], texttype=plugs.MET1_LABEL[1]))
    cell.add(gdstk.rectangle((0, HEIGHT_UM / 2), (width, HEIGHT_UM + 0.4),
                             layer=plugs.NWELL[0], datatype=plugs.NWELL[1]))
    for rail, kinds in (("VPWR", vpwr), ("VGND", vgnd)):
        for i, kind in enumerate(kinds):
            _plug(cell, PLUG_PITCH_UM * (i + 0.5), y[rail], kind)
    for i, kind in enumerate(loose):
        _plug(cell, PLUG_PITCH_UM * (i + 0.5), 1.0 if kind == "p" else HEIGHT_UM - 1.0, kind)
    path = tmp / f"{name}.gds"
    lib.write_gds(str(path))
    return path


def cdl(tmp: Path, vpwr: int, vgnd: int) -> Path:
    """A schematic with `vpwr` pfets and `vgnd` nfets tied to their rail, plus one untied device each."""
    lines = [f".subckt {CELL} A Y VPWR VGND"]
    lines += [f"XP{i} Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.63 l=0.15" for i in range(vpwr)]
    lines += [f"XN{i} Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" for i in range(vgnd)]
    lines += ["XPS Y A p1 VPWR sky130_fd_pr__pfet_01v8 w=0.63 l=0.15",
              "XNS Y A n1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15", ".ends"]
    path = tmp / f"{CELL}.cdl"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(capsys: pytest.CaptureFixture, gds: Path, schematic: Path) -> tuple[int, list[str], str]:
    """Run the check; return exit code, stdout lines, stderr."""
    code = plugs.main([CELL, "--gds", str(gds), "--cdl", str(schematic)])
    out = capsys.readouterr()
    return code, out.out.splitlines(), out.err


def test_plugs_equal_sources_pass(tmp_path, capsys):
    code, lines, _ = run(capsys, leaf(tmp_path, "nn", "ppp"), cdl(tmp_path, 2, 3))
    assert code == 0
    assert lines == [f"{CELL} VPWR plugs=2 sources=2 ok", f"{CELL} VGND plugs=3 sources=3 ok"]


def test_one_plug_short_fails(tmp_path, capsys):
    code, lines, _ = run(capsys, leaf(tmp_path, "nn", "pp"), cdl(tmp_path, 3, 2))
    assert code == 1
    assert lines == [f"{CELL} VPWR plugs=2 sources=3 SHORT", f"{CELL} VGND plugs=2 sources=2 ok"]


def test_vpwr_more_sources_than_vgnd_names_vpwr(tmp_path, capsys):
    code, lines, _ = run(capsys, leaf(tmp_path, "nn", "pp"), cdl(tmp_path, 4, 2))
    assert code == 1
    assert lines == [f"{CELL} VPWR plugs=2 sources=4 SHORT", f"{CELL} VGND plugs=2 sources=2 ok"]


def test_vgnd_more_sources_than_vpwr_names_vgnd(tmp_path, capsys):
    code, lines, _ = run(capsys, leaf(tmp_path, "nn", "pp"), cdl(tmp_path, 2, 4))
    assert code == 1
    assert lines == [f"{CELL} VPWR plugs=2 sources=2 ok", f"{CELL} VGND plugs=2 sources=4 SHORT"]


def test_more_plugs_than_sources_pass(tmp_path, capsys):
    code, lines, _ = run(capsys, leaf(tmp_path, "nnn", "ppp"), cdl(tmp_path, 2, 2))
    assert code == 0
    assert lines == [f"{CELL} VPWR plugs=3 sources=2 ok", f"{CELL} VGND plugs=3 sources=2 ok"]


def test_wrong_tap_under_vpwr_does_not_count(tmp_path, capsys):
    code, lines, err = run(capsys, leaf(tmp_path, "np", "pp"), cdl(tmp_path, 2, 2))
    assert code == 1
    assert lines[0] == f"{CELL} VPWR plugs=1 sources=2 SHORT"
    assert "VPWR not a plug" in err and "in tap with psdm, inside nwell, not in n+ tap" in err


def test_wrong_tap_under_vgnd_does_not_count(tmp_path, capsys):
    code, lines, err = run(capsys, leaf(tmp_path, "nn", "pn"), cdl(tmp_path, 2, 2))
    assert code == 1
    assert lines[1] == f"{CELL} VGND plugs=1 sources=2 SHORT"
    assert "VGND not a plug" in err and "in tap with nsdm, outside nwell, not in p+ tap" in err


def test_wrong_tap_beside_enough_plugs_is_reported(tmp_path, capsys):
    code, lines, err = run(capsys, leaf(tmp_path, "nnp", "pp"), cdl(tmp_path, 2, 2))
    assert code == 1
    assert lines[0] == f"{CELL} VPWR plugs=2 sources=2 ok"
    assert "VPWR not a plug" in err


def test_tap_licon_off_the_rail_does_not_count(tmp_path, capsys):
    code, lines, _ = run(capsys, leaf(tmp_path, "n", "p", loose="pn"), cdl(tmp_path, 2, 2))
    assert code == 1
    assert lines == [f"{CELL} VPWR plugs=1 sources=2 SHORT", f"{CELL} VGND plugs=1 sources=2 SHORT"]


def test_rail_without_plug_fails(tmp_path, capsys):
    code, lines, err = run(capsys, leaf(tmp_path, "", "pp"), cdl(tmp_path, 1, 2))
    assert code == 2
    assert lines[0] == f"{CELL} VPWR plugs=0 sources=1 SHORT"
    assert "rail VPWR has no plug" in err and str(tmp_path) in err


def test_missing_gds_fails(tmp_path, capsys):
    code, lines, err = run(capsys, tmp_path / "none.gds", cdl(tmp_path, 1, 1))
    assert code == 2 and not lines
    assert "none.gds: no such GDS file" in err


def test_garbled_gds_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(7).randbytes(2048))
    code, lines, err = run(capsys, garbled, cdl(tmp_path, 1, 1))
    assert code == 2 and not lines
    assert "garbled.gds: not a GDS file" in err


def test_garbled_gds_after_header_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(plugs.GDS_HEADER + random.Random(7).randbytes(2048))
    code, lines, err = run(capsys, garbled, cdl(tmp_path, 1, 1))
    assert code == 2 and not lines
    assert "garbled.gds: cannot read GDS" in err


def test_truncated_gds_fails(tmp_path, capsys):
    whole = leaf(tmp_path, "n", "p").read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[: len(whole) // 2])
    code, lines, err = run(capsys, cut, cdl(tmp_path, 1, 1))
    assert code == 2 and not lines
    assert "cut.gds: cannot read GDS" in err


def test_gds_without_top_cell_fails(tmp_path, capsys):
    code, lines, err = run(capsys, leaf(tmp_path, "n", "p", name="other"), cdl(tmp_path, 1, 1))
    assert code == 2 and not lines
    assert f"no cell {CELL}" in err


@pytest.mark.parametrize("rail", ["VPWR", "VGND"])
def test_gds_without_rail_label_fails(tmp_path, capsys, rail):
    others = tuple(r for r in plugs.RAILS if r != rail)
    code, lines, err = run(capsys, leaf(tmp_path, "n", "p", labels=others), cdl(tmp_path, 1, 1))
    assert code == 2 and not lines
    assert f"no met1 label {rail}" in err and str(tmp_path) in err


@pytest.mark.parametrize("rail", ["VPWR", "VGND"])
def test_label_without_rail_met1_fails(tmp_path, capsys, rail):
    others = tuple(r for r in plugs.RAILS if r != rail)
    code, lines, err = run(capsys, leaf(tmp_path, "n", "p", rails=others), cdl(tmp_path, 1, 1))
    assert code == 2 and not lines
    assert f"label {rail}" in err and "sits on no met1 shape" in err


def test_missing_cdl_fails(tmp_path, capsys):
    code, lines, err = run(capsys, leaf(tmp_path, "n", "p"), tmp_path / "none.cdl")
    assert code == 2 and not lines
    assert "none.cdl" in err


def test_garbled_cdl_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.cdl"
    garbled.write_text(f".subckt {CELL} A Y VPWR VGND\nXP1 Y A VPWR\n.ends\n")
    code, lines, err = run(capsys, leaf(tmp_path, "n", "p"), garbled)
    assert code == 2 and not lines
    assert "garbled.cdl:2" in err


def test_sources_count_each_device_once():
    cell = netlist.Cell("c", ["A", "Y", "VPWR", "VGND"], [
        netlist.Device("P1", "p", "VPWR", "A", "VPWR", 0.63, 0.15),  # both ends on the rail: once
        netlist.Device("P2", "p", "Y", "A", "p1", 0.63, 0.15),       # not tied
        netlist.Device("P3", "p", "VGND", "A", "Y", 0.63, 0.15),     # pfet on VGND: neither rail
        netlist.Device("N1", "n", "Y", "A", "VGND", 0.42, 0.15),
        netlist.Device("N2", "n", "VPWR", "A", "Y", 0.42, 0.15),     # nfet on VPWR: neither rail
    ])
    assert plugs.sources(cell) == {"VPWR": 1, "VGND": 1}


@pytest.mark.parametrize("cell, vpwr, vgnd", [
    ("ignel_ncl__inv_1", 1, 1),
    ("ignel_ncl__th12_1", 2, 3),
    ("ignel_ncl__th34w2_1", 3, 6),
])
def test_sources_of_leaves(cell, vpwr, vgnd):
    assert plugs.sources(netlist.read(netlist.cell_path(cell, ROOT))) == {"VPWR": vpwr, "VGND": vgnd}


def test_command_line(tmp_path):
    gds, schematic = leaf(tmp_path, "n", "p"), cdl(tmp_path, 1, 2)
    done = subprocess.run([sys.executable, "-m", "ignel", "plugs", CELL, "--gds", str(gds), "--cdl", str(schematic)],
                          cwd=ROOT, capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(ROOT)})
    assert done.returncode == 1
    assert done.stdout.splitlines() == [f"{CELL} VPWR plugs=1 sources=1 ok", f"{CELL} VGND plugs=1 sources=2 SHORT"]


def test_rails_on_one_met1_shape_fail(tmp_path, capsys):
    gds = leaf(tmp_path, "n", "p")
    lib = gdstk.read_gds(str(gds))
    lib.cells[0].add(gdstk.rectangle((0, 0), (0.14, HEIGHT_UM), layer=plugs.MET1[0], datatype=plugs.MET1[1]))
    lib.write_gds(str(gds))
    code, lines, err = run(capsys, gds, cdl(tmp_path, 1, 1))
    assert code == 2 and not lines
    assert "labels VPWR and VGND sit on one met1 shape" in err


def test_licon_partly_outside_tap_does_not_count(tmp_path, capsys):
    gds = leaf(tmp_path, "n", "p")
    lib = gdstk.read_gds(str(gds))
    _box(lib.cells[0], PLUG_PITCH_UM * 0.5 + TAP_UM / 2, 0.0, LICON_UM, plugs.LICON1)  # on the VGND tap's edge
    lib.write_gds(str(gds))
    code, lines, err = run(capsys, gds, cdl(tmp_path, 1, 2))
    assert code == 1
    assert lines[1] == f"{CELL} VGND plugs=1 sources=2 SHORT"
    assert "partly outside tap" in err


@pytest.mark.parametrize("columns", [1, 2, 4])
def test_drawn_fill_plug_count_by_hand(tmp_path, columns):
    """Hand count: plugs stand on the inner column boundaries, so a leaf of N columns has N - 1 a rail."""
    from ignel import draw
    name = f"ignel_ncl__fill_{columns}"
    drawn = draw.draw_fill(name, columns)
    gds = draw.write_gds(drawn.canvas, name, tmp_path / f"{name}.gds")
    found = plugs.plugs(gds, name)
    assert {rail: count for rail, (count, _) in found.items()} == {"VPWR": columns - 1, "VGND": columns - 1}
    assert drawn.plugs == columns - 1
