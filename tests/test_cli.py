"""Tests of the command line: the step listing, every option's help text, the corners in char's help."""
from __future__ import annotations

import argparse
import importlib
import re
import subprocess
import sys
from pathlib import Path

import pytest

from ignel import char, cli

ROOT = Path(__file__).resolve().parent.parent


class _Built(Exception):
    """Raised instead of parsing, carrying the parser a step's main built."""

    def __init__(self, parser: argparse.ArgumentParser) -> None:
        super().__init__(parser.prog)
        self.parser = parser


def parser_of(step: str, monkeypatch: pytest.MonkeyPatch) -> argparse.ArgumentParser:
    """The argparse parser a step's main builds, caught at parse_args."""
    def catch(self, *args, **kwargs):
        raise _Built(self)
    monkeypatch.setattr(argparse.ArgumentParser, "parse_args", catch)
    module = importlib.import_module(cli.STEPS[step])
    with pytest.raises(_Built) as caught:
        module.main([])
    return caught.value.parser


def without_help(parser: argparse.ArgumentParser) -> list[str]:
    """The options and positionals of a parser that have no help text."""
    return [a.dest for a in parser._actions if not (a.help or "").strip() or a.help == argparse.SUPPRESS]


@pytest.mark.parametrize("step", list(cli.STEPS))
def test_every_option_of_every_step_has_help(step: str, monkeypatch: pytest.MonkeyPatch) -> None:
    parser = parser_of(step, monkeypatch)
    assert len(parser._actions) > 1  # more than -h
    assert not without_help(parser), f"{step}: options without help text: {without_help(parser)}"


def test_an_option_without_help_is_found() -> None:
    made = argparse.ArgumentParser(prog="x")
    made.add_argument("cell", help="a leaf")
    made.add_argument("--bare")
    made.add_argument("--blank", help=" ")
    assert without_help(made) == ["bare", "blank"]


