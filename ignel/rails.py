"""Rails step: every rail piece of VPWR and VGND joined to its strap on metal alone (finding R17).

Ignel: architecture, section 6. Extraction joins every p+ plug through the one substrate, so an extracted netlist
alone can join a VGND rail cut from its strap (finding R17; signoff's lvs did flag the planted case, a device reaching
its net only through the well or substrate). This check reads li1, mcon, met1, via and met2 only (drawing and pin purposes; no licon, so
no path through a tap or the substrate) from the flattened top cell and joins them into metal pieces: a cut joins the
li1, met1 or met2 shapes it overlaps by some area. A rail piece is a merged met1 shape that covers a rail line
y = k x row height (k = 0 .. rows; VGND at even k, VPWR at odd k, every second row flipped); a strap is a merged met2
shape carrying a label VPWR or VGND (on 69/20, 69/16 or 69/5). Every rail piece must share its metal piece with a
strap of its net, and no metal piece may hold both nets (rails, straps, or VPWR/VGND labels on li1 or met1).
"""
from __future__ import annotations

import argparse
import dataclasses
from collections import defaultdict
from collections.abc import Iterator
from pathlib import Path

import klayout.db as db

from ignel import rules

NETS = ("VPWR", "VGND")
# sky130A (GDS layer, datatype): the metal the check reads, drawing and pin purposes; the cuts between them
CONDUCTORS = {"li1": ((67, 20), (67, 16)), "met1": ((68, 20), (68, 16)), "met2": ((69, 20), (69, 16))}
CUTS = {"mcon": ((67, 44), ("li1", "met1")), "via": ((68, 44), ("met1", "met2"))}
STRAP_LABELS = ((69, 20), (69, 16), (69, 5))  # a VPWR or VGND label here makes the met2 shape under it a strap
NET_LABELS = {"li1": ((67, 20), (67, 16), (67, 5)), "met1": ((68, 20), (68, 16), (68, 5))}
GDS_HEADER = b"\x00\x06\x00\x02"  # every GDSII stream opens with its HEADER record
BUCKET_UM = 2.0  # side of the square buckets that pair cuts with metal shapes before the exact overlap test


class RailsError(ValueError):
    """A GDS the check cannot read: missing, not GDSII, no such top cell, or rows that do not fit it."""


@dataclasses.dataclass(frozen=True)
class RailPiece:
    """A merged met1 shape across one rail line: its expected net, the line and the x span it covers there."""

    net: str
    k: int
    y_um: float
    x0_um: float
    x1_um: float
    node: int

    def where(self) -> str:
        return f"{self.net} rail piece y_um = {self.y_um:.3f}, x_um = {self.x0_um:.3f} .. {self.x1_um:.3f}"


@dataclasses.dataclass(frozen=True)
class Strap:
    """A merged met2 shape labelled VPWR or VGND: its net and bounding box."""

    net: str
    box_um: tuple[float, float, float, float]
    node: int

    def where(self) -> str:
        x0, y0, x1, y1 = self.box_um
        return f"{self.net} strap x_um = {x0:.3f} .. {x1:.3f}, y_um = {y0:.3f} .. {y1:.3f}"


@dataclasses.dataclass(frozen=True)
class Mark:
    """A VPWR or VGND label on li1 or met1: the net the metal under it claims."""

    net: str
    layer: str
    x_um: float
    y_um: float
    node: int

    def where(self) -> str:
        return f"{self.net} label on {self.layer} at x_um = {self.x_um:.3f}, y_um = {self.y_um:.3f}"


@dataclasses.dataclass
class Result:
    """What the check found: figures (name, value) in print order and one line a failure."""

    figures: list[tuple[str, object]]
    failures: list[str]


# ---------------------------------------------------------------- reading


