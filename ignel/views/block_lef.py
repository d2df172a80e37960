"""Block LEF view: the abstract of a routed slice read from its GDS (CLASS BLOCK, pins, OBS).

Each label in the top cell on a metal's label purpose names a port; the pin-purpose shapes of that metal under the
port's labels are its PIN's PORTs, one PORT a shape (a net straight through the slice, as ki, has one on each edge).
VPWR and VGND are USE POWER and USE GROUND, on the shapes their labels stand on (the met2 straps). OBS covers every
other piece of li1, met1, met2 and met3: each layer's drawn metal, flattened, less the pin shapes, cut into
rectangles. SIZE is the slice's width and height (the spec); metal that reaches past it (the edge rails, the vias on
them) is kept in OBS as drawn.
"""
from __future__ import annotations

import argparse
from pathlib import Path

import klayout.db as db

from ignel import slice as slice_mod, spec as spec_mod

GENERATOR = "python -m ignel views blocklef"
# sky130A GDS layer numbers of the metals a block's LEF describes; datatypes: drawing, pin, label
METALS = {"li1": 67, "met1": 68, "met2": 69, "met3": 70}
DRAWING, PIN, LABEL = 20, 16, 5
SUPPLIES = {"VPWR": "POWER", "VGND": "GROUND"}


class LefError(ValueError):
    """A GDS that cannot be abstracted (missing, unreadable, a port unlabelled or a label on no pin shape)."""


Box = tuple[int, int, int, int]


def read_top(path: Path, name: str) -> tuple[db.Layout, db.Cell]:
    """The GDS's layout and its top cell name."""
    if not path.is_file():
        raise LefError(f"{path}: no GDS (make slices)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"{path}: cannot read: {error}") from None
    tops = [cell for cell in layout.top_cells() if cell.name == name]
    if not tops:
        raise LefError(f"{path}: no top cell {name} (top cells: {', '.join(c.name for c in layout.top_cells())})")
    return layout, tops[0]


def _boxes(region: db.Region) -> list[Box]:
    """A region cut into rectangles, in database units, sorted."""
    pieces = region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    found = []
    for polygon in pieces.each():
        if not polygon.is_box():
            raise LefError(f"a piece of metal at {polygon.bbox()} is not rectilinear")
        box = polygon.bbox()
        found.append((box.left, box.bottom, box.right, box.top))
    return sorted(found)


def pins(layout: db.Layout, top: db.Cell, path: Path) -> dict[str, list[tuple[str, Box]]]:
    """Each port's pin shapes (layer, box) by the label that names it: a label in the top cell on a metal's label
    purpose, over a pin-purpose shape of that metal that lies on its drawn metal."""
    found: dict[str, list[tuple[str, Box]]] = {}
    for layer, number in METALS.items():
        shapes = [s.box if s.is_box() else s.polygon.bbox() for s in top.shapes(layout.layer(number, PIN)).each()
                  if not s.is_text()]
        drawn = db.Region(top.begin_shapes_rec(layout.layer(number, DRAWING)))
        for text in (s.text for s in top.shapes(layout.layer(number, LABEL)).each() if s.is_text()):
            under = [b for b in shapes if b.contains(db.Point(text.x, text.y))]
            if len(under) != 1:
                raise LefError(f"{path}: label {text.string} at ({text.x / 1000:g}, {text.y / 1000:g}) um lies on "
                               f"{len(under)} {layer} pin shapes, not one")
            box = under[0]
            if not (db.Region(box) - drawn).is_empty():
                raise LefError(f"{path}: the {layer} pin shape of {text.string} at {box} is not all drawn {layer}")
            entry = (layer, (box.left, box.bottom, box.right, box.top))
            if entry not in found.setdefault(text.string, []):
                found[text.string].append(entry)
    return found


def obstructions(layout: db.Layout, top: db.Cell, taken: dict[str, list[tuple[str, Box]]]) -> dict[str, list[Box]]:
    """Each metal's drawn shapes, flattened, less the pin shapes, as rectangles."""
    found = {}
    for layer, number in METALS.items():
        region = db.Region(top.begin_shapes_rec(layout.layer(number, DRAWING)))
        for shapes in taken.values():
            for on, box in shapes:
                if on == layer:
                    region -= db.Region(db.Box(*box))
        boxes = _boxes(region)
        if boxes:
            found[layer] = boxes
    return found


def _um(v: int) -> str:
    return f"{v / 1000:.3f}"


def _rect(box: Box, indent: str) -> str:
    return f"{indent}RECT {_um(box[0])} {_um(box[1])} {_um(box[2])} {_um(box[3])} ;"


def macro(name: str, width_um: float, height_um: float, ports: list[tuple[str, str]],
          taken: dict[str, list[tuple[str, Box]]], obs: dict[str, list[Box]], source: str) -> str:
    """LEF text of a block: ports (name, DIRECTION) in order, then VPWR and VGND; every port must have a pin shape."""
    lines = [f"# {name}: written by {GENERATOR} from {source}; do not edit", "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;',
             'DIVIDERCHAR "/" ;', f"MACRO {name}", "  CLASS BLOCK ;", f"  FOREIGN {name} ;", "  ORIGIN 0.000 0.000 ;",
             f"  SIZE {width_um:.3f} BY {height_um:.3f} ;"]
    names = [port for port, _ in ports] + list(SUPPLIES)
    missing = [port for port in names if port not in taken]
    if missing:
        raise LefError(f"{source}: no labelled pin shape for port {', '.join(missing)}")
    strays = sorted(set(taken) - set(names))
    if strays:
        raise LefError(f"{source}: label {', '.join(strays)} names no port of {name}")
    for port, direction in ports + [(rail, "INOUT") for rail in SUPPLIES]:
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {SUPPLIES.get(port, 'SIGNAL')} ;"]
        for layer, box in sorted(taken[port], key=lambda item: (item[1][1], item[1][0], item[0])):
            lines += ["    PORT", f"      LAYER {layer} ;", _rect(box, "        "), "    END"]
        lines.append(f"  END {port}")
    lines.append("  OBS")
    for layer in METALS:
        if layer in obs:
            lines += [f"    LAYER {layer} ;", *(_rect(box, "      ") for box in obs[layer])]
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def slice_lef(gds: Path, spec: spec_mod.SliceSpec) -> str:
    """The LEF of the routed bit slice in gds: its ports and their directions from the slice's netlist."""
    built = slice_mod.bit_slice(spec.bits)
    layout, top = read_top(gds, built.name)
    taken = pins(layout, top, gds)
    ports = [(port.name, port.direction.upper()) for port in built.ports]
    return macro(built.name, spec.width_um, spec.height_um, ports, taken, obstructions(layout, top, taken), str(gds))


def main(argv: list[str]) -> int:
    """python -m ignel views blocklef [--gds FILE] [--spec FILE] [--out FILE]."""
    parser = argparse.ArgumentParser(prog="python -m ignel views blocklef", description=__doc__.splitlines()[0])
    parser.add_argument("--gds", default="build/slices/ignel_add4_bit.gds", help="the routed slice's GDS")
    parser.add_argument("--spec", default="specs/add4.toml", help="the slice spec (default specs/add4.toml)")
    parser.add_argument("--out", default="build/lef/ignel_add4_bit.lef", help="the LEF to write")
    args = parser.parse_args(argv)
    text = slice_lef(Path(args.gds), spec_mod.read(args.spec))
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(out)
    return 0

