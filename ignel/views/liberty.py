"""Liberty view of the fill leaves, and the library of each corner: ignel.char's head and leaf fragments, then the fills.

A fill leaf has no device and no logic: its cell group holds its area (from the built LEF, as a leaf's does)
and its two supply pins, no signal pin, no timing and no leakage figure.
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from ignel import char
from ignel.threshold import FILLS, LEAVES

GENERATOR = "ignel.views.liberty"
SUPPLIES = (("VPWR", "primary_power"), ("VGND", "primary_ground"))


class LibertyError(RuntimeError):
    """A fill group or library that cannot be written; the message names the file or cell."""


def fill_group(cell: str, root: Path) -> str:
    """The Liberty cell group of one fill leaf: area and supply pins."""
    if cell not in FILLS:
        raise LibertyError(f"{cell}: not a fill leaf (fills: {', '.join(FILLS)})")
    try:
        area = char.area_um2(cell, root)
    except char.CharError as error:
        raise LibertyError(str(error)) from None
    lines = [f"  cell ({cell}) {{", f"    /* fill leaf of {FILLS[cell]} column(s): no device, no logic, no timing */",
             f"    area : {area:.4f};"]
    for pin, kind in SUPPLIES:
        lines += [f"    pg_pin ({pin}) {{", f"      voltage_name : {pin};", f"      pg_type : {kind};", "    }"]
    return "\n".join(lines + ["  }"]) + "\n"


def fragment_path(cell: str, corner: str, root: Path) -> Path:
    """build/lib/CELL.CORNER.lib, where ignel.char keeps a leaf's fragment too."""
    return root / "build" / "lib" / f"{cell}.{corner}.lib"


def write_fragment(cell: str, corner: char.Corner, root: Path) -> Path:
    """build/lib/FILL.CORNER.lib (the same group at every corner: nothing in it depends on one)."""
    text = fill_group(cell, root)
    out = fragment_path(cell, corner.name, root)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"/* {cell} at {corner.name}: written by {GENERATOR} "
                   f"(python -m ignel views liberty {cell} --corner {corner.name}) */\n" + text)
    return out


def head(corner: char.Corner) -> str:
    """ignel.char's library head, its comment naming this merge, the fragments' makers and the fill leaves."""
    return char.library_header(corner, [
        f"written by {GENERATOR} (make lib): the head from {char.GENERATOR}, each leaf's fragment by",
        f"python -m ignel char CELL --corner {corner.name}, each fill leaf's by python -m ignel views liberty FILL",
        f"--corner {corner.name}, merged by python -m ignel views liberty --merge --corner {corner.name}; do not edit.",
        f"Fill leaves ({', '.join(FILLS)}): area and supply pins only."])


def merge(corner: char.Corner, root: Path, leaves: tuple[str, ...] = LEAVES,
          fills: tuple[str, ...] = tuple(FILLS)) -> Path:
    """build/lib/ignel_ncl__CORNER.lib: the head, every leaf's fragment, then every fill leaf's."""
    parts = []
    for cell in leaves + fills:
        file = fragment_path(cell, corner.name, root)
        if not file.is_file():
            raise LibertyError(f"{file}: missing (make {file.relative_to(root)})")
        text = file.read_text()
        body = re.sub(r"^/\*.*?\*/\n", "", text, count=1, flags=re.S)
        if body == text or not body.startswith(f"  cell ({cell}) {{\n") or not body.endswith("\n  }\n"):
            raise LibertyError(f"{file}: not a fragment of {cell} (a comment line, then its cell group)")
        parts.append(body)
    out = root / "build" / "lib" / f"{char.LIBRARY}__{corner.name}.lib"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(head(corner) + "".join(parts) + "}\n")
    return out


def main(argv: list[str]) -> int:
    """python -m ignel views liberty (FILL ... --corner C | --merge --corner C) [--root DIR]."""
    parser = argparse.ArgumentParser(prog="python -m ignel views liberty")
    parser.add_argument("cells", nargs="*", help="fill leaves")
    parser.add_argument("--corner", required=True, help="a corner of signoff/leaves.limits.toml or signoff/leaves.toml")
    parser.add_argument("--merge", action="store_true", help="the corner's library of every leaf and fill leaf")
    parser.add_argument("--root", default=".", help="project folder where build/lef/ and build/lib/ are read (default: .)")
    args = parser.parse_args(argv)
    root = Path(args.root)
    if args.merge == bool(args.cells):
        parser.error("name fill leaves, or --merge")
    try:
        table = char.corners(root)
        if args.corner not in table:
            parser.error(f"--corner is one of {', '.join(table)}")
        if args.merge:
            print(merge(table[args.corner], root))
        for cell in args.cells:
            print(write_fragment(cell, table[args.corner], root))
    except (LibertyError, char.CharError) as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
