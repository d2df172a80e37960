"""The lib cross-check (benches/lib_xcheck.py): its reading of ngspice's output, the kit's oxide and the extracted INV."""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import lib_xcheck  # noqa: E402

OUTPUT = """Circuit: * lib cross-check
leak_a0_pw = 3.431767e+00
leak_a1_pw = 1.977891e+02
cin_a0_ff = 1.815362e+00
cin_a1_ff = 1.776648e+00
rise_s              =  2.602204e-10 targ=  5.343555e-09 trig=  5.083335e-09
rise_delay_ns = 2.602204e-01
rise_slew_ns = 2.017481e-01
fall_delay_ns = 3.015984e-01
cycle_energy_fj = 5.641425e+00
"""


def test_measures_read_each_name() -> None:
    found = lib_xcheck.measures(OUTPUT)
    assert set(found) == set(lib_xcheck.MEASURES)
    assert found["rise_delay_ns"] == pytest.approx(0.2602204) and found["leak_a1_pw"] == pytest.approx(197.7891)


def test_a_missing_measure_fails() -> None:
    with pytest.raises(lib_xcheck.XcheckError, match="first rise_slew_ns"):
        lib_xcheck.measures(OUTPUT.replace("rise_slew_ns = 2.017481e-01\n", ""))


@pytest.mark.parametrize("garbled", ("rise_slew_ns = 2.01x7e-01", "rise_slew_ns = nan"))
def test_a_garbled_measure_fails(garbled: str) -> None:
    with pytest.raises(lib_xcheck.XcheckError, match="rise_slew_ns"):
        lib_xcheck.measures(OUTPUT.replace("rise_slew_ns = 2.017481e-01", garbled))


def test_a_failed_meas_fails() -> None:
    with pytest.raises(lib_xcheck.XcheckError, match="ngspice: meas tran rslew_s failed"):
        lib_xcheck.measures(OUTPUT + "meas tran rslew_s failed!\n")


KIT = """.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
.model nshort_model.1 nmos
+ rgatemod = 0 epsrox = 3.9 toxe = 4.148E-9
.model nshort_model.2 nmos
+ rgatemod = 0 epsrox = 3.9 toxe = {second}
.ends sky130_fd_pr__nfet_01v8
.subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1
+ rgatemod = 0 epsrox = 3.9 toxe = 1.16E-8
.ends sky130_fd_pr__nfet_01v8_lvt
"""


def test_oxide_of_the_device_alone() -> None:
    assert lib_xcheck.oxide(KIT.format(second="4.148e-09"), "sky130_fd_pr__nfet_01v8") == (3.9, pytest.approx(4.148e-9))


def test_oxide_of_disagreeing_bins_or_no_subckt_fails() -> None:
    with pytest.raises(lib_xcheck.XcheckError, match="2 values of toxe"):
        lib_xcheck.oxide(KIT.format(second="4.2E-9"), "sky130_fd_pr__nfet_01v8")
    with pytest.raises(lib_xcheck.XcheckError, match="no subckt sky130_fd_pr__pfet_01v8"):
        lib_xcheck.oxide(KIT.format(second="4.148E-9"), "sky130_fd_pr__pfet_01v8")


INV = """.subckt ignel_ncl__inv_1 A Y VPWR VGND
X0 VPWR A Y VPWR sky130_fd_pr__pfet_01v8 ad=0.1792 pd=1.84 as=0.1792 ps=1.84 w=0.64 l=0.15
X1 VGND A Y VGND sky130_fd_pr__nfet_01v8 ad=0.1764 pd=1.82 as=0.1764 ps=1.82 w=0.63 l=0.15
Cw0 A VGND 2.0899e-16
Cw1 A VPWR 1.2964e-16
Cw2 A Y 5.484e-17
Cw3 VGND VPWR 5.3957e-16
.ends ignel_ncl__inv_1
"""


