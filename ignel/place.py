"""Place step: the placement ILP that puts every leaf of a slice in a row and a column (CP-SAT).

Ignel: architecture, section 6. Each leaf takes one row and a column; rows are the slice width, and the columns no
leaf takes are closed by fill leaves (fewest fill leaves a gap: 4, 2, 1 columns). Every second row is flipped, so a
slice runs VGND ... VGND. The objective is lexicographic, one CP-SAT solve a stage (one worker, fixed seed, a
deterministic-time limit): first the crossings (the distance from each crossing net's x on the top or bottom edge
to the span of its leaf pins), then the half-perimeter wire length of every net, the edge pins counted. The least
width that closes the rows is found first (the fewest fill columns). An infeasible model raises PlaceError naming
the constraints that conflict (from the solver's core of leaf placements).
"""
from __future__ import annotations

import argparse
import dataclasses
import json
import math
import re
from pathlib import Path

from ortools.sat.python import cp_model

from ignel import rules, slice as slice_mod
from ignel import spec as spec_mod

SEED = 7
DETERMINISTIC_LIMIT = 20.0  # CP-SAT deterministic time of one stage (a count, not seconds)
FILL_COLUMNS = (4, 2, 1)    # ignel_ncl__fill_4, _2, _1
GENERATOR = "python -m ignel place (ignel.place)"
_RECT = re.compile(r"^\s*RECT\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s*;")
_SIZE = re.compile(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;")


class PlaceError(ValueError):
    """A placement that cannot be made: an unreadable leaf view, or an infeasible model (its constraints named)."""


@dataclasses.dataclass(frozen=True)
class Pin:
    """A leaf pin's span in x and its centre in y, in um, in the leaf's own frame."""

    x_lo: float
    x_hi: float
    y: float


@dataclasses.dataclass(frozen=True)
class LeafView:
    """What the placement reads of a leaf: its width in columns and its signal pins."""

    cell: str
    columns: int
    pins: dict[str, Pin]


@dataclasses.dataclass(frozen=True)
class Placed:
    """One placed leaf or fill: row, column and orientation (N in even rows, FS in odd rows)."""

    name: str
    cell: str
    row: int
    column: int
    columns: int

    @property
    def orient(self) -> str:
        """DEF orientation: every second row flipped about x."""
        return "FS" if self.row % 2 else "N"


@dataclasses.dataclass
class Placement:
    """A solved placement and the figures of each stage."""

    slice: str
    rows: int
    columns: int
    least_columns: int
    leaves: list[Placed]
    fills: list[Placed]
    stages: list[dict]

    def fill_columns(self) -> int:
        """Columns taken by fill leaves."""
        return sum(f.columns for f in self.fills)


def read_lef(path: Path, column_um: float) -> LeafView:
    """A leaf's width in columns and each signal pin's x span and y centre, from its LEF."""
    if not path.is_file():
        raise PlaceError(f"{path}: no LEF of this leaf (make views)")
    size = None
    pins: dict[str, list[tuple[float, float, float, float]]] = {}
    pin = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if m := _SIZE.match(line):
            size = float(m.group(1))
        elif words[:1] == ["PIN"] and len(words) == 2:
            pin = words[1]
            pins[pin] = []
        elif words[:1] == ["END"] and pin is not None and words[1:] == [pin]:
            pin = None
        elif pin is not None and words[:1] == ["RECT"]:
            m = _RECT.match(line)
            if not m:
                raise PlaceError(f"{path}: line {number}: cannot read {line.strip()!r}")
            pins[pin].append(tuple(float(v) for v in m.groups()))
    if size is None:
        raise PlaceError(f"{path}: no SIZE line")
    columns = round(size / column_um)
    if not math.isclose(columns * column_um, size, abs_tol=1e-6):
        raise PlaceError(f"{path}: SIZE {size} is not a whole number of {column_um} um columns")
    signal = {}
    for name, rects in pins.items():
        if name in slice_mod.RAILS:
            continue
        if not rects:
            raise PlaceError(f"{path}: pin {name} has no RECT")
        signal[name] = Pin(min(r[0] for r in rects), max(r[2] for r in rects),
                           (min(r[1] for r in rects) + max(r[3] for r in rects)) / 2)
    return LeafView(path.stem, columns, signal)


def views(built: slice_mod.Slice, lef: Path, column_um: float) -> dict[str, LeafView]:
    """The LEF view of every cell the slice uses."""
    found = {}
    for cell in sorted({leaf.cell for leaf in built.leaves}):
        found[cell] = read_lef(lef / f"{cell}.lef", column_um)
        missing = set(slice_mod.PINS[cell]) - set(found[cell].pins)
        if missing:
            raise PlaceError(f"{lef / (cell + '.lef')}: no pin {sorted(missing)[0]}")
    return found


def least_columns(widths: list[int], rows: int) -> int:
    """The least row width that takes every leaf in `rows` rows (a bin packing, solved exactly)."""
    low = max(max(widths), math.ceil(sum(widths) / rows))
    for columns in range(low, sum(widths) + 1):
        if _packs(widths, rows, columns):
            return columns
    raise PlaceError(f"no row width takes leaves of {widths} columns")


def _packs(widths: list[int], rows: int, columns: int) -> bool:
    """Whether the widths split into `rows` rows of at most `columns` each (CP-SAT, exact)."""
    model = cp_model.CpModel()
    x = [[model.NewBoolVar(f"x{i}_{r}") for r in range(rows)] for i in range(len(widths))]
    for i in range(len(widths)):
        model.AddExactlyOne(x[i])
    for r in range(rows):
        model.Add(sum(w * x[i][r] for i, w in enumerate(widths)) <= columns)
    status = _solver().Solve(model)
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE, cp_model.INFEASIBLE):
        raise PlaceError(f"row packing at {columns} columns: CP-SAT status {_status(status)} within "
                         f"max_deterministic_time {DETERMINISTIC_LIMIT:g} (undecided)")
    return status != cp_model.INFEASIBLE


