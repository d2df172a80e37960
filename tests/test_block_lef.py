"""Block LEF view (ignel.views.block_lef): pins from labelled pin shapes, OBS over the rest, size; refusals."""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from ignel.views import block_lef

ROOT = Path(__file__).resolve().parent.parent
PORTS = [("a", "INPUT"), ("y", "OUTPUT")]


def block_gds(path: Path, name: str = "blk", labels: dict[str, list[tuple[int, int, int]]] | None = None) -> Path:
    """A made-up block 10 x 6.8 um: met2 pins of a on the bottom and top edges joined by a met2 wire, y on the right
    edge, VPWR and VGND straps; an li1 piece and a met1 rail reaching 0.24 um below the edge (no pins).
    labels: name -> (GDS layer, x, y) of each label (default: one on each pin shape)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    met2, pin2, label2 = layout.layer(69, 20), layout.layer(69, 16), layout.layer(69, 5)
    shapes = {"a": [db.Box(930, 0, 1070, 140), db.Box(930, 6660, 1070, 6800)], "y": [db.Box(9860, 3330, 10000, 3470)],
              "VPWR": [db.Box(4400, 0, 5600, 6800)], "VGND": [db.Box(7400, 0, 8600, 6800)]}
    for boxes in shapes.values():
        for box in boxes:
            top.shapes(met2).insert(box)
            top.shapes(pin2).insert(box)
    top.shapes(met2).insert(db.Box(930, 140, 1070, 6660))  # a's wire between its pins
    top.shapes(layout.layer(67, 20)).insert(db.Box(2000, 1000, 2170, 3000))
    top.shapes(layout.layer(68, 20)).insert(db.Box(0, -240, 10000, 240))
    if labels is None:
        labels = {net: [(69, b.center().x, b.center().y) for b in boxes] for net, boxes in shapes.items()}
    for net, spots in labels.items():
        for number, x, y in spots:
            top.shapes(layout.layer(number, 5)).insert(db.Text(net, db.Trans(x, y)))
    layout.write(str(path))
    return path


def lef(path: Path, name: str = "blk") -> str:
    """The LEF text of a made-up block GDS."""
    layout, top = block_lef.read_top(path, name)
    taken = block_lef.pins(layout, top, path)
    return block_lef.macro(name, 10.0, 6.8, PORTS, taken, block_lef.obstructions(layout, top, taken), str(path))


def pin(text: str, name: str) -> str:
    """One PIN's text."""
    found = re.search(rf"(?ms)^  PIN {re.escape(name)}\n(.*?)^  END {re.escape(name)}\n", text)
    assert found, name
    return found[1]


def test_size_and_class(tmp_path: Path) -> None:
    text = lef(block_gds(tmp_path / "blk.gds"))
    assert "  CLASS BLOCK ;" in text and "  SIZE 10.000 BY 6.800 ;" in text and "  ORIGIN 0.000 0.000 ;" in text
    assert text.startswith("# blk: written by python -m ignel views blocklef")
    assert text.rstrip().endswith("END LIBRARY")


def test_a_net_through_has_a_port_on_each_edge(tmp_path: Path) -> None:
    text = pin(lef(block_gds(tmp_path / "blk.gds")), "a")
    assert "DIRECTION INPUT ;" in text and "USE SIGNAL ;" in text
    assert text.count("    PORT\n") == 2
    assert re.findall(r"RECT (.*) ;", text) == ["0.930 0.000 1.070 0.140", "0.930 6.660 1.070 6.800"]


def test_supplies_on_their_straps(tmp_path: Path) -> None:
    text = lef(block_gds(tmp_path / "blk.gds"))
    assert "USE POWER ;" in pin(text, "VPWR") and "RECT 4.400 0.000 5.600 6.800 ;" in pin(text, "VPWR")
    assert "USE GROUND ;" in pin(text, "VGND") and "RECT 7.400 0.000 8.600 6.800 ;" in pin(text, "VGND")
    assert [m for m in re.findall(r"^  PIN (\S+)", text, flags=re.M)] == ["a", "y", "VPWR", "VGND"]


def test_obs_covers_all_other_metal(tmp_path: Path) -> None:
    """li1 and the met1 rail (past the edge, as drawn) in OBS; met2 only a's wire between its two pins."""
    text = lef(block_gds(tmp_path / "blk.gds"))
    obs = re.search(r"(?ms)^  OBS\n(.*?)^  END\n", text)[1]
    assert obs == ("    LAYER li1 ;\n      RECT 2.000 1.000 2.170 3.000 ;\n"
                   "    LAYER met1 ;\n      RECT 0.000 -0.240 10.000 0.240 ;\n"
                   "    LAYER met2 ;\n      RECT 0.930 0.140 1.070 6.660 ;\n")


def test_a_missing_gds_fails(tmp_path: Path) -> None:
    with pytest.raises(block_lef.LefError, match="no GDS"):
        block_lef.read_top(tmp_path / "none.gds", "blk")


def test_a_garbled_gds_fails(tmp_path: Path) -> None:
    path = tmp_path / "blk.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 10)
    with pytest.raises(block_lef.LefError, match="cannot read"):
        block_lef.read_top(path, "blk")


def test_another_top_cell_fails(tmp_path: Path) -> None:
    with pytest.raises(block_lef.LefError, match="no top cell blk"):
        block_lef.read_top(block_gds(tmp_path / "x.gds", name="other"), "blk")


def test_a_port_without_a_label_fails(tmp_path: Path) -> None:
    path = block_gds(tmp_path / "blk.gds", labels={"a": [(69, 1000, 70)], "VPWR": [(69, 5000, 3400)],
                                                   "VGND": [(69, 8000, 3400)]})
    with pytest.raises(block_lef.LefError, match="no labelled pin shape for port y"):
        lef(path)


def test_a_label_on_no_pin_shape_fails(tmp_path: Path) -> None:
    path = block_gds(tmp_path / "blk.gds", labels={"a": [(69, 3000, 3000)]})
    with pytest.raises(block_lef.LefError, match=r"label a at \(3, 3\) um lies on 0 met2 pin shapes"):
        lef(path)


def test_a_stray_label_fails(tmp_path: Path) -> None:
    labels = {"a": [(69, 1000, 70)], "y": [(69, 9930, 3400)], "VPWR": [(69, 5000, 3400)],
              "VGND": [(69, 8000, 3400)], "z": [(69, 1000, 6730)]}
    with pytest.raises(block_lef.LefError, match="label z names no port of blk"):
        lef(block_gds(tmp_path / "blk.gds", labels=labels))


def test_the_command_fails_in_one_line_on_a_missing_gds(tmp_path: Path) -> None:
    run = subprocess.run([sys.executable, "-m", "ignel", "views", "blocklef", "--gds", str(tmp_path / "none.gds"),
                          "--out", str(tmp_path / "x.lef")], cwd=ROOT, capture_output=True, text=True, check=False)
    assert run.returncode == 1 and run.stderr.startswith("ignel views: ") and "no GDS" in run.stderr
    assert not (tmp_path / "x.lef").exists()
