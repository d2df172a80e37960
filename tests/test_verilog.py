"""Verilog view: each leaf's module under Icarus against the threshold function in Python."""
from __future__ import annotations

import itertools
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ignel import netlist
from ignel.threshold import GATES, INVERTERS, LEAVES
from ignel.views import verilog

ROOT = Path(__file__).resolve().parent.parent

Step = tuple[dict[str, int | str], str]   # input levels (0, 1, "x"), expected Y ('0', '1', 'x')


def expect(cell: str, levels: dict[str, int], held: str) -> str:
    """Y from the threshold function (Gate.value); 'x' when it depends on an unknown held value."""
    if cell in INVERTERS:
        return str(1 - levels["A"])
    gate = GATES[cell]
    if held in "01":
        return str(gate.value(levels, int(held)))
    low, high = gate.value(levels, 0), gate.value(levels, 1)
    return str(low) if low == high else "x"


def vectors(cell: str) -> list[dict[str, int]]:
    """Every input vector of a leaf."""
    pins = verilog.inputs(cell)
    return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]


def sequence(cell: str) -> tuple[list[Step], set[tuple[tuple[int, ...], str]]]:
    """Steps that reach every (vector, previous Y) pair, and the pairs they reach.

    Each vector is applied once after all inputs 0 (Y held 0) and once after all inputs 1 (Y held 1);
    RST, where the leaf has it, stays 0 in those starting vectors, since RST high forces Y to 0.
    """
    pins = verilog.inputs(cell)
    steps: list[Step] = []
    pairs: set[tuple[tuple[int, ...], str]] = set()
    held = "x"
    for start in (0, 1):
        for vector in vectors(cell):
            for levels in ({p: 0 if p == "RST" else start for p in pins}, vector):
                pairs.add((tuple(levels[p] for p in pins), held))
                held = expect(cell, levels, held)
                steps.append((levels, held))
    return steps, pairs


def bench_text(cell: str, steps: list[Step]) -> str:
    """A bench that prints Y before any input is set, then after each step."""
    pins = verilog.inputs(cell)
    body = ['        #1 $display("Y=%b", Y);']
    for levels, _ in steps:
        sets = " ".join(f"{p} = 1'b{levels[p]};" for p in pins)
        body.append(f'        {sets} #1 $display("Y=%b", Y);')
    lines = [
        "`timescale 1ns/1ps",
        "module bench;",
        f"    reg {', '.join(pins)};",
        "    wire Y;",
        "`ifdef USE_POWER_PINS",
        "    supply1 vpwr;",
        "    supply0 vgnd;",
        "`endif",
        f"    {cell} dut ({', '.join(f'.{p}({p})' for p in pins)}, .Y(Y)",
        "`ifdef USE_POWER_PINS",
        "        , .VPWR(vpwr), .VGND(vgnd)",
        "`endif",
        "    );",
        "    initial begin",
        *body,
        '        $display("done");',
        "        $finish(0);",
        "    end",
        "endmodule",
    ]
    return "\n".join(lines) + "\n"


def tool(name: str) -> str:
    """Path of a simulator tool; a missing tool fails the test."""
    found = shutil.which(name)
    assert found is not None, f"{name} not on PATH: the Verilog view cannot be simulated"
    return found


def simulate(source: Path, cell: str, steps: list[Step], tmp: Path, power: bool) -> list[str]:
    """Compile the module and its bench with Icarus (-g2012) and return the printed lines."""
    bench = tmp / "bench.v"
    bench.write_text(bench_text(cell, steps))
    binary = tmp / "bench.vvp"
    defines = ["-DUSE_POWER_PINS"] if power else []
    done = subprocess.run([tool("iverilog"), "-g2012", "-Wall", *defines, "-o", str(binary), str(bench), str(source)],
                          capture_output=True, text=True)
    assert done.returncode == 0, f"iverilog failed on {source}:\n{done.stderr}"
    assert "warning" not in done.stderr.lower(), done.stderr
    run = subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True, text=True)
    assert run.returncode == 0, f"vvp failed:\n{run.stderr}"
    return run.stdout.splitlines()


def compare(expected: list[str], printed: list[str]) -> list[str]:
    """Mismatches between expected Y values and the bench's lines (which end with 'done')."""
    values = [line for line in printed if line.startswith("Y=")]
    problems = []
    if not printed or printed[-1] != "done":
        problems.append("bench did not reach its end")
    if len(values) != len(expected):
        problems.append(f"{len(values)} values printed, {len(expected)} expected")
    for i, (want, line) in enumerate(zip(expected, values)):
        if line != f"Y={want}":
            problems.append(f"step {i}: {line}, expected Y={want}")
    return problems


@pytest.mark.parametrize("power", [False, True], ids=["logic", "power_pins"])
@pytest.mark.parametrize("cell", LEAVES)
def test_leaf_matches_threshold_function(cell, power, tmp_path):
    steps, pairs = sequence(cell)
    pins = verilog.inputs(cell)
    every = {(bits, held) for bits in itertools.product((0, 1), repeat=len(pins)) for held in "01"}
    assert every <= pairs
    printed = simulate(ROOT / "verilog" / f"{cell}.v", cell, steps, tmp_path, power)
    assert compare(["x"] + [want for _, want in steps], printed) == []