def _solver() -> cp_model.CpSolver:
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = SEED
    solver.parameters.max_deterministic_time = DETERMINISTIC_LIMIT
    return solver


def _status(status: int) -> str:
    return cp_model.CpSolver().StatusName(status)


def fills(row: int, taken: list[tuple[int, int]], columns: int) -> list[Placed]:
    """Fill leaves closing every gap of one row (fewest leaves a gap: 4, 2, then 1 columns)."""
    placed = []
    edge = 0
    for start, end in sorted(taken) + [(columns, columns)]:
        if start < edge:
            raise PlaceError(f"row {row}: leaves overlap at column {start}")
        column = edge
        for size in FILL_COLUMNS:
            while start - column >= size:
                placed.append(Placed(f"fill_{row}_{column}", f"ignel_ncl__fill_{size}", row, column, size))
                column += size
        edge = end
    return placed


class Model:
    """The placement model of one slice at one width."""

    def __init__(self, built: slice_mod.Slice, spec: spec_mod.SliceSpec, leaves: dict[str, LeafView],
                 columns: int) -> None:
        self.built, self.spec, self.views, self.columns = built, spec, leaves, columns
        self.unit_um = rules.load().grid("manufacturing_um")  # the model's unit
        self.unit = round(spec.column_um / self.unit_um)
        self.height = round(spec.row_tracks * spec.met1_pitch_um / self.unit_um)
        self.m = cp_model.CpModel()
        self.row: dict[str, list[cp_model.IntVar]] = {}
        self.column: dict[str, cp_model.IntVar] = {}
        self.placed: dict[str, cp_model.IntVar] = {}
        self._leaves()
        self.crossing = self._crossings()
        self.wire = self._wires()

    def _leaves(self) -> None:
        rows = self.spec.rows
        lanes: list[list[cp_model.IntervalVar]] = [[] for _ in range(rows)]
        for leaf in self.built.leaves:
            width = self.views[leaf.cell].columns
            col = self.m.NewIntVar(0, max(self.columns - width, -1), f"col_{leaf.name}")
            self.column[leaf.name] = col
            self.row[leaf.name] = [self.m.NewBoolVar(f"row{r}_{leaf.name}") for r in range(rows)]
            self.placed[leaf.name] = self.m.NewBoolVar(f"placed_{leaf.name}")
            self.m.Add(sum(self.row[leaf.name]) == 1).OnlyEnforceIf(self.placed[leaf.name])
            self.m.Add(sum(self.row[leaf.name]) == 0).OnlyEnforceIf(self.placed[leaf.name].Not())
            for r in range(rows):
                lanes[r].append(self.m.NewOptionalFixedSizeIntervalVar(
                    col, width, self.row[leaf.name][r], f"in_row{r}_{leaf.name}"))
        for r in range(rows):
            self.m.AddNoOverlap(lanes[r])
            self.m.Add(sum(self.views[leaf.cell].columns * self.row[leaf.name][r]
                           for leaf in self.built.leaves) <= self.columns)

    def _pin_x(self, leaf: slice_mod.Leaf, pin: str) -> tuple[cp_model.LinearExpr, cp_model.LinearExpr]:
        """The pin's x span in model units."""
        view = self.views[leaf.cell].pins[pin]
        base = self.unit * self.column[leaf.name]
        return base + round(view.x_lo / self.unit_um), base + round(view.x_hi / self.unit_um)

    def _pin_y(self, leaf: slice_mod.Leaf, pin: str) -> cp_model.LinearExpr:
        """The pin's y in model units: row r from r x height, odd rows flipped."""
        y = round(self.views[leaf.cell].pins[pin].y / self.unit_um)
        return sum(var * (r * self.height + ((self.height - y) if r % 2 else y))
                   for r, var in enumerate(self.row[leaf.name]))

    def edge_points(self) -> dict[str, list[tuple[int | None, int | None]]]:
        """Each net's fixed points on the slice edges: (x, y) in model units, None where the edge leaves it free."""
        top = self.spec.rows * self.height
        right = self.columns * self.unit
        points: dict[str, list[tuple[int | None, int | None]]] = {}
        for port in self.built.ports:
            spots = points.setdefault(port.name, [])
            if port.edge == "left":
                spots.append((0, None))
            elif port.edge == "right":
                spots.append((right, None))
            for edge, crossing in port.crossings():
                spots.append((round(self.spec.carry_x_um[crossing] / self.unit_um), 0 if edge == "bottom" else top))
        return points

    def _crossings(self) -> cp_model.LinearExpr:
        """Sum over the crossing pins of the distance from their x to the span of the net's leaf pins."""
        by_leaf = {leaf.name: leaf for leaf in self.built.leaves}
        nets = self.built.nets()
        terms = []
        big = self.columns * self.unit
        for port in self.built.ports:
            if port.name not in nets:
                continue
            spans = [self._pin_x(by_leaf[name], pin) for name, pin in nets[port.name]]
            lo = self.m.NewIntVar(0, big, f"lo_{port.name}")
            hi = self.m.NewIntVar(0, big, f"hi_{port.name}")
            self.m.AddMinEquality(lo, [s[0] for s in spans])
            self.m.AddMaxEquality(hi, [s[1] for s in spans])
            for _, crossing in port.crossings():
                x = round(self.spec.carry_x_um[crossing] / self.unit_um)
                gap = self.m.NewIntVar(0, big, f"gap_{port.name}_{crossing}")
                self.m.Add(gap >= x - hi)
                self.m.Add(gap >= lo - x)
                terms.append(gap)
        return sum(terms)

    def _wires(self) -> cp_model.LinearExpr:
        """Half-perimeter wire length of every net, leaf pins as x spans, edge pins as fixed points.

        A net of edge pins only (a lane) adds a constant: counted, so the figure is every net's."""
        by_leaf = {leaf.name: leaf for leaf in self.built.leaves}
        points = self.edge_points()
        big_x = self.columns * self.unit
        big_y = self.spec.rows * self.height
        terms = []
        nets = self.built.nets()
        for net in list(nets) + [p.name for p in self.built.ports if p.name not in nets]:
            pins = nets.get(net, [])
            xs = [self._pin_x(by_leaf[name], pin) for name, pin in pins]
            ys = [self._pin_y(by_leaf[name], pin) for name, pin in pins]
            fixed = points.get(net, [])
            xs += [(x, x) for x, _ in fixed if x is not None]
            ys += [y for _, y in fixed if y is not None]
            if len(xs) > 1:
                terms.append(self._span(net + "_x", xs, big_x))
            if len(ys) > 1:
                terms.append(self._span(net + "_y", [(y, y) for y in ys], big_y))
        return sum(terms)

    def _span(self, name: str, spans: list, big: int) -> cp_model.IntVar:
        lo = self.m.NewIntVar(0, big, f"wlo_{name}")
        hi = self.m.NewIntVar(0, big, f"whi_{name}")
        span = self.m.NewIntVar(0, big, f"span_{name}")
        for s_lo, s_hi in spans:
            self.m.Add(lo <= s_hi)
            self.m.Add(hi >= s_lo)
        self.m.Add(span >= hi - lo)
        return span

    def _infeasible(self, names: list[str]) -> bool:
        """Whether the leaves named cannot all be placed (the others free to stay out)."""
        self.m.ClearAssumptions()
        self.m.AddAssumptions([self.placed[n] for n in names])
        status = _solver().Solve(self.m)
        if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE, cp_model.INFEASIBLE):
            raise PlaceError(f"core: CP-SAT status {_status(status)} within max_deterministic_time "
                             f"{DETERMINISTIC_LIMIT:g} (undecided)")
        return status == cp_model.INFEASIBLE

    def core(self, solver: cp_model.CpSolver) -> str:
        """The constraints of an infeasible model, named: row capacity, and a least set of leaves it cannot take.

        The solver's core of leaf placements, then each leaf dropped in turn where the rest stay infeasible."""
        core = set(solver.SufficientAssumptionsForInfeasibility())
        names = [leaf for leaf, var in self.placed.items() if var.Index() in core] or list(self.placed)
        self.m.ClearObjective()
        for name in list(names):
            rest = [n for n in names if n != name]
            if rest and self._infeasible(rest):
                names = rest
        widths = {leaf.name: self.views[leaf.cell].columns for leaf in self.built.leaves}
        listed = ", ".join(f"{n} ({widths[n]})" for n in names)
        return (f"row capacity and no overlap: {self.spec.rows} rows of {self.columns} columns "
                f"({self.spec.rows * self.columns} in all) cannot take together the leaves {listed}: "
                f"{sum(widths[n] for n in names)} columns")


