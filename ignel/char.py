"""Char step: ngspice runs on the extracted leaf (one process per cell, corner and arc) and its Liberty.

Arcs (architecture, section 5): for each input, a set arc (Y rising) and a reset arc (Y falling), each
with the side states that make that input the last to arrive; TH22N's RST as a clear. Each run steps
side state x input slew x output load in one ngspice session; a table holds the slowest side state.
Inputs are straight ramps (20-80% = the slew, full swing = slew / 0.6); delays at 50%, slews 20-80%.
"""
from __future__ import annotations

import argparse
import dataclasses
import itertools
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from collections import deque
from pathlib import Path

from ignel.threshold import GATES, INVERTERS, LEAVES, Gate

LIBRARY = "ignel_ncl"
LIMITS = Path("signoff/leaves.limits.toml")  # the specification's corners (locked)
CONFIG = Path("signoff/leaves.toml")  # the project's configuration: corners it adds (ff)
CORNER_KEYS = ("process", "vdd", "temp")
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
SLEWS_NS = (0.01, 0.03, 0.06, 0.1, 0.25, 0.6, 1.5)  # finer at the fast end, where the inverters' slews bend
LOADS_PF = (0.0005, 0.002, 0.005, 0.012, 0.025, 0.05)  # for one finger; inv_4 takes four times these
SPECIFY_AT = (1, 1)    # (slew, load) index of the Verilog specify delays
QUICK_NS = 0.05        # slew of the edges that lead up to the measured one
SLEW_SPAN = 0.6        # 20-80% of a straight ramp
START_NS = 0.2         # first edge after the operating point
SETTLE_NS = 3.0        # settle time after an edge, plus SETTLE_NS_PER_PF per pF of load per finger
SETTLE_NS_PER_PF = 150.0
TMAX_NS = 0.1          # largest time step (PWL corners are breakpoints)
OPTIONS = "klu method=gear reltol=1e-4 chgtol=1e-16 trtol=1"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"  # -D num_threads=1 leaves OpenMP on all cores
QUANTITIES = ("delay_s", "slew_s", "qdd_c", "idd_a", "qin_c", "iin_a", "yend_v")
GENERATOR = "ignel.char"


class CharError(RuntimeError):
    """A characterisation that cannot run or whose measures are missing; the message names the file."""


@dataclasses.dataclass(frozen=True)
class Corner:
    """One corner of the locked limits or of the project's configuration: process section, supply and temperature."""

    name: str
    process: str
    vdd: float
    temp: float


@dataclasses.dataclass(frozen=True)
class Logic:
    """A leaf's function: an inverter, or a threshold gate (with or without hysteresis)."""

    cell: str
    pins: tuple[str, ...]
    gate: Gate | None

    @property
    def hysteresis(self) -> bool:
        """Whether the output holds for some inputs."""
        return self.gate is not None and self.gate.hysteresis

    def value(self, levels: dict[str, int], held: int) -> int:
        """Output for input levels and the previous output."""
        return 1 - levels["A"] if self.gate is None else self.gate.value(levels, held)

    def stable(self, vector: tuple[int, ...], y: int) -> bool:
        """Whether (vector, y) is a state the leaf can rest in."""
        return self.value(dict(zip(self.pins, vector)), y) == y

    def determined(self, vector: tuple[int, ...]) -> int | None:
        """The output that the vector forces, or None where the leaf holds."""
        levels = dict(zip(self.pins, vector))
        low, high = self.value(levels, 0), self.value(levels, 1)
        return low if low == high else None


@dataclasses.dataclass(frozen=True)
class Arc:
    """A timing arc: pin moves, Y makes out_edge (1 rise, 0 fall), in each of the side states."""

    pin: str
    out_edge: int
    pin_edge: int
    side: tuple[str, ...]
    states: tuple[tuple[int, ...], ...]

    @property
    def name(self) -> str:
        """Run name, e.g. A_rise (Y rises as A moves)."""
        return f"{self.pin}_{'rise' if self.out_edge else 'fall'}"

    @property
    def sense(self) -> str:
        """Liberty timing_sense."""
        return "positive_unate" if self.pin_edge == self.out_edge else "negative_unate"

    @property
    def kind(self) -> str:
        """Liberty timing_type: RST's falling Y is a clear."""
        return "clear" if self.pin == "RST" and self.out_edge == 0 else "combinational"

    @property
    def when(self) -> str:
        """Liberty when: the side states, as a sum of products ('' where every side state is one)."""
        return when(self.side, self.states)


def logic(cell: str) -> Logic:
    """The function of a leaf."""
    if cell in INVERTERS:
        return Logic(cell, ("A",), None)
    if cell not in GATES:
        raise CharError(f"{cell}: no function for this leaf (fill leaves have no logic: their Liberty cells are ignel.views.liberty's)")
    return Logic(cell, GATES[cell].pins, GATES[cell])


def arcs(cell: str) -> list[Arc]:
    """Every arc of a leaf: for each pin and output edge, the side states in which the pin switches Y."""
    model, found = logic(cell), {}
    for pin in model.pins:
        side = tuple(p for p in model.pins if p != pin)
        for vector, pin_edge, held in itertools.product(itertools.product((0, 1), repeat=len(side)), (0, 1), (0, 1)):
            before = dict(zip(side, vector)) | {pin: 1 - pin_edge}
            if model.value(before, held) != held:
                continue
            after = model.value(before | {pin: pin_edge}, held)
            if after != held:
                found.setdefault((pin, after, pin_edge, side), []).append(vector)
    edges = {(pin, out) for pin, out, _, _ in found}
    if len(edges) != len(found):
        raise CharError(f"{cell}: a pin switches Y the same way on both of its edges (not unate)")
    return [Arc(pin, out, pin_edge, side, tuple(sorted(states))) for (pin, out, pin_edge, side), states in found.items()]


