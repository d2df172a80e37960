"""Route step: frame, terminals, stubs, negotiated start, CP-SAT solve and the route check."""
from __future__ import annotations

import dataclasses
from collections import defaultdict
from copy import deepcopy
from functools import lru_cache
from pathlib import Path

import networkx as nx
import pytest

from ignel import draw, netlist, order as order_mod, plan, route, rules
from ignel.plan import Column, Node, Order, Route, Slot
from ignel.route import LI1, MET1, RouteError

ROOT = Path(__file__).resolve().parent.parent
INV = "ignel_ncl__inv_1"
TH22 = "ignel_ncl__th22_1"
LEAVES = (INV, TH22)
# CP-SAT deterministic time per leaf in these tests: INV proves OPTIMAL at once; TH22 stops at 2 (FEASIBLE)
LIMITS = {INV: route.DETERMINISTIC_LIMIT, TH22: 2.0}


@dataclasses.dataclass(frozen=True)
class Leaf:
    """A leaf read, ordered and routed once per test session; tests change only deep copies of it."""

    cell: netlist.Cell
    order: Order
    route: Route


@lru_cache(maxsize=None)
def leaf(name: str) -> Leaf:
    """Read, order and route one leaf (once per session)."""
    cell = netlist.read(netlist.cell_path(name, ROOT))
    order = order_mod.solve(cell)
    return Leaf(cell, order, route.solve(cell, order, limit=LIMITS[name]))


def gates(order: Order) -> dict[int, str]:
    return {c: col.gate for c, col in enumerate(order.columns) if col.gate}


def signal_nets(lf: Leaf) -> list[str]:
    """Routed nets that are not rails."""
    nets = set(lf.route.segments) | set(lf.route.vias) | {n for n, _, _ in lf.route.sd_contacts}
    return sorted((nets | set(gates(lf.order).values())) - set(route.RAILS))


def steps(a: Node, b: Node) -> list[Node]:
    """The grid nodes of a straight segment, from a to b."""
    if a[0] != b[0] and a[1] != b[1]:
        raise AssertionError(f"segment {a}-{b} is not straight")
    n = max(abs(b[0] - a[0]), abs(b[1] - a[1]))
    dx, dt = (b[0] > a[0]) - (b[0] < a[0]), (b[1] > a[1]) - (b[1] < a[1])
    return [(a[0] + i * dx, a[1] + i * dt, a[2]) for i in range(n + 1)]


def covered(rt: Route, order: Order) -> dict[Node, set[str]]:
    """Every grid node each net holds: segment steps, both ends of a via, diffusion and poly contacts."""
    held: dict[Node, set[str]] = defaultdict(set)
    for net, segments in rt.segments.items():
        for a, b in segments:
            for node in steps(a, b):
                held[node].add(net)
    for net, vias in rt.vias.items():
        for hx, t in vias:
            held[(hx, t, LI1)].add(net)
            held[(hx, t, MET1)].add(net)
    for net, hx, t in rt.sd_contacts:
        held[(hx, t, LI1)].add(net)
    gate_of = gates(order)
    for c, t in rt.poly_contacts.items():
        held[(rt.frame.gate_x(c), t, LI1)].add(gate_of[c])
    return dict(held)


def joined(rt: Route, order: Order, net: str) -> bool:
    """Whether one signal net's diffusion and poly contacts lie on one piece of its wiring."""
    g = nx.Graph()
    for a, b in rt.segments.get(net, []):
        nodes = steps(a, b)
        g.add_nodes_from(nodes)
        g.add_edges_from(zip(nodes, nodes[1:]))
    for hx, t in rt.vias.get(net, []):
        g.add_edge((hx, t, LI1), (hx, t, MET1))
    ends = [(hx, t, LI1) for n, hx, t in rt.sd_contacts if n == net]
    gate_of = gates(order)
    ends += [(rt.frame.gate_x(c), t, LI1) for c, t in rt.poly_contacts.items() if gate_of[c] == net]
    g.add_nodes_from(ends)
    return all(nx.has_path(g, ends[0], end) for end in ends[1:])


def inside(frame: plan.Frame, node: Node) -> bool:
    """A node the router may use: within the cell, clear of the rails, met1 on its own tracks."""
    hx, t, layer = node
    return 1 <= hx < frame.half_columns and 1 <= t < frame.tracks and (layer == LI1 or t in frame.met1_tracks)


def planted(rt: Route, net: str, *nodes: Node) -> Route:
    """A copy of rt with a one-node segment of net at each node."""
    copy = deepcopy(rt)
    copy.segments.setdefault(net, []).extend((n, n) for n in nodes)
    return copy


