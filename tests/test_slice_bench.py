"""Slice bench (benches/slice_bench.py): case table, deck, log parsing and judgement, the script's failures, the
Liberty path sum, and the [[bench]] and [[spec]] entries of signoff/adder.toml."""
from __future__ import annotations

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

import bench_module

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
VH = VDD / 2

bench = bench_module.load("slice_bench")

# a full adder, written out: (a, b, cin) -> (sum, carry)
FULL_ADDER = {
    (0, 0, 0): (0, 0),
    (0, 0, 1): (1, 0),
    (0, 1, 0): (1, 0),
    (0, 1, 1): (0, 1),
    (1, 0, 0): (1, 0),
    (1, 0, 1): (0, 1),
    (1, 1, 0): (0, 1),
    (1, 1, 1): (1, 1),
}


def test_cases_are_the_full_adder() -> None:
    assert [(case.a, case.b, case.cin) for case in bench.CASES] == list(FULL_ADDER)
    assert {(case.a, case.b, case.cin): (case.sum, case.carry) for case in bench.CASES} == FULL_ADDER


def test_case_rails() -> None:
    assert bench.Case(0, 1, 1).rails == ("a0", "b1", "ci1")
    assert bench.Case(1, 0, 0).rails == ("a1", "b0", "ci0")


# ---- deck ------------------------------------------------------------------------------------------------------

def _ports() -> list[str]:
    return bench.subckt_ports((ROOT / "cdl" / "ignel_add4_bit.cdl").read_text(), bench.CELL)


def test_ports_of_the_schematic() -> None:
    ports = _ports()
    assert ports[:16] == ["a0", "a1", "b0", "b1", "s0", "s1", "ci0", "ci1", "co0", "co1", "ki", "req", "rst",
                          "done_a", "done_b", "done_s"]
    assert ports[16:] == [f"lane[{k}]" for k in range(10)] + ["VPWR", "VGND"]


def test_ports_across_continuation_lines() -> None:
    text = ".subckt ignel_add4_bit a0 a1\n+ b0 b1 VPWR\n+ VGND\nx1 a0 b0 y\n.ends\n"
    assert bench.subckt_ports(text, bench.CELL) == ["a0", "a1", "b0", "b1", "VPWR", "VGND"]


@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "no .subckt"),
    (".subckt ignel_add4_bit a0\n.ends\n.subckt ignel_add4_bit a0\n.ends\n", "twice"),
])
def test_netlist_without_the_slice_fails(text: str, message: str) -> None:
    with pytest.raises(bench.BenchError, match=message):
        bench.subckt_ports(text, bench.CELL)


def test_instance_ties_lanes_low() -> None:
    words = bench.instance(_ports()).split()
    assert words[0] == "xslice" and words[-1] == bench.CELL
    assert words[1:17] == _ports()[:16]
    assert words[17:27] == ["0"] * 10 and words[27:29] == ["vpwr", "0"]


@pytest.mark.parametrize("change, message", [
    (lambda ports: ports + ["en"], "port en is none"),
    (lambda ports: [port for port in ports if port != "done_s"], "no port done_s"),
    (lambda ports: [port for port in ports if port != "VGND"], "no port VGND"),
    (lambda ports: ports + ["A0"], "twice"),
])
def test_wrong_ports_fail(change, message: str) -> None:
    with pytest.raises(bench.BenchError, match=message):
        bench.instance(change(_ports()))