def _merge_terms(terms: set[tuple]) -> set[tuple]:
    """Prime implicants: terms (0, 1 or None per pin) merged while two differ in one place."""
    while True:
        merged, used = set(), set()
        for one, other in itertools.combinations(sorted(terms, key=str), 2):
            apart = [k for k, (a, b) in enumerate(zip(one, other)) if a != b]
            if len(apart) == 1 and None not in (one[apart[0]], other[apart[0]]):
                merged.add(tuple(None if k == apart[0] else v for k, v in enumerate(one)))
                used |= {one, other}
        if not merged:
            return terms
        terms = (terms - used) | merged


def _covers(term: tuple, vector: tuple[int, ...]) -> bool:
    """Whether a term holds for a vector."""
    return all(t is None or t == v for t, v in zip(term, vector))


def when(side: tuple[str, ...], states: tuple[tuple[int, ...], ...]) -> str:
    """A sum of products that is 1 exactly on the given side states ('' when it is always 1)."""
    if len(states) == 2 ** len(side):
        return ""
    left, chosen = set(states), []
    primes = sorted(_merge_terms(set(states)), key=lambda t: (-sum(v is None for v in t), str(t)))
    while left:
        best = max(primes, key=lambda t: sum(_covers(t, v) for v in left))
        chosen.append(best)
        left -= {v for v in left if _covers(best, v)}
    words = ["&".join(("" if v else "!") + p for p, v in zip(side, t) if v is not None) for t in chosen]
    return " | ".join(f"({w})" if "&" in w and len(words) > 1 else w for w in words)


def holds(expression: str, levels: dict[str, int]) -> bool:
    """Evaluate a when of the form written here (products joined by |, each maybe in parentheses) on levels."""
    if not expression:
        return True
    found = False
    for term in expression.split("|"):
        words = [w.strip() for w in term.strip().removeprefix("(").removesuffix(")").split("&")]
        if not all(re.fullmatch(r"!?[A-Za-z_]\w*", w) and w.lstrip("!") in levels for w in words):
            raise CharError(f"cannot read the expression {expression!r}")
        found |= all(levels[w.lstrip("!")] == (0 if w.startswith("!") else 1) for w in words)
    return found


def path(cell: str, vector: tuple[int, ...], y: int) -> list[tuple[int, ...]]:
    """The shortest run of vectors, one pin a step, from a vector that forces Y to the state (vector, y)."""
    model = logic(cell)
    starts = [(v, model.determined(v)) for v in itertools.product((0, 1), repeat=len(model.pins))]
    queue = deque((v, out) for v, out in starts if out is not None)
    came: dict = {state: None for state in queue}
    while queue:
        state = queue.popleft()
        if state == (vector, y):
            steps = []
            while state is not None:
                steps.append(state[0])
                state = came[state]
            return steps[::-1]
        for k in range(len(model.pins)):
            moved = tuple(1 - v if i == k else v for i, v in enumerate(state[0]))
            nxt = (moved, model.value(dict(zip(model.pins, moved)), state[1]))
            if nxt not in came:
                came[nxt] = state
                queue.append(nxt)
    raise CharError(f"{cell}: no run of inputs reaches {vector} with Y={y}")


def before(arc: Arc, state: tuple[int, ...], pins: tuple[str, ...]) -> tuple[int, ...]:
    """The input vector just before the arc's edge, in port order."""
    levels = dict(zip(arc.side, state)) | {arc.pin: 1 - arc.pin_edge}
    return tuple(levels[p] for p in pins)


def _entries(path_: Path) -> list[dict]:
    """The [[corner]] tables of a TOML file (a missing or unreadable file fails)."""
    if not path_.is_file():
        raise CharError(f"{path_}: missing")
    try:
        entries = tomllib.loads(path_.read_text()).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        raise CharError(f"{path_}: cannot read the corners ({error})") from None
    if not isinstance(entries, list) or not all(isinstance(e, dict) for e in entries):
        raise CharError(f"{path_}: cannot read the corners ([[corner]] is not a list of tables)")
    return entries


def _corner(entry: dict, path_: Path) -> Corner:
    """One [[corner]] table: name and process are words, vdd and temp finite numbers."""
    try:
        name, process, vdd, temp = (entry[k] for k in ("name", *CORNER_KEYS))
    except KeyError as error:
        raise CharError(f"{path_}: cannot read the corners (corner {entry.get('name', '?')} has no {error})") from None
    numbers = [v for v in (vdd, temp) if isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)]
    if not (isinstance(name, str) and isinstance(process, str) and len(numbers) == 2):
        raise CharError(f"{path_}: cannot read the corners (corner {name!r}: process {process!r}, vdd {vdd!r}, temp {temp!r})")
    return Corner(name, process, float(vdd), float(temp))


def corners(root: Path) -> dict[str, Corner]:
    """The corners of the locked limits, then those that the project's configuration adds, in that order."""
    table: dict[str, Corner] = {}
    for entry in _entries(root / LIMITS):
        corner = _corner(entry, root / LIMITS)
        if corner.name in table:
            raise CharError(f"{root / LIMITS}: corner {corner.name} is named twice")
        table[corner.name] = corner
    locked, seen = set(table), set()
    for entry in _entries(root / CONFIG):
        name = entry.get("name")
        if not isinstance(name, str):
            raise CharError(f"{root / CONFIG}: cannot read the corners (a [[corner]] without a name)")
        if name in seen or (name in locked and any(k in entry for k in CORNER_KEYS)):
            raise CharError(f"{root / CONFIG}: corner {name} is named twice (an entry naming a corner of "
                            f"{LIMITS} may add only its lib)")
        seen.add(name)
        if name not in locked:
            table[name] = _corner(entry, root / CONFIG)
    return table


def stamp(corner: Corner, out: Path) -> Path:
    """Write the corner's process, vdd and temp to out, only where they differ from what it holds (for make)."""
    text = f"{corner.name} {corner.process} {corner.vdd:g} V {corner.temp:g} C\n"
    if not out.is_file() or out.read_text() != text:
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    return out


def drive(cell: str) -> int:
    """Fingers of the output stage (inv_4 has four)."""
    return INVERTERS.get(cell, 1)


