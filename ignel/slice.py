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

The two-bit stack ignel_add4_bit2: two bit slices abutted (bit 0 at the bottom, the upper one not flipped, the
shared VGND rail and its strap vias the same shapes). Bit 1's carry in is bit 0's carry out; bit 1's lane[k] is
bit 0's top lane k (done_a, done_b, done_s of bit 0 in lanes 0-2, bit 0's lane[k] in lane k + 3); ki, req and rst
are shared. Each bit's operand, sum and completion pins are stack ports of their own: a0[0] is bit 0's a0.
The LVS schematic of a cell is one file holding its subcircuit and every subcircuit under it, the leaves' from
cells/CELL.spice.
"""
from __future__ import annotations

import argparse
import dataclasses
import re
from pathlib import Path

from ignel import spec
from ignel.spec import LANES_PER_BIT

NAME = "ignel_add4_bit"
STACK = "ignel_add4_bit2"
STACK_BITS = 2
GENERATOR = "python -m ignel slice (ignel.slice)"
DONE = ("done_a", "done_b", "done_s")
RAILS = ("VPWR", "VGND")
TH12, TH22N, TH23, TH34W2 = "ignel_ncl__th12_1", "ignel_ncl__th22n_1", "ignel_ncl__th23_1", "ignel_ncl__th34w2_1"
# each leaf's signal pins in its port order (cells/CELL.spice: inputs, output, then VPWR VGND)
PINS = {TH12: ("A", "B", "Y"), TH22N: ("A", "B", "RST", "Y"), TH23: ("A", "B", "C", "Y"),
        TH34W2: ("A", "B", "C", "D", "Y")}


SLICE_NOTES = ("Structural: leaf instances of the ignel_ncl library (verilog/*.v); Ignel: architecture, section 6.",
               "lane[k] enters at the bottom edge in lane k and leaves at the top edge in lane k + 3; done_a,",
               "done_b and done_s leave in lanes 0, 1 and 2. ki, req and rst cross straight through.")
BUS = re.compile(r"^(\w+)\[(\d+)\]$")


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
    """A slice: its name, ports and instances (supplies VPWR and VGND come last in every view).

    The instances of a bit slice are leaves; those of a stack are bit slices, each of parts (the slices it holds).
    notes: the comment lines of its views after the generator line.
    """

    name: str
    ports: tuple[Port, ...]
    leaves: tuple[Leaf, ...]
    parts: tuple["Slice", ...] = ()
    notes: tuple[str, ...] = SLICE_NOTES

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


def port_at(built: Slice, edge: str, crossing: str) -> Port:
    """The port whose pin on edge ('bottom' or 'top') stands at crossing."""
    for port in built.ports:
        if (edge, crossing) in port.crossings():
            return port
    raise SliceError(f"{built.name}: no port on the {edge} edge at {crossing}")


def stack_net(bit: Slice, j: int, port: Port, count: int) -> str:
    """The stack net on bit j's port: a side or done port is bit j's own (a0[j]); a pin on the bottom edge of bit
    j > 0 meets the pin of bit j - 1 at the same crossing on its top edge; a carry out below the top bit is the
    crossing's net at that boundary (c0_1: bit 0's co0, bit 1's ci0)."""
    if port.edge in ("left", "right") or port.name in DONE:
        return f"{port.name}[{j}]"
    at = dict(port.crossings())
    if "bottom" in at:
        return port.name if j == 0 else stack_net(bit, j - 1, port_at(bit, "top", at["bottom"]), count)
    return port.name if j == count - 1 else f"{at['top']}_{j + 1}"


