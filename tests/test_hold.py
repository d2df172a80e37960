"""Hold bench (benches/hold.py): held states, reset windows, deck, log parsing, the 10% bar, spec rows, dropped-hold faults."""
from __future__ import annotations

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import networkx as nx
import pytest

import bench_module

from ignel import netlist
from ignel.threshold import GATES

ROOT = Path(__file__).resolve().parent.parent
TH22 = "ignel_ncl__th22_1"
TH33 = "ignel_ncl__th33_1"
TH44 = "ignel_ncl__th44_1"
TH22N = "ignel_ncl__th22n_1"
HYSTERESIS = ["ignel_ncl__th22_1", "ignel_ncl__th23_1", "ignel_ncl__th34w2_1", TH33, TH44, TH22N]
VDD = 1.6


hold = bench_module.load("hold")


# the case of the second review (case 4): every state with weighted sum above 0 and below the threshold,
# written out in the test from each threshold function, not computed by the bench (TH34w2: A weighs 2, so AB, AC, AD reach 3 and set)
HELD = {
    "ignel_ncl__th22_1": ["A", "B"],
    "ignel_ncl__th23_1": ["A", "B", "C"],
    "ignel_ncl__th34w2_1": ["A", "B", "C", "D", "BC", "BD", "CD"],
    TH33: ["A", "B", "C", "AB", "AC", "BC"],
    TH44: ["A", "B", "C", "D", "AB", "AC", "AD", "BC", "BD", "CD", "ABC", "ABD", "ACD", "BCD"],
    TH22N: ["A", "B"],
}


@pytest.mark.parametrize("cell", HYSTERESIS)
def test_held_states(cell: str) -> None:
    assert ["".join(state) for state in hold.held_states(GATES[cell])] == HELD[cell]


def test_every_gate_with_hysteresis_is_listed() -> None:
    assert sorted(HELD) == sorted(cell for cell, gate in GATES.items() if gate.hysteresis)


@pytest.mark.parametrize("cell", HYSTERESIS)
def test_windows_of_each_leaf(cell: str) -> None:
    """Each held state from DATA and from NULL, drawn and pushed; TH22N adds its five reset states, both polarities."""
    chosen = hold.windows([cell])
    held = [window for window in chosen if not window.reset]
    assert len(held) == 4 * len(HELD[cell])
    assert [window.figure for window in held[::2]] == [f"held_{hold.leaf_name(cell)}_{state}_{entry}"
                                                       for state in HELD[cell] for entry in ("data", "null")]
    assert [window.polarity for window in held] == ["draw", "push"] * (2 * len(HELD[cell]))
    assert len(chosen) - len(held) == (10 if cell == TH22N else 0)


def test_reset_windows_of_th22n() -> None:
    """RST rises from each held state, each way, and from DATA (A and B at 1, Y = 1); Y's rail in the window is 0."""
    assert hold.reset_states(GATES[TH22]) == []
    reset = [window for window in hold.windows([TH22N]) if window.reset]
    assert [(window.figure, window.polarity) for window in reset] == [
        (f"reset_th22n_{name}", polarity)
        for name in ["A_data", "A_null", "B_data", "B_null", "AB_data"] for polarity in ("draw", "push")]
    assert not any(window.y_high for window in reset)
    assert [window.entry_high for window in reset[::2]] == [True, False, True, False, True]
    assert reset[0].tag == "th22n_a_data_reset_draw"


def test_a_leaf_named_twice_is_refused() -> None:
    with pytest.raises(hold.HoldError, match="named twice"):
        hold.windows([TH33, TH33])


def test_leaf_without_hysteresis_is_refused() -> None:
    with pytest.raises(hold.HoldError, match="no held state"):
        hold.windows(["ignel_ncl__th12_1"])
    with pytest.raises(hold.HoldError, match="not a threshold gate"):
        hold.windows(["ignel_ncl__inv_1"])


def _th22_netlist() -> str:
    return (ROOT / "cells" / f"{TH22}.spice").read_text()


def test_z_becomes_a_port() -> None:
    text, ports = hold.with_z_port(_th22_netlist(), [TH22])
    assert ports[TH22] == ["A", "B", "Y", "VPWR", "VGND", "Z"]
    assert f".subckt {TH22} A B Y VPWR VGND Z\n" in text