def with_via(rt: Route, net: str, at: tuple[int, int]) -> Route:
    """A copy of rt with one more via of net."""
    copy = deepcopy(rt)
    copy.vias.setdefault(net, []).append(at)
    return copy


def moved(rt: Route, order: Order, column: int, track: int) -> Route:
    """A copy of rt with column's poly contact moved along its gate to track, joined to the old place by li1."""
    copy = deepcopy(rt)
    hx, old = rt.frame.gate_x(column), rt.poly_contacts[column]
    copy.poly_contacts[column] = track
    copy.segments.setdefault(gates(order)[column], []).append(((hx, old, LI1), (hx, track, LI1)))
    return copy


def start_route(lf: Leaf, wiring: route._Wiring) -> Route:
    """A Route of the negotiated start, built as solve builds its result."""
    frame = lf.route.frame
    _, contacts = route.terminals(lf.cell, lf.order, frame)
    segments: dict[str, list] = defaultdict(list)
    vias: dict[str, list] = defaultdict(list)
    for net, edges in wiring.edges.items():
        for a, b in sorted(edges):
            if a[2] != b[2]:
                vias[net].append((a[0], a[1]))
            else:
                segments[net].append((a, b))
    for net, hx, t in contacts:
        if net in route.RAILS:
            rail = 0 if net == "VGND" else frame.tracks
            segments[net].append(((hx, min(rail, t), LI1), (hx, max(rail, t), LI1)))
    rails = [c for c in contacts if c[0] in route.RAILS]
    return Route(lf.cell.name, frame, dict(segments), dict(vias), dict(wiring.pcs), contacts, rails, "START", 0, {})


def start_inputs(lf: Leaf) -> tuple[plan.Frame, dict, dict, dict]:
    """frame, nets, fixed nodes and gate columns, as solve hands them to sequential."""
    frame = route.frame_for(lf.cell, lf.order)
    nets, contacts = route.terminals(lf.cell, lf.order, frame)
    return frame, nets, route.stubs(frame, contacts), gates(lf.order)


@pytest.fixture(scope="module", params=LEAVES)
def legal(request: pytest.FixtureRequest) -> Leaf:
    return leaf(request.param)


# ---------------------------------------------------------------- frame, terminals, stubs


def test_frame_of_inv() -> None:
    frame = route.frame_for(leaf(INV).cell, leaf(INV).order)  # the rule table's row_tracks: 10
    assert (frame.half_columns, frame.tracks, frame.n_track, frame.p_track) == (6, 10, 2, 8)
    assert frame.gate_tracks == (4, 5, 6)
    assert frame.met1_tracks == tuple(range(2, 9))
    assert (frame.boundary_x(0), frame.boundary_x(1), frame.gate_x(0)) == (2, 4, 3)


def test_frame_follows_tracks_and_columns() -> None:
    frame = route.frame_for(leaf(TH22).cell, leaf(TH22).order, tracks=12)
    assert frame.half_columns == 2 * (len(leaf(TH22).order.columns) + 2)
    assert (frame.tracks, frame.p_track, frame.gate_tracks, frame.met1_tracks) == (12, 10, (4, 5, 6, 7, 8), tuple(range(2, 11)))


def test_terminals_of_th22() -> None:
    lf = leaf(TH22)
    frame = route.frame_for(lf.cell, lf.order)
    nets, contacts = route.terminals(lf.cell, lf.order, frame)
    assert not set(nets) & set(route.RAILS)
    for c, gate in gates(lf.order).items():
        assert ("gate", c) in nets[gate]
    for net, hx, t in contacts:
        assert t in (frame.n_track, frame.p_track) and hx % 2 == 0
        if net not in route.RAILS:
            assert ("sd", (hx, t, LI1)) in nets[net]
    at = route.boundary_nets(lf.order)
    for net in set(at.values()):
        alone = list(at.values()).count(net) == 1 and net not in gates(lf.order).values()
        if net in lf.cell.ports:
            assert net in {n for n, _, _ in contacts}, net
        elif alone:
            assert net not in nets, net
    assert {"n1", "p3"} <= set(at.values())


def test_boundary_with_two_nets_raises() -> None:
    columns = [Column("A", Slot("XP1", "VPWR", "Y"), Slot("XN1", "VGND", "Y")),
               Column("B", Slot("XP2", "Q", "VPWR"), Slot("XN2", "Y", "VGND"))]
    with pytest.raises(RouteError, match="boundary 1 holds Y and Q"):
        route.boundary_nets(Order("two", columns, 0, 0, "OPTIMAL", {}))


