"""Slice step: leaves, nets and lane ports against Ignel: architecture, section 6; the views; the command."""
from __future__ import annotations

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