@pytest.mark.parametrize("cell", HYSTERESIS)
def test_z_becomes_a_port_of_every_leaf(cell: str) -> None:
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    old = next(line for line in text.splitlines() if line.startswith(".subckt")).split()[2:]
    text, ports = hold.with_z_port(text, [cell])
    assert ports[cell] == old + ["Z"] and f".subckt {cell} {' '.join(old)} Z\n" in text


def test_z_is_found_without_its_name() -> None:
    """Under a layout fault the extracted nets bear positions, not the schematic's names."""
    text = _th22_netlist().replace(" Z ", " net_0_765_3_055 ")
    text, ports = hold.with_z_port(text, [TH22])
    assert ports[TH22][-1] == "Z" and f".subckt {TH22} A B Y VPWR VGND net_0_765_3_055\n" in text


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("XN6 Y Z VGND", "XN6 Y A VGND"), "no single internal net Z"),
    (lambda text: text.replace("XN6 Y Z VGND", "XN6 Y n9 VGND").replace("XP6 Y Z VPWR", "XP6 Y n9 VPWR"), "not the one"),
    (lambda text: text.replace(" Y ", " W "), "no port Y"),
    (lambda text: text.replace(TH22, "ignel_ncl__other_1"), "no .subckt"),
    (lambda text: "", "no .subckt"),
])
def test_netlist_without_z_or_cell_fails(damage, message: str) -> None:
    with pytest.raises(hold.HoldError, match=message):
        hold.with_z_port(damage(_th22_netlist()), [TH22])


def test_deck_has_the_test_current_on_z_and_the_measures() -> None:
    _, ports = hold.with_z_port(_th22_netlist(), [TH22])
    lines = hold.deck([TH22], ports, "header.spice", "cells.spice").splitlines()
    assert lines[0].startswith("* ") and '.include "header.spice"' in lines and '.include "cells.spice"' in lines
    tag = "th22_a_data_push"
    instance = next(line for line in lines if line.startswith(f"x_{tag} "))
    assert instance.split() == [f"x_{tag}", f"a_{tag}", f"b_{tag}", f"y_{tag}", "vpwr", "0", f"z_{tag}", TH22]
    assert f"i_{tag} 0 z_{tag} pwl(0n 0 30n 0 31n 1e-06 1031n 1e-06 1032n 0)" in lines
    assert "i_th22_a_data_draw z_th22_a_data_draw 0 pwl(0n 0 30n 0 31n 1e-06 1031n 1e-06 1032n 0)" in lines
    # A stays high, B falls back: state A entered from DATA
    assert f"va_{tag} a_{tag} 0 pwl(0n 0 2n 0 2.1n {{vdd}})" in lines
    assert f"vb_{tag} b_{tag} 0 pwl(0n 0 2n 0 2.1n {{vdd}} 10n {{vdd}} 10.1n 0)" in lines
    assert f".meas tran ymin_{tag} min v(y_{tag}) from=30n to=1031n" in lines
    assert f".meas tran ymax_{tag} max v(y_{tag}) from=30n to=1031n" in lines
    assert sum(line.startswith(".meas tran ") for line in lines) == 2 * 2 * 2 * 4
    assert lines[-1] == ".end"


def _deck_lines(cells: list[str]) -> list[str]:
    text = "".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in cells)
    _, ports = hold.with_z_port(text, cells)
    return hold.deck(cells, ports, "header.spice", "cells.spice").splitlines()