def test_gate_on_a_rail_raises() -> None:
    cell = netlist.Cell("railgate", ["Y", "VPWR", "VGND"],
                        [netlist.Device("XP1", "p", "Y", "VGND", "VPWR", 0.63, 0.15),
                         netlist.Device("XN1", "n", "Y", "VGND", "VGND", 0.42, 0.15)])
    order = Order("railgate", [Column("VGND", Slot("XP1", "Y", "VPWR"), Slot("XN1", "Y", "VGND"))], 0, 0, "OPTIMAL", {})
    with pytest.raises(RouteError, match="rail VGND"):
        route.terminals(cell, order, route.frame_for(cell, order))


def test_stubs_drop_onto_their_rails() -> None:
    frame = route.frame_for(leaf(INV).cell, leaf(INV).order)
    fixed = route.stubs(frame, [("VGND", 4, 2), ("VPWR", 4, 8), ("Y", 2, 2)])
    assert fixed == {(4, 1, LI1): "VGND", (4, 2, LI1): "VGND", (4, 8, LI1): "VPWR", (4, 9, LI1): "VPWR",
                     (2, 2, LI1): "Y"}


def test_model_windows_keep_off_other_nets() -> None:
    lf = leaf(TH22)
    frame, nets, fixed, _ = start_inputs(lf)
    model = route._Model(frame, nets, fixed, route.MARGIN)
    for net, window in model.allowed.items():
        xs = [what[0] if kind == "sd" else frame.gate_x(what) for kind, what in nets[net] if kind != "land"]
        assert {n[0] for n in window} <= set(range(min(xs) - route.MARGIN, max(xs) + route.MARGIN + 1))
        assert all(fixed.get(n, net) == net for n in window)
        assert all(what in window for kind, what in nets[net] if kind == "sd")


def test_maze_keeps_off_fixed_nodes_and_windows() -> None:
    lf = leaf(INV)
    frame, nets, fixed, gate_columns = start_inputs(lf)
    maze = route._Maze(frame, fixed, gate_columns, route._Model(frame, nets, fixed, route.MARGIN).allowed)
    assert maze.clash((4, 1, LI1), "Y") is None        # VGND's stub
    assert maze.clash((4, 1, LI1), "VGND") is not None
    assert maze.clash((5, 6, LI1), "Y") is None        # past Y's window (half columns 0..4)
    assert maze.clash((1, 6, LI1), "Y") == 0


# ---------------------------------------------------------------- legal routes


def test_legal_route_has_no_problem(legal: Leaf) -> None:
    assert route.check(legal.route, legal.order) == []
    assert legal.route.status in ("OPTIMAL", "FEASIBLE", "START")


def test_legal_route_joins_every_signal_net(legal: Leaf) -> None:
    for net in signal_nets(legal):
        assert joined(legal.route, legal.order, net), net


def test_legal_route_shares_no_node(legal: Leaf) -> None:
    shared = {node: nets for node, nets in covered(legal.route, legal.order).items() if len(nets) > 1}
    assert shared == {}


def test_legal_route_contacts_every_terminal(legal: Leaf) -> None:
    rt = legal.route
    _, contacts = route.terminals(legal.cell, legal.order, rt.frame)
    assert sorted(rt.sd_contacts) == sorted(contacts)
    assert sorted(rt.poly_contacts) == sorted(gates(legal.order))
    assert all(t in rt.frame.gate_tracks for t in rt.poly_contacts.values())
    assert all(inside(rt.frame, n) for n, nets in covered(rt, legal.order).items() if not nets & set(route.RAILS))


# ---------------------------------------------------------------- planted faults


def spacing_spot(lf: Leaf, layer: str, side: int) -> tuple[Node, Node, str]:
    """A held node, the free node beside it, and a net whose node two half columns away is legal."""
    rt = lf.route
    taken = covered(rt, lf.order)
    for node, nets in sorted(taken.items()):
        hx, t, lay = node
        near, far = (hx + side, t, lay), (hx + 2 * side, t, lay)
        if lay != layer or len(nets) != 1 or near in taken or far in taken or not inside(rt.frame, far):
            continue
        for other in signal_nets(lf):
            if other not in nets and route.check(planted(rt, other, far), lf.order) == []:
                return node, near, other
    raise AssertionError(f"{rt.cell}: no {layer} node takes another net two half columns away")


@pytest.mark.parametrize("side", (1, -1), ids=("right", "left"))
@pytest.mark.parametrize("name,layer", ((INV, LI1), (TH22, LI1), (TH22, MET1)))
def test_spacing_on_adjacent_half_column(name: str, layer: str, side: int) -> None:
    lf = leaf(name)
    node, near, other = spacing_spot(lf, layer, side)  # two half columns away: no problem
    problems = route.check(planted(lf.route, other, near), lf.order)
    left = min(node, near)
    assert any(p.startswith("spacing") and f"at {left}" in p for p in problems), problems


