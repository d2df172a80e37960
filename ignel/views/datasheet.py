"""Datasheet view: one page a leaf (function, pins, transistors, order, size, wiring, plugs)."""
from __future__ import annotations

from pathlib import Path

from ignel import plugs as plugs_mod
from ignel.draw import Drawn
from ignel.threshold import FILLS, GATES, INVERTERS

RAILS = ("VPWR", "VGND")


def function(name: str) -> str:
    """The leaf's function in words."""
    if name in INVERTERS:
        return f"Y = !A ({INVERTERS[name]} finger(s) of each kind)"
    if name in FILLS:
        return f"fill of {FILLS[name]} column(s): rails, n-well and plugs where there is room; no device"
    gate = GATES[name]
    weights = ", ".join(f"{p} = {gate.weight(p)}" for p in gate.inputs)
    text = f"threshold {gate.threshold} over {len(gate.inputs)} inputs (weights {weights}): "
    if not gate.hysteresis:
        return text + f"Y = 1 when the weighted sum reaches {gate.threshold}, else 0"
    text += (f"Y rises when the weighted sum reaches {gate.threshold}, falls when every input is 0, "
             "holds otherwise (hysteresis)")
    return text + ("; RST high forces Y to 0 (NULL)" if gate.reset else "")


def _slot(slot) -> str:
    return "-" if slot is None else f"{slot.device} {slot.left}\\|{slot.right}"


def page(drawn: Drawn, gds: Path | None, generator: str, libs: dict[str, Path] | None = None) -> str:
    """Markdown text of one leaf's datasheet."""
    cell, g = drawn.cell, drawn.geometry
    name = cell.name
    lines = [f"<!-- {name}: written by {generator}; do not edit -->", f"# {name}", "",
             f"Function: {function(name)}.", "",
             "| figure | value | made by |", "|---|---|---|",
             f"| size_um | {g.width / 1000:.2f} x {g.height / 1000:.2f} | draw (columns x 0.46 um, 12 tracks x 0.34 um) |",
             f"| area_um2 | {g.width * g.height / 1e6:.4f} | draw (width x height) |",
             f"| nfets | {len(cell.row('n'))} | cells/{name}.spice |",
             f"| pfets | {len(cell.row('p'))} | cells/{name}.spice |"]
    if drawn.order is not None:
        o, rt = drawn.order, drawn.route
        wires = sum(len(s) for s in rt.segments.values())
        vias = sum(len(v) for v in rt.vias.values())
        lines += [f"| columns | {len(o.columns)} | order (CP-SAT, proved {o.status.lower()}) |",
                  f"| diffusion_breaks | {o.breaks} | order |",
                  f"| route_wire_steps | {wires} | route ({rt.status}) |",
                  f"| route_vias | {vias} | route |"]
    if gds is not None:
        found = plugs_mod.plugs(gds, name)
        counts = plugs_mod.sources(cell)
        for rail in RAILS:
            lines.append(f"| plugs_{rail.lower()} | {found[rail][0]} (sources {counts[rail]}) | "
                         f"`python -m ignel plugs {name}` |")
    lines += ["", "## Pins", "", "| pin | direction | layer |", "|---|---|---|"]
    inputs = cell.ports[: cell.ports.index("Y")] if "Y" in cell.ports else []
    for port in cell.ports:
        kind = "input" if port in inputs else "output" if port == "Y" else "supply"
        under = " (li1 rail under it)" if ("li1", port) in drawn.canvas.nets else ""
        layer = f"met1 rail{under}" if port in RAILS else "li1"
        lines.append(f"| {port} | {kind} | {layer} |")
    if cell.devices:
        lines += ["", "## Transistors", "", "| device | model | drain | gate | source | W (um) | L (um) |",
                  "|---|---|---|---|---|---|---|"]
        for d in cell.devices:
            model = "sky130_fd_pr__nfet_01v8" if d.kind == "n" else "sky130_fd_pr__pfet_01v8"
            lines.append(f"| {d.name} | {model} | {d.drain} | {d.gate} | {d.source} | {d.w:g} | {d.l:g} |")
    if drawn.order is not None:
        lines += ["", "## Order", "", "Columns left to right; a slot is device left\\|right net.", "",
                  "| column | gate | p row | n row |", "|---|---|---|---|"]
        for i, col in enumerate(drawn.order.columns):
            lines.append(f"| {i} | {col.gate or '(diffusion break)'} | {_slot(col.p)} | {_slot(col.n)} |")
    if libs:
        lines += timing(name, libs)
    return "\n".join(lines)


def timing(name: str, libs: dict[str, Path]) -> list[str]:
    """Pin capacitance and delays of the leaf at each corner's Liberty (`make lib`)."""
    if name in FILLS:
        return ["", "## Timing", "", "A fill leaf has no logic: its Liberty cell holds its area and supply pins only, no timing.", ""]
    from ignel import char
    lines = ["", "## Timing", ""]
    points = {corner: char.delays(name, lib) for corner, lib in libs.items()}
    caps = {corner: char.pin_caps(name, lib) for corner, lib in libs.items()}
    slew, load = next(iter(points.values()))[:2]
    lines += [f"Delays to Y at {slew:g} ns input slew (20-80 %, as the Liberty states) and {load * 1e3:g} fF load, "
              "the slowest side state of each arc; from " + ", ".join(f"{lib}" for lib in libs.values())
              + " (`make lib`). Whole tables, slews, leakage and energy: the Liberty.", "",
              "| pin | " + " | ".join(f"cap_{c}_ff | rise_{c}_ns | fall_{c}_ns" for c in libs) + " |",
              "|---|" + "---|---|---|" * len(libs)]
    for pin in points[next(iter(libs))][2]:
        row = [f"{caps[c][pin] * 1e3:.2f} | {points[c][2][pin]['rise']:.3f} | {points[c][2][pin]['fall']:.3f}" for c in libs]
        lines.append(f"| {pin} | " + " | ".join(row) + " |")
    return lines + [""]


def write(drawn: Drawn, gds: Path | None, out: Path, generator: str, libs: dict[str, Path] | None = None) -> Path:
    """Write OUT/datasheets/CELL.md."""
    path = out / "datasheets" / f"{drawn.cell.name}.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(page(drawn, gds, generator, libs))
    return path
