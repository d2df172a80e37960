"""LEF view: the abstract of a drawn leaf (size, site, pins on li1 and met1, antenna areas, everything else as OBS).

Antenna areas (LEF 5.7, without LAYER, as the kit's hd LEFs give them), in um2:
- ANTENNAGATEAREA of a signal pin: W x L summed over the transistors whose gate the pin is (cells/CELL.spice).
- ANTENNADIFFAREA of a signal pin: the drawn diffusion joined to the pin. Each diff strip of each row is cut
  by the gate poly that crosses it; the pieces, left to right, are the order's nets (the first slot's left
  net, then the net between each two slots, then the last slot's right net); a piece's area is its length
  times the row's width. Pins with no such area get no line; an input with no gate, or Y with no diffusion, fails.
"""
from __future__ import annotations

from pathlib import Path

from ignel import netlist
from ignel.draw import Drawn, Rect

SITE = "ignel_ncl"
RAILS = {"VPWR": "POWER", "VGND": "GROUND"}
ROUTING = ("li1", "met1")


def _um(v: int) -> str:
    return f"{v / 1000:.3f}"


def _rects(rects: list[tuple[int, int, int, int]], indent: str) -> list[str]:
    return [f"{indent}RECT {_um(a)} {_um(b)} {_um(c)} {_um(d)} ;" for a, b, c, d in sorted(set(rects))]


class AntennaError(RuntimeError):
    """Antenna areas that cannot be counted from the plan and drawing; the message names the cell."""


def gate_area_um2(cell: netlist.Cell, net: str) -> float:
    """Gate area on a net: W x L summed over the transistors it gates."""
    return sum(d.w * d.l for d in cell.devices if d.gate == net)


def _cut(strip: Rect, polys: list[Rect], name: str) -> list[tuple[int, int]]:
    """The x intervals of a diff strip left between the poly lines that cross it."""
    x0, y0, x1, y1 = strip
    crossing = sorted((a, c, b <= y0 and d >= y1) for a, b, c, d in polys if a < x1 and c > x0 and b < y1 and d > y0)
    pieces, at = [], x0
    for a, c, across in crossing:
        if not (across and x0 < a and c < x1):
            raise AntennaError(f"{name}: poly {a}..{c} does not cross the diff strip {x0}..{x1} from side to side")
        if a <= at:
            raise AntennaError(f"{name}: poly lines {a}..{c} overlap or touch another over the strip at {x0}")
        pieces.append((at, a))
        at = c
    return pieces + [(at, x1)]


def diffusion_areas_nm2(drawn: Drawn) -> dict[str, int]:
    """Drawn diffusion (not under poly) by net, in nm2: strips cut at their gates, pieces named by the order's slots."""
    name, g, c = drawn.cell.name, drawn.geometry, drawn.canvas
    if drawn.order is None:
        return {}
    rows = {"n": g.ndiff, "p": g.pdiff}
    strays = [r for r in c.rects.get("diff", []) if (r[1], r[3]) not in rows.values()]
    if strays:
        raise AntennaError(f"{name}: diff {strays[0]} lies in neither row")
    areas: dict[str, int] = {}
    for kind, (lo, hi) in rows.items():
        for strip in sorted(r for r in c.rects.get("diff", []) if (r[1], r[3]) == (lo, hi)):
            x0, _, x1, _ = strip
            slots = [getattr(col, kind) for i, col in enumerate(drawn.order.columns)
                     if getattr(col, kind) is not None and x0 < drawn.route.frame.gate_x(i) * g.half < x1]
            pieces = _cut(strip, c.rects.get("poly", []), name)
            if not slots or len(pieces) != len(slots) + 1:
                raise AntennaError(f"{name}: {kind} strip {x0}..{x1} has {len(slots)} slots and {len(pieces)} pieces")
            for left, right in zip(slots, slots[1:]):
                if left.right != right.left:
                    raise AntennaError(f"{name}: {left.device} and {right.device} share diffusion as {left.right} and {right.left}")
            nets = [slots[0].left] + [s.right for s in slots]
            for (a, b), net in zip(pieces, nets):
                areas[net] = areas.get(net, 0) + (b - a) * (hi - lo)
    return areas