def test_sequence_holds_both_values():
    steps, _ = sequence("ignel_ncl__th22_1")
    held = [want for levels, want in steps if levels == {"A": 1, "B": 0}]
    assert held == ["0", "1"]


def test_compare_catches_a_flipped_value(tmp_path):
    cell = "ignel_ncl__th23_1"
    steps, _ = sequence(cell)
    expected = ["x"] + [want for _, want in steps]
    printed = simulate(ROOT / "verilog" / f"{cell}.v", cell, steps, tmp_path, power=False)
    assert compare(expected, printed) == []
    flipped = list(expected)
    flipped[7] = "1" if flipped[7] == "0" else "0"
    assert compare(flipped, printed) == [f"step 7: Y={expected[7]}, expected Y={flipped[7]}"]


def test_unknown_input_gives_x(tmp_path):
    cell = "ignel_ncl__th22_1"
    steps = [({"A": 0, "B": 0}, "0"), ({"A": 1, "B": "x"}, "x"), ({"A": 1, "B": 1}, "1"),
             ({"A": "x", "B": 0}, "x"), ({"A": 0, "B": 0}, "0")]
    printed = simulate(ROOT / "verilog" / f"{cell}.v", cell, steps, tmp_path, power=False)
    assert compare(["x"] + [want for _, want in steps], printed) == []


def test_compare_catches_short_and_unfinished_output():
    assert compare(["0", "1"], ["Y=0", "Y=1", "done"]) == []
    assert compare(["0", "1"], ["Y=0", "done"]) == ["1 values printed, 2 expected"]
    assert compare(["0", "1"], ["Y=0", "Y=1"]) == ["bench did not reach its end"]
    assert compare(["0", "1"], ["Y=0", "Y=x", "done"]) == ["step 1: Y=x, expected Y=1"]


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(AssertionError, match="iverilog not on PATH"):
        simulate(ROOT / "verilog" / "ignel_ncl__inv_1.v", "ignel_ncl__inv_1", [({"A": 0}, "1")], tmp_path, False)


def test_garbled_module_fails_to_compile(tmp_path):
    garbled = tmp_path / "ignel_ncl__inv_1.v"
    garbled.write_text("module ignel_ncl__inv_1 (input wire A, output wire Y);\n    assign Y = ~;\nendmodule\n")
    with pytest.raises(AssertionError, match="iverilog failed"):
        simulate(garbled, "ignel_ncl__inv_1", [({"A": 0}, "1")], tmp_path, False)


@pytest.mark.parametrize("cell", LEAVES)
def test_committed_view_is_generated(cell):
    committed = (ROOT / "verilog" / f"{cell}.v").read_text()
    assert committed == verilog.module(cell, ROOT)
    assert committed.splitlines()[0].startswith(f"// {cell}: written by ignel.views.verilog (python -m ignel views verilog)")
    pins = verilog.inputs(cell)
    assert all(f"({p} => Y) = (" in committed for p in pins)  # one specify path a pin, from the typical Liberty


@pytest.mark.parametrize("cell", LEAVES)
def test_ports_in_spice_order(cell):
    text = (ROOT / "verilog" / f"{cell}.v").read_text()
    start = text.index(f"module {cell} (")
    header = text[start:text.index(");", start)]
    ports = re.findall(r"\b(?:input|output|inout)\s+(?:wire|reg)\s+(\w+)", header)
    assert ports == netlist.read(netlist.cell_path(cell, ROOT)).ports
    assert "`timescale 1ns/1ps" in text


def test_write_puts_module_under_root(tmp_path):
    cell = "ignel_ncl__th34w2_1"
    (tmp_path / "cells").mkdir()
    shutil.copy(netlist.cell_path(cell, ROOT), tmp_path / "cells")
    (tmp_path / "lib").mkdir()
    shutil.copy(ROOT / "lib" / "ignel_ncl__tt.lib", tmp_path / "lib")  # the specify block's source
    path = verilog.write(cell, tmp_path)
    assert path == tmp_path / "verilog" / f"{cell}.v"
    assert path.read_text() == (ROOT / "verilog" / f"{cell}.v").read_text()


def test_wrong_spice_ports_fail(tmp_path):
    cell = "ignel_ncl__th22_1"
    (tmp_path / "cells").mkdir()
    text = netlist.cell_path(cell, ROOT).read_text().replace(f"{cell} A B Y VPWR VGND", f"{cell} B A Y VPWR VGND")
    (tmp_path / "cells" / f"{cell}.spice").write_text(text)
    with pytest.raises(verilog.ViewError, match="ports B A Y VPWR VGND, expected A B Y VPWR VGND"):
        verilog.write(cell, tmp_path)
    assert not (tmp_path / "verilog" / f"{cell}.v").exists()


def test_missing_spice_fails(tmp_path, capsys):
    assert verilog.main(["ignel_ncl__inv_1", "--root", str(tmp_path)]) == 2
    assert "no such SPICE file" in capsys.readouterr().err


def test_unknown_leaf_fails(tmp_path, capsys):
    assert verilog.main(["ignel_ncl__th99_1", "--root", str(ROOT)]) == 2
    assert "no threshold function" in capsys.readouterr().err