def loads_pf(cell: str) -> tuple[float, ...]:
    """The load index of a leaf."""
    return tuple(round(c * drive(cell), 6) for c in LOADS_PF)


def settle_ns(cell: str, load_pf: float) -> float:
    """Time given to the output after an edge."""
    return SETTLE_NS + SETTLE_NS_PER_PF * load_pf / drive(cell)


def ramp_ns(slew_ns: float) -> float:
    """Full swing of a straight ramp whose 20-80% time is the slew."""
    return slew_ns / SLEW_SPAN


def _pwl(name: str, edges: list[tuple[float, int, float]], level: int, vdd: float, end: float) -> str:
    """alter line of one input source: edges are (start ns, new level, ramp ns)."""
    points = [(0.0, level)]
    for start, new, ramp in edges:
        points += [(start, points[-1][1]), (start + ramp, new)]
    points.append((end + 1.0, points[-1][1]))
    text = " ".join(f"{t * 1e-9:.6g} {v * vdd:g}" for t, v in points)
    return f"alter @v{name.lower()}[pwl] = [ {text} ]"


def timeline(cell: str, arc: Arc, state: tuple[int, ...], slew: float, load: float) -> tuple[dict, float, float]:
    """({pin: edges}, the measured edge's start, the run's end), in ns, for one point."""
    model = logic(cell)
    steps = path(cell, before(arc, state, model.pins), 1 - arc.out_edge)
    settle = settle_ns(cell, load)
    edges: dict[str, list] = {p: [] for p in model.pins}
    at = START_NS
    for old, new in zip(steps, steps[1:]):
        for pin, a, b in zip(model.pins, old, new):
            if a != b:
                edges[pin].append((at, b, ramp_ns(QUICK_NS)))
        at += settle
    edges[arc.pin].append((at, arc.pin_edge, ramp_ns(slew)))
    return edges, at, at + ramp_ns(slew) + settle


def _cross(edge: int) -> str:
    """ngspice crossing keyword."""
    return "rise=1" if edge else "fall=1"


def _measures(arc: Arc, key: str, start: float, end: float, vdd: float) -> list[str]:
    """The measures of one point: delay, slew, supply and input charge, output level at the end."""
    td, pin, out = f"td={start:.6g}n", f"v({arc.pin.lower()})", arc.out_edge
    lower, upper = (0.2, 0.8) if out else (0.8, 0.2)
    window = f"from={start:.6g}n to={end:.6g}n"
    return [
        f"meas tran delay_s_{key} trig {pin} val={vdd / 2:g} {_cross(arc.pin_edge)} {td} targ v(y) val={vdd / 2:g} {_cross(out)} {td}",
        f"meas tran slew_s_{key} trig v(y) val={lower * vdd:g} {_cross(out)} {td} targ v(y) val={upper * vdd:g} {_cross(out)} {td}",
        f"meas tran qdd_c_{key} integ i(vvpwr) {window}",
        f"meas tran idd_a_{key} find i(vvpwr) at={end:.6g}n",
        f"meas tran qin_c_{key} integ i(v{arc.pin.lower()}) {window}",
        f"meas tran iin_a_{key} find i(v{arc.pin.lower()}) at={end:.6g}n",
        f"meas tran yend_v_{key} find v(y) at={end:.6g}n",
    ]


def header(cell: str, corner: Corner, root: Path, title: str) -> list[str]:
    """Title, models, extracted netlist, temperature and options of a deck."""
    netlist = root / "build" / "extracted" / f"{cell}.spice"
    if not netlist.is_file():
        raise CharError(f"{netlist}: missing (make {netlist.relative_to(root)})")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise CharError("PDK_ROOT is not set")
    if not (Path(pdk) / MODELS).is_file():
        raise CharError(f"PDK_ROOT={pdk} holds no sky130A models ({MODELS})")
    return [f"* {title} (written by {GENERATOR})", f".lib {pdk}/{MODELS} {corner.process}",
            f".include {netlist.resolve()}", f".temp {corner.temp:g}", f".option {OPTIONS}"]


def deck(cell: str, corner: Corner, arc: Arc, root: Path) -> str:
    """The ngspice deck of one arc: every side state, slew and load in one session."""
    model, vdd = logic(cell), corner.vdd
    nodes = " ".join(p.lower() for p in model.pins)
    lines = header(cell, corner, root, f"{cell} {corner.name}: {arc.pin} to Y {'rise' if arc.out_edge else 'fall'}")
    lines += [f"xdut {nodes} y vpwr vgnd {cell}", f"vvpwr vpwr 0 {vdd:g}", "vvgnd vgnd 0 0", "cload y 0 1f"]
    lines += [f"v{p.lower()} {p.lower()} 0 pwl(0 0 1 0)" for p in model.pins]
    lines += [".control", f"save v(y) i(vvpwr) {' '.join(f'v({p.lower()}) i(v{p.lower()})' for p in model.pins)}"]
    for (s, state), (i, slew), (j, load) in itertools.product(enumerate(arc.states), enumerate(SLEWS_NS), enumerate(loads_pf(cell))):
        edges, start, end = timeline(cell, arc, state, slew, load)
        first = path(cell, before(arc, state, model.pins), 1 - arc.out_edge)[0]
        lines += [_pwl(p, edges[p], first[k], vdd, end) for k, p in enumerate(model.pins)]
        lines += [f"alter cload = {load * 1e-12:.6g}", f"tran 1p {end + 0.1:.6g}n 0 {TMAX_NS:g}n"]
        lines += _measures(arc, f"{s}_{i}_{j}", start, end, vdd) + ["destroy all"]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def parse(text: str, names: list[str]) -> dict[str, float]:
    """Values printed as 'name = number'; a missing, failed or garbled measure, or an ngspice error, fails."""
    errors = [line.strip() for line in text.splitlines() if re.search(r"(?i)^\s*error\b|failed|aborted|timestep too small", line)]
    if errors:
        raise CharError(f"ngspice: {errors[0][:160]}")
    wanted, found = {n.lower() for n in names}, {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)", text):
        if name.lower() not in wanted:
            continue
        try:
            found[name.lower()] = float(value)
        except ValueError:
            raise CharError(f"ngspice printed {name} = {value!r}, which is no number") from None
    missing = [n for n in names if n.lower() not in found or not math.isfinite(found[n.lower()])]
    if missing:
        raise CharError(f"ngspice gave no value for {len(missing)} measures, first {missing[0]}")
    return {n: found[n.lower()] for n in names}


