"""Order step: place a leaf's transistors in gate columns with fewest diffusion breaks (CP-SAT)."""
from __future__ import annotations

import argparse
import sys
from collections import Counter
from pathlib import Path

from ortools.sat.python import cp_model

from ignel import netlist
from ignel.plan import Column, Order, Slot, count_breaks, crossing, crossing_nets, gate_columns, with_breaks
from ignel.rules import Rules, load as load_rules

SEED = 7
# Measured: ignel_ncl__th34w2_1 (13 pfets, 13 nfets) proves OPTIMAL at deterministic
# time 0.371 (one worker, seed 7, ortools 9.15.6755; 0.37 stops at FEASIBLE); the limit
# keeps about 13x headroom.
DETERMINISTIC_LIMIT = 5.0


class OrderError(RuntimeError):
    """An order that cannot be made or does not obey the column model."""


# ---------------------------------------------------------------- check


def _check_slot(cell: netlist.Cell, column: Column, slot: Slot, kind: str, found: dict) -> None:
    device = found.get(slot.device)
    if device is None:
        raise OrderError(f"{cell.name}: slot names {slot.device}, not a device of the cell")
    if device.kind != kind:
        raise OrderError(f"{cell.name}: {slot.device} is a {device.kind}fet in the {kind} row")
    if device.gate != column.gate:
        raise OrderError(f"{cell.name}: {slot.device} (gate {device.gate}) in a column of gate {column.gate}")
    if (slot.left, slot.right) not in ((device.drain, device.source), (device.source, device.drain)):
        raise OrderError(f"{cell.name}: {slot.device} slot {slot.left}|{slot.right} is not its drain/source "
                         f"{device.drain}|{device.source}")


def _check_use(cell: netlist.Cell, columns: list[Column]) -> None:
    used = Counter(s.device for c in columns for s in (c.p, c.n) if s is not None)
    for device in cell.devices:
        if used[device.name] != 1:
            raise OrderError(f"{cell.name}: device {device.name} used {used[device.name]} times, not exactly once")


def _check_breaks(cell: netlist.Cell, order: Order, width: int) -> None:
    columns = order.columns
    if columns and (columns[0].gate is None or columns[-1].gate is None):
        raise OrderError(f"{cell.name}: the order starts or ends with a break column")
    devices = [c for c in columns if c.gate is not None]
    if with_breaks(devices, width) != columns:
        raise OrderError(f"{cell.name}: break columns do not stand exactly at the diffusion breaks "
                         f"({width} columns each)")
    if count_breaks(columns) != order.breaks:
        raise OrderError(f"{cell.name}: order claims {order.breaks} breaks, columns have {count_breaks(columns)}")
    if crossing(cell, columns) != order.crossing:
        raise OrderError(f"{cell.name}: order claims {order.crossing} crossing nets, columns have "
                         f"{crossing(cell, columns)}")


def check(cell: netlist.Cell, order: Order, rules: Rules | None = None) -> None:
    """Raise OrderError unless the order obeys the column model for this cell."""
    table = rules if rules is not None else load_rules()
    found = {d.name: d for d in cell.devices}
    for column in order.columns:
        if column.gate is None and (column.p is not None or column.n is not None):
            raise OrderError(f"{cell.name}: a break column holds a device")
        if column.gate is not None and column.p is None and column.n is None:
            raise OrderError(f"{cell.name}: a column of gate {column.gate} holds no device")
        for slot, kind in ((column.p, "p"), (column.n, "n")):
            if slot is not None:
                _check_slot(cell, column, slot, kind, found)
    _check_use(cell, order.columns)
    placed = Counter(c.gate for c in order.columns if c.gate is not None)
    if placed != Counter(gate_columns(cell)):
        raise OrderError(f"{cell.name}: columns per gate {dict(placed)}, model needs {gate_columns(cell)}")
    _check_breaks(cell, order, table.break_columns())


# ---------------------------------------------------------------- solver


