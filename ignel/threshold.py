"""Threshold step: write a leaf's static CMOS subcircuit from its threshold function."""
from __future__ import annotations

import argparse
import dataclasses
import itertools
import sys
from pathlib import Path

from ignel import switch
from ignel.netlist import NFET, PFET, NetlistError, cell_path, read
from ignel.rules import RuleError, Rules, load as load_rules

L_UM = 0.15
W_N_UM = 0.42   # today's nfets: one row height for the whole n row
W_P_UM = 0.63   # today's pfets: one row height for the whole p row


class SizingError(ValueError):
    """A sizing that is not known, or a width the rule table refuses."""


@dataclasses.dataclass(frozen=True)
class Sizing:
    """Per-network widths in um, and the leaf height in tracks they are meant for.

    set_n: the set network's nfets (with RST also the series RB nfet); hold_n: hold1 (any input and Y);
    reset_p: the reset network's pfets (with RST also the parallel RB pfet); hold_p: hold0; inv_n, inv_p:
    the output inverter (also TH22N's RST inverter and the INV leaves' fingers). A leaf without
    hysteresis (TH12) has a set network (nfets) and its dual (pfets, the reset widths) only.
    """

    set_n: float
    hold_n: float
    reset_p: float
    hold_p: float
    inv_n: float
    inv_p: float
    tracks: int

    def widths(self) -> dict[str, float]:
        """The six widths by field name."""
        return {f.name: getattr(self, f.name) for f in dataclasses.fields(self) if f.name != "tracks"}

    def row_widths(self) -> tuple[float, float]:
        """The widest nfet and the widest pfet (um): the diffusion rows a leaf of this sizing draws."""
        return max(self.set_n, self.hold_n, self.inv_n), max(self.reset_p, self.hold_p, self.inv_p)

    def words(self, name: str) -> str:
        """The sizing as the netlist's first line names it."""
        return (f"sizing {name} (set {self.set_n:g}, hold1 {self.hold_n:g}, reset {self.reset_p:g}, hold0 {self.hold_p:g}, "
                f"inverter {self.inv_n:g}/{self.inv_p:g} um n/p, for {self.tracks} tracks)")


def _uniform(wn: float, wp: float, tracks: int) -> Sizing:
    """One width for every nfet and one for every pfet."""
    return Sizing(wn, wn, wp, wp, wn, wp, tracks)


# Named sizings (the leaf sizing study, reports/sizing.md). One width a row can be drawn (ignel.draw); at
# 10 tracks the poly contacts keep tracks 4, 5, 6 while nfets <= 0.69 um and pfets <= 0.64 um, at 11
# tracks while pfets <= 0.98 um (ignel.plan.poly_tracks).
SIZINGS: dict[str, Sizing] = {
    "today_12": _uniform(W_N_UM, W_P_UM, 12),  # the committed leaves: the study's baseline
    "today_10": _uniform(W_N_UM, W_P_UM, 10),
    "wide_10": _uniform(0.63, 0.64, 10),       # the widest pfets that keep three poly-contact tracks at 10
    "wide_11": _uniform(0.63, 0.98, 11),       # the widest pfets that keep three poly-contact tracks at 11
    "widest_10": _uniform(0.69, 0.64, 10),     # and the widest nfets as well (at 10 and at 11 tracks)
    "widest_11": _uniform(0.69, 0.98, 11),
    # the schematic study's widths (Ignel: architecture, section 12): mixed widths in a row are not drawn
    "schematic": Sizing(set_n=0.63, hold_n=0.42, reset_p=1.00, hold_p=0.42, inv_n=0.63, inv_p=1.00, tracks=12),
}
CHOSEN = "wide_10"  # the library's sizing, chosen by the leaf sizing study (reports/sizing.md): nfets 0.63, pfets 0.64 um at 10 tracks


def sizing(name: str) -> Sizing:
    """A named sizing; an unknown name fails naming the choices."""
    if name not in SIZINGS:
        raise SizingError(f"no sizing {name!r} (sizings: {', '.join(SIZINGS)})")
    return SIZINGS[name]


def check_widths(name: str, size: Sizing, r: Rules) -> None:
    """Refuse a width below difftap.2 or off the manufacturing grid of the rule table."""
    least, grid = r.value("difftap.2"), r.grid("manufacturing_um")
    for field, w in size.widths().items():
        if w < least - 1e-9:
            raise SizingError(f"sizing {name}: {field} = {w:g} um is below difftap.2 ({least:g} um)")
        if abs(w / grid - round(w / grid)) > 1e-6:
            raise SizingError(f"sizing {name}: {field} = {w:g} um is off the {grid:g} um grid")