def antenna(drawn: Drawn) -> dict[str, list[str]]:
    """ANTENNAGATEAREA and ANTENNADIFFAREA lines of each signal pin."""
    cell = drawn.cell
    diffusion = diffusion_areas_nm2(drawn)
    lines: dict[str, list[str]] = {}
    for port in cell.ports:
        if port in RAILS:
            continue
        gate, diff = gate_area_um2(cell, port), diffusion.get(port, 0) / 1e6
        if port != "Y" and gate <= 0:
            raise AntennaError(f"{cell.name}: input {port} gates no transistor")
        if port == "Y" and diff <= 0:
            raise AntennaError(f"{cell.name}: output Y is joined to no diffusion")
        lines[port] = ([f"    ANTENNAGATEAREA {gate:.6f} ;"] if gate > 0 else []) + \
                      ([f"    ANTENNADIFFAREA {diff:.6f} ;"] if diff > 0 else [])
    return lines


def macro(drawn: Drawn, generator: str) -> str:
    """LEF text of one leaf macro, with a header naming its generator."""
    cell, g, c = drawn.cell, drawn.geometry, drawn.canvas
    name = cell.name
    inputs = cell.ports[: cell.ports.index("Y")] if "Y" in cell.ports else []
    areas = antenna(drawn)
    lines = [f"# {name}: written by {generator}; do not edit", "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;',
             'DIVIDERCHAR "/" ;', f"MACRO {name}", f"  CLASS CORE{' SPACER' if not cell.devices else ''} ;", f"  FOREIGN {name} ;", "  ORIGIN 0.000 0.000 ;",
             f"  SIZE {_um(g.width)} BY {_um(g.height)} ;", "  SYMMETRY X Y ;", f"  SITE {SITE} ;"]
    for port in cell.ports:
        if port in RAILS:
            head = ["    DIRECTION INOUT ;", f"    USE {RAILS[port]} ;", "    SHAPE ABUTMENT ;"]
        else:
            head = [f"    DIRECTION {'INPUT' if port in inputs else 'OUTPUT'} ;", "    USE SIGNAL ;", *areas[port]]
        lines += [f"  PIN {port}", *head, "    PORT"]
        for layer in ROUTING:
            rects = c.nets.get((layer, port), [])
            if rects:
                lines += [f"      LAYER {layer} ;", *_rects(rects, "        ")]
        lines += ["    END", f"  END {port}"]
    obs = []
    for layer in ROUTING:
        rects = [r for (lay, net), rs in c.nets.items() if lay == layer and net not in cell.ports for r in rs]
        if rects:
            obs += [f"    LAYER {layer} ;", *_rects(rects, "      ")]
    cuts = c.rects.get("mcon", [])
    if cuts:  # the cuts too, so that a block router keeps its own mcons ct.2 away from them
        obs += ["    LAYER mcon ;", *_rects(cuts, "      ")]
    if obs:
        lines += ["  OBS", *obs, "  END"]
    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def site(height_um: float, column_um: float, generator: str) -> str:
    """LEF text of the ignel_ncl site."""
    return "\n".join([f"# {SITE} site: written by {generator}; do not edit", "VERSION 5.7 ;", f"SITE {SITE}",
                      "  SYMMETRY X Y ;", "  CLASS CORE ;", f"  SIZE {column_um:.3f} BY {height_um:.3f} ;",
                      f"END {SITE}", "", "END LIBRARY", ""])


def write(drawn: Drawn, root: Path | str = ".", generator: str = "python -m ignel views") -> Path:
    """Write lef/CELL.lef."""
    path = Path(root) / "lef" / f"{drawn.cell.name}.lef"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(macro(drawn, generator))
    return path