def solve(built: slice_mod.Slice, spec: spec_mod.SliceSpec, leaves: dict[str, LeafView]) -> Placement:
    """Place one slice at the spec's width: least crossing distance, then least wire length."""
    columns = round(spec.width_um / spec.column_um)
    widths = [leaves[leaf.cell].columns for leaf in built.leaves]
    model = Model(built, spec, leaves, columns)
    model.m.AddAssumptions(list(model.placed.values()))
    stages = []
    hint: dict | None = None
    for stage, objective in (("crossing", model.crossing), ("wire", model.wire)):
        model.m.Minimize(objective)
        if hint:
            model.m.ClearHints()
            for var, value in hint.items():
                model.m.AddHint(var, value)
        solver = _solver()
        status = solver.Solve(model.m)
        if status == cp_model.INFEASIBLE:
            raise PlaceError(f"{built.name}: placement infeasible at {columns} columns: {model.core(solver)}")
        if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            raise PlaceError(f"{built.name}: stage {stage}: CP-SAT status {_status(status)} within "
                             f"max_deterministic_time {DETERMINISTIC_LIMIT:g} (no placement found)")
        value = round(solver.ObjectiveValue())
        stages.append({"stage": stage, "status": _status(status), "objective_um": round(value * model.unit_um, 3),
                       "bound_um": round(solver.BestObjectiveBound() * model.unit_um, 3),
                       "deterministic_time": round(solver.deterministic_time, 3)})
        model.m.Add(objective <= value)
        hint = {var: solver.Value(var) for var in [*model.column.values(),
                                                    *(v for vs in model.row.values() for v in vs)]}
    placed = []
    for leaf in built.leaves:
        row = next(r for r, var in enumerate(model.row[leaf.name]) if hint[var])
        placed.append(Placed(leaf.name, leaf.cell, row, hint[model.column[leaf.name]], leaves[leaf.cell].columns))
    closing = []
    for r in range(spec.rows):
        taken = [(p.column, p.column + p.columns) for p in placed if p.row == r]
        closing += fills(r, taken, columns)
    least = least_columns(widths, spec.rows)
    return Placement(built.name, spec.rows, columns, least, placed, closing, stages)


