"""Tests of block/figures.tcl: router violations and wire length read from OpenROAD's reports (run in tclsh)."""

from __future__ import annotations

import subprocess
from pathlib import Path

import pytest

FIGURES = Path(__file__).with_name("figures.tcl")
HEADER = "tool net total_wl #pins \n"
MARKER = "violation type: Short\n\tsrcs: net:a net:b\n\tbbox = (1.0 2.0) - (1.1 2.1) on Layer met1\n"


def tcl(call: str) -> subprocess.CompletedProcess[str]:
    """Source figures.tcl in tclsh and print the result of one call; an error exits non-zero."""
    script = f"source {{{FIGURES}}}\nputs [{call}]\n"
    return subprocess.run(["tclsh", "/dev/stdin"], input=script, capture_output=True, text=True, check=False)


def value(call: str) -> str:
    """The printed result of a call that must succeed."""
    run = tcl(call)
    assert run.returncode == 0, run.stderr
    return run.stdout.strip()


def test_empty_report_is_no_violation(tmp_path: Path) -> None:
    (tmp_path / "drc.rpt").write_text("")
    assert value(f"router_violations {tmp_path / 'drc.rpt'}") == "0"


def test_one_marker_is_one_violation(tmp_path: Path) -> None:
    """Just past the limit of 0."""
    (tmp_path / "drc.rpt").write_text(MARKER)
    assert value(f"router_violations {tmp_path / 'drc.rpt'}") == "1"


def test_markers_counted(tmp_path: Path) -> None:
    (tmp_path / "drc.rpt").write_text(MARKER * 3)
    assert value(f"router_violations {tmp_path / 'drc.rpt'}") == "3"


def test_missing_report_fails(tmp_path: Path) -> None:
    run = tcl(f"router_violations {tmp_path / 'none.rpt'}")
    assert run.returncode != 0 and "no detailed-route report" in run.stderr


def test_garbled_report_fails(tmp_path: Path) -> None:
    (tmp_path / "drc.rpt").write_text("Segmentation fault\n")
    run = tcl(f"router_violations {tmp_path / 'drc.rpt'}")
    assert run.returncode != 0 and "no detailed-route report" in run.stderr


def test_wire_length_summed(tmp_path: Path) -> None:
    (tmp_path / "wl.txt").write_text(HEADER + "drt: a0 22.54 2\ndrt: ki 33.81 7\n")
    assert float(value(f"wire_length_um {tmp_path / 'wl.txt'}")) == pytest.approx(56.35)


def test_wire_length_order_free(tmp_path: Path) -> None:
    (tmp_path / "wl.txt").write_text(HEADER + "drt: ki 33.81 7\ndrt: a0 22.54 2\n")
    assert float(value(f"wire_length_um {tmp_path / 'wl.txt'}")) == pytest.approx(56.35)


def test_wire_length_missing_fails(tmp_path: Path) -> None:
    run = tcl(f"wire_length_um {tmp_path / 'none.txt'}")
    assert run.returncode != 0 and "no wire-length report" in run.stderr


@pytest.mark.parametrize("text", [
    "drt: a0 22.54 2\n",                     # no header
    HEADER + "drt: a0 long 2\n",             # length not a number
    HEADER + "drt: a0 22.54\n",              # a field short
])
def test_wire_length_garbled_fails(tmp_path: Path, text: str) -> None:
    (tmp_path / "wl.txt").write_text(text)
    run = tcl(f"wire_length_um {tmp_path / 'wl.txt'}")
    assert run.returncode != 0
