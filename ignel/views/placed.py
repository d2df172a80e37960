"""Views of a placed slice: a DEF (every leaf FIXED, the crossing pins at their x) and a GDS of the leaves and fills.

The DEF is what the slice router starts from: rows of the ignel_ncl site (every second row flipped), the leaves and
fill leaves FIXED where the placement put them, the crossing pins on met2 at their spec x on the bottom and top
edges (FIXED), the operand and sum pins on met2 at the left and right edges (PLACED, at the track nearest their
first leaf pin: the router may move them), the supply straps as met2 SPECIALNETS joined by vias to every met1 rail
they cross, and every signal net. The GDS holds the placed leaves' own GDS under one top cell, rails joined along
each row by abutment (no wire yet).

Strap vias (finding R12): the rails lie at y = k x row height (k = 0 .. rows), VGND at even k, VPWR at odd k; each
strap has a via on every rail of its net, as many via cuts across the strap as via.1a, via.2 and m2.4 allow and as
many along the rail as via.1a, via.2 and via.4a allow. A via on an edge rail (k = 0 or rows) is centred on the slice
edge, so the slice that abuts there draws the same shapes.

Edge keep-outs: the router draws no met2 within m2.2 / 2 of the top and bottom edges, and no met3 within m3.2 / 2,
but over the crossing pins and the straps, which the abutting slice draws alike; so two slices stacked keep m2.2 and
m3.2 between their wires (DEF BLOCKAGES).
"""
from __future__ import annotations

import argparse
import dataclasses
import json
import math
import re
from pathlib import Path

import gdstk

from ignel import place, rules, slice as slice_mod, spec as spec_mod

DBU = 1000  # DEF units per um
GENERATOR = "python -m ignel views placed (ignel.views.placed)"


def _dbu(um: float) -> int:
    return round(um * DBU)


@dataclasses.dataclass(frozen=True)
class StrapVia:
    """A via of one strap (met1 rail to met2 strap): its cut array and its metal, in DEF units about its centre."""

    name: str
    columns: int     # cuts across the strap (x)
    rows: int        # cuts along the rail's width (y)
    cuts: tuple[tuple[int, int, int, int], ...]
    met1: tuple[int, int, int, int]
    met2: tuple[int, int, int, int]


def cuts_across(span_um: float, enclosure_um: float, kit: rules.Rules) -> int:
    """Via cuts (via.1a square, via.2 apart) that fit in a span with enclosure_um of metal at each end."""
    cut, space = kit.value("via.1a"), kit.value("via.2")
    return max(0, math.floor((span_um - 2 * enclosure_um + space) / (cut + space) + 1e-9))


def strap_via(net: str, strap_width_um: float, rail_width_um: float, kit: rules.Rules) -> StrapVia:
    """The via of a strap of strap_width_um onto a met1 rail of rail_width_um: as many cuts across the strap as
    m2.4 leaves room for (the strap runs on past the cuts, and the via's met2 keeps m2.5 along it), as many along the
    rail as via.4a does (the rail runs on past, and the via's met1 keeps via.5a along it)."""
    columns = cuts_across(strap_width_um, kit.value("m2.4"), kit)
    rows = cuts_across(rail_width_um, kit.value("via.4a"), kit)
    if columns < 1 or rows < 1:
        raise place.PlaceError(f"strap {net}: no via cut fits a {strap_width_um:g} um strap on a {rail_width_um:g} um "
                               "rail (via.1a, via.2, m2.4, via.4a)")
    cut, pitch = rules.nm(kit.value("via.1a")), rules.nm(kit.value("via.1a") + kit.value("via.2"))
    half_x, half_y = ((columns - 1) * pitch + cut) // 2, ((rows - 1) * pitch + cut) // 2
    if ((columns - 1) * pitch + cut) % 2 or ((rows - 1) * pitch + cut) % 2:
        raise place.PlaceError(f"strap {net}: the cut array's half width is off the 1 nm grid")
    cuts = tuple((-half_x + i * pitch, -half_y + j * pitch, -half_x + i * pitch + cut, -half_y + j * pitch + cut)
                 for j in range(rows) for i in range(columns))
    met1_x, met1_y = half_x + rules.nm(kit.value("via.5a")), half_y + rules.nm(kit.value("via.4a"))
    met2_x, met2_y = rules.nm(strap_width_um) // 2, half_y + rules.nm(kit.value("m2.5"))
    return StrapVia(f"strap_via_{net}", columns, rows, cuts, (-met1_x, -met1_y, met1_x, met1_y),
                    (-met2_x, -met2_y, met2_x, met2_y))


