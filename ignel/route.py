"""Route step: li1/met1/mcon wiring of a leaf on the track grid, solved as one CP-SAT model."""
from __future__ import annotations

import argparse
import dataclasses
import json
import random
import sys
from collections import defaultdict
from pathlib import Path

from ortools.sat.python import cp_model

from ignel import netlist
from ignel.plan import (Frame, FrameError, Node, Order, Route, diffusion_rows, load_plan, plan_path,
                        poly_tracks, row_widths)
from ignel.rules import Rules, load as load_rules

RAILS = {"VGND": 0, "VPWR": None}  # track of each rail; VPWR's is the top track
SEED = 7
START_SEEDS = (7, 11, 13)  # the negotiated start's shuffles, tried in this order (a fixed list, by count)
DETERMINISTIC_LIMIT = 10.0  # CP-SAT deterministic time of the all-nets model (a count, not seconds)
MARGIN = 2  # half columns a net may stray past its terminals
ROUNDS = 300  # rounds of the negotiated start (a count)
HISTORY, PRESENT_GROWTH, PRESENT_CAP = 30, 1.1, 1e4  # negotiation: cost added to a clashing place each round; growth and cap of the sharing price (HISTORY by the sweep under COST)
PROGRESS_EVERY = 25  # rounds of the negotiated start between two progress lines on stderr (a count)
STUDY_LIMIT = 1.0  # deterministic time of the CP-SAT stage in the height study
LI1, MET1 = "li1", "met1"
LANDING = ("land", None)  # terminal: the net holds at least one met1 step (via plus met1), its pin's access
# Costs per grid step, by count: length in 10 nm (0.23 um across a half column, 0.34 um along a column),
# scaled by layer and direction. li1 costs its length either way, along the tracks as across them (the
# kit routes its cells in li1); met1 costs three times li1's price a length along the tracks and three
# times that a step across them (207 for 0.34 um, about six times li1's a length),
# so a net takes met1 only where li1 cannot pass (Ignel: architecture, section 12). Chosen by a sweep (a
# script run once with seed 7 alone, not kept in the repo) of
# met1 at 1.5, 2 and 3 times li1 and HISTORY 15 and 30 over the nine leaves at 10 tracks: this pair routes
# all nine in the fewest rounds (at most 35); 2 times with HISTORY 15 left 2 clashes on TH23 and TH22N.
COST = {("h", LI1): 23, ("v", LI1): 34, ("h", MET1): 69, ("v", MET1): 207, "via": 20}



def progress(line: str) -> None:
    """One progress line on stderr; stdout keeps the step's results."""
    print(line, file=sys.stderr)


class RouteError(RuntimeError):
    """The router found no legal wiring within its limit."""


class StartError(RouteError):
    """The negotiated start ended its rounds with clashes left (clashes: how many places)."""

    def __init__(self, message: str, clashes: int) -> None:
        super().__init__(message)
        self.clashes = clashes


# The li1 pad of a licon1 (licon.1 plus li.5 on two opposite sides, 0.17 x 0.33 um):
# - a poly contact's pad runs along its track (li.5 left and right), as high as a wire on the track, so
#   it keeps other nets off its two neighbours on the track only (li.3: 0.23 um apart);
# - a diffusion contact's licon1 sits li.5 from its track toward its rail (the rows lie next to their
#   taps, so the diffusion still encloses it) and its pad runs up and down: on the far side it ends where
#   a wire on the track ends, on the rail side it comes within 0.01 um of the next track. So it keeps other
#   nets off its two neighbours on the track and off three nodes of the track toward its rail.
PAD_ZONE = ((-1, 0), (1, 0))  # (half columns, tracks) from any pad that another net may not hold
RAIL_SIDE_ZONE = ((-1, 1), (0, 1), (1, 1))  # and from a diffusion contact's pad, tracks counted toward its rail


def pad_zone(hx: int, t: int, toward: int = 0) -> list[Node]:
    """The li1 nodes around a licon1 pad at (hx, t) that another net may not hold.

    toward is the rail side of a diffusion contact (-1 for the n row under VGND, 1 for the p row
    under VPWR) and 0 for a poly contact.
    """
    zone = list(PAD_ZONE) + (list(RAIL_SIDE_ZONE) if toward else [])
    return [(hx + dx, t + dt * toward if dt else t, LI1) for dx, dt in zone]


def rail_side(frame: Frame, t: int) -> int:
    """The rail side of a diffusion contact on track t: -1 on the n row's track, 1 on the p row's."""
    if t not in (frame.n_track, frame.p_track):
        raise RouteError(f"track {t} holds no diffusion contact (n row {frame.n_track}, p row {frame.p_track})")
    return -1 if t == frame.n_track else 1


def frame_for(cell: netlist.Cell, order: Order, tracks: int | None = None, r: Rules | None = None) -> Frame:
    """The grid frame of a leaf: its height in tracks (the rule table's row_tracks unless given), the
    contact track of each diffusion row (two tracks in from its rail), the tracks where a poly contact
    clears both rows, and the met1 tracks clear of the rails."""
    r = r or load_rules()
    tracks = tracks or r.row_tracks()
    n, n_track, p_track = len(order.columns), 2, tracks - 2
    try:
        ndiff, pdiff = diffusion_rows(tracks, n_track, p_track, r, *row_widths(cell))
    except FrameError as error:
        raise RouteError(f"{cell.name}: {error}") from None
    return Frame(half_columns=2 * (n + 2), tracks=tracks, n_track=n_track, p_track=p_track,
                 gate_tracks=poly_tracks(tracks, r, ndiff, pdiff), met1_tracks=tuple(range(2, tracks - 1)))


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


def count_places(order: Order, at: dict[tuple[str, int], str]) -> dict[str, int]:
    """How many diffusion boundaries and gate columns each net meets (one place: no contact needed)."""
    places: dict[str, int] = defaultdict(int)
    for net in at.values():
        places[net] += 1
    for column in order.columns:
        if column.gate:
            places[column.gate] += 1
    return places


