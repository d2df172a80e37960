"""Width-step probe: can one diffusion strip change width between two gates at the 0.46 um column pitch?

Draws two nfets of one strip, 0.63 um and 0.42 um wide, gates 0.46 um apart (the ignel_ncl column), the
step at a given distance from the wide gate's poly edge, writes build/width_step/step_<um>.gds with gdstk,
and runs Magic's full DRC rules (magic/drc_probe.tcl) on it. Prints one `name = value` line per step:
the count of poly.4 and poly.7 flags. Run: python3 benches/width_step.py (the step at 0.25 um, the
wide gate's poly.7 overhang, and at 0.155 um, half the gap, with gates one column apart; and at 0.25 um with
gates 0.69 um, a column and a half, apart).
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk

OUT = Path("build") / "width_step"
LEFT_UM = 0.69            # the wide gate's centre; the narrow one is a pitch to its right (0.46 um: one column)
POLY_UM = 0.15            # poly.1a
WIDE_UM, NARROW_UM = 0.63, 0.42
BOTTOM_UM = 0.40
LAYERS = {"diff": (65, 20), "poly": (66, 20), "nsdm": (93, 44)}


def gds(step_um: float, path: Path, pitch_um: float = 0.46) -> Path:
    """The two-gate strip, gates pitch_um apart, with its width step step_um from the wide gate's poly edge."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell("width_step")
    left, right = LEFT_UM, LEFT_UM + pitch_um
    x_step = left + POLY_UM / 2 + step_um
    cell.add(gdstk.rectangle((left - 0.49, BOTTOM_UM), (x_step, BOTTOM_UM + WIDE_UM), *LAYERS["diff"]))
    cell.add(gdstk.rectangle((x_step, BOTTOM_UM), (right + 0.49, BOTTOM_UM + NARROW_UM), *LAYERS["diff"]))
    for x in (left, right):
        cell.add(gdstk.rectangle((x - POLY_UM / 2, BOTTOM_UM - 0.13), (x + POLY_UM / 2, BOTTOM_UM + 1.5), *LAYERS["poly"]))
    cell.add(gdstk.rectangle((left - 0.7, BOTTOM_UM - 0.2), (right + 0.7, BOTTOM_UM + 0.9), *LAYERS["nsdm"]))
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(path))
    return path


def drc(path: Path) -> dict[str, int]:
    """Rule name -> count of Magic's full-rule flags in the GDS (the kit's magicrc)."""
    rc = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rc.is_file():
        raise SystemExit(f"width_step: no {rc} (set PDK_ROOT to the folder that holds sky130A)")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "magic/drc_probe.tcl"],
                         env={**os.environ, "GDS": str(path), "CELL": "width_step"},
                         capture_output=True, text=True, check=False)
    line = next((x for x in run.stdout.splitlines() if x.startswith("DRCRESULT")), None)
    if run.returncode or line is None:
        raise SystemExit(f"width_step: magic failed on {path} (exit {run.returncode}): {run.stderr.strip()[-300:]}")
    return flags(line)


def flags(line: str) -> dict[str, int]:
    """Rule name -> count of boxes in a DRCRESULT line of magic/drc_probe.tcl; a flag naming no rule, or a line
    that is not such a list, fails."""
    if not line.startswith("DRCRESULT"):
        raise SystemExit(f"width_step: not a DRCRESULT line: {line[:80]!r}")
    body = line.removeprefix("DRCRESULT").strip()
    pairs = re.findall(r"\{([^{}]*)\} \{((?:\{[^{}]*\}\s*)*)\}", body)
    if re.sub(r"\{([^{}]*)\} \{((?:\{[^{}]*\}\s*)*)\}", "", body).strip():
        raise SystemExit(f"width_step: cannot read the DRCRESULT line: {line[:80]!r}")
    counts: dict[str, int] = {}
    for why, boxes in pairs:
        rule = re.search(r"\(([\w.]+)\)\s*$", why)
        if rule is None:
            raise SystemExit(f"width_step: a Magic flag names no rule: {why!r}")
        counts[rule[1]] = counts.get(rule[1], 0) + boxes.count("{")
    return counts


def main(argv: list[str]) -> int:
    """python3 benches/width_step.py: the step at 0.25 and 0.155 um at the 0.46 um pitch, and at 0.25 um at 0.69 um."""
    for pitch, step in ((0.46, 0.25), (0.46, 0.155), (0.69, 0.25)):
        counts = drc(gds(step, OUT / f"pitch_{pitch:g}_step_{step:g}.gds", pitch))
        print(f"pitch_um = {pitch:g}  step_um = {step:g}  "
              + "  ".join(f"{rule} = {counts.get(rule, 0)}" for rule in ("poly.4", "poly.7")))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
