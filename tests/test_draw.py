"""Draw step: frame geometry against the rule table, close_gaps, plans, and the GDS read back with klayout."""
from __future__ import annotations

import copy
import shutil
from functools import lru_cache
from pathlib import Path

import klayout.db as kdb
import pytest

from ignel import draw, netlist, order as order_mod, plan, route
from ignel.draw import Canvas, DrawError, Drawn, nm
from ignel.rules import RuleError, load
from test_route import INV, LEAVES, ROOT, TH22, leaf

R = load()
MIXED = """* two-input NAND for the draw tests: {note}
.subckt mix_1 A B Y VPWR VGND
XP1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp} l=0.15
XP2 Y B VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XN1 Y A m VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XN2 m B VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
"""
MIXED_LIMIT = 0.2  # CP-SAT deterministic time for the small NAND's route: any legal route will do here


@lru_cache(maxsize=None)
def drawn(name: str) -> Drawn:
    """One leaf drawn from its session order and route."""
    lf = leaf(name)
    return draw.draw(lf.cell, lf.order, lf.route)


def diffusions(d: Drawn) -> dict[str, list[draw.Rect]]:
    """Diffusion rectangles of each row: n below the n-well edge, p above it."""
    rows: dict[str, list[draw.Rect]] = {"n": [], "p": []}
    for rect in d.canvas.rects["diff"]:
        rows["n" if rect[3] <= d.geometry.nwell_bottom else "p"].append(rect)
    return rows


def holder(rects: list[draw.Rect], x: int, y: int) -> draw.Rect:
    """The one rectangle that holds point (x, y)."""
    found = [r for r in rects if r[0] <= x <= r[2] and r[1] <= y <= r[3]]
    assert len(found) == 1, (x, y, found)
    return found[0]


@pytest.fixture(scope="module", params=LEAVES)
def leaf_drawing(request: pytest.FixtureRequest) -> Drawn:
    return drawn(request.param)


# ---------------------------------------------------------------- frame and rows


def test_every_coordinate_on_the_grid(leaf_drawing: Drawn) -> None:
    grid = nm(R.grid("manufacturing_um"))
    assert grid == 5
    for layer, rects in leaf_drawing.canvas.rects.items():
        assert all(v % grid == 0 for rect in rects for v in rect), layer
    assert all(x % grid == 0 and y % grid == 0 for _, _, x, y in leaf_drawing.canvas.labels)


def test_width_and_height(leaf_drawing: Drawn) -> None:
    g, columns = leaf_drawing.geometry, len(leaf_drawing.order.columns)
    assert g.width == (columns + 2) * nm(R.grid("column_um"))
    assert g.height == leaf_drawing.route.frame.tracks * nm(R.grid("track_um")) == 3400
    assert leaf_drawing.canvas.rects["prBoundary"] == [(0, 0, g.width, g.height)]


def test_inv_is_three_sites_wide() -> None:
    assert drawn(INV).geometry.width == 1380


def test_diffusion_heights_are_the_netlist_widths(leaf_drawing: Drawn) -> None:
    rows = diffusions(leaf_drawing)
    for kind, want in (("n", 630), ("p", 640)):
        assert {nm(d.w) for d in leaf_drawing.cell.row(kind)} == {want}
        assert rows[kind] and all(y1 - y0 == want for _, y0, _, y1 in rows[kind]), kind
        assert len(rows[kind]) == leaf_drawing.order.breaks + 1


def test_diffusion_encloses_its_licon(leaf_drawing: Drawn) -> None:
    g, enc, half = leaf_drawing.geometry, nm(R.value("licon.5a")), nm(R.value("licon.1")) // 2
    c5 = nm(R.value("licon.5c"))
    diff = leaf_drawing.canvas.rects["diff"]
    frame = leaf_drawing.route.frame
    across, updown = [], []
    for _, hx, t in leaf_drawing.route.sd_contacts:
        x, y = hx * g.half, plan.contact_y(t, route.rail_side(frame, t), R)
        assert (x - half, y - half, x + half, y + half) in leaf_drawing.canvas.rects["licon1"]
        x0, y0, x1, y1 = holder(diff, x, y)
        across += [x - half - x0, x1 - x - half]
        updown += [y - half - y0, y1 - y - half]
    assert min(across) == enc  # the strip ends sit at licon.5a
    assert min(updown) >= c5  # so the rows enclose each contact by licon.5c above and below


def test_nwell_encloses_pdiff_and_clears_ndiff(leaf_drawing: Drawn) -> None:
    (well,) = leaf_drawing.canvas.rects["nwell"]
    rows = diffusions(leaf_drawing)
    d8, d9 = nm(R.value("difftap.8")), nm(R.value("difftap.9"))
    for x0, y0, x1, y1 in rows["p"]:
        assert well[0] <= x0 - d8 and well[1] <= y0 - d8 and well[2] >= x1 + d8 and well[3] >= y1 + d8
    for _, _, _, y1 in rows["n"]:
        assert well[1] - y1 >= d9
    assert well[1] == leaf_drawing.geometry.nwell_bottom