def stack(bit: Slice, count: int = STACK_BITS, name: str = STACK) -> Slice:
    """count bit slices abutted bottom to top, none flipped: bit j's instance bit{j}; the stack's ports are the
    nets on its edges, each bit's side and done ports its own (a0[0], a0[1])."""
    lanes = sum(1 for port in bit.ports if port.name.startswith("lane["))
    if count < 1 or LANES_PER_BIT * count > lanes + LANES_PER_BIT:
        raise SliceError(f"{name}: {count} bits of {bit.name} need {LANES_PER_BIT * count} top lanes for their "
                         f"done outputs, the slice has {lanes + LANES_PER_BIT}")
    nets = [[(port, stack_net(bit, j, port, count)) for port in bit.ports] for j in range(count)]
    bottom = {dict(p.crossings())["bottom"]: net for p, net in nets[0] if "bottom" in dict(p.crossings())}
    top = {dict(p.crossings())["top"]: net for p, net in nets[-1] if "top" in dict(p.crossings())}
    ports, seen = [], set()
    for k in range(len(bit.ports)):
        for j in range(count):
            port, net = nets[j][k]
            if net in seen:
                continue
            below = next((x for x, n in bottom.items() if n == net), "")
            above = next((x for x, n in top.items() if n == net), "")
            if port.edge in ("left", "right"):
                ports.append(Port(net, port.direction, port.edge))
            elif below and above:
                ports.append(Port(net, port.direction, "both", below, above if above != below else ""))
            elif below or above:
                ports.append(Port(net, port.direction, "bottom" if below else "top", below or above))
            else:
                continue
            seen.add(net)
    instances = tuple(Leaf(f"bit{j}", bit.name, tuple((port.name, net) for port, net in nets[j]))
                      for j in range(count))
    notes = (f"Structural: {count} instances of {bit.name} (verilog/{bit.name}.v), bit 0 at the bottom, none "
             "flipped; Ignel: architecture, section 6.",
             "Bit j's carry in is bit j - 1's carry out; bit j's lane[k] is bit j - 1's top lane k (done_a, done_b,",
             "done_s of bit j - 1 in lanes 0-2, its lane[k] in lane k + 3); ki, req and rst are shared; x[j] is bit j's x.")
    built = Slice(name, tuple(ports), instances, (bit,), notes)
    check(built)
    inner = {net: pins for net, pins in built.nets().items() if net not in seen}
    for net, pins in inner.items():
        if len(pins) < 2:
            raise SliceError(f"{name}: inner net {net} is on one pin only ({pins[0][0]} {pins[0][1]})")
    return built


def cell_pins(built: Slice) -> dict[str, tuple[str, ...]]:
    """The signal pins, in port order, of every cell an instance of built may take: the leaves and built's parts."""
    return PINS | {part.name: tuple(port_order(part)) for part in built.parts}


def check(built: Slice) -> None:
    """Each cell pin once on each instance; every port but a lane on an instance pin; no instance named as a net."""
    pins = cell_pins(built)
    for leaf in built.leaves:
        names = [pin for pin, _ in leaf.pins]
        if leaf.cell not in pins:
            raise SliceError(f"{built.name}: instance {leaf.name} is of {leaf.cell}, a cell it does not hold")
        if sorted(names) != sorted(pins[leaf.cell]):
            raise SliceError(f"{built.name}: leaf {leaf.name} ({leaf.cell}) has pins {names}, "
                             f"the cell has {list(pins[leaf.cell])}")
    nets = built.nets()
    taken = set(nets) | {port.name for port in built.ports}
    for leaf in built.leaves:
        if leaf.name in taken:
            raise SliceError(f"{built.name}: leaf {leaf.name} has the name of a net or port")
    for port in built.ports:
        if not port.name.startswith("lane[") and port.name not in nets:
            raise SliceError(f"{built.name}: port {port.name} is on no leaf pin")


def buses(ports: tuple[Port, ...]) -> list[tuple[str, int]]:
    """The ports as Verilog declares them, in order of first use: (name, 0) for a wire, (base, width) for a bus
    base[0] ... base[width - 1]; a bus with a gap in its indices fails."""
    groups: dict[str, list[int]] = {}
    for port in ports:
        match = BUS.match(port.name)
        base, index = (match.group(1), int(match.group(2))) if match else (port.name, -1)
        groups.setdefault(base, []).append(index)
    found = []
    for base, indices in groups.items():
        if indices == [-1]:
            found.append((base, 0))
        elif sorted(indices) == list(range(len(indices))):
            found.append((base, len(indices)))
        else:
            raise SliceError(f"port {base}: indices {sorted(indices)} are not 0 to {len(indices) - 1} once each")
    return found