def test_deck_of_th22n_holds_rst_low_and_raises_it_in_reset_windows() -> None:
    lines = _deck_lines([TH22N])
    tag = "th22n_a_data_push"
    instance = next(line for line in lines if line.startswith(f"x_{tag} "))
    assert instance.split() == [f"x_{tag}", f"a_{tag}", f"b_{tag}", f"rst_{tag}", f"y_{tag}", "vpwr", "0", f"z_{tag}", TH22N]
    assert f"vrst_{tag} rst_{tag} 0 dc 0" in lines
    reset = "th22n_b_null_reset_draw"
    assert f"vrst_{reset} rst_{reset} 0 pwl(0n 0 20n 0 20.1n {{vdd}})" in lines
    assert f"vb_{reset} b_{reset} 0 pwl(0n 0 10n 0 10.1n {{vdd}})" in lines and f"va_{reset} a_{reset} 0 dc 0" in lines
    data = "th22n_ab_data_reset_push"  # from DATA: A and B rise at 2 ns and stay
    assert f"va_{data} a_{data} 0 pwl(0n 0 2n 0 2.1n {{vdd}})" in lines
    assert f"vb_{data} b_{data} 0 pwl(0n 0 2n 0 2.1n {{vdd}})" in lines
    assert f"i_{data} 0 z_{data} pwl(0n 0 30n 0 31n 1e-06 1031n 1e-06 1032n 0)" in lines
    assert f".meas tran ypre_{reset} find v(y_{reset}) at=19n" in lines
    assert f".meas tran ymax_{reset} max v(y_{reset}) from=30n to=1031n" in lines
    assert not any(line.startswith(f".meas tran ypre_{tag} ") for line in lines)
    # 8 held windows with 4 measures, 10 reset windows with 5; one RST source an instance
    assert sum(line.startswith(".meas tran ") for line in lines) == 8 * 4 + 10 * 5
    assert sum(line.startswith("vrst_") for line in lines) == 18
    assert lines.index(".option method=gear") == lines.index(next(line for line in lines if line.startswith(".tran "))) - 1


def test_deck_of_th33_and_th44() -> None:
    lines = _deck_lines([TH33, TH44])
    assert sum(line.startswith("x_") for line in lines) == 4 * (6 + 14)
    assert sum(line.startswith(".meas tran ") for line in lines) == 4 * 4 * (6 + 14)
    tag = "th44_abd_null_draw"  # A, B, D rise at 10 ns, C stays low: Y = 0
    assert next(line for line in lines if line.startswith(f"x_{tag} ")).split() == [
        f"x_{tag}", f"a_{tag}", f"b_{tag}", f"c_{tag}", f"d_{tag}", f"y_{tag}", "vpwr", "0", f"z_{tag}", TH44]
    assert f"vc_{tag} c_{tag} 0 dc 0" in lines and f"vd_{tag} d_{tag} 0 pwl(0n 0 10n 0 10.1n {{vdd}})" in lines
    tag = "th33_bc_data_push"  # all rise at 2 ns, A falls at 10 ns: Y = 1
    assert f"va_{tag} a_{tag} 0 pwl(0n 0 2n 0 2.1n {{vdd}} 10n {{vdd}} 10.1n 0)" in lines
    assert not any(line.startswith("vrst_") for line in lines)


def test_unknown_port_is_refused() -> None:
    text = (ROOT / "cells" / f"{TH33}.spice").read_text().replace(f"{TH33} A B C Y", f"{TH33} A B C EN Y")
    _, ports = hold.with_z_port(text, [TH33])
    with pytest.raises(hold.HoldError, match="port EN is not"):
        hold.deck([TH33], ports, "header.spice", "cells.spice")


def _values(chosen, droop: dict[str, float] | None = None, before: dict[str, float] | None = None) -> dict[str, float]:
    """Measures of a clean run: Y 0.1 mV off its rail, Z 10 mV off its rail, Y 0.1 mV off its entry rail before RST;
    droop overrides Y's departure in the window, before the departure before RST."""
    values = {}
    for window in chosen:
        away = (droop or {}).get(window.tag, 1e-4)
        y_rail, z_rail = (VDD, 0.0) if window.y_high else (0.0, VDD)
        y_sign = -1 if window.y_high else 1
        values[f"ymin_{window.tag}"], values[f"ymax_{window.tag}"] = sorted([y_rail, y_rail + y_sign * away])
        values[f"zmin_{window.tag}"], values[f"zmax_{window.tag}"] = sorted([z_rail, z_rail - y_sign * 0.01])
        if window.reset:
            early = (before or {}).get(window.tag, 1e-4)
            values[f"ypre_{window.tag}"] = VDD - early if window.entry_high else early
    return values


