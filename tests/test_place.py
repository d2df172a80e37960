"""Place step: the placement ILP (rows, columns, fill, crossings, wire length), its second count, its views."""
from __future__ import annotations

import dataclasses
import json
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from ignel import place, slice as bitslice, spec
from ignel.views import placed as placed_view

ROOT = Path(__file__).resolve().parent.parent
SPEC = spec.read(ROOT / "specs" / "add4.toml", ROOT / "lef")
BIT = bitslice.bit_slice(SPEC.bits)
VIEWS = place.views(BIT, ROOT / "lef", SPEC.column_um)


def leaf(name: str, cell: str, **nets: str) -> bitslice.Leaf:
    """A leaf whose pins not named go to nets of their own."""
    pins = tuple((pin, nets.get(pin, f"{name}_{pin}")) for pin in bitslice.PINS[cell])
    return bitslice.Leaf(name, cell, pins)


def made_up(leaves: list[bitslice.Leaf], ports: tuple[bitslice.Port, ...] = ()) -> bitslice.Slice:
    return bitslice.Slice("t", ports, tuple(leaves))


def at(columns: int, rows: int = 2) -> spec.SliceSpec:
    """The committed spec at another width and row count (crossings kept)."""
    return dataclasses.replace(SPEC, width_um=round(columns * SPEC.column_um, 6), rows=rows)


@pytest.fixture(scope="module")
def solved() -> place.Placement:
    """The bit slice placed at the committed spec (about 20 s)."""
    return place.solve(BIT, SPEC, VIEWS)


# ---------------------------------------------------------------- the bit slice


def test_bit_slice_fills_every_column_once(solved: place.Placement) -> None:
    assert solved.columns == SPEC.columns == 81 and solved.least_columns == 81
    for row in range(SPEC.rows):
        spans = sorted((p.column, p.column + p.columns) for p in solved.leaves + solved.fills if p.row == row)
        assert spans[0][0] == 0 and spans[-1][1] == 81
        assert all(a[1] == b[0] for a, b in zip(spans, spans[1:])), spans
    assert solved.fill_columns() == 2 * 81 - sum(VIEWS[leaf.cell].columns for leaf in BIT.leaves) == 1


def test_bit_slice_stages_are_proved(solved: place.Placement) -> None:
    assert [s["stage"] for s in solved.stages] == ["crossing", "wire"]
    assert all(s["status"] == "OPTIMAL" and s["objective_um"] == s["bound_um"] for s in solved.stages)


def test_odd_rows_are_flipped(solved: place.Placement) -> None:
    assert {p.orient for p in solved.leaves + solved.fills if p.row == 0} == {"N"}
    assert {p.orient for p in solved.leaves + solved.fills if p.row == 1} == {"FS"}


def test_one_column_too_narrow_is_infeasible_and_names_the_constraint() -> None:
    with pytest.raises(place.PlaceError, match=r"infeasible at 80 columns: row capacity and no overlap: "
                                               r"2 rows of 80 columns \(160 in all\) .* 161 columns"):
        place.solve(BIT, at(80), VIEWS)


# ---------------------------------------------------------------- made-up slices


def test_rows_that_close_only_with_fill() -> None:
    """14 + 17 + 5 columns in two rows: 18 is too narrow (17 | 14 + 5 = 19), 19 closes with one fill_2."""
    built = made_up([leaf("r", bitslice.TH22N), leaf("w", bitslice.TH34W2), leaf("c", bitslice.TH12)])
    assert place.least_columns([14, 17, 5], 2) == 19
    done = place.solve(built, at(19), VIEWS)
    assert [(f.cell, f.row) for f in done.fills] == [("ignel_ncl__fill_2", next(p.row for p in done.leaves
                                                                                 if p.name == "w"))]
    with pytest.raises(place.PlaceError, match="infeasible at 18 columns"):
        place.solve(built, at(18), VIEWS)


def test_the_named_leaves_are_a_least_conflicting_set() -> None:
    """Three TH22N cannot share two rows of 21 columns; the TH12 beside them is no part of the conflict."""
    built = made_up([leaf(f"r{i}", bitslice.TH22N) for i in range(3)] + [leaf("d", bitslice.TH12)])
    with pytest.raises(place.PlaceError) as caught:
        place.solve(built, at(21), VIEWS)
    assert "the leaves r0 (14), r1 (14), r2 (14): 42 columns" in str(caught.value)
    assert "d (5)" not in str(caught.value)