@dataclasses.dataclass(frozen=True)
class Gate:
    """A threshold gate THmn with input weights; hysteresis adds hold0 and hold1 networks."""

    cell: str
    inputs: tuple[str, ...]
    threshold: int
    weights: tuple[int, ...] = ()
    hysteresis: bool = True
    reset: bool = False  # input RST (active high) forces the output to 0 (NULL)

    @property
    def pins(self) -> tuple[str, ...]:
        """Input pins in port order: the threshold inputs, then RST where the gate has it."""
        return self.inputs + (("RST",) if self.reset else ())

    def weight(self, pin: str) -> int:
        """Weight of one input (1 unless given)."""
        return self.weights[self.inputs.index(pin)] if self.weights else 1

    def terms(self) -> list[tuple[str, ...]]:
        """Minimal input sets whose weight sum reaches the threshold (the set function)."""
        found: list[tuple[str, ...]] = []
        for size in range(1, len(self.inputs) + 1):
            for combo in itertools.combinations(self.inputs, size):
                if sum(self.weight(p) for p in combo) < self.threshold:
                    continue
                if not any(set(t) <= set(combo) for t in found):
                    found.append(combo)
        return found

    def value(self, levels: dict[str, int], held: int) -> int:
        """Output for input levels and the previous output (the threshold semantics)."""
        if self.reset and levels["RST"]:
            return 0
        if sum(self.weight(p) * levels[p] for p in self.inputs) >= self.threshold:
            return 1
        if not self.hysteresis or not any(levels[p] for p in self.inputs):
            return 0
        return held


GATES = {
    g.cell: g
    for g in [
        Gate("ignel_ncl__th12_1", ("A", "B"), 1, hysteresis=False),
        Gate("ignel_ncl__th22_1", ("A", "B"), 2),
        Gate("ignel_ncl__th23_1", ("A", "B", "C"), 2),
        Gate("ignel_ncl__th34w2_1", ("A", "B", "C", "D"), 3, weights=(2, 1, 1, 1)),
        Gate("ignel_ncl__th33_1", ("A", "B", "C"), 3),
        Gate("ignel_ncl__th44_1", ("A", "B", "C", "D"), 4),
        Gate("ignel_ncl__th22n_1", ("A", "B"), 2, reset=True),
    ]
}
INVERTERS = {"ignel_ncl__inv_1": 1, "ignel_ncl__inv_4": 4}  # leaf -> fingers (parallel devices of each kind)
FIRST_LEAVES = ("ignel_ncl__inv_1", "ignel_ncl__th12_1", "ignel_ncl__th22_1",
                "ignel_ncl__th23_1", "ignel_ncl__th34w2_1")
LEAVES = FIRST_LEAVES + ("ignel_ncl__th33_1", "ignel_ncl__th44_1", "ignel_ncl__th22n_1", "ignel_ncl__inv_4")
FILLS = {"ignel_ncl__fill_1": 1, "ignel_ncl__fill_2": 2, "ignel_ncl__fill_4": 4}  # leaf -> columns
RESET_BAR = "RB"  # internal net: RST inverted, for the reset devices

# A network is ("dev", pin) | ("dev", pin, width um) | ("ser", [networks]) | ("par", [networks]).
Network = tuple


def factor(terms: list[tuple[str, ...]], order: tuple[str, ...]) -> Network:
    """Series-parallel network that conducts exactly when one of the terms is all 1."""
    if len(terms) == 1:
        pins = [p for p in order if p in terms[0]]
        return ("dev", pins[0]) if len(pins) == 1 else ("ser", [("dev", p) for p in pins])
    counts = {p: sum(p in t for t in terms) for p in order}
    pin = max(order, key=lambda p: (counts[p], -order.index(p)))
    rest = [tuple(q for q in t if q != pin) for t in terms if pin in t]
    without = [t for t in terms if pin not in t]
    branch = ("dev", pin) if any(not t for t in rest) else ("ser", [("dev", pin), factor(rest, order)])
    if not without:
        return branch
    other = factor(without, order)
    parts = [branch] + (other[1] if other[0] == "par" else [other])
    return ("par", parts)


def sized(net: Network, w: float) -> Network:
    """The network with every device at width w (um)."""
    if net[0] == "dev":
        return ("dev", net[1], w)
    return (net[0], [sized(n, w) for n in net[1]])


