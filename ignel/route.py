"""Route step: li1/met1/mcon wiring of a leaf on the track grid, solved as one CP-SAT model."""
from __future__ import annotations

import argparse
import dataclasses
from collections import defaultdict
from pathlib import Path

from ortools.sat.python import cp_model

from ignel import netlist, rules as rules_mod
from ignel.order import Order

RAILS = {"VGND": 0, "VPWR": None}  # track of each rail; VPWR's is the top track
SEED = 7
DETERMINISTIC_LIMIT = 60.0  # CP-SAT deterministic time units (a count, not seconds); TH22 needs about 3
LI1, MET1 = "li1", "met1"
# Costs: li1 length counts twice met1 length (li1 is the resistive layer); a via is cheap but not free.
COST = {("h", LI1): 46, ("v", LI1): 68, ("h", MET1): 23, ("v", MET1): 34, "via": 10}

Node = tuple[int, int, str]  # (half column, track, layer)


class RouteError(RuntimeError):
    """The router found no legal wiring within its limit."""


@dataclasses.dataclass(frozen=True)
class Frame:
    """Where things lie on the grid of one leaf."""

    half_columns: int          # cell width in half columns (the edges are 0 and this)
    tracks: int                # top rail track (12 for a 12-track leaf)
    n_track: int               # track of the n-row diffusion contacts
    p_track: int               # track of the p-row diffusion contacts
    gate_tracks: tuple[int, ...]  # tracks where a poly contact may sit
    met1_tracks: tuple[int, ...]  # tracks met1 may use (clear of the rails)

    def boundary_x(self, b: int) -> int:
        """Half column of diffusion boundary b (0 = left end of column 0)."""
        return 2 + 2 * b

    def gate_x(self, c: int) -> int:
        """Half column of column c's gate."""
        return 3 + 2 * c


@dataclasses.dataclass
class Route:
    """A routed leaf: for each net its li1 and met1 segments, vias, poly contacts and diffusion contacts."""

    cell: str
    frame: Frame
    segments: dict[str, list[tuple[Node, Node]]]
    vias: dict[str, list[tuple[int, int]]]
    poly_contacts: dict[int, int]                  # column -> track
    sd_contacts: list[tuple[str, int, int]]        # (net, half column, track)
    rail_contacts: list[tuple[str, int, int]]
    status: str
    objective: int
    stats: dict


def frame_for(order: Order, tracks: int = 12) -> Frame:
    """The grid frame of a leaf: 12 tracks, contact tracks of each diffusion row, poly contact tracks."""
    n = len(order.columns)
    return Frame(half_columns=2 * (n + 2), tracks=tracks, n_track=2, p_track=tracks - 2,
                 gate_tracks=tuple(range(4, tracks - 3)), met1_tracks=tuple(range(2, tracks - 1)))


def boundary_nets(order: Order) -> dict[tuple[str, int], str]:
    """The diffusion net at each (row, boundary) that a device touches."""
    found: dict[tuple[str, int], str] = {}
    for c, column in enumerate(order.columns):
        for row in ("p", "n"):
            slot = getattr(column, row)
            if slot is None:
                continue
            for b, net in ((c, slot.left), (c + 1, slot.right)):
                if found.setdefault((row, b), net) != net:
                    raise RouteError(f"{order.cell}: row {row} boundary {b} holds {found[(row, b)]} and {net}")
    return found


def terminals(cell: netlist.Cell, order: Order, frame: Frame) -> tuple[dict[str, list], list[tuple[str, int, int]]]:
    """Per net, its terminals: ('sd', node) diffusion contacts, ('gate', column) poly lines, ('rail', name)."""
    at = boundary_nets(order)
    places: dict[str, int] = defaultdict(int)
    for net in at.values():
        places[net] += 1
    for column in order.columns:
        if column.gate:
            places[column.gate] += 1
    ports = set(cell.ports)
    nets: dict[str, list] = defaultdict(list)
    contacts = []
    for (row, b), net in sorted(at.items()):
        rail = net in RAILS
        if not rail and places[net] < 2 and net not in ports:
            continue  # a node between two series devices only: no contact
        track = frame.n_track if row == "n" else frame.p_track
        node = (frame.boundary_x(b), track, LI1)
        nets[net].append(("sd", node))
        contacts.append((net, node[0], node[1]))
    for c, column in enumerate(order.columns):
        if column.gate:
            nets[column.gate].append(("gate", c))
    for rail in RAILS:
        if rail in nets:
            nets[rail].insert(0, ("rail", rail))
    return dict(nets), contacts