def to_json(placement: Placement, spec: spec_mod.SliceSpec) -> dict:
    """The placement as the views and the report read it."""
    return {"generator": GENERATOR, "slice": placement.slice, "rows": placement.rows,
            "columns": placement.columns, "least_columns": placement.least_columns,
            "column_um": spec.column_um, "row_height_um": round(spec.row_tracks * spec.met1_pitch_um, 6),
            "fill_columns": placement.fill_columns(), "stages": placement.stages,
            "leaves": [dataclasses.asdict(p) | {"orient": p.orient} for p in placement.leaves],
            "fills": [dataclasses.asdict(p) | {"orient": p.orient} for p in placement.fills]}


# ---------------------------------------------------------------- the second count (from the DEF, no solver)

_COMPONENT = re.compile(r"^\s*- (\S+) (\S+) \+ FIXED \( (-?\d+) (-?\d+) \) (N|FS) ;$")
_PORT = re.compile(r"^\s*\+ PORT \+ LAYER \S+ \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) "
                   r"\+ (FIXED|PLACED) \( (-?\d+) (-?\d+) \) N( ;)?$")
_NET = re.compile(r"^\s*- (\S+) ((?:\( [^()]+ \) ?)+)\+ USE SIGNAL ;$")


def read_def(path: Path) -> dict:
    """The components, pin ports and nets of a placed slice's DEF (as ignel.views.placed writes it)."""
    if not path.is_file():
        raise PlaceError(f"{path}: no DEF (python -m ignel views placed)")
    found: dict = {"components": {}, "pins": {}, "nets": {}, "units": None, "die": None}
    section, pin = None, None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or line.startswith("#"):
            continue
        if words[0] in ("COMPONENTS", "PINS", "NETS", "SPECIALNETS"):
            section = words[0]
        elif words[0] == "END":
            section = None
        elif words[0] == "UNITS":
            found["units"] = int(words[3])
        elif words[0] == "DIEAREA":
            found["die"] = (int(words[6]), int(words[7]))
        elif section == "COMPONENTS":
            m = _COMPONENT.match(line)
            if not m:
                raise PlaceError(f"{path}: line {number}: cannot read component {line.strip()!r}")
            found["components"][m.group(1)] = (m.group(2), int(m.group(3)), int(m.group(4)), m.group(5))
        elif section == "PINS" and words[0] == "-":
            pin = words[1]
            found["pins"].setdefault(pin, [])
        elif section == "PINS":
            m = _PORT.match(line)
            if not m or pin is None:
                raise PlaceError(f"{path}: line {number}: cannot read pin port {line.strip()!r}")
            found["pins"][pin].append((m.group(5), int(m.group(6)), int(m.group(7))))
        elif section == "NETS":
            m = _NET.match(line)
            if not m:
                raise PlaceError(f"{path}: line {number}: cannot read net {line.strip()!r}")
            members = re.findall(r"\( (\S+) (\S+) \)", m.group(2))
            found["nets"][m.group(1)] = members
    for key in ("units", "die"):
        if found[key] is None:
            raise PlaceError(f"{path}: no {key.upper()} line")
    if not found["components"] or not found["nets"]:
        raise PlaceError(f"{path}: no COMPONENTS or no NETS")
    return found


