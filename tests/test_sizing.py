"""Sizing study (benches/sizing.py): the grid point, the arc figures, missing or garbled runs, the ratios."""
from __future__ import annotations

import json
import shutil
from pathlib import Path

import gdstk
import pytest

import bench_module

ROOT = Path(__file__).resolve().parent.parent
TH23 = "ignel_ncl__th23_1"


sizing = bench_module.load("sizing")
SLEWS, LOADS = [0.03, 0.06], [0.002, 0.005]


def arc_json(arc: str, delays: list[float], energies: list[float]) -> dict:
    """An arc run as python -m ignel char writes it, one value per side state at every point."""
    def table(values: list[float]) -> list:
        return [[[v] * len(LOADS) for _ in SLEWS] for v in values]
    return {"cell": TH23, "corner": "tt", "arc": arc, "states": [[k] for k in range(len(delays))], "slews_ns": SLEWS,
            "loads_pf": LOADS, "delay_ns": table(delays), "slew_ns": table(delays), "energy_fj": table(energies),
            "charge_fc": table([1.0] * len(delays))}


def folder_with_runs(tmp_path: Path) -> Path:
    """A run folder holding every TH23 arc at tt (delay 0.1 ns, energy 2 fJ) and a 2 x 3 um GDS."""
    folder = tmp_path / "run"
    for name in sizing.arcs_of(TH23):
        path = sizing.arc_file(folder, "tt", TH23, name)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(arc_json(name, [0.1], [2.0])))
    gds = folder / "build" / "gds" / f"{TH23}.gds"
    gds.parent.mkdir(parents=True)
    lib = gdstk.Library()
    lib.new_cell(TH23).add(gdstk.rectangle((0, 0), (2, 3), layer=235, datatype=4))
    lib.write_gds(str(gds))
    return folder


# ---------------------------------------------------------------- the grid point


@pytest.mark.parametrize("target, index", [(0.0034, 0), (0.0036, 1)])
def test_nearest_load_either_side(target: float, index: int) -> None:
    # 0.0034 is 0.0014 from 0.002 and 0.0016 from 0.005; 0.0036 the other way round
    assert sizing.nearest(LOADS, target) == index
    assert sizing.nearest(LOADS[::-1], target) == 1 - index


def test_nearest_tie_takes_the_lower_and_empty_grid_fails() -> None:
    assert sizing.nearest([0.04, 0.08], 0.06) == 0 and sizing.nearest([0.08, 0.04], 0.06) == 1
    with pytest.raises(sizing.StudyError, match="empty grid"):
        sizing.nearest([], 0.06)


# ---------------------------------------------------------------- arc figures


@pytest.mark.parametrize("delays, energies", [([0.1, 0.3], [2.0, 5.0]), ([0.3, 0.1], [5.0, 2.0])])
def test_slowest_side_state_is_taken_in_both_orders(tmp_path: Path, delays: list[float], energies: list[float]) -> None:
    # each table's largest side state, as the Liberty table holds it
    assert sizing.at_point(arc_json("A_fall", delays, energies), tmp_path / "A_fall.json", 1, 1, 1.8) == (0.3, 5.0)


def test_rising_arc_adds_the_load_c_vdd2() -> None:
    rise = sizing.at_point(arc_json("A_rise", [0.1], [2.0]), Path("A_rise.json"), 1, 1, 1.8)
    fall = sizing.at_point(arc_json("A_fall", [0.1], [2.0]), Path("A_fall.json"), 1, 1, 1.8)
    assert fall == (0.1, 2.0)
    assert rise[1] == pytest.approx(2.0 + 0.005e-12 * 1.8 ** 2 * 1e15)  # 16.2 fJ for 5 fF at 1.8 V


def test_figures_are_means_over_the_arcs(tmp_path: Path) -> None:
    folder = folder_with_runs(tmp_path)
    f = sizing.figures(folder, TH23, "tt", 1, 0, 1.8)
    rising = sum(a.endswith("_rise") for a in sizing.arcs_of(TH23)) / len(sizing.arcs_of(TH23))
    assert f.area_um2 == 6.0 and f.delay_ns == pytest.approx(0.1)
    assert f.energy_fj == pytest.approx(2.0 + rising * 0.002e-12 * 1.8 ** 2 * 1e15)
    assert f.product == pytest.approx(f.delay_ns * 6.0 * f.energy_fj)


def test_missing_arc_fails_naming_it(tmp_path: Path) -> None:
    folder = folder_with_runs(tmp_path)
    gone = sizing.arc_file(folder, "tt", TH23, "B_rise")
    gone.unlink()
    with pytest.raises(sizing.StudyError, match=f"{gone}: missing"):
        sizing.figures(folder, TH23, "tt", 1, 0, 1.8)


def test_garbled_arc_fails(tmp_path: Path) -> None:
    folder = folder_with_runs(tmp_path)
    bad = sizing.arc_file(folder, "tt", TH23, "C_fall")
    bad.write_text('{"arc": "C_fall", "delay_ns": [[[0.1')
    with pytest.raises(sizing.StudyError, match=f"{bad}: not JSON"):
        sizing.figures(folder, TH23, "tt", 1, 0, 1.8)
    bad.write_text(json.dumps({"arc": "C_fall"}))
    with pytest.raises(sizing.StudyError, match=f"{bad}: not a char run"):
        sizing.figures(folder, TH23, "tt", 1, 0, 1.8)


def test_point_off_the_table_fails(tmp_path: Path) -> None:
    with pytest.raises(sizing.StudyError, match="no figure at slew index 2, load index 0"):
        sizing.at_point(arc_json("A_fall", [0.1], [2.0]), tmp_path / "A_fall.json", 2, 0, 1.8)