def via_spot(lf: Leaf, fars: list[tuple[int, int]]) -> tuple[Route, str, tuple[int, int]]:
    """A route with a via of a net such that one more via of that net at one of the far offsets is legal.

    The via is one of the route's own, or one planted on free grid nodes where the route has none to offer.
    """
    rt = lf.route
    taken = covered(rt, lf.order)

    def free(at: tuple[int, int]) -> bool:
        return all((*at, lay) not in taken and inside(rt.frame, (*at, lay)) for lay in (LI1, MET1))

    own = [(rt, net, v) for net, vias in sorted(rt.vias.items()) for v in sorted(vias)]
    planted_vias = [(with_via(rt, net, (hx, t)), net, (hx, t)) for net in signal_nets(lf)
                    for hx in range(1, rt.frame.half_columns) for t in rt.frame.met1_tracks if free((hx, t))]
    for base, net, (hx, t) in own + planted_vias:
        if base is not rt and route.check(base, lf.order) != []:
            continue
        for dx, dt in fars:
            far = (hx + dx, t + dt)
            if free(far) and route.check(with_via(base, net, far), lf.order) == []:
                return base, net, (hx, t)
    raise AssertionError(f"{rt.cell}: no via takes another at {fars}")


VIA_CASES = [  # (offset of a second via that breaks ct.2, legal offsets just past it)
    ((1, 0), [(2, 0)]), ((-1, 0), [(-2, 0)]), ((0, 1), [(0, 2)]), ((0, -1), [(0, -2)]),
    ((1, 1), [(2, 1), (1, 2), (2, 2)]), ((-1, 1), [(-2, 1), (-1, 2), (-2, 2)]),
]


@pytest.mark.parametrize("near,fars", VIA_CASES)
def test_via_beside_via_breaks_ct2(near: tuple[int, int], fars: list[tuple[int, int]]) -> None:
    lf = leaf(TH22)
    base, net, (hx, t) = via_spot(lf, fars)  # at a far offset: no problem
    second = (hx + near[0], t + near[1])
    problems = route.check(with_via(base, net, second), lf.order)
    a, b = sorted([(hx, t), second])
    assert f"ct.2 vias at {a} and {b}" in problems, problems


def pc_spot(lf: Leaf, mover_is_right: bool) -> tuple[int, int, int, int]:
    """Adjacent gate columns (c, c + 1), the one to move, the other's track, and a legal track two from it.

    The legal track may be where the contact already stands: then the route itself is the case at the limit.
    """
    rt, order = lf.route, lf.order
    pcs = rt.poly_contacts
    for c in sorted(pcs):
        if c + 1 not in pcs:
            continue
        mover, anchor = (c + 1, c) if mover_is_right else (c, c + 1)
        for far in (pcs[anchor] - 2, pcs[anchor] + 2):
            if far in rt.frame.gate_tracks and route.check(moved(rt, order, mover, far), order) == []:
                return c, mover, pcs[anchor], far
    raise AssertionError(f"{rt.cell}: no poly contact moves to two tracks from its neighbour")


@pytest.mark.parametrize("mover_is_right", (True, False), ids=("right-moves", "left-moves"))
def test_poly_contacts_of_adjacent_columns(mover_is_right: bool) -> None:
    lf = leaf(TH22)
    c, mover, anchor, far = pc_spot(lf, mover_is_right)  # two tracks apart: no problem
    near = anchor + (1 if far > anchor else -1)
    problems = route.check(moved(lf.route, lf.order, mover, near), lf.order)
    assert any(p.startswith(f"poly contacts of columns {c} and {c + 1}") for p in problems), problems


def test_poly_contacts_two_tracks_apart_stand_in_the_legal_route() -> None:
    pcs = leaf(TH22).route.poly_contacts
    assert any(c + 1 in pcs and abs(pcs[c + 1] - t) == 2 for c, t in pcs.items())


def li5_spot(lf: Leaf, near: tuple[int, int], fars: list[tuple[int, int]]) -> tuple[str, Node, int, str]:
    """A diffusion contact pad with its near node free, and another net whose node at a far offset is legal.

    Offsets are (half columns, tracks toward the contact's rail); returns the net, the pad, its rail side
    and the other net.
    """
    rt = lf.route
    taken = covered(rt, lf.order)
    for net, hx, t in sorted(rt.sd_contacts):
        side = route.rail_side(rt.frame, t)
        a = (hx + near[0], t + near[1] * side, LI1)
        if a in taken or not inside(rt.frame, a):
            continue
        for b in [(hx + dx, t + dt * side, LI1) for dx, dt in fars]:
            if b in taken or not inside(rt.frame, b):
                continue
            for other in signal_nets(lf):
                if other != net and route.check(planted(rt, other, b), lf.order) == []:
                    return net, (hx, t, LI1), side, other
    raise AssertionError(f"{rt.cell}: no pad takes another net at {fars}")


