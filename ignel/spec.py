"""Spec step: read specs/add4.toml (the slice spec) and reject what cannot be built, naming the field.

Ignel: architecture, sections 2 and 6. Each crossing and each supply strap is a met2 shape on the slice's top and
bottom edges, centred on its x: a crossing pin m2.1 wide, a strap its width_um. Every x lies on a sky130hd met2
track (finding R19), every shape inside the slice width, every two shapes m2.2 apart. row_tracks and rail_width_um
must equal those of the built leaves, read from their committed LEFs (finding R18).
"""
from __future__ import annotations

import argparse
import dataclasses
import math
import re
import tomllib
from pathlib import Path

from ignel import rules
from ignel.threshold import FILLS, LEAVES

LANES_PER_BIT = 3  # completion lanes a bit slice adds: its TH12 outputs on a, b and s (architecture, section 6)

LIMITS = {"bits": (1, 64), "rows": (2, 8), "row_tracks": (8, 24)}
RAIL_LAYERS = ("met1",)
FIELDS = ("bits", "rows", "row_tracks", "met1_pitch_um", "column_um", "rail_layer", "rail_width_um",
          "tap_spacing_um", "width_um", "carry_x_um", "strap")
NAMED = ("c0", "c1", "ki", "req", "rst")  # the crossings other than the lanes
LANE = re.compile(r"lane(0|[1-9][0-9]*)")
RAILS = ("VPWR", "VGND")
STRAP_FIELDS = ("x_um", "width_um")
DEFAULT_LEF = Path("lef")  # the committed leaf LEFs, under the folder the flow runs in
_SIZE = re.compile(r"^\s*SIZE\s+([0-9]+(?:\.[0-9]+)?)\s+BY\s+([0-9]+(?:\.[0-9]+)?)\s*;\s*$", re.M)
_RECT = re.compile(r"^\s*RECT\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s*;\s*$")


class SpecError(ValueError):
    """A slice spec that cannot be built; the message names the file and the field."""


@dataclasses.dataclass(frozen=True)
class Strap:
    """A supply strap: a met2 column of width_um centred on x_um."""

    x_um: float
    width_um: float


@dataclasses.dataclass(frozen=True)
class Frame:
    """The built leaves' frame: height and met1 rail width, with the LEF lines they were read from."""

    height_um: float
    rail_um: float
    height_from: str
    rail_from: str


@dataclasses.dataclass(frozen=True)
class SliceSpec:
    """The slice spec of one macro."""

    bits: int
    rows: int
    row_tracks: int
    met1_pitch_um: float
    column_um: float
    rail_layer: str
    rail_width_um: float
    tap_spacing_um: float
    width_um: float
    carry_x_um: dict[str, float]
    straps: dict[str, Strap]

    @property
    def height_um(self) -> float:
        """Slice height: rows times the leaf height."""
        return round(self.rows * self.row_tracks * self.met1_pitch_um, 6)

    @property
    def columns(self) -> int:
        """Slice width in whole columns."""
        return round(self.width_um / self.column_um)

    @property
    def lanes(self) -> int:
        """Completion lanes: the crossings named lane0 ... laneN-1."""
        return sum(1 for net in self.carry_x_um if LANE.fullmatch(net))


# ---------------------------------------------------------------- the built leaves


def _leaf_rail(path: Path, text: str, pin: str, width: float) -> tuple[float, str]:
    """The met1 rail of one supply pin: the rect across the whole leaf; its height and its RECT line."""
    block = re.search(rf"^\s*PIN {pin}\s*$(.*?)^\s*END {pin}\s*$", text, re.M | re.S)
    if not block:
        raise SpecError(f"{path}: no PIN {pin}")
    layer = ""
    for line in block.group(1).splitlines():
        words = line.split()
        if words[:1] == ["LAYER"] and len(words) > 1:
            layer = words[1]
        rect = _RECT.match(line)
        if layer == "met1" and rect:
            x1, y1, x2, y2 = (float(v) for v in rect.groups())
            if math.isclose(x1, 0, abs_tol=1e-6) and math.isclose(x2, width, abs_tol=1e-6):
                return round(y2 - y1, 6), f"{path}: PIN {pin} met1 {line.strip().rstrip(';').strip()}"
    raise SpecError(f"{path}: PIN {pin} has no met1 rect across the leaf (x 0 to {width:g})")