class _Model:
    """The CP-SAT model: per net a flow from its first terminal to every other."""

    def __init__(self, frame: Frame, nets: dict[str, list], fixed: dict[Node, str]) -> None:
        self.f = frame
        self.m = cp_model.CpModel()
        self.nets = sorted(nets)
        self.terms = nets
        self.fixed = fixed
        self.nodes = self._nodes()
        self.arcs = self._arcs()
        self.u: dict[tuple[Node, str], cp_model.IntVar] = {}
        self.x: dict[tuple[tuple, str], cp_model.IntVar] = {}
        self.pc: dict[tuple[int, int], cp_model.IntVar] = {}

    def _nodes(self) -> list[Node]:
        nodes = []
        for hx in range(1, self.f.half_columns):
            for t in range(1, self.f.tracks):
                nodes.append((hx, t, LI1))
            for t in self.f.met1_tracks:
                nodes.append((hx, t, MET1))
        return nodes

    def _arcs(self) -> list[tuple[Node, Node, int, str]]:
        """Undirected edges (a, b, cost, kind)."""
        have = set(self.nodes)
        edges = []
        for hx, t, layer in self.nodes:
            for b, kind in (((hx + 1, t, layer), "h"), ((hx, t + 1, layer), "v")):
                if b in have:
                    edges.append(((hx, t, layer), b, COST[(kind, layer)], kind))
            if layer == LI1 and (hx, t, MET1) in have:
                edges.append(((hx, t, LI1), (hx, t, MET1), COST["via"], "via"))
        return edges

    def build(self, gate_columns: dict[int, str]) -> None:
        m = self.m
        for node in self.nodes:
            for net in self.nets:
                self.u[node, net] = m.NewBoolVar(f"u{node}{net}")
            m.AddAtMostOne(self.u[node, net] for net in self.nets)
            if node in self.fixed:
                m.Add(self.u[node, self.fixed[node]] == 1)
        for a, b, _, kind in self.arcs:
            for net in self.nets:
                x = m.NewBoolVar(f"x{a}{b}{net}")
                self.x[(a, b), net] = x
                m.AddImplication(x, self.u[a, net])
                m.AddImplication(x, self.u[b, net])
        for c, gate in gate_columns.items():
            hx = self.f.gate_x(c)
            choices = []
            for t in self.f.gate_tracks:
                v = m.NewBoolVar(f"pc{c}_{t}")
                self.pc[c, t] = v
                m.AddImplication(v, self.u[(hx, t, LI1), gate])
                choices.append(v)
            m.AddExactlyOne(choices)
        self._spacing(gate_columns)
        for net in self.nets:
            self._flow(net, gate_columns)
        m.Minimize(sum(self._cost(edge) * x for (edge, _), x in self.x.items()))

    def _cost(self, edge: tuple[Node, Node]) -> int:
        a, b = edge
        if a[0] == "rail":
            return COST[("v", LI1)]
        if a[2] != b[2]:
            return COST["via"]
        kind = "h" if a[1] == b[1] else "v"
        return COST[(kind, a[2])]

    def _differ(self, a: Node, b: Node) -> None:
        """Nodes a and b may not hold two different nets."""
        if a not in self.f_nodes or b not in self.f_nodes:
            return
        for net in self.nets:
            others = [self.u[b, n] for n in self.nets if n != net]
            self.m.Add(self.u[a, net] + sum(others) <= 1)

    def _spacing(self, gate_columns: dict[int, str]) -> None:
        """Exclusions from the rule table, on the 0.23 x 0.34 grid (see the module's notes)."""
        self.f_nodes = set(self.nodes)
        for hx, t, layer in self.nodes:
            # same layer, same track, adjacent half columns: li1 gap 0.06 < li.3, met1 gap 0.09 < m1.2
            self._differ((hx, t, layer), (hx + 1, t, layer))
        pads = [node for node in self.fixed if node[2] == LI1 and node[1] not in (0, self.f.tracks)]
        for hx, t, _ in pads:
            # a diffusion contact's li1 pad runs 0.08 past the licon up and down (li.5)
            for dx in (-1, 0, 1):
                for dt in (-1, 1):
                    self._differ((hx, t, LI1), (hx + dx, t + dt, LI1))
        for (c, t), v in self.pc.items():
            hx, gate = self.f.gate_x(c), gate_columns[c]
            for dx in (-1, 0, 1):
                for dt in (-1, 1):
                    node = (hx + dx, t + dt, LI1)
                    if node in self.f_nodes:
                        for net in self.nets:
                            if net != gate:
                                self.m.AddImplication(v, self.u[node, net].Not())
            # poly pads of adjacent columns two tracks apart at least (poly.2, npc.2)
            for (c2, t2), v2 in self.pc.items():
                if c2 == c + 1 and abs(t2 - t) < 2:
                    self.m.AddBoolOr([v.Not(), v2.Not()])
        # mcon to mcon (ct.2): no two vias on vertically or diagonally adjacent nodes
        via = {}
        for (edge, net), x in self.x.items():
            a, b = edge
            if a[2] != b[2]:
                via.setdefault((a[0], a[1]), []).append(x)
        for (hx, t), xs in via.items():
            for dx in (-1, 0, 1):
                other = via.get((hx + dx, t + 1))
                if other:
                    self.m.Add(sum(xs) + sum(other) <= 1)

    def _flow(self, net: str, gate_columns: dict[int, str]) -> None:
        """Single-commodity flow from the net's first terminal; each other terminal takes one unit."""
        m, terms = self.m, self.terms[net]
        sinks = len(terms) - 1
        if sinks == 0:
            return
        inflow: dict = defaultdict(list)
        outflow: dict = defaultdict(list)

        def arc(a, b, x):
            f = m.NewIntVar(0, sinks, "")
            m.Add(f <= sinks * x)
            outflow[a].append(f)
            inflow[b].append(f)

        for (edge, n), x in self.x.items():
            if n == net:
                arc(edge[0], edge[1], x)
                arc(edge[1], edge[0], x)
        for kind, what in terms:
            if kind == "gate":
                hx = self.f.gate_x(what)
                for t in self.f.gate_tracks:
                    v = self.pc[what, t]
                    arc(("gate", what), (hx, t, LI1), v)
                    arc((hx, t, LI1), ("gate", what), v)
            elif kind == "rail":
                track = 0 if what == "VGND" else self.f.tracks
                step = 1 if what == "VGND" else -1
                for hx in range(1, self.f.half_columns):
                    # the li1 rail is the net's root: entering the grid at the track next to it
                    node = (hx, track + step, LI1)
                    x = m.NewBoolVar("")
                    m.AddImplication(x, self.u[node, net])
                    self.x[(("rail", what, hx), node), net] = x
                    arc(("rail", what), node, x)
        root = self._key(terms[0])
        points = {root} | {self._key(t) for t in terms[1:]}
        everything = set(inflow) | set(outflow) | points
        for point in everything:
            net_in = sum(inflow[point]) if inflow[point] else 0
            net_out = sum(outflow[point]) if outflow[point] else 0
            if point == root:
                m.Add(net_out - net_in == sinks)
            elif point in points:
                m.Add(net_in - net_out == 1)
            else:
                m.Add(net_in - net_out == 0)

    @staticmethod
    def _key(term):
        kind, what = term
        return what if kind == "sd" else (kind, what)


