"""Slice step: the bit slice's netlist of leaf instances, from the adder's logic, and its Verilog and CDL views.

Ignel: architecture, section 6. Rail 1 of a dual-rail signal is DATA1 (true), rail 0 DATA0 (false); both low is
NULL. One bit slice: the input register (TH22N on a0 a1 b0 b1, Ki = ki, RST = rst), the carry (TH23 on each rail),
the sum (TH34w2 on each rail, the opposite carry-out rail on the weighted input A), the output register (TH22N on
each sum rail, Ki = req) and a TH12 per dual-rail signal (a and b after the input register, s after the output
register). Every net that crosses to the slice above or below has its x in the slice spec (carry_x_um):
- c0, c1: the carry in (ci0, ci1) on the bottom edge, the carry out (co0, co1) on the top edge;
- ki, req, rst: straight through, one net with a pin on each edge;
- completion lanes lane0 ... laneN-1 (N = 3 x bits + 1): the slice's three TH12 outputs (done_a, done_b, done_s)
  take the first three lanes at the top edge; the net in lane k at the bottom edge (port lane[k]) leaves at the top
  edge in lane k + 3. The last three lanes at the bottom edge have no net.
Operands enter at the left edge, the sum leaves at the right edge (architecture, section 6, macro pins).
"""
from __future__ import annotations

import argparse
import dataclasses
from pathlib import Path

from ignel import spec
from ignel.spec import LANES_PER_BIT

NAME = "ignel_add4_bit"
GENERATOR = "python -m ignel slice (ignel.slice)"
DONE = ("done_a", "done_b", "done_s")
RAILS = ("VPWR", "VGND")
TH12, TH22N, TH23, TH34W2 = "ignel_ncl__th12_1", "ignel_ncl__th22n_1", "ignel_ncl__th23_1", "ignel_ncl__th34w2_1"
# each leaf's signal pins in its port order (cells/CELL.spice: inputs, output, then VPWR VGND)
PINS = {TH12: ("A", "B", "Y"), TH22N: ("A", "B", "RST", "Y"), TH23: ("A", "B", "C", "Y"),
        TH34W2: ("A", "B", "C", "D", "Y")}


class SliceError(ValueError):
    """A slice that cannot be written (a leaf with a pin left open, a port on no net)."""


@dataclasses.dataclass(frozen=True)
class Leaf:
    """One leaf instance: its name, its cell and the net on each signal pin."""

    name: str
    cell: str
    pins: tuple[tuple[str, str], ...]

    def net(self, pin: str) -> str:
        """The net on one pin."""
        return dict(self.pins)[pin]


@dataclasses.dataclass(frozen=True)
class Port:
    """A port of the slice: where its pins stand (edge, and the crossing whose x it takes) and its direction.

    edge is 'left' or 'right' (a side pin), or 'bottom', 'top' or 'both' (a crossing; x from carry_x_um[crossing];
    a net with pins on both edges at different x, as a lane, has top_crossing too).
    """

    name: str
    direction: str
    edge: str
    crossing: str = ""
    top_crossing: str = ""

    def crossings(self) -> list[tuple[str, str]]:
        """(edge, crossing) of each pin on the top or bottom edge."""
        if self.edge == "both":
            return [("bottom", self.crossing), ("top", self.top_crossing or self.crossing)]
        return [(self.edge, self.crossing)] if self.edge in ("bottom", "top") else []


@dataclasses.dataclass(frozen=True)
class Slice:
    """A slice: its name, ports and leaf instances (supplies VPWR and VGND come last in every view)."""

    name: str
    ports: tuple[Port, ...]
    leaves: tuple[Leaf, ...]

    def nets(self) -> dict[str, list[tuple[str, str]]]:
        """Every signal net and the (leaf, pin) pairs on it, in leaf order."""
        found: dict[str, list[tuple[str, str]]] = {}
        for leaf in self.leaves:
            for pin, net in leaf.pins:
                found.setdefault(net, []).append((leaf.name, pin))
        return found

    def port(self, name: str) -> Port:
        """One port by name."""
        for port in self.ports:
            if port.name == name:
                return port
        raise SliceError(f"{self.name}: no port {name}")


def lane_ports(bits: int) -> list[Port]:
    """The lane ports: done_a, done_b, done_s into the first lanes at the top; lane[k] from bottom lane k to top k+3."""
    count = LANES_PER_BIT * bits + 1
    ports = [Port(done, "output", "top", f"lane{k}") for k, done in enumerate(DONE)]
    ports += [Port(f"lane[{k}]", "inout", "both", f"lane{k}", f"lane{k + LANES_PER_BIT}")
              for k in range(count - LANES_PER_BIT)]
    return ports