def test_deck_drives_the_handshake() -> None:
    lines = bench.deck(_ports(), "header.spice", "slice.spice", "inv.spice", VDD).splitlines()
    assert lines[0].startswith("* ignel slice bench") and lines[-1] == ".end"
    assert lines[1:4] == ['.include "header.spice"', '.include "slice.spice"', '.include "inv.spice"']
    assert "xki done_s ki vpwr 0 ignel_ncl__inv_1" in lines
    assert "vrst rst 0 pwl(0n {vdd} 1n {vdd} 1.1n 0)" in lines
    assert all(f"v{rail} {rail} 0 pwl(0n 0 2n 0)" in lines for rail in bench.INPUT_RAILS)
    # every wait is bounded by a count of time points: 4 a case
    assert sum(line.strip() == "stop after $&limit" for line in lines) == 4 * 8
    assert sum(line.strip() == f"let limit = first + {bench.WAIT_POINTS}" for line in lines) == 4 * 8
    assert sum(line.strip() == "resume" for line in lines) == 4 * 8
    # case 3 (0, 1, 1): DATA on a0, b1, ci1 at 1 ns past the step before; req falls at the sample
    assert "  alter @va0[pwl] = [ 0 0 $&case3_t0 0 $&case3_t1 1.8 ]" in lines
    assert "  alter @vci1[pwl] = [ 0 0 $&case3_t0 0 $&case3_t1 1.8 ]" in lines
    assert "  alter @vci1[pwl] = [ 0 1.8 $&tn 1.8 $&tn1 0 ]" in lines
    assert sum(line.strip() == "alter @vreq[pwl] = [ 0 1.8 $&tn 1.8 $&tn1 0 ]" for line in lines) == 8
    assert sum(line.strip() == "alter @vreq[pwl] = [ 0 0 $&tn 0 $&tn1 1.8 ]" for line in lines) == 8
    assert "  stop when v(done_a) gt 0.9 when v(done_b) gt 0.9" in lines
    assert "  stop when v(done_s) lt 0.9" in lines
    assert "    meas tran case3_sum_at when v(s0)=0.9 rise=1 td=$&case3_t0" in lines
    assert "  meas tran case3_data_at when v(a0)=0.9 rise=1 td=$&case3_t0" in lines
    # no comparison the control language would read as an output redirect
    control = lines[lines.index(".control"):]
    assert not any(re.search(r"[<>]", line) for line in control if not line.startswith("*"))


def test_stop_time_is_past_every_wait() -> None:
    span = bench.T_FIRST_NS + 8 * (bench.GAP_NS + 4 * bench.WAIT_POINTS * bench.T_MAX_STEP_NS)
    assert bench.T_STOP_NS > span


# ---- log and judgement -----------------------------------------------------------------------------------------

def _values(cases: int = 8, stuck: tuple[int, str] | None = None, **change: float) -> dict[str, float]:
    """The figures of a run: each case's waits met in 100 points, its rails at 1.78 V or 2 mV, NULL at 3 mV,
    both-high maxima 10 mV; delays 1 ns + 10 ps a case (sum) and 0.5 ns + 5 ps (carry). stuck = (case, wait):
    that wait runs out and the script stops. change overrides any figure; as in the deck, a pair with no rail
    above vdd/2 at the sample has no crossing."""
    values = {"supply_v": VDD}
    for k, case in enumerate(bench.CASES[:cases]):
        name, t0 = f"case{k}", 3e-9 + 4e-9 * k
        values[f"{name}_data_ns"] = t0 * 1e9
        for wait in bench.WAITS:
            met = stuck != (k, wait)
            values[f"{name}_{wait}_met"], values[f"{name}_{wait}_points"] = float(met), 100.0 if met else 2000.0
            if not met:
                return values | change
            if wait == "done_data":
                for pair, want in (("s", case.sum), ("co", case.carry)):
                    for rail in (0, 1):
                        values[f"{name}_{pair}{rail}_v"] = VDD - 0.02 if rail == want else 0.002
        for out in bench.OUTPUTS:
            values[f"{name}_null_{out}_v"] = 0.003
        values[f"{name}_both_s_v"] = values[f"{name}_both_co_v"] = 0.01
        values[f"{name}_data_at"] = t0 + 0.05e-9
        values[f"{name}_sum_at"] = t0 + 0.05e-9 + 1e-9 + 1e-11 * k
        values[f"{name}_carry_at"] = t0 + 0.05e-9 + 0.5e-9 + 5e-12 * k
    values |= change
    for k in range(cases):
        for kind, pair in (("sum", "s"), ("carry", "co")):
            if all(values.get(f"case{k}_{pair}{rail}_v", 0.0) <= VH for rail in (0, 1)):
                values.pop(f"case{k}_{kind}_at", None)
    return values


