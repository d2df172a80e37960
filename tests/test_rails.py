"""Rails step: the metal-only supply check (finding R17) on small GDS files drawn here with gdstk."""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from ignel import rails

ROOT = Path(__file__).resolve().parent.parent
H = 3.4  # row height, um
W = 10.0  # cell width, um
LI1, MCON, MET1, VIA, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
LICON, TAP = (66, 44), (65, 44)


def box(cell: gdstk.Cell, layer: tuple[int, int], x0: float, y0: float, x1: float, y1: float) -> None:
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def cut(cell: gdstk.Cell, layer: tuple[int, int], x: float, y: float, size: float = 0.15) -> None:
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def draw(path: Path, *, vgnd_x: float = 2.5, vpwr_x: float = 7.5, vias: tuple[tuple[str, int], ...] | None = None,
         rail_cut: dict[int, float] | None = None, no_rail: tuple[int, ...] = (),
         labels: dict[str, str] | None = None, label_at: dict[str, tuple[float, float]] | None = None,
         extra: tuple[tuple[tuple[int, int], float, float, float, float], ...] = (),
         cell_labels: tuple[tuple[str, tuple[int, int], float, float], ...] = ()) -> Path:
    """Two rows: met1 rails at y = 0, H, 2H (VGND, VPWR, VGND), one met2 strap a net with a via to each rail of it."""
    # straps 0.6 um wide over every rail, labelled on 69/5; vias: the (net, k) pairs to draw
    top = gdstk.Cell("TOP")
    rail_cut = rail_cut or {}
    for k in range(3):
        if k in no_rail:
            continue
        y = k * H
        at = rail_cut.get(k)
        spans = [(0.0, W)] if at is None else [(0.0, at - 0.1), (at + 0.1, W)]
        for x0, x1 in spans:
            box(top, MET1, x0, y - 0.24, x1, y + 0.24)
    xs = {"VGND": vgnd_x, "VPWR": vpwr_x}
    labels = labels or {"VGND": "VGND", "VPWR": "VPWR"}
    label_at = label_at or {}
    for net, x in xs.items():
        box(top, MET2, x - 0.3, 0.0, x + 0.3, 2 * H)
        lx, ly = label_at.get(net, (x, 1.7))
        top.add(gdstk.Label(labels[net], (lx, ly), layer=69, texttype=5))
    if vias is None:
        vias = (("VGND", 0), ("VPWR", 1), ("VGND", 2))
    for net, k in vias:
        cut(top, VIA, xs[net], k * H)
    for layer, x0, y0, x1, y1 in extra:
        box(top, layer, x0, y0, x1, y1)
    for text, (layer, purpose), x, y in cell_labels:
        top.add(gdstk.Label(text, (x, y), layer=layer, texttype=purpose))
    library = gdstk.Library()
    library.add(top)
    library.write_gds(str(path))
    return path


def run(path: Path, rows: int | None = None) -> rails.Result:
    return rails.check(path, "TOP", H, rows)


def figure(result: rails.Result, name: str) -> object:
    return dict(result.figures)[name]