def solve(cell: netlist.Cell, order: Order, tracks: int = 12, limit: float = DETERMINISTIC_LIMIT) -> Route:
    """Route one leaf; raises RouteError when no wiring is found within the limit."""
    frame = frame_for(order, tracks)
    nets, contacts = terminals(cell, order, frame)
    fixed = {(hx, t, LI1): net for net, hx, t in contacts}
    gate_columns = {c: col.gate for c, col in enumerate(order.columns) if col.gate}
    model = _Model(frame, nets, fixed)
    model.build(gate_columns)
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = SEED
    solver.parameters.max_deterministic_time = limit
    status = solver.Solve(model.m)
    name = solver.StatusName(status)
    stats = {"variables": len(model.m.Proto().variables), "constraints": len(model.m.Proto().constraints),
             "deterministic_time": round(solver.deterministic_time, 3), "branches": solver.num_branches}
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        raise RouteError(f"{cell.name}: router status {name} at {tracks} tracks; model {stats}")
    segments: dict[str, list] = defaultdict(list)
    vias: dict[str, list] = defaultdict(list)
    for (edge, net), x in model.x.items():
        if not solver.Value(x) or not isinstance(edge[0][0], int) or not isinstance(edge[1][0], int):
            if solver.Value(x) and edge[0][0] == "rail":
                segments[net].append(((edge[1][0], 0 if net == "VGND" else tracks, LI1), edge[1]))
            continue
        a, b = edge
        if a[2] != b[2]:
            vias[net].append((a[0], a[1]))
        else:
            segments[net].append((a, b))
    pcs = {c: t for (c, t), v in model.pc.items() if solver.Value(v)}
    rails = [(net, hx, t) for net, hx, t in contacts if net in RAILS]
    return Route(cell.name, frame, dict(segments), dict(vias), pcs, contacts, rails, name,
                 int(solver.ObjectiveValue()), stats)


def report_line(route: Route) -> str:
    """One line of reports/route.md."""
    wires = sum(len(s) for s in route.segments.values())
    vias = sum(len(v) for v in route.vias.values())
    return (f"| {route.cell} | {route.frame.tracks} | {route.frame.half_columns // 2} | {wires} | {vias} | "
            f"{route.objective} | {route.status} | {route.stats['variables']} | {route.stats['deterministic_time']} |")


def main(argv: list[str]) -> int:
    """python -m ignel route CELL ... : route and print one line per leaf."""
    from ignel import order as order_mod
    parser = argparse.ArgumentParser(prog="python -m ignel route")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--tracks", type=int, default=12)
    args = parser.parse_args(argv)
    for name in args.cells:
        cell = netlist.read(netlist.cell_path(name))
        route = solve(cell, order_mod.solve(cell), args.tracks)
        print(report_line(route))
    return 0