def _log(values: dict[str, float]) -> str:
    """As ngspice prints them: print lines, and meas lines (max with at=, when without); one after a progress line."""
    lines = ["Note: Compatibility modes selected: hs a", "Initial Transient Solution",
             "vpwr                                       1.8"]
    for name, value in values.items():
        if name.endswith(("_both_s_v", "_both_co_v")):
            lines.append(f"{name:<20}=  {value:.6e} at=  1.234500e-08")
        elif name.endswith("_at"):
            lines.append(f"{name:<20}=  {value:.6e}")
        else:
            lines.append(f"{name} = {value:.6e}")
    lines[4] = " Reference value :  3.14500e-09\r" + lines[4]
    return "\n".join(lines) + "\n"


def _figures(values: dict[str, float]) -> dict[str, float]:
    return dict(bench.judge(bench.parse(_log(values)), VDD)[0])


def test_good_run() -> None:
    figures = _figures(_values())
    assert figures == pytest.approx({"cases": 8, "mismatches": 0, "sum_delay_ns": 1.07, "carry_delay_ns": 0.535,
                                     "longest_wait_points": 100}, abs=1e-6)


def test_parse_reads_every_figure() -> None:
    values = _values()
    assert bench.parse(_log(values)) == pytest.approx(values, rel=1e-6)


@pytest.mark.parametrize("damage, message", [
    (lambda log: log.replace("case4_sum_at", "* gone"), "case4_sum_at is missing"),
    (lambda log: log.replace("case6_null_co1_v", "* gone"), "case6_null_co1_v is missing"),
    (lambda log: log.replace("case0_ack_null_met", "* gone"), "case0_ack_null_met is missing"),
    (lambda log: log.replace("supply_v", "* gone"), "supply_v is missing"),
])
def test_missing_figure_fails(damage, message: str) -> None:
    with pytest.raises(bench.BenchError, match=message):
        bench.judge(bench.parse(damage(_log(_values()))), VDD)


@pytest.mark.parametrize("damage, message", [
    (lambda log: log.replace("case2_s1_v = ", "case2_s1_v = high "), "unparsed"),
    (lambda log: log + "case2_s1_v =\n", "unparsed"),
    (lambda log: log + "case3_both_s_v      =  1.0e-02 at=  later\n", "unparsed"),
    (lambda log: log + "case3_sum_at = nan\n", "unparsed"),
    (lambda log: log + "case3_sum_at = 1e-9\n", "twice"),
    (lambda log: log + "case3_sum_delay = 1e-9\n", "does not print"),
    (lambda log: log + "case9_data_ns = 3\n", "does not print"),
    (lambda log: log + "Error: measure  case3_sum_at  :  no such vector\n", "ngspice"),
    (lambda log: log + "doAnalyses: TRAN:  Timestep too small\n", "ngspice"),
    (lambda log: log + "Error: ambiguous output redirect.\n", "ngspice"),
])
def test_garbled_or_failed_log_fails(damage, message: str) -> None:
    with pytest.raises(bench.BenchError, match=message):
        bench.parse(damage(_log(_values())))


def test_empty_log_fails() -> None:
    with pytest.raises(bench.BenchError, match="supply_v is missing"):
        bench.judge(bench.parse(""), VDD)


def test_case_that_never_completes_is_a_mismatch() -> None:
    """Case 5's done_s never rises: the script stops there; cases 0-5 ran, case 5 mismatches, delays over 0-4."""
    figures, verdicts = bench.judge(bench.parse(_log(_values(stuck=(5, "done_data")))), VDD)
    assert dict(figures) == pytest.approx({"cases": 6, "mismatches": 1, "sum_delay_ns": 1.04, "carry_delay_ns": 0.52,
                                           "longest_wait_points": 2000}, abs=1e-6)
    assert verdicts[5].problems == ["wait done_data ran out"] and not verdicts[5].complete


@pytest.mark.parametrize("wait", bench.WAITS)
def test_every_wait_that_runs_out_is_a_mismatch(wait: str) -> None:
    figures = _figures(_values(stuck=(0, wait)))
    assert figures["cases"] == 1 and figures["mismatches"] == 1


