"""Views step: write lef/, cdl/, verilog/ and the site LEF from a drawn leaf."""
from __future__ import annotations

import argparse
from pathlib import Path

from ignel import draw, netlist, rules
from ignel.views import cdl, lef, verilog

GENERATOR = "python -m ignel views"


def main(argv: list[str]) -> int:
    """python -m ignel views {lef,cdl,verilog,site} CELL ... [--root DIR]."""
    parser = argparse.ArgumentParser(prog="python -m ignel views")
    parser.add_argument("view", choices=["lef", "cdl", "verilog", "site"])
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    if args.view == "site":
        r = rules.load()
        path = Path(args.root) / "lef" / f"{lef.SITE}_site.lef"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(lef.site(12 * r.grid("track_um"), r.grid("column_um"), f"{GENERATOR} site"))
        print(path)
        return 0
    if not args.cells:
        parser.error("name at least one cell")
    for name in args.cells:
        if args.view == "lef":
            print(lef.write(draw.redraw(name, args.root), args.root, f"{GENERATOR} lef"))
        elif args.view == "cdl":
            print(cdl.write(netlist.read(netlist.cell_path(name, args.root)), args.root, f"{GENERATOR} cdl"))
        else:
            print(verilog.write(name, args.root))
    return 0