class _Model:
    """CP-SAT model of the column model for one cell."""

    def __init__(self, cell: netlist.Cell, width: int) -> None:
        self.cell = cell
        self.width = width
        self.gates = gate_columns(cell)
        self.size = sum(self.gates.values())
        self.model = cp_model.CpModel()
        self.x: dict[tuple[str, int, int], cp_model.IntVar] = {}
        self.gate_of: dict[tuple[int, str], cp_model.IntVar] = {}
        self.breaks: list[cp_model.IntVar] = []
        self.aligned: list[cp_model.IntVar] = []
        self._place()
        self._columns()
        self._diffusion()
        self._crossing()
        self._objective()

    def _place(self) -> None:
        """x[device, column, orientation]; orientation 0 puts the drain on the left."""
        m = self.model
        for d in self.cell.devices:
            for k in range(self.size):
                for o in (0, 1):
                    self.x[d.name, k, o] = m.NewBoolVar(f"x_{d.name}_{k}_{o}")
        # one-use: each device sits in exactly one column, in one orientation
        for d in self.cell.devices:
            m.AddExactlyOne(self.x[d.name, k, o] for k in range(self.size) for o in (0, 1))

    def _columns(self) -> None:
        """One gate a column, one device a row slot, no empty device column, columns per gate."""
        m = self.model
        for k in range(self.size):
            for g in self.gates:
                self.gate_of[k, g] = m.NewBoolVar(f"g_{k}_{g}")
            m.AddExactlyOne(self.gate_of[k, g] for g in self.gates)
            for kind in ("p", "n"):
                m.AddAtMostOne(self.x[d.name, k, o] for d in self.cell.row(kind) for o in (0, 1))
            m.AddBoolOr([self.x[d.name, k, o] for d in self.cell.devices for o in (0, 1)])
            for d in self.cell.devices:
                for o in (0, 1):
                    m.AddImplication(self.x[d.name, k, o], self.gate_of[k, d.gate])
        for g, count in self.gates.items():
            m.Add(sum(self.gate_of[k, g] for k in range(self.size)) == count)

    def side(self, kind: str, k: int, net: str, right: bool) -> list[cp_model.IntVar]:
        """Placements that put `net` on the left (or right) side of row `kind`, column k."""
        out = []
        for d in self.cell.row(kind):
            for o, (a, b) in enumerate(((d.drain, d.source), (d.source, d.drain))):
                if (b if right else a) == net:
                    out.append(self.x[d.name, k, o])
        return out

    def _diffusion(self) -> None:
        """share[row, k] only if both slots empty or one net; break[k] if either row cannot share."""
        m = self.model
        for k in range(self.size - 1):
            brk = m.NewBoolVar(f"break_{k}")
            self.breaks.append(brk)
            for kind in ("p", "n"):
                share = m.NewBoolVar(f"share_{kind}_{k}")
                m.AddBoolOr([brk, share])
                here = [self.x[d.name, k, o] for d in self.cell.row(kind) for o in (0, 1)]
                there = [self.x[d.name, k + 1, o] for d in self.cell.row(kind) for o in (0, 1)]
                m.Add(sum(here) == sum(there)).OnlyEnforceIf(share)
                for net in sorted({n for d in self.cell.row(kind) for n in d.ends}):
                    m.Add(sum(self.side(kind, k, net, True)) == sum(self.side(kind, k + 1, net, False))
                          ).OnlyEnforceIf(share)

    def _crossing(self) -> None:
        """aligned[net] only if some column side carries the net in both rows."""
        m = self.model
        for net in crossing_nets(self.cell):
            flag = m.NewBoolVar(f"aligned_{net}")
            self.aligned.append(flag)
            meets = []
            for k in range(self.size):
                for right in (False, True):
                    both = m.NewBoolVar(f"meet_{net}_{k}_{int(right)}")
                    m.Add(sum(self.side("p", k, net, right)) >= 1).OnlyEnforceIf(both)
                    m.Add(sum(self.side("n", k, net, right)) >= 1).OnlyEnforceIf(both)
                    meets.append(both)
            m.AddBoolOr(meets).OnlyEnforceIf(flag)

    def _objective(self) -> None:
        """Lexicographic as one weighted sum: breaks, then columns, then crossing nets."""
        nets = len(self.aligned)
        most_columns = self.size + self.width * max(self.size - 1, 0)
        w_columns = nets + 1
        w_breaks = w_columns * (most_columns + 1)
        breaks = sum(self.breaks)
        columns = self.size + self.width * breaks
        crossing_count = nets - sum(self.aligned)
        self.model.Minimize(w_breaks * breaks + w_columns * columns + crossing_count)

    def counts(self) -> str:
        """Model size for messages."""
        proto = self.model.Proto()
        return f"{len(proto.variables)} variables, {len(proto.constraints)} constraints"

    def columns(self, solver: cp_model.CpSolver) -> list[Column]:
        """Device columns read from a solution."""
        out = []
        for k in range(self.size):
            gate = next(g for g in self.gates if solver.BooleanValue(self.gate_of[k, g]))
            slots: dict[str, Slot | None] = {"p": None, "n": None}
            for d in self.cell.devices:
                for o, (a, b) in enumerate(((d.drain, d.source), (d.source, d.drain))):
                    if solver.BooleanValue(self.x[d.name, k, o]):
                        slots[d.kind] = Slot(d.name, a, b)
            out.append(Column(gate, slots["p"], slots["n"]))
        return out