def leaf_frame(path: Path) -> Frame:
    """One leaf's frame from its LEF: SIZE height and the met1 rails of PIN VPWR and PIN VGND."""
    if not path.is_file():
        raise SpecError(f"{path}: missing; the built leaves' height and rails are read from it (make views)")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise SpecError(f"{path}: not a text file") from None
    sizes = _SIZE.findall(text)
    if len(sizes) != 1:
        raise SpecError(f"{path}: {len(sizes)} SIZE lines, one expected")
    width, height = (float(v) for v in sizes[0])
    size_line = _SIZE.search(text).group(0).strip().rstrip(";").strip()
    (power, power_from), (ground, ground_from) = (_leaf_rail(path, text, pin, width) for pin in RAILS)
    if not math.isclose(power, ground, abs_tol=1e-6):
        raise SpecError(f"{path}: the met1 rails differ: PIN VPWR {power:g} um, PIN VGND {ground:g} um")
    return Frame(height, power, f"{path}: {size_line}", power_from)


def built_leaves(lef_folder: Path | str = DEFAULT_LEF) -> Frame:
    """The frame every committed leaf LEF (the nine leaves and the fills) agrees on."""
    first: Frame | None = None
    for name in (*LEAVES, *FILLS):
        frame = leaf_frame(Path(lef_folder) / f"{name}.lef")
        if first is None:
            first = frame
        elif not math.isclose(frame.height_um, first.height_um, abs_tol=1e-6):
            raise SpecError(f"{frame.height_from}: the leaves' heights disagree ({first.height_from})")
        elif not math.isclose(frame.rail_um, first.rail_um, abs_tol=1e-6):
            raise SpecError(f"{frame.rail_from}: the leaves' met1 rails disagree ({first.rail_from})")
    assert first is not None
    return first


# ---------------------------------------------------------------- fields


def _on_grid(value: float, step: float) -> bool:
    return math.isclose(value / step, round(value / step), abs_tol=1e-6)


