"""Plug check: tap licons under each rail of a drawn leaf against the sources tied to that rail.

Rule (lecture "CMOS Logic Gates, Technology and Layout", sections "Substrate/well Contacts" and
"Latch-Up"): one plug each time a transistor connects to a rail. A plug is a licon1 inside tap,
inside the rail's met1 footprint: n+ tap (inside nwell and nsdm) under VPWR, p+ tap (outside
nwell, inside psdm) under VGND. A licon1 in tap of the other type, or in tap with no clear type,
is not a plug and is reported.
"""
from __future__ import annotations

import argparse
import dataclasses
import sys
from pathlib import Path

import klayout.db as db

from ignel import netlist

MET1 = (68, 20)
MET1_LABEL = (68, 5)
LICON1 = (66, 44)
TAP = (65, 44)
NWELL = (64, 20)
NSDM = (93, 44)
PSDM = (94, 20)

RAILS = ("VPWR", "VGND")
ROW = {"VPWR": "p", "VGND": "n"}      # the row whose sources tie to the rail
TAP_TYPE = {"VPWR": "n+ tap", "VGND": "p+ tap"}  # the tap a plug under the rail must sit in
GDS_HEADER = b"\x00\x06\x00\x02"      # GDSII HEADER record: length 6, type 0x00, data type 0x02


class PlugError(RuntimeError):
    """The check cannot run; the message names the file."""


@dataclasses.dataclass
class Rail:
    """One rail of a leaf: plug count, sources tied to it, licons in the wrong tap."""

    cell: str
    name: str
    plugs: int
    sources: int
    wrong: list[str]

    @property
    def ok(self) -> bool:
        """At least one plug per source tied to the rail."""
        return self.plugs >= self.sources

    def line(self) -> str:
        """The report line: CELL RAIL plugs=N sources=M ok|SHORT."""
        return f"{self.cell} {self.name} plugs={self.plugs} sources={self.sources} {'ok' if self.ok else 'SHORT'}"


def sources(cell: netlist.Cell) -> dict[str, int]:
    """Devices with a drain or source on each rail: pfets on VPWR, nfets on VGND (each device once)."""
    return {rail: sum(1 for d in cell.row(ROW[rail]) if rail in d.ends) for rail in RAILS}


def _layout(gds: Path, cell: str) -> tuple[db.Layout, db.Cell]:
    """Read the GDS; fail on a missing, non-GDS or unreadable file or a missing top cell."""
    if not gds.is_file():
        raise PlugError(f"{gds}: no such GDS file")
    with gds.open("rb") as f:
        if f.read(4) != GDS_HEADER:
            raise PlugError(f"{gds}: not a GDS file (no HEADER record)")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as err:
        raise PlugError(f"{gds}: cannot read GDS: {err}") from err
    top = layout.cell(cell)
    if top is None:
        raise PlugError(f"{gds}: no cell {cell}")
    return layout, top


