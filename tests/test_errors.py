"""Bad input: one line on stderr naming the file, line or field, exit 1, no traceback and nothing written.

Each case copies cells/ and rules/ into a temporary folder, breaks one thing and runs the command line
there (python3 -m ignel ..., and make where make is the entry).
"""
from __future__ import annotations

import importlib
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import gdstk
import pytest

from ignel import cli, draw, netlist, order as order_mod, route, rules, spec
from ignel.views import write
from test_route import INV, LEAVES, ROOT, TH22, leaf

FILLS = ("ignel_ncl__fill_1", "ignel_ncl__fill_2", "ignel_ncl__fill_4")
TABLE = Path("rules") / "sky130A.toml"


def copy(tmp_path: Path) -> Path:
    """A working folder with the committed cells/ and rules/."""
    for folder in ("cells", "rules"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path


def edit(path: Path, old: str, new: str) -> None:
    """Replace one piece of text that must be there."""
    text = path.read_text()
    assert text.count(old) == 1, (path, old)
    path.write_text(text.replace(old, new))


def files(folder: Path) -> dict[str, int]:
    """Every file under folder, with its modification time."""
    return {str(p.relative_to(folder)): p.stat().st_mtime_ns for p in folder.rglob("*") if p.is_file()}


def env(**changed: str | None) -> dict[str, str]:
    """This process's environment with the worktree's ignel first; a None value unsets the variable."""
    out = {**os.environ, "PYTHONPATH": str(ROOT)}
    for key, value in changed.items():
        if value is None:
            out.pop(key, None)
        else:
            out[key] = value
    return out


def ignel(folder: Path, *args: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "ignel", *args], cwd=folder, env=env(), capture_output=True, text=True)


# progress lines of the long steps (draw, route, order, char), printed on stderr before any error
PROGRESS = re.compile(r"^(draw \S+: |route \S+: |order \d+/\d+ \S+: |char \S+ \S+ \S+: ngspice$)")


def refused(folder: Path, args: tuple[str, ...], *named: str) -> str:
    """Run one command; it must exit 1 with one stderr line naming each of `named`, and write no file."""
    before = files(folder)
    run = ignel(folder, *args)
    lines = [line for line in run.stderr.strip().splitlines() if not PROGRESS.match(line)]
    assert run.returncode == 1, (args, run.returncode, run.stderr)
    assert "Traceback" not in run.stderr, run.stderr
    assert len(lines) == 1, run.stderr
    for text in named:
        assert text in lines[0], (text, lines[0])
    assert files(folder) == before, sorted(set(files(folder)) - set(before))
    return lines[0]


# every command that reads a leaf's netlist
READERS = (("draw", INV), ("order", INV), ("views", "lef", INV), ("views", "cdl", INV), ("views", "verilog", INV),
           ("views", "datasheet", INV))
READERS_TH22 = tuple(args[:-1] + (TH22,) for args in READERS)


# ---------------------------------------------------------------- the netlist


@pytest.mark.parametrize("args", READERS, ids=" ".join)
def test_width_below_difftap2(tmp_path: Path, args: tuple[str, ...]) -> None:
    folder = copy(tmp_path)
    edit(folder / "cells" / f"{INV}.spice", "w=0.63", "w=0.30")
    refused(folder, args, f"cells/{INV}.spice:5:", "XN1 w=0.3 um", "difftap.2")


@pytest.mark.parametrize("args", READERS, ids=" ".join)
def test_length_not_poly1a(tmp_path: Path, args: tuple[str, ...]) -> None:
    folder = copy(tmp_path)
    edit(folder / "cells" / f"{INV}.spice", "w=0.64 l=0.15", "w=0.64 l=0.18")
    refused(folder, args, f"cells/{INV}.spice:4:", "XP1 l=0.18 um", "poly.1a")


@pytest.mark.parametrize("args", READERS_TH22, ids=" ".join)
def test_gate_port_missing(tmp_path: Path, args: tuple[str, ...]) -> None:
    folder = copy(tmp_path)
    edit(folder / "cells" / f"{TH22}.spice", f".subckt {TH22} A B Y", f".subckt {TH22} A Y")
    refused(folder, args, f"cells/{TH22}.spice:5:", "net B, the gate of XN2, is not a port")


