"""Rules step: the kit's rule values as the generators read them (rules/sky130A.toml)."""
from __future__ import annotations

import math
import re
import tomllib
from functools import lru_cache
from pathlib import Path

DEFAULT = Path("rules") / "sky130A.toml"  # under the folder the flow runs in, beside cells/ and build/
GROUPS = ("width", "spacing", "enclosure", "extension")
GRID = "grid"
_AT = re.compile(r"^(.*) \(at (?:line (\d+), column (\d+)|end of document)\)$")


class RuleError(ValueError):
    """A rule table that cannot be read, or a rule the generator asked for that is not in it."""


class Rules:
    """Rule table: rules.value('licon.5a'), rules.grid('column_um')."""

    def __init__(self, table: dict, path: Path) -> None:
        self.path = path
        unknown = sorted(set(table) - set(GROUPS) - {GRID})
        if unknown:
            raise RuleError(f"{path}: unknown table [{unknown[0]}] (tables: {', '.join((GRID, *GROUPS))})")
        self.grids = {name: _number(path, GRID, name, value, positive=True)
                      for name, value in _group(table, GRID, path).items()}
        self.values: dict[str, float] = {}
        for group in GROUPS:
            for name, value in _group(table, group, path).items():
                if name in self.values:
                    raise RuleError(f"{path}: rule {name} stands in two tables")
                self.values[name] = _number(path, group, name, value, positive=False)

    def value(self, name: str) -> float:
        """One rule value in um."""
        if name not in self.values:
            raise RuleError(f"{self.path}: no rule {name}")
        return self.values[name]

    def grid(self, name: str) -> float:
        """One grid value of Ignel's choosing (column_um, track_um, manufacturing_um)."""
        if name not in self.grids:
            raise RuleError(f"{self.path}: no grid value {name}")
        return self.grids[name]

    def row_tracks(self) -> int:
        """The leaf height in tracks ([grid] row_tracks, a whole number)."""
        value = self.grid("row_tracks")
        if value != int(value):
            raise RuleError(f"{self.path}: [grid] row_tracks = {value:g} is not a whole number of tracks")
        return int(value)

    def break_columns(self) -> int:
        """Empty columns a diffusion break needs between two gates (finding R2).

        Each side ends in a contact at the half column next to its gate; the two diffusion
        ends must keep difftap.3 apart. Contacts sit on the half-column grid.
        """
        column = self.grid("column_um")
        half = column / 2
        end = half + self.value("licon.1") / 2 + self.value("licon.5a")  # gate centre to diff end
        empty = 0
        while (empty + 1) * column - 2 * end < self.value("difftap.3") - 1e-9:
            empty += 1
        return empty


def nm(um: float) -> int:
    """um to integer nm, on the 5 nm manufacturing grid."""
    value = round(um * 1000)
    if value % 5:
        raise RuleError(f"{um} um is off the 0.005 um grid")
    return value


def _group(table: dict, group: str, path: Path) -> dict:
    """One [group] of the table; a group that is not a table fails."""
    found = table.get(group, {})
    if not isinstance(found, dict):
        raise RuleError(f"{path}: {group} is {found!r}, not a table [{group}]")
    return found


def _number(path: Path, group: str, name: str, value: object, positive: bool) -> float:
    """A rule or grid value: a finite number, not below 0 (above 0 for a grid value)."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RuleError(f"{path}: [{group}] {name} = {value!r} is not a number")
    if value < 0 or (positive and value == 0):
        raise RuleError(f"{path}: [{group}] {name} = {value!r} must be {'above' if positive else 'at least'} 0")
    return float(value)


def _syntax(path: Path, text: str, error: tomllib.TOMLDecodeError) -> RuleError:
    """A TOML syntax error as 'FILE:LINE: reason'."""
    m = _AT.match(str(error))
    if not m:
        return RuleError(f"{path}: not TOML: {error}")
    line = m.group(2) or str(max(1, len(text.splitlines())))
    column = f" (column {m.group(3)})" if m.group(3) else " (at the end of the file)"
    return RuleError(f"{path}:{line}: not TOML: {m.group(1)}{column}")


@lru_cache(maxsize=4)
def _read(resolved: str, shown: str) -> Rules:
    """The table at resolved, named in messages as shown."""
    chosen = Path(shown)
    if not Path(resolved).is_file():
        raise RuleError(f"{chosen}: no rule table")
    try:
        text = Path(resolved).read_text()
    except UnicodeDecodeError:
        raise RuleError(f"{chosen}: not a text file") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise _syntax(chosen, text, error) from None
    return Rules(table, chosen)


def load(path: str | Path | None = None) -> Rules:
    """Read the rule table (default rules/sky130A.toml in the working folder)."""
    chosen = Path(path) if path else DEFAULT
    return _read(str(chosen.resolve()), str(chosen))
