"""Order step: CP-SAT solver, check(), break width, crossing nets, command."""
from __future__ import annotations

import dataclasses
from functools import lru_cache
from pathlib import Path

import pytest

from ignel import enumerate as search
from ignel import netlist, order, plan, rules
from ignel.order import OrderError
from ignel.plan import Column, Order, Slot
from ignel.threshold import FIRST_LEAVES

ROOT = Path(__file__).resolve().parent.parent


def make_cell(name: str, p: list[str], n: list[str]) -> netlist.Cell:
    """A cell from 'NAME drain gate source' lines per row."""
    devices = []
    for kind, lines in (("p", p), ("n", n)):
        for line in lines:
            dev, drain, gate, source = line.split()
            devices.append(netlist.Device(dev, kind, drain, gate, source, 0.42, 0.15))
    return netlist.Cell(name, [], devices)


# Least breaks worked out in these comments, without the solver:
# inv: one column, no boundary -> 0.
# nand2: order A,B: p VPWR|Y, Y|VPWR; n Y|m, m|VGND; both rows share -> 0.
# star: n row is a star c-x1, c-x2, c-x3: c has degree 3, x1..x3 degree 1, so 4 odd nodes
#   need 2 strips -> at least 1 break; A,B | C reaches it (p chain VPWR|q1, q1|q2 | q2|q3).
# crossed: both rows are paths, p allows only A,B,C or C,B,A and n only B,A,C or C,A,B; no
#   common order -> at least 1; A,B | C (n: n2|n1, n1|Y, break, n2|VGND) reaches it.
# surplus: gate A has 2 pfets (interchangeable) and 1 nfet, so one A column has an empty
#   n slot, next to an occupied one -> 1.
# star5: n row star with 5 leaves: 6 odd nodes, 3 strips -> at least 2; A,B | C,D | E.
CASES = {
    "inv": (["XP1 Y A VPWR"], ["XN1 Y A VGND"], 0),
    "nand2": (["XP1 Y A VPWR", "XP2 Y B VPWR"], ["XN1 Y A m", "XN2 m B VGND"], 0),
    "star": (["XP1 VPWR A q1", "XP2 q1 B q2", "XP3 q2 C q3"], ["XN1 c A x1", "XN2 c B x2", "XN3 c C x3"], 1),
    "crossed": (["XP1 VPWR A p1", "XP2 p1 B p2", "XP3 p2 C Y"], ["XN1 Y B n1", "XN2 n1 A n2", "XN3 n2 C VGND"], 1),
    "surplus": (["XP1 Y A VPWR", "XP2 Y A VPWR"], ["XN1 Y A VGND"], 1),
    "star5": (["XP1 VPWR A q1", "XP2 q1 B q2", "XP3 q2 C q3", "XP4 q3 D q4", "XP5 q4 E q5"],
              ["XN1 c A x1", "XN2 c B x2", "XN3 c C x3", "XN4 c D x4", "XN5 c E x5"], 2),
}


def case(name: str, reverse: bool = False) -> netlist.Cell:
    p, n, _ = CASES[name]
    return make_cell(name, p[::-1] if reverse else p, n[::-1] if reverse else n)


@lru_cache(maxsize=None)
def leaf(name: str) -> tuple[netlist.Cell, Order]:
    cell = netlist.read(netlist.cell_path(name, ROOT))
    return cell, order.solve(cell)


@pytest.mark.parametrize("name", sorted(CASES))
@pytest.mark.parametrize("reverse", [False, True])
def test_small_cases_least_breaks(name: str, reverse: bool) -> None:
    cell = case(name, reverse)
    solved = order.solve(cell)
    assert solved.status == "OPTIMAL"
    assert solved.breaks == CASES[name][2]
    assert search.least_breaks(cell)[0] == CASES[name][2]


@pytest.mark.parametrize("name", FIRST_LEAVES)
def test_leaf_uses_every_device_exactly_once(name: str) -> None:
    cell, solved = leaf(name)
    used = [s.device for c in solved.columns for s in (c.p, c.n) if s is not None]
    assert sorted(used) == sorted(d.name for d in cell.devices)
    assert len(used) == len(set(used))


@pytest.mark.parametrize("name", FIRST_LEAVES)
def test_leaf_solver_equals_search(name: str) -> None:
    cell, solved = leaf(name)
    assert solved.breaks == search.least_breaks(cell)[0]
    order.check(cell, solved)


def test_leaf_columns_per_gate() -> None:
    cell, solved = leaf("ignel_ncl__th34w2_1")
    gates = [c.gate for c in solved.columns if c.gate is not None]
    assert {g: gates.count(g) for g in gates} == {"A": 2, "B": 3, "C": 3, "D": 3, "Y": 1, "Z": 1}


def test_break_width_from_rule_table(tmp_path: Path) -> None:
    # sky130A table: (empty + 1) * 0.46 - 0.71 >= 0.27 (difftap.3) needs 2 empty columns.
    assert rules.load().break_columns() == 2
    cell = case("star")
    solved = order.solve(cell)
    assert solved.breaks == 1
    assert len(solved.columns) == 3 + rules.load().break_columns()
    # difftap.3 = 0.8: each diffusion end reaches 0.23 + 0.085 + 0.04 = 0.355 um from its gate,
    # so (empty + 1) * 0.46 - 0.71 >= 0.8 needs 3 empty columns.
    text = rules.DEFAULT.read_text().replace('"difftap.3" = 0.27', '"difftap.3" = 0.8')
    wide = tmp_path / "wide.toml"
    wide.write_text(text)
    table = rules.load(str(wide))
    assert table.break_columns() == 3
    solved = order.solve(cell, table)
    assert len(solved.columns) == 3 + 3
    assert [c.gate for c in solved.columns].count(None) == 3
    order.check(cell, solved, table)


