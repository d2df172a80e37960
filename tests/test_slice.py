"""Slice step: leaves, nets and lane ports against Ignel: architecture, section 6; the views; the command."""
from __future__ import annotations

import shutil
import subprocess
import types
from collections import Counter
from pathlib import Path

import pytest

from ignel import cli, slice as bitslice, spec

ROOT = Path(__file__).resolve().parent.parent

# every net of the bit slice and the (leaf, pin) pairs on it, written from the architecture: input register TH22N
# (Ki = ki), carry TH23 per rail, sum TH34w2 per rail with the opposite carry rail on A (weight 2), output register
# TH22N (Ki = req), a TH12 on a and on b after the input register and on s after the output register
NETS = {
    "a0": {("in_a0", "A")}, "a1": {("in_a1", "A")}, "b0": {("in_b0", "A")}, "b1": {("in_b1", "A")},
    "ki": {("in_a0", "B"), ("in_a1", "B"), ("in_b0", "B"), ("in_b1", "B")},
    "rst": {("in_a0", "RST"), ("in_a1", "RST"), ("in_b0", "RST"), ("in_b1", "RST"), ("out_s0", "RST"),
            ("out_s1", "RST")},
    "ra0": {("in_a0", "Y"), ("carry0", "A"), ("sum0", "B"), ("comp_a", "A")},
    "ra1": {("in_a1", "Y"), ("carry1", "A"), ("sum1", "B"), ("comp_a", "B")},
    "rb0": {("in_b0", "Y"), ("carry0", "B"), ("sum0", "C"), ("comp_b", "A")},
    "rb1": {("in_b1", "Y"), ("carry1", "B"), ("sum1", "C"), ("comp_b", "B")},
    "ci0": {("carry0", "C"), ("sum0", "D")}, "ci1": {("carry1", "C"), ("sum1", "D")},
    "co0": {("carry0", "Y"), ("sum1", "A")}, "co1": {("carry1", "Y"), ("sum0", "A")},
    "sm0": {("sum0", "Y"), ("out_s0", "A")}, "sm1": {("sum1", "Y"), ("out_s1", "A")},
    "req": {("out_s0", "B"), ("out_s1", "B")},
    "s0": {("out_s0", "Y"), ("comp_s", "A")}, "s1": {("out_s1", "Y"), ("comp_s", "B")},
    "done_a": {("comp_a", "Y")}, "done_b": {("comp_b", "Y")}, "done_s": {("comp_s", "Y")},
}


def test_thirteen_leaves_of_four_cells() -> None:
    built = bitslice.bit_slice(4)
    assert len(built.leaves) == 13
    assert Counter(leaf.cell for leaf in built.leaves) == {bitslice.TH22N: 6, bitslice.TH23: 2,
                                                           bitslice.TH34W2: 2, bitslice.TH12: 3}


def test_every_net_has_the_pins_the_architecture_names() -> None:
    built = bitslice.bit_slice(4)
    assert {net: set(pins) for net, pins in built.nets().items()} == NETS
    leaves = {leaf.name: leaf for leaf in built.leaves}
    assert leaves["sum0"].net("A") == "co1" and leaves["sum1"].net("A") == "co0"


def test_carry_and_straight_through_crossings() -> None:
    built = bitslice.bit_slice(4)
    assert built.port("ci0").crossings() == [("bottom", "c0")] and built.port("co0").crossings() == [("top", "c0")]
    assert built.port("ci1").crossings() == [("bottom", "c1")] and built.port("co1").crossings() == [("top", "c1")]
    for net in ("ki", "req", "rst"):
        assert built.port(net).crossings() == [("bottom", net), ("top", net)]
    assert [built.port(p).edge for p in ("a0", "a1", "b0", "b1", "s0", "s1")] == ["left"] * 4 + ["right"] * 2


@pytest.mark.parametrize("bits", [4, 5])
def test_lane_ports(bits: int) -> None:
    ports = {p.name: p for p in bitslice.bit_slice(bits).ports}
    count = 3 * bits + 1
    for k, done in enumerate(("done_a", "done_b", "done_s")):
        assert ports[done].crossings() == [("top", f"lane{k}")]
    lanes = sorted((p for p in ports if p.startswith("lane[")), key=lambda p: int(p[5:-1]))
    assert lanes == [f"lane[{k}]" for k in range(count - 3)]
    for k in range(count - 3):
        assert ports[f"lane[{k}]"].crossings() == [("bottom", f"lane{k}"), ("top", f"lane{k + 3}")]