def terminals(cell: netlist.Cell, order: Order, frame: Frame) -> tuple[dict[str, list], list[tuple[str, int, int]]]:
    """Per signal net, its terminals: ('sd', node) diffusion contacts and ('gate', column) poly lines.

    Rail nets are not routed: each of their contacts drops straight onto its rail (a fixed stub).
    Returns (nets, contacts) where contacts lists every diffusion contact (net, half column, track).
    """
    at = boundary_nets(order)
    places = count_places(order, at)
    ports = set(cell.ports)
    nets: dict[str, list] = defaultdict(list)
    contacts = []
    for (row, b), net in sorted(at.items()):
        rail = net in RAILS
        if not rail and places[net] < 2 and net not in ports:
            continue  # a node between two series devices only: no contact
        track = frame.n_track if row == "n" else frame.p_track
        node = (frame.boundary_x(b), track, LI1)
        contacts.append((net, node[0], node[1]))
        if not rail:
            nets[net].append(("sd", node))
    for c, column in enumerate(order.columns):
        if column.gate:
            if column.gate in RAILS:
                raise RouteError(f"{order.cell}: a gate on rail {column.gate} is not drawn")
            nets[column.gate].append(("gate", c))
    for port in cell.ports:
        if port in nets:
            nets[port].append(LANDING)  # a met1 landing, so a block router reaches the li1 pin through an mcon
    return dict(nets), contacts


def stubs(frame: Frame, contacts: list[tuple[str, int, int]]) -> dict[Node, str]:
    """The li1 nodes of each rail contact's straight drop onto its rail."""
    fixed: dict[Node, str] = {}
    for net, hx, t in contacts:
        if net == "VGND":
            fixed.update({(hx, y, LI1): net for y in range(1, t + 1)})
        elif net == "VPWR":
            fixed.update({(hx, y, LI1): net for y in range(t, frame.tracks)})
        else:
            fixed[(hx, t, LI1)] = net
    return fixed