def recount(def_path: Path, lef: Path, column_um: float) -> dict:
    """Area, fill columns, crossing distance and wire length counted again from the DEF and the leaves' LEF."""
    placed = read_def(def_path)
    dbu = placed["units"]
    cells = {cell for cell, *_ in placed["components"].values()}
    leaf_views = {cell: read_lef(lef / f"{cell}.lef", column_um) for cell in cells}
    heights = {cell: _lef_height(lef / f"{cell}.lef") for cell in cells}
    width_um, height_um = placed["die"][0] / dbu, placed["die"][1] / dbu
    leaf_area = fill_columns = 0.0
    for cell, *_ in placed["components"].values():
        if cell.startswith("ignel_ncl__fill_"):
            fill_columns += leaf_views[cell].columns
        else:
            leaf_area += leaf_views[cell].columns * column_um * heights[cell]
    crossing = wire = 0.0
    for net, members in placed["nets"].items():
        spans, ys, points = [], [], []
        for inst, pin in members:
            if inst == "PIN":
                points += placed["pins"][pin]
                continue
            cell, x, y, orient = placed["components"][inst]
            view = leaf_views[cell].pins[pin]
            spans.append((x / dbu + view.x_lo, x / dbu + view.x_hi))
            ys.append(y / dbu + (heights[cell] - view.y if orient == "FS" else view.y))
        xs = spans + [(px / dbu, px / dbu) for _, px, _ in points]
        ys += [py / dbu for status, _, py in points if status == "FIXED"]
        if len(xs) > 1:
            wire += max(0.0, max(s[0] for s in xs) - min(s[1] for s in xs))
        if len(ys) > 1:
            wire += max(ys) - min(ys)
        if spans:
            for status, px, _ in points:
                if status == "FIXED":
                    x = px / dbu
                    crossing += max(0.0, x - max(s[1] for s in spans), min(s[0] for s in spans) - x)
    return {"width_um": width_um, "height_um": height_um, "leaf_area_um2": leaf_area,
            "slice_area_um2": width_um * height_um, "fill_columns": int(fill_columns),
            "crossing_um": crossing, "wire_um": wire}


