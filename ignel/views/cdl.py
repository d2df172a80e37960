"""CDL view: the leaf's schematic as the kit's CDL files give it (M devices, PININFO)."""
from __future__ import annotations

from pathlib import Path

from ignel import netlist


def text(cell: netlist.Cell, generator: str) -> str:
    """CDL text of one leaf, with a header naming its generator."""
    inputs = cell.ports[: cell.ports.index("Y")] if "Y" in cell.ports else []
    kinds = {p: "I" for p in inputs} | {"Y": "O", "VPWR": "P", "VGND": "G"}
    lines = [f"* {cell.name}: written by {generator} from cells/{cell.name}.spice; do not edit",
             f".SUBCKT {cell.name} {' '.join(cell.ports)}",
             "*.PININFO " + " ".join(f"{p}:{kinds.get(p, 'B')}" for p in cell.ports)]
    for d in cell.devices:
        model = netlist.NFET if d.kind == "n" else netlist.PFET
        bulk = "VGND" if d.kind == "n" else "VPWR"
        name = d.name if d.name[0] in "Mm" else "M" + d.name
        lines.append(f"{name} {d.drain} {d.gate} {d.source} {bulk} {model} w={d.w:g} l={d.l:g} m=1")
    lines += [f".ENDS {cell.name}", ""]
    return "\n".join(lines)


def write(cell: netlist.Cell, root: Path | str = ".", generator: str = "python -m ignel views") -> Path:
    """Write cdl/CELL.cdl."""
    path = Path(root) / "cdl" / f"{cell.name}.cdl"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(cell, generator))
    return path
