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


ROOT = Path(__file__).resolve().parent.parent
LIBS = {c: ROOT / "lib" / f"ignel_ncl__{c}.lib" for c in ("tt", "ss")}


def test_timing_rows_from_the_liberty() -> None:
    lines = datasheet.timing("ignel_ncl__th22_1", LIBS)
    rows = {line.split(" | ")[0][2:]: line for line in lines if line.startswith("| A |") or line.startswith("| B |")}
    assert set(rows) == {"A", "B"}
    for line in rows.values():
        cells = [float(x) for x in line.strip("| ").split(" | ")[1:]]
        cap_tt, rise_tt, fall_tt, cap_ss, rise_ss, fall_ss = cells
        assert rise_ss > rise_tt and fall_ss > fall_tt  # ss (1.6 V, 100 C) is the slow corner
        assert 1 < cap_tt < 10  # a few fF: two or three gates of 0.42 to 0.63 um


def test_timing_fails_without_a_liberty(tmp_path: Path) -> None:
    import pytest
    from ignel import char
    with pytest.raises(char.CharError, match="missing"):
        datasheet.timing("ignel_ncl__th22_1", {"tt": tmp_path / "none.lib"})