def test_tap_inset_keeps_difftap3_to_the_next_cell(leaf_drawing: Drawn) -> None:
    g = leaf_drawing.geometry
    taps = leaf_drawing.canvas.rects["tap"]
    assert len(taps) == 2
    assert 2 * g.tap_inset >= nm(R.value("difftap.3"))
    for x0, _, x1, _ in taps:
        assert (x0, g.width - x1) == (g.tap_inset, g.tap_inset)
    (well,) = leaf_drawing.canvas.rects["nwell"]
    ntap = max(taps, key=lambda r: r[1])
    d10 = nm(R.value("difftap.10"))
    assert ntap[0] - well[0] >= d10 and well[2] - ntap[2] >= d10 and well[3] - ntap[3] >= d10


@pytest.mark.parametrize("wn,wp,ok", ((0.42, 0.42, True), (0.415, 0.63, False), (0.42, 0.415, False),
                                      (0.25, 0.63, False)))
def test_narrowest_diffusion_is_difftap2(wn: float, wp: float, ok: bool) -> None:
    """A row narrower than difftap.2 (0.42 um) is refused, though its contact would fit (0.25 um encloses it)."""
    frame = leaf(INV).route.frame
    if ok:
        g = draw.geometry(frame, R, wn, wp)
        assert (g.ndiff[1] - g.ndiff[0], g.pdiff[1] - g.pdiff[0]) == (nm(wn), nm(wp))
    else:
        row = "n" if wn < 0.42 else "p"
        with pytest.raises(DrawError, match=f"{row} row width .* is below difftap.2"):
            draw.geometry(frame, R, wn, wp)


@pytest.mark.parametrize("enclosure,ok", ((0.08, True), (0.085, False)))
def test_diffusion_encloses_its_contact_by_licon5a(enclosure: float, ok: bool) -> None:
    """A difftap.2 wide n row next to its tap (whose height grows with licon.5a too) encloses its contact,
    li.5 below the track, by a licon.5a of 0.08 um; 0.085 um does not fit."""
    frame = leaf(INV).route.frame
    raised = copy.copy(R)
    raised.values = {**R.values, "licon.5a": enclosure}
    if ok:
        g = draw.geometry(frame, raised, 0.42, 0.63)
        assert (g.ndiff[1] - g.ndiff[0], g.pdiff[1] - g.pdiff[0]) == (420, 630)
    else:
        with pytest.raises(DrawError, match="licon.5a"):
            draw.geometry(frame, raised, 0.42, 0.63)


def test_rows_lie_next_to_their_taps() -> None:
    g = draw.geometry(leaf(INV).route.frame, R, 0.42, 0.63)
    space = nm(R.value("difftap.3"))
    assert g.ndiff[0] - g.tap_half == space and (g.height - g.tap_half) - g.pdiff[1] == space
    assert (g.ndiff, g.pdiff) == ((395, 815), (2375, 3005))


def test_contacts_sit_li5_toward_their_rails() -> None:
    frame = leaf(INV).route.frame
    li5 = nm(R.value("li.5"))
    assert plan.contact_y(frame.n_track, -1, R) == frame.n_track * 340 - li5 == 600
    assert plan.contact_y(frame.p_track, 1, R) == frame.p_track * 340 + li5 == 2800


@pytest.mark.parametrize("tracks,ok", ((7, True), (6, False)))
def test_nwell_edge_needs_room_between_rows(tracks: int, ok: bool) -> None:
    """Rows of 0.42 and 0.63 um: at 7 tracks the n-well edge fits between them, at 6 it does not."""
    frame = plan.Frame(half_columns=6, tracks=tracks, n_track=2, p_track=tracks - 2, gate_tracks=(), met1_tracks=())
    if ok:
        g = draw.geometry(frame, R, 0.42, 0.63)
        assert g.ndiff[1] + nm(R.value("difftap.9")) <= g.nwell_bottom <= g.pdiff[0] - nm(R.value("difftap.8"))
    else:
        with pytest.raises(DrawError, match="difftap.8, difftap.9"):
            draw.geometry(frame, R, 0.42, 0.63)


def test_nm_keeps_to_the_grid() -> None:
    assert (nm(0.005), nm(-0.085), nm(4.08)) == (5, -85, 4080)
    with pytest.raises(RuleError, match="off the 0.005 um grid"):
        nm(0.012)


# ---------------------------------------------------------------- one width a row


