"""Verilog view: one behavioural module per leaf, from the threshold function (not the networks)."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from ignel import netlist
from ignel.char import specify
from ignel.threshold import FILLS, FIRST_LEAVES, GATES, INVERTERS, Gate

SUPPLIES = ("VPWR", "VGND")
OUTPUT = "Y"


class ViewError(ValueError):
    """A leaf whose Verilog view cannot be written; the message names the file or cell."""


def inputs(cell: str) -> tuple[str, ...]:
    """The input pins of a leaf, in the order of its threshold function."""
    if cell in INVERTERS:
        return ("A",)
    if cell not in GATES:
        raise ViewError(f"{cell}: no threshold function for this leaf")
    return GATES[cell].pins


def ports(cell: str, root: Path | str = ".") -> list[str]:
    """Ports in the SPICE order; they must be the inputs, Y, then VPWR VGND (a fill leaf: VPWR VGND alone)."""
    fill = cell in FILLS
    wanted = list(SUPPLIES) if fill else [*inputs(cell), OUTPUT, *SUPPLIES]
    path = netlist.cell_path(cell, root)
    read = netlist.read(path, cell, empty=fill)
    if fill and read.devices:
        raise ViewError(f"{path}: a fill leaf with {len(read.devices)} transistor(s)")
    found = read.ports
    if found != wanted:
        raise ViewError(f"{path}: ports {' '.join(found)}, expected {' '.join(wanted)}")
    return found


def _sum(gate: Gate) -> str:
    """The weighted input sum as a Verilog expression."""
    return " + ".join(p if gate.weight(p) == 1 else f"{gate.weight(p)} * {p}" for p in gate.inputs)


def _width(gate: Gate) -> int:
    """Bits that hold the largest weighted sum."""
    return sum(gate.weight(p) for p in gate.inputs).bit_length()


def _body(cell: str) -> list[str]:
    """The module body: continuous assignment, or the hysteresis reg and its always block."""
    if cell in INVERTERS:
        return ["    assign Y = ~A;"]
    gate = GATES[cell]
    pins = gate.inputs
    if not gate.hysteresis:
        if all(gate.weight(p) >= gate.threshold for p in pins):
            return [f"    assign Y = {' | '.join(pins)};"]
        return [f"    wire [{_width(gate) - 1}:0] sum = {_sum(gate)};",
                f"    assign Y = (sum >= {gate.threshold});"]
    clear = ["        if (RST === 1'b1)", "            Y = 1'b0;   // RST forces NULL",
             "        else if (RST !== 1'b0)", "            Y = 1'bx;"] if gate.reset else []
    return [
        f"    wire [{_width(gate) - 1}:0] sum = {_sum(gate)};",
        f"    wire rise = (sum >= {gate.threshold});   // weighted sum reaches the threshold",
        f"    wire fall = ~({' | '.join(pins)});   // every input 0 (NULL)",
        "",
        "    // Initial value: Y starts at x and stays x until the inputs first set or reset it",
        "    // (the drawn cell powers up holding either value). An unknown rise or fall gives x.",
        "    always @* begin",
        *clear,
        f"        {'else if' if gate.reset else 'if'} (rise === 1'b1)",
        "            Y = 1'b1;",
        "        else if (fall === 1'b1)",
        "            Y = 1'b0;",
        "        else if (rise !== 1'b0 || fall !== 1'b0)",
        "            Y = 1'bx;",
        "        // else hold",
        "    end",
    ]


def _function(cell: str) -> str:
    """One comment line naming the function."""
    if cell in INVERTERS:
        return f"inverter: Y = ~A ({INVERTERS[cell]} finger(s))"
    gate = GATES[cell]
    weights = ", ".join(f"{p}={gate.weight(p)}" for p in gate.inputs)
    head = f"threshold {gate.threshold}, weights {weights}"
    if not gate.hysteresis:
        return f"{head}; no hysteresis: Y = (weighted sum >= {gate.threshold})"
    clear = "; RST high forces Y to 0" if gate.reset else ""
    return (f"{head}; Y rises when the weighted sum >= {gate.threshold}, "
            f"falls when every input is 0, holds otherwise{clear}")


def fill_module(cell: str, root: Path | str = ".") -> str:
    """The Verilog text of a fill leaf: supply ports only, no logic."""
    ports(cell, root)
    lines = [
        f"// {cell}: written by ignel.views.verilog (python -m ignel views verilog); do not edit",
        f"// fill leaf of {FILLS[cell]} column(s): rails, n-well and plugs; no device, no logic.",
        "// Supplies are ports only (under USE_POWER_PINS); without them the module has no port.",
        "",
        "`timescale 1ns/1ps",
        "`default_nettype none",
        "",
        f"module {cell} (",
        "`ifdef USE_POWER_PINS",
        f"    inout  wire {SUPPLIES[0]}",
        *[f"  , inout  wire {s}" for s in SUPPLIES[1:]],
        "`endif",
        ");",
        "endmodule",
        "",
        "`default_nettype wire",
    ]
    return "\n".join(lines) + "\n"


def module(cell: str, root: Path | str = ".") -> str:
    """The Verilog text of one leaf, with a header naming its generator."""
    if cell in FILLS:
        return fill_module(cell, root)
    order = ports(cell, root)
    pins = order[: -len(SUPPLIES) - 1]
    hold = cell in GATES and GATES[cell].hysteresis
    lines = [
        f"// {cell}: written by ignel.views.verilog (python -m ignel views verilog); do not edit",
        f"// {_function(cell)}",
        "// Behaviour from the threshold function, not from the transistor networks.",
        "// specify: delays from the typical Liberty (lib/ignel_ncl__tt.lib), the slowest side state of each arc.",
        "// Supplies are ports only (under USE_POWER_PINS); the model does not look at them.",
        "",
        "`timescale 1ns/1ps",
        "`default_nettype none",
        "",
        f"module {cell} (",
        *[f"    input  wire {p}," for p in pins],
        f"    output {'reg ' if hold else 'wire'} {OUTPUT}",
        "`ifdef USE_POWER_PINS",
        *[f"  , inout  wire {s}" for s in SUPPLIES],
        "`endif",
        ");",
        *_body(cell),
        *specify(cell, Path(root) / "lib" / "ignel_ncl__tt.lib"),
        "endmodule",
        "",
        "`default_nettype wire",
    ]
    return "\n".join(lines) + "\n"


def write(cell: str, root: Path | str = ".") -> Path:
    """Write verilog/<cell>.v under root."""
    path = Path(root) / "verilog" / f"{cell}.v"
    text = module(cell, root)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def main(argv: list[str]) -> int:
    """python -m ignel views verilog (--all | CELL ...) [--root DIR]."""
    parser = argparse.ArgumentParser(prog="python -m ignel views verilog")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--all", action="store_true", help="the first leaves")
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    chosen = list(FIRST_LEAVES) if args.all else args.cells
    if not chosen:
        parser.error("name a cell or --all")
    try:
        for cell in chosen:
            print(write(cell, args.root))
    except (ViewError, netlist.NetlistError) as err:
        print(f"verilog: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