class _Model:
    """The CP-SAT model: per signal net a flow from its first terminal to every other, on the net's own window."""

    def __init__(self, frame: Frame, nets: dict[str, list], fixed: dict[Node, str], margin: int) -> None:
        self.f = frame
        self.pads = {n for n in fixed if n[2] == LI1 and n[1] in (frame.n_track, frame.p_track)}
        self.m = cp_model.CpModel()
        self.nets = sorted(nets)
        self.terms = nets
        self.fixed = fixed
        self.nodes = self._nodes()
        self.allowed = {net: self._window(net, margin) for net in self.nets}
        self.arcs = self._arcs()
        self.u: dict[tuple[Node, str], cp_model.IntVar] = {}
        self.x: dict[tuple[tuple, str], cp_model.IntVar] = {}
        self.pc: dict[tuple[int, int], cp_model.IntVar] = {}
        self.flows: dict[tuple, cp_model.IntVar] = {}
        self.land: dict[tuple[Node, str], cp_model.IntVar] = {}

    def _nodes(self) -> list[Node]:
        nodes = []
        for hx in range(1, self.f.half_columns):
            for t in range(1, self.f.tracks):
                nodes.append((hx, t, LI1))
            for t in self.f.met1_tracks:
                nodes.append((hx, t, MET1))
        return nodes

    def _window(self, net: str, margin: int) -> set[Node]:
        """Nodes a net may use: its terminals' span widened by margin half columns, less other nets' fixed nodes."""
        xs = [what[0] if kind == "sd" else self.f.gate_x(what) for kind, what in self.terms[net] if kind != "land"]
        lo, hi = min(xs) - margin, max(xs) + margin
        return {n for n in self.nodes if lo <= n[0] <= hi and self.fixed.get(n, net) == net}

    def _arcs(self) -> list[tuple[Node, Node]]:
        """Undirected grid edges: li1 and met1 along tracks and columns, mcon between them."""
        have = set(self.nodes)
        edges = []
        for hx, t, layer in self.nodes:
            for b in ((hx + 1, t, layer), (hx, t + 1, layer)):
                if b in have:
                    edges.append(((hx, t, layer), b))
            if layer == LI1 and (hx, t, MET1) in have:
                edges.append(((hx, t, LI1), (hx, t, MET1)))
        return edges

    def var(self, node: Node, net: str):
        """u[node, net], or None where the net may not go."""
        return self.u.get((node, net))

    def pc_columns(self) -> list[int]:
        return sorted({c for c, _ in self.pc})

    def build(self, gate_columns: dict[int, str]) -> None:
        m = self.m
        self.terms_gate = dict(gate_columns)
        for net in self.nets:
            for node in sorted(self.allowed[net]):
                self.u[node, net] = m.NewBoolVar("")
        for node in self.nodes:
            here = [self.u[node, net] for net in self.nets if (node, net) in self.u]
            if len(here) > 1:
                m.AddAtMostOne(here)
            if node in self.fixed and self.fixed[node] in self.nets:
                m.Add(self.u[node, self.fixed[node]] == 1)
        for a, b in self.arcs:
            for net in self.nets:
                if (a, net) in self.u and (b, net) in self.u:
                    x = m.NewBoolVar("")
                    self.x[(a, b), net] = x
                    m.AddImplication(x, self.u[a, net])
                    m.AddImplication(x, self.u[b, net])
        for c, gate in gate_columns.items():
            hx = self.f.gate_x(c)
            choices = []
            for t in self.f.gate_tracks:
                v = m.NewBoolVar("")
                self.pc[c, t] = v
                if ((hx, t, LI1), gate) in self.u:
                    m.AddImplication(v, self.u[(hx, t, LI1), gate])
                else:
                    m.Add(v == 0)
                choices.append(v)
            m.AddExactlyOne(choices)
        self._spacing(gate_columns)
        for net in self.nets:
            self._flow(net)
        m.Minimize(sum(self._cost(edge) * x for (edge, _), x in self.x.items()))

    @staticmethod
    def _cost(edge: tuple[Node, Node]) -> int:
        a, b = edge
        if a[2] != b[2]:
            return COST["via"]
        return COST[("h" if a[1] == b[1] else "v", a[2])]

    def _differ(self, a: Node, b: Node) -> None:
        """Nodes a and b may not hold two different nets (a fixed node holds its net)."""
        nets_a = [n for n in self.nets if (a, n) in self.u]
        nets_b = [n for n in self.nets if (b, n) in self.u]
        fa, fb = self.fixed.get(a), self.fixed.get(b)
        for net in nets_a:
            others = [self.u[b, n] for n in nets_b if n != net]
            if fb is not None and fb != net:
                self.m.Add(self.u[a, net] == 0)
            elif others:
                self.m.Add(self.u[a, net] + sum(others) <= 1)
        if fa is not None:
            for net in nets_b:
                if net != fa:
                    self.m.Add(self.u[b, net] == 0)

    def _spacing(self, gate_columns: dict[int, str]) -> None:
        """Exclusions from the rule table on the 0.23 x 0.34 grid.

        li1 and met1 nodes of one track on adjacent half columns are too close (li.3, m1.2); a
        licon1 pad keeps other nets off its zone (pad_zone); poly pads of adjacent columns stand
        two tracks apart (poly.2, npc.2); mcons keep ct.2 from each other.
        """
        have = set(self.nodes)
        for hx, t, layer in self.nodes:
            if (hx + 1, t, layer) in have:
                self._differ((hx, t, layer), (hx + 1, t, layer))
        for hx, t, _ in sorted(self.pads):
            for node in pad_zone(hx, t, rail_side(self.f, t)):
                if node in have:
                    self._differ((hx, t, LI1), node)
        for (c, t), v in self.pc.items():
            hx, gate = self.f.gate_x(c), gate_columns[c]
            for node in pad_zone(hx, t):
                if self.fixed.get(node, gate) != gate:
                    self.m.Add(v == 0)
                for net in self.nets:
                    if net != gate and (node, net) in self.u:
                        self.m.AddImplication(v, self.u[node, net].Not())
            for (c2, t2), v2 in self.pc.items():
                if c2 == c + 1 and abs(t2 - t) < 2:
                    self.m.AddBoolOr([v.Not(), v2.Not()])
        via: dict[tuple[int, int], list] = defaultdict(list)
        for (edge, _), x in self.x.items():
            a, b = edge
            if a[2] != b[2]:
                via[a[0], a[1]].append(x)
        for (hx, t), xs in via.items():
            for dx, dt in ((-1, 1), (0, 1), (1, 1), (1, 0)):
                other = via.get((hx + dx, t + dt))
                if other:
                    self.m.Add(sum(xs) + sum(other) <= 1)

    def _flow(self, net: str) -> None:
        """Single-commodity flow from the net's first terminal; each other terminal takes one unit.

        A landing is a sink reached from any met1 node of the net that has a met1 step of the net.
        """
        m = self.m
        landing = LANDING in self.terms[net]
        terms = [t for t in self.terms[net] if t != LANDING]
        sinks = len(terms) - 1 + int(landing)
        if sinks == 0:
            return
        inflow: dict = defaultdict(list)
        outflow: dict = defaultdict(list)

        def arc(a, b, x):
            f = m.NewIntVar(0, sinks, "")
            m.Add(f <= sinks * x)
            outflow[a].append(f)
            inflow[b].append(f)
            self.flows[a, b, net] = f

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
        keys = [what if kind == "sd" else (kind, what) for kind, what in terms]
        if landing:
            steps: dict[Node, list] = defaultdict(list)
            for (edge, n), x in self.x.items():
                if n == net and edge[0][2] == MET1 and edge[1][2] == MET1:
                    steps[edge[0]].append(x)
                    steps[edge[1]].append(x)
            for node, xs in sorted(steps.items()):
                y = m.NewBoolVar("")
                m.Add(y <= sum(xs))
                self.land[node, net] = y
                arc(node, ("land", net), y)
            keys.append(("land", net))
        root, points = keys[0], set(keys)
        for point in sorted(set(inflow) | set(outflow) | points, key=str):
            balance = sum(inflow[point]) - sum(outflow[point])
            m.Add(balance == (-sinks if point == root else 1 if point in points else 0))


@dataclasses.dataclass
class _Wiring:
    """One solution: per net the grid edges it uses, and each column's poly contact track."""

    edges: dict[str, set[tuple[Node, Node]]]
    pcs: dict[int, int]

    def nodes(self, gate_columns: dict[int, str], frame: Frame) -> dict[Node, str]:
        """Every grid node a net holds: the ends of its edges and its poly contacts."""
        held: dict[Node, str] = {}
        for net, edges in self.edges.items():
            for a, b in edges:
                held[a] = held[b] = net
        for c, t in self.pcs.items():
            held[(frame.gate_x(c), t, LI1)] = gate_columns[c]
        return held

    def vias(self) -> set[tuple[int, int]]:
        return {(a[0], a[1]) for edges in self.edges.values() for a, b in edges if a[2] != b[2]}


def _run(model: _Model, limit: float, hint: _Wiring | None = None) -> tuple[cp_model.CpSolver, int]:
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = SEED
    solver.parameters.max_deterministic_time = limit
    if hint is not None:
        _hint(model, hint)
    return solver, solver.Solve(model.m)