def test_a_line_after_the_script_stopped_fails() -> None:
    values = _values(stuck=(2, "ack_null")) | {"case3_data_ns": 15.0}
    with pytest.raises(bench.BenchError, match="case3_data_ns after the script stopped"):
        bench.judge(bench.parse(_log(values)), VDD)


def test_wrong_sum_is_a_mismatch() -> None:
    """Case 1 (0, 0, 1): sum 1; s0 rose instead of s1."""
    figures = _figures(_values(case1_s0_v=1.78, case1_s1_v=0.002))
    assert figures["cases"] == 8 and figures["mismatches"] == 1


def test_wrong_carry_is_a_mismatch() -> None:
    """Case 6 (1, 1, 0): carry 1; co0 rose instead of co1."""
    figures = _figures(_values(case6_co0_v=1.78, case6_co1_v=0.002))
    assert figures["mismatches"] == 1


@pytest.mark.parametrize("name", ["case1_s1_v", "case6_co1_v"])
def test_wanted_rail_just_either_side_of_half_vdd(name: str) -> None:
    assert _figures(_values(**{name: VH + 1e-6}))["mismatches"] == 0
    assert _figures(_values(**{name: VH - 1e-6}))["mismatches"] == 1


@pytest.mark.parametrize("name", ["case1_s0_v", "case6_co0_v", "case2_null_s1_v", "case7_null_co0_v",
                                  "case3_both_s_v", "case4_both_co_v"])
def test_other_rail_just_either_side_of_half_vdd(name: str) -> None:
    assert _figures(_values(**{name: VH - 1e-6}))["mismatches"] == 0
    assert _figures(_values(**{name: VH + 1e-6}))["mismatches"] == 1


def test_both_rails_high_at_the_sample_is_a_mismatch() -> None:
    assert _figures(_values(case0_s1_v=1.78))["mismatches"] == 1


def test_no_rail_high_has_no_delay() -> None:
    """Case 0's carry: neither co rail high at the sample, so no crossing is measured and none may be printed."""
    values = _values(case0_co0_v=0.002)
    assert "case0_carry_at" not in values
    figures = _figures(values)
    assert figures["mismatches"] == 1 and figures["carry_delay_ns"] == pytest.approx(0.535)
    with pytest.raises(bench.BenchError, match="no carry rail rose"):
        _figures(values | {"case0_carry_at": 4e-9})


def test_worst_delay_is_the_greatest_in_either_order() -> None:
    first = _values(case2_sum_at=_values()["case2_data_at"] + 2.5e-9, case5_carry_at=_values()["case5_data_at"] + 0.9e-9)
    second = _values(case5_sum_at=_values()["case5_data_at"] + 2.5e-9, case2_carry_at=_values()["case2_data_at"] + 0.9e-9)
    for values in (first, second):
        figures = _figures(values)
        assert figures["sum_delay_ns"] == pytest.approx(2.5) and figures["carry_delay_ns"] == pytest.approx(0.9)


def test_longest_wait_in_either_order() -> None:
    assert _figures(_values(case1_ack_null_points=300.0, case6_done_data_points=200.0))["longest_wait_points"] == 300
    assert _figures(_values(case1_ack_null_points=200.0, case6_done_data_points=300.0))["longest_wait_points"] == 300


@pytest.mark.parametrize("off", [1, -1])
def test_supply_other_than_the_corner_fails(off: int) -> None:
    """1 mV either way is the corner's supply; just past it fails."""
    assert _figures(_values(supply_v=VDD + off * 0.9e-3))["cases"] == 8
    with pytest.raises(bench.BenchError, match="not the corner's"):
        _figures(_values(supply_v=VDD + off * 1.1e-3))

def test_vdd_that_is_no_supply_fails() -> None:
    with pytest.raises(bench.BenchError, match="not a supply"):
        bench.judge(bench.parse(_log(_values())), 0.0)


def test_table_names_each_problem() -> None:
    _, verdicts = bench.judge(bench.parse(_log(_values(case1_s0_v=1.78, stuck=(2, "ack_data")))), VDD)
    lines = bench.table(verdicts)
    assert lines[0] == "case 0: a 0 b 0 cin 0 (s 0 co 0): sum 1.0000 ns carry 0.5000 ns; ok"
    assert lines[1].endswith("s0 high at the sample")
    assert lines[2] == "case 2: a 0 b 1 cin 0 (s 1 co 0): sum - carry -; wait ack_data ran out"