def dual(net: Network) -> Network:
    """The complementary network: series and parallel exchanged."""
    if net[0] == "dev":
        return net
    return ("par" if net[0] == "ser" else "ser", [dual(n) for n in net[1]])


class _Writer:
    """Turns networks into transistor lines with fresh internal node names."""

    def __init__(self) -> None:
        self.lines: list[str] = []
        self.count = {"n": 0, "p": 0}
        self.nodes = 0

    def node(self, kind: str) -> str:
        self.nodes += 1
        return f"{kind}{self.nodes}"

    def device(self, kind: str, drain: str, gate: str, source: str, w: float) -> None:
        self.count[kind] += 1
        model, bulk = (NFET, "VGND") if kind == "n" else (PFET, "VPWR")
        self.lines.append(f"X{kind.upper()}{self.count[kind]} {drain} {gate} {source} {bulk} {model} w={w:g} l={L_UM:g}")

    def network(self, kind: str, net: Network, top: str, bottom: str) -> None:
        """Place a network between top (output side) and bottom (rail side)."""
        if net[0] == "dev":
            self.device(kind, top, net[1], bottom, net[2])
        elif net[0] == "par":
            for part in net[1]:
                self.network(kind, part, top, bottom)
        else:
            parts = net[1]
            for i, part in enumerate(parts):
                below = bottom if i == len(parts) - 1 else self.node(kind)
                self.network(kind, part, top, below)
                top = below


def networks(gate: Gate, size: Sizing) -> tuple[Network, Network]:
    """(pull-down nfet network, pull-up pfet network) of the internal node Z, each device at its network's width.

    With RST, the pull-down gets an nfet on RST inverted in series (off while RST is high) and the
    pull-up a pfet on RST inverted in parallel (on while RST is high), so Z rises and Y falls to NULL.
    """
    pins = gate.inputs
    set_net = factor(gate.terms(), pins)
    if not gate.hysteresis:
        return sized(set_net, size.set_n), sized(dual(set_net), size.reset_p)
    any_in = ("par", [("dev", p) for p in pins])
    hold1 = sized(("ser", [any_in, ("dev", "Y")]), size.hold_n)
    reset = sized(("ser", [("dev", p) for p in pins]), size.reset_p)
    hold0 = sized(("ser", [dual(set_net), ("dev", "Y")]), size.hold_p)
    down, up = ("par", [sized(set_net, size.set_n), hold1]), ("par", [reset, hold0])
    if gate.reset:
        down = ("ser", [down, ("dev", RESET_BAR, size.set_n)])
        up = ("par", [up, ("dev", RESET_BAR, size.reset_p)])
    return down, up


def subckt(cell: str, name: str = CHOSEN) -> str:
    """The SPICE text of one leaf at a named sizing, with a header naming its generator and the sizing."""
    size, w = sizing(name), _Writer()
    command = "python -m ignel threshold --all" + ("" if name == CHOSEN else f" --sizing {name}")
    head = [f"* {cell}: written by ignel.threshold ({command}); do not edit"]
    if cell not in FILLS:  # the first line names the sizing, so that an error's line number stays where it was
        head[0] = f"* {cell}: written by ignel.threshold ({command}) at {size.words(name)}; do not edit"
    if cell in FILLS:
        head.append(f"* fill leaf of {FILLS[cell]} column(s): rails, n-well and plugs, no device")
        return "\n".join(head + [f".subckt {cell} VPWR VGND", ".ends"]) + "\n"
    if cell in INVERTERS:
        pins = ["A"]
        fingers = INVERTERS[cell]
        head.append(f"* inverter: Y = !A, {fingers} finger(s) of each kind in parallel")
        for _ in range(fingers):
            w.device("p", "Y", "A", "VPWR", size.inv_p)
            w.device("n", "Y", "A", "VGND", size.inv_n)
    else:
        gate = GATES[cell]
        pins = list(gate.pins)
        terms = " | ".join("&".join(t) for t in gate.terms())
        kind = "hysteresis: set, reset, hold0, hold1" if gate.hysteresis else "no hysteresis (OR)"
        weights = dict((p, gate.weight(p)) for p in gate.inputs)
        head.append(f"* threshold {gate.threshold}, weights {weights}; set = {terms}; {kind}")
        if gate.reset:
            head.append(f"* RST high forces Y to 0 (NULL); {RESET_BAR} = !RST drives the reset devices")
            w.device("p", RESET_BAR, "RST", "VPWR", size.inv_p)
            w.device("n", RESET_BAR, "RST", "VGND", size.inv_n)
        down, up = networks(gate, size)
        w.network("n", down, "Z", "VGND")
        w.network("p", up, "Z", "VPWR")
        w.device("p", "Y", "Z", "VPWR", size.inv_p)
        w.device("n", "Y", "Z", "VGND", size.inv_n)
    body = [f".subckt {cell} {' '.join(pins)} Y VPWR VGND", *w.lines, ".ends"]
    return "\n".join(head + body) + "\n"