def port_order(built: Slice) -> list[str]:
    """The signal ports in view order: as Verilog declares them, each bus from bit 0 up."""
    return [name if width == 0 else f"{name}[{k}]" for name, width in buses(built.ports)
            for k in range(max(width, 1))]


def _connection(pin: str, width: int, leaf: Leaf) -> str:
    """A Verilog connection of one instance port: the net, a whole bus by its name, or a concatenation."""
    if width == 0:
        return leaf.net(pin)
    nets = [leaf.net(f"{pin}[{k}]") for k in reversed(range(width))]
    bases = {BUS.match(net).group(1) if BUS.match(net) else net for net in nets}
    if nets == [f"{pin}[{k}]" for k in reversed(range(width))] or \
            (len(bases) == 1 and nets == [f"{next(iter(bases))}[{k}]" for k in reversed(range(width))]):
        return next(iter(bases))
    return "{" + ", ".join(nets) + "}"


def verilog(built: Slice) -> str:
    """Structural Verilog of leaf instances; supplies under USE_POWER_PINS, as in the leaves' views."""
    groups = buses(built.ports)
    direction = {p.name: p.direction for p in built.ports}
    lines = [f"// {built.name}: written by {GENERATOR}; do not edit", *(f"// {note}" for note in built.notes),
             "", "`timescale 1ns/1ps", "`default_nettype none", "", f"module {built.name} ("]
    decls = []
    for name, width in groups:
        if width == 0:
            decls.append(f"    {direction[name]:<6} wire {name}")
        else:
            decls.append(f"    {direction[f'{name}[0]']:<6} wire [{width - 1}:0] {name}")
    lines.append(",\n".join(decls))
    lines += ["`ifdef USE_POWER_PINS", "  , inout  wire VPWR", "  , inout  wire VGND", "`endif", ");"]
    inner = sorted(set(built.nets()) - {p.name for p in built.ports})
    if inner:
        lines.append(f"    wire {', '.join(inner)};")
    parts = {part.name: buses(part.ports) for part in built.parts}
    for leaf in built.leaves:
        if leaf.cell in parts:
            pins = ", ".join(f".{pin}({_connection(pin, width, leaf)})" for pin, width in parts[leaf.cell])
        else:
            pins = ", ".join(f".{pin}({net})" for pin, net in leaf.pins)
        lines.append(f"    {leaf.cell} {leaf.name} ({pins}")
        lines += ["`ifdef USE_POWER_PINS", "      , .VPWR(VPWR), .VGND(VGND)", "`endif", "    );"]
    lines += ["endmodule", "", "`default_nettype wire", ""]
    return "\n".join(lines)


def cdl(built: Slice) -> str:
    """CDL: one subcircuit of instances (X lines), ports in Verilog order, then VPWR VGND."""
    ports = port_order(built) + list(RAILS)
    pins = cell_pins(built)
    lines = [f"* {built.name}: written by {GENERATOR}; do not edit",
             f"* {_cdl_note(built)}", "",
             f".SUBCKT {built.name} {' '.join(ports)}"]
    for leaf in built.leaves:
        order = [leaf.net(pin) for pin in pins[leaf.cell]]
        lines.append(f"X{leaf.name} {' '.join(order + list(RAILS))} {leaf.cell}")
    lines += [".ENDS", ""]
    return "\n".join(lines)


def _cdl_note(built: Slice) -> str:
    """The CDL's second comment line: what its instances are."""
    if built.parts:
        names = ", ".join(part.name for part in built.parts)
        return f"instances of {names} (cdl/{names}.cdl), bit 0 at the bottom; Ignel: architecture, section 6"
    return "leaf instances of the ignel_ncl library (cdl/*.cdl); Ignel: architecture, section 6"


