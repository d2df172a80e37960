"""Views step: write LEF, CDL, Verilog, the site LEF, the datasheets and their layout drawings of the leaves (into build/ by default), and the fills' Liberty."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from ignel import char, draw, netlist, rules
from ignel.views import cdl, datasheet, lef, liberty, verilog

GENERATOR = "python -m ignel views"


def site(out: Path) -> Path:
    """Write OUT/lef/ignel_ncl_site.lef."""
    r = rules.load()
    path = out / "lef" / f"{lef.SITE}_site.lef"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(lef.site(r.row_tracks() * r.grid("track_um"), r.grid("column_um"), f"{GENERATOR} site"))
    return path


def table(root: Path, out: Path) -> Path:
    """Write OUT/reports/leaves.md: each leaf's size and area (its committed LEF), columns and breaks (its plan),
    worst delay and energy at each corner's committed Liberty; then pin capacitance, Y's delays and rise slew
    from A and leakage at the Verilog specify point."""
    from ignel.threshold import LEAVES
    libs = {corner: root / "lib" / f"{char.LIBRARY}__{corner}.lib" for corner in char.corners(root)}
    rows = [datasheet.table_row(draw.redraw(name, root), root / "lef" / f"{name}.lef", libs) for name in LEAVES]
    path = out / "reports" / "leaves.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(datasheet.table_text(rows, list(libs), f"{GENERATOR} table"))
    return path


def one(view: str, name: str, root: Path, out: Path) -> Path:
    """Write one view of one leaf: sources are read under root, the view written under out."""
    if view == "lef":
        return lef.write(draw.redraw(name, root), out, f"{GENERATOR} lef")
    gds = root / "build" / "gds" / f"{name}.gds"
    if view == "svg":
        return datasheet.write_svg(name, gds, out, f"{GENERATOR} svg")
    if view == "datasheet":
        drawn = draw.redraw(name, root)
        if not gds.is_file():
            raise datasheet.DatasheetError(f"{gds}: missing (the datasheet counts its plugs and links its drawing)")
        libs = {corner: root / "lib" / f"{char.LIBRARY}__{corner}.lib" for corner in char.corners(root)}
        return datasheet.write(drawn, gds, out, f"{GENERATOR} datasheet", libs)
    if view == "cdl":
        from ignel.threshold import FILLS
        cell = netlist.Cell(name, ["VPWR", "VGND"], []) if name in FILLS else netlist.read(netlist.cell_path(name, root))
        return cdl.write(cell, out, f"{GENERATOR} cdl")
    text = verilog.module(name, root)
    path = out / "verilog" / f"{name}.v"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def main(argv: list[str]) -> int:
    """python -m ignel views {lef,cdl,verilog,site,datasheet,svg} CELL ... [--root DIR] [--out DIR], or views liberty ..."""
    if argv[:1] == ["liberty"]:  # fill leaves' Liberty and each corner's library (its own arguments)
        return liberty.main(argv[1:])
    if argv[:1] == ["placed"]:  # a placed slice's DEF and GDS (its own arguments)
        from ignel.views import placed
        return placed.main(argv[1:])
    if argv[:1] == ["blocklef"]:  # a routed slice's LEF, CLASS BLOCK (its own arguments)
        from ignel.views import block_lef
        return block_lef.main(argv[1:])
    if argv[:1] in (["stack-gds"], ["stack-lef"]):  # the two-bit stack's GDS and LEF (their own arguments)
        from ignel.views import stack
        return (stack.main if argv[0] == "stack-gds" else stack.lef_main)(argv[1:])
    parser = argparse.ArgumentParser(prog="python -m ignel views")
    parser.add_argument("view", choices=["lef", "cdl", "verilog", "site", "datasheet", "svg", "table"],
                        help="the view to write (site: the site LEF, needs no cell; svg: the datasheet's layout drawing; "
                             "table: OUT/reports/leaves.md, every leaf's size, delays, energy, pin capacitance, slew and leakage, needs no cell)")
    parser.add_argument("cells", nargs="*", help="leaves to write the view of")
    parser.add_argument("--root", default=".", help="folder where cells/, build/plan/, build/gds/ and lib/ are read (default: .)")
    parser.add_argument("--out", default="build", help="folder where lef/, cdl/, verilog/ and datasheets/ are written (default: build)")
    args = parser.parse_args(argv)
    out = Path(args.out)
    if args.view == "site":
        print(site(out))
        return 0
    if args.view == "table":
        try:
            print(table(Path(args.root), out))
        except (datasheet.DatasheetError, char.CharError) as error:
            print(f"views: {error}", file=sys.stderr)
            return 1
        return 0
    if not args.cells:
        parser.error("name at least one cell")
    for name in args.cells:
        try:
            print(one(args.view, name, Path(args.root), out))
        except (datasheet.DatasheetError, char.CharError) as error:
            print(f"views: {error}", file=sys.stderr)
            return 1
    return 0
