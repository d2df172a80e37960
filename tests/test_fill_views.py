"""Views of the fill leaves: Verilog (supply ports only), Liberty (area and supply pins) and the merged libraries."""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ignel import char, netlist
from ignel.threshold import FILLS, LEAVES
from ignel.views import liberty, verilog

ROOT = Path(__file__).resolve().parent.parent
TT = char.Corner("tt", "tt", 1.8, 25.0)


def tool(name: str) -> str:
    """Path of a simulator tool; a missing tool fails the test."""
    found = shutil.which(name)
    assert found is not None, f"{name} not on PATH"
    return found


def lef_area(cell: str, folder: Path) -> float:
    """SIZE w x h of a LEF, in um2 (a second reading to char.area_um2's)."""
    words = re.search(r"^  SIZE (\S+) BY (\S+) ;$", (folder / f"{cell}.lef").read_text(), re.M)
    return float(words[1]) * float(words[2])


# ---------------------------------------------------------------- Verilog


@pytest.mark.parametrize("cell", FILLS)
def test_committed_fill_module_is_generated(cell: str) -> None:
    committed = (ROOT / "verilog" / f"{cell}.v").read_text()
    assert committed == verilog.module(cell, ROOT)
    assert committed.splitlines()[0].startswith(f"// {cell}: written by ignel.views.verilog")
    assert "assign" not in committed and "specify" not in committed


@pytest.mark.parametrize("power", [False, True], ids=["no_power_pins", "power_pins"])
def test_fill_modules_compile_and_instantiate(tmp_path: Path, power: bool) -> None:
    supplies = "(.VPWR(vpwr), .VGND(vgnd))" if power else "()"
    bench = tmp_path / "bench.v"
    bench.write_text("`timescale 1ns/1ps\nmodule bench;\n    supply1 vpwr;\n    supply0 vgnd;\n"
                     + "".join(f"    {cell} f{i} {supplies};\n" for i, cell in enumerate(FILLS))
                     + '    initial begin #1 $display("done"); $finish(0); end\nendmodule\n')
    binary = tmp_path / "bench.vvp"
    defines = ["-DUSE_POWER_PINS"] if power else []
    done = subprocess.run([tool("iverilog"), "-g2012", "-Wall", *defines, "-o", str(binary), str(bench),
                           *(str(ROOT / "verilog" / f"{cell}.v") for cell in FILLS)], capture_output=True, text=True)
    assert done.returncode == 0 and "warning" not in done.stderr.lower(), done.stderr
    run = subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True, text=True)
    assert run.stdout.splitlines()[-1:] == ["done"], run.stdout + run.stderr


@pytest.mark.parametrize("cell", FILLS)
def test_fill_ports_are_the_spice_ports(cell: str) -> None:
    text = (ROOT / "verilog" / f"{cell}.v").read_text()
    start = text.index(f"module {cell} (")
    header = text[start:text.index(");", start)]
    assert re.findall(r"\binout\s+wire\s+(\w+)", header) == netlist.read(netlist.cell_path(cell, ROOT), empty=True).ports


def _fill_source(tmp_path: Path, text: str) -> None:
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "ignel_ncl__fill_1.spice").write_text(text)


def test_fill_with_a_transistor_fails(tmp_path: Path) -> None:
    _fill_source(tmp_path, ".subckt ignel_ncl__fill_1 VPWR VGND\n"
                           "XN1 VGND VPWR VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n")
    with pytest.raises(verilog.ViewError, match="a fill leaf with 1 transistor"):
        verilog.module("ignel_ncl__fill_1", tmp_path)


def test_fill_with_other_ports_fails(tmp_path: Path) -> None:
    _fill_source(tmp_path, ".subckt ignel_ncl__fill_1 VGND VPWR\n.ends\n")
    with pytest.raises(verilog.ViewError, match="ports VGND VPWR, expected VPWR VGND"):
        verilog.module("ignel_ncl__fill_1", tmp_path)


def test_fill_without_spice_fails(tmp_path: Path) -> None:
    with pytest.raises(netlist.NetlistError, match="no such SPICE file"):
        verilog.module("ignel_ncl__fill_1", tmp_path)


# ---------------------------------------------------------------- Liberty


@pytest.mark.parametrize("cell", FILLS)
def test_fill_group_area_and_supplies(cell: str) -> None:
    text = liberty.fill_group(cell, ROOT)
    area = float(re.search(r"area : (\S+);", text)[1])
    assert area == pytest.approx(lef_area(cell, ROOT / "lef"), abs=5e-5)
    assert area == pytest.approx(FILLS[cell] * 0.46 * 3.40, abs=5e-5)  # columns x 0.46 um x 10 tracks of 0.34 um
    assert re.findall(r"pg_pin \((\w+)\) \{\s*voltage_name : \1;\s*pg_type : (\w+);", text) == [
        ("VPWR", "primary_power"), ("VGND", "primary_ground")]
    assert not re.search(r"\bpin \(|timing|function|leakage", re.sub(r"/\*.*?\*/", "", text, flags=re.S))


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_libraries_hold_every_leaf_then_the_fills(corner: str) -> None:
    text = (ROOT / "lib" / f"ignel_ncl__{corner}.lib").read_text()
    assert re.findall(r"^  cell \((\w+)\) \{$", text, re.M) == [*LEAVES, *FILLS]
    assert text.splitlines()[0].startswith(f"/* ignel_ncl__{corner}: written by ignel.views.liberty (make lib)")
    for cell in FILLS:
        group = text[text.index(f"  cell ({cell}) {{"):]
        group = group[:group.index("\n  }\n") + 5]
        assert group == liberty.fill_group(cell, ROOT)