def _log(values: dict[str, float]) -> str:
    lines = ["Note: Compatibility modes selected: hs a", "", "Measurements for Transient Analysis", ""]
    lines += [f"{name:<28}=  {value:.6e} at=  3.100000e-08" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def test_parse_reads_every_measure() -> None:
    chosen = hold.windows([TH22])
    values = _values(chosen)
    assert hold.parse(_log(values), chosen) == pytest.approx(values, abs=1e-9)


@pytest.mark.parametrize("damage, message", [
    (lambda log: log.replace("ymax_th22_b_null_push", "* gone"), "missing"),
    (lambda log: log.replace("ymin_th22_a_data_draw       =  ", "ymin_th22_a_data_draw       =  fail"), "unparsed"),
    (lambda log: log + "ymin_th22_a_data_draw = \n", "unparsed"),
    (lambda log: log + "ymin_th22_a_data_draw =  1.6e+00 at=  3.1e-08\n", "twice"),
    (lambda log: log + "ymin_th99_x_data_draw =  1.6e+00 at=  3.1e-08\n", "did not ask"),
    (lambda log: log + "Error: measure  ymin_th22_a_data_draw  :  no such vector\n", "ngspice"),
    (lambda log: log + "doAnalyses: TRAN:  Timestep too small; initial timepoint\n", "ngspice"),
    (lambda log: "", "missing"),
])
def test_parse_fails_on_missing_or_garbled(damage, message: str) -> None:
    chosen = hold.windows([TH22])
    with pytest.raises(hold.HoldError, match=message):
        hold.parse(damage(_log(_values(chosen))), chosen)


def _pre_log(values: dict[str, float]) -> str:
    """As ngspice prints them: a find measure has no at=."""
    lines = ["Measurements for Transient Analysis", ""]
    lines += [f"{name:<28}=  {value:.6e}" + ("" if name.startswith("ypre_") else " at=  3.100000e-08")
              for name, value in values.items()]
    return "\n".join(lines) + "\n"


def test_parse_reads_the_reset_measures() -> None:
    chosen = hold.windows([TH22N])
    values = _values(chosen)
    assert hold.parse(_pre_log(values), chosen) == pytest.approx(values, abs=1e-9)


@pytest.mark.parametrize("damage, message", [
    (lambda log: log.replace("ypre_th22n_ab_data_reset_push", "* gone"), "missing"),
    (lambda log: log.replace("ymin_th22n_b_null_reset_draw", "* gone"), "missing"),
    (lambda log: re.sub(r"(?m)^(ypre_th22n_a_null_reset_draw\s*=\s*)", r"\1failed ", log), "unparsed"),
    (lambda log: log + "ypre_th22n_a_null_reset_draw =  1.0e-04 at= x\n", "unparsed"),
    (lambda log: log + "ypre_th22n_a_data_reset_draw =  1.6e+00\n", "twice"),
    (lambda log: log + "ymax_th22n_ab_data_reset_draw =  1.0e-04 at=  3.1e-08\n", "twice"),
    (lambda log: log + "ypre_th22n_a_data_draw =  1.6e+00\n", "did not ask"),
    (lambda log: log + "ypre_th22n_a_data_reset_draw =  nan\n", "unparsed"),
])
def test_parse_fails_on_missing_garbled_or_repeated_reset_measures(damage, message: str) -> None:
    chosen = hold.windows([TH22N])
    with pytest.raises(hold.HoldError, match=message):
        hold.parse(damage(_pre_log(_values(chosen))), chosen)


def _figures(chosen, droop: dict[str, float], before: dict[str, float] | None = None) -> dict[str, float]:
    return dict(hold.judge(chosen, _values(chosen, droop, before), VDD))


@pytest.mark.parametrize("tag, figure", [
    ("th22_a_data_push", "held_th22_A_data"),
    ("th22_b_null_draw", "held_th22_B_null"),
])
def test_ten_percent_bar(tag: str, figure: str) -> None:
    chosen = hold.windows([TH22])
    bar = 0.1 * VDD
    inside, past = _figures(chosen, {tag: bar - 1e-6}), _figures(chosen, {tag: bar + 1e-6})
    assert inside[figure] == 1 and past[figure] == 0
    assert all(value == 1 for name, value in past.items() if name.startswith("held_") and name != figure)
    assert past["worst_droop_mv"] == pytest.approx(1e3 * (bar + 1e-6), abs=1e-6)


@pytest.mark.parametrize("cell, tag, figure", [
    (TH33, "th33_ac_null_draw", "held_th33_AC_null"),
    (TH33, "th33_b_data_push", "held_th33_B_data"),
    (TH44, "th44_bcd_data_push", "held_th44_BCD_data"),
    (TH44, "th44_d_null_draw", "held_th44_D_null"),
    (TH22N, "th22n_a_data_push", "held_th22n_A_data"),
    (TH22N, "th22n_b_null_draw", "held_th22n_B_null"),
    (TH22N, "th22n_ab_data_reset_push", "reset_th22n_AB_data"),
    (TH22N, "th22n_a_null_reset_draw", "reset_th22n_A_null"),
])
def test_ten_percent_bar_on_every_new_leaf(cell: str, tag: str, figure: str) -> None:
    chosen = hold.windows([cell])
    bar = 0.1 * VDD
    inside, past = _figures(chosen, {tag: bar - 1e-6}), _figures(chosen, {tag: bar + 1e-6})
    assert inside[figure] == 1 and past[figure] == 0
    assert all(value == 1 for name, value in past.items() if name.startswith(("held_", "reset_")) and name != figure)
    worst = "worst_reset_droop_mv" if figure.startswith("reset_") else "worst_droop_mv"
    assert past[worst] == pytest.approx(1e3 * (bar + 1e-6), abs=1e-6)


@pytest.mark.parametrize("tag, figure", [
    ("th22n_a_data_reset_draw", "reset_th22n_A_data"),   # Y must have been 1 before RST rose
    ("th22n_b_null_reset_push", "reset_th22n_B_null"),   # Y must have been 0
    ("th22n_ab_data_reset_push", "reset_th22n_AB_data"),
])
def test_reset_needs_y_at_its_entry_rail_before_rst(tag: str, figure: str) -> None:
    chosen = hold.windows([TH22N])
    bar = 0.1 * VDD
    inside, past = _figures(chosen, {}, {tag: bar - 1e-6}), _figures(chosen, {}, {tag: bar + 1e-6})
    assert inside[figure] == 1 and past[figure] == 0
    assert sum(value == 0 for name, value in past.items() if name.startswith(("held_", "reset_"))) == 1


def test_reset_droop_counts_y_above_and_below_zero() -> None:
    chosen = hold.windows([TH22N])
    values = _values(chosen)
    values["ymin_th22n_b_data_reset_push"] = -0.17
    figures = dict(hold.judge(chosen, values, VDD))
    assert figures["reset_th22n_B_data"] == 0 and figures["worst_reset_droop_mv"] == pytest.approx(170.0)
    assert figures["worst_droop_mv"] == pytest.approx(0.1)


@pytest.mark.parametrize("first, second", [(0.05, 0.02), (0.02, 0.05)])
def test_worst_droops_are_the_greatest_in_either_order(first: float, second: float) -> None:
    chosen = hold.windows([TH33, TH44, TH22N])
    figures = _figures(chosen, {"th33_ab_null_push": first, "th44_c_data_draw": second,
                                "th22n_a_data_reset_push": first, "th22n_ab_data_reset_draw": second})
    assert figures["worst_droop_mv"] == pytest.approx(50.0)
    assert figures["worst_reset_droop_mv"] == pytest.approx(50.0)


@pytest.mark.parametrize("first, second", [(0.03, 0.01), (0.01, 0.03)])
def test_worst_z_shift_is_the_greatest_in_either_order(first: float, second: float) -> None:
    chosen = hold.windows([TH33, TH22N])
    values = _values(chosen)
    values["zmax_th33_c_data_draw"] = first                  # Z's rail is 0 when Y is 1
    values["zmin_th22n_b_null_push"] = VDD - second          # and vdd when Y is 0
    assert dict(hold.judge(chosen, values, VDD))["worst_z_shift_mv"] == pytest.approx(30.0)


def test_no_reset_figures_without_rst() -> None:
    names = [name for name, _ in hold.judge(hold.windows([TH33]), _values(hold.windows([TH33])), VDD)]
    assert "worst_reset_droop_mv" not in names and not any(name.startswith("reset_") for name in names)
    assert names[-2:] == ["worst_droop_mv", "worst_z_shift_mv"]


@pytest.mark.parametrize("first, second", [(0.004, 0.002), (0.002, 0.004)])
def test_worst_by_leaf_names_the_worst_window_in_either_order(first: float, second: float) -> None:
    chosen = hold.windows([TH33, TH22N])
    values = _values(chosen, {"th33_a_data_draw": first, "th33_bc_null_push": second,
                              "th22n_b_null_reset_draw": first, "th22n_ab_data_reset_push": second})
    lines = hold.worst_by_leaf(chosen, values, VDD)
    assert [line.split(":")[0] for line in lines] == ["th33 held", "th22n held", "th22n reset"]
    big = "th33_a_data_draw" if first > second else "th33_bc_null_push"
    assert lines[0].startswith(f"th33 held: Y droop 4.0000 mV ({big}), Z shift 10.00 mV")
    big = "th22n_b_null_reset_draw" if first > second else "th22n_ab_data_reset_push"
    assert lines[2].startswith(f"th22n reset: Y droop 4.0000 mV ({big})")


def test_log_mode_reads_an_earlier_run(tmp_path: Path) -> None:
    log = tmp_path / "hold.log"
    log.write_text(_pre_log(_values(hold.windows([TH22N]), {"th22n_b_data_push": 0.002})))
    command = [sys.executable, str(ROOT / "benches" / "hold.py"), TH22N, "--log", str(log)]
    done = subprocess.run(command + ["--vdd", str(VDD)], cwd=ROOT, capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stderr
    assert "held_th22n_B_data = 1" in done.stdout and "worst_droop_mv = 2.0000" in done.stdout
    assert "th22n held: Y droop 2.0000 mV (th22n_b_data_push)" in done.stdout
    assert subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False).returncode != 0
    log.write_text(log.read_text().replace("ypre_th22n_a_data_reset_draw", "* gone"))
    done = subprocess.run(command + ["--vdd", str(VDD)], cwd=ROOT, capture_output=True, text=True, check=False)
    assert done.returncode != 0 and "missing" in done.stderr and "held_" not in done.stdout


def test_worst_droop_is_the_greatest_in_either_order() -> None:
    chosen = hold.windows([TH22])
    first = _figures(chosen, {"th22_a_data_draw": 0.05, "th22_b_null_push": 0.02})
    second = _figures(chosen, {"th22_a_data_draw": 0.02, "th22_b_null_push": 0.05})
    assert first["worst_droop_mv"] == pytest.approx(50.0) and second["worst_droop_mv"] == pytest.approx(50.0)


def test_droop_counts_overshoot_past_the_rail() -> None:
    chosen = hold.windows([TH22])
    values = _values(chosen)
    values["ymax_th22_a_data_draw"] = VDD + 0.2
    figures = dict(hold.judge(chosen, values, VDD))
    assert figures["held_th22_A_data"] == 0 and figures["worst_droop_mv"] == pytest.approx(200.0)


def _script(tmp_path: Path, log: str, code: int = 0, netlist_text: str | None = None,
            drop: str = "", reads_init: bool = True) -> subprocess.CompletedProcess:
    """Run benches/hold.py for TH22 with a stand-in ngspice that prints a given log (and, as ngspice does,
    what the .spiceinit of its folder echoes)."""
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir(exist_ok=True)
    (tmp_path / "given.log").write_text(log)
    init = "[ -f .spiceinit ] && sed -n 's/^echo //p' .spiceinit\n" if reads_init else ""
    fake.write_text(f"#!/bin/sh\n{init}cat '{tmp_path / 'given.log'}'\nexit {code}\n")
    fake.chmod(0o755)
    (tmp_path / "header.spice").write_text(f".param vdd={VDD}\n")
    (tmp_path / "cells.spice").write_text(_th22_netlist() if netlist_text is None else netlist_text)
    environment = dict(os.environ, PATH=f"{fake.parent}:{os.environ['PATH']}", SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
                       SIGNOFF_VDD=str(VDD))
    environment.pop(drop, None)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "hold.py"), TH22], cwd=ROOT, env=environment,
                          capture_output=True, text=True, check=False)