def read(path: Path, cell: str) -> tuple[db.Layout, db.Cell]:
    """The GDS and its top cell; a missing file, a file that is not GDSII or a missing cell fails."""
    if not path.is_file():
        raise RailsError(f"{path}: no such GDS")
    with path.open("rb") as handle:
        if handle.read(4) != GDS_HEADER:
            raise RailsError(f"{path}: not a GDSII stream (no HEADER record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RailsError(f"{path}: cannot read: {' '.join(str(error).split())}") from None
    top = layout.cell(cell)
    if top is None:
        names = sorted(c.name for c in layout.top_cells())
        raise RailsError(f"{path}: no cell {cell} (top cells: {', '.join(names) or 'none'})")
    return layout, top


def region(layout: db.Layout, top: db.Cell, pairs: tuple[tuple[int, int], ...]) -> db.Region:
    """The shapes of some (layer, datatype) pairs, flattened from the top cell and merged."""
    found = db.Region()
    for layer, datatype in pairs:
        index = layout.find_layer(layer, datatype)
        if index is not None:
            found += db.Region(top.begin_shapes_rec(index))
    return found.merged()


def labels(layout: db.Layout, top: db.Cell, pairs: tuple[tuple[int, int], ...]) -> list[tuple[str, db.Point, str]]:
    """The VPWR and VGND labels on some (layer, datatype) pairs, flattened: text, position, 'layer/datatype'."""
    found = []
    for layer, datatype in pairs:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        for text in db.Texts(top.begin_shapes_rec(index)).each():
            if text.string in NETS:
                found.append((text.string, text.position(), f"{layer}/{datatype}"))
    return found


def rows_of(top: db.Cell, height: int, dbu: float, asked: int | None) -> int:
    """Whole rows the top cell's bounding box spans (its bottom within half a row of y = 0); --rows must agree."""
    box = top.bbox()
    if box.empty():
        raise RailsError(f"cell {top.name} is empty")
    if abs(box.bottom) * 2 >= height:
        raise RailsError(f"cell {top.name}: bottom at y_um = {box.bottom * dbu:.3f}, not within half a row of 0")
    rows = round(box.top / height)
    if rows < 1:
        raise RailsError(f"cell {top.name}: top at y_um = {box.top * dbu:.3f}, under half a row of {height * dbu:g} um")
    if asked is not None and asked != rows:
        raise RailsError(f"cell {top.name}: --rows {asked}, but its bounding box (y_um = {box.bottom * dbu:.3f} .. "
                         f"{box.top * dbu:.3f}) spans {rows} rows of {height * dbu:g} um")
    return rows


# ---------------------------------------------------------------- joining


class Pieces:
    """Union-find over the merged metal shapes (nodes numbered layer by layer)."""

    def __init__(self, count: int) -> None:
        self.parent = list(range(count))

    def find(self, node: int) -> int:
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, a: int, b: int) -> None:
        ra, rb = self.find(a), self.find(b)
        if ra != rb:
            self.parent[max(ra, rb)] = min(ra, rb)


