"""benches/slice_sim.py: the two Icarus runs pass; its reference, lane rule and line judges on made-up text."""
from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from bench_module import load
from ignel import slice as bitslice

sim = load("slice_sim")

# the stack bench's nine hold lines as it prints them, each checked by reading against the lane order of
# Ignel: architecture, section 6 (lanes 0-2 bit 3's done_a, done_b, done_s, 3-5 bit 2's, 6-8 bit 1's, 9-11 bit
# 0's, 12 the carry-in's): the held signal's lane and its bit's done_s low (bit 0's also with the carry-in held)
HOLDS = [
    "hold a=101- b=1010 cin=0 s=010- co=1 lanes=1111111110101",
    "hold a=00-1 b=0011 cin=1 s=01-1 co=0 lanes=1111110101111",
    "hold a=1-10 b=1110 cin=0 s=1-00 co=1 lanes=1110101111111",
    "hold a=-101 b=1101 cin=1 s=-011 co=1 lanes=0101111111111",
    "hold a=0101 b=010- cin=1 s=101- co=0 lanes=1111111111001",
    "hold a=1000 b=10-0 cin=1 s=00-1 co=1 lanes=1111111001111",
    "hold a=1001 b=1-01 cin=0 s=0-10 co=1 lanes=1111001111111",
    "hold a=0001 b=-001 cin=1 s=-011 co=0 lanes=1001111111111",
    "hold a=0110 b=0110 cin=- s=110- co=0 lanes=1111111111100",
]
NULL_TAIL = " null_s=---- null_co=- null_lanes=0000000000000"


def slice_text() -> list[str]:
    """Good slice bench output: a case and a null line per (a, b, cin), the bottom lanes 0101010101."""
    lines = []
    for a in (0, 1):
        for b in (0, 1):
            for c in (0, 1):
                total = a + b + c
                lines.append(f"case a={a} b={b} cin={c} s={total % 2} co={total // 2} lanes=1110101010101 "
                             "bottom=0101010101")
                lines.append(f"null a={a} b={b} cin={c} s=- co=- lanes=0000101010101 bottom=0101010101")
    return lines + ["end"]


def stack_text() -> list[str]:
    """Good stack bench output: every (a, b, cin), then the nine hold lines."""
    lines = []
    for a in range(16):
        for b in range(16):
            for c in (0, 1):
                total = a + b + c
                lines.append(f"case a={a:04b} b={b:04b} cin={c} s={total % 16:04b} co={total // 16} "
                             f"lanes={'1' * 13}" + NULL_TAIL)
    return lines + [line + NULL_TAIL for line in HOLDS] + ["end"]


def join(lines: list[str]) -> str:
    return "\n".join(lines) + "\n"


def swap(lines: list[str], start: str, old: str, new: str) -> list[str]:
    """The lines with the first one starting with start changed (old to new, once)."""
    k = next(i for i, line in enumerate(lines) if line.startswith(start))
    assert old in lines[k]
    return lines[:k] + [lines[k].replace(old, new, 1)] + lines[k + 1:]


# ---- the real runs -----------------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def built(tmp_path_factory: pytest.TempPathFactory) -> Path:
    """The 4-bit slice's Verilog, written by ignel.slice into a folder of its own."""
    out = tmp_path_factory.mktemp("slice")
    return bitslice.write(bitslice.bit_slice(4), out)[0]


