"""GDS of the routed block: the DEF's wires, vias and pins over the leaves' own GDS (KLayout).

Each pin is labelled with its net's name (a net with two pins, as the slice's ki and ki_top, carries one label on
each). With --supply-pins LAYER, every special-net wire on that layer (the slice's supply straps) is drawn as a pin
of its net too, labelled with the net's name.
"""

from __future__ import annotations

import argparse
import glob
import os
import re
import sys
from pathlib import Path

import klayout.db as db

# sky130A layers (GDS layer, datatype) of each LEF routing and cut layer: drawing, pin and label purposes
DRAWING: dict[str, tuple[int, int]] = {
    "li1": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20),
}
PIN_DATATYPE = 16
LABEL_DATATYPE = 5
# layers the DEF reader makes that the GDS leaves out: the die outline
IGNORED = {"OUTLINE"}


def reader_options(lefs: list[str]) -> db.LoadLayoutOptions:
    """DEF reader options: technology and leaf LEFs, named layers, pins and labels apart."""
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.lef_files = [os.path.abspath(lef) for lef in lefs]
    config.read_lef_with_def = False
    config.produce_cell_outlines = False
    config.produce_labels = True
    config.labels_suffix = ".LABEL"
    config.produce_pins = True
    config.pins_suffix = ".PIN"
    config.produce_blockages = False  # routing keep-outs are no layout
    return options


def read_def(path: str, lefs: list[str]) -> db.Layout:
    """Read the routed DEF; its top cell is the block."""
    layout = db.Layout()
    try:
        layout.read(path, reader_options(lefs))
    except RuntimeError as error:
        raise SystemExit(f"merge_gds: cannot read {path}: {error}") from None
    if len(layout.top_cells()) != 1:
        raise SystemExit(f"merge_gds: {path} gives {len(layout.top_cells())} top cells, not one")
    return layout


def purpose(name: str) -> tuple[str, int]:
    """A DEF-reader layer name split into its LEF layer and GDS datatype."""
    base, _, suffix = name.partition(".")
    if base not in DRAWING:
        raise SystemExit(f"merge_gds: the DEF has shapes on {name}, which is no sky130A routing or cut layer here")
    if suffix == "":
        return base, DRAWING[base][1]
    if suffix == "PIN":
        return base, PIN_DATATYPE
    if suffix == "LABEL":
        return base, LABEL_DATATYPE
    raise SystemExit(f"merge_gds: the DEF has shapes on {name}, a purpose this script does not map")


def pin_nets(text: str) -> dict[str, str]:
    """The net of each pin in the DEF's PINS section (pin name to net name)."""
    section = re.search(r"(?ms)^PINS \d+ ;(.*?)^END PINS", text)
    if not section:
        raise SystemExit("merge_gds: the DEF has no PINS section")
    found = dict(re.findall(r"^\s*-\s+(\S+)\s+\+\s+NET\s+(\S+)", section[1], flags=re.M))
    if not found:
        raise SystemExit("merge_gds: the DEF's PINS section names no pin")
    return found


def special_wires(text: str, layer: str) -> list[tuple[str, db.Box]]:
    """Each special net's routed wires on one layer (net, box): '( x y ) ( x y )' paths of a width, flush ends."""
    section = re.search(r"(?ms)^SPECIALNETS \d+ ;(.*?)^END SPECIALNETS", text)
    if not section:
        return []
    wires = []
    for block in section[1].split(";"):
        net = re.search(r"^\s*-\s+(\S+)", block)
        if not net:
            continue
        for width, x0, y0, x1, y1 in re.findall(
                rf"(?:\+ ROUTED|NEW)\s+{re.escape(layer)}\s+(\d+)(?:\s+\+\s+SHAPE\s+\w+)?"
                r"\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+\(\s*(-?\d+|\*)\s+(-?\d+|\*)\s*\)", block):
            x1, y1 = (x0 if x1 == "*" else x1), (y0 if y1 == "*" else y1)
            half = int(width) // 2
            if int(width) == 0 or (x0 != x1 and y0 != y1):
                raise SystemExit(f"merge_gds: special net {net[1]} has a {layer} wire that is no straight path of a width")
            vertical = x0 == x1
            box = db.Box(int(x0) - half * vertical, int(y0) - half * (not vertical),
                         int(x1) + half * vertical, int(y1) + half * (not vertical))
            wires.append((net[1], box))
    return wires


def supply_pins(block: db.Cell, target: db.Layout, wires: list[tuple[str, db.Box]], layer: str) -> None:
    """Each special wire drawn as a pin of its net, with the net's label at its centre."""
    number = DRAWING[layer][0]
    for net, box in wires:
        block.shapes(target.layer(number, PIN_DATATYPE)).insert(box)
        block.shapes(target.layer(*DRAWING[layer])).insert(box)
        block.shapes(target.layer(number, LABEL_DATATYPE)).insert(db.Text(net, db.Trans(box.center())))


def leaf_cells(top: db.Cell) -> dict[str, list[db.CellInstArray]]:
    """Placements of the leaves (component masters), keyed by leaf name."""
    placed: dict[str, list[db.CellInstArray]] = {}
    for instance in top.each_inst():
        name = instance.cell.name
        if name.startswith("ignel_ncl__"):
            if instance.is_regular_array() or instance.is_complex():
                raise SystemExit(f"merge_gds: the instance of {name} at {instance.trans} is an array or is scaled")
            placed.setdefault(name, []).append(instance.cell_inst)
    return placed


