"""Tests of the command line: the step listing, every option's help text, the corners in char's help."""
from __future__ import annotations

import argparse
import importlib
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