def spiceinit(folder: Path) -> Path:
    """A folder whose .spiceinit sets one thread and the kit's compatibility mode (read before the deck)."""
    home = folder / "spiceinit"
    home.mkdir(parents=True, exist_ok=True)
    if not (home / ".spiceinit").is_file() or (home / ".spiceinit").read_text() != SPICEINIT:
        part = home / f".spiceinit.{os.getpid()}"
        part.write_text(SPICEINIT)
        part.replace(home / ".spiceinit")
    return home


def simulate(deck_text: str, stem: Path) -> str:
    """Run ngspice on a deck (one thread, models loaded once) and return its output."""
    stem.parent.mkdir(parents=True, exist_ok=True)
    sp, log = stem.with_suffix(".sp"), stem.with_suffix(".log")
    sp.write_text(deck_text)
    env = os.environ | {"SPICE_USERINIT_DIR": str(spiceinit(stem.parent))}
    done = subprocess.run(["ngspice", "-b", str(sp)], capture_output=True, text=True, env=env)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise CharError(f"ngspice exit {done.returncode}; see {log}")
    if "Compatibility modes selected: hs a" not in done.stdout:
        raise CharError(f"ngspice did not read the .spiceinit (ngbehavior=hsa, one thread); see {log}")
    return done.stdout


def run_dir(root: Path, corner: str, cell: str) -> Path:
    """Folder of a cell's runs at a corner."""
    return root / "build" / "char" / corner / cell


def measure_arc(cell: str, corner: Corner, arc: Arc, root: Path) -> dict:
    """One ngspice process for an arc; its figures per side state, slew and load, in ns, pF, fJ, fC."""
    stem = run_dir(root, corner.name, cell) / arc.name
    keys = [f"{s}_{i}_{j}" for s, i, j in itertools.product(range(len(arc.states)), range(len(SLEWS_NS)), range(len(LOADS_PF)))]
    text = simulate(deck(cell, corner, arc, root), stem)
    values = parse(text, [f"{q}_{k}" for k in keys for q in QUANTITIES])
    return figures(cell, corner, arc, values)


def figures(cell: str, corner: Corner, arc: Arc, values: dict[str, float]) -> dict:
    """Tables [state][slew][load] from the measures; an output that did not settle at a rail fails."""
    table: dict[str, list] = {"delay_ns": [], "slew_ns": [], "energy_fj": [], "charge_fc": []}
    for s, state in enumerate(arc.states):
        rows = [[point(cell, corner, arc, values, (s, i, j)) for j in range(len(LOADS_PF))] for i in range(len(SLEWS_NS))]
        for k, name in enumerate(table):
            table[name].append([[p[k] for p in row] for row in rows])
    return {"cell": cell, "corner": corner.name, "arc": arc.name, "states": [list(s) for s in arc.states],
            "slews_ns": list(SLEWS_NS), "loads_pf": list(loads_pf(cell)), **table}


def point(cell: str, corner: Corner, arc: Arc, values: dict[str, float], at: tuple[int, int, int]) -> tuple[float, ...]:
    """(delay ns, slew ns, internal energy fJ, input charge fC) of one point (state, slew, load).

    Energy: what VPWR delivers from the edge's start to the end of the run, less its standing
    current, less the load's C V^2 where Y rises. Input charge: what the pin's source delivers.
    """
    s, i, j = at
    key, vdd, load = f"{s}_{i}_{j}", corner.vdd, loads_pf(cell)[j]
    if abs(values[f"yend_v_{key}"] - vdd * arc.out_edge) > 0.02 * vdd:
        raise CharError(f"{cell} {arc.name} point {key}: Y ends at {values[f'yend_v_{key}']:.3g} V, not at its rail")
    _, start, end = timeline(cell, arc, arc.states[s], SLEWS_NS[i], load)
    window = (end - start) * 1e-9
    supplied = -vdd * (values[f"qdd_c_{key}"] - values[f"idd_a_{key}"] * window)
    charged = load * 1e-12 * vdd ** 2 if arc.out_edge else 0.0
    charge = abs(values[f"qin_c_{key}"] - values[f"iin_a_{key}"] * window)
    return values[f"delay_s_{key}"] * 1e9, values[f"slew_s_{key}"] * 1e9, (supplied - charged) * 1e15, charge * 1e15


def worst(tables: list[list[list[float]]]) -> list[list[float]]:
    """Point by point, the largest value over the side states."""
    if not tables:
        raise CharError("no side state to merge")
    shape = {(len(t), tuple(len(r) for r in t)) for t in tables}
    if len(shape) != 1:
        raise CharError("side states with tables of different shapes")
    return [[max(t[i][j] for t in tables) for j in range(len(tables[0][i]))] for i in range(len(tables[0]))]


# leakage


def rests(cell: str) -> list[tuple[tuple[int, ...], int]]:
    """Every state the leaf can rest in: (input vector, Y)."""
    model = logic(cell)
    return [(v, y) for v in itertools.product((0, 1), repeat=len(model.pins)) for y in (0, 1) if model.stable(v, y)]


def rest_when(cell: str, vector: tuple[int, ...], y: int) -> str:
    """Liberty when of a resting state; Y is named only where the inputs leave it free."""
    model = logic(cell)
    words = [("" if v else "!") + p for p, v in zip(model.pins, vector)]
    if model.determined(vector) is None:
        words.append("Y" if y else "!Y")
    return "&".join(words)


