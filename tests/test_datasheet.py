"""Tests of the datasheet view: its figures against the drawing and a hand count, and its layout drawing."""
from __future__ import annotations

import re
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

import gdstk
import pytest

from ignel import draw
from ignel.draw import LAYERS
from ignel.views import datasheet


def test_fill_page_figures_match_the_drawing(tmp_path: Path) -> None:
    drawn = draw.draw_fill("ignel_ncl__fill_2", 2)
    gds = draw.write_gds(drawn.canvas, "ignel_ncl__fill_2", tmp_path / "fill.gds")
    text = datasheet.page(drawn, gds, "test")
    assert "| size_um | 0.92 x 3.40 |" in text
    assert "| area_um2 | 3.1280 |" in text  # 0.92 x 3.40 = 3.128
    assert "| plugs_vpwr | 1 (sources 0) |" in text and "| plugs_vgnd | 1 (sources 0) |" in text
    assert text.splitlines()[0].startswith("<!-- ignel_ncl__fill_2: written by test")


def test_one_column_fill_has_no_li1_rail_and_no_plug_row_without_gds() -> None:
    drawn = draw.draw_fill("ignel_ncl__fill_1", 1)
    text = datasheet.page(drawn, None, "test")
    assert "| VPWR | supply | met1 rail |" in text
    assert "plugs_" not in text


def test_function_words() -> None:
    assert datasheet.function("ignel_ncl__inv_4") == "Y = !A (4 finger(s) of each kind)"
    assert "RST high forces Y to 0" in datasheet.function("ignel_ncl__th22n_1")
    assert "A = 2" in datasheet.function("ignel_ncl__th34w2_1")
    assert "hysteresis" not in datasheet.function("ignel_ncl__th12_1")


ROOT = Path(__file__).resolve().parent.parent
LIBS = {c: ROOT / "lib" / f"ignel_ncl__{c}.lib" for c in ("tt", "ss", "ff")}


def test_timing_rows_from_the_liberty() -> None:
    lines = datasheet.timing("ignel_ncl__th22_1", LIBS)
    lines = lines[:next(i for i, line in enumerate(lines) if line.startswith("Internal energy"))]
    rows = {line.split(" | ")[0][2:]: line for line in lines if line.startswith("| A |") or line.startswith("| B |")}
    assert set(rows) == {"A", "B"}
    for line in rows.values():
        cells = [float(x) for x in line.strip("| ").split(" | ")[1:]]
        cap_tt, rise_tt, fall_tt, cap_ss, rise_ss, fall_ss, cap_ff, rise_ff, fall_ff = cells
        assert rise_ss > rise_tt and fall_ss > fall_tt  # ss (1.6 V, 100 C) is the slow corner
        assert rise_ff < rise_tt and fall_ff < fall_tt  # ff (1.95 V, -40 C) is the fast corner
        assert 1 < cap_tt < 10  # a few fF: two or three gates of 0.42 to 0.63 um


def test_energy_rows_from_the_liberty() -> None:
    lines = datasheet.timing("ignel_ncl__th22_1", LIBS)
    lines = lines[next(i for i, line in enumerate(lines) if line.startswith("Internal energy")):]
    rows = [line for line in lines if line.startswith("| A |") or line.startswith("| B |")]
    assert len(rows) == 2
    for line in rows:
        rise_tt, fall_tt, rise_ss, fall_ss, rise_ff, fall_ff = (float(x) for x in line.strip("| ").split(" | ")[1:])
        assert rise_ss + fall_ss < rise_tt + fall_tt < rise_ff + fall_ff  # energy grows with vdd: 1.6, 1.8, 1.95 V
        assert 1 < rise_tt + fall_tt < 100  # tens of fJ for a gate of some 16 devices


ENERGY_LIB = """library (x) {{
  cell (ignel_ncl__inv_1) {{
    pin (Y) {{
      internal_power () {{
        related_pin : "A";
        rise_power (t) {{
          values ( "1, 2", "3, {first}" );
        }}
        fall_power (t) {{
          values ( "1, 2", "3, 0.5" );
        }}
      }}
      internal_power () {{
        related_pin : "A";
        rise_power (t) {{
          values ( "1, 2", "3, {second}" );
        }}
        fall_power (t) {{
          values ( "1, 2", "3, 0.25" );
        }}
      }}
    }}
  }}
}}
"""