def test_gds_without_one_boundary_fails(tmp_path: Path) -> None:
    gds = tmp_path / "x.gds"
    lib = gdstk.Library()
    lib.new_cell(TH23).add(gdstk.rectangle((0, 0), (2, 3), layer=68, datatype=20))
    lib.write_gds(str(gds))
    with pytest.raises(sizing.StudyError, match="0 prBoundary boxes"):
        sizing.area_um2(gds, TH23)
    with pytest.raises(sizing.StudyError, match="missing"):
        sizing.area_um2(tmp_path / "none.gds", TH23)


# ---------------------------------------------------------------- ratios


def test_ratio_is_over_the_baseline() -> None:
    table = {"today_12": sizing.Figures(10.0, 0.2, 4.0), "wide_10": sizing.Figures(8.0, 0.1, 5.0)}
    r = sizing.ratios(table)
    assert r["today_12"] == {"area": 1.0, "delay": 1.0, "energy": 1.0, "product": 1.0}
    assert r["wide_10"] == pytest.approx({"area": 0.8, "delay": 0.5, "energy": 1.25, "product": 0.5})
    assert sizing.ratios(table, "wide_10")["today_12"]["product"] == pytest.approx(2.0)


def test_ratio_without_the_baseline_fails() -> None:
    with pytest.raises(sizing.StudyError, match="no figures of the baseline today_12"):
        sizing.ratios({"wide_10": sizing.Figures(8.0, 0.1, 5.0)})


def test_geomean() -> None:
    assert sizing.geomean([0.5, 2.0]) == pytest.approx(1.0) and sizing.geomean([0.81]) == pytest.approx(0.81)


# ---------------------------------------------------------------- the grid point from the baseline's runs


def test_point_takes_the_fanout_load_and_the_leaves_own_slew(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    # input charge 4 fC at 1 V: 4 fF a pin, 2.5 pins = 10 fF, nearer 0.012 than 0.005 pF; the output slew there
    # is 0.2 ns, nearer 0.25 than 0.1 ns. At 3 fC: 7.5 fF, nearer 0.005 pF, where the output slew is 0.1 ns.
    slews, loads = [0.03, 0.06, 0.1, 0.25], [0.002, 0.005, 0.012]

    def run(arc: str, charge: float) -> dict:
        table = lambda f: [[[f(j) for j in range(len(loads))] for _ in slews]]  # noqa: E731
        return {"arc": arc, "states": [[0]], "slews_ns": slews, "loads_pf": loads, "delay_ns": table(lambda j: 0.1),
                "energy_fj": table(lambda j: 1.0), "slew_ns": table(lambda j: [0.05, 0.1, 0.2][j]),
                "charge_fc": table(lambda j: charge)}

    def write(charge: float) -> Path:
        folder = tmp_path / str(charge)
        for cell in sizing.CELLS:
            for name in sizing.arcs_of(cell):
                path = sizing.arc_file(folder, "tt", cell, name)
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_text(json.dumps(run(name, charge)))
        return folder

    assert sizing.point(write(4.0), 1.0)[:2] == (3, 2)   # 10 fF -> 0.012 pF; slew 0.2 ns -> 0.25 ns
    assert sizing.point(write(3.0), 1.0)[:2] == (2, 1)   # 7.5 fF -> 0.005 pF; slew 0.1 ns -> 0.1 ns


# ---------------------------------------------------------------- the hand calculation


def test_net_load_counts_diffusions_gates_and_wiring(tmp_path: Path) -> None:
    cell = tmp_path / "cell.spice"
    cell.write_text(".subckt c A Y VPWR VGND\nXP1 Z A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.63 l=0.15\n"
                    "XN1 Z A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                    "XP2 Y Z VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.63 l=0.15\nXN2 Y Z VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n")
    extracted = tmp_path / "x.spice"
    extracted.write_text("Cw0 z VGND 1e-15\nCw1 A z 5e-16\nCw2 A Y 2e-15\n")
    z = sizing.net_load(cell, extracted, "Z")
    assert z == {"n_diff": 1, "p_diff": 1, "n_gate": 1, "p_gate": 1, "wire_ff": pytest.approx(1.5)}


def test_hand_sums_the_stages(tmp_path: Path) -> None:
    ion = {"i_n2_ua": 100.0, "i_p1_ua": 100.0, "cdd_n_ff": 0.5, "cdd_p_ff": 0.0, "cgg_n_ff": 0.0, "cgg_p_ff": 0.0}
    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "cells" / f"{TH23}.spice", tmp_path / "cells")
    extracted = tmp_path / "build" / "extracted" / f"{TH23}.spice"
    extracted.parent.mkdir(parents=True)
    extracted.write_text("Cw0 z VGND 1e-15\nCw1 Y VGND 2e-15\n")
    h = sizing.hand(ion, tmp_path, 1.0, 0.06, 0.001)
    # TH23: Z has 5 n diffusions (2.5 fF) and 1 fF of wiring; Y 1 n diffusion (0.5 fF), 2 fF of wiring and 1 fF of load
    assert (h["c_z_ff"], h["c_y_ff"]) == (pytest.approx(3.5), pytest.approx(3.5))
    assert h["t_z_ns"] == pytest.approx(3.5e-15 / 200e-6 * 1e9) and h["t_y_ns"] == pytest.approx(h["t_z_ns"])
    assert h["delay_ns"] == pytest.approx(0.1 / 2 + 3 * h["t_z_ns"])  # A's half ramp, Z's step and half ramp, Y's step
    assert h["energy_fj"] == pytest.approx(3.5)


def test_dc_run_without_the_kit_fails(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(sizing.StudyError, match="holds no sky130A models"):
        sizing.ion(tmp_path)