TOLERANCE_UM = 0.01  # the ILP's figures and the second count agree within rounding to the 0.005 um grid
FLAT_UTILISATION_PCT = 90.0  # the bar set for the slice: these leaves placed and routed flat by OpenROAD (not run here)


def compare(placed: dict, again: dict) -> list[tuple[str, float, float]]:
    """Each figure of the placement beside its second count; PlaceError where two differ."""
    column_um, height_um = placed["column_um"], placed["row_height_um"]
    stages = {stage["stage"]: stage for stage in placed["stages"]}
    for name in ("crossing", "wire"):
        if name not in stages:
            raise PlaceError(f"placement: no stage {name}")
    leaf_columns = sum(p["columns"] for p in placed["leaves"])
    pairs = [("width_um", placed["columns"] * column_um, again["width_um"]),
             ("height_um", placed["rows"] * height_um, again["height_um"]),
             ("leaf_area_um2", leaf_columns * column_um * height_um, again["leaf_area_um2"]),
             ("fill_columns", placed["fill_columns"], again["fill_columns"]),
             ("crossing_um", stages["crossing"]["objective_um"], again["crossing_um"]),
             ("wire_um", stages["wire"]["objective_um"], again["wire_um"])]
    for name, first, second in pairs:
        if abs(first - second) > TOLERANCE_UM:
            raise PlaceError(f"placement: {name} = {first:g} from the ILP, {second:g} counted again from the DEF")
    return pairs


def report_text(placed: dict, pairs: list[tuple[str, float, float]], spec: spec_mod.SliceSpec) -> str:
    """reports/slice.md: the placement, its figures beside their second count, and the solver's status."""
    figure = {name: first for name, first, _ in pairs}
    utilisation = 100 * figure["leaf_area_um2"] / (figure["width_um"] * figure["height_um"])
    sizes: dict[str, int] = {}
    for f in placed["fills"]:
        sizes[f["cell"]] = sizes.get(f["cell"], 0) + 1
    lines = [f"<!-- written by python -m ignel place --report (ignel.place); do not edit -->",
             f"# Slice placement: {placed['slice']}", "",
             "The placement ILP of Ignel: architecture, section 6 (CP-SAT, one worker, random_seed "
             f"{SEED}, max_deterministic_time {DETERMINISTIC_LIMIT:g} a stage), from `make slices` "
             "(`python -m ignel place`, then `python -m ignel views placed` and this report). Each figure is "
             "counted twice: from the ILP's placement, and again from the DEF and the leaves' LEF "
             "(ignel.place.recount, no solver); the report is written only where the two agree within "
             f"{TOLERANCE_UM} um.", "",
             "| figure | ILP | second count (DEF) |", "|---|---|---|"]
    for name, first, second in pairs:
        lines.append(f"| {name} | {first:.3f} | {second:.3f} |")
    lines += ["", "| figure | value |", "|---|---|",
              f"| rows (every second one flipped) | {placed['rows']} |",
              f"| width | {placed['columns']} columns, {figure['width_um']:.2f} um (spec width_um) |",
              f"| least width that closes the rows | {placed['least_columns']} columns |",
              f"| fill leaves | {', '.join(f'{n} x {c}' for c, n in sorted(sizes.items())) or 'none'} "
              f"({placed['fill_columns']} columns) |",
              f"| leaf utilisation (leaf area / slice area) | {utilisation:.1f}% (the bar: about "
              f"{FLAT_UTILISATION_PCT:.0f}% for the same leaves placed and routed flat by OpenROAD, a figure given "
              "with the slice's task, not run here; slices/route.tcl routes this placement in the same area) |", "",
              "| stage | objective | status | objective (um) | bound (um) | deterministic time |",
              "|---|---|---|---|---|---|"]
    meaning = {"crossing": "distance from each crossing x to its net's leaf pins",
               "wire": "half-perimeter wire length, edge pins counted"}
    for stage in placed["stages"]:
        lines.append(f"| {stage['stage']} | {meaning.get(stage['stage'], '')} | {stage['status']} | "
                     f"{stage['objective_um']:.3f} | {stage['bound_um']:.3f} | {stage['deterministic_time']:.3f} |")
    lines += ["", "## Leaves", "", "| row | columns | x (um) | leaf | cell | orientation |", "|---|---|---|---|---|---|"]
    for p in sorted(placed["leaves"] + placed["fills"], key=lambda q: (q["row"], q["column"])):
        end = p["column"] + p["columns"]
        lines.append(f"| {p['row']} | {p['column']}-{end - 1} | {p['column'] * placed['column_um']:.2f} | "
                     f"{p['name']} | `{p['cell']}` | {p['orient']} |")
    lines += ["", "## Crossings", "", "x of each crossing on the top and bottom edges (spec carry_x_um) and "
              "of the supply straps.", "", "| crossing | x (um) |", "|---|---|"]
    lines += [f"| {name} | {x:.2f} |" for name, x in spec.carry_x_um.items()]
    lines += [f"| strap {net} | {strap.x_um:.2f} (width {strap.width_um:.2f}) |" for net, strap in spec.straps.items()]
    return "\n".join(lines) + "\n"