def rail_ys(rows: int, height_um: float) -> dict[str, list[float]]:
    """y of each supply's met1 rails in a slice of rows (the lowest row upright): VGND at even k, VPWR at odd k."""
    return {"VGND": [k * height_um for k in range(0, rows + 1, 2)],
            "VPWR": [k * height_um for k in range(1, rows + 1, 2)]}


def edge_keepouts(spans: list[tuple[int, int]], width: int) -> list[tuple[int, int]]:
    """x intervals of a band along an edge, from 0 to width, that leave out the spans (pins, straps) on that edge."""
    free, x = [], 0
    for lo, hi in sorted(spans):
        if lo > x:
            free.append((x, lo))
        x = max(x, hi)
    if x < width:
        free.append((x, width))
    return free


def blockages(built: slice_mod.Slice, spec: spec_mod.SliceSpec, width: int, top: int,
               kit: rules.Rules) -> list[str]:
    """The BLOCKAGES section: met2 and met3 keep-outs along the top and bottom edges, open over pins and straps."""
    half = _dbu(kit.value("m2.1") / 2)
    spans: dict[str, list[tuple[int, int]]] = {"bottom": [], "top": []}
    for port in built.ports:
        for edge, crossing in port.crossings():
            x = _dbu(spec.carry_x_um[crossing])
            spans[edge].append((x - half, x + half))
    for strap in spec.straps.values():
        x, w = _dbu(strap.x_um), _dbu(strap.width_um / 2)
        spans["bottom"].append((x - w, x + w))
        spans["top"].append((x - w, x + w))
    lines = []
    for layer, rule in (("met2", "m2.2"), ("met3", "m3.2")):
        band = _dbu(kit.value(rule) / 2)
        for edge, (y0, y1) in (("bottom", (0, band)), ("top", (top - band, top))):
            rects = " ".join(f"RECT ( {lo} {y0} ) ( {hi} {y1} )"
                             for lo, hi in edge_keepouts(spans[edge] if layer == "met2" else [], width))
            lines.append(f"    - LAYER {layer} {rects} ;")
    return [f"BLOCKAGES {len(lines)} ;", *lines, "END BLOCKAGES"]


def _box(box: tuple[int, int, int, int]) -> str:
    return f"( {box[0]} {box[1]} ) ( {box[2]} {box[3]} )"


def _vias(vias: list[StrapVia]) -> list[str]:
    """The VIAS section: each strap's via, its metal and cuts as rectangles."""
    lines = [f"VIAS {len(vias)} ;"]
    for via in vias:
        lines.append(f"    - {via.name}")
        lines.append(f"      + RECT met1 {_box(via.met1)}")
        lines += [f"      + RECT via {_box(cut)}" for cut in via.cuts]
        lines.append(f"      + RECT met2 {_box(via.met2)} ;")
    return [*lines, "END VIAS"]


def _leaf_y(placed: dict, leaves: dict[str, place.LeafView], built: slice_mod.Slice, net: str, height: float) -> float:
    """y in the slice of the first leaf pin on a net."""
    at = {p["name"]: p for p in placed["leaves"]}
    for leaf in built.leaves:
        for pin, on in leaf.pins:
            if on == net:
                y = leaves[leaf.cell].pins[pin].y
                row = at[leaf.name]["row"]
                return row * height + (height - y if row % 2 else y)
    raise place.PlaceError(f"{built.name}: port {net} is on no leaf pin")


def side_tracks(wanted: dict[str, float], pitch: float, tracks: int) -> dict[str, int]:
    """A track (y = pitch / 2 + k x pitch) for each side pin of one edge: the nearest free one to its leaf pin (the
    lower of two equally near), pins taken from the lowest y up (ties by name)."""
    taken: dict[str, int] = {}
    for name, y in sorted(wanted.items(), key=lambda item: (item[1], item[0])):
        want = round((y - pitch / 2) / pitch)
        free = [k for k in range(tracks) if k not in taken.values()]
        if not free:
            raise place.PlaceError(f"side pins: {len(wanted)} pins on an edge of {tracks} tracks")
        taken[name] = min(free, key=lambda k: (abs(k - want), k))
    return taken