def _region(layout: db.Layout, top: db.Cell, layer: tuple[int, int]) -> db.Region:
    """All shapes of one layer under the cell, flattened and merged."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def _labels(layout: db.Layout, top: db.Cell, layer: tuple[int, int]) -> list[tuple[str, db.Point]]:
    """Text labels of one layer under the cell, flattened."""
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return [(t.string, db.Point(t.x, t.y)) for t in db.Texts(top.begin_shapes_rec(index)).each()]


def _rail(gds: Path, name: str, labels: list[tuple[str, db.Point]], met1: db.Region) -> db.Region:
    """The met1 footprint of one rail: the met1 shapes its labels sit on."""
    points = [p for text, p in labels if text == name]
    if not points:
        raise PlugError(f"{gds}: no met1 label {name} ({MET1_LABEL[0]}/{MET1_LABEL[1]})")
    footprint = db.Region()
    for point in points:
        hits = [poly for poly in met1.each() if poly.inside(point)]
        if not hits:
            raise PlugError(f"{gds}: label {name} at ({point.x}, {point.y}) dbu sits on no met1 shape")
        for poly in hits:
            footprint.insert(poly)
    return footprint.merged()


def _tap_type(tap: db.Region, nwell: db.Region, nsdm: db.Region, psdm: db.Region) -> str:
    """'n+ tap' (inside nwell and nsdm), 'p+ tap' (outside nwell, inside psdm), else what the tap is."""
    implant = "no clear implant"
    if not tap.inside(nsdm).is_empty() and tap.overlapping(psdm).is_empty():
        implant = "nsdm"
    elif not tap.inside(psdm).is_empty() and tap.overlapping(nsdm).is_empty():
        implant = "psdm"
    well = "across the nwell edge"
    if not tap.inside(nwell).is_empty():
        well = "inside nwell"
    elif tap.overlapping(nwell).is_empty():
        well = "outside nwell"
    if (implant, well) == ("nsdm", "inside nwell"):
        return "n+ tap"
    if (implant, well) == ("psdm", "outside nwell"):
        return "p+ tap"
    return f"tap with {implant}, {well}"


def _um(layout: db.Layout, box: db.Box) -> str:
    """Centre of a box in um."""
    c = box.center()
    return f"({c.x * layout.dbu:.3f}, {c.y * layout.dbu:.3f}) um"


def plugs(gds: Path | str, cell: str) -> dict[str, tuple[int, list[str]]]:
    """Per rail: plugs in the right tap under its met1, and notes on licons in the wrong tap."""
    gds = Path(gds)
    layout, top = _layout(gds, cell)
    met1 = _region(layout, top, MET1)
    labels = _labels(layout, top, MET1_LABEL)
    licon = _region(layout, top, LICON1)
    tap = _region(layout, top, TAP)
    nwell, nsdm, psdm = (_region(layout, top, layer) for layer in (NWELL, NSDM, PSDM))
    footprints = {name: _rail(gds, name, labels, met1) for name in RAILS}
    if not footprints["VPWR"].overlapping(footprints["VGND"]).is_empty():
        raise PlugError(f"{gds}: labels VPWR and VGND sit on one met1 shape")
    taps = [(t, _tap_type(db.Region(t), nwell, nsdm, psdm)) for t in tap.each()]
    found: dict[str, tuple[int, list[str]]] = {}
    for name in RAILS:
        count, wrong = 0, []
        for contact in licon.inside(footprints[name]).each():
            box = contact.bbox()
            home = [kind for t, kind in taps if not db.Region(contact).inside(db.Region(t)).is_empty()]
            if home and home[0] == TAP_TYPE[name]:
                count += 1
            elif home:
                wrong.append(f"licon1 at {_um(layout, box)} in {home[0]}, not in {TAP_TYPE[name]}")
            elif not db.Region(contact).overlapping(tap).is_empty():
                wrong.append(f"licon1 at {_um(layout, box)} partly outside tap")
        found[name] = (count, wrong)
    return found


def check(cell: str, gds: Path | str, cdl: Path | str) -> list[Rail]:
    """Plugs under each rail of the drawn leaf against the sources tied to it in the schematic."""
    try:
        schematic = netlist.read(cdl, cell, empty=True)
    except netlist.NetlistError as err:
        raise PlugError(str(err)) from err
    tied = sources(schematic)
    found = plugs(gds, cell)
    return [Rail(cell, name, found[name][0], tied[name], found[name][1]) for name in RAILS]


def main(argv: list[str]) -> int:
    """python -m ignel plugs CELL [--gds PATH] [--cdl PATH]; 0 ok, 1 short or wrong tap, 2 cannot run."""
    parser = argparse.ArgumentParser(prog="python -m ignel plugs")
    parser.add_argument("cell", help="the drawn leaf to check")
    parser.add_argument("--gds", type=Path, help="the leaf's layout (default: build/gds/CELL.gds)")
    parser.add_argument("--cdl", type=Path, help="the leaf's schematic, whose sources are counted (default: cdl/CELL.cdl)")
    args = parser.parse_args(argv)
    gds = args.gds or Path("build/gds") / f"{args.cell}.gds"
    cdl = args.cdl or Path("cdl") / f"{args.cell}.cdl"
    try:
        rails = check(args.cell, gds, cdl)
    except PlugError as err:
        print(f"plugs: {err}", file=sys.stderr)
        return 2
    for rail in rails:
        print(rail.line())
        for note in rail.wrong:
            print(f"{rail.cell} {rail.name} not a plug: {note}", file=sys.stderr)
    bare = [r for r in rails if r.plugs == 0 and r.sources > 0]
    for rail in bare:
        print(f"plugs: {gds}: rail {rail.name} has no plug under it, {rail.sources} sources tied to it", file=sys.stderr)
    if bare:
        return 2
    return 1 if any(not r.ok or r.wrong for r in rails) else 0