def leakage_deck(cell: str, corner: Corner, root: Path) -> str:
    """One deck, one instance per resting state, each with its own supply; a held Y is set by nodeset."""
    model, vdd = logic(cell), corner.vdd
    lines = header(cell, corner, root, f"{cell} {corner.name}: leakage of each resting state")
    prints = []
    for k, (vector, y) in enumerate(rests(cell)):
        nodes = " ".join(f"{p.lower()}{k}" for p in model.pins)
        lines += [f"x{k} {nodes} y{k} vpwr{k} 0 {cell}", f"vvpwr{k} vpwr{k} 0 {vdd:g}"]
        lines += [f"v{p.lower()}{k} {p.lower()}{k} 0 {v * vdd:g}" for p, v in zip(model.pins, vector)]
        if model.determined(vector) is None:
            lines.append(f".nodeset v(y{k})={y * vdd:g} v(x{k}.z)={(1 - y) * vdd:g}")
        prints += [f"let leak_w_{k} = -{vdd:g} * i(vvpwr{k})", f"let y_v_{k} = v(y{k})", f"print leak_w_{k} y_v_{k}"]
    return "\n".join(lines + [".control", "op", *prints, "quit", ".endc", ".end"]) + "\n"


def measure_leakage(cell: str, corner: Corner, root: Path) -> dict:
    """Leakage power of each resting state, in nW; a state that loses its Y fails."""
    states = rests(cell)
    stem = run_dir(root, corner.name, cell) / "leakage"
    text = simulate(leakage_deck(cell, corner, root), stem)
    return leakage_figures(cell, corner, parse(text, [f"{q}_{k}" for k in range(len(states)) for q in ("leak_w", "y_v")]))


def leakage_figures(cell: str, corner: Corner, values: dict[str, float]) -> dict:
    """Each resting state's when and power (nW); Y more than 10% of the supply off its level fails."""
    found = []
    for k, (vector, y) in enumerate(rests(cell)):
        if abs(values[f"y_v_{k}"] - y * corner.vdd) > 0.1 * corner.vdd:
            raise CharError(f"{cell} {corner.name}: state {vector} loses Y={y} at its operating point")
        found.append({"vector": list(vector), "y": y, "when": rest_when(cell, vector, y), "power_nw": values[f"leak_w_{k}"] * 1e9})
    return {"cell": cell, "corner": corner.name, "arc": "leakage", "states": found}


# Liberty


def area_um2(cell: str, root: Path) -> float:
    """Cell area from its built LEF (SIZE w BY h)."""
    lef = root / "build" / "lef" / f"{cell}.lef"
    if not lef.is_file():
        raise CharError(f"{lef}: missing")
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef.read_text())
    if not size:
        raise CharError(f"{lef}: no SIZE")
    return float(size[1]) * float(size[2])


def _numbers(values: list[float]) -> str:
    """A Liberty list of numbers."""
    return ", ".join(f"{v:.6g}" for v in values)


def _table(kind: str, template: str, slews: list[float], loads: list[float], rows: list[list[float]], scale: float) -> list[str]:
    """A slew x load table group."""
    body = ", \\\n".join(f'          "{_numbers([v * scale for v in row])}"' for row in rows)
    return [f"        {kind} ({template}) {{", f'          index_1 ("{_numbers(slews)}");',
            f'          index_2 ("{_numbers(loads)}");', f"          values ( \\\n{body});", "        }"]


def statetable(cell: str) -> list[str]:
    """The statetable of a gate with hysteresis: IQ set at the threshold, cleared when all inputs are 0."""
    gate = GATES[cell]
    rows = [" ".join(["-"] * len(gate.inputs) + ["H"]) + " : - : L"] if gate.reset else []
    for vector in itertools.product((1, 0), repeat=len(gate.inputs)):
        levels = dict(zip(gate.inputs, vector)) | {"RST": 0}
        out = {gate.value(levels, 0), gate.value(levels, 1)}
        words = ["H" if v else "L" for v in vector] + (["L"] if gate.reset else [])
        rows.append(" ".join(words) + " : - : " + ("N" if len(out) == 2 else "H" if out == {1} else "L"))
    table = ", \\\n".join(f"        {row}" for row in rows)
    return [f'    statetable ("{" ".join(gate.pins)}", "IQ") {{', f'      table : " \\\n{table}";', "    }"]


def _groups(cell: str, results: dict[str, dict]) -> list[tuple[str, str, list[Arc]]]:
    """Timing groups: (related pin, when, arcs); a pin's rise and fall share a group when their when is one."""
    groups: dict[tuple, list[Arc]] = {}
    for arc in arcs(cell):
        if arc.name not in results:
            raise CharError(f"{cell}: no run of arc {arc.name}")
        groups.setdefault((arc.pin, arc.when, arc.kind, arc.sense), []).append(arc)
    return [(pin, w, sorted(group, key=lambda a: -a.out_edge)) for (pin, w, _, _), group in groups.items()]


def _timing(pin: str, cond: str, group: list[Arc], results: dict[str, dict]) -> list[str]:
    """One timing group and its internal_power group."""
    lines = ["      timing () {", f'        related_pin : "{pin}";', f"        timing_sense : {group[0].sense};",
             f"        timing_type : {group[0].kind};"]
    power = ["      internal_power () {", f'        related_pin : "{pin}";', "        related_pg_pin : VPWR;"]
    if cond:
        lines += [f'        when : "{cond}";', f'        sdf_cond : "{cond}";']
        power.append(f'        when : "{cond}";')
    for arc in group:
        run, edge = results[arc.name], "rise" if arc.out_edge else "fall"
        slews, loads = run["slews_ns"], run["loads_pf"]
        lines += _table(f"cell_{edge}", "ignel_ncl_delay", slews, loads, worst(run["delay_ns"]), 1.0)
        lines += _table(f"{edge}_transition", "ignel_ncl_delay", slews, loads, worst(run["slew_ns"]), 1.0)
        power += _table(f"{edge}_power", "ignel_ncl_energy", slews, loads, worst(run["energy_fj"]), 1e-3)
    return lines + ["      }"] + power + ["      }"]


