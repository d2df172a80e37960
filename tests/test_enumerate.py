"""Cross-check of the order step: Euler rule, state limit, merged devices, brute-force agreement."""
from __future__ import annotations

import itertools
import random
import subprocess
import sys
from pathlib import Path

import networkx as nx
import pytest

from ignel import enumerate as search
from ignel import netlist, order, plan, rules
from ignel.plan import Column, Slot
from ignel.threshold import FIRST_LEAVES

ROOT = Path(__file__).resolve().parent.parent


def make_cell(name: str, p: list[str], n: list[str]) -> netlist.Cell:
    """A cell from 'NAME drain gate source' lines per row."""
    devices = []
    for kind, lines in (("p", p), ("n", n)):
        for line in lines:
            dev, drain, gate, source = line.split()
            devices.append(netlist.Device(dev, kind, drain, gate, source, 0.42, 0.15))
    return netlist.Cell(name, [], devices)


# star: n row c-x1, c-x2, c-x3 has 4 odd nodes (c: 3, x1..x3: 1) -> 2 strips -> least breaks 1.
STAR = make_cell("star", ["XP1 VPWR A q1", "XP2 q1 B q2", "XP3 q2 C q3"], ["XN1 c A x1", "XN2 c B x2", "XN3 c C x3"])


def graph(edges: list[tuple[str, str]]) -> nx.MultiGraph:
    g = nx.MultiGraph()
    for i, (a, b) in enumerate(edges):
        g.add_edge(a, b, key=f"X{i}")
    return g


def test_strips_euler_rule() -> None:
    assert search.strips(graph([("a", "b"), ("b", "c")])) == 1            # path: 2 odd nodes
    assert search.strips(graph([("a", "b"), ("b", "c"), ("c", "a")])) == 1  # cycle: 0 odd nodes
    assert search.strips(graph([("c", "x1"), ("c", "x2"), ("c", "x3")])) == 2  # 4 odd nodes
    assert search.strips(graph([("a", "b"), ("c", "d")])) == 2            # two components
    assert search.strips(STAR.graph("n")) == 2
    assert search.euler_bound(STAR) == 1


def test_limit_exactly_the_count_passes_one_below_raises() -> None:
    least, states = search.least_breaks(STAR)
    assert least == 1 and states > 1
    assert search.least_breaks(STAR, limit=states) == (1, states)
    with pytest.raises(search.SearchLimit, match="limit"):
        search.least_breaks(STAR, limit=states - 1)


def test_interchangeable_devices_merged() -> None:
    cell = make_cell("fingers", ["XP1 Y A VPWR", "XP2 VPWR A Y", "XP3 Y B VPWR"], ["XN1 Y A VGND", "XN2 Y B VGND"])
    space = search.Space(cell)
    p_groups = [g for g in space.groups if g.kind == "p"]
    assert sorted(len(g.devices) for g in p_groups) == [1, 2]
    # A: 2 pfets, 1 nfet -> one A column has an empty n slot, a break on each occupied side:
    # least is 1 with that column at an end (B, A, A-surplus).
    assert search.least_breaks(cell)[0] == 1
    assert order.solve(cell).breaks == 1


def test_unequal_break_counts_in_both_orders() -> None:
    one = STAR
    two = make_cell("star4", ["XP1 VPWR A q1", "XP2 q1 B q2", "XP3 q2 C q3", "XP4 q3 D q4", "XP5 q4 E q5"],
                    ["XN1 c A x1", "XN2 c B x2", "XN3 c C x3", "XN4 c D x4", "XN5 c E x5"])
    assert [search.least_breaks(c)[0] for c in (one, two)] == [1, 2]
    assert [search.least_breaks(c)[0] for c in (two, one)] == [2, 1]


def brute(cell: netlist.Cell) -> tuple[int, int]:
    """Least (breaks, crossing nets) by listing every order of the column model."""
    width = rules.load().break_columns()
    pairings = []
    for gate, count in plan.gate_columns(cell).items():
        ps = [d for d in cell.row("p") if d.gate == gate] + [None] * count
        ns = [d for d in cell.row("n") if d.gate == gate] + [None] * count
        ps, ns = ps[:count], ns[:count]
        pairings.append({tuple(zip(ps, perm)) for perm in itertools.permutations(ns)})
    best = None
    for choice in itertools.product(*pairings):
        pairs = [pair for group in choice for pair in group]
        for perm in itertools.permutations(pairs):
            devices = [d for pair in perm for d in pair if d is not None]
            for flips in itertools.product((0, 1), repeat=len(devices)):
                flip = dict(zip((d.name for d in devices), flips))
                columns = [Column(p.gate if p else n.gate, slot(p, flip), slot(n, flip)) for p, n in perm]
                laid = plan.with_breaks(columns, width)
                score = (plan.count_breaks(laid), plan.crossing(cell, laid))
                best = score if best is None or score < best else best
    return best


def slot(device: netlist.Device | None, flip: dict[str, int]) -> Slot | None:
    if device is None:
        return None
    a, b = (device.source, device.drain) if flip[device.name] else (device.drain, device.source)
    return Slot(device.name, a, b)


def random_cell(seed: int) -> netlist.Cell:
    """A small random cell (seeded): one pfet and one nfet a gate, sometimes a surplus device."""
    pick = random.Random(seed)
    gates = [pick.choice("ABC") for _ in range(pick.randint(2, 4))]
    while max(gates.count(g) for g in gates) > 3:  # keeps the listing of every order small
        gates = [pick.choice("ABC") for _ in range(4)]
    pools = {"p": ["VPWR", "Y", "Z", "p1"], "n": ["VGND", "Y", "Z", "n1"]}
    rows: dict[str, list[str]] = {"p": [], "n": []}
    for kind in ("p", "n"):
        for i, gate in enumerate(gates):
            a, b = pick.sample(pools[kind], 2)
            rows[kind].append(f"X{kind.upper()}{i} {a} {gate} {b}")
    if len(gates) < 4 and pick.random() < 0.4:
        kind = pick.choice("pn")
        a, b = pick.sample(pools[kind], 2)
        rows[kind].append(f"X{kind.upper()}9 {a} {pick.choice(gates)} {b}")
    return make_cell(f"random{seed}", rows["p"], rows["n"])


@pytest.mark.parametrize("seed", range(24))
def test_search_and_solver_match_brute_force(seed: int) -> None:
    cell = random_cell(seed)
    breaks, crossing = brute(cell)
    assert search.least_breaks(cell)[0] == breaks
    solved = order.solve(cell)
    assert (solved.breaks, solved.crossing) == (breaks, crossing)


@pytest.mark.parametrize("name", FIRST_LEAVES)
def test_leaf_search_within_limit(name: str) -> None:
    cell = netlist.read(netlist.cell_path(name, ROOT))
    least, states = search.least_breaks(cell)
    assert least >= search.euler_bound(cell)
    assert states <= search.STATE_LIMIT


def test_th34w2_search_memory_under_1gb() -> None:
    code = ("import resource; from ignel import netlist, enumerate as e; "
            "print(e.least_breaks(netlist.read('cells/ignel_ncl__th34w2_1.spice'))); "
            "print(resource.getrusage(resource.RUSAGE_SELF).ru_maxrss)")
    run = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, check=True)
    result, peak_kb = run.stdout.split("\n")[:2]
    assert result.startswith("(1, ")
    assert int(peak_kb) < 1_000_000