def l2n_pieces(path: Path, cell: str) -> int:
    """A second count of the metal pieces: KLayout's LayoutToNetlist on the flattened cell, nets with li1, met1 or
    met2 shapes (it joins shapes that touch; rails.check joins a cut only where it overlaps by some area)."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    layout.flatten(top.cell_index(), -1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(*pairs: tuple[int, int]) -> db.Region:
        found = [l2n.make_layer(layout.layer(*pair)) for pair in pairs]
        return found[0] if len(found) == 1 else found[0] + found[1]

    li1, mcon, met1, via, met2 = (layer(LI1, (67, 16)), layer(MCON), layer(MET1, (68, 16)), layer(VIA),
                                  layer(MET2, (69, 16)))
    for one in (li1, mcon, met1, via, met2):
        l2n.connect(one)
    for a, b in ((li1, mcon), (mcon, met1), (met1, via), (via, met2)):
        l2n.connect(a, b)
    l2n.extract_netlist()
    nets = l2n.netlist().circuit_by_name(cell).each_net()
    return sum(any(not l2n.shapes_of_net(net, r, True).is_empty() for r in (li1, met1, met2)) for net in nets)


# ---------------------------------------------------------------- joined, cut, short


def test_two_rows_with_both_straps_joined_pass(tmp_path: Path) -> None:
    result = run(draw(tmp_path / "t.gds"))
    assert result.failures == []
    assert figure(result, "result") == "pass" and figure(result, "rows") == 2
    assert (figure(result, "rail_pieces"), figure(result, "rail_pieces_on_strap")) == (3, 3)
    assert (figure(result, "rail_pieces_vgnd"), figure(result, "rail_pieces_vpwr")) == (2, 1)
    assert (figure(result, "straps_vpwr"), figure(result, "straps_vgnd")) == (1, 1)


def test_leaves_placed_flipped_are_flattened(tmp_path: Path) -> None:
    """Rails in a leaf (VGND at its y = 0, VPWR at H), row 1 mirrored as in the slice; a via deleted still fails."""
    for vias, failures in (((("VGND", 0), ("VPWR", 1), ("VGND", 2)), []),
                           ((("VGND", 0), ("VPWR", 1)),
                            ["off strap: VGND rail piece y_um = 6.800, x_um = 0.000 .. 10.000: no VGND strap on its metal"])):
        leaf = gdstk.Cell("LEAF")
        box(leaf, MET1, 0, -0.24, W, 0.24)
        box(leaf, MET1, 0, H - 0.24, W, H + 0.24)
        top = gdstk.Cell("TOP")
        top.add(gdstk.Reference(leaf, (0, 0)), gdstk.Reference(leaf, (0, 2 * H), x_reflection=True))
        for net, x in (("VGND", 2.5), ("VPWR", 7.5)):
            box(top, MET2, x - 0.3, 0, x + 0.3, 2 * H)
            top.add(gdstk.Label(net, (x, 1.7), layer=69, texttype=5))
        for net, k in vias:
            cut(top, VIA, 2.5 if net == "VGND" else 7.5, k * H)
        library = gdstk.Library()
        library.add(leaf, top)
        library.write_gds(str(tmp_path / "h.gds"))
        assert run(tmp_path / "h.gds").failures == failures


def test_one_vgnd_via_deleted_fails_naming_the_rail(tmp_path: Path) -> None:
    result = run(draw(tmp_path / "t.gds", vias=(("VGND", 0), ("VPWR", 1))))
    assert result.failures == [
        "off strap: VGND rail piece y_um = 6.800, x_um = 0.000 .. 10.000: no VGND strap on its metal"]
    assert figure(result, "result") == "fail" and figure(result, "rail_pieces_off_strap") == 1


@pytest.mark.parametrize("vgnd_x, vpwr_x, off", [(2.5, 7.5, "x_um = 5.100 .. 10.000"),
                                                   (8.5, 5.5, "x_um = 0.000 .. 4.900")])
def test_rail_cut_in_two_fails_on_the_piece_off_the_strap(tmp_path: Path, vgnd_x: float, vpwr_x: float,
                                                          off: str) -> None:
    result = run(draw(tmp_path / "t.gds", vgnd_x=vgnd_x, vpwr_x=vpwr_x, rail_cut={0: 5.0}))
    assert result.failures == [f"off strap: VGND rail piece y_um = 0.000, {off}: no VGND strap on its metal"]
    assert (figure(result, "rail_pieces"), figure(result, "rail_pieces_on_strap")) == (4, 3)


def test_strap_of_the_wrong_label_fails(tmp_path: Path) -> None:
    result = run(draw(tmp_path / "t.gds", labels={"VGND": "VPWR", "VPWR": "VPWR"}))
    assert "no strap: no met2 shape labelled VGND (labels on 69/20, 69/16 or 69/5)" in result.failures
    assert sum(line.startswith("off strap: VGND rail piece") for line in result.failures) == 2
    assert figure(result, "shorts") == 1 and figure(result, "result") == "fail"


def test_vpwr_piece_touching_a_vgnd_piece_is_a_short(tmp_path: Path) -> None:
    # a met1 column whose ends touch the VGND rail at y = 0 and the VPWR rail at y = H, edge to edge
    result = run(draw(tmp_path / "t.gds", extra=((MET1, 4.5, 0.24, 4.8, H - 0.24),)))
    assert figure(result, "shorts") == 1 and len(result.failures) == 1
    assert result.failures[0].startswith("short: one metal piece holds VPWR and VGND: ")
    assert "VGND rail piece y_um = 0.000" in result.failures[0] and "VPWR rail piece y_um = 3.400" in result.failures[0]


def test_supply_label_on_the_other_rail_is_a_short(tmp_path: Path) -> None:
    result = run(draw(tmp_path / "t.gds", cell_labels=(("VPWR", (68, 5), 1.0, 0.0),)))
    assert figure(result, "shorts") == 1 and len(result.failures) == 1
    assert "VPWR label on met1 at x_um = 1.000, y_um = 0.000" in result.failures[0]
    assert run(draw(tmp_path / "t.gds", cell_labels=(("VGND", (68, 5), 1.0, 0.0),))).failures == []


# ---------------------------------------------------------------- metal only

# the VGND strap reaches the rail at y = 2H through a met1 island, li1 and mcon (no via on the rail)
ISLAND = ((MET1, 2.3, 5.6, 2.7, 6.0), (VIA, 2.425, 5.725, 2.575, 5.875), (MCON, 2.415, 5.715, 2.585, 5.885),
          (MCON, 2.415, 6.5, 2.585, 6.67))


def test_strap_reaching_through_li1_mcon_met1_passes(tmp_path: Path) -> None:
    path = draw(tmp_path / "t.gds", vias=(("VGND", 0), ("VPWR", 1)), extra=(*ISLAND, (LI1, 2.3, 5.6, 2.7, 6.75)))
    assert run(path).failures == []


def test_path_through_licon_and_tap_only_fails(tmp_path: Path) -> None:
    li1_apart = ((LI1, 2.3, 5.6, 2.7, 6.0), (LI1, 2.3, 6.4, 2.7, 6.75), (LICON, 2.415, 5.715, 2.585, 5.885),
                 (LICON, 2.415, 6.5, 2.585, 6.67), (TAP, 2.2, 5.5, 2.8, 6.8))
    result = run(draw(tmp_path / "t.gds", vias=(("VGND", 0), ("VPWR", 1)), extra=(*ISLAND, *li1_apart)))
    assert result.failures == [
        "off strap: VGND rail piece y_um = 6.800, x_um = 0.000 .. 10.000: no VGND strap on its metal"]


def test_via_touching_the_rail_only_at_an_edge_does_not_join(tmp_path: Path) -> None:
    # the VGND via at y = 2H moved up so its bottom edge lies on the rail's top edge (2H + 0.24)
    edge = ((VIA, 2.425, 2 * H + 0.24, 2.575, 2 * H + 0.39), (MET2, 2.2, 2 * H, 2.8, 2 * H + 0.4))
    result = run(draw(tmp_path / "t.gds", vias=(("VGND", 0), ("VPWR", 1)), extra=edge))
    assert result.failures == [
        "off strap: VGND rail piece y_um = 6.800, x_um = 0.000 .. 10.000: no VGND strap on its metal"]


def test_metal_pieces_agree_with_a_second_count(tmp_path: Path) -> None:
    li1_apart = ((LI1, 2.3, 5.6, 2.7, 6.0), (LI1, 2.3, 6.4, 2.7, 6.75), (LICON, 2.415, 5.715, 2.585, 5.885))
    cases = {"joined": {}, "cut": {"rail_cut": {0: 5.0}, "vias": (("VGND", 2), ("VPWR", 1))},
             "island": {"vias": (("VGND", 0), ("VPWR", 1)), "extra": (*ISLAND, *li1_apart)}}
    counts = {}
    for name, options in cases.items():
        path = draw(tmp_path / f"{name}.gds", **options)
        counts[name] = (figure(run(path), "metal_pieces"), l2n_pieces(path, "TOP"))
    # joined: VGND (two rails, strap), VPWR (rail, strap); cut: the VGND rail at y = 0 in two pieces, both apart from
    # the strap; island: the rail at 2H with its li1 stub apart from the strap (island and its li1 on the strap)
    assert counts == {"joined": (2, 2), "cut": (4, 4), "island": (3, 3)}


# ---------------------------------------------------------------- rails, rows and labels


def test_missing_rail_line_fails(tmp_path: Path) -> None:
    result = run(draw(tmp_path / "t.gds", no_rail=(1,), vias=(("VGND", 0), ("VGND", 2))))
    assert result.failures == ["no rail: no met1 covers y_um = 3.400 (rail line k = 1, VPWR)"]


@pytest.mark.parametrize("asked", [1, 3])
def test_rows_other_than_the_cell_spans_fail(tmp_path: Path, asked: int) -> None:
    path = draw(tmp_path / "t.gds")
    assert figure(run(path, 2), "result") == "pass"
    with pytest.raises(rails.RailsError, match=f"--rows {asked}, but its bounding box .* spans 2 rows"):
        run(path, asked)


@pytest.mark.parametrize("above, rows, failures", [(1.65, 2, 0), (1.75, 3, 1)])
def test_rows_from_the_bounding_box_just_either_side_of_half_a_row(tmp_path: Path, above: float, rows: int,
                                                                   failures: int) -> None:
    result = run(draw(tmp_path / "t.gds", extra=(((64, 20), 0.0, 0.0, W, 2 * H + above),)))  # nwell above the top rail
    assert figure(result, "rows") == rows and len(result.failures) == failures
    if failures:
        assert result.failures == ["no rail: no met1 covers y_um = 10.200 (rail line k = 3, VPWR)"]


def test_no_strap_labels_fail_naming_both_nets(tmp_path: Path) -> None:
    result = run(draw(tmp_path / "t.gds", labels={"VGND": "A", "VPWR": "B"}))
    assert result.failures[:2] == ["no strap: no met2 shape labelled VPWR (labels on 69/20, 69/16 or 69/5)",
                                   "no strap: no met2 shape labelled VGND (labels on 69/20, 69/16 or 69/5)"]
    assert figure(result, "rail_pieces_on_strap") == 0 and len(result.failures) == 5


def test_strap_label_off_metal_fails(tmp_path: Path) -> None:
    result = run(draw(tmp_path / "t.gds", label_at={"VGND": (4.0, 1.7)}))
    assert result.failures[0] == "label off metal: VGND at x_um = 4.000, y_um = 1.700 on 69/5 is on no met2 shape"
    assert figure(result, "labels_off_metal") == 1 and figure(result, "straps_vgnd") == 0


# ---------------------------------------------------------------- inputs that cannot be read


def test_missing_file_fails(tmp_path: Path) -> None:
    with pytest.raises(rails.RailsError, match="no such GDS"):
        run(tmp_path / "none.gds")


def test_garbled_file_fails(tmp_path: Path) -> None:
    (tmp_path / "text.gds").write_text("not a layout\n")
    with pytest.raises(rails.RailsError, match="not a GDSII stream"):
        run(tmp_path / "text.gds")
    whole = draw(tmp_path / "t.gds").read_bytes()
    (tmp_path / "cut.gds").write_bytes(whole[: len(whole) // 2])
    with pytest.raises(rails.RailsError, match="cannot read"):
        run(tmp_path / "cut.gds")


def test_missing_top_cell_fails(tmp_path: Path) -> None:
    with pytest.raises(rails.RailsError, match=r"no cell OTHER \(top cells: TOP\)"):
        rails.check(draw(tmp_path / "t.gds"), "OTHER", H)


def test_command_line_exit_codes(tmp_path: Path) -> None:
    good = draw(tmp_path / "good.gds")
    bad = draw(tmp_path / "bad.gds", vias=(("VGND", 0), ("VPWR", 1)))
    for path, code, last in ((good, 0, "result = pass"),
                             (bad, 1, "fail: off strap: VGND rail piece y_um = 6.800, x_um = 0.000 .. 10.000: "
                                      "no VGND strap on its metal")):
        done = subprocess.run([sys.executable, "-m", "ignel", "rails", str(path), "--cell", "TOP"], cwd=ROOT,
                              capture_output=True, text=True)
        assert done.returncode == code and done.stdout.splitlines()[-1] == last, done.stdout + done.stderr
        assert "row_height_um = 3.4" in done.stdout  # the rule table's row_tracks x track_um
    done = subprocess.run([sys.executable, "-m", "ignel", "rails", str(tmp_path / "none.gds"), "--cell", "TOP"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout == ""
    assert done.stderr == f"ignel rails: {tmp_path / 'none.gds'}: no such GDS\n"