@pytest.mark.parametrize("args", READERS_TH22, ids=" ".join)
def test_port_no_device_uses(tmp_path: Path, args: tuple[str, ...]) -> None:
    folder = copy(tmp_path)
    edit(folder / "cells" / f"{TH22}.spice", f".subckt {TH22} A B Y", f".subckt {TH22} A B C Y")
    refused(folder, args, f"cells/{TH22}.spice:3:", "port C of", "used by no device")


@pytest.mark.parametrize("args", READERS, ids=" ".join)
def test_unknown_model(tmp_path: Path, args: tuple[str, ...]) -> None:
    folder = copy(tmp_path)
    edit(folder / "cells" / f"{INV}.spice", "VGND sky130_fd_pr__nfet_01v8", "VGND nokit_nfet")
    refused(folder, args, f"cells/{INV}.spice:5:", "unknown model 'nokit_nfet'")


@pytest.mark.parametrize("args", READERS, ids=" ".join)
def test_missing_ends(tmp_path: Path, args: tuple[str, ...]) -> None:
    folder = copy(tmp_path)
    edit(folder / "cells" / f"{INV}.spice", ".ends\n", "")
    refused(folder, args, f"cells/{INV}.spice:", f"{INV} has no .ends")


# ---------------------------------------------------------------- the rule table

# every command that reads the rule table (a fill leaf is drawn from the table alone)
TABLE_READERS = (("draw", INV), ("draw", FILLS[0]), ("order", INV), ("views", "site"), ("views", "cdl", INV))


@pytest.mark.parametrize("args", TABLE_READERS, ids=" ".join)
def test_rule_not_a_number(tmp_path: Path, args: tuple[str, ...]) -> None:
    folder = copy(tmp_path)
    edit(folder / TABLE, '"difftap.2" = 0.42', '"difftap.2" = "0.42 um"')
    refused(folder, args, str(TABLE), "difftap.2", "is not a number")


@pytest.mark.parametrize("args", TABLE_READERS, ids=" ".join)
def test_rule_table_syntax_error(tmp_path: Path, args: tuple[str, ...]) -> None:
    folder = copy(tmp_path)
    line = 1 + (folder / TABLE).read_text().splitlines().index('"li.3" = 0.17           # li1 to li1')
    edit(folder / TABLE, '"li.3" = 0.17 ', '"li.3" = 0.17.2 ')
    refused(folder, args, f"{TABLE}:{line}:", "not TOML")


@pytest.mark.parametrize("args", TABLE_READERS, ids=" ".join)
def test_rule_table_missing(tmp_path: Path, args: tuple[str, ...]) -> None:
    folder = copy(tmp_path)
    (folder / TABLE).unlink()
    refused(folder, args, f"{TABLE}: no rule table")


def write_table(tmp_path: Path, old: str, new: str) -> Path:
    path = tmp_path / "sky130A.toml"
    path.write_text((ROOT / TABLE).read_text())
    if old:
        edit(path, old, new)
    return path


@pytest.mark.parametrize("value,ok", (("0.0", True), ("0", True), ("-0.005", False), ('"0.42"', False), ("true", False),
                                      ("nan", False), ("inf", False), ("[0.42]", False)))
def test_rule_value_must_be_a_number(tmp_path: Path, value: str, ok: bool) -> None:
    path = write_table(tmp_path, '"difftap.2" = 0.42', f'"difftap.2" = {value}')
    if ok:
        assert rules.load(path).value("difftap.2") == 0
    else:
        with pytest.raises(rules.RuleError, match=re.escape(f"{path}: [width] difftap.2 = ")):
            rules.load(path)


@pytest.mark.parametrize("value,ok", (("0.005", True), ("0", False), ('"fine"', False)))
def test_grid_value_must_be_a_positive_number(tmp_path: Path, value: str, ok: bool) -> None:
    path = write_table(tmp_path, "manufacturing_um = 0.005", f"manufacturing_um = {value}")
    if ok:
        assert rules.load(path).grid("manufacturing_um") == 0.005
    else:
        with pytest.raises(rules.RuleError, match=re.escape(f"{path}: [grid] manufacturing_um = ")):
            rules.load(path)


