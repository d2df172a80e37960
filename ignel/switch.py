"""Switch-level simulation of a leaf's transistors: nfet on at gate 1, pfet on at gate 0, charge kept.

Values are 1, 0 or None (no value: never driven and no charge, or not decided). A source net (a rail or
an input) holds its level. Each round gives every other net a value from the previous round's values:

- joined through on devices to sources of one level only, and not reachable from the other level
  through devices whose gate has no value: that level;
- joined through on devices to sources of both levels: a fight, an error (so is an on device
  between two sources of different levels);
- joined through on devices to no source: its own charge, its previous value, unless a device whose
  gate has no value could join it to the other level (then no value). Nets joined to each other but
  to no source each keep their own charge: charge is not shared here. Whether charge holds a state is
  the hold bench's question (benches/hold.py, on the extracted leaf).

Rounds repeat until nothing changes, within a count of rounds. This module imports only ignel.netlist.
"""
from __future__ import annotations

import dataclasses
from collections import defaultdict, deque
from typing import Callable

from ignel.netlist import Cell

ROUNDS = 32  # rounds a settle may change something (a count); the leaves need at most 4 (TH22N)
STATES = 4096  # settled states an exploration may hold (a count); the leaves hold at most 393 (TH34w2)
Values = dict[str, int | None]


class SwitchError(ValueError):
    """A network that fights, does not settle, or leaves a deciding net without a value."""


def conducts(kind: str, gate: int | None) -> bool | None:
    """Whether a device of kind 'n' or 'p' is on at a gate value (None: not decided)."""
    if gate is None:
        return None
    return gate == 1 if kind == "n" else gate == 0


def _links(cell: Cell, values: Values) -> tuple[dict[str, set[str]], dict[str, set[str]]]:
    """(on, maybe): the nets each net is joined to through on devices, and through on or undecided ones."""
    on: dict[str, set[str]] = defaultdict(set)
    maybe: dict[str, set[str]] = defaultdict(set)
    for d in cell.devices:
        state = conducts(d.kind, values.get(d.gate))
        if state is False:
            continue
        maybe[d.drain].add(d.source)
        maybe[d.source].add(d.drain)
        if state:
            on[d.drain].add(d.source)
            on[d.source].add(d.drain)
    return on, maybe


def _reach(start: str, links: dict[str, set[str]], sources: dict[str, int]) -> set[int]:
    """Source levels reached from a net through links, passing through no source."""
    levels: set[int] = set()
    seen = {start}
    todo = deque([start])
    while todo:
        net = todo.popleft()
        for other in links.get(net, ()):
            if other in sources:
                levels.add(sources[other])
            elif other not in seen:
                seen.add(other)
                todo.append(other)
    return levels


def step(cell: Cell, sources: dict[str, int], values: Values) -> Values:
    """One round: every non-source net's value from the previous values; raises SwitchError on a fight."""
    on, maybe = _links(cell, values)
    for d in cell.devices:
        ends = (sources.get(d.drain), sources.get(d.source))
        if None not in ends and ends[0] != ends[1] and conducts(d.kind, values.get(d.gate)):
            raise SwitchError(f"fight through {d.name}: on between {d.drain} and {d.source}")
    new: Values = {}
    for net in values:
        if net in sources:
            new[net] = sources[net]
            continue
        strong = _reach(net, on, sources)
        weak = _reach(net, maybe, sources)
        if len(strong) == 2:
            raise SwitchError(f"fight on {net}: joined through on devices to 1 and to 0")
        if strong:
            new[net] = next(iter(strong)) if weak == strong else None
            continue
        could = weak | {values[net]}
        new[net] = next(iter(could)) if len(could) == 1 and None not in could else None
    return new


def nets_of(cell: Cell) -> list[str]:
    """Every net of the cell, in a fixed order."""
    return sorted(cell.nets())


