"""Datasheet view: one page a leaf (function, pins, transistors, order, size, wiring, plugs) and its layout drawing."""
from __future__ import annotations

from pathlib import Path

import gdstk

from ignel import plugs as plugs_mod
from ignel.draw import LAYERS, Drawn
from ignel.threshold import FILLS, GATES, INVERTERS

RAILS = ("VPWR", "VGND")
GRID_NM = 5  # the kit's manufacturing grid: every coordinate of the drawing is rounded to it
PX_PER_UM = 100  # drawing scale
# layers drawn, bottom to top, and their colour; a fill opacity, or None for a dashed outline (implants, npc, boundary)
STYLE: dict[str, tuple[str, float | None]] = {
    "nwell": ("#e8d44d", 0.25), "nsdm": ("#4d7fe8", None), "psdm": ("#e84d9a", None),
    "diff": ("#2ca02c", 0.6), "tap": ("#136b13", 0.6), "npc": ("#9a6b2f", None), "poly": ("#d62728", 0.7),
    "licon1": ("#111111", 0.9), "li1": ("#4fa3d9", 0.45), "mcon": ("#3a2a7a", 0.9), "met1": ("#9467bd", 0.35),
    "prBoundary": ("#000000", None),
}
LABELS = ("li1.label", "met1.label")  # pin names, written at their label points
PINS = ("li1.pin", "met1.pin")  # the pin shapes lie on their li1 and met1 shapes: not drawn twice


class DatasheetError(RuntimeError):
    """A datasheet view cannot be written from its inputs."""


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
             f"| size_um | {g.width / 1000:.2f} x {g.height / 1000:.2f} | draw (columns x 0.46 um, {g.height // g.track} tracks x 0.34 um) |",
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
    if gds is not None:
        lines += ["", "## Layout", "", f"![layout of {name}, drawn from its GDS]({name}.svg)", "",
                  f"Drawn from build/gds/{name}.gds by `python -m ignel views svg {name}`; "
                  f"{PX_PER_UM} px a um, coordinates on the {GRID_NM} nm grid."]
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
    energy = {corner: char.energies(name, lib) for corner, lib in libs.items()}
    lines += ["", f"Internal energy per edge of Y at the same point, the largest side state of each arc (Liberty "
              "internal_power: what VPWR delivers for the edge less the load's C vdd^2 on a rising Y, so rise plus fall "
              "leaves out the load's switching energy); from the same libraries.", "",
              "| pin | " + " | ".join(f"rise_{c}_fj | fall_{c}_fj" for c in libs) + " |",
              "|---|" + "---|---|" * len(libs)]
    for pin in energy[next(iter(libs))]:
        row = [f"{energy[c][pin]['rise']:.2f} | {energy[c][pin]['fall']:.2f}" for c in libs]
        lines.append(f"| {pin} | " + " | ".join(row) + " |")
    return lines + [""]


def lef_size(lef: Path) -> tuple[float, float]:
    """A LEF macro's SIZE (width, height) in um."""
    import re
    if not lef.is_file():
        raise DatasheetError(f"{lef}: missing (make views)")
    found = re.search(r"^  SIZE ([0-9.]+) BY ([0-9.]+) ;$", lef.read_text(), re.M)
    if not found:
        raise DatasheetError(f"{lef}: no SIZE line")
    return float(found[1]), float(found[2])


def table_row(drawn: Drawn, lef: Path, libs: dict[str, Path]) -> dict:
    """One leaf's rows of reports/leaves.md: size, area, columns, breaks, and per corner the slowest delay of Y (ns)
    and the largest internal energy of one input's rise plus fall of Y (fJ); then the figures of the Liberty at
    SPECIFY_AT: each pin's capacitance at the first corner (fF), Y's rise, fall and rise slew from A (ns, slowest
    timing group) and cell_leakage_power (nW) per corner."""
    from ignel import char
    name = drawn.cell.name
    width, height = lef_size(lef)
    row = {"cell": name, "width": width, "height": height, "columns": len(drawn.order.columns),
           "breaks": drawn.order.breaks}
    points = set()
    for corner, lib in libs.items():
        slew, load, delays = char.delays(name, lib)
        energy = char.energies(name, lib)
        row[f"delay_{corner}"] = max(max(d["rise"], d["fall"]) for d in delays.values())
        row[f"energy_{corner}"] = max(e["rise"] + e["fall"] for e in energy.values())
        row[f"rise_{corner}"], row[f"fall_{corner}"] = delays["A"]["rise"], delays["A"]["fall"]
        row[f"slew_{corner}"] = char.slews(name, lib)[2]["A"]["rise"]
        row[f"leak_{corner}"] = char.leakage_nw(name, lib)
        points.add((slew, load))
    if len(points) != 1:
        raise DatasheetError(f"{name}: the corners' Liberty tables are read at different points {sorted(points)}")
    row["point"], = points
    row["caps"] = char.pin_caps(name, next(iter(libs.values())))
    return row