def test_fill_group_without_lef_fails(tmp_path: Path) -> None:
    with pytest.raises(liberty.LibertyError, match="missing"):
        liberty.fill_group("ignel_ncl__fill_2", tmp_path)


def test_fill_group_with_garbled_lef_fails(tmp_path: Path) -> None:
    (tmp_path / "build" / "lef").mkdir(parents=True)
    (tmp_path / "build" / "lef" / "ignel_ncl__fill_2.lef").write_text("MACRO ignel_ncl__fill_2\n  SIZE 0.92 ;\n")
    with pytest.raises(liberty.LibertyError, match="no SIZE"):
        liberty.fill_group("ignel_ncl__fill_2", tmp_path)


def test_leaf_is_no_fill() -> None:
    with pytest.raises(liberty.LibertyError, match="not a fill leaf"):
        liberty.fill_group("ignel_ncl__inv_1", ROOT)


def _fragments(tmp_path: Path) -> None:
    """A root whose build/lib holds a fragment of inv_1 (copied from lib/) and of fill_1."""
    (tmp_path / "build" / "lef").mkdir(parents=True)
    shutil.copy(ROOT / "lef" / "ignel_ncl__fill_1.lef", tmp_path / "build" / "lef")
    liberty.write_fragment("ignel_ncl__fill_1", TT, tmp_path)
    text = (ROOT / "lib" / "ignel_ncl__tt.lib").read_text()
    group = text[text.index("  cell (ignel_ncl__inv_1) {"):text.index("  cell (ignel_ncl__th12_1) {")]
    (tmp_path / "build" / "lib" / "ignel_ncl__inv_1.tt.lib").write_text("/* inv_1 at tt: test */\n" + group)


def test_merge_order_and_head(tmp_path: Path) -> None:
    _fragments(tmp_path)
    out = liberty.merge(TT, tmp_path, ("ignel_ncl__inv_1",), ("ignel_ncl__fill_1",))
    text = out.read_text()
    assert out == tmp_path / "build" / "lib" / "ignel_ncl__tt.lib"
    assert re.findall(r"^  cell \((\w+)\) \{$", text, re.M) == ["ignel_ncl__inv_1", "ignel_ncl__fill_1"]
    assert text.count("/* inv_1 at tt") == 0 and text.count("written by ignel.views.liberty (python -m") == 0
    assert text.endswith("  }\n}\n") and "library (ignel_ncl__tt) {" in text


def test_merge_with_a_missing_fragment_fails(tmp_path: Path) -> None:
    _fragments(tmp_path)
    with pytest.raises(liberty.LibertyError, match="ignel_ncl__fill_2.tt.lib: missing"):
        liberty.merge(TT, tmp_path, ("ignel_ncl__inv_1",), ("ignel_ncl__fill_1", "ignel_ncl__fill_2"))


def test_merge_with_a_garbled_fragment_fails(tmp_path: Path) -> None:
    _fragments(tmp_path)
    path = tmp_path / "build" / "lib" / "ignel_ncl__fill_1.tt.lib"
    path.write_text(path.read_text().replace("  cell (ignel_ncl__fill_1) {", "  cell (ignel_ncl__fill_9) {"))
    with pytest.raises(liberty.LibertyError, match="not a fragment of ignel_ncl__fill_1"):
        liberty.merge(TT, tmp_path, ("ignel_ncl__inv_1",), ("ignel_ncl__fill_1",))


def test_head_names_this_merge() -> None:
    head = liberty.head(TT)
    assert head.splitlines()[0].startswith("/* ignel_ncl__tt: written by ignel.views.liberty (make lib)")
    assert "python -m ignel char --merge" not in head and "library (ignel_ncl__tt) {" in head


def test_liberty_command(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    from ignel.views import write
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "leaves.limits.toml", tmp_path / "signoff")
    shutil.copy(ROOT / "signoff" / "leaves.toml", tmp_path / "signoff")
    (tmp_path / "build" / "lef").mkdir(parents=True)
    shutil.copy(ROOT / "lef" / "ignel_ncl__fill_4.lef", tmp_path / "build" / "lef")
    assert write.main(["liberty", "ignel_ncl__fill_4", "--corner", "ss", "--root", str(tmp_path)]) == 0
    path = tmp_path / "build" / "lib" / "ignel_ncl__fill_4.ss.lib"
    assert capsys.readouterr().out.strip() == str(path)
    assert path.read_text().splitlines()[0] == ("/* ignel_ncl__fill_4 at ss: written by ignel.views.liberty "
                                                "(python -m ignel views liberty ignel_ncl__fill_4 --corner ss) */")
    assert write.main(["liberty", "ignel_ncl__fill_2", "--corner", "ss", "--root", str(tmp_path)]) == 1
    assert "ignel_ncl__fill_2.lef: missing" in capsys.readouterr().err
    assert write.main(["liberty", "ignel_ncl__fill_4", "--corner", "ff", "--root", str(tmp_path)]) == 0  # the configuration's
    assert capsys.readouterr().out.strip() == str(tmp_path / "build" / "lib" / "ignel_ncl__fill_4.ff.lib")
    with pytest.raises(SystemExit):  # a process of the kit, but a corner of neither file
        write.main(["liberty", "ignel_ncl__fill_4", "--corner", "fs", "--root", str(tmp_path)])
