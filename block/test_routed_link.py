"""Tests of block/routed_link.py: the routed netlist with its fill leaves in Icarus and OpenSTA (make routed-link)."""
from __future__ import annotations

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import routed_link as rl  # noqa: E402

ROOT = rl.ROOT
NETLIST = ROOT / "build" / "block" / "6_final.v"
BENCH = ROOT / "block" / "routed_bench.v"
SCRIPT = ROOT / "block" / "link.tcl"
LIBS = [ROOT / "lib" / f"ignel_ncl__{c}.lib" for c in ("tt", "ss", "ff")]
VIEWS = sorted((ROOT / "verilog").glob("ignel_ncl__*.v"))
FILLS = ("ignel_ncl__fill_1", "ignel_ncl__fill_2", "ignel_ncl__fill_4")
STA_OK = "sta_instances = 3\nsta_fill_instances = 2\nsta_unlinked_ignel_ncl__tt = 0\n"
COUNTED = {"ignel_ncl__inv_1": 1, "ignel_ncl__fill_1": 2}


def test_routed_netlist_simulates_and_links(tmp_path: Path) -> None:
    result = rl.check(NETLIST, BENCH, VIEWS, LIBS, SCRIPT, tmp_path)
    assert result["routed_fill_instances"] > 0
    assert result["sta_instances"] == result["routed_instances"]
    assert result["bench_waves"] == rl.WAVES and result["bench_mismatches"] == 0
    assert result["sta_unlinked_ignel_ncl__tt"] == result["sta_unlinked_ignel_ncl__ss"] == result["sta_unlinked_ignel_ncl__ff"] == 0


def test_default_libraries_are_one_a_corner() -> None:
    assert rl.default_libs() == LIBS


def test_instances_counted_by_master(tmp_path: Path) -> None:
    netlist = tmp_path / "n.v"
    netlist.write_text("module top (a, y);\n input a;\n output y;\n wire n;\n"
                       " ignel_ncl__fill_1 FILLER_0_0 ();\n ignel_ncl__inv_1 u1 (.A(a),\n    .Y(y));\n"
                       " ignel_ncl__fill_1 FILLER_0_2 ();\nendmodule\n")
    assert rl.instances(netlist) == COUNTED


def test_netlist_missing_or_garbled_fails(tmp_path: Path) -> None:
    with pytest.raises(rl.LinkError, match="missing"):
        rl.instances(tmp_path / "none.v")
    (tmp_path / "bad.v").write_text("Segmentation fault\n")
    with pytest.raises(rl.LinkError, match="no module"):
        rl.instances(tmp_path / "bad.v")


def test_netlist_without_fills_fails(tmp_path: Path) -> None:
    netlist = tmp_path / "n.v"
    netlist.write_text("module top (a, y);\n input a;\n output y;\n ignel_ncl__inv_1 u1 (.A(a), .Y(y));\nendmodule\n")
    with pytest.raises(rl.LinkError, match="no fill leaf"):
        rl.check(netlist, BENCH, VIEWS, LIBS, SCRIPT, tmp_path)