def test_views_start_with_the_generator_line() -> None:
    built = bitslice.bit_slice(4)
    verilog, cdl = bitslice.verilog(built), bitslice.cdl(built)
    assert verilog.splitlines()[0] == f"// {bitslice.NAME}: written by {bitslice.GENERATOR}; do not edit"
    assert cdl.splitlines()[0] == f"* {bitslice.NAME}: written by {bitslice.GENERATOR}; do not edit"
    assert "inout  wire [9:0] lane" in verilog
    assert "Xsum0 co1 ra0 rb0 ci0 sm0 VPWR VGND ignel_ncl__th34w2_1" in cdl.splitlines()
    assert " lane[0] " in cdl and " lane[9] VPWR VGND" in cdl


def test_a_leaf_missing_a_pin_fails() -> None:
    built = bitslice.bit_slice(4)
    leaves = tuple(bitslice.Leaf(leaf.name, leaf.cell, leaf.pins[1:]) if leaf.name == "comp_b" else leaf
                   for leaf in built.leaves)
    with pytest.raises(bitslice.SliceError, match="comp_b"):
        bitslice.check(bitslice.Slice(built.name, built.ports, leaves))


def test_a_port_on_no_leaf_pin_fails() -> None:
    built = bitslice.bit_slice(4)
    ports = built.ports + (bitslice.Port("x9", "input", "left"),)
    with pytest.raises(bitslice.SliceError, match="x9 is on no leaf pin"):
        bitslice.check(bitslice.Slice(built.name, ports, built.leaves))


def test_a_leaf_named_as_a_net_fails() -> None:
    built = bitslice.bit_slice(4)
    leaves = tuple(bitslice.Leaf("done_a", leaf.cell, leaf.pins) if leaf.name == "comp_a" else leaf
                   for leaf in built.leaves)
    with pytest.raises(bitslice.SliceError, match="done_a has the name of a net"):
        bitslice.check(bitslice.Slice(built.name, built.ports, leaves))


