"""Sizing study (benches/sizing.py): the grid point, the arc figures, missing or garbled runs, the ratios."""
from __future__ import annotations

import importlib.util
import json
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
TH23 = "ignel_ncl__th23_1"


def _load():
    spec = importlib.util.spec_from_file_location("sizing_bench", ROOT / "benches" / "sizing.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules["sizing_bench"] = module
    spec.loader.exec_module(module)
    return module


sizing = _load()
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