def bit_slice(bits: int = 4) -> Slice:
    """The bit slice of a bits-wide adder (every bit the same cell)."""
    ports = [Port(p, "input", "left") for p in ("a0", "a1", "b0", "b1")]
    ports += [Port(p, "output", "right") for p in ("s0", "s1")]
    ports += [Port("ci0", "input", "bottom", "c0"), Port("ci1", "input", "bottom", "c1"),
              Port("co0", "output", "top", "c0"), Port("co1", "output", "top", "c1")]
    ports += [Port(p, "input", "both", p) for p in ("ki", "req", "rst")]
    ports += lane_ports(bits)
    leaves = []
    for op in ("a", "b"):
        for rail in "01":
            leaves.append(Leaf(f"in_{op}{rail}", TH22N, (("A", f"{op}{rail}"), ("B", "ki"), ("RST", "rst"),
                                                          ("Y", f"r{op}{rail}"))))
    for rail in "01":
        leaves.append(Leaf(f"carry{rail}", TH23, (("A", f"ra{rail}"), ("B", f"rb{rail}"), ("C", f"ci{rail}"),
                                                  ("Y", f"co{rail}"))))
    for rail, other in (("0", "1"), ("1", "0")):
        leaves.append(Leaf(f"sum{rail}", TH34W2, (("A", f"co{other}"), ("B", f"ra{rail}"), ("C", f"rb{rail}"),
                                                  ("D", f"ci{rail}"), ("Y", f"sm{rail}"))))
    for rail in "01":
        leaves.append(Leaf(f"out_s{rail}", TH22N, (("A", f"sm{rail}"), ("B", "req"), ("RST", "rst"),
                                                   ("Y", f"s{rail}"))))
    for done, (low, high) in zip(DONE, (("ra0", "ra1"), ("rb0", "rb1"), ("s0", "s1"))):
        leaves.append(Leaf(f"comp_{done[-1]}", TH12, (("A", low), ("B", high), ("Y", done))))
    built = Slice(NAME, tuple(ports), tuple(leaves))
    check(built)
    return built


def check(built: Slice) -> None:
    """Each cell pin once on each leaf; every port but a lane on a leaf pin; no leaf named as a net (one scope)."""
    for leaf in built.leaves:
        names = [pin for pin, _ in leaf.pins]
        if sorted(names) != sorted(PINS[leaf.cell]):
            raise SliceError(f"{built.name}: leaf {leaf.name} ({leaf.cell}) has pins {names}, "
                             f"the cell has {list(PINS[leaf.cell])}")
    nets = built.nets()
    taken = set(nets) | {port.name for port in built.ports}
    for leaf in built.leaves:
        if leaf.name in taken:
            raise SliceError(f"{built.name}: leaf {leaf.name} has the name of a net or port")
    for port in built.ports:
        if not port.name.startswith("lane[") and port.name not in nets:
            raise SliceError(f"{built.name}: port {port.name} is on no leaf pin")


def _bus(ports: tuple[Port, ...]) -> tuple[list[str], int]:
    """The ports that are not lane[k], and the lane count."""
    plain = [p.name for p in ports if not p.name.startswith("lane[")]
    return plain, sum(p.name.startswith("lane[") for p in ports)


def verilog(built: Slice) -> str:
    """Structural Verilog of leaf instances; supplies under USE_POWER_PINS, as in the leaves' views."""
    plain, lanes = _bus(built.ports)
    direction = {p.name: p.direction for p in built.ports}
    lines = [f"// {built.name}: written by {GENERATOR}; do not edit",
             "// Structural: leaf instances of the ignel_ncl library (verilog/*.v); Ignel: architecture, section 6.",
             "// lane[k] enters at the bottom edge in lane k and leaves at the top edge in lane k + 3; done_a,",
             "// done_b and done_s leave in lanes 0, 1 and 2. ki, req and rst cross straight through.",
             "", "`timescale 1ns/1ps", "`default_nettype none", "", f"module {built.name} ("]
    decls = [f"    {direction[name]:<6} wire {name}" for name in plain]
    if lanes:
        decls.append(f"    inout  wire [{lanes - 1}:0] lane")
    lines.append(",\n".join(decls))
    lines += ["`ifdef USE_POWER_PINS", "  , inout  wire VPWR", "  , inout  wire VGND", "`endif", ");"]
    inner = sorted(set(built.nets()) - set(plain))
    if inner:
        lines.append(f"    wire {', '.join(inner)};")
    for leaf in built.leaves:
        pins = ", ".join(f".{pin}({net})" for pin, net in leaf.pins)
        lines.append(f"    {leaf.cell} {leaf.name} ({pins}")
        lines += ["`ifdef USE_POWER_PINS", "      , .VPWR(VPWR), .VGND(VGND)", "`endif", "    );"]
    lines += ["endmodule", "", "`default_nettype wire", ""]
    return "\n".join(lines)


def cdl(built: Slice) -> str:
    """CDL: one subcircuit of leaf instances (X lines), ports in Verilog order, then VPWR VGND."""
    plain, lanes = _bus(built.ports)
    ports = plain + [f"lane[{k}]" for k in range(lanes)] + list(RAILS)
    lines = [f"* {built.name}: written by {GENERATOR}; do not edit",
             "* leaf instances of the ignel_ncl library (cdl/*.cdl); Ignel: architecture, section 6", "",
             f".SUBCKT {built.name} {' '.join(ports)}"]
    for leaf in built.leaves:
        order = [leaf.net(pin) for pin in PINS[leaf.cell]]
        lines.append(f"X{leaf.name} {' '.join(order + list(RAILS))} {leaf.cell}")
    lines += [".ENDS", ""]
    return "\n".join(lines)


def write(built: Slice, out: Path) -> list[Path]:
    """Write OUT/verilog/NAME.v and OUT/cdl/NAME.cdl."""
    paths = []
    for folder, suffix, text in (("verilog", "v", verilog(built)), ("cdl", "cdl", cdl(built))):
        path = out / folder / f"{built.name}.{suffix}"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        paths.append(path)
    return paths


def main(argv: list[str]) -> int:
    """python -m ignel slice [--spec FILE] [--out DIR]: write the bit slice's Verilog and CDL."""
    parser = argparse.ArgumentParser(prog="python -m ignel slice")
    parser.add_argument("--spec", default="specs/add4.toml",
                        help="the slice spec; its bits fix the lane count (default specs/add4.toml)")
    parser.add_argument("--out", default="build", help="folder that gets verilog/ and cdl/ (default build)")
    args = parser.parse_args(argv)
    bits = spec.read(args.spec).bits
    for path in write(bit_slice(bits), Path(args.out)):
        print(path)
    return 0