def test_missing_tool_fails(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(rl.LinkError, match="iverilog not on PATH"):
        rl.check(NETLIST, BENCH, VIEWS, LIBS, SCRIPT, tmp_path)


def test_missing_fill_view_fails_in_icarus(tmp_path: Path) -> None:
    views = [v for v in VIEWS if v.stem != "ignel_ncl__fill_2"]
    with pytest.raises(rl.LinkError, match="iverilog exited"):
        rl.simulate(NETLIST, BENCH, views, tmp_path)


def test_library_without_fills_fails_in_opensta(tmp_path: Path) -> None:
    text = LIBS[0].read_text()
    cut = text[: text.index("  cell (ignel_ncl__fill_1) {")] + "}\n"
    lib = tmp_path / "ignel_ncl__tt.lib"
    lib.write_text(cut)
    with pytest.raises(rl.LinkError, match="Warning .*not found"):
        rl.link(NETLIST, [lib], SCRIPT, tmp_path, rl.instances(NETLIST))


def test_second_library_without_fills_fails(tmp_path: Path) -> None:
    """OpenSTA links against the first library quietly; the second's count of unlinked instances catches it."""
    text = LIBS[1].read_text()
    lib = tmp_path / "ignel_ncl__ss.lib"
    lib.write_text(text[: text.index("  cell (ignel_ncl__fill_1) {")] + "}\n")
    fills = sum(n for m, n in rl.instances(NETLIST).items() if m in FILLS)
    with pytest.raises(rl.LinkError, match=f"sta_unlinked_ignel_ncl__ss = {fills}"):
        rl.link(NETLIST, [LIBS[0], lib], SCRIPT, tmp_path, rl.instances(NETLIST))


def test_swapped_outputs_fail_the_bench(tmp_path: Path) -> None:
    """s0 and s1 exchanged: each of the 8 DATA waves is wrong, the NULL waves (all rails 0) are not."""
    text = NETLIST.read_text()
    swapped = re.sub(r"\.Y\(s0\)", ".Y(s_tmp)", text)
    swapped = re.sub(r"\.Y\(s1\)", ".Y(s0)", swapped).replace(".Y(s_tmp)", ".Y(s1)")
    assert swapped != text
    netlist = tmp_path / "6_final.v"
    netlist.write_text(swapped)
    with pytest.raises(rl.LinkError, match="routed bench: 8 mismatches"):
        rl.simulate(netlist, BENCH, VIEWS, tmp_path)


def test_bench_judged() -> None:
    ok = f"wave 1 null a=0 b=0 ci=0: ok\nbench_waves = {rl.WAVES}\nbench_mismatches = 0\ndone\n"
    assert rl.judge_bench(ok) == {"bench_waves": rl.WAVES, "bench_mismatches": 0}
    with pytest.raises(rl.LinkError, match="did not reach its end"):
        rl.judge_bench(ok.replace("done\n", ""))
    with pytest.raises(rl.LinkError, match="1 mismatches"):
        rl.judge_bench(ok.replace("bench_mismatches = 0", "bench_mismatches = 1"))
    with pytest.raises(rl.LinkError, match=f"ran {rl.WAVES - 1} waves"):
        rl.judge_bench(ok.replace(f"bench_waves = {rl.WAVES}", f"bench_waves = {rl.WAVES - 1}"))
    with pytest.raises(rl.LinkError, match="printed no bench_mismatches"):
        rl.judge_bench(ok.replace("bench_mismatches = 0\n", ""))


def test_sta_judged() -> None:
    assert rl.judge_sta(STA_OK, ["ignel_ncl__tt"], COUNTED)["sta_unlinked_ignel_ncl__tt"] == 0
    with pytest.raises(rl.LinkError, match="sta_unlinked_ignel_ncl__tt = 1"):
        rl.judge_sta(STA_OK.replace("tt = 0", "tt = 1"), ["ignel_ncl__tt"], COUNTED)
    for wrong in ("sta_instances = 2", "sta_instances = 4"):
        with pytest.raises(rl.LinkError, match="the netlist holds 3"):
            rl.judge_sta(STA_OK.replace("sta_instances = 3", wrong), ["ignel_ncl__tt"], COUNTED)
    with pytest.raises(rl.LinkError, match="libraries read"):
        rl.judge_sta(STA_OK, ["ignel_ncl__tt", "ignel_ncl__ss"], COUNTED)
    with pytest.raises(rl.LinkError, match="Warning 198"):
        rl.judge_sta("Warning 198: x.v line 3, module m not found.\n" + STA_OK, ["ignel_ncl__tt"], COUNTED)
    with pytest.raises(rl.LinkError, match="no figure"):
        rl.judge_sta("Segmentation fault\n", ["ignel_ncl__tt"], COUNTED)


def test_missing_library_fails(tmp_path: Path) -> None:
    with pytest.raises(rl.LinkError, match="missing"):
        rl.link(NETLIST, [tmp_path / "none.lib"], SCRIPT, tmp_path, rl.instances(NETLIST))


def test_command_prints_and_writes_figures(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    assert rl.main(["--out", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert re.search(r"^routed_fill_instances = [1-9]\d*$", printed, re.M)
    assert (tmp_path / "link.txt").read_text().endswith(printed)
    assert rl.main(["--out", str(tmp_path), "--netlist", str(tmp_path / "none.v")]) == 1
    assert "missing" in capsys.readouterr().err
