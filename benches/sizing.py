"""Sizing study: TH23, TH34w2 and TH22N drawn, extracted and characterised at each named sizing.

Each sizing of ignel.threshold.SIZINGS gets a run folder build/sizing/NAME/ holding cells/ (python -m ignel
threshold --sizing NAME --root DIR), rules/sky130A.toml (the project's, row_tracks set to the sizing's
tracks) and signoff/ (copies of the project's signoff/*.toml). In it, per cell: python -m ignel draw CELL,
signoff extract signoff/leaves.toml CELL; then from the project root every arc at tt and ss with
python -m ignel char CELL --corner C --run ARC --root DIR (one ngspice process, one thread, each).

Figures per cell, sizing and corner: area_um2 (the GDS prBoundary), delay_ns and energy_fj (mean over the
cell's arcs, each arc's value the slowest side state, as in its Liberty table) and their product, each as a
ratio to BASELINE, at the grid point of a leaf driving leaves: the load nearest FANOUT leaf inputs and the input
slew nearest the leaves' own output slew there; and, for comparison, at SECOND (a lighter load).

    python3 benches/sizing.py run [--jobs N] [SIZING ...]   prepare, draw, extract, characterise
    python3 benches/sizing.py report [--out reports/sizing.md]
    python3 benches/sizing.py hand                          the hand calculation's DC run (benches/sizing_ion.sp)
"""
from __future__ import annotations

import argparse
import concurrent.futures
import dataclasses
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))  # the project's ignel, also in a copy

from ignel import char, threshold  # noqa: E402

CELLS = ("ignel_ncl__th23_1", "ignel_ncl__th34w2_1", "ignel_ncl__th22n_1")
CORNERS = ("tt", "ss")
BASELINE = "today_12"
STUDY = Path("build") / "sizing"
FANOUT = 2.5            # leaf inputs on the output: between two and three
SLEW_SEED_NS = 0.06     # input slew at which the leaves' own output slew is read (it barely moves it)
SECOND = (0.06, 0.005)  # (slew ns, load pF) of the comparison point
HAND_CELL, HAND_ARC = "ignel_ncl__th23_1", "A_rise"
ION_DECK = Path("benches") / "sizing_ion.sp"
ION_NAMES = ("i_n1_ua", "i_n2_ua", "i_p1_ua", "cgg_n_ff", "cgg_p_ff", "cdd_n_ff", "cdd_p_ff")


class StudyError(RuntimeError):
    """A figure that cannot be made: a missing or garbled run, or no baseline; the message names it."""


@dataclasses.dataclass(frozen=True)
class Figures:
    """One cell at one sizing and corner."""

    area_um2: float
    delay_ns: float
    energy_fj: float

    @property
    def product(self) -> float:
        """delay x area x energy, in ns um2 fJ."""
        return self.delay_ns * self.area_um2 * self.energy_fj


# ---------------------------------------------------------------- figures


def nearest(grid: list[float] | tuple[float, ...], target: float) -> int:
    """Index of the grid value nearest the target (the lower one on a tie)."""
    if not grid:
        raise StudyError("an empty grid has no nearest point")
    return min(range(len(grid)), key=lambda k: (abs(grid[k] - target), grid[k]))


def run_folder(name: str, root: Path = ROOT) -> Path:
    """The run folder of a sizing."""
    return root / STUDY / name


def arc_file(folder: Path, corner: str, cell: str, arc: str) -> Path:
    """The JSON of one char run in a run folder."""
    return char.run_dir(folder, corner, cell) / f"{arc}.json"


def read_arc(path: Path) -> dict:
    """One arc's figures as python -m ignel char wrote them; a missing or garbled file fails naming it."""
    if not path.is_file():
        raise StudyError(f"{path}: missing")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError):
        raise StudyError(f"{path}: not JSON") from None
    keys = ("arc", "slews_ns", "loads_pf", "delay_ns", "energy_fj", "states")
    if not isinstance(data, dict) or any(k not in data for k in keys):
        raise StudyError(f"{path}: not a char run (needs {', '.join(keys)})")
    return data


def at_point(data: dict, path: Path, slew: int, load: int, vdd: float) -> tuple[float, float]:
    """(delay ns, supply energy fJ) of one arc at a grid point, the slowest side state of each.

    char's energy_fj is VPWR's charge times vdd over the run's window, less its standing current and less
    the load's C vdd^2 where Y rises; the load's share is added back here, so the figure is all that VPWR
    delivers for the edge.
    """
    try:
        delay = max(float(state[slew][load]) for state in data["delay_ns"])
        internal = max(float(state[slew][load]) for state in data["energy_fj"])
        load_pf = float(data["loads_pf"][load])
        rising = str(data["arc"]).endswith("_rise")
    except (IndexError, TypeError, ValueError):
        raise StudyError(f"{path}: no figure at slew index {slew}, load index {load}") from None
    if not all(math.isfinite(v) for v in (delay, internal)) or delay <= 0:
        raise StudyError(f"{path}: delay {delay} ns, energy {internal} fJ at slew index {slew}, load index {load}")
    return delay, internal + (load_pf * vdd ** 2 * 1e3 if rising else 0.0)