def test_syntax_error_at_the_end_names_the_last_line(tmp_path: Path) -> None:
    path = write_table(tmp_path, "", "")
    path.write_text(path.read_text() + '"poly.9" =')  # no value and no newline: TOML stops at the end of the file
    last = len(path.read_text().splitlines())
    with pytest.raises(rules.RuleError, match=re.escape(f"{path}:{last}: not TOML: Invalid value (at the end of the file)")):
        rules.load(path)


@pytest.mark.parametrize("old,new,message", (
    ("[extension]", "[extensions]", "unknown table [extensions]"),
    ('"poly.8" = 0.13', '"poly.8" = 0.13\n"li.1" = 0.17', "rule li.1 stands in two tables"),
    ("\n[grid]\n", "\nextension = 0.13\n[grid]\n", "extension is 0.13, not a table [extension]"),
))
def test_table_layout_is_checked(tmp_path: Path, old: str, new: str, message: str) -> None:
    path = write_table(tmp_path, old, new)
    if old == "\n[grid]\n":
        edit(path, "[extension]\n", "")  # its rule then stands under [enclosure]; the key extension is a number
    with pytest.raises(rules.RuleError, match=re.escape(f"{path}: {message}")):
        rules.load(path)


def test_table_that_is_not_text(tmp_path: Path) -> None:
    path = tmp_path / "sky130A.toml"
    path.write_bytes(b"\xff\xfe\x00garbled")
    with pytest.raises(rules.RuleError, match=re.escape(f"{path}: not a text file")):
        rules.load(path)


def test_rule_error_reads_plainly() -> None:
    """RuleError is no KeyError: its text carries no quotes around the message."""
    with pytest.raises(rules.RuleError) as caught:
        rules.load().value("nokit.1")
    assert str(caught.value) == f"{TABLE}: no rule nokit.1"
    assert not isinstance(caught.value, KeyError)


def test_every_rule_in_the_table_is_read(monkeypatch: pytest.MonkeyPatch, tmp_path: Path) -> None:
    """The names asked of Rules while leaves are read, checked against their order, drawn, the fills and site drawn,
    and the slice spec read."""
    with (ROOT / TABLE).open("rb") as handle:
        table = tomllib.load(handle)
    listed = {name for group in table.values() for name in group}
    asked: set[str] = set()
    value, grid = rules.Rules.value, rules.Rules.grid
    monkeypatch.setattr(rules.Rules, "value", lambda self, name: asked.add(name) or value(self, name))
    monkeypatch.setattr(rules.Rules, "grid", lambda self, name: asked.add(name) or grid(self, name))
    for name in LEAVES:
        lf = leaf(name)
        cell = netlist.read(netlist.cell_path(name, ROOT))
        order_mod.check(cell, lf.order)
        route.frame_for(cell, lf.order)  # the route step's frame: poly contact tracks by licon.14 and licon.9
        draw.draw(cell, lf.order, lf.route)
    for name in FILLS:
        netlist.read(netlist.cell_path(name, ROOT), empty=True)
        draw.draw_fill(name, int(name[-1]))
    write.site(tmp_path)
    slice_spec = spec.read(ROOT / "specs" / "add4.toml", ROOT / "lef")
    from ignel import slice as bitslice
    from ignel.views import placed
    for net, strap in slice_spec.straps.items():  # the strap vias and edge keep-outs of the placed DEF
        placed.strap_via(net, strap.width_um, slice_spec.rail_width_um, rules.load())
    placed.blockages(bitslice.bit_slice(slice_spec.bits), slice_spec, 37260, 6800, rules.load())
    assert asked - listed == set()
    assert listed - asked == set(), "rules in the table that no code reads"


# ---------------------------------------------------------------- the command line


def test_user_error_classes_exist() -> None:
    for module, name in cli.USER_ERRORS:
        assert issubclass(getattr(importlib.import_module(module), name), Exception), (module, name)