def test_gate_area_and_wiring_of_a_pin() -> None:
    assert lib_xcheck.gate_um2(INV, "A") == {"n": pytest.approx(0.0945), "p": pytest.approx(0.096)}
    assert lib_xcheck.wiring_ff(INV, "A") == pytest.approx(0.20899 + 0.12964 + 0.05484)


def test_garbled_or_missing_devices_and_wiring_fail() -> None:
    with pytest.raises(lib_xcheck.XcheckError, match="cannot read the device line"):
        lib_xcheck.gate_um2(INV.replace(" w=0.63", ""), "A")
    with pytest.raises(lib_xcheck.XcheckError, match="no nfet or no pfet"):
        lib_xcheck.gate_um2(INV.replace("X1 VGND A Y", "X1 VGND B Y"), "A")
    with pytest.raises(lib_xcheck.XcheckError, match="cannot read the capacitor line"):
        lib_xcheck.wiring_ff(INV.replace("1.2964e-16", "1.29x4e-16"), "A")
    with pytest.raises(lib_xcheck.XcheckError, match="no extracted capacitor on B"):
        lib_xcheck.wiring_ff(INV, "B")


def test_apart_is_the_liberty_over_the_second_in_both_orders() -> None:
    assert lib_xcheck.apart_pct(1.1, 1.0, "x") == pytest.approx(10.0)
    assert lib_xcheck.apart_pct(1.0, 1.1, "x") == pytest.approx(-9.09)
    with pytest.raises(lib_xcheck.XcheckError, match="nothing to compare with"):
        lib_xcheck.apart_pct(1.0, 0.0, "x")


def test_missing_inputs_fail_naming_them(tmp_path: Path) -> None:
    with pytest.raises(lib_xcheck.XcheckError, match="lib_xcheck.sp: missing"):
        lib_xcheck.inputs(tmp_path)
    with pytest.raises(lib_xcheck.XcheckError, match="ignel_ncl__tt.lib: missing"):
        lib_xcheck.liberty(tmp_path)
    with pytest.raises(lib_xcheck.XcheckError, match="PDK_ROOT=/nonexistent/nokit holds no sky130A models"):
        lib_xcheck.models("/nonexistent/nokit")
    with pytest.raises(lib_xcheck.XcheckError, match="PDK_ROOT is not set"):
        lib_xcheck.models(None)


def test_off_grid_point_fails() -> None:
    assert lib_xcheck.index(0.1, (0.01, 0.1), "slew") == 1
    with pytest.raises(lib_xcheck.XcheckError, match="slew 0.2 is not on"):
        lib_xcheck.index(0.2, (0.01, 0.1), "slew")


def test_a_saved_output_without_a_measure_exits_1(tmp_path: Path) -> None:
    log = tmp_path / "out.log"
    log.write_text(OUTPUT.replace("cycle_energy_fj = 5.641425e+00\n", ""))
    run = subprocess.run([sys.executable, "benches/lib_xcheck.py", "--log", str(log)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1 and "cycle_energy_fj" in run.stderr and not run.stdout


def test_lib_readme_cross_check_quotes_a_fresh_run() -> None:
    """Each row of lib/README.md's cross-check table holds the Liberty, second and apart figures of a fresh run."""
    run = subprocess.run([sys.executable, "benches/lib_xcheck.py"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    printed = dict(line.split(" = ") for line in run.stdout.splitlines()[1:])
    section = (ROOT / "lib" / "README.md").read_text().split("\n## Cross-check")[1].split("\n## ")[0]
    table = [[c.strip() for c in line.strip("|").split("|")] for line in section.splitlines()
             if line.startswith("| ") and not line.startswith("| figure |")]
    assert len(table) == 9
    for figure, _, liberty, second, _, apart, name in table:
        row = name.split("`")[1].removesuffix("_*")
        mine = {k.removeprefix(row + "_"): v for k, v in printed.items() if k.startswith(row + "_")}
        first = next(v for k, v in mine.items() if k.startswith("liberty_"))
        other = next(v for k, v in mine.items() if k.startswith(("deck_", "hand_")))
        assert liberty.split()[0] == first and second.split()[0] == other and apart == mine["apart_pct"] + "%", figure