LI5_CASES = {  # offset (half columns, tracks toward the rail) in the pad's zone, and legal offsets just outside
    # it on the same track (the next track toward the rail is the rail's own)
    "toward-rail": ((0, 1), [(2, 1), (-2, 1)]), "toward-rail-right": ((1, 1), [(2, 1)]),
    "toward-rail-left": ((-1, 1), [(-2, 1)]),
}


@pytest.mark.parametrize("case", sorted(LI5_CASES))
@pytest.mark.parametrize("name", (TH22,))  # INV's two contacts leave no free node beside them on track 1
def test_li5_pad_zone(name: str, case: str) -> None:
    lf = leaf(name)
    near, fars = LI5_CASES[case]
    net, (hx, t, _), side, other = li5_spot(lf, near, fars)  # at a far offset: no problem
    problems = route.check(planted(lf.route, other, (hx + near[0], t + near[1] * side, LI1)), lf.order)
    assert any(p.startswith(f"li.5 pad of {net} at {(hx, t)} meets ['{other}']") for p in problems), problems


def test_pad_zone_of_each_contact_kind() -> None:
    # a poly contact's pad runs along its track: its two neighbours there; a diffusion contact's pad also
    # comes within 0.01 um of the track toward its rail (3 nodes), and keeps clear of the track away from it
    assert route.pad_zone(5, 4) == [(4, 4, LI1), (6, 4, LI1)]
    assert sorted(route.pad_zone(4, 2, -1)) == [(3, 1, LI1), (3, 2, LI1), (4, 1, LI1), (5, 1, LI1), (5, 2, LI1)]
    assert sorted(route.pad_zone(4, 8, 1)) == [(3, 8, LI1), (3, 9, LI1), (4, 9, LI1), (5, 8, LI1), (5, 9, LI1)]


@pytest.mark.parametrize("name", LEAVES)
def test_pad_keeps_clear_of_the_track_away_from_its_rail(name: str) -> None:
    """Another net one track from a diffusion contact, away from its rail, or one track from a poly contact, is legal."""
    lf = leaf(name)
    rt, taken = lf.route, covered(lf.route, lf.order)
    pads = [(hx, t, -route.rail_side(rt.frame, t)) for _, hx, t in rt.sd_contacts]
    pads += [(rt.frame.gate_x(c), t, dt) for c, t in rt.poly_contacts.items() for dt in (-1, 1)]
    found = 0
    for hx, t, dt in pads:
        node = (hx, t + dt, LI1)
        if node in taken or not inside(rt.frame, node):
            continue
        for other in signal_nets(lf):
            problems = route.check(planted(rt, other, node), lf.order)
            assert not any(p.startswith("li.5 pad") for p in problems), (node, other, problems)
            found += 1
    assert found, f"{name}: no free node one track from a pad"


def test_rail_side_of_a_track_without_contacts_raises() -> None:
    frame = leaf(INV).route.frame
    assert (route.rail_side(frame, frame.n_track), route.rail_side(frame, frame.p_track)) == (-1, 1)
    with pytest.raises(RouteError, match="holds no diffusion contact"):
        route.rail_side(frame, frame.n_track + 1)


def test_removed_segment_opens_its_net(legal: Leaf) -> None:
    rt, opened = legal.route, defaultdict(int)
    for net in signal_nets(legal):
        for i in range(len(rt.segments.get(net, []))):
            cut = deepcopy(rt)
            del cut.segments[net][i]
            is_open = f"net {net} is open" in route.check(cut, legal.order)
            assert is_open == (not joined(cut, legal.order, net)), (net, rt.segments[net][i])
            opened[net] += is_open
    places = defaultdict(int)
    for n, _, _ in rt.sd_contacts:
        places[n] += 1
    for c in rt.poly_contacts:
        places[legal.order.columns[c].gate] += 1
    wired = [n for n in signal_nets(legal) if rt.segments.get(n) and places[n] > 1]  # a lone pin's landing joins nothing
    assert wired and all(opened[n] for n in wired), dict(opened)


@pytest.mark.parametrize("name", [INV, TH22])
def test_pin_without_met1_landing_is_reported(name: str) -> None:
    lf = leaf(name)
    pins = tuple(p for p in lf.cell.ports if p not in ("VPWR", "VGND"))
    assert route.check(lf.route, lf.order, pins) == []
    for pin in pins:
        cut = deepcopy(lf.route)
        cut.segments[pin] = [(a, b) for a, b in cut.segments[pin] if not (a[2] == b[2] == "met1")]
        assert f"pin {pin} has no met1 landing" in route.check(cut, lf.order, pins)


