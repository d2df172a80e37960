"""Hold bench (benches/hold.py): held states, deck, log parsing, the 10% bar, spec rows, the dropped-hold fault."""
from __future__ import annotations

import importlib.util
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import networkx as nx
import pytest

from ignel import netlist
from ignel.threshold import GATES

ROOT = Path(__file__).resolve().parent.parent
TH22 = "ignel_ncl__th22_1"
VDD = 1.6


def _load_hold():
    spec = importlib.util.spec_from_file_location("hold_bench", ROOT / "benches" / "hold.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules["hold_bench"] = module
    spec.loader.exec_module(module)
    return module


hold = _load_hold()


# the case of the second review (case 4): every state with weighted sum above 0 and below the threshold
@pytest.mark.parametrize("cell, states", [
    ("ignel_ncl__th22_1", ["A", "B"]),
    ("ignel_ncl__th23_1", ["A", "B", "C"]),
    ("ignel_ncl__th34w2_1", ["A", "B", "C", "D", "BC", "BD", "CD"]),
])
def test_held_states(cell: str, states: list[str]) -> None:
    assert ["".join(state) for state in hold.held_states(GATES[cell])] == states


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


def _values(chosen, droop: dict[str, float] | None = None) -> dict[str, float]:
    """Measures of a clean run: Y 0.1 mV off its rail, Z 10 mV off its rail; droop overrides Y's departure."""
    values = {}
    for window in chosen:
        away = (droop or {}).get(window.tag, 1e-4)
        y_rail, z_rail = (VDD, 0.0) if window.y_high else (0.0, VDD)
        y_sign = -1 if window.y_high else 1
        values[f"ymin_{window.tag}"], values[f"ymax_{window.tag}"] = sorted([y_rail, y_rail + y_sign * away])
        values[f"zmin_{window.tag}"], values[f"zmax_{window.tag}"] = sorted([z_rail, z_rail - y_sign * 0.01])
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


def _figures(chosen, droop: dict[str, float]) -> dict[str, float]:
    return dict(hold.judge(chosen, _values(chosen, droop), VDD))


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


def test_spec_rows_name_every_figure() -> None:
    """signoff/leaves.toml: the hold bench, a min = 1 row per held figure, and the droop row."""
    config = tomllib.loads((ROOT / "signoff" / "leaves.toml").read_text())
    benches = [entry for entry in config.get("bench", []) if entry["name"] == "hold"]
    assert len(benches) == 1, "signoff/leaves.toml needs one [[bench]] named hold"
    bench = benches[0]
    cells = bench["cell"]
    assert bench["command"].split()[2:] == cells
    figures = {window.figure for window in hold.windows(cells)}
    rows = {row["figure"]: row for row in config.get("spec", []) if row["figure"].startswith("hold.")}
    assert {f"hold.{figure}" for figure in figures} | {"hold.worst_droop_mv"} == set(rows)
    assert all(rows[f"hold.{figure}"].get("min") == 1 for figure in figures)
    assert rows["hold.worst_droop_mv"]["max"] <= 160


def _holds(cell: netlist.Cell, state: tuple[str, ...], entry: str) -> bool:
    """Switch level: in a held state a conducting path ties Z to its rail (VGND from DATA, VPWR from NULL)."""
    data = entry == "data"
    level = {pin: int(pin in state) for pin in cell.ports} | {"Y": int(data), "Z": int(not data)}
    kind, rail, on = ("n", "VGND", 1) if data else ("p", "VPWR", 0)
    graph = nx.Graph()
    graph.add_nodes_from(["Z", rail])
    graph.add_edges_from(d.ends for d in cell.row(kind) if level.get(d.gate) == on)
    return nx.has_path(graph, "Z", rail)


def _lost(path: Path, cell_name: str) -> list[tuple[str, str]]:
    cell = netlist.read(path)
    return [("".join(state), entry) for state in hold.held_states(GATES[cell_name])
            for entry in hold.ENTRIES if not _holds(cell, state, entry)]


@pytest.mark.parametrize("cell", ["ignel_ncl__th22_1", "ignel_ncl__th23_1", "ignel_ncl__th34w2_1"])
def test_every_held_state_has_a_hold_path(cell: str) -> None:
    assert _lost(netlist.cell_path(cell, ROOT), cell) == []


def test_dropped_hold_loses_state_a_from_data(tmp_path: Path) -> None:
    patch = ROOT / "tests" / "faults" / "th22_hold_drop.patch"
    assert patch.read_text().splitlines()[0].startswith("deliberate test bug")
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / f"{TH22}.spice").write_text(_th22_netlist())
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    assert _lost(tmp_path / "cells" / f"{TH22}.spice", TH22) == [("A", "data")]


def test_one_thread_spiceinit_keeps_other_lines(tmp_path: Path) -> None:
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa")
    path = hold.one_thread(tmp_path)
    text = path.read_text()
    assert text.startswith("set ngbehavior=hsa\n") and "set num_threads=1\n" in text
    assert hold.one_thread(tmp_path).read_text() == text  # written once


def test_script_fails_when_ngspice_skips_the_spiceinit(tmp_path: Path) -> None:
    done = _script(tmp_path, _log(_values(hold.windows([TH22]))), reads_init=False)
    assert done.returncode != 0 and "which sets one thread" in done.stderr
