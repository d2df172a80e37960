"""Tests of block/merge_gds.py on a small DEF, written in the test, of one leaf, one wire and one pin."""

from __future__ import annotations

import os
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).parent))
import merge_gds  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LEAF = "ignel_ncl__inv_1"
# one INV flipped (FS) in the second row, a met2 wire and a met3 pin on net a
DEF = """VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN tiny ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9200 12240 ) ;
COMPONENTS 1 ;
    - u1 ignel_ncl__inv_1 + PLACED ( 2300 4080 ) FS ;
END COMPONENTS
PINS 1 ;
    - a + NET a + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met3 ( -150 -150 ) ( 150 150 )
        + PLACED ( 8900 6120 ) N ;
END PINS
NETS 1 ;
    - a ( PIN a ) ( u1 A )
      + ROUTED met2 ( 2990 6120 ) ( 8900 6120 ) ;
END NETS
END DESIGN
"""


def lefs() -> list[str]:
    """Technology LEF of the platform, then the project's site and INV LEFs."""
    return [os.path.join(os.environ["FLOW_HOME"], "platforms/sky130hd/lef/sky130_fd_sc_hd.tlef"),
            str(ROOT / "lef/ignel_ncl_site.lef"), str(ROOT / f"lef/{LEAF}.lef")]


def leaf_gds(folder: Path) -> Path:
    """A stand-in leaf GDS: one li1 box and one met1 box in a top cell named after the leaf."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(LEAF)
    cell.shapes(layout.layer(67, 20)).insert(db.Box(100, 200, 300, 3800))
    cell.shapes(layout.layer(68, 20)).insert(db.Box(0, -240, 1380, 240))
    path = folder / f"{LEAF}.gds"
    layout.write(str(path))
    return path


def merged(tmp_path: Path, text: str = DEF) -> db.Layout:
    """Merge the DEF text with the stand-in leaf and read the result back."""
    (tmp_path / "tiny.def").write_text(text)
    leaf_gds(tmp_path)
    out = tmp_path / "tiny.gds"
    merge_gds.merge(str(tmp_path / "tiny.def"), lefs(), str(tmp_path), str(out))
    layout = db.Layout()
    layout.read(str(out))
    return layout


def region(layout: db.Layout, cell: db.Cell, layer: tuple[int, int]) -> db.Region:
    """Flat shapes of one GDS layer under a cell."""
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))


def same(one: db.Region, other: db.Region) -> bool:
    """Two regions cover the same area."""
    return (one ^ other).is_empty()


def test_top_cell_and_leaf(tmp_path: Path) -> None:
    layout = merged(tmp_path)
    assert [cell.name for cell in layout.top_cells()] == ["tiny"]
    top = layout.top_cells()[0]
    instances = list(top.each_inst())
    assert [one.cell.name for one in instances] == [LEAF]
    # FS at (2.30, 4.08): mirrored about the x axis, its origin moved up by the leaf's 3.40 um height (its LEF)
    assert instances[0].trans == db.Trans(db.Trans.M0, 2300, 7480)


def test_leaf_is_its_own_gds(tmp_path: Path) -> None:
    layout = merged(tmp_path)
    leaf = layout.cell(LEAF)
    assert same(region(layout, leaf, (67, 20)), db.Region(db.Box(100, 200, 300, 3800)))
    assert same(region(layout, leaf, (68, 20)), db.Region(db.Box(0, -240, 1380, 240)))


def test_wire_pin_and_label(tmp_path: Path) -> None:
    layout = merged(tmp_path)
    top = layout.top_cells()[0]
    assert not top.shapes(layout.layer(69, 20)).is_empty()
    pin = db.Box(8750, 5970, 9050, 6270)
    assert same(region(layout, top, (70, 16)), db.Region(pin))
    assert (db.Region(pin) - region(layout, top, (70, 20))).is_empty()  # the pin is drawn metal too
    labels = [shape.text_string for shape in top.shapes(layout.layer(70, 5)).each() if shape.is_text()]
    assert labels == ["a"]


def test_missing_def_fails(tmp_path: Path) -> None:
    with pytest.raises(SystemExit, match="no DEF"):
        merge_gds.main(["--def", str(tmp_path / "none.def"), "--gds-folder", str(tmp_path),
                        "--out", str(tmp_path / "x.gds"), "--lef", *lefs()])


def test_garbled_def_fails(tmp_path: Path) -> None:
    with pytest.raises(SystemExit, match="merge_gds"):
        merged(tmp_path, "VERSION 5.8 ;\nDESIGN tiny ;\nCOMPONENTS 1 ;\n    - u1 (((\n")


def test_missing_leaf_gds_fails(tmp_path: Path) -> None:
    (tmp_path / "tiny.def").write_text(DEF)
    with pytest.raises(SystemExit, match="no GDS of ignel_ncl__inv_1"):
        merge_gds.merge(str(tmp_path / "tiny.def"), lefs(), str(tmp_path / "empty"), str(tmp_path / "x.gds"))


def test_missing_lef_fails(tmp_path: Path) -> None:
    (tmp_path / "tiny.def").write_text(DEF)
    with pytest.raises(SystemExit, match="no LEF"):
        merge_gds.main(["--def", str(tmp_path / "tiny.def"), "--lef", str(tmp_path / "none.lef")])


def test_purposes() -> None:
    assert merge_gds.purpose("met2") == ("met2", 20)
    assert merge_gds.purpose("met3.PIN") == ("met3", 16)
    assert merge_gds.purpose("met3.LABEL") == ("met3", 5)
    assert merge_gds.purpose("via2") == ("via2", 44)


@pytest.mark.parametrize("name", ["met9", "nokit1", "met1.FILL"])
def test_unknown_layer_fails(name: str) -> None:
    with pytest.raises(SystemExit):
        merge_gds.purpose(name)


# two pins of one net (as the slice's ki and ki_top) and a met2 strap of VGND as a special net
TWO_PINS = DEF.replace("""PINS 1 ;
    - a + NET a + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met3 ( -150 -150 ) ( 150 150 )
        + PLACED ( 8900 6120 ) N ;
