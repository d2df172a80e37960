"""Draw step: rectangles from the columns, the routes and the rule table, written as GDS with gdstk."""
from __future__ import annotations

import argparse
import dataclasses
from collections import defaultdict
from pathlib import Path

import gdstk

from ignel import netlist, order as order_mod, route as route_mod
from ignel.plan import (Frame, FrameError, Order, Route, contact_y, diffusion_rows, load_plan, plan_path, save_plan,
                        tap_half)
from ignel.rules import Rules, load, nm

# sky130 GDS layers (layer, datatype), by the kit's layer names
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon1": (66, 44),
    "npc": (95, 20), "li1": (67, 20), "li1.label": (67, 5), "li1.pin": (67, 16), "mcon": (67, 44),
    "met1": (68, 20), "met1.label": (68, 5), "met1.pin": (68, 16), "nsdm": (93, 44), "psdm": (94, 20),
    "prBoundary": (235, 4),
}
RAIL_WIDTH_NM = 480  # met1 rail width (architecture, section 3: from the slice spec; sky130hd's 0.48 um)

Rect = tuple[int, int, int, int]  # x0, y0, x1, y1 in nm


class DrawError(RuntimeError):
    """The leaf cannot be drawn within the rule table."""


@dataclasses.dataclass
class Geometry:
    """The derived numbers of one leaf frame, all in nm."""

    column: int
    half: int
    track: int
    width: int
    height: int
    ndiff: tuple[int, int]
    pdiff: tuple[int, int]
    tap_half: int
    tap_inset: int
    nwell_bottom: int