def settle(cell: Cell, sources: dict[str, int], start: Values, rounds: int = ROUNDS) -> tuple[Values, int]:
    """Rounds from start until nothing changes: (settled values, rounds that changed something).

    Raises SwitchError on a fight, or when the values still change after `rounds` rounds.
    """
    values = {net: start.get(net) for net in nets_of(cell)}
    values.update({net: level for net, level in sources.items() if net in values})
    for used in range(rounds + 1):
        new = step(cell, sources, values)
        if new == values:
            return values, used
        values = new
    raise SwitchError(f"not settled within {rounds} rounds")


def deciding(cell: Cell, output: str) -> set[str]:
    """Nets that decide a device or are the output: these must hold a value when settled."""
    return {d.gate for d in cell.devices} | {output}


def unvalued(cell: Cell, values: Values, output: str) -> list[str]:
    """Deciding nets without a value, sorted."""
    return sorted(n for n in deciding(cell, output) if values.get(n) is None)


@dataclasses.dataclass(frozen=True)
class State:
    """A settled state: input levels and the values of every net."""

    levels: tuple[int, ...]
    values: tuple[tuple[str, int | None], ...]


Expected = Callable[[dict[str, int], int], int]


def _name(pins: tuple[str, ...], levels: tuple[int, ...]) -> str:
    return " ".join(f"{p}={v}" for p, v in zip(pins, levels))


def explore(cell: Cell, pins: tuple[str, ...], output: str, expected: Expected,
            rounds: int = ROUNDS, states: int = STATES) -> tuple[list[str], int]:
    """Every settled state reachable by input changes, each checked against expected(levels, previous output).

    Starts are the input vectors that settle from no charge at all with every deciding net valued (the
    driven states, DATA and NULL); from each state every input vector is applied in turn. Returns
    (problems, states held); the first problem ends the exploration. More than `states` states is a problem.
    """
    rails = {"VPWR": 1, "VGND": 0}
    vectors = [tuple(v) for v in _vectors(len(pins))]
    seen: dict[tuple, State] = {}
    todo: deque[State] = deque()

    def add(state: State) -> bool:
        key = (state.levels, state.values)
        if key in seen:
            return True
        if len(seen) >= states:
            return False
        seen[key] = state
        todo.append(state)
        return True

    first = ""
    for vector in vectors:
        sources = {**rails, **dict(zip(pins, vector))}
        try:
            values, _ = settle(cell, sources, {}, rounds)
        except SwitchError as e:
            first = first or f" ({_name(pins, vector)} from no charge: {e})"
            continue
        missing = unvalued(cell, values, output)
        if missing:
            first = first or f" ({_name(pins, vector)} from no charge: no value on {', '.join(missing)})"
            continue  # a held vector: no value without a history
        if not add(State(vector, tuple(sorted(values.items())))):
            return [f"more than {states} settled states"], len(seen)
    outputs = {dict(s.values)[output] for s in seen.values()}
    if outputs != {0, 1}:
        missing = " or ".join(str(v) for v in sorted({0, 1} - outputs))
        return [f"no input vector drives {output} to {missing} from no charge; first undriven{first}"], len(seen)
    while todo:
        state = todo.popleft()
        before = dict(state.values)
        held = before[output]
        for vector in vectors:
            where = f"{_name(pins, vector)} after {_name(pins, state.levels)} ({output}={held})"
            sources = {**rails, **dict(zip(pins, vector))}
            try:
                values, _ = settle(cell, sources, before, rounds)
            except SwitchError as e:
                return [f"{where}: {e}"], len(seen)
            missing = unvalued(cell, values, output)
            if missing:
                return [f"{where}: no value on {', '.join(missing)}"], len(seen)
            want = expected(dict(zip(pins, vector)), held)
            if values[output] != want:
                return [f"{where}: {output} settles to {values[output]}, the function gives {want}"], len(seen)
            if not add(State(vector, tuple(sorted(values.items())))):
                return [f"more than {states} settled states"], len(seen)
    return [], len(seen)


def _vectors(n: int) -> list[list[int]]:
    """All 2**n input vectors, the first pin the most significant."""
    return [[(i >> (n - 1 - k)) & 1 for k in range(n)] for i in range(2 ** n)]