@pytest.mark.parametrize("first", ["p", "q"])
def test_the_crossing_pin_goes_to_its_x_whatever_the_leaf_order(first: str) -> None:
    """q drives done_a (lane0, at the committed x); p drives a net of its own. Either order of the leaves, q's Y
    lands on lane0's x and p does not move q."""
    x = SPEC.carry_x_um["lane0"]
    ports = (bitslice.Port("done_a", "output", "top", "lane0"),)
    pair = {"p": leaf("p", bitslice.TH12), "q": leaf("q", bitslice.TH12, Y="done_a")}
    order = [pair[first], pair["q" if first == "p" else "p"]]
    done = place.solve(made_up(order, ports), at(81, rows=2), VIEWS)
    q = next(p for p in done.leaves if p.name == "q")
    y_pin = VIEWS[bitslice.TH12].pins["Y"]
    assert q.column * SPEC.column_um + y_pin.x_lo <= x <= q.column * SPEC.column_um + y_pin.x_hi
    assert done.stages[0]["objective_um"] == 0


@pytest.mark.parametrize("widths, rows, least", [([14, 14, 14], 2, 28), ([5, 17, 14], 2, 19), ([14, 5, 17], 2, 19),
                                                 ([17, 14, 5], 1, 36)])
def test_least_columns_in_any_order(widths: list[int], rows: int, least: int) -> None:
    assert place.least_columns(widths, rows) == least


@pytest.mark.parametrize("taken", [[(0, 3), (10, 12)], [(10, 12), (0, 3)]])
def test_fills_close_each_gap_with_the_fewest_leaves(taken: list[tuple[int, int]]) -> None:
    """Gap 3-9 (7 columns): fill_4, fill_2, fill_1; gap 12-13: fill_1; in either order of the leaves."""
    closing = place.fills(0, taken, 13)
    assert [(f.cell, f.column) for f in closing] == [("ignel_ncl__fill_4", 3), ("ignel_ncl__fill_2", 7),
                                                     ("ignel_ncl__fill_1", 9), ("ignel_ncl__fill_1", 12)]


def test_overlapping_leaves_are_refused() -> None:
    with pytest.raises(place.PlaceError, match="row 1: leaves overlap at column 4"):
        place.fills(1, [(0, 5), (4, 8)], 10)


# ---------------------------------------------------------------- leaf views


def test_lef_pins_and_width() -> None:
    th12 = VIEWS[bitslice.TH12]
    assert th12.columns == 5 and set(th12.pins) == {"A", "B", "Y"}
    assert th12.pins["Y"].x_lo < th12.pins["Y"].x_hi


@pytest.mark.parametrize("old, new, message", [
    (r"SIZE 2\.300", "SIZE 2.310", "not a whole number of 0.46 um columns"),
    (r"  SIZE [^\n]*\n", "", "no SIZE line"),
    (r"RECT 1\.5\S*", "RECT 1.5x", "cannot read"),
])
def test_garbled_lef_fails(tmp_path: Path, old: str, new: str, message: str) -> None:
    path = tmp_path / f"{bitslice.TH12}.lef"
    text = (ROOT / "lef" / path.name).read_text()
    garbled = re.sub(old, new, text, count=1)
    assert garbled != text
    path.write_text(garbled)
    with pytest.raises(place.PlaceError, match=message):
        place.read_lef(path, SPEC.column_um)


def test_missing_lef_fails(tmp_path: Path) -> None:
    with pytest.raises(place.PlaceError, match="no LEF of this leaf"):
        place.views(BIT, tmp_path, SPEC.column_um)