def test_removed_via_opens_its_net() -> None:
    lf = leaf(TH22)
    for net, vias in sorted(lf.route.vias.items()):
        for i in range(len(vias)):
            cut = deepcopy(lf.route)
            del cut.vias[net][i]
            assert (f"net {net} is open" in route.check(cut, lf.order)) == (not joined(cut, lf.order, net))


@pytest.mark.parametrize("rail", ("VGND", "VPWR"))
def test_removed_rail_stub_opens_the_rail(legal: Leaf, rail: str) -> None:
    cut = deepcopy(legal.route)
    cut.segments[rail] = cut.segments[rail][1:]
    assert f"net {rail} is open" in route.check(cut, legal.order)


def test_removed_poly_contact_is_reported(legal: Leaf) -> None:
    for c in gates(legal.order):
        cut = deepcopy(legal.route)
        del cut.poly_contacts[c]
        assert f"columns without a poly contact: [{c}]" in route.check(cut, legal.order)


def test_node_shared_by_two_nets_is_a_short() -> None:
    lf = leaf(INV)
    node = next(n for n, nets in sorted(covered(lf.route, lf.order).items()) if nets == {"Y"})
    problems = route.check(planted(lf.route, "A", node), lf.order)
    assert f"short: ['A', 'Y'] share {node}" in problems


# ---------------------------------------------------------------- bad input


def test_empty_route_fails() -> None:
    lf = leaf(INV)
    empty = dataclasses.replace(lf.route, segments={}, vias={}, poly_contacts={})
    problems = route.check(empty, lf.order)
    assert "columns without a poly contact: [0]" in problems and "net Y is open" in problems


def test_route_of_another_leaf_fails() -> None:
    assert route.check(leaf(INV).route, leaf(TH22).order) != []


def test_wire_outside_the_cell_fails() -> None:
    lf = leaf(INV)
    frame = lf.route.frame
    for node in ((frame.half_columns + 1, 6, LI1), (1, frame.tracks + 2, LI1)):
        assert route.check(planted(lf.route, "Y", node), lf.order) != [], node


def test_poly_contact_on_a_column_without_gate_fails() -> None:
    lf = leaf(INV)
    beyond = len(lf.order.columns)  # the column past the last gate: within the frame, no gate
    for t in lf.route.frame.gate_tracks:
        bad = deepcopy(lf.route)
        bad.poly_contacts[beyond] = t
        assert route.check(bad, lf.order) != [], t


def test_dropped_diffusion_contact_fails(legal: Leaf) -> None:
    for i, contact in enumerate(legal.route.sd_contacts):
        bad = deepcopy(legal.route)
        del bad.sd_contacts[i]
        assert route.check(bad, legal.order) != [], contact


# ---------------------------------------------------------------- negotiated start


def test_start_tries_each_seed_then_fails_naming_them(monkeypatch: pytest.MonkeyPatch) -> None:
    seen: list[int] = []

    def clashing(*args, seed: int, **kwargs):
        seen.append(seed)
        raise route.StartError("negotiated routing still has 2 clashes after 300 rounds", 2)

    monkeypatch.setattr(route, "sequential", clashing)
    frame, nets, fixed, gate_columns = start_inputs(leaf(INV))
    with pytest.raises(route.StartError, match="with each of the seeds 7, 11, 13") as caught:
        route._start(INV, frame, nets, fixed, gate_columns, route.MARGIN)
    assert seen == list(route.START_SEEDS) and caught.value.clashes == 2


def test_start_takes_the_first_seed_that_routes(monkeypatch: pytest.MonkeyPatch) -> None:
    def second_routes(*args, seed: int, **kwargs):
        if seed == route.START_SEEDS[0]:
            raise route.StartError("negotiated routing still has 1 clashes after 300 rounds", 1)
        return route._Wiring({}, {}), 5

    monkeypatch.setattr(route, "sequential", second_routes)
    frame, nets, fixed, gate_columns = start_inputs(leaf(INV))
    assert route._start(INV, frame, nets, fixed, gate_columns, route.MARGIN)[1:] == (5, route.START_SEEDS[1])


def test_one_round_is_too_few_for_th22() -> None:
    frame, nets, fixed, gate_columns = start_inputs(leaf(TH22))
    with pytest.raises(RouteError, match="after 1 rounds"):
        route.sequential(frame, nets, fixed, gate_columns, rounds=1)


def test_zero_rounds_raise_route_error() -> None:
    frame, nets, fixed, gate_columns = start_inputs(leaf(INV))
    with pytest.raises(RouteError):
        route.sequential(frame, nets, fixed, gate_columns, rounds=0)


