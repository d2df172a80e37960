"""Views of a stack of bit slices: its GDS (the routed slice's references abutted, labelled in its top cell) and LEF.

Ignel: architecture, section 6. Bit j of the stack is a reference at y = j x the slice height, none flipped: each
slice runs VGND ... VGND, so the VGND rail between two bits and the strap vias on it are the same shapes in both.
The references are of a copy of the slice's top cell without its labels and pin shapes (the leaves under it keep
theirs): flattened by KLayout or gdstk, bit 0's "a0" and bit 1's "a0" would be two nets of one name. The stack's own
labels stand in its top cell with the stack's port name (a0[1] is bit 1's a0), each over a copy of the slice's pin
shape it stood on: a side pin of every bit, a crossing pin on the bottom edge of bit 0 and on the top edge of the top
bit, and every VPWR and VGND strap of every bit. Its LEF (CLASS BLOCK) is read from that GDS by the block LEF
writer (ignel.views.block_lef), SIZE the slice's width by bits x its height.
"""
from __future__ import annotations

import argparse
from pathlib import Path

import gdstk

from ignel import slice as slice_mod, spec as spec_mod
from ignel.slice import SliceError

GENERATOR = "python -m ignel views stack-gds (ignel.views.stack)"
LEF_GENERATOR = "python -m ignel views stack-lef (ignel.views.stack, ignel.views.block_lef)"
UNLABELLED = "_unlabelled"  # the suffix of the label-free copy of the slice's top cell
EDGE_UM = 0.5  # a crossing label lies within this of the bottom (y = 0) or top (y = height) edge of the slice
METALS = {67: "li1", 68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"}  # sky130A GDS layer numbers
PIN = 16  # the pin purpose's GDS datatype on each metal (met2 pin: 69/16)


def label_edge(label: gdstk.Label, height: float) -> str:
    """'bottom' or 'top': the edge of the slice a crossing label stands on; a label far from both fails."""
    y = label.origin[1]
    if abs(y) <= EDGE_UM:
        return "bottom"
    if abs(y - height) <= EDGE_UM:
        return "top"
    raise SliceError(f"label {label.text} at y = {y:.3f} um is on neither edge of a slice {height} um tall")


def pin_shapes(top: gdstk.Cell, label: gdstk.Label) -> list[gdstk.Polygon]:
    """The pin shapes of the label's metal in the slice's top cell that hold the label; a label on none fails."""
    found = [p for p in top.polygons if p.layer == label.layer and p.datatype == PIN and p.contain(label.origin)]
    if not found:
        x, y = label.origin
        raise SliceError(f"label {label.text} at ({x:.3f}, {y:.3f}) um stands on no {METALS.get(label.layer, label.layer)}"
                         f" pin shape ({label.layer}/{PIN}) of the slice's top cell")
    return found


def stack_labels(top: gdstk.Cell, bit: slice_mod.Slice, built: slice_mod.Slice,
                 height: float) -> list[tuple[gdstk.Label, list[gdstk.Polygon]]]:
    """The stack's labels and their pin shapes: each of the slice's labels on the stack's edges, with its pin
    shapes, moved to its bit and named by the stack."""
    count = len(built.leaves)
    found = []
    for j, instance in enumerate(built.leaves):
        pins = dict(instance.pins)
        for label in top.labels:
            if label.text in slice_mod.RAILS:
                name = label.text
            else:
                port = bit.port(label.text)
                if port.edge not in ("left", "right"):
                    edge = label_edge(label, height)
                    if (edge, j) not in (("bottom", 0), ("top", count - 1)):
                        continue
                name = pins[label.text]
            x, y = label.origin
            shapes = [shape.copy().translate(0, j * height) for shape in pin_shapes(top, label)]
            found.append((gdstk.Label(name, (x, y + j * height), label.anchor, label.rotation, label.magnification,
                                      label.x_reflection, label.layer, label.texttype), shapes))
    return found


def check_labels(labels: list[gdstk.Label], built: slice_mod.Slice, height: float) -> None:
    """Every port of the stack labelled on each of its pins (a side pin, or each edge it crosses), and both
    supplies labelled; the stack's height is len(built.leaves) x height."""
    total = len(built.leaves) * height
    seen: dict[str, set[str]] = {}
    for label in labels:
        port = next((p for p in built.ports if p.name == label.text), None)
        side = port is not None and port.edge in ("left", "right")
        seen.setdefault(label.text, set()).add("side" if side or port is None else label_edge(label, total))
    for rail in slice_mod.RAILS:
        if rail not in seen:
            raise SliceError(f"{built.name}: no {rail} label in the slice's top cell")
    for port in built.ports:
        want = {"side"} if port.edge in ("left", "right") else {edge for edge, _ in port.crossings()}
        missing = want - seen.get(port.name, set())
        if missing:
            raise SliceError(f"{built.name}: port {port.name} has no label on its {', '.join(sorted(missing))} pin "
                             "(the slice's top cell lacks it)")


def stack_gds(source: gdstk.Library, bit: slice_mod.Slice, built: slice_mod.Slice, height: float) -> gdstk.Library:
    """The stack's GDS from the routed slice's library: the slice's cells, its label-free copy, the stack's top cell."""
    tops = [cell for cell in source.top_level() if cell.name == bit.name]
    if not tops:
        found = ", ".join(cell.name for cell in source.top_level()) or "none"
        raise SliceError(f"no top cell {bit.name} in the slice's GDS (top cells: {found})")
    top = tops[0]
    body = top.copy(bit.name + UNLABELLED)
    body.remove(*body.labels, *(p for p in body.polygons if p.layer in METALS and p.datatype == PIN))
    library = gdstk.Library(built.name, unit=source.unit, precision=source.precision)
    for cell in top.dependencies(True):
        library.add(cell)
    stacked = gdstk.Cell(built.name)
    for j in range(len(built.leaves)):
        stacked.add(gdstk.Reference(body, (0, j * height)))
    pins = stack_labels(top, bit, built, height)
    check_labels([label for label, _ in pins], built, height)
    for label, shapes in pins:
        stacked.add(*shapes, label)
    library.add(body, stacked)
    return library


def stack_lef(gds: Path, spec: spec_mod.SliceSpec) -> str:
    """The LEF of the stack in gds: its ports in order with their directions, the pins and OBS of its GDS."""
    from ignel.views import block_lef
    built = slice_mod.stack(slice_mod.bit_slice(spec.bits))
    layout, top = block_lef.read_top(gds, built.name)
    taken = block_lef.pins(layout, top, gds)
    ports = [(port.name, port.direction.upper()) for port in built.ports]
    text = block_lef.macro(built.name, spec.width_um, round(len(built.leaves) * spec.height_um, 6), ports, taken,
                           block_lef.obstructions(layout, top, taken), str(gds))
    head, _, rest = text.partition("\n")
    return f"# {built.name}: written by {LEF_GENERATOR} from {gds}; do not edit\n{rest}"


def lef_main(argv: list[str]) -> int:
    """python -m ignel views stack-lef [--gds GDS] [--spec FILE] [--out LEF]: write the two-bit stack's LEF."""
    parser = argparse.ArgumentParser(prog="python -m ignel views stack-lef")
    parser.add_argument("--gds", default="build/slices/ignel_add4_bit2.gds", help="the stack's GDS")
    parser.add_argument("--spec", default="specs/add4.toml", help="the slice spec (default specs/add4.toml)")
    parser.add_argument("--out", default="build/lef/ignel_add4_bit2.lef", help="the LEF to write")
    args = parser.parse_args(argv)
    text = stack_lef(Path(args.gds), spec_mod.read(args.spec))
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(out)
    return 0


def main(argv: list[str]) -> int:
    """python -m ignel views stack-gds [--slice GDS] [--spec FILE] [--out GDS]: write the two-bit stack's GDS."""
    parser = argparse.ArgumentParser(prog="python -m ignel views stack-gds")
    parser.add_argument("--slice", default="build/slices/ignel_add4_bit.gds",
                        help="the routed slice's GDS, top cell ignel_add4_bit (default build/slices/ignel_add4_bit.gds)")
    parser.add_argument("--spec", default="specs/add4.toml",
                        help="the slice spec: bits and the slice height (default specs/add4.toml)")
    parser.add_argument("--out", default="build/slices/ignel_add4_bit2.gds", help="the stack's GDS")
    args = parser.parse_args(argv)
    path = Path(args.slice)
    if not path.is_file():
        raise SliceError(f"{path}: no GDS of the routed slice (make slices)")
    try:
        source = gdstk.read_gds(str(path))
    except Exception as error:  # gdstk raises plain RuntimeError or OSError on a file it cannot read
        raise SliceError(f"{path}: not a GDS file gdstk can read ({error})") from error
    spec = spec_mod.read(args.spec)
    bit = slice_mod.bit_slice(spec.bits)
    built = slice_mod.stack(bit)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    stack_gds(source, bit, built, spec.height_um).write_gds(str(out))
    print(out)
    return 0