@pytest.mark.parametrize("first,second", (("0.004", "0.006"), ("0.006", "0.004")))
def test_energies_take_the_largest_side_state(tmp_path: Path, first: str, second: str,
                                              monkeypatch: pytest.MonkeyPatch) -> None:
    from ignel import char
    monkeypatch.setattr(char, "SPECIFY_AT", (1, 1))
    lib = tmp_path / "x.lib"
    lib.write_text(ENERGY_LIB.format(first=first, second=second))
    assert char.energies("ignel_ncl__inv_1", lib) == {"A": {"rise": pytest.approx(6.0), "fall": pytest.approx(500.0)}}


def test_energies_at_another_point(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    from ignel import char
    monkeypatch.setattr(char, "SPECIFY_AT", (1, 1))
    lib = tmp_path / "x.lib"
    lib.write_text(ENERGY_LIB.format(first="0.004", second="0.006"))
    assert char.energies("ignel_ncl__inv_1", lib, at=(0, 0)) == {"A": {"rise": pytest.approx(1000.0), "fall": pytest.approx(1000.0)}}


@pytest.mark.parametrize("broken", ("values ( \"1, 2\", \"3, x\" )", "values ( \"1, 2\" )"))
def test_energies_of_a_garbled_table_fail(tmp_path: Path, broken: str, monkeypatch: pytest.MonkeyPatch) -> None:
    from ignel import char
    monkeypatch.setattr(char, "SPECIFY_AT", (1, 1))
    lib = tmp_path / "x.lib"
    lib.write_text(ENERGY_LIB.format(first="1", second="2").replace('values ( "1, 2", "3, 0.25" )', broken))
    with pytest.raises(char.CharError, match="fall_power table that cannot be read"):
        char.energies("ignel_ncl__inv_1", lib)


def test_energies_without_a_fall_table_fail(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    from ignel import char
    monkeypatch.setattr(char, "SPECIFY_AT", (1, 1))
    lib = tmp_path / "x.lib"
    lib.write_text(ENERGY_LIB.format(first="1", second="2").replace("fall_power", "fall_other"))
    with pytest.raises(char.CharError, match="lacks a rise or fall energy"):
        char.energies("ignel_ncl__inv_1", lib)


def test_lef_size_of_a_missing_or_garbled_lef_fails(tmp_path: Path) -> None:
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.lef_size(tmp_path / "none.lef")
    bad = tmp_path / "bad.lef"
    bad.write_text("MACRO x\n  SIZE 1.38 BY ;\nEND x\n")
    with pytest.raises(datasheet.DatasheetError, match="no SIZE line"):
        datasheet.lef_size(bad)
    good = tmp_path / "good.lef"
    good.write_text("MACRO x\n  SIZE 1.380 BY 3.400 ;\nEND x\n")
    assert datasheet.lef_size(good) == (1.38, 3.4)


def test_committed_leaf_table_is_the_generated_one(tmp_path: Path) -> None:
    from ignel.views import write
    made = write.table(ROOT, tmp_path)
    assert made.read_text() == (ROOT / "reports" / "leaves.md").read_text()


def test_timing_fails_without_a_liberty(tmp_path: Path) -> None:
    from ignel import char
    with pytest.raises(char.CharError, match="missing"):
        datasheet.timing("ignel_ncl__th22_1", {"tt": tmp_path / "none.lib"})


# ---------------------------------------------------------------- layout drawing (SVG)

SVG = "{http://www.w3.org/2000/svg}"
LEAVES = sorted(p.stem for p in (ROOT / "cells").glob("ignel_ncl__*.spice"))


def fill_gds(tmp_path: Path, name: str = "ignel_ncl__fill_2") -> tuple[draw.Drawn, Path]:
    drawn = draw.draw_fill(name, 2)
    return drawn, draw.write_gds(drawn.canvas, name, tmp_path / f"{name}.gds")


def test_svg_of_a_fill_leaf(tmp_path: Path) -> None:
    drawn, gds = fill_gds(tmp_path)
    text = datasheet.svg(gds, "ignel_ncl__fill_2", "test svg")
    assert text.splitlines()[0] == ("<!-- ignel_ncl__fill_2 layout: written by test svg ignel_ncl__fill_2 "
                                    "from build/gds/ignel_ncl__fill_2.gds; do not edit -->")
    root = ET.fromstring(text)
    paths = {p.get("id"): p.get("d") for p in root.iter(f"{SVG}path")}
    assert set(paths) == set(drawn.canvas.rects) - {"li1.pin", "met1.pin"}
    words = [t.text for t in root.iter(f"{SVG}text")]
    assert sorted(w for w in words if w not in paths) == ["VGND", "VPWR"]  # pin names; the rest is the legend
    assert all(layer in words for layer in paths)
    x, y, w, h = (int(v) for v in root.get("viewBox").split())
    assert (float(root.get("width")), float(root.get("height"))) == (w / 10, h / 10)  # 100 px a um, nm units
    assert 920 < w and 3400 < h  # the 0.92 x 3.40 um leaf with its margins


def test_svg_coordinates_are_on_the_5_nm_grid(tmp_path: Path) -> None:
    cell = gdstk.Cell("ignel_ncl__fill_1")
    cell.add(gdstk.rectangle((0.0012, 0.0), (0.4624, 4.0826), layer=68, datatype=20))
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(tmp_path / "g.gds")
    d = ET.fromstring(datasheet.svg(tmp_path / "g.gds", "ignel_ncl__fill_1", "test")).find(f"{SVG}path").get("d")
    numbers = [int(n) for n in re.findall(r"-?\d+", d)]
    assert numbers and all(n % 5 == 0 for n in numbers)
    assert 0 in numbers and 460 in numbers  # 1.2 nm and 462.4 nm rounded to the grid


def gds_with(tmp_path: Path, name: str, layer: int, datatype: int) -> Path:
    cell = gdstk.Cell(name)
    cell.add(gdstk.rectangle((0, 0), (1, 1), layer=layer, datatype=datatype))
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(tmp_path / "x.gds")
    return tmp_path / "x.gds"


def test_svg_fails_on_a_shape_of_no_drawn_layer(tmp_path: Path) -> None:
    gds = gds_with(tmp_path, "ignel_ncl__fill_1", 69, 20)  # met2: the draw step writes none
    with pytest.raises(datasheet.DatasheetError, match="GDS layer 69/20"):
        datasheet.svg(gds, "ignel_ncl__fill_1", "test")


def test_svg_fails_on_a_missing_garbled_or_other_gds(tmp_path: Path) -> None:
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.svg(tmp_path / "none.gds", "ignel_ncl__fill_1", "test")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a gds" * 20)
    with pytest.raises(datasheet.DatasheetError, match="cannot read|no cell"):
        datasheet.svg(garbled, "ignel_ncl__fill_1", "test")
    other = gds_with(tmp_path, "other", *LAYERS["met1"])
    with pytest.raises(datasheet.DatasheetError, match="no cell ignel_ncl__fill_1"):
        datasheet.svg(other, "ignel_ncl__fill_1", "test")


def test_page_links_its_drawing_only_with_a_gds(tmp_path: Path) -> None:
    drawn, gds = fill_gds(tmp_path)
    assert "![layout of ignel_ncl__fill_2, drawn from its GDS](ignel_ncl__fill_2.svg)" in datasheet.page(drawn, gds, "t")
    assert ".svg" not in datasheet.page(drawn, None, "t")


def test_views_datasheet_and_svg_fail_without_the_gds(tmp_path: Path) -> None:
    for view in ("datasheet", "svg"):
        run = subprocess.run([sys.executable, "-m", "ignel", "views", view, "ignel_ncl__fill_1", "--root", str(tmp_path),
                              "--out", str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True)
        assert run.returncode == 1 and "ignel_ncl__fill_1.gds: missing" in run.stderr, (view, run.stderr)
        assert not (tmp_path / "out" / "datasheets").exists()


@pytest.mark.parametrize("name", LEAVES)
def test_committed_datasheet_links_its_committed_drawing(name: str) -> None:
    page = (ROOT / "datasheets" / f"{name}.md").read_text()
    assert f"]({name}.svg)" in page
    drawing = ROOT / "datasheets" / f"{name}.svg"
    assert drawing.read_text().startswith(f"<!-- {name} layout: written by python -m ignel views svg {name} ")
    assert drawing.stat().st_size < 40_000  # a small text view
    ET.fromstring(drawing.read_text())


def test_readme_leaf_table_quotes_the_leaf_report() -> None:
    """README's size, area, breaks, columns, delays and energy of each leaf are reports/leaves.md's."""
    def rows(text: str) -> dict[str, list[str]]:
        return {c[0].strip("`"): c for c in ([x.strip() for x in line.strip("|").split("|")]
                                             for line in text.splitlines() if line.startswith("| `ignel_ncl__"))}
    report = rows((ROOT / "reports" / "leaves.md").read_text().split("\n## ")[0])  # the first table
    readme = {k: v for k, v in rows((ROOT / "README.md").read_text()).items() if "fill" not in k}
    assert set(readme) == set(report)
    for name, c in readme.items():
        r = report[name]  # leaf, size, area, columns, breaks, delay tt, ss, ff, energy tt, ss, ff
        assert [c[2], c[3], c[4], c[5], c[6], c[7], c[8]] == [r[1], r[2], r[4], r[3], r[5], r[6], r[8]], name


def report_row(cell: str, load: float, corners: tuple[str, ...] = ("tt", "ss", "ff")) -> dict:
    """A made-up row of table_row, its figures in the Liberty's units."""
    row = {"cell": cell, "width": 1.38, "height": 3.4, "columns": 1, "breaks": 0, "point": (0.03, load),
           "caps": {"A": 0.00213716, "B": 0.0021}}
    for k, c in enumerate(corners):
        row |= {f"delay_{c}": 0.045 + k, f"energy_{c}": 5.24, f"rise_{c}": 0.0452552 + k, f"fall_{c}": 0.0255596,
                f"slew_{c}": 0.041054, f"leak_{c}": 0.10061}
    return row


def test_leaf_report_names_each_load_and_its_liberty_figures() -> None:
    rows = [report_row("ignel_ncl__inv_1", 0.002), report_row("ignel_ncl__th12_1", 0.002), report_row("ignel_ncl__inv_4", 0.008)]
    text = datasheet.table_text(rows, ["tt", "ss", "ff"], "test")
    assert "at 0.03 ns input slew and 2 fF load (8 fF for ignel_ncl__inv_4);" in text
    assert text.count("| `ignel_ncl__inv_4` |") == 2
    assert ("| `ignel_ncl__inv_1` | 4.69 | A 2.14, B 2.10 | 0.045 / 1.045 / 2.045 | 0.026 / 0.026 / 0.026 "
            "| 0.041 / 0.041 / 0.041 | 0.1006 / 0.1006 / 0.1006 |") in text


def test_leaf_report_at_two_slews_fails() -> None:
    rows = [report_row("ignel_ncl__inv_1", 0.002), report_row("ignel_ncl__inv_4", 0.008) | {"point": (0.06, 0.008)}]
    with pytest.raises(datasheet.DatasheetError, match="different input slews"):
        datasheet.table_text(rows, ["tt", "ss", "ff"], "test")


def test_leaf_row_read_at_two_points_fails(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    from types import SimpleNamespace
    from ignel import char
    points = {"tt": (0.03, 0.002), "ss": (0.03, 0.008)}
    monkeypatch.setattr(char, "delays", lambda name, lib: (*points[lib.stem], {"A": {"rise": 1.0, "fall": 1.0}}))
    monkeypatch.setattr(char, "energies", lambda name, lib: {"A": {"rise": 1.0, "fall": 1.0}})
    monkeypatch.setattr(char, "slews", lambda name, lib: (*points[lib.stem], {"A": {"rise": 1.0, "fall": 1.0}}))
    monkeypatch.setattr(char, "leakage_nw", lambda name, lib: 0.1)
    lef = tmp_path / "x.lef"
    lef.write_text("MACRO x\n  SIZE 1.380 BY 3.400 ;\nEND x\n")
    drawn = SimpleNamespace(cell=SimpleNamespace(name="ignel_ncl__inv_1"), order=SimpleNamespace(columns=[0], breaks=0))
    with pytest.raises(datasheet.DatasheetError, match="read at different points"):
        datasheet.table_row(drawn, lef, {c: tmp_path / f"{c}.lib" for c in points})