def test_script_prints_figures(tmp_path: Path) -> None:
    done = _script(tmp_path, _log(_values(hold.windows([TH22]))))
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[:4] == ["held_th22_A_data = 1", "held_th22_A_null = 1",
                                            "held_th22_B_data = 1", "held_th22_B_null = 1"]
    assert "worst_droop_mv = 0.1000" in done.stdout
    assert (tmp_path / "hold.sp").read_text().startswith("* ignel hold bench")
    assert f"{TH22} A B Y VPWR VGND Z\n" in (tmp_path / "hold_cells.spice").read_text()


@pytest.mark.parametrize("case", ["missing measure", "unparsed line", "ngspice fails", "no netlist", "no vdd"])
def test_script_fails(tmp_path: Path, case: str) -> None:
    log = _log(_values(hold.windows([TH22])))
    done = {
        "missing measure": lambda: _script(tmp_path, log.replace("zmax_th22_b_data_draw", "* gone")),
        "unparsed line": lambda: _script(tmp_path, log + "zmax_th22_b_data_draw = nan\n"),
        "ngspice fails": lambda: _script(tmp_path, log, code=1),
        "no netlist": lambda: _script(tmp_path, log, netlist_text="* empty\n"),
        "no vdd": lambda: _script(tmp_path, log, drop="SIGNOFF_VDD"),
    }[case]()
    assert done.returncode != 0 and "hold bench failed" in done.stderr
    assert "held_" not in done.stdout