def _point_words(rows: list[dict]) -> str:
    """The table's slew and loads in words: the load of most leaves, and those of the others by name."""
    slews = {r["point"][0] for r in rows}
    if len(slews) != 1:
        raise DatasheetError(f"the leaves are read at different input slews {sorted(slews)}")
    loads = [r["point"][1] for r in rows]
    common = max(set(loads), key=loads.count)
    others = ", ".join(f"{r['point'][1] * 1e3:g} fF for {r['cell']}" for r in rows if r["point"][1] != common)
    return f"{slews.pop():g} ns input slew and {common * 1e3:g} fF load" + (f" ({others})" if others else "")


def table_text(rows: list[dict], corners: list[str], generator: str) -> str:
    """reports/leaves.md from table_row's rows."""
    at, first = _point_words(rows), corners[0]
    head = [f"<!-- written by {generator} --out . (ignel.views); do not edit -->",
            "# Leaves: size, delay, energy and Liberty figures", "",
            f"Size: the committed LEF's SIZE; columns and breaks: the saved plan (order step). delay: the slowest "
            f"arc to Y (rise or fall, slowest side state) at {at}; energy: "
            "the largest internal energy of one input's rise plus fall of Y there (Liberty internal_power, the load's "
            "C vdd^2 left out); from lib/ignel_ncl__CORNER.lib (`make lib`).", "",
            "| leaf | size (um) | area (um2) | columns | breaks | "
            + " | ".join(f"delay_{c} (ns)" for c in corners) + " | " + " | ".join(f"energy_{c} (fJ)" for c in corners) + " |",
            "|---|---|---|---|---|" + "---|" * (2 * len(corners))]
    body = [f"| `{r['cell']}` | {r['width']:.2f} x {r['height']:.2f} | {r['width'] * r['height']:.2f} | {r['columns']} | "
            f"{r['breaks']} | " + " | ".join(f"{r[f'delay_{c}']:.3f}" for c in corners) + " | "
            + " | ".join(f"{r[f'energy_{c}']:.2f}" for c in corners) + " |" for r in rows]
    each = " / ".join(corners)
    figures = ["", "## Liberty figures at one point", "",
               f"At {at}, slowest side state (ignel.char's SPECIFY_AT, the Verilog specify point); from "
               f"lib/ignel_ncl__CORNER.lib (`make lib`). Input capacitance: each pin's `capacitance` at {first}. Rise and "
               "fall: Y's delay from pin A (`cell_rise`, `cell_fall`); rise slew: Y's 20-80% `rise_transition` from A; "
               "each the slowest of A's timing groups at the point. Leakage: `cell_leakage_power`, the mean over the "
               "resting states.", "",
               f"| leaf | area (um2) | input capacitance {first} (fF) | Y rise from A {each} (ns) | Y fall from A {each} (ns) "
               f"| Y rise slew from A {each} (ns) | leakage {each} (nW) |",
               "|---|---|---|---|---|---|---|"]
    figures += [f"| `{r['cell']}` | {r['width'] * r['height']:.2f} | "
                + ", ".join(f"{pin} {cap * 1e3:.2f}" for pin, cap in r["caps"].items()) + " | "
                + " | ".join(" / ".join(f"{r[f'{k}_{c}']:.3f}" for c in corners) for k in ("rise", "fall", "slew")) + " | "
                + " / ".join(f"{r[f'leak_{c}']:.4f}" for c in corners) + " |" for r in rows]
    return "\n".join(head + body + figures) + "\n"


def _nm(um: float) -> int:
    """um to nm, rounded to the 5 nm grid."""
    return GRID_NM * round(um * 1000 / GRID_NM)