@lru_cache(maxsize=None)
def nand_plan(folder: str) -> tuple[plan.Order, plan.Route]:
    """Order and route of the small NAND (widths do not enter either)."""
    cell = netlist.read(write_mixed(Path(folder), 0.42, 0.63))
    order = order_mod.solve(cell)
    return order, route.solve(cell, order, limit=MIXED_LIMIT)


def write_mixed(folder: Path, wn: float, wp: float) -> Path:
    path = folder / f"mix_{wn}_{wp}.spice"
    path.write_text(MIXED.format(note=f"XN1 w={wn}, XP1 w={wp}", wn=wn, wp=wp))
    return path


@pytest.fixture(scope="module")
def nand_folder(tmp_path_factory: pytest.TempPathFactory) -> Path:
    return tmp_path_factory.mktemp("nand")


@pytest.mark.parametrize("wn,wp,row", ((0.84, 0.63, "n"), (0.42, 0.84, "p")))
def test_two_widths_in_one_row_raise(nand_folder: Path, wn: float, wp: float, row: str) -> None:
    order, rt = nand_plan(str(nand_folder))
    cell = netlist.read(write_mixed(nand_folder, wn, wp))
    with pytest.raises(DrawError, match=f"{row} row has widths"):
        draw.draw(cell, order, rt)


def test_one_width_a_row_draws(nand_folder: Path) -> None:
    order, rt = nand_plan(str(nand_folder))
    d = draw.draw(netlist.read(write_mixed(nand_folder, 0.42, 0.63)), order, rt)
    rows = diffusions(d)
    assert {r[3] - r[1] for r in rows["n"]} == {420} and {r[3] - r[1] for r in rows["p"]} == {630}


# ---------------------------------------------------------------- close_gaps


def shapes(rects: list[draw.Rect]) -> int:
    """Separate shapes a list of rectangles makes."""
    region = kdb.Region()
    for rect in rects:
        region.insert(kdb.Box(*rect))
    return region.merged().count()


def pair(layer: str, gap: int, nets: tuple[str, str]) -> Canvas:
    """Two 0.17 x 0.50 um rectangles of one layer, gap nm apart side by side."""
    c = Canvas()
    c.add(layer, 0, 0, 170, 500, nets[0])
    c.add(layer, 170 + gap, 0, 340 + gap, 500, nets[1])
    return c


@pytest.mark.parametrize("layer,rule", (("li1", "li.3"), ("met1", "m1.2")))
def test_close_gaps_joins_one_net(layer: str, rule: str) -> None:
    space = nm(R.value(rule))
    for gap, one in ((60, True), (space - 5, True), (space + 5, False)):
        c = pair(layer, gap, ("A", "A"))
        draw.close_gaps(c, R)
        assert shapes(c.nets[layer, "A"]) == (1 if one else 2), gap
        assert shapes(c.rects[layer]) == (1 if one else 2), gap


@pytest.mark.parametrize("layer", ("li1", "met1"))
def test_close_gaps_keeps_two_nets_apart(layer: str) -> None:
    c = pair(layer, 60, ("A", "B"))
    draw.close_gaps(c, R)
    assert c.nets[layer, "A"] == [(0, 0, 170, 500)] and c.nets[layer, "B"] == [(230, 0, 400, 500)]
    assert sorted(c.rects[layer]) == [(0, 0, 170, 500), (230, 0, 400, 500)]


def test_close_gaps_keeps_shapes_without_a_net() -> None:
    c = Canvas()
    c.add("li1", 0, 0, 170, 500, "A")
    c.add("li1", 230, 0, 400, 500)
    draw.close_gaps(c, R)
    assert (230, 0, 400, 500) in c.rects["li1"] and shapes(c.rects["li1"]) == 2


def test_drawn_nets_have_no_gap_below_spacing(leaf_drawing: Drawn) -> None:
    for (layer, net), rects in leaf_drawing.canvas.nets.items():
        if layer not in ("li1", "met1"):
            continue
        rule = nm(R.value("li.3" if layer == "li1" else "m1.2"))
        region = kdb.Region()
        for rect in rects:
            region.insert(kdb.Box(*rect))
        assert region.merged().space_check(rule).is_empty(), (layer, net)


# ---------------------------------------------------------------- plans


@pytest.mark.parametrize("name", LEAVES)
def test_plan_round_trip(tmp_path: Path, name: str) -> None:
    lf = leaf(name)
    path = plan.save_plan(lf.order, lf.route, tmp_path / "plan" / f"{name}.json")
    order, rt = plan.load_plan(path)
    assert order == lf.order and rt == lf.route


def test_missing_plan_names_the_file(tmp_path: Path) -> None:
    with pytest.raises(plan.PlanError, match="absent.json: no plan"):
        plan.load_plan(tmp_path / "absent.json")