def write(cell: str, root: Path | str = ".", name: str = CHOSEN) -> Path:
    """Write cells/<cell>.spice at a named sizing."""
    path = Path(root) / "cells" / f"{cell}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(subckt(cell, name))
    return path


def ports(cell: str) -> list[str]:
    """Ports in the order the views expect: inputs, Y, VPWR, VGND (a fill leaf: VPWR, VGND)."""
    if cell in FILLS:
        return ["VPWR", "VGND"]
    pins = ["A"] if cell in INVERTERS else list(GATES[cell].pins)
    return pins + ["Y", "VPWR", "VGND"]


def expected(cell: str) -> switch.Expected:
    """The function of a leaf: Y from the input levels and the previous Y."""
    if cell in INVERTERS:
        return lambda levels, held: 1 - levels["A"]
    gate = GATES[cell]
    return gate.value


def check(cell: str, root: Path | str = ".", rounds: int = switch.ROUNDS, states: int = switch.STATES) -> list[str]:
    """Problems of cells/<cell>.spice against its threshold function at switch level (empty: it passes).

    Ports must stand in the order of ports(). Every settled state reachable by input changes, from the
    states the inputs drive from no charge, is checked: Y must equal the function of the inputs and the
    previous Y, with no fight, a value on every net that decides a gate or Y, and settling within `rounds`.
    A net held by its charge alone keeps its value here: whether a held state is held by a network is
    the hold bench's question (benches/hold.py, on the extracted leaf, under 1 uA). So the planted
    faults that drop a hold transistor (tests/faults/th22_hold_drop.patch and its kind) pass this
    check and are drawn, and signoff's hold bench must see them fail.
    """
    path = cell_path(cell, root)
    if cell not in GATES and cell not in INVERTERS and cell not in FILLS:
        return [f"{path}: {cell} is not a leaf of ignel.threshold"]
    try:
        net = read(path, empty=cell in FILLS)
    except NetlistError as e:
        return [str(e)]
    if net.name != cell:
        return [f"{path}: subcircuit {net.name}, expected {cell}"]
    want = ports(cell)
    if net.ports != want:
        return [f"{path}: ports {' '.join(net.ports)}, expected {' '.join(want)}"]
    if cell in FILLS:
        return [f"{path}: a fill leaf holds {len(net.devices)} device(s), expected none"] if net.devices else []
    problems, _ = switch.explore(net, tuple(want[:-3]), "Y", expected(cell), rounds, states)
    return [f"{path}: {p}" for p in problems]


def main(argv: list[str]) -> int:
    """python -m ignel threshold [--check] (--all | CELL ...) [--sizing NAME] [--root DIR]."""
    parser = argparse.ArgumentParser(prog="python -m ignel threshold",
                                     description="write cells/CELL.spice, or with --check check it at switch level")
    parser.add_argument("cells", nargs="*", help="leaves to write as cells/CELL.spice (or to check)")
    parser.add_argument("--all", action="store_true", help="every leaf and fill leaf of the specification")
    parser.add_argument("--check", action="store_true",
                        help="check each netlist against its threshold function at switch level; write nothing")
    parser.add_argument("--sizing", default=CHOSEN,
                        help=f"the named widths to write at, one of {', '.join(SIZINGS)} (default: {CHOSEN})")
    parser.add_argument("--root", default=".", help="folder whose cells/ is written or checked (default: .)")
    args = parser.parse_args(argv)
    chosen = list(LEAVES) + list(FILLS) if args.all else args.cells
    if not chosen:
        parser.error("name a cell or --all")
    if args.check:
        failed = 0
        for cell in chosen:
            problems = check(cell, args.root)
            failed += bool(problems)
            if problems:
                print(problems[0], file=sys.stderr)
            else:
                print(f"{cell_path(cell, args.root)}: ok")
        return 1 if failed else 0
    try:
        check_widths(args.sizing, sizing(args.sizing), load_rules())
    except (SizingError, RuleError) as error:
        print(f"ignel threshold: {error}", file=sys.stderr)
        return 1
    for cell in chosen:
        print(write(cell, args.root, args.sizing))
    return 0