def geometry(frame: Frame, r: Rules, wn: float, wp: float) -> Geometry:
    """Vertical plan of the leaf: taps under the rails, each diffusion row next to its tap, n-well above the middle."""
    least = r.value("difftap.2")
    for kind, w in (("n", wn), ("p", wp)):
        if nm(w) < nm(least):
            raise DrawError(f"{kind} row width {w:g} um is below difftap.2 ({least:g} um)")
    column, track = nm(r.grid("column_um")), nm(r.grid("track_um"))
    half = column // 2
    height = frame.tracks * track
    space = nm(r.value("difftap.3"))
    try:
        ndiff, pdiff = diffusion_rows(frame.tracks, frame.n_track, frame.p_track, r, wn, wp)
    except FrameError as error:
        raise DrawError(str(error)) from None
    # taps stop short of the cell edge: abutted taps keep difftap.3, and a lone leaf's n-well
    # (which ends at the cell edge) still encloses its n+ tap by difftap.10
    tap_inset = max(-(-space // 2 // 5) * 5, nm(r.value("difftap.10")))
    low = ndiff[1] + nm(r.value("difftap.9"))
    high = pdiff[0] - nm(r.value("difftap.8"))
    if low > high:
        raise DrawError("no room for the n-well edge between the rows (difftap.8, difftap.9)")
    nwell_bottom = max(low, min(high, height // 2))
    width = frame.half_columns * half
    return Geometry(column, half, track, width, height, ndiff, pdiff, tap_half(r), tap_inset, nwell_bottom)


class Canvas:
    """Rectangles by layer, and labels."""

    def __init__(self) -> None:
        self.rects: dict[str, list[Rect]] = defaultdict(list)
        self.labels: list[tuple[str, str, int, int]] = []
        self.nets: dict[tuple[str, str], list[Rect]] = defaultdict(list)  # (layer, net) -> rectangles

    def add(self, layer: str, x0: int, y0: int, x1: int, y1: int, net: str | None = None) -> None:
        rect = (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.rects[layer].append(rect)
        if net:
            self.nets[layer, net].append(rect)

    def box(self, layer: str, x: int, y: int, w: int, h: int, net: str | None = None) -> None:
        """A rectangle of w by h centred on (x, y)."""
        self.add(layer, x - w // 2, y - h // 2, x + w - w // 2, y + h - h // 2, net)


def _rows(cell: netlist.Cell) -> tuple[float, float]:
    """The one width of each row; a leaf with mixed widths in a row is not drawn."""
    widths = {kind: {d.w for d in cell.row(kind)} for kind in "np"}
    for kind, found in widths.items():
        if len(found) != 1:
            raise DrawError(f"{cell.name}: {kind} row has widths {sorted(found)}; one width a row is drawn")
    return widths["n"].pop(), widths["p"].pop()


def draw_devices(c: Canvas, g: Geometry, frame: Frame, order: Order, r: Rules) -> None:
    """Diffusion strips, gate poly, taps, wells and implants."""
    reach = g.half // 1 + nm(r.value("licon.1")) // 2 + nm(r.value("licon.5a"))  # gate centre to contacted end
    end_cap = nm(r.value("poly.8"))
    for kind, (lo, hi) in (("n", g.ndiff), ("p", g.pdiff)):
        start = None
        for i, column in enumerate(order.columns + [None]):
            slot = getattr(column, kind) if column else None
            if slot is not None and start is None:
                start = i
            if slot is None and start is not None:
                x0 = frame.gate_x(start) * g.half - reach
                x1 = frame.gate_x(i - 1) * g.half + reach
                c.add("diff", x0, lo, x1, hi)
                start = None
    poly_w = nm(r.value("poly.1a"))
    for i, column in enumerate(order.columns):
        if not column.gate:
            continue
        # one poly line through both rows, also where a column holds one device: its poly contact
        # sits between the rows (the order puts diffusion breaks around such a column)
        x = frame.gate_x(i) * g.half
        c.add("poly", x - poly_w // 2, g.ndiff[0] - end_cap, x + poly_w // 2, g.pdiff[1] + end_cap)
    draw_wells(c, g, r)


def draw_wells(c: Canvas, g: Geometry, r: Rules) -> None:
    """Taps under the rails (where the leaf is wide enough for a plug), implant stripes and the n-well."""
    n_imp, p_imp = nm(r.value("nsd.5a")), nm(r.value("psd.5a"))
    if g.width - 2 * g.tap_inset >= nm(r.value("licon.1")) + 2 * nm(r.value("licon.7")):
        c.add("tap", g.tap_inset, -g.tap_half, g.width - g.tap_inset, g.tap_half)
        c.add("tap", g.tap_inset, g.height - g.tap_half, g.width - g.tap_inset, g.height + g.tap_half)
    c.add("psdm", 0, -g.tap_half - p_imp, g.width, g.tap_half + p_imp)
    c.add("nsdm", 0, g.height - g.tap_half - n_imp, g.width, g.height + g.tap_half + n_imp)
    c.add("nsdm", 0, g.ndiff[0] - n_imp, g.width, g.ndiff[1] + n_imp)
    c.add("psdm", 0, g.pdiff[0] - p_imp, g.width, g.pdiff[1] + p_imp)
    c.add("nwell", 0, g.nwell_bottom, g.width, g.height + g.tap_half + nm(r.value("difftap.10")))


def draw_rails(c: Canvas, g: Geometry, r: Rules) -> int:
    """li1 and met1 rails on both edges, plugs (tap licon1) and mcons along them; returns the plug count per rail."""
    licon, mcon = nm(r.value("licon.1")), nm(r.value("ct.1"))
    li = nm(r.value("li.1"))
    plugs = 0
    for y, rail in ((0, "VGND"), (g.height, "VPWR")):
        # plugs and mcons stand on the column boundaries, a grid every row shares, so that
        # rows that meet on a rail put their mcons on the same places (ct.2)
        places = range(g.column, g.width - g.column + 1, g.column)
        if places:  # a one-column leaf has no plug, so no li1 rail either: its met1 rail carries the supply
            c.add("li1", 0, y - li // 2, g.width, y + li - li // 2, rail)
        c.add("met1", 0, y - RAIL_WIDTH_NM // 2, g.width, y + RAIL_WIDTH_NM // 2, rail)
        for x in places:
            c.box("licon1", x, y, licon, licon)
            c.box("mcon", x, y, mcon, mcon)
        plugs = len(places)
    c.add("met1.pin", 0, -RAIL_WIDTH_NM // 2, g.width, RAIL_WIDTH_NM // 2)
    c.add("met1.pin", 0, g.height - RAIL_WIDTH_NM // 2, g.width, g.height + RAIL_WIDTH_NM // 2)
    c.labels.append(("met1.label", "VGND", g.width // 2, 0))
    c.labels.append(("met1.label", "VPWR", g.width // 2, g.height))
    return plugs


def _at(g: Geometry, node: tuple[int, int, str]) -> tuple[int, int]:
    return node[0] * g.half, node[1] * g.track


def draw_wires(c: Canvas, g: Geometry, rt: Route, order: Order, r: Rules) -> tuple[dict, dict]:
    """Contacts, poly contacts and the routed li1/met1/mcon; returns li1 rectangles per net."""
    licon, li, mcon = nm(r.value("licon.1")), nm(r.value("li.1")), nm(r.value("ct.1"))
    li_pad = licon + 2 * nm(r.value("li.5"))
    m1 = nm(r.value("m1.1"))
    m1_pad = (mcon + 2 * nm(r.value("m1.5")), mcon + 2 * nm(r.value("m1.4")))
    poly_pad = (licon + 2 * nm(r.value("licon.8")), licon + 2 * nm(r.value("licon.8a")))
    npc = licon + 2 * nm(r.value("licon.15"))
    li_net: dict[str, list[Rect]] = defaultdict(list)

    def li_box(net: str, x: int, y: int, w: int, h: int) -> None:
        c.box("li1", x, y, w, h, net)
        li_net[net].append(c.rects["li1"][-1])

    # a diffusion contact sits li.5 toward its rail, its pad running up and down; a poly contact's pad
    # runs along its track (route.pad_zone)
    for net, hx, t in rt.sd_contacts:
        x, y = hx * g.half, contact_y(t, route_mod.rail_side(rt.frame, t), r)
        c.box("licon1", x, y, licon, licon)
        li_box(net, x, y, li, li_pad)
    gates = {}
    for col, t in rt.poly_contacts.items():
        x, y = Frame.gate_x(rt.frame, col) * g.half, t * g.track
        c.box("licon1", x, y, licon, licon)
        c.box("poly", x, y, *poly_pad)
        c.box("npc", x, y, npc, npc)
        li_box(order.columns[col].gate, x, y, li_pad, li)
        gates[col] = (x, y)
    for net, segments in rt.segments.items():
        for a, b in segments:
            (xa, ya), (xb, yb) = _at(g, a), _at(g, b)
            if a[2] == "li1":
                c.add("li1", min(xa, xb) - li // 2, min(ya, yb) - li // 2, max(xa, xb) + li // 2, max(ya, yb) + li // 2, net)
                li_net[net].append(c.rects["li1"][-1])
            else:
                c.add("met1", min(xa, xb) - m1 // 2, min(ya, yb) - m1 // 2, max(xa, xb) + m1 // 2, max(ya, yb) + m1 // 2, net)
    for net, vias in rt.vias.items():
        for hx, t in vias:
            x, y = hx * g.half, t * g.track
            c.box("mcon", x, y, mcon, mcon)
            c.box("met1", x, y, *m1_pad, net)
            li_box(net, x, y, li, li)
    return li_net, gates


def close_gaps(c: Canvas, r: Rules) -> None:
    """Fill the notches and gaps of each net's li1 and met1 narrower than the layer's spacing (li.3, m1.2).

    Two shapes of one net closer than the spacing break the rule as two nets would; a closing (grow
    by half the spacing, then shrink back) fills such gaps and nothing else.
    """
    import klayout.db as kdb
    for layer, rule in (("li1", "li.3"), ("met1", "m1.2")):
        half = nm(r.value(rule)) // 2 + 1
        keys = [key for key in c.nets if key[0] == layer]
        kept = [rect for rect in c.rects[layer] if not any(rect in c.nets[key] for key in keys)]
        c.rects[layer] = kept
        for key in keys:
            region = kdb.Region()
            for x0, y0, x1, y1 in c.nets[key]:
                region.insert(kdb.Box(x0, y0, x1, y1))
            closed = region.merged().sized(half).sized(-half)
            rects = []
            for poly in closed.decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids).each():
                box = poly.bbox()
                rects.append((box.left, box.bottom, box.right, box.top))
            c.nets[key] = rects
            c.rects[layer].extend(rects)


def pin_labels(c: Canvas, cell: netlist.Cell, li_net: dict[str, list[Rect]]) -> None:
    """A li1 pin shape and label for each signal port, on the net's poly contact pad or its first li1 shape."""
    for port in cell.ports:
        if port in ("VPWR", "VGND"):
            continue
        shapes = li_net.get(port)
        if not shapes:
            raise DrawError(f"{cell.name}: port {port} has no li1 shape to carry its pin")
        for rect in shapes:
            c.add("li1.pin", *rect)
        x0, y0, x1, y1 = shapes[-1]
        c.labels.append(("li1.label", port, (x0 + x1) // 2, (y0 + y1) // 2))


def write_gds(c: Canvas, name: str, path: Path) -> Path:
    """Write the canvas as one GDS cell named after the leaf."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    top = lib.new_cell(name)
    for layer, rects in c.rects.items():
        lay, dt = LAYERS[layer]
        for x0, y0, x1, y1 in rects:
            top.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=lay, datatype=dt))
    for layer, text, x, y in c.labels:
        lay, dt = LAYERS[layer]
        top.add(gdstk.Label(text, (x / 1000, y / 1000), layer=lay, texttype=dt))
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(path))
    return path


@dataclasses.dataclass
class Drawn:
    """A drawn leaf: its canvas, frame, geometry and route."""

    cell: netlist.Cell
    order: Order
    route: Route
    geometry: Geometry
    canvas: Canvas
    plugs: int


def draw(cell: netlist.Cell, order: Order | None = None, route: Route | None = None,
         r: Rules | None = None) -> Drawn:
    """Order, route and draw one leaf."""
    r = r or load()
    if order is None:
        route_mod.progress(f"draw {cell.name}: order (CP-SAT)")
        order = order_mod.solve(cell, r)
        route_mod.progress(f"draw {cell.name}: order {order.status.lower()}, {len(order.columns)} columns, "
                           f"{order.breaks} diffusion break(s)")
    if route is None:
        route_mod.progress(f"draw {cell.name}: route (negotiated start, then CP-SAT)")
        route = route_mod.solve(cell, order, r=r)
    wn, wp = _rows(cell)
    g = geometry(route.frame, r, wn, wp)
    c = Canvas()
    c.add("prBoundary", 0, 0, g.width, g.height)
    draw_devices(c, g, route.frame, order, r)
    plugs = draw_rails(c, g, r)
    draw_wires(c, g, route, order, r)
    close_gaps(c, r)
    pin_labels(c, cell, {net: rects for (layer, net), rects in c.nets.items() if layer == "li1"})
    return Drawn(cell, order, route, g, c, plugs)


def draw_fill(name: str, columns: int, r: Rules | None = None) -> Drawn:
    """A fill leaf: rails, plugs where there is room, implant stripes and n-well, no device."""
    from ignel.threshold import CHOSEN, sizing
    r = r or load()
    tracks = r.row_tracks()
    frame = Frame(half_columns=2 * columns, tracks=tracks, n_track=2, p_track=tracks - 2,
                  gate_tracks=(), met1_tracks=())
    chosen = sizing(CHOSEN)  # rows and n-well where the leaves of the library's sizing have them
    if chosen.tracks != tracks:
        raise DrawError(f"the library's sizing {CHOSEN} is for {chosen.tracks} tracks, the rule table's row_tracks is {tracks}")
    g = geometry(frame, r, *chosen.row_widths())
    c = Canvas()
    c.add("prBoundary", 0, 0, g.width, g.height)
    draw_wells(c, g, r)
    plugs = draw_rails(c, g, r)
    cell = netlist.Cell(name, ["VPWR", "VGND"], [])
    return Drawn(cell, None, None, g, c, plugs)


def main(argv: list[str]) -> int:
    """python -m ignel draw CELL [--out build/gds/CELL.gds]."""
    parser = argparse.ArgumentParser(prog="python -m ignel draw")
    parser.add_argument("cell", help="the leaf to order, route and draw (a fill leaf is drawn without a plan)")
    parser.add_argument("--out", metavar="GDS", help="the GDS file to write (default: build/gds/CELL.gds); the plan goes to build/plan/CELL.json")
    args = parser.parse_args(argv)
    from ignel.threshold import FILLS
    out = Path(args.out or f"build/gds/{args.cell}.gds")
    if args.cell in FILLS:
        drawn = draw_fill(args.cell, FILLS[args.cell])
        write_gds(drawn.canvas, args.cell, out)
        print(f"{args.cell}: {drawn.geometry.width / 1000:g} x {drawn.geometry.height / 1000:g} um fill, written {out}")
        return 0
    cell = netlist.read(netlist.cell_path(args.cell))
    drawn = draw(cell)
    write_gds(drawn.canvas, args.cell, out)
    save_plan(drawn.order, drawn.route, plan_path(args.cell))
    print(f"{args.cell}: {drawn.geometry.width / 1000:g} x {drawn.geometry.height / 1000:g} um, "
          f"route {drawn.route.status}, written {out}")
    return 0


def redraw(cell_name: str, root: Path | str = ".") -> Drawn:
    """Draw a leaf again from its saved plan (no solver runs); a fill leaf needs no plan."""
    from ignel.threshold import FILLS
    if cell_name in FILLS:
        return draw_fill(cell_name, FILLS[cell_name])
    cell = netlist.read(netlist.cell_path(cell_name, root))
    order, rt = load_plan(plan_path(cell_name, root))
    return draw(cell, order, rt)