def _config() -> dict:
    return tomllib.loads((ROOT / "signoff" / "leaves.toml").read_text())


def _hold_benches(config: dict) -> list[dict]:
    return [entry for entry in config.get("bench", []) if entry.get("command", "").startswith("python3 benches/hold.py ")]


def test_spec_rows_name_every_figure() -> None:
    """signoff/leaves.toml: hold benches over the six leaves with hysteresis, a min = 1 row per held and reset
    figure, and a max row (160 mV at most) per droop figure of each bench."""
    config = _config()
    benches = _hold_benches(config)
    assert "hold" in [bench["name"] for bench in benches]
    cells = [cell for bench in benches for cell in bench["cell"]]
    assert sorted(cells) == sorted(HYSTERESIS), "each leaf with hysteresis in exactly one hold bench"
    rows = {row["figure"]: row for row in config.get("spec", [])}
    expected = set()
    for bench in benches:
        assert bench["command"].split()[2:] == bench["cell"]
        chosen = hold.windows(bench["cell"])
        flags = {f"{bench['name']}.{window.figure}" for window in chosen}
        droops = {f"{bench['name']}.worst_droop_mv"} | (
            {f"{bench['name']}.worst_reset_droop_mv"} if any(window.reset for window in chosen) else set())
        assert all(rows[figure].get("min") == 1 and "max" not in rows[figure] for figure in flags)
        assert all(0 < rows[figure]["max"] <= 160 and rows[figure]["unit"] == "mV" for figure in droops)
        assert set(bench["as_printed"]) == {figure.split(".")[1] for figure in droops}
        expected |= flags | droops
    names = {bench["name"] for bench in benches}
    assert {figure for figure in rows if figure.split(".")[0] in names} == expected
    assert not any("corners" in rows[figure] or rows[figure].get("stretch") for figure in expected)