def capacitance_pf(cell: str, pin: str, results: dict[str, dict], vdd: float) -> float:
    """Input capacitance: charge over swing of the pin's own edges (fastest slew, lightest load), mean over its arcs and side states."""
    charges = [state[0][0] for arc in arcs(cell) if arc.pin == pin for state in results[arc.name]["charge_fc"]]
    if not charges:
        raise CharError(f"{cell}: pin {pin} has no arc, so no capacitance")
    return sum(charges) / len(charges) / vdd * 1e-3


def fragment(cell: str, corner: Corner, results: dict[str, dict], root: Path) -> str:
    """The Liberty cell group of one leaf at one corner."""
    model, leak = logic(cell), results["leakage"]["states"]
    powers = [s["power_nw"] for s in leak]
    lines = [f"  cell ({cell}) {{", f"    area : {area_um2(cell, root):.4f};",
             "    pg_pin (VPWR) {", "      voltage_name : VPWR;", "      pg_type : primary_power;", "    }",
             "    pg_pin (VGND) {", "      voltage_name : VGND;", "      pg_type : primary_ground;", "    }"]
    if model.hysteresis:
        lines += statetable(cell)
    lines.append(f"    cell_leakage_power : {sum(powers) / len(powers):.6g};")
    for s in leak:
        lines += ["    leakage_power () {", f'      when : "{s["when"]}";', f"      value : {s['power_nw']:.6g};",
                  "      related_pg_pin : VPWR;", "    }"]
    for pin in model.pins:
        lines += [f"    pin ({pin}) {{", "      direction : input;", f"      capacitance : {capacitance_pf(cell, pin, results, corner.vdd):.6g};",
                  "      related_power_pin : VPWR;", "      related_ground_pin : VGND;", "    }"]
    lines += ["    pin (Y) {", "      direction : output;"]
    lines += ['      internal_node : "IQ";', '      state_function : "IQ";'] if model.hysteresis else [f'      function : "{function(cell)}";']
    lines += [f"      max_capacitance : {loads_pf(cell)[-1]:g};", "      related_power_pin : VPWR;", "      related_ground_pin : VGND;"]
    for pin, cond, group in _groups(cell, results):
        lines += _timing(pin, cond, group, results)
    return "\n".join(lines + ["    }", "  }"]) + "\n"


def function(cell: str) -> str:
    """Liberty function of a leaf without hysteresis."""
    model = logic(cell)
    if model.gate is None:
        return "!A"
    return " | ".join("&".join(term) for term in model.gate.terms())


def library_header(corner: Corner, written_by: list[str]) -> str:
    """The library group's head: units, thresholds, conditions, templates; the comment opens with written_by's lines."""
    name = f"{LIBRARY}__{corner.name}"
    temp = round(corner.temp)  # below 0 C written n40 (no minus sign in a Liberty name)
    conditions = f"{corner.name}_{f'n{-temp:02d}' if temp < 0 else f'{temp:03d}'}C_{corner.vdd:.2f}".replace(".", "v")
    slews, loads = _numbers(list(SLEWS_NS)), _numbers(list(LOADS_PF))
    pct = [f"  {k}_{e} : {v};" for k, v in (("input_threshold_pct", 50), ("output_threshold_pct", 50),
                                               ("slew_lower_threshold_pct", 20), ("slew_upper_threshold_pct", 80)) for e in ("rise", "fall")]
    return "\n".join([
        f"/* {name}: {written_by[0]}", *(f"   {line}" for line in written_by[1:]),
        f"   Extracted leaves (signoff extract), sky130A models section {corner.process}, {corner.vdd:g} V, {corner.temp:g} C.",
        "   Inputs are straight ramps; a delay or slew table holds the slowest of the side states its when allows. */",
        f"library ({name}) {{", "  technology (cmos);", "  delay_model : table_lookup;",
        '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1mA";', '  pulling_resistance_unit : "1kohm";',
        '  leakage_power_unit : "1nW";', "  capacitive_load_unit (1, pf);",
        *pct, "  slew_derate_from_library : 1;",
        "  nom_process : 1;", f"  nom_voltage : {corner.vdd:g};", f"  nom_temperature : {corner.temp:g};",
        f"  operating_conditions ({conditions}) {{", "    process : 1;", f"    voltage : {corner.vdd:g};",
        f"    temperature : {corner.temp:g};", "  }", f"  default_operating_conditions : {conditions};",
        f"  voltage_map (VPWR, {corner.vdd:g});", "  voltage_map (VGND, 0);",
        "  default_cell_leakage_power : 0;", "  default_fanout_load : 1;", "  default_inout_pin_cap : 0;",
        "  default_input_pin_cap : 0;", "  default_output_pin_cap : 0;", f"  default_max_transition : {SLEWS_NS[-1]:g};",
        "  lu_table_template (ignel_ncl_delay) {", "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{slews}");', f'    index_2 ("{loads}");', "  }",
        "  power_lut_template (ignel_ncl_energy) {", "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{slews}");', f'    index_2 ("{loads}");', "  }",
    ]) + "\n"


def results_of(cell: str, corner: Corner, root: Path) -> dict[str, dict]:
    """Every run of a cell at a corner, read from build/char (a missing or garbled one fails)."""
    found: dict[str, dict] = {}
    for name in [arc.name for arc in arcs(cell)] + ["leakage"]:
        file = run_dir(root, corner.name, cell) / f"{name}.json"
        if not file.is_file():
            raise CharError(f"{file}: missing (python -m ignel char {cell} --corner {corner.name} --run {name})")
        try:
            found[name] = json.loads(file.read_text())
        except json.JSONDecodeError:
            raise CharError(f"{file}: not JSON") from None
    return found