def _hint(model: _Model, hint: _Wiring) -> None:
    """Give the model the whole start: edges, poly contacts, node use and the flow on each arc."""
    m, f = model.m, model.f
    gates = {c: model.terms_gate[c] for c in model.pc_columns()}
    held = hint.nodes(gates, f)
    for (node, net), u in model.u.items():
        m.AddHint(u, int(held.get(node) == net))
    for (edge, net), x in model.x.items():
        m.AddHint(x, int(edge in hint.edges.get(net, ())))
    for (c, t), v in model.pc.items():
        m.AddHint(v, int(hint.pcs.get(c) == t))
    flow: dict[tuple, int] = {}
    for net, terms in model.terms.items():
        keys = [what if kind == "sd" else (kind, what) for kind, what in terms if kind != "land"]
        adj: dict = defaultdict(set)
        for a, b in hint.edges.get(net, ()):
            adj[a].add(b)
            adj[b].add(a)
        if LANDING in terms:
            pad = min(n for e in hint.edges.get(net, ()) if e[0][2] == MET1 and e[1][2] == MET1 for n in e)
            adj[pad].add(("land", net))
            keys.append(("land", net))
            for (node, n), y in model.land.items():
                if n == net:
                    m.AddHint(y, int(node == pad))
        for kind, what in terms:
            if kind == "gate" and what in hint.pcs:
                node = (f.gate_x(what), hint.pcs[what], LI1)
                adj[("gate", what)].add(node)
                adj[node].add(("gate", what))
        sinks = set(keys[1:])

        def down(point, parent) -> int:
            total = int(point in sinks)
            for nxt in adj[point]:
                if nxt != parent:
                    below = down(nxt, point)
                    flow[point, nxt, net] = below
                    total += below
            return total

        down(keys[0], None)
    for key, var in model.flows.items():
        m.AddHint(var, flow.get(key, 0))


def _wiring(model: _Model, solver: cp_model.CpSolver) -> _Wiring:
    edges: dict[str, set] = defaultdict(set)
    for (edge, net), x in model.x.items():
        if solver.Value(x):
            edges[net].add(edge)
    return _Wiring(dict(edges), {c: t for (c, t), v in model.pc.items() if solver.Value(v)})


def _cost_of(wiring: _Wiring) -> int:
    """The model's objective for a wiring."""
    return sum(_Model._cost(edge) for edges in wiring.edges.values() for edge in edges)


def _span(frame: Frame, terms: list) -> int:
    xs = [what[0] if kind == "sd" else frame.gate_x(what) for kind, what in terms if kind != "land"]
    return max(xs) - min(xs)


class _Maze:
    """Negotiated maze routing (Dijkstra on the grid, rip-up and reroute with rising costs on shared places).

    Its exclusions are the model's; it gives the CP-SAT model a legal start.
    """

    def __init__(self, frame: Frame, fixed: dict[Node, str], gate_columns: dict[int, str],
                 windows: dict[str, set[Node]]) -> None:
        self.f = frame
        self.fixed = dict(fixed)
        self.gates = gate_columns
        self.windows = windows
        self.occ: dict[Node, set[str]] = defaultdict(set)
        for node, net in fixed.items():
            self.occ[node].add(net)
        self.pads: dict[Node, str] = {n: net for n, net in fixed.items()
                                      if n[2] == LI1 and n[1] in (frame.n_track, frame.p_track)}
        self.near: dict[Node, list[Node]] = defaultdict(list)  # node -> the pads whose zone holds it
        for pad in self.pads:
            for node in pad_zone(pad[0], pad[1], rail_side(frame, pad[1])):
                self.near[node].append(pad)
        self.vias: dict[tuple[int, int], set[str]] = defaultdict(set)
        self.pcs: dict[int, int] = {}
        self.edges: dict[str, set] = defaultdict(set)
        self.hist: dict[Node, int] = defaultdict(int)
        self.pres = 1.0

    def others(self, node: Node, net: str) -> int:
        return len(self.occ.get(node, set()) - {net})

    def clash(self, node: Node, net: str) -> int | None:
        """Places where net on node would meet another net; None where it may never go."""
        if self.fixed.get(node, net) != net:
            return None
        if self.fixed.get(node) != net and node not in self.windows.get(net, ()):
            return None
        hx, t, layer = node
        n = self.others(node, net) + self.others((hx - 1, t, layer), net) + self.others((hx + 1, t, layer), net)
        if layer == LI1:
            n += sum(1 for pad in self.near.get(node, ()) if self.pads[pad] != net)
        return n

    def via_clash(self, hx: int, t: int) -> int:
        """Vias closer than ct.2 to a via at (hx, t): the eight grid neighbours."""
        return sum(len(self.vias.get((hx + dx, t + dt), ())) for dx in (-1, 0, 1) for dt in (-1, 0, 1) if dx or dt)

    def pad_clash(self, c: int, t: int, net: str) -> int | None:
        """What a poly contact of column c on track t would meet."""
        hx = self.f.gate_x(c)
        n = self.clash((hx, t, LI1), net)
        if n is None:
            return None
        for other in pad_zone(hx, t):
            if self.fixed.get(other, net) != net:
                return None
            n += self.others(other, net)
        return n + sum(1 for c2, t2 in self.pcs.items() if abs(c2 - c) == 1 and abs(t2 - t) < 2)

    def price(self, node: Node, step: int, clash: int) -> float:
        return (step + self.hist[node]) * (1 + self.pres * clash)

    def targets(self, term: tuple, net: str) -> dict[Node, tuple[int | None, float]]:
        """Grid nodes that reach a terminal, each with the column whose poly contact it fixes and its price."""
        kind, what = term
        if kind == "sd":
            return {what: (None, 0.0)}
        hx, found = self.f.gate_x(what), {}
        for t in self.f.gate_tracks:
            n = self.pad_clash(what, t, net)
            if n is not None:
                found[(hx, t, LI1)] = (what, self.price((hx, t, LI1), 10, n))
        return found

    def steps(self, node: Node, net: str):
        hx, t, layer = node
        for dx, dt in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            other = (hx + dx, t + dt, layer)
            n = self.clash(other, net)
            if n is not None:
                yield other, self.price(other, COST[("h" if dt == 0 else "v", layer)], n)
        other = (hx, t, MET1 if layer == LI1 else LI1)
        n = self.clash(other, net)
        if n is not None:
            yield other, self.price(other, COST["via"], n + self.via_clash(hx, t))

    def path(self, sources: dict[Node, float], goals: dict, net: str) -> list[Node] | None:
        import heapq
        best = dict(sources)
        back: dict[Node, Node] = {}
        heap = [(cost, n) for n, cost in sorted(sources.items())]
        heapq.heapify(heap)
        done = set()
        while heap:
            cost, node = heapq.heappop(heap)
            if node in done:
                continue
            done.add(node)
            if node in goals:
                way = [node]
                while way[-1] in back:
                    way.append(back[way[-1]])
                return way[::-1]
            for other, step in self.steps(node, net):
                total = cost + step + (goals[other][1] if other in goals else 0)
                if total < best.get(other, float("inf")):
                    best[other] = total
                    back[other] = node
                    heapq.heappush(heap, (total, other))
        return None

    def rip(self, net: str) -> None:
        for node in list(self.occ):
            if net in self.occ[node] and self.fixed.get(node) != net:
                self.occ[node].discard(net)
        for key in list(self.vias):
            self.vias[key].discard(net)
        for c in [c for c in self.pcs if self.gates[c] == net]:
            node = (self.f.gate_x(c), self.pcs.pop(c), LI1)
            self.pads.pop(node, None)
            for other in pad_zone(node[0], node[1]):
                self.near[other].remove(node)
        self.edges[net] = set()

    def fix_pc(self, node: Node, c: int, net: str) -> None:
        self.pcs[c] = node[1]
        self.pads[node] = net
        self.occ[node].add(net)
        for other in pad_zone(node[0], node[1]):
            self.near[other].append(node)

    def route(self, net: str, terms: list) -> bool:
        """Connect a net's terminals one at a time; False when one cannot be reached at any price.

        A net of poly contacts only takes its first contact on the cheapest track first, so that the
        others see it (adjacent columns keep their poly contacts two tracks apart).
        """
        self.rip(net)
        terms = sorted(terms, key=lambda term: term[0] != "sd")
        first = self.targets(terms[0], net)
        if not first:
            return False
        node = min(first, key=lambda n: (first[n][1], n))
        if first[node][0] is not None:
            self.fix_pc(node, first[node][0], net)
        sources = {node: 0.0}
        for term in terms[1:]:
            if term == LANDING:
                way = self.landing(sources, net)
                if way is None:
                    return False
                goals = {way[-1]: (None, 0.0)}
            else:
                goals = self.targets(term, net)
                way = self.path(sources, goals, net) if goals else None
            if way is None:
                return False
            if goals[way[-1]][0] is not None:
                self.fix_pc(way[-1], goals[way[-1]][0], net)
            for a, b in zip(way, way[1:]):
                self.edges[net].add(tuple(sorted((a, b))))
                if a[2] != b[2]:
                    self.vias[a[0], a[1]].add(net)
            for n in way:
                self.occ[n].add(net)
                sources[n] = 0.0
        return True

    def landing(self, sources: dict[Node, float], net: str) -> list[Node] | None:
        """A way from the net's tree to a met1 node and one met1 step on; [] when the net has a met1 step already."""
        if any(a[2] == MET1 and b[2] == MET1 for a, b in self.edges[net]):
            return [min(sources)]
        goals = {n: (None, 0.0) for n in sorted(self.windows.get(net, ())) if n[2] == MET1}
        way = self.path(sources, goals, net)
        if way is None:
            return None
        ahead = sorted((price, other) for other, price in self.steps(way[-1], net)
                       if other[2] == MET1 and other not in way)
        return way + [ahead[0][1]] if ahead else None

    def clashes(self) -> list[Node]:
        """Every node where the wiring breaks an exclusion."""
        bad = []
        for node, nets in self.occ.items():
            for net in nets:
                n = self.clash(node, net)
                if n is None or n > 0 or len(nets) > 1:
                    bad.append(node)
        for (hx, t), nets in self.vias.items():
            if nets and (len(nets) > 1 or self.via_clash(hx, t) > 0):
                bad.append((hx, t, MET1))
        for c, t in self.pcs.items():
            if self.pad_clash(c, t, self.gates[c]) != 0:
                bad.append((self.f.gate_x(c), t, LI1))
        return bad