def test_garbled_spec_fails_the_command(tmp_path: Path) -> None:
    path = tmp_path / "add4.toml"
    path.write_text((ROOT / "specs" / "add4.toml").read_text().replace("rows = 2", "rows = 3"))
    run = subprocess.run([sys.executable, "-m", "ignel", "place", "--spec", str(path), "--out",
                          str(tmp_path / "p.json")], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1 and "field rows = 3 must be even" in run.stderr
    assert not (tmp_path / "p.json").exists()


# ---------------------------------------------------------------- views and the second count


@pytest.fixture(scope="module")
def written(solved: place.Placement, tmp_path_factory: pytest.TempPathFactory) -> tuple[dict, Path]:
    """The placement's JSON and its DEF in a temporary folder."""
    out = tmp_path_factory.mktemp("placed")
    data = json.loads(json.dumps(place.to_json(solved, SPEC)))
    (out / "bit.def").write_text(placed_view.def_text(data, BIT, SPEC, VIEWS))
    return data, out / "bit.def"


def test_the_second_count_agrees(written: tuple[dict, Path]) -> None:
    data, def_path = written
    pairs = place.compare(data, place.recount(def_path, ROOT / "lef", SPEC.column_um))
    assert {name for name, _, _ in pairs} == {"width_um", "height_um", "leaf_area_um2", "fill_columns",
                                              "crossing_um", "wire_um"}
    figures = {name: first for name, first, _ in pairs}
    # leaf area counted from the cell list: six TH22N and two TH23 of 14 columns, two TH34w2 of 17, three TH12 of 5
    assert figures["leaf_area_um2"] == pytest.approx((8 * 14 + 2 * 17 + 3 * 5) * 0.46 * 3.40)


@pytest.mark.parametrize("shift", [1, -1])
def test_a_leaf_moved_in_the_def_fails_the_second_count(written: tuple[dict, Path], tmp_path: Path,
                                                        shift: int) -> None:
    """carry0 moved one column either way (into the fill or over a neighbour): its nets' lengths change."""
    data, def_path = written
    carry0 = next(p for p in data["leaves"] if p["name"] == "carry0")
    old = f"- carry0 ignel_ncl__th23_1 + FIXED ( {carry0['column'] * 460} "
    new = f"- carry0 ignel_ncl__th23_1 + FIXED ( {(carry0['column'] + shift) * 460} "
    moved = tmp_path / "moved.def"
    moved.write_text(def_path.read_text().replace(old, new))
    assert moved.read_text() != def_path.read_text()
    with pytest.raises(place.PlaceError, match="counted again from the DEF"):
        place.compare(data, place.recount(moved, ROOT / "lef", SPEC.column_um))


def test_garbled_or_missing_def_fails(written: tuple[dict, Path], tmp_path: Path) -> None:
    _, def_path = written
    garbled = tmp_path / "garbled.def"
    garbled.write_text(def_path.read_text().replace("+ FIXED ( 0 0 ) N ;", "+ FIXED ( 0 0 N ;", 1))
    with pytest.raises(place.PlaceError, match=r"line \d+: cannot read component"):
        place.recount(garbled, ROOT / "lef", SPEC.column_um)
    with pytest.raises(place.PlaceError, match="no DEF"):
        place.recount(tmp_path / "none.def", ROOT / "lef", SPEC.column_um)


def test_def_pins_at_their_x(written: tuple[dict, Path]) -> None:
    _, def_path = written
    text = def_path.read_text()
    for port in BIT.ports:
        for edge, crossing in port.crossings():
            name = placed_view.top_pin(port.name) if edge == "top" and port.edge == "both" else port.name
            y = 0 if edge == "bottom" else 6800
            x = round(SPEC.carry_x_um[crossing] * 1000)
            assert re.search(rf"- {re.escape(name)} \+ NET {re.escape(port.name)} .*\n.* \+ FIXED \( {x} {y} \) N ;",
                             text), (name, x, y)
    assert text.count("+ FIXED (") == 14 + sum(len(p.crossings()) for p in BIT.ports)


def test_top_pin_names() -> None:
    assert placed_view.top_pin("ki") == "ki_top" and placed_view.top_pin("lane[3]") == "lane_top[3]"


@pytest.mark.parametrize("wanted", [{"a": 1.53, "b": 1.53, "c": 0.2}, {"c": 0.2, "b": 1.53, "a": 1.53},
                                    {"a": 1.53, "b": 1.6, "c": 0.2}, {"b": 1.6, "a": 1.53, "c": 0.2}])
def test_side_pins_take_distinct_tracks_in_any_order(wanted: dict[str, float]) -> None:
    """Two pins wanting track 4 (y = 1.53): the lower (or, at one y, the first by name) keeps it, the other takes
    the nearest free track, the lower of two equally near (3)."""
    assert placed_view.side_tracks(wanted, 0.34, 20) == {"c": 0, "a": 4, "b": 3}


def test_more_side_pins_than_tracks_fail() -> None:
    with pytest.raises(place.PlaceError, match="3 pins on an edge of 2 tracks"):
        placed_view.side_tracks({"a": 0.1, "b": 0.2, "c": 0.3}, 0.34, 2)


def test_placed_gds_flips_odd_rows(written: tuple[dict, Path], tmp_path: Path) -> None:
    data, _ = written
    gds = ROOT / "build" / "gds"
    if not (gds / f"{bitslice.TH12}.gds").is_file():
        pytest.fail("build/gds holds no leaf GDS: make leaves first")
    library = placed_view.gds(data, gds, BIT.name)
    top = next(c for c in library.cells if c.name == BIT.name)
    assert len(top.references) == 14
    flipped = {r.cell.name if isinstance(r.cell, gdstk.Cell) else r.cell for r in top.references if r.x_reflection}
    assert len([r for r in top.references if r.x_reflection]) == 8 and bitslice.TH12 in flipped
    (lo, hi) = top.bounding_box()
    assert hi[0] == pytest.approx(81 * 0.46)


def test_drc_config_takes_the_adders_corners(tmp_path: Path) -> None:
    text = placed_view.drc_config(ROOT / "signoff" / "adder.limits.toml", BIT.name, Path("build/slices/placed.toml"))
    assert text.startswith("# throwaway configuration: written by")
    assert text.count("[[corner]]") == 3 and 'cells = ["ignel_add4_bit"]' in text
    with pytest.raises(place.PlaceError, match="no limits file"):
        placed_view.drc_config(tmp_path / "none.toml", BIT.name, Path("x.toml"))