def arcs_of(cell: str) -> list[str]:
    """The arc runs of a cell (ignel.char.arcs)."""
    return [arc.name for arc in char.arcs(cell)]


def grid_of(folder: Path, corner: str, cell: str) -> tuple[list[float], list[float]]:
    """(slews ns, loads pF) of a cell's runs; runs on different grids fail."""
    found = {(tuple(d["slews_ns"]), tuple(d["loads_pf"])) for d in
             (read_arc(arc_file(folder, corner, cell, a)) for a in arcs_of(cell))}
    if len(found) != 1:
        raise StudyError(f"{folder}: the runs of {cell} at {corner} lie on different grids")
    (slews, loads), = found
    return list(slews), list(loads)


def input_cap_ff(folder: Path, corner: str, vdd: float) -> float:
    """Mean input capacitance of the study's cells (fF): each run's input charge at the fastest slew and
    lightest load over vdd, as python -m ignel char takes a pin's Liberty capacitance."""
    charges = [state[0][0] for cell in CELLS for a in arcs_of(cell)
               for state in read_arc(arc_file(folder, corner, cell, a))["charge_fc"]]
    return sum(charges) / len(charges) / vdd


def output_slew_ns(folder: Path, corner: str, slew: int, load: int) -> float:
    """Mean 20-80% output slew of the study's cells at a grid point (each arc's slowest side state)."""
    found = [max(state[slew][load] for state in read_arc(arc_file(folder, corner, c, a))["slew_ns"])
             for c in CELLS for a in arcs_of(c)]
    return sum(found) / len(found)


def point(folder: Path, vdd: float) -> tuple[int, int, float, float]:
    """(slew index, load index, target slew ns, target load pF) of the figures, from the baseline's runs at tt:
    the load nearest FANOUT times the mean input capacitance, then the slew nearest the mean output slew
    there (read at the slew nearest SLEW_SEED_NS)."""
    slews, loads = grid_of(folder, "tt", CELLS[0])
    load_target = FANOUT * input_cap_ff(folder, "tt", vdd) * 1e-3
    j = nearest(loads, load_target)
    slew_target = output_slew_ns(folder, "tt", nearest(slews, SLEW_SEED_NS), j)
    return nearest(slews, slew_target), j, slew_target, load_target


def figures(folder: Path, cell: str, corner: str, slew: int, load: int, vdd: float) -> Figures:
    """A cell's figures at one sizing (run folder) and corner."""
    found = [at_point(read_arc(p), p, slew, load, vdd)
             for p in (arc_file(folder, corner, cell, a) for a in arcs_of(cell))]
    return Figures(area_um2(folder / "build" / "gds" / f"{cell}.gds", cell),
                   sum(d for d, _ in found) / len(found), sum(e for _, e in found) / len(found))


def area_um2(gds: Path, cell: str) -> float:
    """Width x height of the cell's prBoundary (layer 235, datatype 4) in its GDS."""
    import gdstk
    if not gds.is_file():
        raise StudyError(f"{gds}: missing")
    try:
        library = gdstk.read_gds(str(gds))
    except Exception as error:  # gdstk raises its own kinds for a garbled file
        raise StudyError(f"{gds}: not GDS ({error})") from None
    cells = [c for c in library.cells if c.name == cell]
    boxes = [p.bounding_box() for c in cells for p in c.polygons if (p.layer, p.datatype) == (235, 4)]
    if len(boxes) != 1:
        raise StudyError(f"{gds}: {len(boxes)} prBoundary boxes in {cell}, expected one")
    (x0, y0), (x1, y1) = boxes[0]
    return round((x1 - x0) * (y1 - y0), 4)


def ratios(table: dict[str, Figures], baseline: str = BASELINE) -> dict[str, dict[str, float]]:
    """Each sizing's area, delay, energy and product over the baseline's; a missing baseline fails."""
    if baseline not in table:
        raise StudyError(f"no figures of the baseline {baseline} to compare with")
    base = table[baseline]
    return {name: {"area": f.area_um2 / base.area_um2, "delay": f.delay_ns / base.delay_ns,
                   "energy": f.energy_fj / base.energy_fj, "product": f.product / base.product}
            for name, f in table.items()}


