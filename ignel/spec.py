"""Spec step: read specs/add4.toml (the slice spec) and reject what cannot be built, naming the field."""
from __future__ import annotations

import argparse
import dataclasses
import math
import tomllib
from pathlib import Path

GRID_UM = 0.005
LIMITS = {"bits": (1, 64), "rows": (2, 8), "row_tracks": (8, 24)}
RAIL_LAYERS = ("met1",)


class SpecError(ValueError):
    """A slice spec that cannot be built; the message names the file and the field."""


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
    carry_x_um: dict[str, float]

    @property
    def height_um(self) -> float:
        """Slice height: rows times the leaf height."""
        return round(self.rows * self.row_tracks * self.met1_pitch_um, 6)


def _on_grid(value: float, step: float) -> bool:
    return math.isclose(value / step, round(value / step), abs_tol=1e-6)


def _number(table: dict, field: str, where: str) -> float:
    if field not in table:
        raise SpecError(f"{where}: field {field} is missing")
    value = table[field]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(f"{where}: field {field} must be a number, got {value!r}")
    return value


def _whole(table: dict, field: str, where: str) -> int:
    value = _number(table, field, where)
    low, high = LIMITS[field]
    if not isinstance(value, int) or not low <= value <= high:
        raise SpecError(f"{where}: field {field} = {value} must be a whole number from {low} to {high}")
    return value


def parse(table: dict, where: str = "spec") -> SliceSpec:
    """Check every field of a slice spec table and return it."""
    known = {f.name for f in dataclasses.fields(SliceSpec)}
    unknown = sorted(set(table) - known)
    if unknown:
        raise SpecError(f"{where}: unknown field {unknown[0]}")
    bits, rows, tracks = (_whole(table, f, where) for f in ("bits", "rows", "row_tracks"))
    if rows % 2:
        raise SpecError(f"{where}: field rows = {rows} must be even, so that a slice runs VGND ... VGND "
                        "(an odd count puts VPWR on the next slice's VGND)")
    pitch = _number(table, "met1_pitch_um", where)
    if not math.isclose(pitch, 0.34):
        raise SpecError(f"{where}: field met1_pitch_um = {pitch} must be 0.34 (the sky130hd met1 pitch)")
    column = _number(table, "column_um", where)
    if not math.isclose(column, 0.46):
        raise SpecError(f"{where}: field column_um = {column} must be 0.46 (the ignel_ncl site)")
    layer = table.get("rail_layer")
    if layer not in RAIL_LAYERS:
        raise SpecError(f"{where}: field rail_layer = {layer!r} must be one of {', '.join(RAIL_LAYERS)}")
    width = _number(table, "rail_width_um", where)
    if not 0.14 <= width <= tracks * pitch / 4 or not _on_grid(width, GRID_UM):
        raise SpecError(f"{where}: field rail_width_um = {width} must lie from 0.14 (m1.1) to a quarter of "
                        f"the leaf height, on the {GRID_UM} um grid")
    taps = _number(table, "tap_spacing_um", where)
    if not 0 < taps <= 15.0:
        raise SpecError(f"{where}: field tap_spacing_um = {taps} must lie above 0 and at most 15 (the kit's tap distance)")
    carry = table.get("carry_x_um")
    if not isinstance(carry, dict) or not carry:
        raise SpecError(f"{where}: field carry_x_um must name at least one crossing net")
    seen: dict[float, str] = {}
    for net, x in carry.items():
        field = f"carry_x_um.{net}"
        if isinstance(x, bool) or not isinstance(x, (int, float)) or x <= 0:
            raise SpecError(f"{where}: field {field} = {x!r} must be a positive x in um")
        if not _on_grid(x, column):
            raise SpecError(f"{where}: field {field} = {x} is off the {column} um column grid")
        if round(x, 6) in seen:
            raise SpecError(f"{where}: field {field} = {x} is the x of {seen[round(x, 6)]} too")
        seen[round(x, 6)] = net
    return SliceSpec(bits, rows, tracks, pitch, column, layer, width, taps, dict(carry))


def read(path: Path | str) -> SliceSpec:
    """Read and check a slice spec file."""
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path}: no such spec file")
    try:
        with path.open("rb") as handle:
            table = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: cannot read: {error}") from error
    return parse(table, str(path))


def main(argv: list[str]) -> int:
    """python -m ignel spec [FILE]: check a slice spec and print it."""
    parser = argparse.ArgumentParser(prog="python -m ignel spec")
    parser.add_argument("file", nargs="?", default="specs/add4.toml", help="the slice spec to check (default: specs/add4.toml)")
    args = parser.parse_args(argv)
    try:
        spec = read(args.file)
    except SpecError as error:
        print(f"spec: {error}")
        return 1
    print(f"{args.file}: bits={spec.bits} rows={spec.rows} height_um={spec.height_um:g} "
          f"crossings={','.join(f'{k}@{v:g}' for k, v in spec.carry_x_um.items())}")
    return 0