def run(cell: str, corner: Corner, name: str, root: Path) -> Path:
    """One ngspice process: an arc, or the leakage states; its figures go to build/char/CORNER/CELL/NAME.json."""
    chosen = {arc.name: arc for arc in arcs(cell)}
    if name != "leakage" and name not in chosen:
        raise CharError(f"{cell} has no run {name} (runs: {', '.join([*chosen, 'leakage'])})")
    print(f"char {cell} {corner.name} {name}: ngspice", file=sys.stderr)
    if name == "leakage":
        data = measure_leakage(cell, corner, root)
    else:
        data = measure_arc(cell, corner, chosen[name], root)
    out = run_dir(root, corner.name, cell) / f"{name}.json"
    out.write_text(json.dumps(data, indent=1) + "\n")
    return out


def write_fragment(cell: str, corner: Corner, root: Path) -> Path:
    """build/lib/CELL.CORNER.lib from the cell's runs (those missing are run first)."""
    for name in [arc.name for arc in arcs(cell)] + ["leakage"]:
        if not (run_dir(root, corner.name, cell) / f"{name}.json").is_file():
            run(cell, corner, name, root)
    out = root / "build" / "lib" / f"{cell}.{corner.name}.lib"
    out.parent.mkdir(parents=True, exist_ok=True)
    text = f"/* {cell} at {corner.name}: written by {GENERATOR} (python -m ignel char {cell} --corner {corner.name}) */\n"
    out.write_text(text + fragment(cell, corner, results_of(cell, corner, root), root))
    return out


def _cell_text(text: str, cell: str) -> str:
    """The cell group of one leaf in a library written here."""
    found = re.search(rf"(?ms)^  cell \({re.escape(cell)}\) {{\n(.*?)^  }}\n", text)
    if not found:
        raise CharError(f"the library has no cell {cell}")
    return found[1]


def _library(lib: Path) -> str:
    """The text of a library (a missing one fails)."""
    if not lib.is_file():
        raise CharError(f"{lib}: missing")
    return lib.read_text()


TABLES = {"cell": (r"cell_(rise|fall)", "cell_{edge}", "delay"),
          "transition": (r"(rise|fall)_transition", "{edge}_transition", "slew")}


def timing_at(cell: str, lib: Path, kind: str, at: tuple[int, int] | None = None) -> tuple[float, float, dict[str, dict[str, float]]]:
    """(input slew ns, load pF, {pin: {rise, fall}} in ns) of the cell (delay) or transition (slew) tables at a
    (slew, load) index, SPECIFY_AT unless named, of a library written here; the slowest of a pin's timing groups."""
    pattern, table, word = TABLES[kind]
    row, column = SPECIFY_AT if at is None else at
    found: dict[str, dict[str, float]] = {}
    point = set()
    for block in re.findall(r"(?ms)^      timing \(\) \{\n(.*?)^      \}\n", _cell_text(_library(lib), cell)):
        pin = re.search(r'related_pin : "(\w+)"', block)
        for edge, body in re.findall(rf"(?s){pattern} \(\w+\) \{{(.*?)\}}", block):
            rows = re.findall(r'"([^"]*)"', body.split("values", 1)[-1])
            index = [re.search(rf'index_{k} \("([^"]*)"\)', body) for k in (1, 2)]
            try:
                value = float(rows[row].split(",")[column])
                point.add(tuple(float(i[1].split(",")[at_]) for i, at_ in zip(index, (row, column))))
            except (IndexError, ValueError, TypeError):
                raise CharError(f"{lib}: {cell} has a {table.format(edge=edge)} table that cannot be read") from None
            if not math.isfinite(value):
                raise CharError(f"{lib}: {cell} has a {table.format(edge=edge)} table that cannot be read")
            if not pin:
                raise CharError(f"{lib}: {cell} has a timing group with no related_pin")
            found.setdefault(pin[1], {})[edge] = max(value, found.get(pin[1], {}).get(edge, value))
    pins = logic(cell).pins
    if set(found) != set(pins) or any(set(d) != {"rise", "fall"} for d in found.values()):
        raise CharError(f"{lib}: {cell} lacks a rise or fall {word} of some pin")
    if len(point) != 1:
        raise CharError(f"{lib}: {cell} has tables on different indexes")
    (slew, load), = point
    return slew, load, found


def delays(cell: str, lib: Path, at: tuple[int, int] | None = None) -> tuple[float, float, dict[str, dict[str, float]]]:
    """(input slew ns, load pF, {pin: {rise, fall}} in ns) at SPECIFY_AT (or at) of a library written here, slowest arc."""
    return timing_at(cell, lib, "cell", at)


def slews(cell: str, lib: Path, at: tuple[int, int] | None = None) -> tuple[float, float, dict[str, dict[str, float]]]:
    """(input slew ns, load pF, {pin: {rise, fall}} Y's 20-80% slew in ns) at SPECIFY_AT (or at), slowest timing group."""
    return timing_at(cell, lib, "transition", at)


def energies(cell: str, lib: Path, at: tuple[int, int] | None = None) -> dict[str, dict[str, float]]:
    """Internal energy in fJ per output edge at SPECIFY_AT (or at) of a library written here: {pin: {rise, fall}},
    the largest of the pin's internal_power groups (its side states)."""
    row, column = SPECIFY_AT if at is None else at
    found: dict[str, dict[str, float]] = {}
    for block in re.findall(r"(?ms)^      internal_power \(\) \{\n(.*?)^      \}\n", _cell_text(_library(lib), cell)):
        pin = re.search(r'related_pin : "(\w+)"', block)
        if not pin:
            raise CharError(f"{lib}: {cell} has an internal_power group with no related_pin")
        for edge, body in re.findall(r"(?s)(rise|fall)_power \(\w+\) \{(.*?)\}", block):
            rows = re.findall(r'"([^"]*)"', body.split("values", 1)[-1])
            try:
                value = 1e3 * float(rows[row].split(",")[column])
            except (IndexError, ValueError):
                raise CharError(f"{lib}: {cell} has a {edge}_power table that cannot be read") from None
            found.setdefault(pin[1], {})[edge] = max(value, found.get(pin[1], {}).get(edge, value))
    pins = logic(cell).pins
    if set(found) != set(pins) or any(set(d) != {"rise", "fall"} for d in found.values()):
        raise CharError(f"{lib}: {cell} lacks a rise or fall energy of some pin")
    return found


