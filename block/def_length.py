"""Second count of the routed block's wire length: the segments of the DEF's NETS section, summed.

python3 block/def_length.py build/block/6_final.def prints `wire_length_um = N` (signal nets; vias and
supply shapes left out), to compare with OpenROAD's figure in build/block/figures.txt.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

POINT = re.compile(r"\(\s*(-?\d+|\*)\s+(-?\d+|\*)(?:\s+-?\d+)?\s*\)")


class DefError(ValueError):
    """A DEF that cannot be read; the message names the file."""


def net_lengths(text: str, units: int | None = None) -> dict[str, float]:
    """um of routed wire per signal net: each segment's two points, '*' repeating the point before."""
    found = re.search(r"UNITS DISTANCE MICRONS (\d+)", text)
    units = units or (int(found[1]) if found else 0)
    section = re.search(r"(?ms)^NETS \d+ ;(.*?)^END NETS", text)
    if not units or not section:
        raise DefError("no UNITS DISTANCE MICRONS or no NETS section")
    lengths: dict[str, float] = {}
    for block in section[1].split(";"):
        name = re.search(r"^\s*-\s+(\S+)", block)
        if not name:
            continue
        total = 0
        for line in block.splitlines():
            words = re.match(r"\s*(?:\+ ROUTED|NEW)\s+\w+\s+(.*)", line)
            if not words:
                continue
            points = POINT.findall(words[1])
            if len(points) < 2:
                continue  # a via alone
            (x0, y0), (x1, y1) = points[0], points[1]
            x1, y1 = (x0 if x1 == "*" else x1), (y0 if y1 == "*" else y1)
            total += abs(int(x1) - int(x0)) + abs(int(y1) - int(y0))
        lengths[name[1]] = total / units
    return lengths


def main(argv: list[str]) -> int:
    """Print the total signal wire length of a DEF."""
    if len(argv) != 1 or not Path(argv[0]).is_file():
        print("usage: python3 block/def_length.py FILE.def (an existing file)", file=sys.stderr)
        return 2
    try:
        lengths = net_lengths(Path(argv[0]).read_text())
    except DefError as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    print(f"nets = {len(lengths)}")
    print(f"wire_length_um = {sum(lengths.values()):.1f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