def sequential(frame: Frame, nets: dict[str, list], fixed: dict[Node, str], gate_columns: dict[int, str],
               margin: int = MARGIN, rounds: int = ROUNDS, name: str = "", seed: int = SEED) -> tuple[_Wiring, int]:
    """Negotiated routing: every round reroutes each net; places still shared get dearer; at most `rounds` rounds.

    After each round the nets are taken in an order shuffled by a generator of the given seed."""
    queue = sorted(nets, key=lambda n: (-_span(frame, nets[n]), -len(nets[n]), n))
    windows = _Model(frame, nets, fixed, margin).allowed
    maze = _Maze(frame, fixed, gate_columns, windows)
    shuffle = random.Random(seed)
    if rounds < 1:
        raise RouteError(f"negotiated routing needs at least one round, got {rounds}")
    bad: list[Node] = []
    for number in range(1, rounds + 1):
        for net in queue:
            if not maze.route(net, nets[net]):
                raise RouteError(f"net {net} cannot reach all its terminals on this grid")
        bad = maze.clashes()
        if not bad or number % PROGRESS_EVERY == 0 or number == rounds:
            progress(f"route {name or '(net by net)'}: start round {number}/{rounds}, {len(set(bad))} clashes left")
        if not bad:
            return _Wiring({k: v for k, v in maze.edges.items() if v}, dict(maze.pcs)), number
        for node in set(bad):
            maze.hist[node] += HISTORY
        maze.pres = min(maze.pres * PRESENT_GROWTH, PRESENT_CAP)
        shuffle.shuffle(queue)  # a fixed seed: the same rounds every run
    raise StartError(f"negotiated routing still has {len(set(bad))} clashes after {rounds} rounds", len(set(bad)))