@pytest.fixture
def step(monkeypatch: pytest.MonkeyPatch, tmp_path: Path) -> str:
    """A made-up step whose main raises what the test names."""
    (tmp_path / "nokit_step.py").write_text(
        "from ignel.netlist import NetlistError\n"
        "def main(argv):\n"
        "    if argv == ['user']:\n"
        "        raise NetlistError('cells/nokit.spice:3: cannot read line\\n  second part')\n"
        "    if argv == ['bug']:\n"
        "        raise ZeroDivisionError('a bug')\n"
        "    return 0\n")
    monkeypatch.syspath_prepend(str(tmp_path))
    monkeypatch.setitem(cli.STEPS, "nokit", "nokit_step")
    return "nokit"


def test_user_error_is_one_line(step: str, capsys: pytest.CaptureFixture) -> None:
    assert cli.main([step, "user"]) == 1
    assert capsys.readouterr().err == "ignel nokit: cells/nokit.spice:3: cannot read line; second part\n"


def test_other_exception_keeps_its_traceback(step: str) -> None:
    with pytest.raises(ZeroDivisionError):
        cli.main([step, "bug"])
    assert cli.main([step]) == 0


# ---------------------------------------------------------------- make


def make_copy(tmp_path: Path) -> Path:
    """A working folder for make: the Makefile, cells/, rules/, magic/, and the worktree's ignel/ linked in."""
    folder = copy(tmp_path)
    shutil.copy(ROOT / "Makefile", folder)
    shutil.copytree(ROOT / "magic", folder / "magic")
    (folder / "ignel").symlink_to(ROOT / "ignel")
    return folder


def make(folder: Path, target: str, *options: str, **changed: str | None) -> subprocess.CompletedProcess:
    """make in the copy as a user runs it: not a sub-make of a make that runs pytest (make test)."""
    top = {key: None for key in ("MAKELEVEL", "MAKEFLAGS", "MFLAGS", "MAKEFILES")}
    return subprocess.run(["make", "--no-print-directory", *options, target], cwd=folder, env=env(**top, **changed),
                          capture_output=True, text=True)


def make_refused(run: subprocess.CompletedProcess, *named: str) -> str:
    """make stops: one line of ours naming each of `named`, beside make's own '*** ... Error' line."""
    assert run.returncode != 0, run.stdout + run.stderr
    assert "Traceback" not in run.stderr, run.stderr
    ours = [line for line in run.stderr.strip().splitlines() if not line.startswith("make: *** ")]
    assert len(ours) == 1, run.stderr
    for text in named:
        assert text in ours[0], (text, ours[0])
    return ours[0]


@pytest.mark.parametrize("target", (f"build/gds/{INV}.gds", f"build/cdl/{INV}.cdl"))
def test_make_stops_on_a_narrow_device(tmp_path: Path, target: str) -> None:
    folder = make_copy(tmp_path)
    edit(folder / "cells" / f"{INV}.spice", "w=0.63", "w=0.30")
    make_refused(make(folder, target), f"cells/{INV}.spice:5:", "difftap.2")
    assert not (folder / "build").exists() or files(folder / "build") == {}


@pytest.mark.parametrize("pdk,named", ((None, "PDK_ROOT is not set"), ("/nonexistent/nokit", "PDK_ROOT=/nonexistent/nokit holds no sky130A")))
def test_make_mag_needs_the_kit(tmp_path: Path, pdk: str | None, named: str) -> None:
    folder = make_copy(tmp_path)
    mag = f"build/mag/{FILLS[0]}.mag"
    make_refused(make(folder, mag, PDK_ROOT=pdk), mag, named)
    assert (folder / "build" / "gds" / f"{FILLS[0]}.gds").is_file()
    assert not (folder / mag).exists()


def test_make_mag_with_the_kit(tmp_path: Path) -> None:
    """The same target with PDK_ROOT as this machine sets it: the .mag holds the leaf in sky130A."""
    if not os.environ.get("PDK_ROOT"):
        raise AssertionError("PDK_ROOT is not set in the test's environment")
    folder = make_copy(tmp_path)
    run = make(folder, f"build/mag/{FILLS[0]}.mag")
    assert run.returncode == 0, run.stdout + run.stderr
    text = (folder / "build" / "mag" / f"{FILLS[0]}.mag").read_text()
    assert "tech sky130A" in text and "<< nwell >>" in text and "<< metal1 >>" in text