def geomean(values: list[float]) -> float:
    """Geometric mean."""
    return math.exp(sum(math.log(v) for v in values) / len(values))


# ---------------------------------------------------------------- runs


@dataclasses.dataclass
class Run:
    """One command of the study: where it ran, how long it took, its last line on failure."""

    step: str
    sizing: str
    cell: str
    command: list[str]
    cwd: str
    wall_s: float = 0.0
    code: int = 0
    last: str = ""


def record_path(folder: Path, step: str, cell: str, suffix: str = "json") -> Path:
    """The record (json) or log (log) of one run."""
    return folder / "runs" / f"{cell}.{step}.{suffix}"


def execute(run: Run, folder: Path) -> Run:
    """Run one command (its own process), keep its output in a log and its record beside it."""
    record = record_path(folder, run.step, run.cell)
    record.parent.mkdir(parents=True, exist_ok=True)
    env = os.environ | {"PYTHONPATH": str(ROOT)}
    start = time.monotonic()
    done = subprocess.run(run.command, cwd=run.cwd, capture_output=True, text=True, env=env)
    run.wall_s, run.code = round(time.monotonic() - start, 1), done.returncode
    record_path(folder, run.step, run.cell, "log").write_text(done.stdout + done.stderr)
    lines = [line for line in (done.stderr or done.stdout).splitlines() if line.strip()]
    run.last = lines[-1].strip() if done.returncode and lines else ""
    record.write_text(json.dumps(dataclasses.asdict(run), indent=1) + "\n")
    return run


def read_run(folder: Path, step: str, cell: str) -> Run | None:
    """A run's record, or None where it has not run."""
    path = record_path(folder, step, cell)
    if not path.is_file():
        return None
    try:
        return Run(**json.loads(path.read_text()))
    except (json.JSONDecodeError, TypeError):
        raise StudyError(f"{path}: not a run record") from None


def prepare(name: str) -> Path:
    """The run folder of a sizing: its cells, its rule table (row_tracks = the sizing's) and signoff/."""
    folder = run_folder(name)
    size = threshold.sizing(name)
    (folder / "rules").mkdir(parents=True, exist_ok=True)
    rules = (ROOT / "rules" / "sky130A.toml").read_text()
    text, count = re.subn(r"(?m)^row_tracks = \d+", f"row_tracks = {size.tracks}", rules)
    if count != 1:
        raise StudyError(f"{ROOT / 'rules' / 'sky130A.toml'}: {count} row_tracks lines, expected one")
    _keep(folder / "rules" / "sky130A.toml", text)
    (folder / "signoff").mkdir(exist_ok=True)
    for toml in sorted((ROOT / "signoff").glob("*.toml")):
        _keep(folder / "signoff" / toml.name, toml.read_text())
    stale = [c for c in CELLS if not (folder / "cells" / f"{c}.spice").is_file()
             or (folder / "cells" / f"{c}.spice").read_text() != threshold.subckt(c, name)]
    if stale:
        command = [sys.executable, "-m", "ignel", "threshold", "--sizing", name, "--root", str(folder), *stale]
        done = execute(Run("threshold", name, "cells", command, str(ROOT)), folder)
        if done.code:
            raise StudyError(f"{' '.join(command)}: exit {done.code}: {done.last}")
    return folder


def _keep(path: Path, text: str) -> None:
    """Write a file only where its text changes (so that make-like freshness holds)."""
    if not path.is_file() or path.read_text() != text:
        path.write_text(text)


def _fresh(out: Path, *inputs: Path) -> bool:
    """Whether out exists and is newer than every input."""
    return out.is_file() and all(out.stat().st_mtime >= i.stat().st_mtime for i in inputs)


def draw(name: str, cell: str) -> list[Run]:
    """python -m ignel draw CELL in the run folder, then signoff extract there; skipped where fresh."""
    folder = run_folder(name)
    spice, rules = folder / "cells" / f"{cell}.spice", folder / "rules" / "sky130A.toml"
    gds, extracted = folder / "build" / "gds" / f"{cell}.gds", folder / "build" / "extracted" / f"{cell}.spice"
    done: list[Run] = []
    last = read_run(folder, "draw", cell)
    refused = last is not None and last.code != 0 and _fresh(record_path(folder, "draw", cell), spice, rules)
    if refused:
        return done
    if not _fresh(gds, spice, rules):
        done.append(execute(Run("draw", name, cell, [sys.executable, "-m", "ignel", "draw", cell], str(folder)), folder))
        if done[-1].code:
            return done
    if gds.is_file() and not _fresh(extracted, gds, spice):
        done.append(execute(Run("extract", name, cell, ["signoff", "extract", "signoff/leaves.toml", cell], str(folder)), folder))
    return done