def _start(name: str, frame: Frame, nets: dict[str, list], fixed: dict[Node, str], gate_columns: dict[int, str],
           margin: int) -> tuple[_Wiring, int, int]:
    """The negotiated start with each seed of START_SEEDS in turn, until one ends with no clash."""
    for i, seed in enumerate(START_SEEDS):
        try:
            wiring, passes = sequential(frame, nets, fixed, gate_columns, margin, name=name, seed=seed)
            return wiring, passes, seed
        except StartError as error:
            if i == len(START_SEEDS) - 1:
                raise StartError(f"{error} with each of the seeds {', '.join(map(str, START_SEEDS))}",
                                 error.clashes) from None
            progress(f"route {name}: start with seed {seed} left {error.clashes} clashes; again with seed {START_SEEDS[i + 1]}")
    raise RouteError("no start seed")


def solve(cell: netlist.Cell, order: Order, tracks: int | None = None, limit: float = DETERMINISTIC_LIMIT,
          margin: int = MARGIN, r: Rules | None = None) -> Route:
    """Route one leaf: net by net for a start, then all nets in one model from that start."""
    frame = frame_for(cell, order, tracks, r)
    tracks = frame.tracks
    nets, contacts = terminals(cell, order, frame)
    fixed = stubs(frame, contacts)
    gate_columns = {c: col.gate for c, col in enumerate(order.columns) if col.gate}
    start, passes, seed = _start(cell.name, frame, nets, fixed, gate_columns, margin)
    model = _Model(frame, nets, fixed, margin)
    model.build(gate_columns)
    progress(f"route {cell.name}: CP-SAT stage, {len(model.m.Proto().variables)} variables, "
             f"deterministic limit {limit:g}, start cost {_cost_of(start)}")
    solver, status = _run(model, limit, start)
    name = solver.StatusName(status)
    found = status in (cp_model.OPTIMAL, cp_model.FEASIBLE)
    outcome = f"cost {int(solver.ObjectiveValue())}" if found else "start kept" if status == cp_model.UNKNOWN else "fails"
    progress(f"route {cell.name}: CP-SAT {name}, {outcome}")
    stats = {"variables": len(model.m.Proto().variables), "constraints": len(model.m.Proto().constraints),
             "deterministic_time": round(solver.deterministic_time, 3), "branches": solver.num_branches,
             "start_passes": passes, "start_seed": seed, "start_cost": _cost_of(start)}
    if status in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        wiring, cost = _wiring(model, solver), int(solver.ObjectiveValue())
    elif status == cp_model.UNKNOWN:
        wiring, cost, name = start, _cost_of(start), "START"  # the model found nothing within its limit
    else:
        raise RouteError(f"{cell.name}: router status {name} at {tracks} tracks from a legal start; model {stats}")
    segments: dict[str, list] = defaultdict(list)
    vias: dict[str, list] = defaultdict(list)
    for net, edges in wiring.edges.items():
        for a, b in sorted(edges):
            if a[2] != b[2]:
                vias[net].append((a[0], a[1]))
            else:
                segments[net].append((a, b))
    for net, hx, t in contacts:
        if net in RAILS:
            rail = 0 if net == "VGND" else tracks
            segments[net].append(((hx, min(rail, t), LI1), (hx, max(rail, t), LI1)))
    rails = [(net, hx, t) for net, hx, t in contacts if net in RAILS]
    done = Route(cell.name, frame, dict(segments), dict(vias), wiring.pcs, contacts, rails, name, cost, stats)
    problems = check(done, order, tuple(p for p in cell.ports if p in nets))
    if problems:
        raise RouteError(f"{cell.name}: the route breaks its own exclusions: {problems[:5]}")
    return done


def _held(rt: Route, gates: dict[int, str]) -> dict[Node, set[str]]:
    """Every grid node each net's wiring covers (segments expanded step by step, vias, contacts)."""
    held: dict[Node, set[str]] = defaultdict(set)
    for net, segments in rt.segments.items():
        for a, b in segments:
            for hx in range(min(a[0], b[0]), max(a[0], b[0]) + 1):
                for t in range(min(a[1], b[1]), max(a[1], b[1]) + 1):
                    held[(hx, t, a[2])].add(net)
    for net, vias in rt.vias.items():
        for hx, t in vias:
            held[(hx, t, LI1)].add(net)
            held[(hx, t, MET1)].add(net)
    for net, hx, t in rt.sd_contacts:
        held[(hx, t, LI1)].add(net)
    for c, t in rt.poly_contacts.items():
        held[(rt.frame.gate_x(c), t, LI1)].add(gates[c])
    return held


def _connected(rt: Route, net: str, gates: dict[int, str]) -> bool:
    """Whether a net's contacts, poly contacts (and rail, for a rail net) form one piece."""
    import networkx as nx
    g = nx.Graph()
    for a, b in rt.segments.get(net, []):
        cells = [(hx, t, a[2]) for hx in range(min(a[0], b[0]), max(a[0], b[0]) + 1)
                 for t in range(min(a[1], b[1]), max(a[1], b[1]) + 1)]
        g.add_nodes_from(cells)
        g.add_edges_from(zip(cells, cells[1:]))
    for hx, t in rt.vias.get(net, []):
        g.add_edge((hx, t, LI1), (hx, t, MET1))
    ends = [(hx, t, LI1) for n, hx, t in rt.sd_contacts if n == net]
    ends += [(rt.frame.gate_x(c), t, LI1) for c, t in rt.poly_contacts.items() if gates[c] == net]
    if net in RAILS:
        rail = 0 if net == "VGND" else rt.frame.tracks
        g.add_edges_from(((hx, rail, LI1), "rail") for hx in range(0, rt.frame.half_columns + 1))
        ends.append("rail")
    g.add_nodes_from(ends)
    return len(ends) < 2 or all(nx.has_path(g, ends[0], e) for e in ends[1:])


def _contacts_missing(rt: Route, order: Order) -> list[str]:
    """Diffusion nodes that need a contact (a rail, or a net met in two places or more) but have none."""
    at = boundary_nets(order)
    places = count_places(order, at)
    have = {(hx, t): net for net, hx, t in rt.sd_contacts}
    found = []
    for (row, b), net in sorted(at.items()):
        if net in RAILS or places[net] > 1:
            spot = (rt.frame.boundary_x(b), rt.frame.n_track if row == "n" else rt.frame.p_track)
            if have.get(spot) != net:
                found.append(f"no {net} contact at {row} boundary {b} {spot}")
    return found