def solve(cell: netlist.Cell, rules: Rules | None = None, limit: float = DETERMINISTIC_LIMIT) -> Order:
    """Least-break order of one cell, proved OPTIMAL by CP-SAT, checked against the column model."""
    table = rules if rules is not None else load_rules()
    built = _Model(cell, table.break_columns())
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = SEED
    solver.parameters.max_deterministic_time = limit
    status = solver.Solve(built.model)
    name = solver.StatusName(status)
    if status != cp_model.OPTIMAL:
        raise OrderError(f"{cell.name}: CP-SAT status {name} within max_deterministic_time {limit:g}; "
                         f"model has {built.counts()}")
    devices = built.columns(solver)
    columns = with_breaks(devices, table.break_columns())
    stats = {
        "branches": solver.NumBranches(),
        "conflicts": solver.NumConflicts(),
        "deterministic_time": round(solver.ResponseProto().deterministic_time, 3),
        "size": built.counts(),
    }
    order = Order(cell.name, columns, count_breaks(columns), crossing(cell, columns), name, stats)
    if order.breaks != round(sum(solver.Value(b) for b in built.breaks)):
        raise OrderError(f"{cell.name}: solver breaks and column rule disagree")
    check(cell, order, table)
    return order


# ---------------------------------------------------------------- command


def _slot_text(slot: Slot | None) -> str:
    """device:left|right, the bar escaped for a Markdown table cell."""
    return "-" if slot is None else f"{slot.device}:{slot.left}\\|{slot.right}"


def table_lines(order: Order) -> list[str]:
    """Markdown table of one order: column, gate, p slot, n slot; break columns marked."""
    lines = ["| column | gate | p slot | n slot |", "|---|---|---|---|"]
    for i, c in enumerate(order.columns):
        if c.gate is None:
            lines.append(f"| {i} | (diffusion break) | - | - |")
        else:
            lines.append(f"| {i} | {c.gate} | {_slot_text(c.p)} | {_slot_text(c.n)} |")
    return lines


def summary(cell: netlist.Cell, order: Order, least: int, states: int) -> str:
    """The one line printed per leaf."""
    return (f"{cell.name} pfets={len(cell.row('p'))} nfets={len(cell.row('n'))} breaks_solver={order.breaks} "
            f"breaks_enum={least} columns={len(order.columns)} states={states}")


HEIGHT = """## Leaf height

The leaves are 10 tracks of 0.34 um (3.40 um) high, the rule table's row_tracks (Ignel: architecture,
sections 3 and 12). The study below (reports/height.md, `make height`) routes every leaf at 12, 11,
10 and 9 tracks with the route step; 'not routed' means the negotiated start still clashed at its
round limit, or a frame with no place for a wire: a finding of this router, not a proof that no
wiring exists at that height. Only the 10-track leaves are drawn and signed off.
"""