def _buckets(box: db.Box, side: int) -> Iterator[tuple[int, int]]:
    """The buckets a box touches."""
    for i in range(box.left // side, box.right // side + 1):
        for j in range(box.bottom // side, box.top // side + 1):
            yield i, j


def overlapping(cuts: list[db.Polygon], shapes: list[db.Polygon], side: int) -> Iterator[tuple[int, int]]:
    """(cut, shape) index pairs that overlap by some area (touching edges do not join)."""
    bucket: dict[tuple[int, int], list[int]] = defaultdict(list)
    for index, shape in enumerate(shapes):
        for key in _buckets(shape.bbox(), side):
            bucket[key].append(index)
    for c, cut in enumerate(cuts):
        near = sorted({s for key in _buckets(cut.bbox(), side) for s in bucket.get(key, ())})
        for s in near:
            if cut.bbox().overlaps(shapes[s].bbox()) and not (db.Region(cut) & db.Region(shapes[s])).is_empty():
                yield c, s


def rail_pieces(met1: list[db.Polygon], first: int, rows: int, height: int, span: db.Box,
                dbu: float) -> list[RailPiece]:
    """The met1 shapes that cover each rail line y = k x height along some x (strictly inside, not at an edge)."""
    found = []
    for k in range(rows + 1):
        y = k * height
        band = db.Region(db.Box(span.left - 1, y - 1, span.right + 1, y + 1))
        for index, shape in enumerate(met1):
            box = shape.bbox()
            if not box.bottom < y < box.top:
                continue
            across = [p.bbox() for p in (db.Region(shape) & band).each() if p.bbox().height() == 2]
            if across:
                x0, x1 = min(b.left for b in across), max(b.right for b in across)
                found.append(RailPiece("VGND" if k % 2 == 0 else "VPWR", k, round(y * dbu, 6),
                                       round(x0 * dbu, 6), round(x1 * dbu, 6), first + index))
    return found


# ---------------------------------------------------------------- the check


def check(path: Path, cell: str, row_height_um: float, rows: int | None = None) -> Result:
    """Read the GDS and judge its supply rails and straps on metal alone."""
    layout, top = read(path, cell)
    dbu = layout.dbu
    height = round(row_height_um / dbu)
    if height <= 0:
        raise RailsError(f"row height {row_height_um} um is not above 0")
    rows = rows_of(top, height, dbu, rows)
    shapes = {name: list(region(layout, top, pairs).each()) for name, pairs in CONDUCTORS.items()}
    first, count = {}, 0
    for name, polygons in shapes.items():
        first[name] = count
        count += len(polygons)
    pieces = Pieces(count)
    side = max(1, round(BUCKET_UM / dbu))
    for name, ((layer, datatype), (below, above)) in CUTS.items():
        cuts = list(region(layout, top, ((layer, datatype),)).each())
        joined: dict[int, list[int]] = defaultdict(list)
        for layer_name in (below, above):
            for c, s in overlapping(cuts, shapes[layer_name], side):
                joined[c].append(first[layer_name] + s)
        for nodes in joined.values():
            for node in nodes[1:]:
                pieces.join(nodes[0], node)

    failures: list[str] = []
    rails = rail_pieces(shapes["met1"], first["met1"], rows, height, top.bbox(), dbu)
    missing_lines = [k for k in range(rows + 1) if not any(r.k == k for r in rails)]
    for k in missing_lines:
        failures.append(f"no rail: no met1 covers y_um = {k * height * dbu:.3f} "
                        f"(rail line k = {k}, {'VGND' if k % 2 == 0 else 'VPWR'})")

    straps: dict[tuple[str, int], Strap] = {}
    off_metal = []
    for net, point, on in labels(layout, top, STRAP_LABELS):
        under = [i for i, shape in enumerate(shapes["met2"]) if shape.inside(point)]
        if not under:
            off_metal.append(f"label off metal: {net} at x_um = {point.x * dbu:.3f}, y_um = {point.y * dbu:.3f} "
                             f"on {on} is on no met2 shape")
        for i in under:
            b = shapes["met2"][i].bbox()
            straps[(net, i)] = Strap(net, (round(b.left * dbu, 6), round(b.bottom * dbu, 6),
                                           round(b.right * dbu, 6), round(b.top * dbu, 6)), first["met2"] + i)
    failures += off_metal
    for net in NETS:
        if not any(s.net == net for s in straps.values()):
            failures.append(f"no strap: no met2 shape labelled {net} (labels on 69/20, 69/16 or 69/5)")

    marks = []
    for layer_name, pairs in NET_LABELS.items():
        for net, point, _ in labels(layout, top, pairs):
            for i, shape in enumerate(shapes[layer_name]):
                if shape.inside(point):
                    marks.append(Mark(net, layer_name, round(point.x * dbu, 6), round(point.y * dbu, 6),
                                      first[layer_name] + i))

    strap_nets: dict[int, set[str]] = defaultdict(set)
    for strap in straps.values():
        strap_nets[pieces.find(strap.node)].add(strap.net)
    on_strap = {r for r in rails if r.net in strap_nets[pieces.find(r.node)]}
    for rail in sorted(rails, key=lambda r: (r.y_um, r.x0_um, r.x1_um)):
        if rail not in on_strap:
            failures.append(f"off strap: {rail.where()}: no {rail.net} strap on its metal")

    held: dict[int, list] = defaultdict(list)
    for item in [*rails, *straps.values(), *marks]:
        held[pieces.find(item.node)].append(item)
    shorts = [items for _, items in sorted(held.items()) if len({i.net for i in items}) > 1]
    for items in shorts:
        listed = "; ".join(i.where() for i in sorted(items, key=lambda i: (i.net, type(i).__name__, i.where())))
        failures.append(f"short: one metal piece holds VPWR and VGND: {listed}")

    figures: list[tuple[str, object]] = [
        ("cell", cell), ("rows", rows), ("row_height_um", round(height * dbu, 6)), ("rail_lines", rows + 1),
        ("rail_lines_missing", len(missing_lines)), ("rail_pieces", len(rails)),
        ("rail_pieces_vgnd", sum(r.net == "VGND" for r in rails)),
        ("rail_pieces_vpwr", sum(r.net == "VPWR" for r in rails)),
        ("rail_pieces_on_strap", len(on_strap)), ("rail_pieces_off_strap", len(rails) - len(on_strap)),
        ("straps_vpwr", sum(s.net == "VPWR" for s in straps.values())),
        ("straps_vgnd", sum(s.net == "VGND" for s in straps.values())),
        ("labels_off_metal", len(off_metal)), ("net_labels_on_li1_met1", len(marks)), ("shorts", len(shorts)),
        ("metal_pieces", len({pieces.find(n) for n in range(count)})), ("failures", len(failures)),
        ("result", "fail" if failures else "pass"),
    ]
    return Result(figures, failures)


def default_row_height() -> float:
    """Row height from the rule table: row_tracks x track_um."""
    table = rules.load()
    return round(table.row_tracks() * table.grid("track_um"), 6)


def main(argv: list[str]) -> int:
    """python -m ignel rails GDS --cell TOP [--rows N] [--row-height UM]: exit 1 on any failure."""
    parser = argparse.ArgumentParser(prog="python -m ignel rails",
                                     description="Every VPWR and VGND rail piece joined to its strap on metal alone "
                                                 "(li1, mcon, met1, via, met2; finding R17).")
    parser.add_argument("gds", help="the GDS to check")
    parser.add_argument("--cell", required=True, help="the top cell (flattened)")
    parser.add_argument("--rows", type=int, help="rows the cell must span (default: as many as its bounding box spans)")
    parser.add_argument("--row-height", type=float, help="row height in um (default: the rule table's row_tracks x track_um)")
    args = parser.parse_args(argv)
    height = default_row_height() if args.row_height is None else args.row_height
    result = check(Path(args.gds), args.cell, height, args.rows)
    for name, value in result.figures:
        print(f"{name} = {value}")
    for line in result.failures:
        print(f"fail: {line}")
    return 1 if result.failures else 0