def leaf_cells(built: Slice) -> list[str]:
    """The leaf cells under built, in order of first use."""
    found: list[str] = []
    parts = {part.name: part for part in built.parts}
    for leaf in built.leaves:
        for cell in leaf_cells(parts[leaf.cell]) if leaf.cell in parts else [leaf.cell]:
            if cell not in found:
                found.append(cell)
    return found


def leaf_subckt(cell: str, cells: Path) -> str:
    """One leaf's subcircuit, the text of cells/CELL.spice; a missing file, or one whose .subckt line is not
    the leaf's name with its pins and VPWR VGND, fails."""
    path = cells / f"{cell}.spice"
    if not path.is_file():
        raise SliceError(f"{path}: no schematic of leaf {cell}")
    text = path.read_text()
    heads = [line.split() for line in text.splitlines() if line.lower().startswith(".subckt")]
    want = [cell, *PINS[cell], *RAILS]
    if [head[1:] for head in heads] != [want]:
        raise SliceError(f"{path}: expected one .subckt {' '.join(want)}, found {[' '.join(h[1:]) for h in heads]}")
    return text if text.endswith("\n") else text + "\n"


def schematic(built: Slice, cells: Path) -> str:
    """The LVS schematic of built: one file holding every subcircuit, the leaves' (cells/CELL.spice), the slices
    it holds, then its own."""
    lines = [f"* {built.name}: LVS schematic, written by {GENERATOR}; do not edit",
             f"* every subcircuit under {built.name}: the leaves' (from {cells}/CELL.spice), "
             f"{', '.join(part.name for part in built.parts) or 'no slice'}, then {built.name} (as cdl/{built.name}.cdl)",
             ""]
    text = "\n".join(lines)
    for cell in leaf_cells(built):
        text += "\n" + leaf_subckt(cell, cells)
    for part in built.parts:
        text += "\n" + cdl(part)
    return text + "\n" + cdl(built)


def write(built: Slice, out: Path) -> list[Path]:
    """Write OUT/verilog/NAME.v and OUT/cdl/NAME.cdl."""
    paths = []
    for folder, suffix, text in (("verilog", "v", verilog(built)), ("cdl", "cdl", cdl(built))):
        path = out / folder / f"{built.name}.{suffix}"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        paths.append(path)
    return paths


def write_schematics(cells: list[Slice], folder: Path, out: Path) -> list[Path]:
    """Write OUT/lvs/NAME.spice for each cell, the leaves' subcircuits read from folder."""
    texts = [(built.name, schematic(built, folder)) for built in cells]
    paths = []
    for name, text in texts:
        path = out / "lvs" / f"{name}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        paths.append(path)
    return paths


def main(argv: list[str]) -> int:
    """python -m ignel slice [--spec FILE] [--out DIR] [--schematic [--cells DIR]]: write the bit slice's and the
    two-bit stack's Verilog and CDL (or, with --schematic, their LVS schematics)."""
    parser = argparse.ArgumentParser(prog="python -m ignel slice")
    parser.add_argument("--spec", default="specs/add4.toml",
                        help="the slice spec; its bits fix the lane count (default specs/add4.toml)")
    parser.add_argument("--out", default="build",
                        help="folder that gets verilog/ and cdl/, or lvs/ with --schematic (default build)")
    parser.add_argument("--schematic", action="store_true",
                        help="write OUT/lvs/NAME.spice, each cell's subcircuit with every one under it")
    parser.add_argument("--cells", default="cells", help="folder of the leaves' schematics (default cells)")
    args = parser.parse_args(argv)
    bit = bit_slice(spec.read(args.spec).bits)
    cells = [bit, stack(bit)]
    if args.schematic:
        paths = write_schematics(cells, Path(args.cells), Path(args.out))
    else:
        paths = [path for built in cells for path in write(built, Path(args.out))]
    for path in paths:
        print(path)
    return 0