@pytest.mark.parametrize("step", list(cli.STEPS))
def test_step_help_runs(step: str) -> None:
    done = subprocess.run([sys.executable, "-m", "ignel", step, "--help"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith(f"usage: python -m ignel {step}")


def test_listing_takes_each_line_from_the_module_docstring() -> None:
    for step, name in cli.STEPS.items():
        first = importlib.import_module(name).__doc__.splitlines()[0]
        line = cli.describe(step)
        assert line and first.endswith(line), (step, first, line)
    text = cli.listing()
    assert all(f"  {step} " in text for step in cli.STEPS)
    assert "write a leaf's static CMOS subcircuit from its threshold function" in text


def test_describe_fails_on_a_module_without_docstring(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    (tmp_path / "ignel_bare_step.py").write_text("def main(argv):\n    return 0\n")
    monkeypatch.syspath_prepend(str(tmp_path))
    monkeypatch.setitem(cli.STEPS, "bare", "ignel_bare_step")
    with pytest.raises(RuntimeError, match="no docstring"):
        cli.describe("bare")
    monkeypatch.setitem(cli.STEPS, "gone", "ignel_no_such_step")
    with pytest.raises(RuntimeError, match="not found"):
        cli.describe("gone")


def test_help_exits_0_with_the_listing(capsys: pytest.CaptureFixture[str]) -> None:
    assert cli.main(["--help"]) == 0
    out = capsys.readouterr().out
    assert out.startswith("usage: python -m ignel STEP") and out.strip() == cli.listing()


@pytest.mark.parametrize("argv", [[], ["nostep"]])
def test_no_step_or_unknown_step_exits_2_with_the_listing(argv: list[str], capsys: pytest.CaptureFixture[str]) -> None:
    assert cli.main(argv) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert cli.listing() in captured.err
    assert ("no step 'nostep'" in captured.err) == bool(argv)


def test_module_entry_exits_2_without_a_step() -> None:
    done = subprocess.run([sys.executable, "-m", "ignel"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2 and "steps:" in done.stderr


def test_char_help_names_the_corners_of_the_locked_limits(capsys: pytest.CaptureFixture[str]) -> None:
    with pytest.raises(SystemExit) as end:
        char.main(["--help", "--root", str(ROOT)])
    assert end.value.code == 0
    out = " ".join(capsys.readouterr().out.split())
    table = char.corners(ROOT)
    assert len(table) >= 2
    for corner in table.values():
        assert f"{corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C)" in out


def test_char_help_says_when_the_limits_cannot_be_read(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    with pytest.raises(SystemExit):
        char.main(["--help", "--root", str(tmp_path)])
    out = " ".join(capsys.readouterr().out.split())
    assert "not readable" in out and "missing" in out


# ---------------------------------------------------------------- progress on stderr

INV, TH22 = "ignel_ncl__inv_1", "ignel_ncl__th22_1"


def test_order_prints_one_progress_line_a_leaf_on_stderr(capsys: pytest.CaptureFixture[str]) -> None:
    from ignel import order
    assert order.main([INV, TH22, "--root", str(ROOT)]) == 0
    captured = capsys.readouterr()
    assert [line.split()[0] for line in captured.out.splitlines()] == [INV, TH22]
    assert captured.err.splitlines() == [f"order 1/2 {INV}: CP-SAT, then the exact search",
                                         f"order 2/2 {TH22}: CP-SAT, then the exact search"]


def start_of(name: str) -> tuple:
    """frame, nets, fixed nodes and gate columns of a leaf, as route.solve hands them to sequential."""
    from ignel import netlist, order, route
    cell = netlist.read(netlist.cell_path(name, ROOT))
    placed = order.solve(cell)
    frame = route.frame_for(cell, placed)
    nets, contacts = route.terminals(cell, placed, frame)
    gates = {c: col.gate for c, col in enumerate(placed.columns) if col.gate}
    return frame, nets, route.stubs(frame, contacts), gates


def rounds_printed(err: str) -> list[tuple[int, int]]:
    """(round, clashes left) of each start line."""
    found = [re.fullmatch(r"route \S+: start round (\d+)/\d+, (\d+) clashes left", line) for line in err.splitlines()]
    assert all(found), err
    return [(int(m[1]), int(m[2])) for m in found]


def test_negotiated_start_prints_every_nth_round_and_the_last(monkeypatch: pytest.MonkeyPatch,
                                                              capsys: pytest.CaptureFixture[str]) -> None:
    from ignel import route
    monkeypatch.setattr(route, "PROGRESS_EVERY", 5)
    inputs = start_of(TH22)
    capsys.readouterr()
    _, used = route.sequential(*inputs, name=TH22)
    captured = capsys.readouterr()
    assert captured.out == "" and used > 5
    printed = rounds_printed(captured.err)
    assert [n for n, _ in printed] == [n for n in range(1, used + 1) if n % 5 == 0 or n == used]
    assert printed[-1][1] == 0 and all(left > 0 for _, left in printed[:-1])


def test_negotiated_start_prints_its_last_round_when_it_runs_out(monkeypatch: pytest.MonkeyPatch,
                                                                 capsys: pytest.CaptureFixture[str]) -> None:
    from ignel import route
    monkeypatch.setattr(route, "PROGRESS_EVERY", 5)
    inputs = start_of(TH22)
    capsys.readouterr()
    with pytest.raises(route.RouteError, match="after 7 rounds"):
        route.sequential(*inputs, rounds=7, name=TH22)
    printed = rounds_printed(capsys.readouterr().err)
    assert [n for n, _ in printed] == [5, 7] and printed[-1][1] > 0


def test_draw_prints_order_start_and_cp_sat_on_stderr(monkeypatch: pytest.MonkeyPatch,
                                                     capsys: pytest.CaptureFixture[str]) -> None:
    from ignel import draw, netlist, route
    solve = route.solve
    monkeypatch.setattr(route, "solve", lambda cell, order, r=None: solve(cell, order, limit=1.0, r=r))  # a short CP-SAT stage
    draw.draw(netlist.read(netlist.cell_path(INV, ROOT)))
    captured = capsys.readouterr()
    assert captured.out == ""
    lines = captured.err.splitlines()
    assert lines[0] == f"draw {INV}: order (CP-SAT)"
    assert lines[1] == f"draw {INV}: order optimal, 1 columns, 0 diffusion break(s)"
    assert lines[2] == f"draw {INV}: route (negotiated start, then CP-SAT)"
    assert [left for _, left in rounds_printed(lines[3])] == [0]  # fewer rounds than PROGRESS_EVERY: the last alone
    assert lines[4].startswith(f"route {INV}: CP-SAT stage, ") and "variables" in lines[4]
    assert re.fullmatch(rf"route {INV}: CP-SAT (OPTIMAL|FEASIBLE), cost \d+", lines[5])
    assert len(lines) == 6


def test_char_run_prints_cell_corner_and_run_on_stderr(tmp_path: Path, monkeypatch: pytest.MonkeyPatch,
                                                       capsys: pytest.CaptureFixture[str]) -> None:
    monkeypatch.setattr(char, "measure_leakage", lambda cell, corner, root: {"cell": cell})
    corner = char.corners(ROOT)["tt"]
    (tmp_path / "build" / "char" / "tt" / INV).mkdir(parents=True)
    char.run(INV, corner, "leakage", tmp_path)
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err == f"char {INV} tt leakage: ngspice\n"
    with pytest.raises(char.CharError, match="has no run"):
        char.run(INV, corner, "Q_rise", tmp_path)
    assert capsys.readouterr().err == ""