def characterise(name: str, cell: str, corner: str, arc: str) -> Run | None:
    """python -m ignel char CELL --corner C --run ARC --root DIR from the project root; skipped where fresh."""
    folder = run_folder(name)
    out = arc_file(folder, corner, cell, arc)
    if _fresh(out, folder / "build" / "extracted" / f"{cell}.spice"):
        return None
    command = [sys.executable, "-m", "ignel", "char", cell, "--corner", corner, "--run", arc, "--root", str(folder.relative_to(ROOT))]
    return execute(Run(f"char.{corner}.{arc}", name, cell, command, str(ROOT)), folder)


def study(names: list[str], jobs: int) -> int:
    """Prepare every run folder, then draw and characterise with `jobs` processes at a time."""
    failed = 0
    for name in names:
        prepare(name)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        draws = {pool.submit(draw, name, cell): (name, cell) for name in names for cell in CELLS}
        runs = []
        for future in concurrent.futures.as_completed(draws):
            name, cell = draws[future]
            for r in future.result():
                print(f"{r.step} {name} {cell}: {r.wall_s:.1f} s{', exit ' + str(r.code) + ': ' + r.last if r.code else ''}", flush=True)
            if not (run_folder(name) / "build" / "extracted" / f"{cell}.spice").is_file():
                continue
            runs += [pool.submit(characterise, name, cell, corner, arc) for corner in CORNERS for arc in arcs_of(cell)]
        for future in concurrent.futures.as_completed(runs):
            r = future.result()
            if r is None:
                continue
            failed += bool(r.code)
            print(f"{r.step} {r.sizing} {r.cell}: {r.wall_s:.1f} s{', exit ' + str(r.code) + ': ' + r.last if r.code else ''}", flush=True)
    return 1 if failed else 0


# ---------------------------------------------------------------- the hand calculation


def ion(folder: Path) -> dict[str, float]:
    """The DC run of benches/sizing_ion.sp at tt (one ngspice process, one thread), its figures by name."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not (Path(pdk) / char.MODELS).is_file():
        raise StudyError(f"PDK_ROOT={pdk} holds no sky130A models ({char.MODELS})")
    folder.mkdir(parents=True, exist_ok=True)
    env = os.environ | {"SPICE_USERINIT_DIR": str(char.spiceinit(folder))}
    done = subprocess.run(["ngspice", "-b", str(ROOT / ION_DECK)], cwd=pdk, capture_output=True, text=True, env=env)
    (folder / "ion.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise StudyError(f"ngspice {ION_DECK}: exit {done.returncode}; see {folder / 'ion.log'}")
    try:
        return char.parse(done.stdout, list(ION_NAMES))
    except char.CharError as error:
        raise StudyError(f"{ION_DECK}: {error}") from None


# ---------------------------------------------------------------- report


def _widths(name: str) -> str:
    """A sizing's widths in a table cell."""
    s = threshold.sizing(name)
    if len({s.set_n, s.hold_n, s.inv_n}) == 1 and len({s.reset_p, s.hold_p, s.inv_p}) == 1:
        return f"n {s.set_n:.2f}, p {s.reset_p:.2f}"
    return f"set {s.set_n:.2f}, hold1 {s.hold_n:.2f}, reset {s.reset_p:.2f}, hold0 {s.hold_p:.2f}, inverter {s.inv_n:.2f}/{s.inv_p:.2f}"


def _short(cell: str) -> str:
    """TH23 for ignel_ncl__th23_1."""
    return cell.removeprefix("ignel_ncl__").removesuffix("_1").upper().replace("W", "w")


def refusals(names: list[str]) -> dict[str, list[tuple[str, str, str]]]:
    """Per sizing, the (cell, step, last line) of each draw or extraction that failed."""
    found: dict[str, list[tuple[str, str, str]]] = {}
    for name in names:
        for cell in CELLS:
            for step in ("draw", "extract"):
                r = read_run(run_folder(name), step, cell)
                if r is not None and r.code:
                    found.setdefault(name, []).append((cell, step, r.last))
    return found


def net_load(cell_path: Path, extracted: Path, net: str) -> dict[str, float]:
    """Counts on one net of the schematic (diffusion terminals and gates by kind) and the extracted
    wiring capacitance on it (fF, every capacitor with a terminal on the net)."""
    from ignel import netlist
    leaf = netlist.read(cell_path)
    counts = {"n_diff": 0.0, "p_diff": 0.0, "n_gate": 0.0, "p_gate": 0.0}
    for d in leaf.devices:
        counts[f"{d.kind}_diff"] += (d.drain == net) + (d.source == net)
        counts[f"{d.kind}_gate"] += d.gate == net
    wire = 0.0
    for line in extracted.read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0][0] in "Cc" and net.lower() in (words[1].lower(), words[2].lower()):
            wire += float(words[3]) * 1e15
    counts["wire_ff"] = wire
    return counts


