"""Hold path hand check (benches/hold_path.py, benches/hold_path.sp): width check, log parsing, figures, script."""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import pytest

import bench_module

ROOT = Path(__file__).resolve().parent.parent
LOG = "Circuit: * TH22 hold1 path alone\nz_mv = 4.800256e+00\nn2_mv = 2.397361e+00\n"


hold_path = bench_module.load("hold_path")


def test_deck_is_plain_ngspice_with_the_kit_nfet() -> None:
    text = hold_path.DECK.read_text()
    assert text.startswith("* TH22 hold1 path alone")
    assert text.count("sky130_fd_pr__nfet_01v8 w={w_um} l=0.15") == 2
    assert '.include "header.spice"' in text


def test_deck_width_is_the_leaf_width() -> None:
    widths = hold_path.cell_widths_um(ROOT / "cells" / f"{hold_path.CELL}.spice")
    hold_path.check_width(hold_path.deck_width_um(hold_path.DECK.read_text()), widths)


@pytest.mark.parametrize("deck_um, cell_um", [(0.63, {"XN3": 0.6311, "XN5": 0.63}), (0.6311, {"XN3": 0.63, "XN5": 0.6311}),
                                             (0.63, {"XN3": 0.63, "XN5": 0.42})])
def test_width_just_past_1_nm_fails_either_way(deck_um: float, cell_um: dict[str, float]) -> None:
    with pytest.raises(hold_path.HoldPathError, match="w_um"):
        hold_path.check_width(deck_um, cell_um)


@pytest.mark.parametrize("deck_um, cell_um", [(0.63, {"XN3": 0.6309, "XN5": 0.63}), (0.6309, {"XN3": 0.63, "XN5": 0.63})])
def test_width_within_1_nm_passes(deck_um: float, cell_um: dict[str, float]) -> None:
    hold_path.check_width(deck_um, cell_um)


@pytest.mark.parametrize("text, message", [("* no width\n", "0 times"), (".param w_um = 0.63\n.param w_um = 0.42\n", "2 times"),
                                           (".param w_um = wide\n", "no number")])
def test_deck_width_missing_repeated_or_garbled_fails(text: str, message: str) -> None:
    with pytest.raises(hold_path.HoldPathError, match=message):
        hold_path.deck_width_um(text)


def test_cell_without_a_path_device_fails(tmp_path: Path) -> None:
    text = (ROOT / "cells" / f"{hold_path.CELL}.spice").read_text()
    path = tmp_path / "cell.spice"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("XN5 ")) + "\n")
    with pytest.raises(hold_path.HoldPathError, match="XN5"):
        hold_path.cell_widths_um(path)


def test_parse_and_figures() -> None:
    values = hold_path.parse(LOG)
    assert values == {"z_mv": pytest.approx(4.800256), "n2_mv": pytest.approx(2.397361)}
    found = dict(hold_path.figures(values))
    assert found["r_xn3_kohm"] == pytest.approx(2.402895) and found["r_xn5_kohm"] == pytest.approx(2.397361)
    # the drain-source voltage of each device, not the node voltage: swapping the nodes changes both
    swapped = dict(hold_path.figures({"z_mv": 2.397361, "n2_mv": 4.800256}))
    assert swapped["r_xn3_kohm"] < 0 and swapped["r_xn5_kohm"] == pytest.approx(4.800256)


@pytest.mark.parametrize("log, message", [
    (LOG.replace("n2_mv = 2.397361e+00\n", ""), "no n2_mv"),
    (LOG + "z_mv = 4.8e+00\n", "twice"),
    (LOG.replace("4.800256e+00", "nan"), "not a finite"),
    (LOG.replace("4.800256e+00", "4.8e+00mV"), "no number"),
    (LOG + "Error: unknown subckt: sky130_fd_pr__nfet_01v8\n", "ngspice"),
])
def test_parse_fails_on_missing_repeated_or_garbled(log: str, message: str) -> None:
    with pytest.raises(hold_path.HoldPathError, match=message):
        hold_path.parse(log)


def _script(tmp_path: Path, log: str, code: int = 0, reads_init: bool = True, header: bool = True):
    """benches/hold_path.py with a stand-in ngspice that prints the given log (and the .spiceinit's echo)."""
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    (tmp_path / "given.log").write_text(log)
    init = "[ -f .spiceinit ] && sed -n 's/^echo //p' .spiceinit\n" if reads_init else ""
    fake.write_text(f"#!/bin/sh\n{init}cat '{tmp_path / 'given.log'}'\nexit {code}\n")
    fake.chmod(0o755)
    if header:
        (tmp_path / "header.spice").write_text(".param vdd=1.6\n")
    environment = dict(os.environ, PATH=f"{fake.parent}:{os.environ['PATH']}")
    return subprocess.run([sys.executable, str(ROOT / "benches" / "hold_path.py"), "--header", str(tmp_path / "header.spice"),
                           "--out", str(tmp_path / "run")], cwd=ROOT, env=environment, capture_output=True, text=True, check=False)


def test_script_prints_figures(tmp_path: Path) -> None:
    done = _script(tmp_path, LOG)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["z_mv = 4.8003", "n2_mv = 2.3974", "r_xn3_kohm = 2.4029", "r_xn5_kohm = 2.3974"]
    assert (tmp_path / "run" / "header.spice").read_text() == ".param vdd=1.6\n"


@pytest.mark.parametrize("case, message", [("no header", "no header"), ("ngspice fails", "exited with 1"),
                                           ("no spiceinit", "one thread"), ("no figure", "no z_mv")])
def test_script_fails(tmp_path: Path, case: str, message: str) -> None:
    done = {
        "no header": lambda: _script(tmp_path, LOG, header=False),
        "ngspice fails": lambda: _script(tmp_path, LOG, code=1),
        "no spiceinit": lambda: _script(tmp_path, LOG, reads_init=False),
        "no figure": lambda: _script(tmp_path, "Circuit: * TH22 hold1 path alone\n"),
    }[case]()
    assert done.returncode != 0 and message in done.stderr and "hold path failed" in done.stderr
    assert "z_mv" not in done.stdout