@pytest.mark.parametrize("cut", ("truncated", "no route"))
def test_garbled_plan_fails(tmp_path: Path, cut: str) -> None:
    lf = leaf(INV)
    path = plan.save_plan(lf.order, lf.route, tmp_path / "plan.json")
    text = path.read_text()
    path.write_text(text[: len(text) // 2] if cut == "truncated" else text.replace('"route"', '"rout"'))
    with pytest.raises(plan.PlanError, match="not a plan written by ignel.plan"):
        plan.load_plan(path)


@pytest.mark.parametrize("name", LEAVES)
def test_redraw_from_saved_plan(tmp_path: Path, name: str) -> None:
    lf = leaf(name)
    (tmp_path / "cells").mkdir()
    shutil.copy(netlist.cell_path(name, ROOT), tmp_path / "cells")
    plan.save_plan(lf.order, lf.route, plan.plan_path(name, tmp_path))
    again = draw.redraw(name, tmp_path)
    assert again.route == lf.route
    first = drawn(name).canvas
    assert {k: sorted(v) for k, v in again.canvas.rects.items()} == {k: sorted(v) for k, v in first.rects.items()}
    assert sorted(again.canvas.labels) == sorted(first.labels)


# ---------------------------------------------------------------- GDS


def read_gds(path: Path) -> kdb.Layout:
    layout = kdb.Layout()
    layout.read(str(path))
    return layout


def labels(layout: kdb.Layout) -> dict[str, tuple[tuple[int, int], kdb.Point]]:
    """Each text of the top cell: its (layer, datatype) and position in nm."""
    top, found = layout.top_cell(), {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = ((info.layer, info.datatype), shape.text_pos)
    return found


@pytest.mark.parametrize("name", LEAVES)
def test_gds_reads_back(tmp_path: Path, name: str) -> None:
    d = drawn(name)
    layout = read_gds(draw.write_gds(d.canvas, name, tmp_path / "gds" / f"{name}.gds"))
    assert layout.dbu == pytest.approx(0.001)
    assert [c.name for c in layout.top_cells()] == [name]
    found = labels(layout)
    signals = [p for p in d.cell.ports if p not in ("VPWR", "VGND")]
    assert set(found) == set(d.cell.ports)
    for port in d.cell.ports:
        layer = draw.LAYERS["met1.label" if port in ("VPWR", "VGND") else "li1.label"]
        assert found[port][0] == layer, port
        pin = layout.find_layer(layer[0], 16)
        at = found[port][1]
        assert any(s.bbox().contains(at) for s in layout.top_cell().shapes(pin).each()), port
    assert set(signals) >= {"A", "Y"} and (name != TH22 or "B" in signals)


@pytest.mark.parametrize("name", LEAVES)
def test_gds_keeps_every_rectangle_on_the_grid(tmp_path: Path, name: str) -> None:
    d = drawn(name)
    layout = read_gds(draw.write_gds(d.canvas, name, tmp_path / f"{name}.gds"))
    top = layout.top_cell()
    for layer, rects in d.canvas.rects.items():
        index = layout.find_layer(*draw.LAYERS[layer])
        boxes = sorted((b.left, b.bottom, b.right, b.top) for b in (s.bbox() for s in top.shapes(index).each()))
        assert boxes == sorted(rects), layer
        assert all(v % 5 == 0 for box in boxes for v in box), layer


def test_li1_pads_by_contact_kind(leaf_drawing: Drawn) -> None:
    """A poly contact's li1 pad runs along its track (0.33 x 0.17 um); a diffusion contact's runs up and down
    (0.17 x 0.33 um) around its licon1, which sits li.5 toward the rail: its far edge is a track wire's."""
    c, g, frame = leaf_drawing.canvas, leaf_drawing.geometry, leaf_drawing.route.frame
    li, pad = nm(R.value("li.1")), nm(R.value("licon.1")) + 2 * nm(R.value("li.5"))

    def covered(net: str, box: tuple[int, int, int, int]) -> bool:
        region = kdb.Region()
        for rect in c.nets[("li1", net)]:
            region.insert(kdb.Box(*rect))
        return (kdb.Region(kdb.Box(*box)) - region.merged()).is_empty()

    gates = {col: column.gate for col, column in enumerate(leaf_drawing.order.columns) if column.gate}
    for col, t in leaf_drawing.route.poly_contacts.items():
        x, y = frame.gate_x(col) * g.half, t * g.track
        assert covered(gates[col], (x - pad // 2, y - li // 2, x + pad // 2, y + li // 2)), (col, t)
    for net, hx, t in leaf_drawing.route.sd_contacts:
        side = route.rail_side(frame, t)
        x, y = hx * g.half, plan.contact_y(t, side, R)
        assert covered(net, (x - li // 2, y - pad // 2, x + li // 2, y + pad // 2)), (net, hx, t)
        assert y - side * pad // 2 == t * g.track - side * li // 2  # the far edge: a wire's on the track