def report(rows: list[tuple[netlist.Cell, Order, int, int]], width: int, height: str = "") -> str:
    """reports/order.md text; height is the leaf height study's table, if given."""
    from ignel import enumerate as search

    out = [
        "<!-- generated by `python -m ignel order --all --report reports/order.md --height reports/height.md` "
        "(ignel.order); do not edit -->",
        "# Order step: gate columns and diffusion breaks",
        "",
        "Generated by `python -m ignel order --all --report reports/order.md --height reports/height.md`. Solver: CP-SAT, one worker, "
        f"random_seed {SEED}, max_deterministic_time {DETERMINISTIC_LIMIT:g}; cross-check: ignel.enumerate "
        f"(exact search, networkx, no solver), state limit {search.STATE_LIMIT}. A diffusion break is drawn "
        f"as {width} empty columns (rule table). euler_breaks: least breaks the Euler rule allows.",
        "",
        "| cell | pfets | nfets | breaks_solver | breaks_enum | euler_breaks | columns | crossing_nets | status | "
        "det_time | branches | conflicts | enum_states |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for cell, order, least, states in rows:
        s = order.solver_stats
        out.append(f"| {cell.name} | {len(cell.row('p'))} | {len(cell.row('n'))} | {order.breaks} | {least} | "
                   f"{search.euler_bound(cell)} | "
                   f"{len(order.columns)} | {order.crossing} | {order.status} | {s['deterministic_time']} | "
                   f"{s['branches']} | {s['conflicts']} | {states} |")
    for cell, order, least, states in rows:
        out += ["", f"## {cell.name}", "",
                f"status {order.status}; model {order.solver_stats['size']}; breaks {order.breaks}; "
                f"columns {len(order.columns)}; crossing nets {order.crossing}; slot = device:left|right", ""]
        out += table_lines(order)
    if height:
        table = [line for line in height.splitlines() if line.startswith("|")]
        out += ["", *HEIGHT.strip().splitlines(), "", *table]
    return "\n".join(out) + "\n"


def run(name: str, root: Path) -> tuple[netlist.Cell, Order, int, int]:
    """Solve and cross-check one leaf."""
    from ignel import enumerate as search

    cell = netlist.read(netlist.cell_path(name, root))
    order = solve(cell)
    least, states = search.least_breaks(cell)
    return cell, order, least, states


def main(argv: list[str]) -> int:
    """python -m ignel order (--all | CELL ...) [--report FILE] [--root DIR]."""
    from ignel import enumerate as search
    from ignel.threshold import LEAVES

    parser = argparse.ArgumentParser(prog="python -m ignel order")
    parser.add_argument("cells", nargs="*", help="leaves to order, read from cells/CELL.spice")
    parser.add_argument("--all", action="store_true", help="the nine leaves of the specification")
    parser.add_argument("--report", metavar="FILE", help="write the order report (markdown) here, if every leaf agrees with the search")
    parser.add_argument("--height", metavar="FILE", help="the leaf height study (reports/height.md) to quote in the report")
    parser.add_argument("--root", default=".", help="folder whose cells/ is read (default: .)")
    args = parser.parse_args(argv)
    height = Path(args.height).read_text() if args.height else ""
    chosen = list(LEAVES) if args.all else args.cells
    if not chosen:
        parser.error("name a cell or --all")
    rows, failed = [], False
    for number, name in enumerate(chosen, 1):
        print(f"order {number}/{len(chosen)} {name}: CP-SAT, then the exact search", file=sys.stderr)
        try:
            cell, order, least, states = run(name, Path(args.root))
        except (netlist.NetlistError, OrderError, search.SearchLimit) as err:
            print(f"{name} error: {err}", file=sys.stderr)
            failed = True
            continue
        print(summary(cell, order, least, states))
        if least != order.breaks:
            print(f"{name} disagree: solver {order.breaks} breaks, search {least}", file=sys.stderr)
            failed = True
        rows.append((cell, order, least, states))
    if args.report and not failed:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(report(rows, load_rules().break_columns(), height))
    return 1 if failed else 0