def write_report(out: Path, placement: Path, def_path: Path, lef: Path, spec_path: Path) -> int:
    """Write the slice report from a placement and its DEF."""
    if not placement.is_file():
        raise PlaceError(f"{placement}: no placement (python -m ignel place --out {placement})")
    placed = json.loads(placement.read_text())
    spec = spec_mod.read(spec_path)
    pairs = compare(placed, recount(def_path, lef, placed["column_um"]))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(report_text(placed, pairs, spec))
    print(out)
    return 0


def _lef_height(path: Path) -> float:
    """A leaf's height: the second number of its LEF SIZE."""
    for line in path.read_text().splitlines():
        if m := _SIZE.match(line):
            return float(m.group(2))
    raise PlaceError(f"{path}: no SIZE line")


def main(argv: list[str]) -> int:
    """python -m ignel place [--spec FILE] [--lef DIR] --out FILE: place the bit slice and write its placement."""
    parser = argparse.ArgumentParser(prog="python -m ignel place")
    parser.add_argument("--spec", default="specs/add4.toml", help="the slice spec (default specs/add4.toml)")
    parser.add_argument("--lef", default="lef", help="folder of the leaves' LEF (default lef)")
    parser.add_argument("--out", help="the placement, JSON")
    parser.add_argument("--report", help="write the slice report (reports/slice.md) from --placement and --def")
    parser.add_argument("--placement", help="a placement written by --out (for --report)")
    parser.add_argument("--def", dest="def_path", help="the placed slice's DEF (for --report)")
    args = parser.parse_args(argv)
    if args.report:
        if not (args.placement and args.def_path):
            parser.error("--report needs --placement and --def")
        return write_report(Path(args.report), Path(args.placement), Path(args.def_path), Path(args.lef), Path(args.spec))
    if not args.out:
        parser.error("name --out (or --report)")
    spec = spec_mod.read(args.spec)
    built = slice_mod.bit_slice(spec.bits)
    placement = solve(built, spec, views(built, Path(args.lef), spec.column_um))
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(to_json(placement, spec), indent=1) + "\n")
    for stage in placement.stages:
        print(f"{stage['stage']}: {stage['status']} objective_um = {stage['objective_um']} "
              f"bound_um = {stage['bound_um']} deterministic_time = {stage['deterministic_time']}")
    print(f"columns = {placement.columns} least_columns = {placement.least_columns} "
          f"fill_columns = {placement.fill_columns()}")
    return 0
