"""Cross-check of the order step: exact search for the least diffusion breaks (networkx, no solver)."""
from __future__ import annotations

import dataclasses

import networkx as nx

from ignel import netlist
from ignel.plan import gate_columns, row_shares

# Measured (python -m ignel order --all): ignel_ncl__th34w2_1 expands 44 states, least
# breaks 1; the most of the five leaves is ignel_ncl__th23_1 with 103. The limit is about
# 100x the TH34w2 count.
STATE_LIMIT = 5_000
START = -2  # row end before the first column: no boundary, so no break


class SearchLimit(RuntimeError):
    """The search expanded its state limit without an answer."""


@dataclasses.dataclass(frozen=True)
class Group:
    """Interchangeable devices of one row: same gate, same two diffusion nets."""

    kind: str
    gate: str
    ends: tuple[int, int]
    devices: tuple[str, ...]
    shift: int
    bits: int

    def used(self, state: int) -> int:
        """How many of the group's devices a packed state has placed."""
        return (state >> self.shift) & ((1 << self.bits) - 1)


def strips(graph: nx.MultiGraph) -> int:
    """Euler rule: least diffusion strips for a row, max(1, odd nodes / 2) per connected component."""
    total = 0
    for nodes in nx.connected_components(graph):
        odd = sum(1 for node in nodes if graph.degree(node) % 2)
        total += max(1, odd // 2)
    return total


def euler_bound(cell: netlist.Cell) -> int:
    """Least breaks the Euler rule allows: each row has at most breaks + 1 strips."""
    return max(max(strips(cell.graph(kind)) - 1, 0) for kind in ("p", "n"))


class Space:
    """The column model of one cell as packed integers: groups, nets, moves per gate."""

    def __init__(self, cell: netlist.Cell) -> None:
        self.cell = cell
        self.columns = gate_columns(cell)
        self.nets = sorted(cell.nets())
        self.index = {net: i for i, net in enumerate(self.nets)}
        self.groups = self._groups()
        self.full = sum(len(g.devices) << g.shift for g in self.groups)
        self.width = sum(g.bits for g in self.groups)
        self.end_bits = (len(self.nets) + 2).bit_length()
        self.row_mask = {kind: sum(((1 << g.bits) - 1) << g.shift for g in self.groups if g.kind == kind)
                         for kind in ("p", "n")}
        self.graphs = {kind: cell.graph(kind) for kind in ("p", "n")}
        self.strip_cache: dict[tuple[str, int], tuple[int, frozenset[int]]] = {}

    def _groups(self) -> list[Group]:
        found: dict[tuple, list[str]] = {}
        for d in sorted(self.cell.devices, key=lambda d: (d.kind, d.gate, d.name)):
            ends = tuple(sorted((self.index[d.drain], self.index[d.source])))
            found.setdefault((d.kind, d.gate, ends), []).append(d.name)
        groups, shift = [], 0
        for (kind, gate, ends), names in found.items():
            bits = len(names).bit_length()
            groups.append(Group(kind, gate, ends, tuple(names), shift, bits))
            shift += bits
        return groups

    def remaining(self, state: int, gate: str, kind: str) -> int:
        """Devices of one gate and row not yet placed."""
        return sum(len(g.devices) - g.used(state) for g in self.groups if g.gate == gate and g.kind == kind)

    def key(self, state: int, p_end: int | None, n_end: int | None) -> int:
        """A search state packed into one integer: used devices, then both row ends."""
        def code(end: int | None) -> int:
            return 0 if end is None else end + 3
        return state | (code(p_end) << self.width) | (code(n_end) << (self.width + self.end_bits))

    def row_strips(self, state: int, kind: str) -> tuple[int, frozenset[int]]:
        """Euler strips of a row's unplaced devices, and the nets those devices touch."""
        mask = state & self.row_mask[kind]
        hit = self.strip_cache.get((kind, mask))
        if hit is None:
            edges = []
            for g in self.groups:
                if g.kind == kind:
                    a, b = self.nets[g.ends[0]], self.nets[g.ends[1]]
                    edges += [(a, b, name) for name in g.devices[g.used(state):]]
            rest = self.graphs[kind].edge_subgraph(edges)
            hit = (strips(rest) if edges else 0, frozenset(self.index[n] for n in rest.nodes))
            self.strip_cache[kind, mask] = hit
        return hit

    def bound(self, state: int, p_end: int | None, n_end: int | None) -> int:
        """Breaks still needed by the Euler rule after this state."""
        need = 0
        rest = {kind: self.row_strips(state, kind) for kind in ("p", "n")}
        for kind, end in (("p", p_end), ("n", n_end)):
            count, nodes = rest[kind]
            other = rest["n" if kind == "p" else "p"][0]
            if count == 0:
                need = max(need, 1 if end is not None and other else 0)
            else:
                need = max(need, count - 1 if end in nodes else count)
        return need

    def slots(self, state: int, gate: str, kind: str, empty: bool) -> list[tuple[int, int | None, int | None]]:
        """(state increment, left net, right net) for each way to fill one slot of a gate column."""
        out: list[tuple[int, int | None, int | None]] = [(0, None, None)] if empty else []
        for g in self.groups:
            if g.gate == gate and g.kind == kind and g.used(state) < len(g.devices):
                a, b = g.ends
                out.append((1 << g.shift, a, b))
                if a != b:
                    out.append((1 << g.shift, b, a))
        return out

    def moves(self, state: int) -> list[tuple[int, int | None, int | None, int | None, int | None]]:
        """Every next column: (increment, p left, p right, n left, n right)."""
        out = []
        for gate in self.columns:
            rp, rn = self.remaining(state, gate, "p"), self.remaining(state, gate, "n")
            if max(rp, rn) == 0:
                continue
            for inc_p, pl, pr in self.slots(state, gate, "p", rp < rn):
                for inc_n, nl, nr in self.slots(state, gate, "n", rn < rp):
                    out.append((inc_p + inc_n, pl, pr, nl, nr))
        return out


class Search:
    """Depth-first search within a break budget; failed states remembered with their budget."""

    def __init__(self, space: Space, limit: int) -> None:
        self.space = space
        self.limit = limit
        self.states = 0
        self.failed: dict[int, int] = {}

    def expand(self) -> None:
        """Count one expanded state; reaching past the limit raises."""
        self.states += 1
        if self.states > self.limit:
            raise SearchLimit(f"{self.space.cell.name}: search passed its limit of {self.limit} states")

    def step(self, move: tuple, p_end: int | None, n_end: int | None) -> int:
        """1 if the column boundary before this move is a diffusion break, else 0."""
        _, pl, _, nl, _ = move
        if p_end == START:
            return 0
        return 0 if row_shares(p_end, pl) and row_shares(n_end, nl) else 1

    def fits(self, state: int, p_end: int | None, n_end: int | None, budget: int) -> bool:
        """True if the rest can be placed with at most `budget` more breaks."""
        if state == self.space.full:
            return True
        key = self.space.key(state, p_end, n_end)
        if self.failed.get(key, -1) >= budget:
            return False
        self.expand()
        moves = sorted(self.space.moves(state), key=lambda m: self.step(m, p_end, n_end))
        for move in moves:
            cost = self.step(move, p_end, n_end)
            inc, _, pr, _, nr = move
            after = state + inc
            if cost + self.space.bound(after, pr, nr) > budget:
                continue
            if self.fits(after, pr, nr, budget - cost):
                return True
        self.failed[key] = budget
        return False


def least_breaks(cell: netlist.Cell, limit: int | None = None) -> tuple[int, int]:
    """(least diffusion breaks over every order of the column model, states expanded)."""
    space = Space(cell)
    search = Search(space, STATE_LIMIT if limit is None else limit)
    device_columns = sum(space.columns.values())
    for budget in range(device_columns):
        if search.fits(0, START, START, budget):
            return budget, search.states
    raise SearchLimit(f"{cell.name}: no order within {device_columns - 1} breaks; the column model is broken")