def _pins(placed: dict, built: slice_mod.Slice, spec: spec_mod.SliceSpec,
          leaves: dict[str, place.LeafView]) -> list[str]:
    """The PINS section: crossings FIXED on met2 at their x, side pins PLACED at the edges."""
    half = _dbu(rules.load().value("m2.1") / 2)
    height = placed["row_height_um"]
    top = _dbu(placed["rows"] * height)
    right = _dbu(placed["columns"] * placed["column_um"])
    pitch = rules.load().grid("track_um")
    tracks = round(placed["rows"] * height / pitch)
    side = {}
    for edge in ("left", "right"):
        wanted = {p.name: _leaf_y(placed, leaves, built, p.name, height) for p in built.ports if p.edge == edge}
        side |= side_tracks(wanted, pitch, tracks)
    lines = []
    for port in built.ports:
        pins = []
        for edge, crossing in port.crossings():
            x = _dbu(spec.carry_x_um[crossing])
            rect = f"( {-half} 0 ) ( {half} {2 * half} )" if edge == "bottom" else f"( {-half} {-2 * half} ) ( {half} 0 )"
            name = top_pin(port.name) if edge == "top" and port.edge == "both" else port.name
            pins.append((name, f"+ LAYER met2 {rect} + FIXED ( {x} {0 if edge == 'bottom' else top} ) N"))
        if port.edge in ("left", "right"):
            y = _dbu(pitch / 2 + side[port.name] * pitch)
            x, rect = (0, f"( 0 {-half} ) ( {2 * half} {half} )") if port.edge == "left" else \
                (right, f"( {-2 * half} {-half} ) ( 0 {half} )")
            pins.append((port.name, f"+ LAYER met2 {rect} + PLACED ( {x} {y} ) N"))
        for name, shape in pins:
            lines += [f"    - {name} + NET {port.name} + DIRECTION {port.direction.upper()} + USE SIGNAL",
                      f"      + PORT {shape} ;"]
    return [f"PINS {len(lines) // 2} ;", *lines, "END PINS"]


def top_pin(name: str) -> str:
    """The DEF pin on the top edge of a net that crosses both edges (ki_top, lane_top[3]): OpenROAD's detailed
    router takes one pin a terminal, so a net straight through has two terminals."""
    return re.sub(r"^(\w+)", r"\1_top", name, count=1)


def def_text(placed: dict, built: slice_mod.Slice, spec: spec_mod.SliceSpec,
             leaves: dict[str, place.LeafView]) -> str:
    """The placed slice as DEF."""
    column = _dbu(placed["column_um"])
    height = _dbu(placed["row_height_um"])
    width = placed["columns"] * column
    top = placed["rows"] * height
    lines = [f"# {built.name}: written by {GENERATOR} from the placement of {place.GENERATOR}; do not edit",
             "VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', f"DESIGN {built.name} ;",
             f"UNITS DISTANCE MICRONS {DBU} ;", f"DIEAREA ( 0 0 ) ( {width} {top} ) ;"]
    for r in range(placed["rows"]):
        lines.append(f"ROW ROW_{r} ignel_ncl 0 {r * height} {'FS' if r % 2 else 'N'} "
                     f"DO {placed['columns']} BY 1 STEP {column} 0 ;")
    every = placed["leaves"] + placed["fills"]
    kit = rules.load()
    vias = {net: strap_via(net, spec.straps[net].width_um, spec.rail_width_um, kit) for net in ("VPWR", "VGND")}
    lines += _vias(list(vias.values()))
    lines.append(f"COMPONENTS {len(every)} ;")
    for p in every:
        lines.append(f"    - {p['name']} {p['cell']} + FIXED ( {p['column'] * column} {p['row'] * height} ) {p['orient']} ;")
    lines.append("END COMPONENTS")
    lines += _pins(placed, built, spec, leaves)
    lines += blockages(built, spec, width, top, kit)
    lines.append("SPECIALNETS 2 ;")
    rails = rail_ys(placed["rows"], placed["row_height_um"])
    for net, use in (("VPWR", "POWER"), ("VGND", "GROUND")):
        strap = spec.straps[net]
        x = _dbu(strap.x_um)
        lines.append(f"    - {net} ( * {net} ) + USE {use}")
        lines.append(f"      + ROUTED met2 {_dbu(strap.width_um)} ( {x} 0 ) ( {x} {top} )")
        lines += [f"      NEW met1 0 ( {x} {_dbu(y)} ) {vias[net].name}" for y in rails[net]]
        lines[-1] += " ;"
    lines.append("END SPECIALNETS")
    nets = built.nets()
    names = sorted(set(nets) | {p.name for p in built.ports})
    lines.append(f"NETS {len(names)} ;")
    for net in names:
        port = next((p for p in built.ports if p.name == net), None)
        members = [] if port is None else [f"( PIN {net} )"]
        if port is not None and port.edge == "both":
            members.append(f"( PIN {top_pin(net)} )")
        members += [f"( {leaf} {pin} )" for leaf, pin in nets.get(net, [])]
        lines.append(f"    - {net} {' '.join(members)} + USE SIGNAL ;")
    lines += ["END NETS", "END DESIGN", ""]
    return "\n".join(lines)