# ---- the script ------------------------------------------------------------------------------------------------

def _script(tmp_path: Path, log: str, code: int = 0, netlist: str | None = None, inverter: bool = True,
            reads_init: bool = True) -> subprocess.CompletedProcess:
    """Run benches/slice_bench.py in tmp_path (as the project's root) with a stand-in ngspice that prints a log."""
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir(exist_ok=True)
    (tmp_path / "given.log").write_text(log)
    init = "[ -f .spiceinit ] && sed -n 's/^echo //p' .spiceinit\n" if reads_init else ""
    fake.write_text(f"#!/bin/sh\n{init}cat '{tmp_path / 'given.log'}'\nexit {code}\n")
    fake.chmod(0o755)
    (tmp_path / "run").mkdir(exist_ok=True)
    (tmp_path / "header.spice").write_text(f".param vdd={VDD}\n")
    slice_text = (ROOT / "cdl" / "ignel_add4_bit.cdl").read_text() if netlist is None else netlist
    if netlist != "":
        (tmp_path / "slice.spice").write_text(slice_text)
    if inverter:
        (tmp_path / "build" / "extracted").mkdir(parents=True, exist_ok=True)
        (tmp_path / bench.INVERTER).write_text(".subckt ignel_ncl__inv_1 A Y VPWR VGND\n.ends\n")
    environment = dict(os.environ, PATH=f"{fake.parent}:{os.environ['PATH']}", SIGNOFF_DIR=str(tmp_path / "run"),
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "slice.spice"),
                       SIGNOFF_VDD=str(VDD))
    environment.pop("SPICE_USERINIT_DIR", None)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "slice_bench.py")], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, check=False)


def test_script_prints_figures(tmp_path: Path) -> None:
    done = _script(tmp_path, _log(_values()))
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["cases = 8", "mismatches = 0", "sum_delay_ns = 1.0700", "carry_delay_ns = 0.5350",
                                        "longest_wait_points = 100"]
    deck = (tmp_path / "run" / "slice_bench.sp").read_text()
    assert f'.include "{tmp_path / "slice.spice"}"' in deck and f'.include "{tmp_path / bench.INVERTER}"' in deck


def test_script_counts_a_mismatch_and_exits_0(tmp_path: Path) -> None:
    done = _script(tmp_path, _log(_values(stuck=(4, "done_null"))))
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[:2] == ["cases = 5", "mismatches = 1"]


@pytest.mark.parametrize("case, message", [
    ("no netlist", "slice.spice: missing"),
    ("no inverter", "make extracted"),
    ("netlist without the slice", "no .subckt ignel_add4_bit"),
    ("netlist with the inverter", "defines ignel_ncl__inv_1"),
    ("ngspice fails", "ngspice exited with 1"),
    ("unparsed line", "unparsed"),
    ("missing figure", "case7_carry_at is missing"),
    ("no spiceinit read", "which sets one thread"),
])
def test_script_fails(tmp_path: Path, case: str, message: str) -> None:
    log = _log(_values())
    cdl = (ROOT / "cdl" / "ignel_add4_bit.cdl").read_text()
    done = {
        "no netlist": lambda: _script(tmp_path, log, netlist=""),
        "no inverter": lambda: _script(tmp_path, log, inverter=False),
        "netlist without the slice": lambda: _script(tmp_path, log, netlist="* empty\n"),
        "netlist with the inverter": lambda: _script(tmp_path, log, netlist=cdl + ".subckt ignel_ncl__inv_1 A Y VPWR VGND\n.ends\n"),
        "ngspice fails": lambda: _script(tmp_path, log, code=1),
        "unparsed line": lambda: _script(tmp_path, log + "case7_sum_at = soon\n"),
        "missing figure": lambda: _script(tmp_path, log.replace("case7_carry_at", "* gone")),
        "no spiceinit read": lambda: _script(tmp_path, log, reads_init=False),
    }[case]()
    assert done.returncode == 1 and "slice bench failed" in done.stderr and message in done.stderr
    assert "cases" not in done.stdout