@pytest.mark.parametrize("name", LEAVES)
def test_start_needs_exactly_its_rounds(name: str) -> None:
    lf = leaf(name)
    frame, nets, fixed, gate_columns = start_inputs(lf)
    passes, seed = lf.route.stats["start_passes"], lf.route.stats["start_seed"]
    with pytest.raises(RouteError, match=f"after {passes - 1} rounds"):
        route.sequential(frame, nets, fixed, gate_columns, rounds=passes - 1, seed=seed)
    wiring, used = route.sequential(frame, nets, fixed, gate_columns, rounds=passes, seed=seed)
    assert used == passes
    assert route.check(start_route(lf, wiring), lf.order) == []


def test_default_start_of_th22_passes_check() -> None:
    lf = leaf(TH22)
    wiring, used = route.sequential(*start_inputs(lf))
    assert 1 < used <= route.ROUNDS
    assert route.check(start_route(lf, wiring), lf.order) == []


def test_start_on_a_frame_without_gate_tracks_raises() -> None:
    frame, nets, fixed, gate_columns = start_inputs(leaf(INV))
    with pytest.raises(RouteError, match="net A cannot reach"):
        route.sequential(dataclasses.replace(frame, gate_tracks=()), nets, fixed, gate_columns)


# ---------------------------------------------------------------- solve


@pytest.mark.parametrize("tracks,reason", ((6, "overlap"), (7, "cannot reach")))
def test_solve_with_too_few_tracks_raises(tracks: int, reason: str) -> None:
    lf = leaf(INV)  # 6 tracks: the n and p rows overlap; 7: no track for a poly contact
    with pytest.raises(RouteError, match=reason):
        route.solve(lf.cell, lf.order, tracks=tracks)


@pytest.mark.parametrize("n_top,p_bottom,tracks", (
    (1085, 2360, (4, 5, 6)),   # licon.14 from the n row and licon.9 + psd.5a from the p row, both met exactly
    (1090, 2360, (5, 6)),      # the n row 5 nm higher: track 4's licon1 is 0.185 um from it
    (1085, 2355, (4, 5)),      # the p row 5 nm lower: track 6's licon1 is 0.230 um from it
))
def test_poly_tracks_just_past_each_spacing(n_top: int, p_bottom: int, tracks: tuple[int, ...]) -> None:
    r = rules.load(ROOT / "rules" / "sky130A.toml")
    assert plan.poly_tracks(10, r, (395, n_top), (p_bottom, 3005)) == tracks


def test_solve_at_eight_tracks_routes_inv() -> None:
    lf = leaf(INV)
    rt = route.solve(lf.cell, lf.order, tracks=8)
    assert rt.frame.gate_tracks == (4,) and route.check(rt, lf.order) == []


def test_solve_records_its_figures(legal: Leaf) -> None:
    stats = legal.route.stats
    assert stats["variables"] > 0 and stats["constraints"] > 0 and 0 < stats["deterministic_time"]
    assert 1 <= stats["start_passes"] <= route.ROUNDS and legal.route.objective > 0


# ---------------------------------------------------------------- the model: one poly contact a column


@lru_cache(maxsize=None)
def ordered(name: str) -> tuple[netlist.Cell, Order]:
    """Read and order one leaf (no route: the model below is built, not solved by route.solve)."""
    cell = netlist.read(netlist.cell_path(name, ROOT))
    return cell, order_mod.solve(cell)


def poly_contacts_status(name: str, column: int, contacts: int) -> str:
    """CP-SAT status of the leaf's routing model asked for `contacts` poly contacts in one column.

    The model is route.solve's (route._Model.build), without its objective; solved as route solves it
    (route._run: one worker, fixed seed, route.DETERMINISTIC_LIMIT of deterministic time).
    """
    cell, order = ordered(name)
    frame = route.frame_for(cell, order)
    nets, contacts_sd = route.terminals(cell, order, frame)
    model = route._Model(frame, nets, route.stubs(frame, contacts_sd), route.MARGIN)
    model.build(gates(order))
    model.m.ClearObjective()
    model.m.Add(sum(model.pc[column, t] for t in frame.gate_tracks) == contacts)
    solver, status = route._run(model, route.DETERMINISTIC_LIMIT)
    return solver.StatusName(status)


POLY_CONTACT_CASES = [(INV, 0)] + [(TH22, c) for c in (0, 1, 2, 5, 6, 7)]  # every gate column of both


def test_poly_contact_cases_are_every_gate_column() -> None:
    for name in LEAVES:
        assert sorted(c for n, c in POLY_CONTACT_CASES if n == name) == sorted(gates(ordered(name)[1])), name


@pytest.mark.parametrize("name,column", POLY_CONTACT_CASES)
def test_model_refuses_two_poly_contacts_in_one_column(name: str, column: int) -> None:
    status = poly_contacts_status(name, column, 2)  # UNKNOWN (the limit hit) fails as well as a solution
    assert status == "INFEASIBLE", f"two poly contacts in column {column} of {name}: status {status}, expected INFEASIBLE"