def _number(table: dict, key: str, where: str, field: str = "") -> float:
    field = field or key
    if key not in table:
        raise SpecError(f"{where}: field {field} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(f"{where}: field {field} must be a number, got {value!r}")
    return value


def _whole(table: dict, field: str, where: str) -> int:
    value = _number(table, field, where)
    low, high = LIMITS[field]
    if not isinstance(value, int) or not low <= value <= high:
        raise SpecError(f"{where}: field {field} = {value} must be a whole number from {low} to {high}")
    return value


def _track_x(value: object, field: str, where: str, kit: rules.Rules) -> float:
    """An x on a sky130hd met2 track, offset + k x pitch (finding R19)."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise SpecError(f"{where}: field {field} = {value!r} must be a positive x in um")
    offset, pitch = kit.grid("met2_track_offset_um"), kit.grid("met2_track_um")
    if not _on_grid(value - offset, pitch):
        raise SpecError(f"{where}: field {field} = {value} is off the met2 track grid, {offset:g} + k x {pitch:g} um "
                        "(the sky130hd met2 tracks)")
    return value


def _shape(field: str, x: float, width: float, what: str, slice_width: float, where: str) -> tuple[str, float, float]:
    """A met2 shape of width centred on x: (field, left edge, right edge); it must lie inside the slice."""
    low, high = round(x - width / 2, 6), round(x + width / 2, 6)
    if low < -1e-9 or high > slice_width + 1e-9:
        raise SpecError(f"{where}: field {field} = {x}: its met2 {what} spans {low:g} to {high:g} um, outside the "
                        f"slice (0 to {slice_width:g} um)")
    return field, low, high


def _crossings(table: dict, where: str, bits: int, slice_width: float, kit: rules.Rules) -> list[tuple[str, float, float]]:
    """carry_x_um: each x on a met2 track, its pin inside the slice, no x twice; c0 c1 ki req rst and the lanes."""
    carry = table.get("carry_x_um")
    if not isinstance(carry, dict) or not carry:
        raise SpecError(f"{where}: field carry_x_um must name at least one crossing net")
    pin = kit.value("m2.1")
    shapes, seen = [], {}
    for net, x in carry.items():
        field = f"carry_x_um.{net}"
        x = _track_x(x, field, where, kit)
        if round(x, 6) in seen:
            raise SpecError(f"{where}: field {field} = {x} is the x of {seen[round(x, 6)]} too")
        seen[round(x, 6)] = net
        shapes.append(_shape(field, x, pin, f"pin ({pin:g} um, m2.1)", slice_width, where))
    lanes = LANES_PER_BIT * bits + 1
    for net in carry:
        if net not in NAMED and not LANE.fullmatch(net):
            raise SpecError(f"{where}: field carry_x_um.{net} is an unknown crossing "
                            f"({', '.join(NAMED)}, lane0 ... lane{lanes - 1})")
    for net in NAMED:
        if net not in carry:
            raise SpecError(f"{where}: field carry_x_um.{net} is missing")
    found = sum(1 for net in carry if LANE.fullmatch(net))
    if found != lanes:
        raise SpecError(f"{where}: field carry_x_um holds {found} lanes; {lanes} expected from bits = {bits} "
                        f"({LANES_PER_BIT} x bits + 1)")
    for k in range(lanes):
        if f"lane{k}" not in carry:
            raise SpecError(f"{where}: field carry_x_um.lane{k} is missing (lanes run lane0 ... lane{lanes - 1} "
                            "with no gap)")
    return shapes


def _straps(table: dict, where: str, slice_width: float, kit: rules.Rules) -> tuple[dict[str, Strap], list]:
    """strap.VPWR and strap.VGND: x on a met2 track, width from m2.1 to m2.3b, inside the slice."""
    found = table.get("strap", {})
    if not isinstance(found, dict):
        raise SpecError(f"{where}: field strap must be a table of the {' and '.join(RAILS)} straps")
    for net in found:
        if net not in RAILS:
            raise SpecError(f"{where}: field strap.{net} is an unknown strap ({', '.join(RAILS)})")
    least, most, grid = kit.value("m2.1"), kit.value("m2.3b"), 2 * kit.grid("manufacturing_um")
    straps, shapes = {}, []
    for net in RAILS:
        entry = found.get(net)
        if entry is None:
            raise SpecError(f"{where}: field strap.{net} is missing")
        if not isinstance(entry, dict):
            raise SpecError(f"{where}: field strap.{net} must be a table of {' and '.join(STRAP_FIELDS)}")
        for key in entry:
            if key not in STRAP_FIELDS:
                raise SpecError(f"{where}: field strap.{net}.{key} is unknown (a strap has {' and '.join(STRAP_FIELDS)})")
        if "x_um" not in entry:
            raise SpecError(f"{where}: field strap.{net}.x_um is missing")
        x = _track_x(entry["x_um"], f"strap.{net}.x_um", where, kit)
        width = _number(entry, "width_um", where, f"strap.{net}.width_um")
        if not least - 1e-9 <= width <= most + 1e-9:
            raise SpecError(f"{where}: field strap.{net}.width_um = {width} must lie from {least:g} (m2.1) to "
                            f"{most:g} um (m2.3b: wider met2 asks wider spacing)")
        if not _on_grid(width, grid):
            raise SpecError(f"{where}: field strap.{net}.width_um = {width} must be on the {grid:g} um grid, so that "
                            "the edges of a strap centred on a track lie on the manufacturing grid")
        straps[net] = Strap(x, width)
        shapes.append(_shape(f"strap.{net}.x_um", x, width, f"strap ({width:g} um)", slice_width, where))
    return straps, shapes


def _spacing(shapes: list[tuple[str, float, float]], where: str, kit: rules.Rules) -> None:
    """Every two met2 shapes on the edge (pins and straps) keep m2.2 between their edges."""
    space = kit.value("m2.2")
    for j, (field, low, high) in enumerate(shapes):
        for other, o_low, o_high in shapes[:j]:
            gap = round(max(low - o_high, o_low - high), 6)
            if gap < space - 1e-9:
                told = "overlaps" if gap < 0 else f"stands {gap:g} um from"
                raise SpecError(f"{where}: field {field}: its met2 ({low:g} to {high:g} um) {told} that of {other} "
                                f"({o_low:g} to {o_high:g} um), under m2.2 = {space:g} um")


def parse(table: dict, where: str = "spec", leaves: Frame | None = None) -> SliceSpec:
    """Check every field of a slice spec table and return it (leaves: the built frame; None reads lef/)."""
    kit = rules.load()
    frame = leaves if leaves is not None else built_leaves(DEFAULT_LEF)
    unknown = sorted(set(table) - set(FIELDS))
    if unknown:
        raise SpecError(f"{where}: unknown field {unknown[0]}")
    bits, rows, tracks = (_whole(table, f, where) for f in ("bits", "rows", "row_tracks"))
    if rows % 2:
        raise SpecError(f"{where}: field rows = {rows} must be even, so that a slice runs VGND ... VGND "
                        "(an odd count puts VPWR on the next slice's VGND)")
    pitch = _number(table, "met1_pitch_um", where)
    if not math.isclose(pitch, kit.grid("track_um")):
        raise SpecError(f"{where}: field met1_pitch_um = {pitch} must be {kit.grid('track_um'):g} (the sky130hd met1 pitch)")
    if not math.isclose(tracks * pitch, frame.height_um, abs_tol=1e-6):
        raise SpecError(f"{where}: field row_tracks = {tracks} must equal the built leaves' height, "
                        f"{round(frame.height_um / pitch, 3):g} tracks ({frame.height_from})")
    column = _number(table, "column_um", where)
    if not math.isclose(column, kit.grid("column_um")):
        raise SpecError(f"{where}: field column_um = {column} must be {kit.grid('column_um'):g} (the ignel_ncl site)")
    layer = table.get("rail_layer")
    if layer not in RAIL_LAYERS:
        raise SpecError(f"{where}: field rail_layer = {layer!r} must be one of {', '.join(RAIL_LAYERS)}")
    width = _number(table, "rail_width_um", where)
    least, grid = kit.value("m1.1"), kit.grid("manufacturing_um")
    if not least <= width <= tracks * pitch / 4 or not _on_grid(width, grid):
        raise SpecError(f"{where}: field rail_width_um = {width} must lie from {least:g} (m1.1) to a quarter of "
                        f"the leaf height, on the {grid:g} um grid")
    if not math.isclose(width, frame.rail_um, abs_tol=1e-6):
        raise SpecError(f"{where}: field rail_width_um = {width} must equal the built leaves' met1 rail, "
                        f"{frame.rail_um:g} um ({frame.rail_from})")
    taps = _number(table, "tap_spacing_um", where)
    if not 0 < taps <= 15.0:
        raise SpecError(f"{where}: field tap_spacing_um = {taps} must lie above 0 and at most 15 (the kit's tap distance)")
    slice_width = _number(table, "width_um", where)
    if slice_width <= 0 or not _on_grid(slice_width, column):
        raise SpecError(f"{where}: field width_um = {slice_width} must be a positive whole number of columns "
                        f"({column:g} um)")
    shapes = _crossings(table, where, bits, slice_width, kit)
    straps, strap_shapes = _straps(table, where, slice_width, kit)
    _spacing(shapes + strap_shapes, where, kit)
    return SliceSpec(bits, rows, tracks, pitch, column, layer, width, taps, slice_width, dict(table["carry_x_um"]),
                     straps)


def read(path: Path | str, lef: Path | str = DEFAULT_LEF) -> SliceSpec:
    """Read and check a slice spec file against the built leaves' LEFs in the folder lef."""
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path}: no such spec file")
    try:
        with path.open("rb") as handle:
            table = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: cannot read: {error}") from error
    return parse(table, str(path), built_leaves(lef))