def test_spiceinit_takes_signoffs_lines_first(tmp_path: Path) -> None:
    user = tmp_path / "user"
    user.mkdir()
    (user / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=4")
    (tmp_path / "run").mkdir()
    text = bench.one_thread(tmp_path / "run", user / ".spiceinit").read_text()
    assert text == "set ngbehavior=hsa\nset num_threads=4\nset num_threads=1\necho ignel_slice_bench_one_thread\n"
    assert bench.one_thread(tmp_path / "run", user / ".spiceinit").read_text() == text  # written once


# ---- Liberty path ----------------------------------------------------------------------------------------------

SLEWS, LOADS = [0.01, 0.1, 1.0], [0.001, 0.01]
TABLE = [[1.0, 2.0], [3.0, 4.0], [5.0, 8.0]]


def test_interpolate_on_and_between_the_grid() -> None:
    assert bench.interpolate(SLEWS, LOADS, TABLE, 0.1, 0.01) == pytest.approx(4.0)
    assert bench.interpolate(SLEWS, LOADS, TABLE, 0.055, 0.0055) == pytest.approx(2.5)
    assert bench.interpolate(SLEWS, LOADS, TABLE, 1.0, 0.001) == pytest.approx(5.0)


@pytest.mark.parametrize("slew, load, message", [(0.009, 0.005, "slew"), (1.01, 0.005, "slew"),
                                                 (0.1, 0.0009, "load"), (0.1, 0.011, "load")])
def test_interpolate_outside_the_table_fails(slew: float, load: float, message: str) -> None:
    with pytest.raises(bench.BenchError, match=f"{message} .* outside"):
        bench.interpolate(SLEWS, LOADS, TABLE, slew, load)


def _lib(first: str, second: str) -> str:
    """A made-up Liberty cell with two timing groups from A (side states), their cell_rise tables given."""
    def group(values: str) -> str:
        return ('      timing () {\n        related_pin : "A";\n        cell_rise (t) {\n'
                '          index_1 ("0.01, 0.1");\n          index_2 ("0.001, 0.01");\n'
                f'          values ( \\\n          {values});\n        }}\n      }}\n')
    return ("library (x) {\n  cell (ignel_ncl__th22_1) {\n    pin (A) {\n      direction : input;\n"
            "      capacitance : 0.005;\n    }\n    pin (Y) {\n      direction : output;\n"
            f"{group(first)}{group(second)}    }}\n  }}\n}}\n")


def test_liberty_table_takes_the_slower_side_state_in_either_order() -> None:
    slow, fast = '"0.3, 0.5", \\\n          "0.4, 0.6"', '"0.2, 0.7", \\\n          "0.1, 0.2"'
    for text in (_lib(slow, fast), _lib(fast, slow)):
        slews, loads, values = bench.liberty_table(text, "ignel_ncl__th22_1", "A", "cell_rise")
        assert (slews, loads, values) == ([0.01, 0.1], [0.001, 0.01], [[0.3, 0.7], [0.4, 0.6]])
    assert bench.pin_caps(_lib(slow, fast), "ignel_ncl__th22_1") == {"A": 0.005}


def test_liberty_without_the_arc_fails() -> None:
    text = _lib('"0.3, 0.5", "0.4, 0.6"', '"0.3, 0.5", "0.4, 0.6"')
    with pytest.raises(bench.BenchError, match="no cell_rise of ignel_ncl__th22_1 from B"):
        bench.liberty_table(text, "ignel_ncl__th22_1", "B", "cell_rise")
    with pytest.raises(bench.BenchError, match="no cell ignel_ncl__th23_1"):
        bench.liberty_table(text, "ignel_ncl__th23_1", "A", "cell_rise")


def test_path_sum_on_the_committed_library() -> None:
    """The path of rail 1: TH22N a1 to ra1, TH23 to co1, TH34w2 (co1 on A) to sm0, TH22N to s0; loads are pins."""
    stages = bench.path_sum(ROOT / "lib" / "ignel_ncl__tt.lib", ROOT, 1, "a")
    assert [(stage[0], stage[1]) for stage in stages] == [
        ("input register", "th22n_1 A to Y (ra1)"), ("carry", "th23_1 A to Y (co1)"),
        ("sum", "th34w2_1 A to Y (sm0)"), ("output register", "th22n_1 A to Y (s0)")]
    assert stages[0][2] == pytest.approx(0.06)
    assert all(later[2] == earlier[5] for earlier, later in zip(stages, stages[1:]))
    caps = {leaf: bench.pin_caps((ROOT / "lib" / "ignel_ncl__tt.lib").read_text(), f"ignel_ncl__{leaf}_1")
            for leaf in ("th23", "th34w2", "th12", "th22n")}
    # ra1 drives carry1 A, sum1 B and comp_a B; co1 drives sum0 A; s0 drives comp_s A
    assert stages[0][3] == pytest.approx(caps["th23"]["A"] + caps["th34w2"]["B"] + caps["th12"]["B"])
    assert stages[1][3] == pytest.approx(caps["th34w2"]["A"])
    assert stages[3][3] == pytest.approx(caps["th12"]["A"])
    b0 = bench.path_sum(ROOT / "lib" / "ignel_ncl__tt.lib", ROOT, 0, "b")
    assert [stage[1] for stage in b0[:2]] == ["th22n_1 A to Y (rb0)", "th23_1 B to Y (co0)"]
    # rb0 drives carry0 B, sum0 C and comp_b A
    assert b0[0][3] == pytest.approx(caps["th23"]["B"] + caps["th34w2"]["C"] + caps["th12"]["A"])


def test_liberty_report_takes_the_worst_path() -> None:
    lib = ROOT / "lib" / "ignel_ncl__tt.lib"
    lines = bench.liberty_report(lib, ROOT)
    assert len(lines) == 4 * 4 + 2 and lines[0].startswith("a0, input register: th22n_1 A to Y (ra0)")
    every = [bench.path_sum(lib, ROOT, rail, operand) for operand in "ab" for rail in (0, 1)]
    assert lines[-2] == f"lib_carry_delay_ns = {max(sum(s[4] for s in p[:2]) for p in every):.4f}"
    assert lines[-1] == f"lib_sum_delay_ns = {max(sum(s[4] for s in p) for p in every):.4f}"
    fall = bench.liberty_report(lib, ROOT, "fall")
    assert float(fall[-1].split()[-1]) != float(lines[-1].split()[-1])


def test_missing_liberty_or_bad_edge_fails(tmp_path: Path) -> None:
    with pytest.raises(bench.BenchError, match="missing"):
        bench.path_sum(tmp_path / "none.lib", ROOT, 0, "a")
    with pytest.raises(bench.BenchError, match="neither rise nor fall"):
        bench.path_sum(ROOT / "lib" / "ignel_ncl__tt.lib", ROOT, 0, "a", "both")


# ---- the entries in signoff/adder.toml ---------------------------------------------------------------------------

def test_toml_entries() -> None:
    """One [[bench]] running this script on the slice; cases >= 8, mismatches <= 0 at every corner; the delays
    as stretch rows without a bound; every row's figure one the bench prints."""
    entries = tomllib.loads((ROOT / "signoff" / "adder.toml").read_text())
    (entry,) = entries["bench"]
    assert entry == {"name": "slice", "command": "python3 benches/slice_bench.py", "cell": "ignel_add4_bit"}
    rows = {row["figure"]: row for row in entries["spec"]}
    assert rows["slice.cases"]["min"] == 8 and "max" not in rows["slice.cases"]
    assert rows["slice.mismatches"]["max"] == 0 and "min" not in rows["slice.mismatches"]
    for figure in ("slice.sum_delay_ns", "slice.carry_delay_ns"):
        assert rows[figure]["stretch"] is True and not {"min", "max"} & set(rows[figure])
    assert not any("corners" in row for row in rows.values())
    printed = {name for name, _ in bench.judge(bench.parse(_log(_values())), VDD)[0]}
    assert {figure.split(".")[1] for figure in rows} <= printed