def _levels(cell: netlist.Cell, high: set[str], y: int, rst: int = 0) -> dict[str, int]:
    """Net levels of a switch-level state: the inputs in high at 1, Y given, RB = !RST where the leaf has RST."""
    return {pin: int(pin in high) for pin in cell.ports} | {"RST": rst, "RB": 1 - rst, "Y": y}


def _tied(cell: netlist.Cell, levels: dict[str, int], kind: str) -> bool:
    """A path of conducting devices of one row (n: gate at 1, p: gate at 0) from Z to that row's rail."""
    rail, on = ("VGND", 1) if kind == "n" else ("VPWR", 0)
    graph = nx.Graph()
    graph.add_nodes_from(["Z", rail])
    graph.add_edges_from(d.ends for d in cell.row(kind) if levels.get(d.gate) == on)
    return nx.has_path(graph, "Z", rail)


def _holds(cell: netlist.Cell, state: tuple[str, ...], entry: str) -> bool:
    """Switch level, RST low: in a held state Z is tied to its rail (VGND from DATA, VPWR from NULL) and not to the other."""
    data = entry == "data"
    levels = _levels(cell, set(state), int(data))
    return _tied(cell, levels, "n" if data else "p") and not _tied(cell, levels, "p" if data else "n")


def _resets(cell: netlist.Cell, state: tuple[str, ...]) -> bool:
    """Switch level, RST high: Z tied to VPWR and not to VGND, both while Y is still 1 and once it is 0."""
    return all(_tied(cell, levels, "p") and not _tied(cell, levels, "n")
               for levels in (_levels(cell, set(state), y, rst=1) for y in (1, 0)))