def test_both_icarus_runs_pass(built: Path, tmp_path: Path, capsys: pytest.CaptureFixture) -> None:
    assert sim.main(["--slice", str(built), "--out", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed == {"slice_cases": "8", "slice_null_waves": "8", "slice_mismatches": "0",
                       "slice_lane_mismatches": "0", "slice_timeouts": "0", "stack_cases": "512",
                       "stack_hold_cases": "9", "stack_lanes": "13", "stack_lanes_told_apart": "13",
                       "stack_mismatches": "0", "stack_lane_mismatches": "0", "stack_timeouts": "0"}


def test_a_wrong_slice_fails_the_run(built: Path, tmp_path: Path) -> None:
    wrong = tmp_path / "wrong.v"
    wrong.write_text(built.read_text().replace("sum0 (.A(co1)", "sum0 (.A(co0)"))
    assert sim.main(["--slice", str(wrong), "--out", str(tmp_path), "--bench", "slice"]) == 1


def test_a_missing_iverilog_fails(built: Path, tmp_path: Path, monkeypatch: pytest.MonkeyPatch,
                                  capsys: pytest.CaptureFixture) -> None:
    monkeypatch.setenv("PATH", str(tmp_path))
    assert sim.main(["--slice", str(built), "--out", str(tmp_path)]) == 1
    assert "iverilog not on PATH" in capsys.readouterr().err


def test_a_missing_slice_fails(tmp_path: Path, capsys: pytest.CaptureFixture) -> None:
    assert shutil.which("iverilog")
    assert sim.main(["--slice", str(tmp_path / "none.v"), "--out", str(tmp_path)]) == 1
    assert "none.v: missing" in capsys.readouterr().err


def test_a_slice_of_another_width_fails(tmp_path: Path) -> None:
    five = bitslice.write(bitslice.bit_slice(5), tmp_path)[0]
    with pytest.raises(sim.SimError, match="lane bus of 13, the benches stack 4 slices of 10"):
        sim.lane_bus(five)


def test_a_tool_warning_fails() -> None:
    sim.quiet("compiled\n", "iverilog")
    with pytest.raises(sim.SimError, match="warning: Port"):
        sim.quiet("x.v:3: warning: Port 1 (lane) of ignel_add4_bit expects 10 bits\n", "iverilog")


# ---- reference and lane rule -------------------------------------------------------------------------------------

def test_the_dual_rail_adder_is_the_word_adder_on_data() -> None:
    for a in range(16):
        for b in range(16):
            for c in (0, 1):
                sums, carry = sim.ncl_add([a >> k & 1 for k in range(4)], [b >> k & 1 for k in range(4)], c)
                assert sum(s << k for k, s in enumerate(sums)) + (carry << 4) == a + b + c


def test_a_null_operand_leaves_its_sum_null() -> None:
    # a0 NULL, a = b = 1010, cin 0: bit 0's carry is set by b0 = cin = 0, its sum waits for a0
    assert sim.ncl_add([None, 1, 0, 1], [0, 1, 0, 1], 0) == ([None, 0, 1, 0], 1)
    # a0 NULL, b0 = 1, cin 0: bit 0's carry waits, so bit 1's sum waits too; bit 1 (a1 = b1 = 1) sets its carry
    # alone, and bits 2 and 3 complete
    assert sim.ncl_add([None, 1, 0, 1], [1, 1, 0, 1], 0) == ([None, None, 1, 0], 1)


def test_the_lanes_at_the_top_of_bit_3() -> None:
    assert sim.stack_lanes() == ["done_a3", "done_b3", "done_s3", "done_a2", "done_b2", "done_s2",
                                 "done_a1", "done_b1", "done_s1", "done_a0", "done_b0", "done_s0", "cin"]
    assert sim.slice_lanes() == ["done_a0", "done_b0", "done_s0"] + [f"bottom{k}" for k in range(10)]


def test_lanes_alike_in_every_hold_case_are_found() -> None:
    assert sim.alike({"p": (0, 1), "q": (1, 0)}) == []
    assert sim.alike({"p": (0, 1), "q": (0, 1), "r": (1, 1)}) == [("p", "q")]


# ---- the slice bench's lines -------------------------------------------------------------------------------------

def test_good_slice_text_passes() -> None:
    verdict = sim.judge_slice(join(slice_text()))
    assert verdict.problems == []
    assert verdict.figures == {"slice_cases": 8, "slice_null_waves": 8, "slice_mismatches": 0,
                               "slice_lane_mismatches": 0, "slice_timeouts": 0}


def test_a_garbled_slice_line_fails() -> None:
    with pytest.raises(sim.SimError, match="cannot parse 'case a=0 b=1 cin=1 s=0 co=1 lanes 111"):
        sim.judge_slice(join(swap(slice_text(), "case a=0 b=1 cin=1", "lanes=", "lanes ")))
    with pytest.raises(sim.SimError, match="cannot parse 'VCD info"):
        sim.judge_slice(join(["VCD info: dumpfile slice.vcd opened for output."] + slice_text()))
    with pytest.raises(sim.SimError, match="field co = '2'"):
        sim.judge_slice(join(swap(slice_text(), "case a=0 b=1 cin=1", "co=1", "co=2")))
    with pytest.raises(sim.SimError, match="field s = '0co=1'"):
        sim.judge_slice(join(swap(slice_text(), "case a=0 b=1 cin=1", "s=0 co=1", "s=0co=1")))


def test_a_missing_or_extra_slice_case_fails() -> None:
    lines = slice_text()
    with pytest.raises(sim.SimError, match=r"no case line for .*\(1, 1, 0\)"):
        sim.judge_slice(join([line for line in lines if not line.startswith("case a=1 b=1 cin=0")]))
    with pytest.raises(sim.SimError, match="extra null line"):
        sim.judge_slice(join(lines[:-1] + [lines[1], "end"]))


def test_no_end_line_fails() -> None:
    with pytest.raises(sim.SimError, match="did not reach its end"):
        sim.judge_slice(join(slice_text()[:-1]))


@pytest.mark.parametrize("start, old, new", [("case a=0 b=0 cin=1", "s=1", "s=0"),
                                             ("case a=0 b=0 cin=0", "s=0", "s=1"),
                                             ("case a=1 b=1 cin=0", "co=1", "co=0"),
                                             ("null a=1 b=1 cin=0", "s=-", "s=1")])
def test_a_wrong_slice_sum_or_carry_is_a_mismatch(start: str, old: str, new: str) -> None:
    verdict = sim.judge_slice(join(swap(slice_text(), start, old, new)))
    assert verdict.figures["slice_mismatches"] == 1 and verdict.figures["slice_lane_mismatches"] == 0
    assert len(verdict.problems) == 1 and start[5:] in verdict.problems[0]


@pytest.mark.parametrize("start, old, new", [("case a=0 b=1 cin=0", "lanes=111", "lanes=101"),
                                             ("null a=0 b=1 cin=0", "lanes=000", "lanes=010"),
                                             ("case a=1 b=0 cin=0", "lanes=1110101", "lanes=1110111"),
                                             ("case a=1 b=0 cin=0", "lanes=11101", "lanes=11100")])
def test_a_wrong_slice_lane_is_a_mismatch(start: str, old: str, new: str) -> None:
    verdict = sim.judge_slice(join(swap(slice_text(), start, old, new)))
    assert verdict.figures["slice_lane_mismatches"] == 1 and verdict.figures["slice_mismatches"] == 0


def test_a_slice_lane_that_does_not_follow_its_bottom_lane_is_a_mismatch() -> None:
    verdict = sim.judge_slice(join(swap(slice_text(), "case a=1 b=1 cin=1", "bottom=0101010101", "bottom=0101010100")))
    assert verdict.figures["slice_lane_mismatches"] == 1


def test_a_timeout_line_fails() -> None:
    lines = slice_text()
    verdict = sim.judge_slice(join(lines[:4] + ["timeout data a=0 b=1 cin=0"] + lines[4:]))
    assert verdict.figures["slice_timeouts"] == 1 and verdict.problems == ["timeout data a=0 b=1 cin=0"]


# ---- the stack bench's lines -------------------------------------------------------------------------------------

def test_good_stack_text_passes() -> None:
    verdict = sim.judge_stack(join(stack_text()))
    assert verdict.problems == []
    assert verdict.figures == {"stack_cases": 512, "stack_hold_cases": 9, "stack_lanes": 13,
                               "stack_lanes_told_apart": 13, "stack_mismatches": 0,
                               "stack_lane_mismatches": 0, "stack_timeouts": 0}


@pytest.mark.parametrize("start, old, new", [("case a=0111 b=0001 cin=0", "s=1000", "s=1001"),
                                             ("case a=0111 b=0001 cin=1", "s=1001", "s=1000"),
                                             ("case a=1111 b=0001 cin=0", "co=1", "co=0"),
                                             ("case a=0111 b=0001 cin=0", "co=0", "co=1"),
                                             ("hold a=101-", "s=010-", "s=0101"),
                                             ("hold a=00-1", "s=01-1", "s=0-11"),
                                             ("case a=0000 b=0000 cin=0", "null_s=----", "null_s=---0")])
def test_a_wrong_stack_sum_or_carry_is_a_mismatch(start: str, old: str, new: str) -> None:
    verdict = sim.judge_stack(join(swap(stack_text(), start, old, new)))
    assert verdict.figures["stack_mismatches"] == 1 and verdict.figures["stack_lane_mismatches"] == 0


@pytest.mark.parametrize("start, old, new", [("hold a=1-10", "lanes=1110101111111", "lanes=1111101111111"),
                                             ("hold a=1-10", "lanes=1110101111111", "lanes=1110101111110"),
                                             ("hold a=-101", "lanes=0101111111111", "lanes=1001111111111"),
                                             ("case a=0011 b=0101 cin=1", "null_lanes=0000", "null_lanes=0010")])
def test_a_wrong_stack_lane_is_a_mismatch(start: str, old: str, new: str) -> None:
    verdict = sim.judge_stack(join(swap(stack_text(), start, old, new)))
    assert verdict.figures["stack_lane_mismatches"] == 1 and verdict.figures["stack_mismatches"] == 0


def test_a_missing_extra_or_garbled_stack_case_fails() -> None:
    lines = stack_text()
    with pytest.raises(sim.SimError, match=r"1 cases missing, first \(5, 9, 1\)"):
        sim.judge_stack(join([line for line in lines if not line.startswith("case a=0101 b=1001 cin=1")]))
    with pytest.raises(sim.SimError, match="extra case line"):
        sim.judge_stack(join(lines[:-1] + [lines[7], "end"]))
    with pytest.raises(sim.SimError, match=r"no hold line for \['b2'\]"):
        sim.judge_stack(join([line for line in lines if not line.startswith("hold a=1001 b=1-01")]))
    with pytest.raises(sim.SimError, match="extra hold line for a0"):
        sim.judge_stack(join(lines[:-1] + [lines[-10], "end"]))
    with pytest.raises(sim.SimError, match="field a"):
        sim.judge_stack(join(swap(lines, "case a=0101 b=1001 cin=1", "a=0101", "a=101")))
    with pytest.raises(sim.SimError, match="exactly one signal"):
        sim.judge_stack(join(swap(lines, "hold a=101-", "b=1010", "b=101-")))
