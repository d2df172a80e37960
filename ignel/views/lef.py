"""LEF view: the abstract of a drawn leaf (size, site, pins on li1 and met1, everything else as OBS)."""
from __future__ import annotations

from pathlib import Path

from ignel.draw import Drawn

SITE = "ignel_ncl"
RAILS = {"VPWR": "POWER", "VGND": "GROUND"}
ROUTING = ("li1", "met1")


def _um(v: int) -> str:
    return f"{v / 1000:.3f}"


def _rects(rects: list[tuple[int, int, int, int]], indent: str) -> list[str]:
    return [f"{indent}RECT {_um(a)} {_um(b)} {_um(c)} {_um(d)} ;" for a, b, c, d in sorted(set(rects))]


def macro(drawn: Drawn, generator: str) -> str:
    """LEF text of one leaf macro, with a header naming its generator."""
    cell, g, c = drawn.cell, drawn.geometry, drawn.canvas
    name = cell.name
    inputs = cell.ports[: cell.ports.index("Y")] if "Y" in cell.ports else []
    lines = [f"# {name}: written by {generator}; do not edit", "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;',
             'DIVIDERCHAR "/" ;', f"MACRO {name}", f"  CLASS CORE{' SPACER' if not cell.devices else ''} ;", f"  FOREIGN {name} ;", "  ORIGIN 0.000 0.000 ;",
             f"  SIZE {_um(g.width)} BY {_um(g.height)} ;", "  SYMMETRY X Y ;", f"  SITE {SITE} ;"]
    for port in cell.ports:
        if port in RAILS:
            head = ["    DIRECTION INOUT ;", f"    USE {RAILS[port]} ;", "    SHAPE ABUTMENT ;"]
        else:
            head = [f"    DIRECTION {'INPUT' if port in inputs else 'OUTPUT'} ;", "    USE SIGNAL ;"]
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