END PINS""", """PINS 2 ;
    - a + NET a + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met3 ( -150 -150 ) ( 150 150 )
        + PLACED ( 8900 6120 ) N ;
    - a_top + NET a + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met3 ( -150 -150 ) ( 150 150 )
        + PLACED ( 8900 11000 ) N ;
END PINS
SPECIALNETS 1 ;
    - VGND ( * VGND ) + USE GROUND
      + ROUTED met2 1200 ( 600 0 ) ( 600 12240 ) ;
END SPECIALNETS""").replace("( PIN a ) ( u1 A )", "( PIN a ) ( PIN a_top ) ( u1 A )")


def test_each_pin_labelled_by_its_net(tmp_path: Path) -> None:
    layout = merged(tmp_path, TWO_PINS)
    top = layout.top_cells()[0]
    labels = sorted((s.text_string, s.text.y) for s in top.shapes(layout.layer(70, 5)).each() if s.is_text())
    assert labels == [("a", 6120), ("a", 11000)]


def test_supply_pins_on_the_special_wires(tmp_path: Path) -> None:
    (tmp_path / "tiny.def").write_text(TWO_PINS)
    leaf_gds(tmp_path)
    out = tmp_path / "tiny.gds"
    merge_gds.merge(str(tmp_path / "tiny.def"), lefs(), str(tmp_path), str(out), "met2")
    layout = db.Layout()
    layout.read(str(out))
    top = layout.top_cells()[0]
    strap = db.Box(0, 0, 1200, 12240)  # flush ends, the path's width across
    assert same(region(layout, top, (69, 16)), db.Region(strap))
    assert (db.Region(strap) - region(layout, top, (69, 20))).is_empty()
    labels = [(s.text_string, s.text.x, s.text.y) for s in top.shapes(layout.layer(69, 5)).each() if s.is_text()]
    assert labels == [("VGND", 600, 6120)]


def test_special_wires_read() -> None:
    assert merge_gds.special_wires(TWO_PINS, "met2") == [("VGND", db.Box(0, 0, 1200, 12240))]
    assert merge_gds.special_wires(TWO_PINS, "met3") == []


def test_supply_pins_on_a_layer_with_no_special_wire_fail(tmp_path: Path) -> None:
    (tmp_path / "tiny.def").write_text(TWO_PINS)
    leaf_gds(tmp_path)
    with pytest.raises(SystemExit, match="no special-net wire on met3"):
        merge_gds.merge(str(tmp_path / "tiny.def"), lefs(), str(tmp_path), str(tmp_path / "x.gds"), "met3")
    with pytest.raises(SystemExit, match="--supply-pins met9 is no sky130A routing layer"):
        merge_gds.merge(str(tmp_path / "tiny.def"), lefs(), str(tmp_path), str(tmp_path / "x.gds"), "met9")


def test_pin_nets_read() -> None:
    assert merge_gds.pin_nets(TWO_PINS) == {"a": "a", "a_top": "a"}
    with pytest.raises(SystemExit, match="no PINS section"):
        merge_gds.pin_nets("VERSION 5.8 ;\nEND DESIGN\n")
