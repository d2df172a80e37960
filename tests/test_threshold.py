"""Threshold step: each netlist checked at switch level against its threshold function, on a copy."""
from __future__ import annotations

import dataclasses
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ignel import switch, threshold
from ignel.netlist import Cell, Device, cell_path
from ignel.rules import load as load_rules

ROOT = Path(__file__).resolve().parent.parent
TH12, TH22, TH22N, TH34W2 = "ignel_ncl__th12_1", "ignel_ncl__th22_1", "ignel_ncl__th22n_1", "ignel_ncl__th34w2_1"
INV = "ignel_ncl__inv_1"
ALL = list(threshold.LEAVES) + list(threshold.FILLS)


@pytest.fixture
def root(tmp_path: Path) -> Path:
    """A copy of the committed cells and planted faults in a temporary folder."""
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    shutil.copytree(ROOT / "tests" / "faults", tmp_path / "tests" / "faults")
    return tmp_path


def edit(root: Path, cell: str, change) -> Path:
    """Rewrite cells/<cell>.spice of the copy through change(text)."""
    path = cell_path(cell, root)
    path.write_text(change(path.read_text()))
    return path


def planted(root: Path, name: str) -> None:
    """Apply tests/faults/<name>.patch to the copy (patch -p1)."""
    patch = root / "tests" / "faults" / f"{name}.patch"
    done = subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=root, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def run(root: Path, *cells: str, capsys: pytest.CaptureFixture) -> tuple[int, list[str], list[str]]:
    """python -m ignel threshold --check on the copy: (exit code, stdout lines, stderr lines)."""
    code = threshold.main(["--check", "--root", str(root), *cells])
    out, err = capsys.readouterr()
    return code, out.splitlines(), err.splitlines()