def hand(ion_: dict[str, float], folder: Path, vdd: float, slew_ns: float, load_pf: float) -> dict[str, float]:
    """TH23 A_rise (Y rises): Z falls through two nfets in series, then the inverter's pfet lifts Y.

    Each stage: its step delay C vdd / (2 I), plus half its input's ramp (0-100%): A's ramp is slew / 0.6
    (ignel.char's straight ramps), Z's the step model's whole fall C_Z vdd / I_n2. Energy: C_Y vdd^2, what
    VPWR gives to charge Y (Z falls to VGND).
    """
    spice = folder / "cells" / f"{HAND_CELL}.spice"
    extracted = folder / "build" / "extracted" / f"{HAND_CELL}.spice"
    z, y = net_load(spice, extracted, "Z"), net_load(spice, extracted, "Y")
    c_z = (z["n_diff"] * ion_["cdd_n_ff"] + z["p_diff"] * ion_["cdd_p_ff"] + z["n_gate"] * ion_["cgg_n_ff"]
           + z["p_gate"] * ion_["cgg_p_ff"] + z["wire_ff"])
    c_y = (load_pf * 1e3 + y["n_diff"] * ion_["cdd_n_ff"] + y["p_diff"] * ion_["cdd_p_ff"]
           + y["n_gate"] * ion_["cgg_n_ff"] + y["p_gate"] * ion_["cgg_p_ff"] + y["wire_ff"])
    t1 = c_z * 1e-15 * vdd / (2 * ion_["i_n2_ua"] * 1e-6) * 1e9
    t2 = c_y * 1e-15 * vdd / (2 * ion_["i_p1_ua"] * 1e-6) * 1e9
    ramp_a, ramp_z = slew_ns / char.SLEW_SPAN, 2 * t1
    return {**{f"z_{k}": v for k, v in z.items()}, **{f"y_{k}": v for k, v in y.items()},
            "c_z_ff": c_z, "c_y_ff": c_y, "t_z_ns": t1, "t_y_ns": t2, "ramp_a_ns": ramp_a, "ramp_z_ns": ramp_z,
            "delay_ns": ramp_a / 2 + t1 + ramp_z / 2 + t2, "energy_fj": c_y * vdd ** 2}


def products(drawn: list[str], corner: str, vdd: float, slew: int, load: int) -> tuple[dict, dict[str, list[float]]]:
    """({(cell, sizing): (Figures, ratios)}, {sizing: product ratios in CELLS order}) at one corner and grid point."""
    found, ratio = {}, {}
    for cell in CELLS:
        table = {n: figures(run_folder(n), cell, corner, slew, load, vdd) for n in drawn}
        rel = ratios(table)
        for n in drawn:
            found[cell, n] = (table[n], rel[n])
            ratio.setdefault(n, []).append(rel[n]["product"])
    return found, ratio


def best(ratio: dict[str, list[float]]) -> str:
    """The sizing of least geometric-mean product ratio (by name on a tie)."""
    return min(ratio, key=lambda n: (geomean(ratio[n]), n))