def copy_leaf(target: db.Layout, name: str, gds: str) -> db.Cell:
    """The leaf's GDS, top cell = leaf name, copied into the block's layout."""
    source = db.Layout()
    try:
        source.read(gds)
    except RuntimeError as error:
        raise SystemExit(f"merge_gds: cannot read {gds}: {error}") from None
    tops = [cell for cell in source.top_cells() if cell.name == name]
    if not tops:
        raise SystemExit(f"merge_gds: {gds} has no top cell {name}")
    if abs(source.dbu - target.dbu) > 1e-9:
        raise SystemExit(f"merge_gds: {gds} has a database unit of {source.dbu} um, the block {target.dbu} um")
    cell = target.create_cell(name)
    cell.copy_tree(tops[0])
    return cell


def wiring(layout: db.Layout, top: db.Cell, target: db.Layout, block: db.Cell, nets: dict[str, str]) -> None:
    """Wires, vias, pin shapes and labels of the DEF, flat in the block's top cell; a pin is also drawn metal, and
    labelled with its net's name."""
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = top.begin_shapes_rec(index)
        if info.name in IGNORED or shapes.at_end():
            continue
        base, datatype = purpose(info.name)
        number = DRAWING[base][0]
        layers = [target.layer(number, datatype)]
        if datatype == PIN_DATATYPE:
            layers.append(target.layer(*DRAWING[base]))
        while not shapes.at_end():
            shape, trans = shapes.shape(), shapes.trans()
            for layer in layers:
                if shape.is_text():
                    text = shape.text.transformed(trans)
                    if text.string not in nets:
                        raise SystemExit(f"merge_gds: the DEF labels {text.string}, which its PINS section lacks")
                    text.string = nets[text.string]
                    block.shapes(layer).insert(text)
                else:
                    block.shapes(layer).insert(shape.polygon.transformed(trans))
            shapes.next()


def merge(def_path: str, lefs: list[str], gds_folder: str, out: str, supply_layer: str = "") -> None:
    """Write the block's GDS: leaves from their GDS, the rest from the DEF (supply_layer: see --supply-pins)."""
    layout = read_def(def_path, lefs)
    text = Path(def_path).read_text()
    nets = pin_nets(text)
    top = layout.top_cells()[0]
    placed = leaf_cells(top)
    if not placed:
        raise SystemExit(f"merge_gds: {def_path} places no leaf")
    target = db.Layout()
    target.dbu = layout.dbu
    block = target.create_cell(top.name)
    for name, arrays in sorted(placed.items()):
        gds = Path(gds_folder) / f"{name}.gds"
        if not gds.is_file():
            raise SystemExit(f"merge_gds: no GDS of {name} at {gds} (make leaves)")
        cell = copy_leaf(target, name, str(gds))
        for array in arrays:
            block.insert(db.CellInstArray(cell.cell_index(), array.trans))
    # what is left in the DEF's top cell: vias (as cells), wires, pins, labels
    for name in placed:
        layout.delete_cell(layout.cell(name).cell_index())
    wiring(layout, top, target, block, nets)
    if supply_layer:
        if supply_layer not in DRAWING:
            raise SystemExit(f"merge_gds: --supply-pins {supply_layer} is no sky130A routing layer here")
        wires = special_wires(text, supply_layer)
        if not wires:
            raise SystemExit(f"merge_gds: {def_path} has no special-net wire on {supply_layer}")
        supply_pins(block, target, wires, supply_layer)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    target.write(out)
    print(f"merge_gds: {out}, top cell {block.name}, {sum(len(a) for a in placed.values())} leaves of {len(placed)} kinds")


def main(argv: list[str] | None = None) -> int:
    """Command line: python3 block/merge_gds.py [--def D] [--gds-folder F] [--out O] --lef L ..."""
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--def", dest="def_path", default="build/block/6_final.def")
    parser.add_argument("--gds-folder", default="build/gds")
    parser.add_argument("--out", default="build/block/6_final.gds")
    parser.add_argument("--supply-pins", default="", metavar="LAYER",
                        help="draw and label every special-net wire on LAYER as a pin of its net (the slice's straps)")
    parser.add_argument("--lef", nargs="+", default=None,
                        help="technology LEF first, then the site and leaf LEFs (default: sky130hd's and lef/)")
    args = parser.parse_args(argv)
    lefs = args.lef or [os.path.join(os.environ["FLOW_HOME"], "platforms/sky130hd/lef/sky130_fd_sc_hd.tlef"),
                        "lef/ignel_ncl_site.lef", *sorted(glob.glob("lef/ignel_ncl__*.lef"))]
    for lef in lefs:
        if not Path(lef).is_file():
            raise SystemExit(f"merge_gds: no LEF at {lef}")
    if not Path(args.def_path).is_file():
        raise SystemExit(f"merge_gds: no DEF at {args.def_path} (openroad -no_init -exit block/route.tcl)")
    merge(args.def_path, lefs, args.gds_folder, args.out, args.supply_pins)
    return 0


if __name__ == "__main__":
    sys.exit(main())