def swap_gates(text: str, a: str, b: str) -> str:
    """Exchange two gate nets in every transistor line."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "XM" and words[2] in (a, b):
            words[2] = b if words[2] == a else a
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- the committed cells


@pytest.mark.parametrize("cell", ALL)
def test_committed_cell_passes(root: Path, cell: str) -> None:
    assert threshold.check(cell, root) == []


def test_all_pass_and_exit_0(root: Path, capsys: pytest.CaptureFixture) -> None:
    code, out, err = run(root, "--all", capsys=capsys)
    assert (code, err) == (0, [])
    assert out == [f"{cell_path(c, root)}: ok" for c in ALL]


def test_committed_cells_equal_their_generator() -> None:
    for cell in ALL:
        assert cell_path(cell, ROOT).read_text() == threshold.subckt(cell), cell


# ---------------------------------------------------------------- wrong netlists fail


def test_th22n_with_rst_swapped_with_a_fails(root: Path, capsys: pytest.CaptureFixture) -> None:
    path = edit(root, TH22N, lambda t: swap_gates(t, "A", "RST"))
    code, _, err = run(root, TH22N, capsys=capsys)
    assert code == 1 and len(err) == 1
    assert re.match(re.escape(f"{path}: ") + r"A=[01] B=[01] RST=[01] after A=[01] B=[01] RST=[01] \(Y=[01]\): ", err[0]), err


def test_th34w2_weight_swap_fails(root: Path, capsys: pytest.CaptureFixture) -> None:
    planted(root, "th34w2_weight_swap")
    code, _, err = run(root, TH34W2, capsys=capsys)
    assert code == 1 and len(err) == 1
    assert err[0].startswith(f"{cell_path(TH34W2, root)}: A=") and "the function gives" in err[0], err


def test_pull_up_and_pull_down_on_together_is_a_fight(root: Path, capsys: pytest.CaptureFixture) -> None:
    # TH12's pull-up made parallel: at A=1 B=0 the nfet on A and the pfet on B both hold Z
    edit(root, TH12, lambda t: t.replace("XP1 Z A p1", "XP1 Z A VPWR").replace("XP2 p1 B", "XP2 Z B"))
    code, _, err = run(root, TH12, capsys=capsys)
    assert code == 1 and len(err) == 1
    assert "fight on Z" in err[0] and str(cell_path(TH12, root)) in err[0], err


def test_on_device_between_the_rails_is_a_fight(root: Path) -> None:
    # an nfet on A straight from VPWR to VGND: no net between, the rails themselves fight at A=1
    edit(root, INV, lambda t: t.replace(".ends", "XN2 VPWR A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends"))
    problems = threshold.check(INV, root)
    assert len(problems) == 1 and "A=1 from no charge: fight through XN2: on between VPWR and VGND" in problems[0], problems


def test_on_device_shorting_an_input_to_a_rail_is_a_fight(root: Path) -> None:
    # a pfet on B from input A to VGND: on at B=0, it fights A's driver whenever A=1
    edit(root, TH12, lambda t: t.replace(".ends", "XP9 A B VGND VPWR sky130_fd_pr__pfet_01v8 w=0.63 l=0.15\n.ends"))
    problems = threshold.check(TH12, root)
    assert len(problems) == 1 and "fight through XP9: on between A and VGND" in problems[0], problems


@pytest.mark.parametrize("wrong", ["B A Y VPWR VGND", "A B VPWR Y VGND", "A B Y VGND VPWR", "A B Y VPWR"])
def test_ports_out_of_order_fail(root: Path, wrong: str, capsys: pytest.CaptureFixture) -> None:
    path = edit(root, TH22, lambda t: t.replace(f".subckt {TH22} A B Y VPWR VGND", f".subckt {TH22} {wrong}"))
    code, _, err = run(root, TH22, capsys=capsys)
    assert code == 1
    assert err == [f"{path}: ports {wrong}, expected A B Y VPWR VGND"]


def test_port_no_device_uses_fails_in_the_reader(root: Path, capsys: pytest.CaptureFixture) -> None:
    # an extra port X: the netlist reader refuses it before the port order is looked at
    path = edit(root, TH22, lambda t: t.replace(f".subckt {TH22} A B Y VPWR VGND", f".subckt {TH22} A B Y VPWR VGND X"))
    code, _, err = run(root, TH22, capsys=capsys)
    assert code == 1
    assert err == [f"{path}:3: port X of {TH22} is used by no device"]


def test_fill_ports_out_of_order_fail(root: Path, capsys: pytest.CaptureFixture) -> None:
    fill = "ignel_ncl__fill_1"
    path = edit(root, fill, lambda t: t.replace("VPWR VGND", "VGND VPWR"))
    assert run(root, fill, capsys=capsys)[2] == [f"{path}: ports VGND VPWR, expected VPWR VGND"]


def test_fill_with_a_device_fails(root: Path) -> None:
    fill = "ignel_ncl__fill_2"
    edit(root, fill, lambda t: t.replace(".ends", "XN1 VGND VPWR VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends"))
    assert threshold.check(fill, root) == [f"{cell_path(fill, root)}: a fill leaf holds 1 device(s), expected none"]


def test_gate_on_an_undriven_net_fails(root: Path) -> None:
    # the inverter's nfet gated by Q, a net nothing drives: the netlist reader refuses it, naming the line
    # (the switch level's own "no value" case is in tests of ignel.switch)
    edit(root, INV, lambda t: t.replace("XN1 Y A VGND", "XN1 Y Q VGND"))
    problems = threshold.check(INV, root)
    assert len(problems) == 1 and f"{cell_path(INV, root)}:" in problems[0]
    assert "net Q, the gate of XN1, is not a port of ignel_ncl__inv_1 and no device drives it" in problems[0]


def test_output_never_driven_high_fails(root: Path) -> None:
    edit(root, INV, lambda t: t.replace("XP1 Y A VPWR", "XP1 Q A VPWR"))
    problems = threshold.check(INV, root)
    assert problems == [f"{cell_path(INV, root)}: no input vector drives Y to 1 from no charge;"
                        " first undriven (A=0 from no charge: no value on Y)"], problems


def test_subcircuit_of_another_name_fails(root: Path) -> None:
    edit(root, INV, lambda t: t.replace(f".subckt {INV}", ".subckt other"))
    assert threshold.check(INV, root) == [f"{cell_path(INV, root)}: subcircuit other, expected {INV}"]


# ---------------------------------------------------------------- a hold dropped: charge holds here


def test_th22_hold_drop_passes_the_function_check(root: Path) -> None:
    """TH22 without its hold1 nfet on A still gives its function at switch level, and so is drawn.

    At A=1 B=0 entered from DATA (Y=1) nothing joins Z to a rail, and Z keeps its charge (0), so Y stays 1:
    switch level keeps charge. Whether that state holds under leakage is the hold bench's question
    (benches/hold.py under 1 uA on Z, spec row held_th22_A_data), which must see the fault fail.
    """
    planted(root, "th22_hold_drop")
    assert "XN3" not in cell_path(TH22, root).read_text()
    assert threshold.check(TH22, root) == []


# ---------------------------------------------------------------- limits


def chain(n: int) -> Cell:
    """A chain of n inverters from A to Y (nets q1 .. q(n-1) between)."""
    nets = ["A"] + [f"q{i}" for i in range(1, n)] + ["Y"]
    devices = []
    for i, (a, y) in enumerate(zip(nets, nets[1:]), start=1):
        devices.append(Device(f"XP{i}", "p", y, a, "VPWR", 0.63, 0.15))
        devices.append(Device(f"XN{i}", "n", y, a, "VGND", 0.42, 0.15))
    return Cell("chain", ["A", "Y", "VPWR", "VGND"], devices)


@pytest.mark.parametrize("n", [1, 3, 6])
def test_inverter_chain_settles_in_exactly_n_rounds(n: int) -> None:
    cell = chain(n)
    rails = {"VPWR": 1, "VGND": 0}
    before, _ = switch.settle(cell, {**rails, "A": 0}, {})
    after, used = switch.settle(cell, {**rails, "A": 1}, before, rounds=n)
    assert used == n and after["Y"] == (n + 1) % 2
    with pytest.raises(switch.SwitchError, match=f"not settled within {n - 1} rounds"):
        switch.settle(cell, {**rails, "A": 1}, before, rounds=n - 1)


def test_th22n_needs_four_rounds(root: Path) -> None:
    assert threshold.check(TH22N, root, rounds=4) == []
    problems = threshold.check(TH22N, root, rounds=3)
    assert len(problems) == 1 and problems[0].endswith("not settled within 3 rounds"), problems


def test_th34w2_holds_393_states(root: Path) -> None:
    assert threshold.check(TH34W2, root, states=393) == []
    assert threshold.check(TH34W2, root, states=392) == [f"{cell_path(TH34W2, root)}: more than 392 settled states"]


def test_ring_that_never_settles_fails() -> None:
    # n1 = NAND(A, n3), n2 = !n1, n3 = !n2, Y = !n3: at A=1 the ring of three oscillates
    def inv(i: int, a: str, y: str) -> list[Device]:
        return [Device(f"XP{i}", "p", y, a, "VPWR", 0.63, 0.15), Device(f"XN{i}", "n", y, a, "VGND", 0.42, 0.15)]

    nand = [Device("XP0", "p", "n1", "A", "VPWR", 0.63, 0.15), Device("XP9", "p", "n1", "n3", "VPWR", 0.63, 0.15),
            Device("XN0", "n", "n1", "A", "m", 0.42, 0.15), Device("XN9", "n", "m", "n3", "VGND", 0.42, 0.15)]
    ring = Cell("ring", ["A", "Y", "VPWR", "VGND"], nand + inv(1, "n1", "n2") + inv(2, "n2", "n3") + inv(3, "n3", "Y"))
    rails = {"VPWR": 1, "VGND": 0}
    before, _ = switch.settle(ring, {**rails, "A": 0}, {})
    assert (before["n1"], before["n3"], before["Y"]) == (1, 1, 0)
    with pytest.raises(switch.SwitchError, match=f"not settled within {switch.ROUNDS} rounds"):
        switch.settle(ring, {**rails, "A": 1}, before)


# ---------------------------------------------------------------- missing or garbled input, command line


def test_missing_file_fails(root: Path, capsys: pytest.CaptureFixture) -> None:
    cell_path(INV, root).unlink()
    code, _, err = run(root, INV, capsys=capsys)
    assert (code, err) == (1, [f"{cell_path(INV, root)}: no such SPICE file"])


def test_garbled_line_fails(root: Path, capsys: pytest.CaptureFixture) -> None:
    edit(root, TH22, lambda t: t.replace("XN5 n2 Y VGND VGND", "XN5 n2 Y VGND"))
    code, _, err = run(root, TH22, capsys=capsys)
    assert code == 1 and len(err) == 1 and err[0].startswith(f"{cell_path(TH22, root)}:"), err
    assert "drain gate source bulk model" in err[0]


def test_unknown_cell_fails(root: Path, capsys: pytest.CaptureFixture) -> None:
    code, _, err = run(root, "nokit_cell", capsys=capsys)
    assert (code, err) == (1, [f"{cell_path('nokit_cell', root)}: nokit_cell is not a leaf of ignel.threshold"])


def test_one_line_per_failing_cell(root: Path, capsys: pytest.CaptureFixture) -> None:
    edit(root, TH12, lambda t: t.replace("XP1 Z A p1", "XP1 Z A VPWR").replace("XP2 p1 B", "XP2 Z B"))
    planted(root, "th34w2_weight_swap")
    code, out, err = run(root, TH12, INV, TH34W2, capsys=capsys)
    assert code == 1 and out == [f"{cell_path(INV, root)}: ok"]
    assert [line.split(":")[0] for line in err] == [str(cell_path(TH12, root)), str(cell_path(TH34W2, root))]


def test_check_without_a_cell_is_a_usage_error(root: Path) -> None:
    with pytest.raises(SystemExit) as done:
        threshold.main(["--check", "--root", str(root)])
    assert done.value.code == 2


def test_command_line_fails_without_traceback(root: Path) -> None:
    edit(root, TH22N, lambda t: swap_gates(t, "A", "RST"))
    done = subprocess.run([sys.executable, "-m", "ignel", "threshold", "--check", "--root", str(root), TH22N],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and "Traceback" not in done.stderr
    assert done.stderr.startswith(f"{cell_path(TH22N, root)}: ") and done.stderr.count("\n") == 1


# ---------------------------------------------------------------- sizings

# TH22N's devices by network, written out from reading cells/ignel_ncl__th22n_1.spice
TH22N_NETWORKS = {
    "XP1": "inv_p", "XN1": "inv_n",                      # the RST inverter (RB = !RST)
    "XN2": "set_n", "XN3": "set_n", "XN7": "set_n",      # set: A and B in series, then the series RB nfet
    "XN4": "hold_n", "XN5": "hold_n", "XN6": "hold_n",   # hold1: A or B, in series with Y
    "XP2": "reset_p", "XP3": "reset_p", "XP7": "reset_p",  # reset: A and B in series, and the parallel RB pfet
    "XP4": "hold_p", "XP5": "hold_p", "XP6": "hold_p",   # hold0: A or B, in series with Y
    "XP8": "inv_p", "XN8": "inv_n",                      # the output inverter
}
DISTINCT = threshold.Sizing(set_n=0.5, hold_n=0.55, reset_p=0.6, hold_p=0.65, inv_n=0.7, inv_p=0.75, tracks=12)


def test_th22n_devices_take_their_networks_widths(monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.setitem(threshold.SIZINGS, "distinct", DISTINCT)
    text = threshold.subckt(TH22N, "distinct")
    found = {w[0]: float(re.search(r"w=([\d.]+)", line)[1]) for line in text.splitlines() if (w := line.split()) and w[0][0] == "X"}
    assert found == {name: getattr(DISTINCT, field) for name, field in TH22N_NETWORKS.items()}
    assert text.splitlines()[0] == (f"* {TH22N}: written by ignel.threshold (python -m ignel threshold --all --sizing distinct) at sizing "
                                    "distinct (set 0.5, hold1 0.55, reset 0.6, hold0 0.65, inverter 0.7/0.75 um n/p, for 12 tracks); do not edit")


def test_cells_written_at_a_sizing_pass_the_switch_check(root: Path) -> None:
    assert threshold.main(["--sizing", "schematic", "--root", str(root), TH22N, TH34W2]) == 0
    assert " at sizing schematic (set 0.63, hold1 0.42, reset 1, " in cell_path(TH22N, root).read_text()
    assert threshold.check(TH22N, root) == [] and threshold.check(TH34W2, root) == []


def test_unknown_sizing_fails_naming_the_choices(tmp_path: Path, capsys: pytest.CaptureFixture) -> None:
    assert threshold.main(["--all", "--sizing", "nokit", "--root", str(tmp_path)]) == 1
    err = capsys.readouterr().err.splitlines()
    assert err == [f"ignel threshold: no sizing 'nokit' (sizings: {', '.join(threshold.SIZINGS)})"]
    assert not (tmp_path / "cells").exists()
    with pytest.raises(threshold.SizingError, match="sizings: today_12, today_10"):
        threshold.subckt(TH22N, "nokit")


@pytest.mark.parametrize("field", ["set_n", "hold_n", "reset_p", "hold_p", "inv_n", "inv_p"])
def test_width_just_below_difftap_2_is_refused(field: str) -> None:
    r = load_rules(ROOT / "rules" / "sky130A.toml")
    threshold.check_widths("edge", dataclasses.replace(DISTINCT, **{field: 0.42}), r)
    with pytest.raises(threshold.SizingError, match=re.escape(f"sizing edge: {field} = 0.415 um is below difftap.2 (0.42 um)")):
        threshold.check_widths("edge", dataclasses.replace(DISTINCT, **{field: 0.415}), r)


def test_width_off_the_grid_is_refused() -> None:
    r = load_rules(ROOT / "rules" / "sky130A.toml")
    threshold.check_widths("edge", dataclasses.replace(DISTINCT, inv_p=0.635), r)
    with pytest.raises(threshold.SizingError, match=re.escape("sizing edge: inv_p = 0.632 um is off the 0.005 um grid")):
        threshold.check_widths("edge", dataclasses.replace(DISTINCT, inv_p=0.632), r)


def test_refused_width_writes_nothing(tmp_path: Path, monkeypatch: pytest.MonkeyPatch, capsys: pytest.CaptureFixture) -> None:
    monkeypatch.setitem(threshold.SIZINGS, "narrow", dataclasses.replace(DISTINCT, set_n=0.4))
    monkeypatch.chdir(ROOT)
    assert threshold.main(["--all", "--sizing", "narrow", "--root", str(tmp_path)]) == 1
    assert capsys.readouterr().err == "ignel threshold: sizing narrow: set_n = 0.4 um is below difftap.2 (0.42 um)\n"
    assert not (tmp_path / "cells").exists()


def test_every_named_sizing_passes_the_rule_table() -> None:
    r = load_rules(ROOT / "rules" / "sky130A.toml")
    for name, size in threshold.SIZINGS.items():
        threshold.check_widths(name, size, r)
    assert threshold.CHOSEN in threshold.SIZINGS


def test_chosen_sizing_is_for_the_rule_tables_height() -> None:
    from ignel import rules
    assert threshold.sizing(threshold.CHOSEN).tracks == rules.load(ROOT / "rules" / "sky130A.toml").row_tracks()


@pytest.mark.parametrize("wide", ("set_n", "hold_n", "inv_n"))
def test_row_widths_take_the_widest_of_each_kind(wide: str) -> None:
    base = threshold.Sizing(set_n=0.42, hold_n=0.42, reset_p=0.63, hold_p=0.42, inv_n=0.42, inv_p=0.64, tracks=10)
    assert dataclasses.replace(base, **{wide: 0.69}).row_widths() == (0.69, 0.64)
    assert dataclasses.replace(base, reset_p=0.98).row_widths() == (0.42, 0.98)


def test_fill_of_a_sizing_for_another_height_is_refused(tmp_path: Path) -> None:
    from ignel import draw, rules
    table = (ROOT / "rules" / "sky130A.toml").read_text()
    height = threshold.sizing(threshold.CHOSEN).tracks
    other = tmp_path / "sky130A.toml"
    other.write_text(table.replace(f"row_tracks = {height} ", f"row_tracks = {height + 1} "))
    with pytest.raises(draw.DrawError, match=f"is for {height} tracks, the rule table's row_tracks is {height + 1}"):
        draw.draw_fill("ignel_ncl__fill_1", 1, rules.load(other))