def gds(placed: dict, gds_folder: Path, name: str) -> gdstk.Library:
    """The placed leaves and fills under one top cell; each leaf's own GDS read from gds_folder."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = gdstk.Cell(name)
    column, height = placed["column_um"], placed["row_height_um"]
    cells: dict[str, gdstk.Cell] = {}
    for p in placed["leaves"] + placed["fills"]:
        if p["cell"] not in cells:
            path = gds_folder / f"{p['cell']}.gds"
            if not path.is_file():
                raise place.PlaceError(f"{path}: no GDS of this leaf (make leaves)")
            for cell in gdstk.read_gds(str(path)).cells:
                if cell.name not in cells:
                    cells[cell.name] = cell
                    library.add(cell)
        flipped = p["row"] % 2 == 1
        origin = (p["column"] * column, (p["row"] + 1) * height if flipped else p["row"] * height)
        top.add(gdstk.Reference(cells[p["cell"]], origin, x_reflection=flipped))
    library.add(top)
    return library


def drc_config(limits: Path, name: str, out: Path) -> str:
    """A throwaway signoff configuration that judges the placed GDS (leaves and fills, no wire) in drc only (kind,
    kit, corners: the adder's); the routed slice is judged in full by signoff/adder.toml."""
    import tomllib
    if not limits.is_file():
        raise place.PlaceError(f"{limits}: no limits file (the adder's kind, kit and corners)")
    with limits.open("rb") as handle:
        table = tomllib.load(handle)
    lines = [f"# throwaway configuration: written by {GENERATOR}; do not edit",
             f"# the placed slice (leaves and fills, no wire) in drc only: signoff run {out} --only drc",
             f"# kind, kit and corners are those of {limits}", f'kind = "{table["kind"]}"', f'kit = "{table["kit"]}"']
    for corner in table["corner"]:
        lines += ["", "[[corner]]"] + [f"{key} = {json.dumps(value)}" for key, value in corner.items()]
    lines += ["", "[library]", f'cells = ["{name}"]', f'layout = "{out.parent}/{{cell}}.placed.gds"',
              'schematic = "build/cdl/{cell}.cdl"', ""]
    return "\n".join(lines)


def main(argv: list[str]) -> int:
    """python -m ignel views placed --placement FILE [--spec FILE] [--lef DIR] [--gds DIR] --out DIR."""
    parser = argparse.ArgumentParser(prog="python -m ignel views placed")
    parser.add_argument("--placement", required=True, help="the placement (python -m ignel place --out)")
    parser.add_argument("--spec", default="specs/add4.toml", help="the slice spec (default specs/add4.toml)")
    parser.add_argument("--lef", default="lef", help="folder of the leaves' LEF (default lef)")
    parser.add_argument("--gds", default="build/gds", help="folder of the leaves' GDS (default build/gds)")
    parser.add_argument("--out", default="build/slices",
                        help="folder for NAME.def, NAME.placed.gds and the drc configuration placed.toml")
    args = parser.parse_args(argv)
    path = Path(args.placement)
    if not path.is_file():
        raise place.PlaceError(f"{path}: no placement (python -m ignel place --out {path})")
    placed = json.loads(path.read_text())
    spec = spec_mod.read(args.spec)
    built = slice_mod.bit_slice(spec.bits)
    if placed.get("slice") != built.name:
        raise place.PlaceError(f"{path}: a placement of {placed.get('slice')!r}, not {built.name}")
    leaves = place.views(built, Path(args.lef), spec.column_um)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{built.name}.def").write_text(def_text(placed, built, spec, leaves))
    gds(placed, Path(args.gds), built.name).write_gds(str(out / f"{built.name}.placed.gds"))
    config = out / "placed.toml"
    config.write_text(drc_config(Path("signoff/adder.limits.toml"), built.name, config))
    for path in (out / f"{built.name}.def", out / f"{built.name}.placed.gds", config):
        print(path)
    return 0
