"""Figures of the routed slice: route_figures.txt read back, and a second count of them from the routed DEF.

python3 slices/figures.py build/slices/route_figures.txt build/slices/ignel_add4_bit.routed.def prints each figure
of slices/route.tcl beside its second count from the DEF's NETS and SPECIALNETS (each routed segment's two points
summed by layer; each via named after a point counted), and fails where they part: a via count that differs, or a
wire length more than WIRE_TOLERANCE apart. OpenROAD's length of a net falls short of the DEF's centre lines by half
a wire width at some segment ends (net a0: 0.07 um on each of met1 and met2), so the layer of the shortest segments
parts most (met1); a factor of 2 or a layer swapped is far outside.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

# the figures route.tcl writes, each a number
KEYS = ("router_violations", "nets", "wire_length_um", "wire_met1_um", "wire_met2_um", "wire_met3_um",
        "signal_vias", "strap_vias", "gcell_um", "or_seed", "droute_end_iter")
WIRE_TOLERANCE = 0.05  # relative
POINT = re.compile(r"\(\s*(-?\d+|\*)\s+(-?\d+|\*)(?:\s+-?\d+)?\s*\)")


class FiguresError(ValueError):
    """A figures file or DEF that cannot be read, or two counts that part; the message names the file."""


def read_figures(path: Path) -> dict[str, float]:
    """The `name = value` lines of a figures file; '#' lines are comments. Every name of KEYS must be there."""
    if not path.is_file():
        raise FiguresError(f"{path}: no figures file (openroad -no_init -exit slices/route.tcl)")
    found: dict[str, float] = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        m = re.fullmatch(r"(\w+) = (-?\d+(?:\.\d+)?)", line.strip())
        if not m:
            raise FiguresError(f"{path}:{number}: cannot read {line.strip()!r} (name = number)")
        if m[1] in found:
            raise FiguresError(f"{path}:{number}: {m[1]} given twice")
        found[m[1]] = float(m[2])
    missing = [key for key in KEYS if key not in found]
    if missing:
        raise FiguresError(f"{path}: no {', '.join(missing)}")
    return found


def _section(text: str, name: str) -> str:
    found = re.search(rf"(?ms)^{name} \d+ ;(.*?)^END {name}", text)
    if not found:
        raise FiguresError(f"no {name} section")
    return found[1]


def _routes(block: str) -> list[tuple[str, list[tuple[str, str]], str]]:
    """Each routed statement of a net: its layer, its points and the via named after them ('' for none); a RECT
    patch is left out."""
    found = []
    for statement in re.split(r"\+ ROUTED|\bNEW\b", block)[1:]:
        words = re.match(r"\s*(\w+)\s+(?:\d+\s+)?(?:\+\s+SHAPE\s+\w+\s+)?(.*)", statement, flags=re.S)
        if not words:
            raise FiguresError(f"cannot read the routed statement {statement.strip()!r}")
        body = re.sub(r"\bRECT\s*\([^)]*\)", " ", words[2].split("+")[0])  # a patch of metal: no wire, no via
        points = POINT.findall(body)
        via = re.sub(r"\s|\)", " ", POINT.sub(" ", body)).split()
        found.append((words[1], points, via[0] if via else ""))
    return found


def def_figures(text: str) -> dict[str, float]:
    """Second count from a routed DEF: signal wire length by layer (um), signal vias, strap vias."""
    units = re.search(r"UNITS DISTANCE MICRONS (\d+)", text)
    if not units:
        raise FiguresError("no UNITS DISTANCE MICRONS")
    counted: dict[str, float] = {"nets": 0, "wire_length_um": 0.0, "signal_vias": 0, "strap_vias": 0}
    for block in _section(text, "NETS").split(";"):
        if not re.search(r"^\s*-\s+\S+", block):
            continue
        counted["nets"] += 1
        for layer, points, via in _routes(block):
            counted["signal_vias"] += bool(via)
            if len(points) >= 2:
                (x0, y0), (x1, y1) = points[0], points[1]
                x1, y1 = (x0 if x1 == "*" else x1), (y0 if y1 == "*" else y1)
                length = (abs(int(x1) - int(x0)) + abs(int(y1) - int(y0))) / int(units[1])
                counted[f"wire_{layer}_um"] = counted.get(f"wire_{layer}_um", 0.0) + length
                counted["wire_length_um"] += length
    for block in _section(text, "SPECIALNETS").split(";"):
        counted["strap_vias"] += sum(bool(via) for _, _, via in _routes(block))
    return counted


def compare(figures: dict[str, float], counted: dict[str, float]) -> list[tuple[str, float, float]]:
    """Each figure beside its second count; FiguresError where two part."""
    pairs = []
    for key in ("nets", "signal_vias", "strap_vias", "wire_length_um", "wire_met1_um", "wire_met2_um",
                "wire_met3_um"):
        first, second = figures[key], counted.get(key, 0.0)
        apart = abs(first - second)
        if key.endswith("_um") and apart > WIRE_TOLERANCE * max(first, second):
            raise FiguresError(f"{key} = {first:g} um from the run, {second:g} um counted from the DEF: "
                               f"more than {WIRE_TOLERANCE:.0%} apart")
        if not key.endswith("_um") and apart:
            raise FiguresError(f"{key} = {first:g} from the run, {second:g} counted from the DEF")
        pairs.append((key, first, second))
    return pairs


def main(argv: list[str]) -> int:
    """Print the run's figures beside the DEF's second count; exit 1 where they part or a file cannot be read."""
    if len(argv) != 2:
        print("usage: python3 slices/figures.py FIGURES.txt ROUTED.def", file=sys.stderr)
        return 2
    try:
        figures = read_figures(Path(argv[0]))
        if not Path(argv[1]).is_file():
            raise FiguresError(f"{argv[1]}: no routed DEF")
        pairs = compare(figures, def_figures(Path(argv[1]).read_text()))
    except FiguresError as error:
        print(f"slices/figures.py: {error}", file=sys.stderr)
        return 1
    print(f"router_violations = {figures['router_violations']:g}")
    for key, first, second in pairs:
        print(f"{key} = {first:g} (DEF: {second:g})")
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