def test_model_takes_one_poly_contact_in_a_column() -> None:
    # the same model and column with one contact asked for is solved: the refusal above is the count's
    assert poly_contacts_status(INV, 0, 1) == "OPTIMAL"


# ---------------------------------------------------------------- report and command


def test_report_names_its_generator_and_lists_each_leaf() -> None:
    text = route.report([leaf(INV).route, leaf(TH22).route])
    lines = text.splitlines()
    assert lines[0].startswith("<!-- generated by `python -m ignel route") and "ignel.route" in lines[0]
    head = next(line for line in lines if line.startswith("| cell |"))
    rows = [line for line in lines if line.startswith("| ignel_ncl__")]
    assert [r.split("|")[1].strip() for r in rows] == [INV, TH22]
    assert all(r.count("|") == head.count("|") for r in rows)
    assert f"| {leaf(INV).route.status} |" in rows[0]


def test_main_reports_saved_plans(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    for name in LEAVES:
        plan.save_plan(leaf(name).order, leaf(name).route, plan.plan_path(name, tmp_path))
    monkeypatch.chdir(tmp_path)
    assert route.main([INV, TH22, "--report", str(tmp_path / "route.md")]) == 0
    assert (tmp_path / "route.md").read_text() == route.report([leaf(INV).route, leaf(TH22).route])


def test_main_report_without_plan_fails(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.chdir(tmp_path)
    with pytest.raises(plan.PlanError, match="ignel_ncl__inv_1.json"):
        route.main([INV, "--report", str(tmp_path / "route.md")])
    assert not (tmp_path / "route.md").exists()


def test_main_fails_on_too_few_tracks(monkeypatch: pytest.MonkeyPatch, capsys: pytest.CaptureFixture) -> None:
    monkeypatch.chdir(ROOT)
    assert route.main([INV, "--tracks", "6"]) == 1
    assert f"{INV} tracks=6 FAIL" in capsys.readouterr().out


# ---------------------------------------------------------------- costs and the height study


def test_costs_are_counts_li1_alike_both_ways_met1_dearer() -> None:
    assert all(isinstance(v, int) for v in route.COST.values())
    li1_h, li1_v = route.COST[("h", LI1)] / 23, route.COST[("v", LI1)] / 34  # per 10 nm: 0.23 um across, 0.34 um along
    m1_h, m1_v = route.COST[("h", MET1)] / 23, route.COST[("v", MET1)] / 34
    assert li1_h == li1_v == 1
    assert m1_h > li1_h and m1_v > m1_h


def test_lengths_leave_out_the_rail_stubs() -> None:
    rt = deepcopy(leaf(INV).route)
    rt.segments = {"VGND": [((4, 0, LI1), (4, 2, LI1))], "Y": [((2, 2, LI1), (2, 5, LI1)), ((2, 5, MET1), (4, 5, MET1))]}
    rt.vias = {"Y": [(2, 5)], "VGND": [(4, 1)]}
    assert route.lengths(rt) == (round(3 * 0.34, 2), round(2 * 0.23, 2), 1)


def study_rows() -> list[dict]:
    routed = {"cell": INV, "tracks": 10, "routed": True, "clashes": 0, "li1_um": 2.5, "met1_um": 0.46, "vias": 2,
              "rounds": 3, "seed": route.START_SEEDS[1], "gate_tracks": [4, 5, 6], "status": "OPTIMAL"}
    failed = {"cell": INV, "tracks": 9, "routed": False, "clashes": 3, "reason": "x", "gate_tracks": [4, 5]}
    return [routed, failed]


def test_study_report_has_each_height_and_names_the_seed() -> None:
    text = route.study_report(study_rows())
    row = next(line for line in text.splitlines() if line.startswith(f"| {INV}"))
    assert "10 tracks (3.40 um) | 9 tracks (3.06 um)" in text
    assert f"3 rounds (seed {route.START_SEEDS[1]})" in row and "3 clashes left" in row
    assert "| poly contact tracks | 4,5,6 | 4,5 |" in text and "| leaves routed | 1 of 1 | 0 of 1 |" in text


def test_study_report_without_a_row_fails() -> None:
    rows = study_rows() + [{**study_rows()[0], "cell": TH22}]
    with pytest.raises(RouteError, match=f"no row for {TH22} at 9 tracks"):
        route.study_report(rows)


def test_study_report_of_a_garbled_file_fails(tmp_path: Path) -> None:
    bad = tmp_path / "bad.json"
    bad.write_text("[{")
    with pytest.raises(RouteError, match="not a height study file"):
        route.main([str(bad), "--study-report", str(tmp_path / "height.md")])
    assert not (tmp_path / "height.md").exists()
