"""Rules step: the kit's rule values as the generators read them (rules/sky130A.toml)."""
from __future__ import annotations

import math
import tomllib
from functools import lru_cache
from pathlib import Path

DEFAULT = Path(__file__).resolve().parent.parent / "rules" / "sky130A.toml"
GROUPS = ("width", "spacing", "enclosure", "extension", "area")


class RuleError(KeyError):
    """A rule the generator asked for is not in the table."""


class Rules:
    """Rule table: rules.value('licon.11'), rules.grid('column_um')."""

    def __init__(self, table: dict, path: Path) -> None:
        self.path = path
        self.grids = table.get("grid", {})
        self.values: dict[str, float] = {}
        for group in GROUPS:
            for name, value in table.get(group, {}).items():
                self.values[name] = float(value)

    def value(self, name: str) -> float:
        """One rule value in um (um2 for areas)."""
        if name not in self.values:
            raise RuleError(f"{self.path}: no rule '{name}'")
        return self.values[name]

    def grid(self, name: str) -> float:
        """One grid value of Ignel's choosing (column_um, track_um, manufacturing_um)."""
        if name not in self.grids:
            raise RuleError(f"{self.path}: no grid value '{name}'")
        return float(self.grids[name])

    def contact_reach(self) -> float:
        """Gate centre to the far edge of a contacted diffusion end: L/2 + licon.11 + licon.1 + licon.5a."""
        return self.value("poly.1a") / 2 + self.value("licon.11") + self.value("licon.1") + self.value("licon.5a")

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


@lru_cache(maxsize=4)
def load(path: str | None = None) -> Rules:
    """Read the rule table (default rules/sky130A.toml)."""
    chosen = Path(path) if path else DEFAULT
    if not chosen.is_file():
        raise FileNotFoundError(f"{chosen}: no rule table")
    with chosen.open("rb") as handle:
        return Rules(tomllib.load(handle), chosen)


def snap(um: float, grid: float = 0.005) -> float:
    """Round to the manufacturing grid."""
    return round(round(um / grid) * grid, 6)


def ceil_to(um: float, step: float) -> float:
    """Round up to a multiple of step."""
    return round(math.ceil(um / step - 1e-9) * step, 6)