def shapes(gds: Path, name: str) -> tuple[dict[str, list[list[tuple[int, int]]]], list[tuple[str, int, int]]]:
    """The leaf's polygons by kit layer, merged per layer, in nm; and its pin labels (text, x, y)."""
    if not gds.is_file():
        raise DatasheetError(f"{gds}: missing (make {gds})")
    try:
        library = gdstk.read_gds(str(gds))
    except (RuntimeError, OSError, ValueError) as error:
        raise DatasheetError(f"{gds}: cannot read: {error}") from None
    cells = {c.name: c for c in library.cells}
    if name not in cells:
        raise DatasheetError(f"{gds}: no cell {name}")
    names = {number: layer for layer, number in LAYERS.items()}
    found: dict[str, list[gdstk.Polygon]] = {layer: [] for layer in STYLE}
    for polygon in cells[name].get_polygons():
        layer = names.get((polygon.layer, polygon.datatype))
        if layer is None:
            raise DatasheetError(f"{gds}: shape on GDS layer {polygon.layer}/{polygon.datatype}, not a layer of the draw step")
        if layer not in PINS:
            found[layer].append(polygon)
    merged = {}
    for layer, polygons in found.items():
        if not polygons:
            continue
        union = gdstk.boolean(polygons, [], "or") if layer != "prBoundary" else polygons
        rings = [[(_nm(x), _nm(y)) for x, y in p.points] for p in union]
        merged[layer] = sorted(rings)
    labels = []
    for label in cells[name].get_labels():
        layer = names.get((label.layer, label.texttype))
        if layer not in LABELS:
            raise DatasheetError(f"{gds}: label {label.text} on GDS layer {label.layer}/{label.texttype}, not a pin label layer")
        labels.append((label.text, _nm(label.origin[0]), _nm(label.origin[1])))
    if not merged:
        raise DatasheetError(f"{gds}: cell {name} holds no shape")
    return merged, sorted(labels)


def _paint(layer: str) -> str:
    """The SVG fill and stroke of a layer."""
    colour, opacity = STYLE[layer]
    if opacity is None:
        return f'fill="none" stroke="{colour}" stroke-width="20" stroke-dasharray="60 40"'
    return f'fill="{colour}" fill-opacity="{opacity:g}"'


def svg(gds: Path, name: str, generator: str) -> str:
    """The layout drawing of a leaf as SVG (nm units): one path a layer, its pin names, a legend of the kit's layer names."""
    merged, labels = shapes(gds, name)
    points = [pt for rings in merged.values() for ring in rings for pt in ring]
    x0, x1 = min(x for x, _ in points), max(x for x, _ in points)
    y0, y1 = min(y for _, y in points), max(y for _, y in points)
    pad, row, legend = 200, 260, 1800  # nm: margin, the legend's line pitch and its width
    left, top = x0 - pad, y1 + pad  # SVG y runs down: y_svg = top - y
    width = x1 + pad + legend - left
    height = max(y1 - y0 + 2 * pad, row * len(merged) + pad)

    def ring_path(ring: list[tuple[int, int]]) -> str:
        return "M" + " L".join(f"{x} {top - y}" for x, y in ring) + " Z"

    lines = [f"<!-- {name} layout: written by {generator} {name} from build/gds/{name}.gds; do not edit -->",
             f'<svg xmlns="http://www.w3.org/2000/svg" width="{width * PX_PER_UM / 1000:g}" '
             f'height="{height * PX_PER_UM / 1000:g}" viewBox="{left} 0 {width} {height}" font-family="sans-serif">',
             f'<rect x="{left}" y="0" width="{width}" height="{height}" fill="#ffffff"/>']
    lines += [f'<path id="{layer}" {_paint(layer)} d="{" ".join(ring_path(r) for r in rings)}"/>'
              for layer, rings in merged.items()]
    lines += [f'<text x="{x}" y="{top - y}" font-size="160" text-anchor="middle" dominant-baseline="middle">{text}</text>'
              for text, x, y in labels]
    for i, layer in enumerate(merged):
        y = pad + i * row
        lines.append(f'<rect x="{x1 + 2 * pad}" y="{y}" width="300" height="180" {_paint(layer)}/>'
                     f'<text x="{x1 + 2 * pad + 400}" y="{y + 150}" font-size="160">{layer}</text>')
    return "\n".join(lines + ["</svg>"]) + "\n"


def write_svg(name: str, gds: Path, out: Path, generator: str) -> Path:
    """Write OUT/datasheets/CELL.svg from the leaf's GDS."""
    text = svg(gds, name, generator)
    path = out / "datasheets" / f"{name}.svg"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def write(drawn: Drawn, gds: Path | None, out: Path, generator: str, libs: dict[str, Path] | None = None) -> Path:
    """Write OUT/datasheets/CELL.md."""
    path = out / "datasheets" / f"{drawn.cell.name}.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(page(drawn, gds, generator, libs))
    return path