def _number(text: str, lib: Path, what: str) -> float:
    """A finite number of a library written here; anything else fails, naming what it was."""
    try:
        value = float(text)
    except ValueError:
        raise CharError(f"{lib}: {what} {text!r} is no number") from None
    if not math.isfinite(value):
        raise CharError(f"{lib}: {what} {text!r} is no finite number")
    return value


def pin_caps(cell: str, lib: Path) -> dict[str, float]:
    """Input pin capacitance in pF of a library written here."""
    caps = {}
    for pin, body in re.findall(r"(?ms)^    pin \((\w+)\) \{\n      direction : input;\n(.*?)^    \}\n", _cell_text(_library(lib), cell)):
        found = re.findall(r"(?m)^      capacitance : (\S+);$", body)
        if len(found) == 1:
            caps[pin] = _number(found[0], lib, f"{cell} pin {pin} capacitance")
    if set(caps) != set(logic(cell).pins):
        raise CharError(f"{lib}: {cell} lacks the capacitance of some input pin")
    return caps


def _leakage_unit(text: str, lib: Path) -> None:
    """A library written here states its leakage in nW; any other unit, or none, fails."""
    if not re.search(r'(?m)^  leakage_power_unit : "1nW";$', text):
        raise CharError(f"{lib}: no leakage_power_unit of 1nW")


def leakage_nw(cell: str, lib: Path) -> float:
    """cell_leakage_power of a leaf in a library written here, in nW (the mean over its resting states)."""
    text = _library(lib)
    _leakage_unit(text, lib)
    found = re.findall(r"(?m)^    cell_leakage_power : (\S+);$", _cell_text(text, cell))
    if len(found) != 1:
        raise CharError(f"{lib}: {cell} has {len(found)} cell_leakage_power lines, not one")
    return _number(found[0], lib, f"{cell} cell_leakage_power")


def leakage_states_nw(cell: str, lib: Path) -> dict[str, float]:
    """{when: nW} of a leaf's leakage_power groups in a library written here, one a resting state."""
    text = _library(lib)
    _leakage_unit(text, lib)
    found: dict[str, float] = {}
    for block in re.findall(r"(?ms)^    leakage_power \(\) \{\n(.*?)^    \}\n", _cell_text(text, cell)):
        when_ = re.findall(r'(?m)^      when : "([^"]*)";$', block)
        value = re.findall(r"(?m)^      value : (\S+);$", block)
        if len(when_) != 1 or len(value) != 1:
            raise CharError(f"{lib}: {cell} has a leakage_power group without one when and one value")
        if when_[0] in found:
            raise CharError(f"{lib}: {cell} has two leakage_power groups when {when_[0]}")
        found[when_[0]] = _number(value[0], lib, f"{cell} leakage_power when {when_[0]}")
    if not found:
        raise CharError(f"{lib}: {cell} has no leakage_power group")
    return found


def specify(cell: str, lib: Path) -> list[str]:
    """Verilog specify lines from a library written here: each pin's (rise, fall) at SPECIFY_AT, slowest arc."""
    slew, load, found = delays(cell, lib)
    return [f"    // (rise, fall) in ns at {slew:g} ns input slew, {load * 1e3:g} fF load, slowest side state: {lib.name}",
            "    specify", *[f"        ({p} => Y) = ({found[p]['rise']:.3f}, {found[p]['fall']:.3f});"
                             for p in logic(cell).pins], "    endspecify"]


def corner_help(root: Path) -> str:
    """The help text of --corner: the corners of the locked limits and the configuration, as read from them."""
    try:
        table = corners(root)
    except CharError as error:
        return f"a corner of {LIMITS} or {CONFIG} (not readable: {error})"
    named = ", ".join(f"{c.name} ({c.process}, {c.vdd:g} V, {c.temp:g} C)" for c in table.values())
    return f"the corner, one of {named}, from {LIMITS} and {CONFIG}"


def main(argv: list[str]) -> int:
    """python -m ignel char (CELL --corner C [--run ARC] | --corner C --stamp FILE | --list | CELL --specify LIB)."""
    first = argparse.ArgumentParser(add_help=False)
    first.add_argument("--root", default=".")
    parser = argparse.ArgumentParser(prog="python -m ignel char")
    parser.add_argument("cell", nargs="?", help="the leaf to characterise, from build/extracted/CELL.spice")
    parser.add_argument("--corner", help=corner_help(Path(first.parse_known_args(argv)[0].root)))
    parser.add_argument("--run", help="one run: an arc (e.g. A_rise) or leakage (without it: the cell's fragment, running what is missing)")
    parser.add_argument("--list", action="store_true", help="print CELL.RUN for every run (for the Makefile)")
    parser.add_argument("--specify", metavar="LIB", help="print the cell's Verilog specify block from a library")
    parser.add_argument("--stamp", metavar="FILE", help="write the corner's process, vdd and temp to FILE where they "
                        "differ from what it holds (the Makefile's runs depend on it)")
    parser.add_argument("--root", default=".", help="folder where build/, lib/, the limits and the configuration are read and written (default: .)")
    args = parser.parse_args(argv)
    root = Path(args.root)
    try:
        if args.list:
            print(" ".join(f"{c}.{n}" for c in LEAVES for n in [a.name for a in arcs(c)] + ["leakage"]))
            return 0
        if args.specify:
            if not args.cell:
                parser.error("name a cell")
            print("\n".join(specify(args.cell, Path(args.specify))))
            return 0
        table = corners(root)
        if args.corner not in table:
            parser.error(f"--corner is one of {', '.join(table)}")
        if args.stamp:
            print(stamp(table[args.corner], Path(args.stamp)))
        elif not args.cell:
            parser.error("name a cell, or --list (the corner's library is merged by python -m ignel views liberty --merge)")
        elif args.run:
            print(run(args.cell, table[args.corner], args.run, root))
        else:
            print(write_fragment(args.cell, table[args.corner], root))
    except CharError as error:
        print(f"char: {error}", file=sys.stderr)
        return 1
    return 0