def bad_gds(path: Path, kind: str) -> None:
    """A GDS that mag.tcl must refuse: not GDS at all, a cell with no shape, or shapes on no sky130A layer."""
    path.parent.mkdir(parents=True, exist_ok=True)
    if kind == "garbled":
        path.write_bytes(b"not a GDS stream\n")
        return
    lib = gdstk.Library()
    cell = lib.new_cell(path.stem)
    if kind == "nokit layer":
        cell.add(gdstk.rectangle((0, 0), (1, 1), layer=200, datatype=7))
    lib.write_gds(str(path))


@pytest.mark.parametrize("kind,named", (("garbled", "no cell"), ("empty", "holds no layer of sky130A"),
                                        ("nokit layer", "holds no layer of sky130A")))
def test_make_mag_refuses_a_bad_gds(tmp_path: Path, kind: str, named: str) -> None:
    folder = make_copy(tmp_path)
    gds, mag = folder / "build" / "gds" / f"{FILLS[0]}.gds", f"build/mag/{FILLS[0]}.mag"
    bad_gds(gds, kind)
    make_refused(make(folder, mag, "-o", f"build/gds/{FILLS[0]}.gds"), "mag.tcl:", named)
    assert not (folder / mag).exists()


def magic(folder: Path, **changed: str | None) -> subprocess.CompletedProcess:
    return subprocess.run(["magic", "-dnull", "-noconsole", "-norcfile", str(ROOT / "magic" / "mag.tcl")], cwd=folder,
                          env=env(**changed), capture_output=True, text=True)


@pytest.mark.parametrize("pdk,named", ((None, "PDK_ROOT is not set"), ("", "PDK_ROOT is not set"),
                                       ("/nonexistent/nokit", "PDK_ROOT=/nonexistent/nokit holds no sky130A")))
def test_mag_tcl_needs_the_kit(tmp_path: Path, pdk: str | None, named: str) -> None:
    """mag.tcl loads the kit itself: without it, one line naming PDK_ROOT, and an older .mag is removed."""
    gds = draw.write_gds(draw.draw_fill(FILLS[0], 1).canvas, FILLS[0], tmp_path / f"{FILLS[0]}.gds")
    (tmp_path / "old.mag").write_text("magic\n")
    run = magic(tmp_path, PDK_ROOT=pdk, CELL=FILLS[0], GDS=str(gds), MAG="old.mag")
    ours = [line for line in run.stderr.splitlines() if line.startswith("mag.tcl: ")]
    assert run.returncode == 1 and len(ours) == 1 and ours[0].startswith(f"mag.tcl: {named}"), run.stdout + run.stderr
    assert not (tmp_path / "old.mag").exists()


@pytest.mark.parametrize("missing", ("CELL", "GDS", "MAG"))
def test_mag_tcl_needs_its_variables(tmp_path: Path, missing: str) -> None:
    given = {"CELL": INV, "GDS": str(tmp_path / "x.gds"), "MAG": str(tmp_path / "x.mag")}
    given[missing] = None
    run = magic(tmp_path, **given)
    assert run.returncode == 1 and f"mag.tcl: {missing} is not set" in run.stderr, run.stdout + run.stderr
    assert files(tmp_path) == {}


def test_mag_tcl_refuses_a_missing_gds(tmp_path: Path) -> None:
    run = magic(tmp_path, CELL=INV, GDS=str(tmp_path / "absent.gds"), MAG=str(tmp_path / "x.mag"))
    assert run.returncode == 1 and f"mag.tcl: {tmp_path / 'absent.gds'}: no such GDS file" in run.stderr, run.stderr
    assert files(tmp_path) == {}


def test_mag_tcl_refuses_a_gds_without_the_cell(tmp_path: Path) -> None:
    gds = tmp_path / "other.gds"
    lib = gdstk.Library()
    lib.new_cell("other").add(gdstk.rectangle((0, 0), (1, 1), layer=68, datatype=20))
    lib.write_gds(str(gds))
    run = magic(tmp_path, CELL=INV, GDS=str(gds), MAG=str(tmp_path / "x.mag"))
    assert run.returncode == 1 and f"mag.tcl: {gds}: no cell {INV} after reading" in run.stderr, run.stderr
    assert not (tmp_path / "x.mag").exists()