def check(rt: Route, order: Order, pins: tuple[str, ...] = ()) -> list[str]:
    """Problems of a finished route: opens, shorts, the grid exclusions of the model, pins without a met1 step."""
    gates = {c: col.gate for c, col in enumerate(order.columns) if col.gate}
    problems = []
    missing = sorted(set(gates) - set(rt.poly_contacts))
    if missing:
        problems.append(f"columns without a poly contact: {missing}")
    stray = sorted(set(rt.poly_contacts) - set(gates))
    if stray:
        problems.append(f"poly contacts on columns without a gate: {stray}")
    gates = {c: gates.get(c, "?") for c in rt.poly_contacts} | gates
    problems += _contacts_missing(rt, order)
    for pin in pins:
        if not any(a[2] == MET1 and b[2] == MET1 for a, b in rt.segments.get(pin, [])):
            problems.append(f"pin {pin} has no met1 landing")
    held = _held(rt, gates)
    f = rt.frame
    for (hx, t, layer), ns in sorted(held.items()):
        inside = 1 <= hx < f.half_columns and 1 <= t < f.tracks
        on_rail = layer == LI1 and ((t == 0 and ns <= {"VGND"}) or (t == f.tracks and ns <= {"VPWR"}))
        if not inside and not on_rail:
            problems.append(f"wire of {sorted(ns)} at {(hx, t, layer)} outside the cell's grid")
    nets = sorted({n for ns in held.values() for n in ns})
    for net in nets:
        if not _connected(rt, net, gates):
            problems.append(f"net {net} is open")
    for node, ns in sorted(held.items()):
        if len(ns) > 1:
            problems.append(f"short: {sorted(ns)} share {node}")
        hx, t, layer = node
        right = held.get((hx + 1, t, layer), set())
        if right and len(right | ns) > 1:
            problems.append(f"spacing: {sorted(ns)} at {node} beside {sorted(right)}")
    pads = {(hx, t, rail_side(rt.frame, t)): net for net, hx, t in rt.sd_contacts}
    pads |= {(rt.frame.gate_x(c), t, 0): gates[c] for c, t in rt.poly_contacts.items()}
    for (hx, t, toward), net in sorted(pads.items()):
        for node in pad_zone(hx, t, toward):
            other = held.get(node, set()) - {net}
            if other:
                problems.append(f"li.5 pad of {net} at {(hx, t)} meets {sorted(other)} at {node[:2]}")
    for c, t in rt.poly_contacts.items():
        if abs(rt.poly_contacts.get(c + 1, -9) - t) < 2:
            problems.append(f"poly contacts of columns {c} and {c + 1} on tracks {t} and {rt.poly_contacts[c + 1]}")
    vias = sorted({v for vs in rt.vias.values() for v in vs})
    for i, (hx, t) in enumerate(vias):
        for hx2, t2 in vias[i + 1:]:
            if abs(hx2 - hx) <= 1 and abs(t2 - t) <= 1:
                problems.append(f"ct.2 vias at {(hx, t)} and {(hx2, t2)}")
    return problems


def report_line(route: Route) -> str:
    """One row of reports/route.md."""
    wires = sum(len(s) for s in route.segments.values())
    vias = sum(len(v) for v in route.vias.values())
    return (f"| {route.cell} | {route.frame.tracks} | {route.frame.half_columns // 2} | {wires} | {vias} | "
            f"{route.stats.get('start_cost', '-')} | {route.objective} | {route.status} | {route.stats.get('start_passes', '-')} | "
            f"{route.stats['variables']} | {route.stats['deterministic_time']} |")


def report(routes: list[Route]) -> str:
    """reports/route.md: one row a leaf."""
    head = ["<!-- generated by `python -m ignel route --report reports/route.md CELL ...` (ignel.route); do not edit -->",
            "# Route step: in-cell wiring of the drawn leaves", "",
            f"Grid: half columns of {0.23} um by tracks of {0.34} um; li1 runs along and across the tracks at one price "
            "a length, met1 at three times it along the tracks and about six times across, mcon between them. A negotiated maze start (Dijkstra, rip-up and reroute, at most "
            f"{ROUNDS} rounds) gives the CP-SAT model (one worker, seed {SEED}, max_deterministic_time "
            f"{DETERMINISTIC_LIMIT:g}) a legal start; the model minimises one cost over all nets at once: grid steps weighted by layer and direction, plus vias. "
            "FEASIBLE means the limit ended the search before a proof of the least cost.", "",
            "| cell | tracks | sites | wire steps | vias | start cost | cost | status | start rounds | variables | det_time |",
            "|---|---|---|---|---|---|---|---|---|---|---|"]
    return "\n".join(head + [report_line(r) for r in routes]) + "\n"


def lengths(rt: Route) -> tuple[float, float, int]:
    """Signal wiring of a route: li1 length (um), met1 length (um) and vias; rail stubs left out."""
    half, track = 0.23, 0.34
    length = {LI1: 0.0, MET1: 0.0}
    for net, segments in rt.segments.items():
        if net in RAILS:
            continue
        for a, b in segments:
            length[a[2]] += abs(a[0] - b[0]) * half + abs(a[1] - b[1]) * track
    vias = sum(len(v) for net, v in rt.vias.items() if net not in RAILS)
    return round(length[LI1], 2), round(length[MET1], 2), vias