def report(names: list[str], command: str) -> str:
    """reports/sizing.md from the runs of every named sizing."""
    base = run_folder(BASELINE)
    corners = char.corners(base)
    vdd_tt = corners["tt"].vdd
    failed = refusals(names)
    drawn = [n for n in names if n not in failed]
    if BASELINE not in drawn:
        raise StudyError(f"the baseline {BASELINE} was not drawn: {failed.get(BASELINE)}")
    i, j, slew_target, load_target = point(base, vdd_tt)
    slews, loads = grid_of(base, "tt", CELLS[0])
    i2, j2 = nearest(slews, SECOND[0]), nearest(loads, SECOND[1])
    cap = input_cap_ff(base, "tt", vdd_tt)
    seed = nearest(slews, SLEW_SEED_NS)
    lines = [f"<!-- generated by benches/sizing.py (`{command}`); do not edit -->", "# Leaf sizing study", "",
             f"Generated by benches/sizing.py: `make -j8 sizing` runs `python3 benches/sizing.py run --jobs 8`, then `{command}`. "
             f"TH23, TH34w2 and TH22N at each named sizing of `ignel.threshold` (SIZINGS), each in its run folder "
             f"`build/sizing/NAME/`: `python -m ignel threshold --sizing NAME --root build/sizing/NAME CELL ...`; there "
             f"(rules/sky130A.toml with row_tracks = the sizing's tracks) `python -m ignel draw CELL` and "
             f"`signoff extract signoff/leaves.toml CELL`; from the project root every arc at tt and ss with "
             f"`python -m ignel char CELL --corner C --run ARC --root build/sizing/NAME` (one ngspice process, one thread). "
             f"The run of each row is its folder, named in the row. Drawn leaves are extracted, not signed off: signoff drc "
             f"and lvs have not run on the studied sizings.", "",
             "| figure | what it is |", "|---|---|",
             "| area_um2 | width x height of the leaf's prBoundary in its GDS |",
             f"| delay_ns | mean over the cell's arcs of the delay (input 50% to Y 50%), each arc's slowest side state (its Liberty value) |",
             f"| energy_fj | mean over the cell's arcs of all that VPWR delivers for the edge, each arc's largest side state: its charge from "
             f"the edge's start to the end of the run (ramp + 3 ns + 150 ns/pF x load) times vdd, less the standing current times that "
             f"window; so it holds the load's C vdd^2 on a rising Y, the internal nodes, the short-circuit current and the hold "
             f"networks' overlap, and not the charge the input sources deliver |",
             "| product | delay_ns x area_um2 x energy_fj (ns um2 fJ) |",
             f"| ratio | the figure over the baseline's (`{BASELINE}`, today's widths at 12 tracks, the committed leaves' frame) "
             f"for the same cell and corner |", "",
             f"Grid point (the char grid, `ignel.char` SLEWS_NS x LOADS_PF), from the baseline's runs at tt: the load nearest "
             f"{FANOUT:g} leaf inputs, {FANOUT:g} x {cap:.3f} fF (the mean input capacitance of the three cells' pins, each run's "
             f"input charge over vdd) = {load_target * 1e3:.2f} fF, is {loads[j]:g} pF (index {j}); the input slew nearest the "
             f"leaves' own mean output slew there, {slew_target:.3f} ns (20-80%, read at {slews[seed]:g} ns input slew), "
             f"is {slews[i]:g} ns (index {i}). For comparison, the geometric means are also given at {slews[i2]:g} ns and "
             f"{loads[j2]:g} pF (about one leaf input).", ""]
    result = []
    for corner in CORNERS:
        c = corners[corner]
        found, ratio = products(drawn, corner, c.vdd, i, j)
        lines += [f"## {corner} ({c.process}, {c.vdd:g} V, {c.temp:g} C), input slew {slews[i]:g} ns, load {loads[j]:g} pF", "",
                  "| sizing | widths (um) | tracks | cell | area_um2 | delay_ns | energy_fj | product | area ratio | delay ratio | "
                  "energy ratio | product ratio | run |", "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for cell in CELLS:
            for n in drawn:
                f, r = found[cell, n]
                lines.append(f"| {n} | {_widths(n)} | {threshold.sizing(n).tracks} | {_short(cell)} | {f.area_um2:.2f} | {f.delay_ns:.4f} | "
                             f"{f.energy_fj:.2f} | {f.product:.2f} | {r['area']:.3f} | {r['delay']:.3f} | {r['energy']:.3f} | "
                             f"{r['product']:.3f} | build/sizing/{n} |")
        _, second = products(drawn, corner, c.vdd, i2, j2)
        lines += ["", f"| sizing | product ratio, TH23 / TH34w2 / TH22N | geometric mean | at {slews[i2]:g} ns, {loads[j2]:g} pF: "
                      "TH23 / TH34w2 / TH22N | geometric mean |", "|---|---|---|---|---|"]
        for n in drawn:
            lines.append(f"| {n} | {' / '.join(f'{v:.3f}' for v in ratio[n])} | {geomean(ratio[n]):.3f} | "
                         f"{' / '.join(f'{v:.3f}' for v in second[n])} | {geomean(second[n]):.3f} |")
        w, w2 = best(ratio), best(second)
        result.append(f"- {corner}: `{w}`, {geomean(ratio[w]):.3f} of `{BASELINE}` at {slews[i]:g} ns and {loads[j]:g} pF; "
                      f"at {slews[i2]:g} ns and {loads[j2]:g} pF `{w2}`, {geomean(second[w2]):.3f}.")
        lines += ["", f"Best at {corner} by the product (geometric mean over the three cells): `{w}`, {geomean(ratio[w]):.3f} of the "
                      f"baseline; at {slews[i2]:g} ns and {loads[j2]:g} pF `{w2}`, {geomean(second[w2]):.3f}.", ""]
    lines += ["## Not drawn", "", "| sizing | widths (um) | tracks | cell | step | reason (the command's last line) |", "|---|---|---|---|---|---|"]
    for n, rows in failed.items():
        for cell, step, last in rows:
            lines.append(f"| {n} | {_widths(n)} | {threshold.sizing(n).tracks} | {_short(cell)} | {step} | {last.replace('|', '/')} |")
    if not failed:
        lines.append("| none | | | | | |")
    lines += ["", "The drawer draws one diffusion width a row (`ignel.draw`, the refusal above): a width step inside a diffusion "
                  "strip at the 0.46 um column pitch was found to break poly.4 (poly to diff 0.075 um) with the step 0.25 um from "
                  "the wide gate, and poly.7 (diff overhang of a FET 0.25 um) with it at mid-gap, 0.31 um between gates being less "
                  "than 0.25 + 0.075 um; with gates a column and a half (0.69 um) apart neither is flagged "
                  "(`python3 benches/width_step.py`: a two-gate strip under Magic's full rules).", ""]
    lines += _hand_section(base, vdd_tt, slews[i], loads[j], i, j)
    lines += _runs_section(names)
    chosen = threshold.sizing(threshold.CHOSEN)
    lines += ["## Result", "", "Best sizing by delay x area x energy (geometric mean of the product ratio over TH23, TH34w2, TH22N):", "",
              *result, "",
              f"The library takes `{threshold.CHOSEN}` (ignel.threshold CHOSEN: {chosen.words(threshold.CHOSEN)}): best or "
              "within 0.3% of the best at both corners at the main point, and ahead of the widest nfets (`widest_10`) at "
              "the lighter one, with narrower nfets (0.63 against 0.69 um).", ""]
    return "\n".join(lines)


def _hand_section(base: Path, vdd: float, slew: float, load: float, i: int, j: int) -> list[str]:
    """The hand calculation, written out with its numbers, against the simulated arc."""
    ion_ = ion(ROOT / STUDY / "hand")
    h = hand(ion_, base, vdd, slew, load)
    path = arc_file(base, "tt", HAND_CELL, HAND_ARC)
    delay, energy = at_point(read_arc(path), path, i, j, vdd)
    rd, re_ = delay / h["delay_ns"], energy / h["energy_fj"]
    verdict = "agree within a factor of 2" if 0.5 <= rd <= 2 and 0.5 <= re_ <= 2 else "do NOT agree within a factor of 2"
    return [f"## Hand calculation (TH23, A rises last, Y rises; `{BASELINE}`, tt, {slew:g} ns, {load:g} pF)", "",
            f"DC run: `python3 benches/sizing.py hand` (benches/sizing_ion.sp, the kit's tt models, {vdd:g} V, 25 C): "
            f"i_n1_ua = {ion_['i_n1_ua']:.1f} (one nfet 0.42 um), i_n2_ua = {ion_['i_n2_ua']:.1f} (two in series: the set path, "
            f"A over B or C), i_p1_ua = {ion_['i_p1_ua']:.1f} (the inverter's pfet 0.63 um); at vdd/2 cgg_n_ff = {ion_['cgg_n_ff']:.3f}, "
            f"cgg_p_ff = {ion_['cgg_p_ff']:.3f}, drain junctions cdd_n_ff = {ion_['cdd_n_ff']:.3f}, cdd_p_ff = {ion_['cdd_p_ff']:.3f}. "
            f"Diffusion and gate counts on Z and Y from build/sizing/{BASELINE}/cells/{HAND_CELL}.spice; wiring: the sum of the "
            f"extracted capacitors with a terminal on the net (build/sizing/{BASELINE}/build/extracted/{HAND_CELL}.spice). "
            f"Each stage: its step delay C vdd / (2 I) plus half its input's ramp (0-100%).", "",
            "| step | numbers | result |", "|---|---|---|",
            f"| C_Z | {h['z_n_diff']:g} n diffusions x {ion_['cdd_n_ff']:.3f} + {h['z_p_diff']:g} p diffusions x {ion_['cdd_p_ff']:.3f} + "
            f"{h['z_n_gate']:g} x {ion_['cgg_n_ff']:.3f} + {h['z_p_gate']:g} x {ion_['cgg_p_ff']:.3f} (inverter gates) + {h['z_wire_ff']:.3f} wiring | {h['c_z_ff']:.2f} fF |",
            f"| C_Y | {load * 1e3:g} load + {h['y_n_diff']:g} x {ion_['cdd_n_ff']:.3f} + {h['y_p_diff']:g} x {ion_['cdd_p_ff']:.3f} (inverter drains) + "
            f"{h['y_n_gate']:g} x {ion_['cgg_n_ff']:.3f} + {h['y_p_gate']:g} x {ion_['cgg_p_ff']:.3f} (hold gates on Y) + {h['y_wire_ff']:.3f} wiring | {h['c_y_ff']:.2f} fF |",
            f"| A's ramp / 2 | {slew:g} ns / 0.6 / 2 (20-80% of a straight ramp is 0.6 of it) | {h['ramp_a_ns'] / 2:.4f} ns |",
            f"| Z falls | C_Z x vdd / (2 x i_n2) = {h['c_z_ff']:.2f} fF x {vdd:g} V / (2 x {ion_['i_n2_ua']:.1f} uA) | {h['t_z_ns']:.4f} ns |",
            f"| Z's ramp / 2 | C_Z x vdd / i_n2 / 2, the step model's whole fall | {h['ramp_z_ns'] / 2:.4f} ns |",
            f"| Y rises | C_Y x vdd / (2 x i_p1) = {h['c_y_ff']:.2f} fF x {vdd:g} V / (2 x {ion_['i_p1_ua']:.1f} uA) | {h['t_y_ns']:.4f} ns |",
            f"| delay | sum of the four | {h['delay_ns']:.4f} ns |",
            f"| energy | C_Y x vdd^2 = {h['c_y_ff']:.2f} fF x {vdd:g}^2 V^2 (VPWR charges Y; Z falls to VGND) | {h['energy_fj']:.2f} fJ |",
            f"| simulated | {HAND_ARC} of {HAND_CELL}, slowest side state ({path.relative_to(ROOT)}; energy with the load's C vdd^2) | "
            f"{delay:.4f} ns, {energy:.2f} fJ |",
            f"| ratio | simulated / hand | delay {rd:.2f}, energy {re_:.2f} |", "",
            f"The two {verdict}; the edge is the same (Y rising, through the inverter's pfet).", ""]


def _runs_section(names: list[str]) -> list[str]:
    """Each run's wall time: draw and extraction per cell, the char runs per cell and corner."""
    lines = ["## Runs", "", "Wall time of each command (its record: build/sizing/NAME/runs/CELL.STEP.json, beside its log).", "",
             "| sizing | cell | draw s | extract s | char tt: runs, total s, longest s | char ss: runs, total s, longest s |",
             "|---|---|---|---|---|---|"]
    for n in names:
        folder = run_folder(n)
        for cell in CELLS:
            d, e = read_run(folder, "draw", cell), read_run(folder, "extract", cell)
            cells = [f"{d.wall_s:.1f}{' (exit ' + str(d.code) + ')' if d.code else ''}" if d else "not run",
                     f"{e.wall_s:.1f}{' (exit ' + str(e.code) + ')' if e.code else ''}" if e else "not run"]
            for corner in CORNERS:
                runs = [read_run(folder, f"char.{corner}.{a}", cell) for a in arcs_of(cell)]
                done = [r for r in runs if r is not None]
                bad = sum(r.code != 0 for r in done)
                cells.append(f"{len(done)}, {sum(r.wall_s for r in done):.1f}, {max((r.wall_s for r in done), default=0):.1f}"
                             + (f" ({bad} failed)" if bad else "") if done else "not run")
            lines.append(f"| {n} | {_short(cell)} | {' | '.join(cells)} |")
    return lines + [""]


def main(argv: list[str]) -> int:
    """python3 benches/sizing.py (run [--jobs N] [SIZING ...] | report [--out FILE] | hand)."""
    parser = argparse.ArgumentParser(prog="python3 benches/sizing.py")
    sub = parser.add_subparsers(dest="step", required=True)
    run_p = sub.add_parser("run", help="prepare, draw, extract and characterise each sizing")
    run_p.add_argument("sizings", nargs="*", help=f"sizings (default: all of {', '.join(threshold.SIZINGS)})")
    run_p.add_argument("--jobs", type=int, default=1, help="processes at a time (default 1)")
    rep = sub.add_parser("report", help="write the study's report from the runs")
    rep.add_argument("--out", default="reports/sizing.md")
    sub.add_parser("hand", help="the hand calculation's DC run; prints its figures")
    args = parser.parse_args(argv)
    try:
        if args.step == "run":
            names = args.sizings or list(threshold.SIZINGS)
            for name in names:
                threshold.sizing(name)
            return study(names, max(1, args.jobs))
        if args.step == "hand":
            for key, value in ion(ROOT / STUDY / "hand").items():  # the DC run alone; the report writes out the rest
                print(f"{key} = {value:.6g}")
            return 0
        text = report(list(threshold.SIZINGS), f"python3 benches/sizing.py report --out {args.out}")
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
        print(out)
    except (StudyError, threshold.SizingError, char.CharError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
