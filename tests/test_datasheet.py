"""Tests of the datasheet view: its figures against the drawing and a hand count."""
from __future__ import annotations

from pathlib import Path

from ignel import draw
from ignel.views import datasheet


def test_fill_page_figures_match_the_drawing(tmp_path: Path) -> None:
    drawn = draw.draw_fill("ignel_ncl__fill_2", 2)
    gds = draw.write_gds(drawn.canvas, "ignel_ncl__fill_2", tmp_path / "fill.gds")
    text = datasheet.page(drawn, gds, "test")
    assert "| size_um | 0.92 x 4.08 |" in text
    assert "| area_um2 | 3.7536 |" in text  # 0.92 x 4.08 = 3.7536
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