def study_row(cell: netlist.Cell, order: Order, tracks: int, limit: float = STUDY_LIMIT) -> dict:
    """One leaf routed at one height: routed or not, clashes left, li1 and met1 length, vias, start rounds."""
    row: dict = {"cell": cell.name, "tracks": tracks}
    try:
        row["gate_tracks"] = list(frame_for(cell, order, tracks).gate_tracks)
        rt = solve(cell, order, tracks, limit)
    except StartError as error:
        return row | {"routed": False, "clashes": error.clashes, "reason": str(error)}
    except RouteError as error:
        return row | {"routed": False, "clashes": None, "reason": str(error).split(": ", 1)[-1]}
    li1, met1, vias = lengths(rt)
    return row | {"routed": True, "clashes": 0, "li1_um": li1, "met1_um": met1, "vias": vias,
                  "rounds": rt.stats["start_passes"], "seed": rt.stats["start_seed"], "status": rt.status}


def study(names: list[str], heights: list[int], limit: float = STUDY_LIMIT) -> list[dict]:
    """Route each leaf at each height (study_row)."""
    from ignel import order as order_mod
    rows = []
    for name in names:
        cell = netlist.read(netlist.cell_path(name))
        order = order_mod.solve(cell)
        rows += [study_row(cell, order, tracks, limit) for tracks in heights]
    return rows


def _outcome(row: dict) -> str:
    """One cell of the height table."""
    if row["routed"]:
        seed = "" if row["seed"] == START_SEEDS[0] else f" (seed {row['seed']})"
        return (f"routed: li1 {row['li1_um']:.2f} um, met1 {row['met1_um']:.2f} um, {row['vias']} vias, "
                f"{row['rounds']} rounds{seed}")
    if row["clashes"] is not None:
        return f"not routed: {row['clashes']} clashes left after {ROUNDS} rounds with each seed"
    return f"not routed: {row['reason']}"


def study_report(rows: list[dict]) -> str:
    """reports/height.md: the leaf height study."""
    heights = sorted({r["tracks"] for r in rows}, reverse=True)
    cells = list(dict.fromkeys(r["cell"] for r in rows))
    got = {(r["cell"], r["tracks"]): r for r in rows}
    missing = [(c, t) for c in cells for t in heights if (c, t) not in got]
    if missing:
        raise RouteError(f"height study: no row for {missing[0][0]} at {missing[0][1]} tracks")
    routed = {t: sum(got[c, t]["routed"] for c in cells) for t in heights}
    lines = ["<!-- generated by `make height` (python -m ignel route --study ... --json, then "
             "python -m ignel route --study-report reports/height.md ...; ignel.route); do not edit -->",
             "# Leaf height study", "",
             "Each leaf's order routed at each height (tracks of 0.34 um) by the route step: the negotiated start "
             f"(at most {ROUNDS} rounds, with the shuffle seeds {', '.join(map(str, START_SEEDS))} in turn until one "
             f"ends with no clash), then the CP-SAT stage limited to deterministic time {STUDY_LIMIT:g} "
             "(one worker, seed 7). 'routed' is a wiring that passes the route step's own check; lengths are the "
             "signal nets' li1 and met1 (rail stubs left out). 'not routed' is this router's finding at its "
             "round limit, not a proof that no wiring exists. Only the height the rule table names "
             "(row_tracks) is drawn and signed off.", "",
             "| cell | " + " | ".join(f"{t} tracks ({t * 0.34:.2f} um)" for t in heights) + " |",
             "|---|" + "---|" * len(heights)]
    lines += [f"| {c} | " + " | ".join(_outcome(got[c, t]) for t in heights) + " |" for c in cells]
    lines += ["| leaves routed | " + " | ".join(f"{routed[t]} of {len(cells)}" for t in heights) + " |"]
    tracks = {t: sorted({tuple(got[c, t].get("gate_tracks", ())) for c in cells}) for t in heights}
    lines += ["| poly contact tracks | " + " | ".join(" or ".join(",".join(map(str, g)) or "none" for g in tracks[t])
                                                    for t in heights) + " |"]
    return "\n".join(lines) + "\n"


def main(argv: list[str]) -> int:
    """python -m ignel route CELL ... [--report FILE] [--study 10,12]: tabulate saved routes, route afresh, or study heights."""
    from ignel import order as order_mod
    parser = argparse.ArgumentParser(prog="python -m ignel route")
    parser.add_argument("cells", nargs="+", help="leaves to route (or to tabulate with --report, or to study with --study)")
    parser.add_argument("--tracks", type=int, help="leaf height in tracks of 0.34 um when routing afresh (default: row_tracks of the rule table)")
    parser.add_argument("--report", metavar="FILE", help="write the route report of the saved plans (build/plan/CELL.json), or the study's table with --study")
    parser.add_argument("--study", metavar="HEIGHTS", help="route each leaf at each of these heights in tracks, comma-separated (e.g. 12,11,10,9)")
    parser.add_argument("--json", metavar="FILE", help="with --study: write the study's rows as JSON (one file a leaf, for make height)")
    parser.add_argument("--study-report", metavar="FILE", help="write reports/height.md from the JSON files named as CELL arguments")
    args = parser.parse_args(argv)
    if args.study_report:
        rows = []
        for name in args.cells:
            try:
                rows += json.loads(Path(name).read_text())
            except (OSError, ValueError) as error:
                raise RouteError(f"{name}: not a height study file ({error})") from None
        Path(args.study_report).write_text(study_report(rows))
        print(args.study_report)
        return 0
    if args.study:
        heights = [int(t) for t in args.study.split(",")]
        rows = study(args.cells, heights)
        for row in rows:
            print(f"{row['cell']} tracks={row['tracks']} {_outcome(row)}")
        if args.json:
            Path(args.json).parent.mkdir(parents=True, exist_ok=True)
            Path(args.json).write_text(json.dumps(rows, indent=1))
        if args.report:
            Path(args.report).write_text(study_report(rows))
        return 0
    if args.report:
        routes = [load_plan(plan_path(name))[1] for name in args.cells]
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(report(routes))
        print(args.report)
        return 0
    failed = 0
    for name in args.cells:
        cell = netlist.read(netlist.cell_path(name))
        try:
            print(report_line(solve(cell, order_mod.solve(cell), args.tracks)))
        except RouteError as error:
            print(f"{name} tracks={args.tracks} FAIL {error}")
            failed += 1
    return 1 if failed else 0