def summary(name: str, spec: SliceSpec) -> str:
    """One line: the spec's size, lanes, crossings and straps."""
    crossings = ",".join(f"{k}@{v:g}" for k, v in spec.carry_x_um.items())
    straps = ",".join(f"{k}@{s.x_um:g}/{s.width_um:g}" for k, s in spec.straps.items())
    return (f"{name}: bits={spec.bits} rows={spec.rows} height_um={spec.height_um:g} width_um={spec.width_um:g} "
            f"columns={spec.columns} lanes={spec.lanes} crossings={crossings} straps={straps}")


def main(argv: list[str]) -> int:
    """python -m ignel spec [FILE] [--lef DIR]: check a slice spec and print it."""
    parser = argparse.ArgumentParser(prog="python -m ignel spec")
    parser.add_argument("file", nargs="?", default="specs/add4.toml", help="the slice spec to check (default: specs/add4.toml)")
    parser.add_argument("--lef", default=str(DEFAULT_LEF),
                        help="folder of the built leaves' LEFs, whose height and rails the spec must match (default: lef)")
    args = parser.parse_args(argv)
    try:
        spec = read(args.file, args.lef)
    except (SpecError, rules.RuleError) as error:
        print(f"spec: {error}")
        return 1
    print(summary(args.file, spec))
    return 0