def _lost(path: Path, cell_name: str) -> list[tuple[str, str]]:
    cell = netlist.read(path)
    return [("".join(state), entry) for state in hold.held_states(GATES[cell_name])
            for entry in hold.ENTRIES if not _holds(cell, state, entry)]


@pytest.mark.parametrize("cell", HYSTERESIS)
def test_every_held_state_has_a_hold_path(cell: str) -> None:
    assert _lost(netlist.cell_path(cell, ROOT), cell) == []


def test_every_reset_state_of_th22n_ties_z_high() -> None:
    cell = netlist.read(netlist.cell_path(TH22N, ROOT))
    assert [state for state, _ in hold.reset_states(GATES[TH22N]) if not _resets(cell, state)] == []


def _patched(tmp_path: Path, name: str, cell: str) -> Path:
    """The committed netlist of cell with tests/faults/NAME.patch applied, in a copy."""
    patch = ROOT / "tests" / "faults" / f"{name}.patch"
    assert patch.read_text().splitlines()[0].startswith("deliberate test bug")
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / f"{cell}.spice").write_text((ROOT / "cells" / f"{cell}.spice").read_text())
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    return tmp_path / "cells" / f"{cell}.spice"


def test_dropped_hold_loses_state_a_from_data(tmp_path: Path) -> None:
    assert _lost(_patched(tmp_path, "th22_hold_drop", TH22), TH22) == [("A", "data")]


def test_th33_without_xp7_loses_every_state_from_null(tmp_path: Path) -> None:
    """XP7 joins the hold0 pfets to VPWR: without it no held state entered from NULL keeps Z high."""
    path = _patched(tmp_path, "th33_hold_drop", TH33)
    assert "XP7" not in {device.name for device in netlist.read(path).devices}
    assert _lost(path, TH33) == [(state, "null") for state in HELD[TH33]]


def test_th22n_without_xn4_loses_state_a_from_data_and_still_resets(tmp_path: Path) -> None:
    path = _patched(tmp_path, "th22n_hold_drop", TH22N)
    assert "XN4" not in {device.name for device in netlist.read(path).devices}
    assert _lost(path, TH22N) == [("A", "data")]
    cell = netlist.read(path)
    assert all(_resets(cell, state) for state, _ in hold.reset_states(GATES[TH22N]))


@pytest.mark.parametrize("name, cell", [("th22_hold_drop", TH22), ("th33_hold_drop", TH33), ("th22n_hold_drop", TH22N)])
def test_hold_fault_names_a_row_it_loses(tmp_path: Path, name: str, cell: str) -> None:
    """The [[fault]] entry rebuilds its leaf and names one held row that the switch-level check loses."""
    fault = next(entry for entry in _config()["fault"] if entry["name"] == name)
    assert fault["patch"] == f"tests/faults/{name}.patch"
    assert fault["build"] == f"make build/gds/{cell}.gds build/lef/{cell}.lef"
    lost = {f"spec:held_{hold.leaf_name(cell)}_{state}_{entry}" for state, entry in _lost(_patched(tmp_path, name, cell), cell)}
    assert fault["fails"] in lost


def test_one_thread_spiceinit_keeps_other_lines(tmp_path: Path) -> None:
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa")
    path = hold.one_thread(tmp_path)
    text = path.read_text()
    assert text.startswith("set ngbehavior=hsa\n") and "set num_threads=1\n" in text
    assert hold.one_thread(tmp_path).read_text() == text  # written once


def test_script_fails_when_ngspice_skips_the_spiceinit(tmp_path: Path) -> None:
    done = _script(tmp_path, _log(_values(hold.windows([TH22]))), reads_init=False)
    assert done.returncode != 0 and "which sets one thread" in done.stderr


def test_one_thread_spiceinit_takes_signoffs_lines_first(tmp_path: Path) -> None:
    """signoff's own .spiceinit (ngbehavior=hsa and the rest) is kept before the one-thread line, which ngspice would
    otherwise lose: it reads the deck folder's .spiceinit instead of $SPICE_USERINIT_DIR's."""
    user = tmp_path / "signoff"
    user.mkdir()
    (user / ".spiceinit").write_text("set ngbehavior=hsa")
    run = tmp_path / "run"
    run.mkdir()
    text = hold.one_thread(run, user / ".spiceinit").read_text()
    assert text == f"set ngbehavior=hsa\nset num_threads=1\necho {hold.ONE_THREAD}\n"