def test_the_bits_come_from_the_spec(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    read = []
    monkeypatch.setattr(spec, "read", lambda path: read.append(path) or types.SimpleNamespace(bits=5))
    assert bitslice.main(["--spec", "some.toml", "--out", str(tmp_path)]) == 0
    assert read == ["some.toml"]
    assert "inout  wire [12:0] lane" in (tmp_path / "verilog" / f"{bitslice.NAME}.v").read_text()


def test_no_bits_option() -> None:
    with pytest.raises(SystemExit):
        bitslice.main(["--bits", "4"])


def test_a_missing_spec_fails_in_one_line(tmp_path: Path, capsys: pytest.CaptureFixture) -> None:
    assert cli.main(["slice", "--spec", str(tmp_path / "none.toml"), "--out", str(tmp_path)]) == 1
    assert capsys.readouterr().err.strip() == f"ignel slice: {tmp_path / 'none.toml'}: no such spec file"
    assert not (tmp_path / "verilog").exists()


def test_the_committed_spec_makes_a_four_bit_slice(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.chdir(ROOT)
    assert cli.main(["slice", "--out", str(tmp_path)]) == 0
    assert "inout  wire [9:0] lane" in (tmp_path / "verilog" / f"{bitslice.NAME}.v").read_text()


# --- the two-bit stack (Ignel: architecture, section 6) ---

# bit 1's bottom lane k is bit 0's top lane k: bit 0's done_a, done_b, done_s in lanes 0-2, bit 0's lane[k] in lane
# k + 3; so bit 1's lane[0..2] are bit 0's done outputs and its lane[k] (k >= 3) is the stack's lane[k - 3]
BIT1_LANES = ["done_a[0]", "done_b[0]", "done_s[0]"] + [f"lane[{k}]" for k in range(7)]


def test_stack_instance_pins_follow_the_lane_rule() -> None:
    built = bitslice.stack(bitslice.bit_slice(4))
    assert [(leaf.name, leaf.cell) for leaf in built.leaves] == [("bit0", bitslice.NAME), ("bit1", bitslice.NAME)]
    bit0, bit1 = (dict(leaf.pins) for leaf in built.leaves)
    for j, pins in enumerate((bit0, bit1)):
        for name in ("a0", "a1", "b0", "b1", "s0", "s1", "done_a", "done_b", "done_s"):
            assert pins[name] == f"{name}[{j}]"
        assert (pins["ki"], pins["req"], pins["rst"]) == ("ki", "req", "rst")
    assert [bit0[f"lane[{k}]"] for k in range(10)] == [f"lane[{k}]" for k in range(10)]
    assert [bit1[f"lane[{k}]"] for k in range(10)] == BIT1_LANES
    assert (bit0["ci0"], bit0["ci1"], bit1["co0"], bit1["co1"]) == ("ci0", "ci1", "co0", "co1")
    assert (bit0["co0"], bit0["co1"]) == (bit1["ci0"], bit1["ci1"]) == ("c0_1", "c1_1")


def test_stack_ports_and_their_edges() -> None:
    ports = {p.name: p for p in bitslice.stack(bitslice.bit_slice(4)).ports}
    for j in (0, 1):
        for name in ("a0", "a1", "b0", "b1"):
            assert ports[f"{name}[{j}]"].edge == "left" and ports[f"{name}[{j}]"].direction == "input"
        for name in ("s0", "s1"):
            assert ports[f"{name}[{j}]"].edge == "right"
    # the top edge's lanes 0-2 are bit 1's done outputs, 3-5 bit 0's, lane k + 6 the stack's lane[k]
    for k, name in enumerate(("done_a[1]", "done_b[1]", "done_s[1]", "done_a[0]", "done_b[0]", "done_s[0]")):
        assert ports[name].crossings() == [("top", f"lane{k}")] and ports[name].direction == "output"
    for k in range(7):
        assert ports[f"lane[{k}]"].crossings() == [("bottom", f"lane{k}"), ("top", f"lane{k + 6}")]
    for k in (7, 8, 9):  # bit 0's lane[7..9] leave bit 0 in lanes 10-12, where bit 1 has no net
        assert ports[f"lane[{k}]"].crossings() == [("bottom", f"lane{k}")]
    assert ports["ci0"].crossings() == [("bottom", "c0")] and ports["co1"].crossings() == [("top", "c1")]
    for net in ("ki", "req", "rst"):
        assert ports[net].crossings() == [("bottom", net), ("top", net)]
    assert len(ports) == 12 + 4 + 3 + 6 + 10 and "c0_1" not in ports


def test_stack_views() -> None:
    built = bitslice.stack(bitslice.bit_slice(4))
    cdl = bitslice.cdl(built).splitlines()
    assert cdl[0] == f"* {bitslice.STACK}: written by {bitslice.GENERATOR}; do not edit"
    assert cdl[3].startswith(f".SUBCKT {bitslice.STACK} a0[0] a0[1] a1[0]") and cdl[3].endswith("lane[9] VPWR VGND")
    assert cdl[5] == ("Xbit1 a0[1] a1[1] b0[1] b1[1] s0[1] s1[1] c0_1 c1_1 co0 co1 ki req rst done_a[1] done_b[1] "
                      f"done_s[1] {' '.join(BIT1_LANES)} VPWR VGND {bitslice.NAME}")
    verilog = bitslice.verilog(built)
    assert "    input  wire [1:0] a0," in verilog and "    inout  wire [9:0] lane\n" in verilog
    assert "    wire c0_1, c1_1;" in verilog and ".lane(lane)" in verilog
    assert ".lane({" + ", ".join(reversed(BIT1_LANES)) + "})" in verilog


def test_the_stack_compiles_in_icarus(tmp_path: Path) -> None:
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog not on PATH"
    bit = bitslice.bit_slice(4)
    paths = bitslice.write(bit, tmp_path) + bitslice.write(bitslice.stack(bit), tmp_path)
    views = [str(p) for p in paths if p.suffix == ".v"] + [str(p) for p in sorted((ROOT / "verilog").glob("ignel_ncl__*.v"))]
    for defines in ([], ["-DUSE_POWER_PINS"]):
        done = subprocess.run([iverilog, "-g2012", "-Wall", *defines, "-s", bitslice.STACK, "-o",
                               str(tmp_path / "stack.vvp"), *views], capture_output=True, text=True)
        assert done.returncode == 0 and "warning" not in done.stderr.lower(), done.stderr


def test_a_stack_too_tall_for_its_lanes_fails() -> None:
    bitslice.stack(bitslice.bit_slice(4), 4)  # twelve done outputs in thirteen lanes
    with pytest.raises(bitslice.SliceError, match="5 bits of ignel_add4_bit need 15 top lanes"):
        bitslice.stack(bitslice.bit_slice(4), 5)


def test_a_bus_with_a_gap_fails() -> None:
    ports = (bitslice.Port("x[0]", "input", "left"), bitslice.Port("x[2]", "input", "left"))
    with pytest.raises(bitslice.SliceError, match=r"port x: indices \[0, 2\]"):
        bitslice.buses(ports)


def subckts(text: str) -> dict[str, list[str]]:
    """Each subcircuit of a SPICE text and the cell of every X line in it (its last word that is no parameter)."""
    found: dict[str, list[str]] = {}
    name = ""
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name = words[1]
            found[name] = []
        elif words and words[0][0] in "Xx":
            found[name].append([word for word in words if "=" not in word][-1])
    return found


@pytest.mark.parametrize("cell", [bitslice.NAME, bitslice.STACK])
def test_the_lvs_schematic_holds_every_subcircuit_it_needs(cell: str) -> None:
    bit = bitslice.bit_slice(4)
    built = bit if cell == bitslice.NAME else bitslice.stack(bit)
    text = bitslice.schematic(built, ROOT / "cells")
    assert text.splitlines()[0] == f"* {cell}: LVS schematic, written by {bitslice.GENERATOR}; do not edit"
    found = subckts(text)
    assert list(found)[-1] == cell
    for name, used in found.items():
        for under in used:
            assert under in found or under.startswith("sky130_fd_pr__"), f"{name} uses {under}, defined nowhere"
    assert set(found) - {cell, bitslice.NAME} == {bitslice.TH22N, bitslice.TH23, bitslice.TH34W2, bitslice.TH12}


def test_a_missing_leaf_schematic_fails(tmp_path: Path) -> None:
    for cell in (bitslice.TH22N, bitslice.TH23, bitslice.TH34W2):
        shutil.copy(ROOT / "cells" / f"{cell}.spice", tmp_path)
    with pytest.raises(bitslice.SliceError, match=f"{bitslice.TH12}.spice: no schematic of leaf"):
        bitslice.schematic(bitslice.stack(bitslice.bit_slice(4)), tmp_path)


def test_a_leaf_schematic_with_other_pins_fails(tmp_path: Path) -> None:
    for cell in (bitslice.TH22N, bitslice.TH23, bitslice.TH34W2, bitslice.TH12):
        shutil.copy(ROOT / "cells" / f"{cell}.spice", tmp_path)
    path = tmp_path / f"{bitslice.TH12}.spice"
    path.write_text(path.read_text().replace(f".subckt {bitslice.TH12} A B Y", f".subckt {bitslice.TH12} B A Y"))
    with pytest.raises(bitslice.SliceError, match="expected one .subckt ignel_ncl__th12_1 A B Y VPWR VGND"):
        bitslice.schematic(bitslice.bit_slice(4), tmp_path)


def test_the_schematic_command_fails_in_one_line_on_a_missing_leaf(tmp_path: Path, monkeypatch: pytest.MonkeyPatch,
                                                                  capsys: pytest.CaptureFixture) -> None:
    monkeypatch.chdir(ROOT)
    assert cli.main(["slice", "--schematic", "--cells", str(tmp_path), "--out", str(tmp_path)]) == 1
    assert capsys.readouterr().err.strip() == (f"ignel slice: {tmp_path / bitslice.TH22N}.spice: "
                                               f"no schematic of leaf {bitslice.TH22N}")
    assert not (tmp_path / "lvs").exists()


def test_the_command_writes_both_cells(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.chdir(ROOT)
    assert cli.main(["slice", "--out", str(tmp_path)]) == 0
    assert cli.main(["slice", "--schematic", "--out", str(tmp_path)]) == 0
    written = sorted(str(p.relative_to(tmp_path)) for p in tmp_path.rglob("*") if p.is_file())
    assert written == [f"cdl/{bitslice.NAME}.cdl", f"cdl/{bitslice.STACK}.cdl", f"lvs/{bitslice.NAME}.spice",
                       f"lvs/{bitslice.STACK}.spice", f"verilog/{bitslice.NAME}.v", f"verilog/{bitslice.STACK}.v"]