def test_check_rejects_device_used_twice() -> None:
    cell = case("nand2")
    good = order.solve(cell)
    columns = list(good.columns)
    first = columns[0]
    twice = dataclasses.replace(good, columns=columns + [first])
    with pytest.raises(OrderError, match=f"{first.p.device} used 2 times"):
        order.check(cell, twice)


def test_check_rejects_device_missing() -> None:
    cell = case("nand2")
    good = order.solve(cell)
    columns = list(good.columns)
    gone = columns[0].n.device
    columns[0] = dataclasses.replace(columns[0], n=None)
    with pytest.raises(OrderError, match=f"{gone} used 0 times"):
        order.check(cell, dataclasses.replace(good, columns=columns))


def test_check_rejects_wrong_gate_and_wrong_nets() -> None:
    cell = case("nand2")
    good = order.solve(cell)
    order.check(cell, good)
    a, b = good.columns
    swapped = [dataclasses.replace(a, n=b.n), dataclasses.replace(b, n=a.n)]
    with pytest.raises(OrderError, match="in a column of gate"):
        order.check(cell, dataclasses.replace(good, columns=swapped))
    bad = dataclasses.replace(a, p=Slot(a.p.device, "VGND", a.p.right))
    with pytest.raises(OrderError, match="is not its drain/source"):
        order.check(cell, dataclasses.replace(good, columns=[bad, b]))


def test_check_rejects_missing_break_columns() -> None:
    cell = case("star")
    good = order.solve(cell)
    devices = [c for c in good.columns if c.gate is not None]
    with pytest.raises(OrderError, match="break columns"):
        order.check(cell, dataclasses.replace(good, columns=devices))


def test_row_rule_empty_slots() -> None:
    assert plan.row_shares(None, None)
    assert not plan.row_shares(None, "Y")
    assert not plan.row_shares("Y", None)
    assert plan.row_shares("Y", "Y")
    assert not plan.row_shares("Y", "m")
    left = Column("A", Slot("XP1", "VPWR", "Y"), None)
    right = Column("B", Slot("XP2", "Y", "VPWR"), None)
    assert not plan.is_break(left, right)
    assert plan.is_break(left, Column("B", Slot("XP2", "Y", "VPWR"), Slot("XN2", "m", "VGND")))


def test_crossing_counts_unaligned_nets() -> None:
    cell = case("inv")
    aligned = [Column("A", Slot("XP1", "Y", "VPWR"), Slot("XN1", "Y", "VGND"))]
    apart = [Column("A", Slot("XP1", "Y", "VPWR"), Slot("XN1", "VGND", "Y"))]
    assert plan.crossing(cell, aligned) == 0
    assert plan.crossing(cell, apart) == 1


@pytest.mark.parametrize("n_line", ["XN1 Y A VGND", "XN1 VGND A Y"])
@pytest.mark.parametrize("p_line", ["XP1 Y A VPWR", "XP1 VPWR A Y"])
def test_solver_picks_least_crossing(p_line: str, n_line: str) -> None:
    solved = order.solve(make_cell("inv", [p_line], [n_line]))
    assert (solved.breaks, solved.crossing) == (0, 0)


def test_solver_limit_fails_with_model_size() -> None:
    cell, solved = leaf("ignel_ncl__th34w2_1")
    need = solved.solver_stats["deterministic_time"]
    assert need < order.DETERMINISTIC_LIMIT
    with pytest.raises(OrderError, match=r"status (UNKNOWN|FEASIBLE).*\d+ variables, \d+ constraints"):
        order.solve(cell, limit=need * 0.9)
    assert order.solve(cell, limit=need + 0.01).status == "OPTIMAL"


def test_command_prints_leaf_lines_and_report(tmp_path: Path, capsys: pytest.CaptureFixture) -> None:
    out = tmp_path / "order.md"
    assert order.main(["ignel_ncl__th22_1", "--root", str(ROOT), "--report", str(out)]) == 0
    line = capsys.readouterr().out.strip()
    assert line.startswith("ignel_ncl__th22_1 pfets=6 nfets=6 breaks_solver=1 breaks_enum=1 columns=8 states=")
    text = out.read_text()
    assert "generated by `python -m ignel order --all --report reports/order.md --height reports/height.md`" in text.splitlines()[0]
    assert "(diffusion break)" in text and "OPTIMAL" in text


def test_command_fails_on_missing_and_garbled_cell(tmp_path: Path, capsys: pytest.CaptureFixture) -> None:
    (tmp_path / "cells").mkdir()
    assert order.main(["ignel_ncl__th22_1", "--root", str(tmp_path)]) == 1
    assert "no such SPICE file" in capsys.readouterr().err
    (tmp_path / "cells" / "ignel_ncl__th22_1.spice").write_text(".subckt x A Y VPWR VGND\nR1 A Y 10\n.ends\n")
    assert order.main(["ignel_ncl__th22_1", "--root", str(tmp_path)]) == 1
    assert "ignel_ncl__th22_1.spice:2" in capsys.readouterr().err


def test_command_fails_on_disagreement(monkeypatch: pytest.MonkeyPatch, capsys: pytest.CaptureFixture) -> None:
    monkeypatch.setattr(search, "least_breaks", lambda cell: (7, 1))
    assert order.main(["ignel_ncl__inv_1", "--root", str(ROOT)]) == 1
    assert "disagree" in capsys.readouterr().err


def test_command_fails_on_search_limit(monkeypatch: pytest.MonkeyPatch, capsys: pytest.CaptureFixture) -> None:
    monkeypatch.setattr(search, "STATE_LIMIT", 0)
    assert order.main(["ignel_ncl__inv_1", "--root", str(ROOT)]) == 1
    assert "limit" in capsys.readouterr().err
